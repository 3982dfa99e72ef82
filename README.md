# snoozelock

A multiplying DLL (MDLL) on SKY130 at 1.8 V, transistor-level clocking IP that makes the forwarded clock of a
chiplet die-to-die link: 600, 700 or 800 MHz (N = 6, 7, 8) from a 100 MHz reference. A differential ring of an
injection mux and three delay cells runs free for N - 1 cycles; on the N-th the mux takes the reference edge in
place of the ring's own, so the ring's jitter never accumulates past one reference period. A charge-pump loop trims
the ring's period so that the replaced edge and the reference edge coincide; bands and a 7-bit preset DAC put the
ring near its target before the loop closes. Between bursts it sleeps and keeps its codes.

Status: every block is transistors (schematics with junction areas and first-cut wire loads; no layout yet). The
transistor loop locks at tt, ss and ff from a start about 120 ps slow (inside the select window at every corner) and
after a 110 ps reference step the other way; the pump makes its own current, which rises at the slow corner where
the ring's gain falls. The logic calibrates, presets, locks, sleeps and wakes around the loop model; the model bench
measures its blocks at each corner and gives every model row. Every storage node of the analog logic (selcnt's
latches and counter, the PFD's flops) has one state at the operating point of every bench, and the loop and ring
benches check it; the PFD's lock flag pd_wide reads 0 at 30 ps and 1 at 100 ps of error at every corner. Not met yet: the static phase error at ss (28.9 ps)
and at ff (where the settled error wanders and the lock comes after the measuring window, so the phase error and
spur are withheld), the model's match on the step at ss and ff; not built yet: the drawn cells, the logic's flow, the RTL
inside the transistor loop. Every miss and gap is listed, with its figure and reason, in signoff/pending.

## Block diagram

```
 refin (50 ohm, 0.3 ns edges, 1 pF pad) -> refbuf -+-> ref_p/ref_n ---------------> injmux (ref input)
                                                   +-> refclk (logic clock, held low until bias_ok)
  injmux --> dcell1 --> dcell2 --> dcell3 --+--> fb_p/fb_n --> injmux (fb input)
     ^ sel (T/2 window)  | mx     | ph      +--> outbuf --> clkout --> sky130_fd_sc_hd__inv_16 + 20 fF
     |                   v        |         +--> replica injmux (held on fb) --> replica dcell1 --> repd
     |        selcnt (TSPC /N, inj_en, start_n) --> sel, pd_en, divout
  pfd (tri-state, pd_en and loop_en; ph, the injected edge one stage after the mux, against repd, the ring's own
       edge through the same path) --> up/dn --> cp --> vctrl (loopcap 2 pF)
  vctrl, vmid --> vi --> I_x = I_0 (1 + a (vctrl - vmid)) --> dac (C[6:0]) --> vi's tail diode --> vc (every tail)
  bias --> ibias_cp, ibias_dac, vmid (two matched pfet diodes), bias_ok
  logic (rtl/mdll_ctrl.sv, refclk) <-> codes, n1 n0, en, inj_en, start_n, loop_en, hold_mid, divout, pd_wide
```

Blocks, one file each in `analog/` (leaves): refbuf, injmux, dcell, selcnt, pfd, cp, loopcap, dac, vi, bias,
outbuf; levels above: `analog/ring.spice` (injmux and three dcell) and `analog/mdll_core.spice` (every block, with
the replica chain). The logic: `rtl/` (mdll_ctrl: sequencer, frequency sampler, fixed-point calibration, lock and
loss of lock, standby by pin, registers). What each block may assume of its neighbours: docs/interfaces.md.

## Results

Each figure names the run that made it. Unless a row says otherwise, every figure comes from the clean-clone CI run
of commit 542b4d7 (`.ci/run` on a fresh clone with an empty HOME; its `signoff run signoff/mdll.toml`, in that
clone's build/signoff/mdll/spec/BENCH/CORNER). Later commits change only documents, a comment in analog/pfd.spice
and the order in which signoff/mdll.toml lists its benches. Corners: tt 1.8 V 27 C, ss 1.71 V
105 C, ff 1.89 V -40 C. Estimates are marked. A miss is listed in signoff/pending.

| Requirement (row) | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest usable frequency, band 0 code 8 (range_low) | at most 600 MHz | 314.2 | 315.3 | 328.5 | CI of 542b4d7, bench ring |
| Highest usable frequency, band 7 code 119 (range_high) | at least 800 MHz | 1363.0 | 1193.1 | 1586.1 | as range_low |
| Least band overlap (band_overlap) | at least 10 MHz | 49.4 | 28.4 | 64.1 | as range_low |
| Loop reach from mid-supply, codes 8 and 119 of every band (loop_range) | at least 4 % | 9.27 | 4.62 | 16.83 | as range_low |
| Output duty cycle (duty) | 45 to 55 % | 50.01 | 50.37 | 49.70 | CI of 542b4d7, bench outbuf |
| Duty under mismatch, 20 seeds (duty_mismatch) | 45 to 55 % | 47.7 to 53.5 | - | - | as duty |
| Standby current (standby) | at most 20 uA | 0.74 | - | - | CI of 542b4d7, bench standby |
| Transistor loop settles within 10 ps (lock_typical, lock) | at most 1000 ns | 70 | 100 | 340 | CI of 542b4d7, bench loop |
| Locked output frequency, last 20 reference cycles (count) | 799.92 to 800.08 MHz | 799.995 | 799.995 | 799.997 | as lock |
| Static phase error, worse of rising and falling clkout edges (static_phase_error) | at most 25 ps | 20.3 | 28.9 (missed) | withheld (29.9 read before lock) | as lock |
| Reference spur at 800 MHz, worse edge (ref_spur) | at most -32 dBc | -37.1 | -33.5 | withheld (-34.7 read before lock) | as lock |
| Power in lock at 800 MHz (power) | at most 12 mW | 7.80 | - | - | as lock |
| Model against transistors on the step (step_match) | at most 20 % | 19.96 | 22.95 (missed) | 26.97 (missed) | as lock |
| Loop bandwidth, N = 6, 7, 8 (bandwidth) | 2 to 10 MHz | 4.80 | 2.40 | 7.96 | CI of 542b4d7, bench model |
| Random jitter 100 kHz to 50 MHz, estimate (jitter) | at most 8 ps | 2.91 | 2.12 | 3.07 | as bandwidth |
| Relock from the sleep pin (relock) | at most 1000 ns | 560 | 640 | 520 | as bandwidth |
| Preset error before the loop closes (preset_error) | at most 2 % | 1.19 | 1.54 | 0.85 | as bandwidth |
| Cold start, estimate (cold_start, stretch) | at most 150 us | 87.6 | 87.7 | 87.6 | as bandwidth |
| Logic bench, failed cases (logic) and unknown outputs after reset (reset_unknowns) | 0 and 0 | 0 and 0 | - | - | CI of 542b4d7, bench logic |
| The logic's OpenROAD flow (route_violations, setup_slack, hold_slack) | 0, 0, 0 | not built | | | - |

The loop run has 62 reference cycles: the start, the static phase error and spur on the 20 cycles before the step at
edge 40 (from 180 ns), the count on the last 20. At ff the settled error wanders by about 12 ps with a pattern of about
ten cycles, so the loop counts as settled only at 340 ns, after that window's start, and the bench withholds the two
figures rather than read an acquisition as the static error. The transistors' loop gain after the step, which
step_match compares with the model's, moved 17 % at tt and 45 % at ff against the last landing's design runs with
small changes elsewhere in the loop (docs/failures.md): the fit over a few cycles carries the same pattern. Jitter by
source at tt (estimates, N = 8): the tuning chain still dominates (docs/plots/phase_noise_tt.png, model bench design
run build/run/fin/model_tt, whose rows equal this CI run's within 0.1 %). The PFD's lock flag is checked by `make pfd`
(about 30 minutes, outside CI): pd_wide 0 at +-30 ps and 1 at +-100 ps at tt, ss and ff (build/run/pfdA).

Plots: the model's phase noise by source at tt (an estimate; model/plot_phase_noise.py from the model bench design
run build/run/fin/model_tt) is docs/plots/phase_noise_tt.png; the lock transient at tt (benches/run.py's plot_lock,
as `benches/run.py loop --plot` draws it, from the loop bench design run build/run/fin/loop_tt: the error at the mux
inputs from the 120 ps slow start, then the 110 ps reference step at edge 40) is docs/plots/lock_tt.png.

## On a fresh machine

The project needs ngspice (with its shared library libngspice.so.0, which the ring bench drives), Icarus Verilog, the SKY130 kit under `$PDK_ROOT` and the sign-off tool `signoff` (all on the machine's
kind); Python packages are in requirements.txt.

    make loop    # the main job: the whole transistor loop at tt, N = 8, on the embedded defaults
    make test    # the tests: pytest, then `signoff run` whole on each configuration in signoff/

`make loop` makes a venv of the checkout with requirements.txt (build/venv), prints the loop's inputs and figures
and writes the lock transient to build/run/loop_tt/lock.png (about 39 minutes at tt on a loaded machine, design
run build/run/fin/loop_tt; 49 minutes in the CI run of 542b4d7). `make model` and `make logic` run the model bench at tt and the logic bench; `make pfd` runs the PFD's bench at three
corners (about 30 minutes; not part of CI).
`make test` ends, for each configuration, with the sign-off's verdict line: only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list of what is not met or not
built yet, which CI prints. `.ci/run` installs what the project uses and runs `make test`.

## Layout of the project

| Folder | What |
|---|---|
| analog/ | one block a file, hand-written SPICE; ring and mdll_core above the leaves |
| benches/ | plain ngspice decks (the sign-off benches outbuf and standby, the ring bench's circuit ring.sp, and each block's own) and the Python that drives and measures them: run.py (the loop bench), ring_bench.py (the ring bench and the band-order test), model_bench.py (the model bench), mux_match.py, measure.py (counting, duty, phase error, spur, loop gain), spice.py (corners, netlist, runs), post.py, tables.py (`make tables`: gm/ID and delay tables) |
| model/ | mdll.py (the edge-by-edge loop model), calibration.py (the calibration's algorithm, as the RTL runs it), plot_phase_noise.py |
| rtl/, tb/ | the logic (SystemVerilog) and its cocotb bench on Icarus, the reset test, the bench driver tb/run_logic.py |
| signoff/ | mdll.toml (the configuration), mdll.limits.toml and ringcells.limits.toml (the locked specification), pending |
| tests/ | pytest of the measurement code, the loop bench's analysis, the model, the calibration and the netlist rules; cases/ (generated by tests/cases/make_cases.py and ring_curve_make.py); faults/ (the planted bugs) |
| docs/ | interfaces, failures, the review table, plots |
