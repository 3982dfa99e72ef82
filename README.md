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
the other blocks are schematics with junction areas and estimated wire loads. The logic (rtl/) goes through the kit's
stock OpenROAD flow on sky130hd (flow/), and it drives the transistor loop: the loop bench runs rtl/mdll_ctrl.sv
through ngspice's d_cosim on Icarus, so the ring starts from the logic's own PRESET. In the clean-clone CI run of
commit 2647e3a (71 minutes) the transistor loop on the drawn ring locked at every corner from the preset's worst
start (about 200 ps slow): lock 70.0 / 110.0 / 60.1 ns at tt / ss / ff, static phase error 13.37 / 12.49 / 16.16 ps,
spur -40.34 / -40.65 / -37.84 dBc, clkout's shortest phase after clk_oe 584.6 / 573.4 / 589.8 ps, power 8.15 mW at tt;
the range rows were met at tt, ss and ff and at six crossings of supply, temperature and passives
(signoff/crossings.toml: band 7 code 119 lowest at 874.2 MHz at ss, 1.71 V, -40 C, band 0 code 8 highest at 540.0
MHz at ff, 1.89 V, -40 C with low passives), every operating point checked was true, and the flow's rows were met.
Not met (signoff/pending, with figures, causes and attempts): step_match at ss and ff (27.0 / 57.7 % against 20),
the drawn cells' mux_skew with the selects switching as the ring does (45.6 / 31.6 ps at tt / ss against 3; its ff
run stops on a convergence failure). The match bench's stretch rows and relock_stretch stay missed. At ss, 1.71 V,
-40 C (a crossing, outside CI) the transistor loop at N = 8 locks 250 ns after the preset's worst start (257.9 ps
slow), static phase error 14.65 ps, spur -41.31 dBc (design run build/run/lrlong_ss_171_m40_high: the loop bench at
tper / 100 with 40 cycles before its step), with selcnt's backstop on the select window. Every miss and gap is listed in signoff/pending; the figures below name their
runs.

Datasheet: docs/datasheet.md (pins, registers, programming, and every row of the specification with its figure at
each corner, its limit and its source). Its figures and plots come from one sign-off run's folders: `make plots
RUN=build/signoff LABEL="..."` draws the plots (tuning curves, lock transient, phase noise by source, the drawn
cells), each naming its run, and `make datasheet RUN=... LABEL=...` draws them, then rewrites the datasheet's
generated section (docs/datasheet.py); a missing or garbled input fails either.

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

The tables below are generated by docs/results_table.py from sign-off's own tables (build/signoff/NAME/spec/table.md
and values.csv) of the clean-clone CI run of commit 2647e3a (`.ci/run` on a fresh clone with an empty HOME). Corners:
tt 1.8 V 27 C, ss 1.71 V 105 C, ff 1.89 V -40 C; the second table's six crossings are signoff/crossings.toml's
(process, supply in V times 100, temperature, passives). In the loop's configuration (kind models) sign-off calls
every figure "on the schematic": injmux and dcell are simulated extracted from their layouts in every bench (its
[[cell]] layout keys), every other block from its schematic; the drawn cells' configuration judges them on the
extracted netlists. The model bench prints, for the bandwidth row, the N nearest a limit. In that run every row was
met or listed; the loop's configuration still read SIGNOFF FAIL because its model fault's patch no longer applied
to the pump's edited comments (faults: error); the patch was regenerated in commit f28b08c. Sign-off's faults check
alone on a clean clone of that commit (`signoff run signoff/mdll.toml --only faults`) ran each fault's own test: the
model fault's patched copy read 1.31 / 1.05 / 1.04 MHz at N = 6 / 7 / 8 ("bandwidth outside 2 to 10 MHz") against
2.77 MHz on the clean tree, the band-order test read "band order broken" (its clean run ordered), the logic fault
failed the logic row (2 failures); it was stopped in its clean run of the whole spec, which it makes at one job when
the spec is left out, so no verdict line was printed. The full CI of commit f28b08c has not been run here.

| Row | Limit | tt | ss | ff | Status | Run |
|---|---|---|---|---|---|---|
| lowest usable frequency: band 0, code 8, control at mid-supply (range_low) | at most 600 MHz | 420.6 | 324.8 | 540 | met on the schematic | CI of 2647e3a, mdll (schematic) |
| highest usable frequency: band 7, code 119, control at mid-supply (range_high) | at least 800 MHz | 1279 | 976.4 | 1731 | met on the schematic | CI of 2647e3a, mdll (schematic) |
| least overlap of adjacent bands: code 119 of band k above code 8 of band k+1, control at mid-supply (band_overlap) | at least 10 MHz | 40.84 | 40.94 | 24.85 | met on the schematic | CI of 2647e3a, mdll (schematic) |
| least frequency change the loop reaches from mid-supply to either compliance end of the pump (loop_range) | at least 4 % | 5.766 | 6.863 | 4.814 | met on the schematic | CI of 2647e3a, mdll (schematic) |
| output duty cycle, nominal devices (duty) | at least 45, at most 55 % | 50.04 | 50.47 | 49.77 | met on the schematic | CI of 2647e3a, mdll (schematic) |
| output duty cycle under fixed-seed mismatch (duty_mismatch) | at least 45, at most 55 % | 48.99 to 51.38 (20 samples) | - | - | met on the schematic | CI of 2647e3a, mdll (schematic) |
| standby supply current, transistors (standby) | at most 20 uA | 0.6743 | - | - | met on the schematic | CI of 2647e3a, mdll (schematic) |
| transistor loop settles to within 10 ps of its settled phase error (lock_typical) | at most 1000 ns | 69.99 | - | - | met on the schematic | CI of 2647e3a, mdll (schematic) |
| transistor loop settles to within 10 ps of its settled phase error (lock) | at most 1000 ns | 69.99 | 110 | 60.11 | met on the schematic | CI of 2647e3a, mdll (schematic) |
| locked output frequency over the last 20 reference cycles (N = 8) (count) | at least 799.92, at most 800.08 MHz | 800 | 800 | 800 | met on the schematic | CI of 2647e3a, mdll (schematic) |
| static phase error, untrimmed, nominal devices: N/(N-1) times the largest deviation of any of the N output periods from their mean (static_phase_error) | at most 25 ps | 13.37 | 12.49 | 16.16 | met on the schematic | CI of 2647e3a, mdll (schematic) |
| reference spur at 800 MHz (ref_spur) | at most -32 dBc | -40.34 | -40.65 | -37.84 | met on the schematic | CI of 2647e3a, mdll (schematic) |
| supply power in lock at 800 MHz, transistors (power) | at most 12 mW | 8.149 | - | - | met on the schematic | CI of 2647e3a, mdll (schematic) |
| model against transistors on a reference phase step: per-cycle loop gain fitted from the decay of the pump correction (step_match) | at most 20 % | 12.41 | 26.99 | 57.65 | missed on the schematic | CI of 2647e3a, mdll (schematic) |
| loop bandwidth -ln(1-g) fref / 2 pi for N = 6, 7 and 8, g fitted from the correction decay in the model (bandwidth) | at least 2, at most 10 MHz | 2.772 | 2.546 | 2.39 | met on the schematic | CI of 2647e3a, mdll (schematic) |
| random jitter 100 kHz to 50 MHz, estimate from the impulse sensitivity function and .noise (jitter) | at most 8 ps | 2.025 | 2.036 | 2.114 | met on the schematic | CI of 2647e3a, mdll (schematic) |
| random jitter, stretch (jitter_stretch) | at most 6 ps | 2.025 | 2.036 | 2.114 | met on the schematic (stretch) | CI of 2647e3a, mdll (schematic) |
| sleep pin low to within 10 ps of the settled phase error, N = 6, 7 and 8; the model starts from the transistor wake run (relock) | at most 1000 ns | 590 | 670 | 540 | met on the schematic | CI of 2647e3a, mdll (schematic) |
| relock, stretch (relock_stretch) | at most 500 ns | 590 | 670 | 540 | missed on the schematic (stretch) | CI of 2647e3a, mdll (schematic) |
| preset frequency error before the loop closes, transistor ring at the codes that calibration chose (preset_error) | at most 2 % | 1.133 | 1.591 | 0.8898 | met on the schematic | CI of 2647e3a, mdll (schematic) |
| reset to first lock, calibration included, from the model (cold_start) | at most 150 us | 87.62 | 87.71 | 87.57 | met on the schematic (stretch) | CI of 2647e3a, mdll (schematic) |
| failed cases of the self-checking bench closed around the model (logic) | at most 0  | 0 | - | - | met | CI of 2647e3a, mdll (configured) |
| outputs unknown after reset (reset_unknowns) | at most 0  | 0 | - | - | met | CI of 2647e3a, mdll (configured) |
| violations after detailed routing of the logic (route_violations) | at most 0  | 0 | - | - | met | CI of 2647e3a, mdll (configured) |
| worst setup slack at slow and fast with a 5 % derate (setup_slack) | at least 0 ns | 0.1973 | - | - | met | CI of 2647e3a, mdll (configured) |
| worst hold slack at slow and fast with a 5 % derate (hold_slack) | at least 0 ns | 0.0755 | - | - | met | CI of 2647e3a, mdll (configured) |
| worst up/dn mismatch of the pump over vmid +-0.1 V, 20 fixed mismatch seeds (match_pump_mismatch) | at most 1 % | 4.484 | 4.264 | 5.13 | missed on the schematic (stretch) | CI of 2647e3a, mdll (schematic) |
| worst seed's static phase error through the loop model: nominal plus the seed's pump and path offsets (match_spe_worst) | at most 25 ps | 38.8 | 62.47 | - | missed on the schematic (stretch) | CI of 2647e3a, mdll (schematic) |
| least bandwidth over 20 fixed mismatch seeds, N = 8, through the loop model (match_bw_low) | at least 2 MHz | 2.683 | 1.962 | - | missed on the schematic (stretch) | CI of 2647e3a, mdll (schematic) |
| greatest bandwidth over 20 fixed mismatch seeds, N = 8, through the loop model (match_bw_high) | at most 10 MHz | 3.457 | 2.425 | - | met on the schematic (stretch) | CI of 2647e3a, mdll (schematic) |
| clkout's shortest high or low phase after enable, from the preset's worst start (clkout_min_phase) | at least 500 ps | 584.6 | 573.4 | 589.8 | met on the schematic | CI of 2647e3a, mdll (schematic) |
| magnitude of ref-to-output less fb-to-output delay, both inputs driven by the same ring-level edge, a dcell load, at the lowest and highest band tail currents that calibration may choose; the larger (no figure) | at most 3 ps | - | - | - | not measured | CI of 2647e3a, ringcells (-) |
| differential delay of one dcell driven by a dcell and loaded by a dcell, band 7 at the tail current of code 119 with the control at mid-supply (stage_delay) | at most 150 ps | 61.09 | 80.42 | 45.96 | met | CI of 2647e3a, ringcells (layout) |

| Row | Limit | ss_171_m40_high | tt_171_m40_typical | ff_189_m40_high | ff_171_105_low | ff_189_m40_low | ss_171_105_low | Status | Run |
|---|---|---|---|---|---|---|---|---|---|
| lowest usable frequency at the crossing: band 0, code 8, control at mid-supply (range_low) | at most 600 MHz | 342.3 | 404.8 | 463.3 | 414.7 | 540 | 362.2 | met on the schematic | CI of 2647e3a, crossings (schematic) |
| highest usable frequency at the crossing: band 7, code 119, control at mid-supply (range_high) | at least 800 MHz | 874.2 | 1083 | 1611 | 1425 | 1731 | 1010 | met on the schematic | CI of 2647e3a, crossings (schematic) |
| least overlap of adjacent bands at the crossing: code 119 of band k above code 8 of band k+1, control at mid-supply (band_overlap) | at least 10 MHz | 18.61 | 23.12 | 53.41 | 24.71 | 24.85 | 25.72 | met on the schematic | CI of 2647e3a, crossings (schematic) |

The loop run: the logic's PRESET (N and codes at the reference's first edge, 50 ns, start_n, inj_en, loop_en and
hold_mid released in its order) starts the ring on the reference's seventh edge (70.5 ns at every corner), which is
edge 0 of the 46 reference cycles: the start at the preset's worst error (about 200 ps slow, checked on the ring at
180 to 230 ps), clk_oe raised half a cycle before edge 13 (a source: the logic raises it at lock, past the run's
end), a 110 ps reference step the other way at edge 14, and the settled window on the last 20 (edges 25 to 45),
where the settled error, static phase error, spur, count and power are read; the lock is counted within 10 ps of the
settled error after the start and after the step. step_match compares the loop model's g after the step (its
parameters from model/params.py, the model bench's builder) with the transistors'; beside it the bench prints g
split into detector, pump and ring on both. At ff the settled error still jumps in single cycles at the closed
loop's step of tper / 50 (widest deviation 8.67 ps in the clean-clone CI run of commit e43dab1; the step's grid on the pump's edges, flat at
tper / 100 in design runs, too slow with d_cosim in the deck: pending ff-wander-pfd). Jitter by source (estimates,
N = 8): the tuning chain dominates. The PFD's lock flag is checked by `make pfd` (about 30 minutes, outside CI).

CI's ledger (CR-3), the clean-clone CI run of commit 2647e3a on this 8-core machine: 71 minutes for the whole of
.ci/run, the three configurations at once (the loop's 61.5 minutes from its first run folder to its last, faults
12.7 of them; the drawn cells' 14.6; the crossings' 26.9 once the drawn cells' had ended). Each bench run, minutes at
tt / ss / ff: loop 18.2 / 16.8 / 24.9; model 12.2 / 10.3 / 18.6; match 19.9 / 17.3 / 1.0; ring 7.9 / 7.8 / 14.4;
outbuf 1.5 / 2.1 / 2.5 and its 20 mismatch samples at tt; standby 3.8; flow 5.3; logic 0.6; mux 9.2 / 8.9 / 5.6;
stage 1.7 / 1.9 / 1.7; the crossings' range bench 4.8 to 10.9 a crossing. Faults: the band-order test 0.5, the logic
fault 0.6, the layout fault 0.1 (the model fault's patch did not apply in that run). The loop bench at ff is over
the project's 20 minutes a corner and the whole over its 60; the issue's 45 and the plan's 30 are not met
(signoff/pending, dr9-ci-time).

Plots (each names its run): from the clean-clone CI run of commit 2647e3a (`make plots RUN=build/signoff
LABEL=...`): the tuning curves of the drawn ring at tt, ss and ff (docs/plot_bands.py: the ring bench's codes 8 and
119 and the model bench's calibration points), docs/plots/ring_bands.png; the lock transient at tt
(docs/plot_lock.py), docs/plots/lock_tt.png; the model's phase noise by source at tt (an estimate,
model/plot_phase_noise.py), docs/plots/phase_noise_tt.png; the drawn cells (layout/png.py),
docs/plots/layout_*.png. From design runs: the step response, transistors against step_match's model
(docs/plots/step_response.py, design runs build/run/gain/n2_*), docs/plots/step_response.png; the buffer's phase
test at ss (benches/outbuf_phase.py, design run build/work/p2_ss), docs/plots/outbuf_phase_ss.png; the logic's routed
layout (flow/png.py, design run build/flow of the RTL-in-the-loop work), docs/plots/flow_mdll_ctrl.png.

## On a fresh machine

The project needs ngspice (with its shared library libngspice.so.0, which the ring bench drives, and its d_cosim
bridge to Icarus, ivlng.so and ivlng.vpi, through which the loop bench runs the RTL), Icarus Verilog (with libvvp), Magic
(`make layout` draws the two cells from their scripts), netgen and KLayout (sign-off's LVS and DRC of the drawn cells;
KLayout's Python module draws their PNGs), OpenROAD, Yosys and the OpenROAD flow scripts under `$FLOW_HOME` (the logic's
flow, `make flow`), the SKY130 kit under `$PDK_ROOT` and the sign-off tool `signoff` (all on the machine's kind);
Python packages are in requirements.txt.

    make loop    # the main job: the whole transistor loop at tt, N = 8, on the embedded defaults
    make test    # the tests: pytest, then `signoff run` whole on each configuration in signoff/

`make loop` makes a venv of the checkout with requirements.txt (build/venv), says on stderr what it runs as each
part starts (the band pick's sessions, the start check, the closed loop and the block benches beside it) with its
estimated minutes, and the closed loop's simulated time every 5 reference cycles, then prints the loop's inputs and
figures and writes the lock transient to build/run/loop_tt/lock.png: 22.0 minutes at tt at a load of about 5 on 8
cores (design run build/run/icp_tt of the range work: band pick 2.5, start check 1.7, closed loop 17.8; vctrl held
at vmid until the logic's PRESET releases hold_mid on the ring's start edge). `make model`, `make logic` and `make
flow` run the model bench at tt, the logic bench and the logic's OpenROAD flow (flow/run.py); `make detcurve
CORNER=...` the model bench with the detector's curve at N = 8 (RR-3); `make crossings` the ring's range at all 20
crossings of supply, temperature, process and passives; `make pfd` the PFD's bench at three corners (about 30
minutes). None of these four is part of CI. `make test` runs the configurations at once, each line of their output
with the configuration's name in front (build/signoff/NAME.log holds each whole): the loop's with half the cores'
bench runs at once (the loop, match, model and ring benches run three ngspice processes each), the drawn cells'
with two, and the crossings' (signoff/crossings.toml: the range rows at six crossings) one crossing at a time once
the drawn cells' run has ended.
`make test` ends, for each configuration, with the sign-off's verdict line: only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list of what is not met or not
built yet, which CI prints. `.ci/run` installs what the project uses and runs `make test`.

## Layout of the project

| Folder | What |
|---|---|
| analog/ | one block a file, hand-written SPICE; ring and mdll_core above the leaves |
| benches/ | plain ngspice decks (the sign-off benches outbuf and standby, the drawn cells' mux and stage, the ring bench's circuit ring.sp, and each block's own) and the Python that drives and measures them: corebench.py (one corner's decks, the controls' bits and the operating-point check that every bench of mdll_core shares), run.py (the loop bench), ring_bench.py (the ring bench and the band-order test), model_bench.py (the model bench and the model fault's own test), detector.py (the detector block bench: G, kappa, the charge's landing time, the chain's step, vctrl forced), match_bench.py (the match bench: pump and detector under fixed-seed mismatch), mux_match.py, measure.py (counting, duty, phase error, spur, loop gain), spice.py (corners, netlist, runs), post.py, ci_times.py (the minutes of each sign-off run, for CI's ledger), tables.py (`make tables`: gm/ID and delay tables) |
| model/ | mdll.py (the edge-by-edge loop model), params.py (the one builder of its parameters from the block benches' figures), calibration.py (the calibration's algorithm, as the RTL runs it), plot_phase_noise.py |
| rtl/, tb/ | the logic (SystemVerilog) and its cocotb bench on Icarus, the reset test, the bench driver tb/run_logic.py |
| flow/ | the logic's OpenROAD flow: config.mk and constraint.sdc for the kit's stock flow on sky130hd (slow and fast corners, 5 % derate), corners.tcl (each corner's worst paths after the final report), run.py (runs the flow, prints drc_violations, setup_slack_ns, hold_slack_ns; the bench `flow`), png.py (docs/plots/flow_mdll_ctrl.png) |
| layout/ | one Magic script a drawn cell (injmux.tcl, dcell.tcl: the kit's device generators, every wire explicit; `make layout` writes build/layout/CELL.gds), png.py (`make layout-png`: docs/plots/layout_CELL.png) |
| signoff/ | mdll.toml (the loop's configuration), ringcells.toml (the drawn cells' configuration: DRC, LVS, extraction, the mux and stage benches, the layout fault), mdll.limits.toml and ringcells.limits.toml (the locked specification), pending |
| tests/ | pytest of the measurement code, the loop bench's analysis, the model, the calibration and the netlist rules; cases/ (generated by tests/cases/make_cases.py, ring_curve_make.py and datasheet_make.py); faults/ (the planted bugs) |
| docs/ | datasheet.md and its generator datasheet.py, interfaces, failures, the review table, results_table.py (the README's table), plot_bands.py (the tuning curves), plot_lock.py (the lock transient), plots (each with the run that drew it) |
