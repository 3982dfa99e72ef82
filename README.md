# snoozelock

A multiplying DLL (MDLL) on SKY130 at 1.8 V, transistor-level clocking IP that makes the forwarded clock of a
chiplet die-to-die link: 600, 700 or 800 MHz (N = 6, 7, 8) from a 100 MHz reference. A differential ring of an
injection mux and three delay cells runs free for N - 1 cycles; on the N-th the mux takes the reference edge in
place of the ring's own, so the ring's jitter never accumulates past one reference period. A charge-pump loop trims
the ring's period so that the replaced edge and the reference edge coincide; bands and a 7-bit preset DAC put the
ring near its target before the loop closes. Between bursts it sleeps and keeps its codes.

Status: every block is transistors (schematics with junction areas and first-cut wire loads; no layout yet). The
transistor loop locks at tt, ss and ff from a start about 250 ps slow and after a 110 ps reference step the other way;
the logic calibrates, presets, locks, sleeps and wakes around the loop model; the loop model measures its blocks at
each corner. Not met yet: the static phase error (30 to 53 ps against 25), the model's match on the step, and the
model rows in CI (its bench is too slow and stops on a void noise term); not built yet: the drawn cells, the logic's flow, the RTL inside the transistor loop.
Every miss and gap is listed, with its figure and reason, in signoff/pending.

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

Each figure names the run that made it. "CI" is `signoff run signoff/mdll.toml` as `.ci/run` runs it on a clean
clone (commit 0c6245f; the three corners of the specification: tt 1.8 V 27 C, ss 1.71 V 105 C, ff 1.89 V -40 C).
"Design run" is the bench's own driver run outside sign-off on the same circuits (`benches/run.py loop --corner C`,
build/run/lead/). Estimates are marked. The specification's limits stand beside them; a miss is listed in
signoff/pending.

| Requirement (row) | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest usable frequency, band 0 code 8 (range_low) | at most 600 MHz | 292.1 | 291.7 | 306.9 | CI, bench ring |
| Highest usable frequency, band 7 code 119 (range_high) | at least 800 MHz | 1217.9 | 1065.8 | 1431.3 | CI, bench ring |
| Least band overlap (band_overlap) | at least 10 MHz | 38.6 | 17.2 | 53.1 | CI, bench ring |
| Loop reach from mid-supply, codes 8 and 119 of every band (loop_range) | at least 4 % | 8.64 | 4.26 | 15.8 | CI, bench ring |
| Output duty cycle (duty) | 45 to 55 % | 50.03 | 50.40 | 49.72 | CI, bench outbuf |
| Duty under mismatch, 20 seeds (duty_mismatch) | 45 to 55 % | 48.5 to 53.2 | - | - | CI, bench outbuf |
| Standby current (standby) | at most 20 uA | 0.39 | - | - | CI, bench standby |
| Transistor loop settles within 10 ps, start and step each at least 100 ps (lock_typical, lock) | at most 1000 ns | 100.0 | 140.0 | 180.1 | tt, ff: design runs; ss: CI, bench loop |
| Locked output frequency, last 20 reference cycles (count) | 799.92 to 800.08 MHz | 800.000 | 800.000 | 800.005 | as lock |
| Static phase error, worse of rising and falling clkout edges (static_phase_error) | at most 25 ps | 36.9 (missed) | 29.9 (missed) | 53.2 (missed) | as lock |
| Reference spur at 800 MHz, worse edge (ref_spur) | at most -32 dBc | -40.3 | -44.1 | -35.0 | as lock |
| Power in lock at 800 MHz (power) | at most 12 mW | 5.97 | - | - | design run |
| Model against transistors on the step (step_match) | at most 20 % | 151 (missed) | 26.8 (missed) | 61 (missed) | as lock |
| Loop bandwidth, N = 6, 7, 8 (bandwidth) | 2 to 10 MHz | 7.42 (before the vc fix) | no figure | 3.17 (before the vc fix) | model bench design runs; no figure in CI (pending) |
| Random jitter 100 kHz to 50 MHz, estimate (jitter) | at most 8 ps | 4.0 (with the old filter at vc) | no figure | void (refbuf term) | as bandwidth |
| Relock from the sleep pin (relock) | at most 1000 ns | 590 | no figure | 560 | as bandwidth |
| Preset error before the loop closes (preset_error) | at most 2 % | 1.19 | no figure | 0.67 | as bandwidth |
| Cold start, estimate (cold_start, stretch) | at most 150 us | 87.6 | - | 87.6 | as bandwidth |
| Logic bench, failed cases (logic) and unknown outputs after reset (reset_unknowns) | 0 and 0 | 0 and 0 | - | - | CI, bench logic (16 cases) |
| The logic's OpenROAD flow (route_violations, setup_slack, hold_slack) | 0, 0, 0 | not built | | | - |

Design runs: `benches/run.py loop --corner tt` (started on commit 0dc307b) and `--corner ff` (commit 422d7a5, the
same circuits), build/run/lead/; the CI run's tt and ff loop runs were stopped at the bench's 25 minutes under CI's
load (now 60). The model bench's figures are its design runs of 20 Dec (tt: `signoff sim
signoff/mdll.toml model`, ff: `benches/model_bench.py`), made before the vc fix of commit 0dc307b; in CI the model
bench gave no figure (tt and ss passed its 45 minutes, ff stopped on its refbuf noise guard), so every model row is
listed in signoff/pending. The CI run took about 55 minutes to the end of its benches on 8 cores, then the faults.

Loop inputs (design run at tt): pump 158.5 uA up and down (0.026 % mismatch over vmid +-0.1 V, -3.7 % at 1.3 V;
-11.5 % there at ss), PFD reset overlap 0.329 ns (0.454 at ss), PFD offset against the injected period -35 ps,
calibration's pick for N = 8 band 4 code 56 (its counts: band 4 at codes 16..112 read 287, 334, 375, 408), ring gain
(1/f) df/dvctrl 0.46 /V, loop capacitor 2.03 pF, step_g 0.141 (2.4 MHz). The lock transient at tt (design run at
commit 0dc307b: error at the mux inputs, then the 110 ps reference step at 330 ns) is docs/plots/lock_tt.png; the
model's phase noise by source at tt (model bench, a run before the vc fix; an estimate) is
docs/plots/phase_noise_tt.png.

## On a fresh machine

The project needs ngspice, Icarus Verilog, the SKY130 kit under `$PDK_ROOT` and the sign-off tool `signoff` (all on the machine's
kind); Python packages are in requirements.txt.

    make loop    # the main job: the whole transistor loop at tt, N = 8, on the embedded defaults
    make test    # the tests: pytest, then `signoff run` whole on each configuration in signoff/

`make loop` makes a venv of the checkout with requirements.txt (build/venv), prints the loop's inputs and figures
and writes the lock transient to build/run/loop_tt/lock.png (about 23 minutes alone at tt, design run of commit
0dc307b). `make model` and `make logic` run the model bench at tt and the logic bench.
`make test` ends, for each configuration, with the sign-off's verdict line: only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list of what is not met or not
built yet, which CI prints. `.ci/run` installs what the project uses and runs `make test`.

## Layout of the project

| Folder | What |
|---|---|
| analog/ | one block a file, hand-written SPICE; ring and mdll_core above the leaves |
| benches/ | plain ngspice decks (the sign-off benches ring, outbuf, standby and each block's own) and the Python that drives and measures them: run.py (the loop bench), model_bench.py (the model bench), mux_match.py, measure.py (counting, duty, phase error, spur, loop gain), spice.py (corners, netlist, runs), post.py, tables.py (`make tables`: gm/ID and delay tables) |
| model/ | mdll.py (the edge-by-edge loop model), calibration.py (the calibration's algorithm, as the RTL runs it), plot_phase_noise.py |
| rtl/, tb/ | the logic (SystemVerilog) and its cocotb bench on Icarus, the reset test, the bench driver tb/run_logic.py |
| signoff/ | mdll.toml (the configuration), mdll.limits.toml and ringcells.limits.toml (the locked specification), pending |
| tests/ | pytest of the measurement code, the loop bench's analysis, the model, the calibration and the netlist rules; cases/ (generated by tests/cases/make_cases.py and ring_curve_make.py); faults/ (the planted bugs) |
| docs/ | interfaces, failures, the review table, plots |
