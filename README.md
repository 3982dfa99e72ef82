# snoozelock

A multiplying DLL (MDLL) on SKY130 at 1.8 V, transistor-level clocking IP that makes the forwarded clock of a
chiplet die-to-die link: 600, 700 or 800 MHz (N = 6, 7, 8) from a 100 MHz reference. A differential ring of an
injection mux and three delay cells runs free for N - 1 cycles; on the N-th the mux takes the reference edge in
place of the ring's own, so the ring's jitter never accumulates past one reference period. A charge-pump loop trims
the ring's period so that the replaced edge and the reference edge coincide; bands and a 7-bit preset DAC put the
ring near its target before the loop closes. Between bursts it sleeps and keeps its codes.

Status: every block is transistors. The ring's two cells, the injection mux and the delay cell, are drawn in Magic
(layout/injmux.tcl, layout/dcell.tcl: the kit's device generators and explicit wires), pass the kit's KLayout DRC
deck, Magic's full rules and netgen LVS, and every bench of the loop simulates them extracted (capacitance only);
the other blocks are schematics with junction areas and estimated wire loads. Runs outside sign-off (`make loop`,
`make model`, design runs) simulate the same extracted netlists, which `make extracted` writes. On the drawn ring the cells were
resized (latch W = 8, three B0 units) and the mux's fb pair got the ref pair's gate switches, always on: the drawn
ring reaches 916.7 MHz at ss (band 7 code 119) with 46.4 MHz of band overlap (clean-clone CI run of commit 8d616b3, bench
ring). Not met on the drawn ring: the loop's
reach at the top of band 7 at ss (3.75 % against 4), the mux's ref/fb skew (10.52 ps at tt against 3; design run of the drawn cells' configuration, signoff/pending), and the loop at
ss, where the loop bench stops at its own step check (the select window opens about 100 ps before fb there, so a
slow start's early reference is lost) and the model's bandwidth for N = 8 is 0.91 MHz (clean-clone CI run of commit 8d616b3; the window's lead from design runs of a
shortened loop deck); the static
phase error (30 ps at tt on the schematic with the drawn sizes, a design run; 19.54 ps on the drawn ring, clean-clone
CI run of commit 8d616b3) and step_match rose with the new mux. The match
bench's aims under mismatch stay missed (the PFD's offset; the pump's worst mismatch). Not built yet: the logic's
flow, the RTL inside the transistor loop. Every miss and gap is listed, with its figure and reason, in
signoff/pending; the figures below name their runs.

## Block diagram

```
 refin (50 ohm, 0.3 ns edges, 1 pF pad) -> refbuf -+-> ref_p/ref_n ---------------> injmux (ref input)
                                                   +-> refclk (logic clock, held low until bias_ok)
  injmux --> dcell1 --> dcell2 --> dcell3 --+--> fb_p/fb_n --> injmux (fb input)
     ^ sel (T/2 window)  | mx     | ph      +--> outbuf --> clkout --> sky130_fd_sc_hd__inv_16 + 20 fF
     |                   v        |         +--> replica injmux (held on fb) --> replica dcell1 --> repd
     |                            |                (repd loaded by dcell2's input pair alone, as ph is)
     |        selcnt (TSPC /N, inj_en, start_n) --> sel, pd_en, divout
  pfd (tri-state, pd_en and loop_en; ph, the injected edge one stage after the mux, against repd, the ring's own
       edge through the same path) --> up/dn --> cp --> vctrl (loopcap 2 pF)
  vctrl, vmid --> vi --> I_x = I_0 (1 + a (vctrl - vmid)) --> dac (C[6:0]) --> vi's tail diode --> vc (every tail)
  bias --> ibias_cp, ibias_dac, vmid (two matched pfet diodes), bias_ok; cp makes its own current (K = 4 reference)
  logic (rtl/mdll_ctrl.sv, refclk) <-> codes, n1 n0, en, inj_en, start_n, loop_en, hold_mid, divout, pd_wide
```

Blocks, one file each in `analog/` (leaves): refbuf, injmux, dcell, selcnt, pfd, cp, loopcap, dac, vi, bias,
outbuf; levels above: `analog/ring.spice` (injmux and three dcell) and `analog/mdll_core.spice` (every block, with
the replica chain). The logic: `rtl/` (mdll_ctrl: sequencer, frequency sampler, fixed-point calibration, lock and
loss of lock, standby by pin, registers). What each block may assume of its neighbours: docs/interfaces.md.

## Results

Each figure names the run that made it. Unless a row says otherwise, every figure comes from the clean-clone CI run
of commit 3ff5497 (`.ci/run` on a fresh clone with an empty HOME; its `signoff run signoff/mdll.toml`, in that
clone's build/signoff/mdll/spec/BENCH/CORNER). Commits after it change documents, the two plots, signoff/pending and
benches/ci_times.py (which now times the deck benches' run folders too; pytest passes on them). Every figure is on the
schematic (no layout yet). Corners: tt 1.8 V 27 C, ss 1.71 V 105 C, ff 1.89 V -40 C. Estimates are marked. A miss is
listed in signoff/pending.

| Requirement (row) | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest usable frequency, band 0 code 8 (range_low) | at most 600 MHz | 311.7 | 312.9 | 325.7 | CI of 3ff5497, bench ring |
| Highest usable frequency, band 7 code 119 (range_high) | at least 800 MHz | 1355.0 | 1185.6 | 1576.6 | as range_low |
| Least band overlap (band_overlap) | at least 10 MHz | 48.3 | 27.1 | 62.6 | as range_low |
| Loop reach from mid-supply, codes 8 and 119 of every band (loop_range) | at least 4 % | 9.21 | 4.61 | 16.79 | as range_low |
| Output duty cycle (duty) | 45 to 55 % | 50.01 | 50.37 | 49.70 | CI of 3ff5497, bench outbuf |
| Duty under mismatch, 20 seeds (duty_mismatch) | 45 to 55 % | 47.63 to 54.36 | - | - | as duty (every K-unit device now with mult = K) |
| Standby current (standby) | at most 20 uA | 0.66 | - | - | CI of 3ff5497, bench standby |
| Transistor loop settles within 10 ps (lock_typical, lock) | at most 1000 ns | 70 | 110 | 90 | CI of 3ff5497, bench loop |
| Locked output frequency, last 20 reference cycles (count) | 799.92 to 800.08 MHz | 799.998 | 800.000 | 800.002 | as lock |
| Static phase error, worse of rising and falling clkout edges (static_phase_error) | at most 25 ps | 16.08 | 25.62 (missed) | 20.05 | as lock |
| Reference spur at 800 MHz, worse edge (ref_spur) | at most -32 dBc | -39.5 | -35.3 | -37.5 | as lock |
| Power in lock at 800 MHz (power) | at most 12 mW | 7.08 | - | - | as lock |
| Model against transistors on the step (step_match) | at most 20 % | 2.16 | 18.14 | 21.58 (missed) | as lock |
| Loop bandwidth, N = 6, 7, 8 (bandwidth) | 2 to 10 MHz | 4.12 | 2.15 | 9.62 | CI of 3ff5497, bench model |
| Random jitter 100 kHz to 50 MHz, estimate (jitter; jitter_stretch at most 6) | at most 8 ps | 2.97 | 2.02 | 3.31 | as bandwidth |
| Relock from the sleep pin (relock; relock_stretch at most 500, missed) | at most 1000 ns | 580 | 630 | 560 | as bandwidth |
| Preset error before the loop closes (preset_error) | at most 2 % | 0.98 | 1.14 | 0.66 | as bandwidth |
| Cold start, estimate (cold_start, stretch) | at most 150 us | 87.6 | 87.7 | 87.6 | as bandwidth |
| Logic bench, failed cases (logic) and unknown outputs after reset (reset_unknowns) | 0 and 0 | 0 and 0 | - | - | CI of 3ff5497, bench logic |
| The logic's OpenROAD flow (route_violations, setup_slack, hold_slack) | 0, 0, 0 | not built | | | - |

The match bench (design review of the calibrated loop, CR-1; no row of the specification yet, its aims as the
project's stretch rows): 20 seeds of the kit's mismatch at tt and ss (the pump's part alone at ff), CI of 3ff5497,
bench match.

| Figure | Aim | tt | ss | ff |
|---|---|---|---|---|
| Pump current, sigma over mean (icp_sigma_pct) | - | 4.13 % (16.9 % before, the review's run) | 3.64 % | 4.77 % |
| Worst up/dn mismatch over vmid +-0.1 V (mismatch_max_pct) | at most 1 % (the plan's) | 4.17 % (missed) | 4.43 % (missed) | 4.71 % (missed) |
| Worst seed's static phase error, nominal plus its offsets (spe_worst_ps) | at most 25 ps | 55.97 (missed) | 88.27 (missed) | not run |
| Least and greatest seed bandwidth, N = 8 (bw_min_mhz, bw_max_mhz) | 2 to 10 MHz | 4.55 to 5.95 | 1.98 (missed) to 2.48 | not run |

The loop run has 46 reference cycles: the start about 120 ps slow at edge 0, a 110 ps reference step the other way
at edge 14, and the settled window on the last 20 (edges 25 to 45), where the settled error, static phase error,
spur, count and power are read; the lock is counted within 10 ps of the settled error after the start and after the
step. step_match compares the loop model's g after the step (its parameters from model/params.py, the model bench's
builder, on the detector block bench's G, kappa, landing time and chain step) with the transistors'. At ff the
settled error still wanders (widest deviation 9.87 ps in the window) with the PFD sized for match, which carries
step_match's fit there (signoff/pending). Jitter by source at tt (estimates, N = 8): the tuning chain still
dominates (docs/plots/phase_noise_tt.png). The PFD's lock flag is checked by `make pfd` (about 30 minutes, outside
CI); with the PFD sized for match its design runs read pd_wide 0 at +-30 ps and 1 at +-100 ps at tt, ss and ff
(the PFD's design runs of this landing, build/design/pa2_*).

CI's ledger (CR-3), the clean-clone CI run of commit 3ff5497 on this 8-core machine, sign-off at three bench runs at
once: 52 minutes for the whole of .ci/run (venv, tables and pytest about 1; sign-off 51.8: spec stage 39.4, faults 12.4). Each bench run, minutes at tt / ss / ff: loop 9.9 / 9.1 / 12.2; model 7.9 / 7.9 / 15.0; match 14.2 / 12.8 / 1.1 (the pump's part alone at ff); ring 3.3 / 3.2 / 6.2; outbuf 0.3 / 0.3 / 0.4 and its 20 mismatch samples at tt; standby 2.5; logic 0.5. Faults: the model fault's own test 6.0 (clean and patched copies), the band-order test 0.7, the logic fault 0.5. No bench run over 20 minutes. The first clean-clone run of the merged parts (commit bc94001) with sign-off's default of one run a core took 39 minutes, with up to 22 ngspice processes on 8 cores and the loop bench at ff 19.1 minutes; that run had no match bench (sign-off runs a bench only for a row that reads it).

Plots: the model's phase noise by source at tt (an estimate; model/plot_phase_noise.py from the model bench design
run build/run/P/model_tt on commit 3ff5497, whose rows equal that CI run's) is docs/plots/phase_noise_tt.png; the lock
transient at tt (benches/run.py's plot_lock, from the loop bench design run build/run/P/loop_tt on commit 3ff5497,
whose figures equal that CI run's: the error at the mux inputs from the slow start, then the 110 ps reference step at
edge 14) is docs/plots/lock_tt.png.

## On a fresh machine

The project needs ngspice (with its shared library libngspice.so.0, which the ring bench drives), Icarus Verilog, Magic
(`make layout` draws the two cells from their scripts), netgen and KLayout (sign-off's LVS and DRC of the drawn cells;
KLayout's Python module draws their PNGs), the SKY130 kit under `$PDK_ROOT` and the sign-off tool `signoff` (all on the machine's
kind); Python packages are in requirements.txt.

    make loop    # the main job: the whole transistor loop at tt, N = 8, on the embedded defaults
    make test    # the tests: pytest, then `signoff run` whole on each configuration in signoff/

`make loop` makes a venv of the checkout with requirements.txt (build/venv), prints the loop's inputs and figures
and writes the lock transient to build/run/loop_tt/lock.png: 5.9 minutes at tt at a load of 7 to 10 on 8 cores (a
design run of the loop bench on the circuits before the pump's last change), 16.7 minutes at a low priority beside
a CI run (design run build/run/P/loop_tt on commit 3ff5497, which drew docs/plots/lock_tt.png). `make model` and
`make logic` run the model bench at tt and the logic bench; `make pfd` runs the PFD's bench at three corners (about
30 minutes; not part of CI). `make test` runs the two configurations at once, each line of their output with the
configuration's name in front (build/signoff/NAME.log holds each whole): the loop's with a third of the cores' bench
runs at once (the loop, match and ring benches run three ngspice processes each), the drawn cells' with two.
`make test` ends, for each configuration, with the sign-off's verdict line: only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list of what is not met or not
built yet, which CI prints. `.ci/run` installs what the project uses and runs `make test`.

## Layout of the project

| Folder | What |
|---|---|
| analog/ | one block a file, hand-written SPICE; ring and mdll_core above the leaves |
| benches/ | plain ngspice decks (the sign-off benches outbuf and standby, the drawn cells' mux and stage, the ring bench's circuit ring.sp, and each block's own) and the Python that drives and measures them: run.py (the loop bench), ring_bench.py (the ring bench and the band-order test), model_bench.py (the model bench and the model fault's own test), detector.py (the detector block bench: G, kappa, the charge's landing time, the chain's step, vctrl forced), match_bench.py (the match bench: pump and detector under fixed-seed mismatch), mux_match.py, measure.py (counting, duty, phase error, spur, loop gain), spice.py (corners, netlist, runs), post.py, ci_times.py (the minutes of each sign-off run, for CI's ledger), tables.py (`make tables`: gm/ID and delay tables) |
| model/ | mdll.py (the edge-by-edge loop model), params.py (the one builder of its parameters from the block benches' figures), calibration.py (the calibration's algorithm, as the RTL runs it), plot_phase_noise.py |
| rtl/, tb/ | the logic (SystemVerilog) and its cocotb bench on Icarus, the reset test, the bench driver tb/run_logic.py |
| layout/ | one Magic script a drawn cell (injmux.tcl, dcell.tcl: the kit's device generators, every wire explicit; `make layout` writes build/layout/CELL.gds), png.py (`make layout-png`: docs/plots/layout_CELL.png) |
| signoff/ | mdll.toml (the loop's configuration), ringcells.toml (the drawn cells' configuration: DRC, LVS, extraction, the mux and stage benches, the layout fault), mdll.limits.toml and ringcells.limits.toml (the locked specification), pending |
| tests/ | pytest of the measurement code, the loop bench's analysis, the model, the calibration and the netlist rules; cases/ (generated by tests/cases/make_cases.py and ring_curve_make.py); faults/ (the planted bugs) |
| docs/ | interfaces, failures, the review table, plots |
