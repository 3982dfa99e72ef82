# snoozelock: the project's review table

Each finding of the design review of the plan (DR-1 to DR-9), each case of the second review of the plan, and each finding of the later reviews (LR-1 to LR-9, CR-1 to CR-5, RR-1 to RR-5), with
the test or run that covers it and its status now. "Built" means the test or run exists and runs in CI; "pending"
names the part it waits for, and stands in signoff/pending too.

## Design review of the plan

| Finding | Test or run | Status |
|---|---|---|
| DR-1 injection and loop can't be switched; ring doesn't start on a reference edge | selcnt takes inj_en and start_n (start_n overrides inj_en), pfd takes loop_en: benches/selcnt_window.sp; the loop bench starts the ring from start_n on a reference edge with the controls in the PRESET order (benches/run.py loop); the ring and outbuf benches start the ring the same way | built: the logic bench's calibration case with injection left on fails as it must (tb/test_mdll_ctrl.py); the start from a random counter state is not run yet |
| DR-2 select window one cycle wide, timed by the counter's delay | benches/selcnt_window.sp: every sel edge at least T/8 from any fb edge, at /6, /7, /8 (ideal inputs: least margin 264 ps at ff, 800 MHz, against T/8 = 156 ps; selcnt helper's runs); pytest of the phase-error code with a delayed falling edge of known answer (tests/test_measure.py) | built; the bench is a block bench run by hand, not a sign-off row; its re-run on the current selcnt, which counts sel_n's edges too, reads 215.8 / 126.8 / 281.6 ps of margin at tt / ss / ff: at ss sel_n opens 134 ps after sel_p, under T/8 (build/run/sS/a_win_*), listed (dr2-seln-ss) |
| DR-3 standby stopped the logic's only clock | standby bench with refin running at 100 MHz through 50 ohm and refclk loaded by 35 fF (benches/standby.sp); refclk held low until bias_ok (refbuf) | built: the logic bench stops clk_ref within a cycle of en falling and restarts it 200 ns after en rises (wake cases by pin) |
| DR-4 vctrl leaks in standby, restore not budgeted | cp's hold_mid switch and the bias block's 10 kOhm vmid; the transistor wake run from vctrl at 0 V and VDD inside the model bench | built: benches/model_wake.sp, a transistor wake run of mdll_core from vctrl at 0 V and at VDD inside the model bench (vctrl within 5 mV of vmid 46 / 57 ns after bias_ok at tt); the model's relock starts from it |
| DR-5 sequencer transitions without conditions | one logic bench case per transition, a 100 ps reference step that must not trip lol (tb/test_mdll_ctrl.py) | built (bench logic) |
| DR-6 frequency plan missed both range ends | ring bench rows range_low, range_high, band_overlap at codes 8 and 119 (benches/ring_bench.py on benches/ring.sp's circuit); a logic case with a band that saturates the counter | built: ring bench rows and the logic bench's saturating-band case |
| DR-7 phase-step comparison measured injection, not the loop | g fitted from the decay of the per-cycle correction (benches/measure.py fit_loop_gain, pytest on a known decay); the loop bench prints the transistor loop's g after a 100 ps reference step | built: step_match compares the model's g with the transistors' (loop bench); not met yet, listed |
| DR-8 phase-error budget charged pump mismatch over 150 ps | benches/cp_mismatch.sp (mismatch against vctrl) and benches/loop_pfd.sp (t_ov at zero error), both run by the loop bench at every corner; benches/pfd_overlap.sp is the PFD's full bench (t_ov 0.306 / 0.423 / 0.232 ns at tt / ss / ff, pfd helper's runs) | built; the figures feed the model with the next issue |
| DR-9 CI budget | .ci/run prints the time of each configuration and of each bench run (benches/ci_times.py); signoff prints each stage's time | built; over the plan's 30 minutes (listed, dr9-ci-time): 52 minutes in the clean-clone CI run of commit 3ff5497, every bench run under 20 minutes (review of the calibrated loop, CR-3, below); 121 minutes in the clean-clone CI run of commit 542b4d7 before |

## Second review of the plan (cases found by reading; status after the first transistor loop)

| Case | What was done | Status |
|---|---|---|
| 1 gate delay in the select window | selcnt times its window from the mux output mx (3T/8 ahead of fb, one stage earlier than the plan's ph), and its receivers join an mx inverter with an fb inverter of the same sense so that the slow ring edges don't delay the opening (analog/selcnt.spice header; docs/interfaces.md, selcnt). benches/selcnt_ring.sp with the real ring at N = 8, 800 MHz: sel opens 274 / 270 / 308 ps and pd_en 304 / 310 / 337 ps before the fb_p edge at tt / ss / ff (selcnt helper's runs; the first cut opened sel 221 and 207 ps before it at tt and ss); with the ring 1.3 % slow at ss, pd_en opens 175 ps before the reference edge | steady windows fixed; still open, listed (review2-case1): the first window after the start closes only 100 ps after fb at ff, the full 2 % slow case at ss was not run, and the loop bench does not yet start with 200 ps errors of each sign |
| 2 inj_en and start_n demand opposite mux positions | start_n low overrides inj_en: the counter is held in reset and sel_p high (mux on ref) whatever inj_en is (analog/selcnt.spice; docs/interfaces.md, selcnt); the loop bench releases start_n with inj_en low and the ring starts on the next reference edge | fixed in the circuit and in the RTL's PRESET order (logic bench); the transistor loop now runs with the RTL's own PRESET through d_cosim, its order checked in every run (benches/run.py, preset_order; design runs build/run/rtl_tt2, rtl_ss, rtl_ff of the RTL-in-the-loop work; the clean-clone CI run of commit e43dab1 at tt, ss, ff: ring start 70.5 / 70.6 / 70.5 ns, PRESET hold 50.0 ns) |
| 3 an exact count across two clock domains | the rule goes into the logic's description: a count within one of the expected value is accepted for lock and for loss of lock, with a logic case that moves each window edge by one divout cycle | built: the RTL accepts a count within one; the logic bench's window_edges_moved case (255, 256, 257) holds lock |
| 4 pd_wide without duration or timing | the PFD holds pd_wide from one comparison to the next (analog/pfd.spice; benches/pfd_overlap.sp: 0 at +-30 ps, 1 at +-100 ps, read at refclk's falling edge, tt/ss/ff); the logic samples it on refclk's falling edge | built: the threshold is an RC lag on high poly read by arbiters, so no flop's setup enters it; `make pfd` (benches/pfd_bench.py) reads pd_wide 0 at +-30 ps and 1 at +-100 ps at tt, ss and ff, with the up/dn path within 0.33 ps of before (build/run/pfdA); pd_wide is 0 with loop_en or en low; the RTL samples pd_wide on refclk's falling edge. The bench takes about 30 minutes, so CI runs only its analysis (tests/test_pfd.py) |
| 5 sleep ignored after a failed calibration | the rule goes into the logic's description: the failed state is named and honours sleep; a logic case: calibration fails, sleep rises, en must fall; sleep falls, calibration runs again | built: the FAILED state honours sleep and wake recalibrates (logic bench case) |

## Review of the first transistor loop (LR-1 to LR-9; status after issue 6's work, figures in the README and docs/failures.md)

| Finding | Test or run | Status |
|---|---|---|
| LR-1 PFD compares ref and fb where they look nothing alike | The PFD compares dcell1's output ph (the injected edge one stage after the mux) with a replica chain held on fb (replica injmux, replica dcell1, replica dcell2 as load; analog/mdll_core.spice); injmux cuts the idle ref pair's gates from ref (transmission gates closed by sel_p, pull-downs while idle; analog/injmux.spice), in place of the ring-level twins. benches/mux_match.sp with its driver benches/mux_match.py: refbuf's real edges, the ring's real edges, selcnt's own window (mid-cycle period -12.5 -> -0.6 ps at tt); spe_ps and spur_dbc on rising and falling clkout edges in the loop bench | built; static phase error met at tt (19.53 ps), missed at ss (27.63 ps) and withheld at ff, where the lock (370 ns) comes after the window's start (design runs build/run/fin/loop_*), after six recorded attempts (one, sel_n = !sel_p in selcnt, met ff and tt but broke the free-running start and was reverted: design failures); ref_spur met at tt and ss, withheld at ff with the phase error; the gate switches' delay on the ref path went to the layout issue's mux_skew row: the fb pair's gates now pass through the same switches, always on (switched as the ref ones' mirror image the loop's static phase error went to 120 ps at tt: docs/failures.md), and the drawn mux reads 10.5 ps at tt (signoff sim mux, extracted; row at most 3, listed as ringcells:spec:mux_skew) |
| LR-2 correction added, not scaled | vi makes the DAC's reference current I_x = I_0 (1 + a (vctrl - vmid)), so I_vc scales with the code and band (analog/vi.spice, analog/dac.spice); benches/vi_gain.sp (a within 1 % at codes 8, 64, 119); ring bench loop_range at codes 8 and 119 of every band at 0.5 and 1.3 V, failing where a ring stops | built; loop_range met at tt, ss, ff in design runs (9.1 / 4.4 / 16.0 %) and in CI (8.6 / 4.3 / 15.8 %) |
| LR-3 band overlap at ss; band weights by width | every band weight m copies of one unit (analog/dcell.spice, analog/injmux.spice); ring bench band_overlap at every corner | built; met at tt, ss, ff in CI (38.6 / 17.2 / 53.1 MHz) |
| LR-4 tuning-chain noise | model bench's jitter by source (benches/model_bench.py; docs/plots/phase_noise_tt.png) | decided: the chain dominated (7.08 of 7.25 ps at tt, 8.22 of 8.41 ps at ff over the row, estimates, build/run/hM/tt2, ff1); built: the chain at eight times the current with vi's pfet bias line filtered (wake bypass), 2.84 / 2.08 / 3.01 ps at tt / ss / ff (chain 2.56 / 1.71 / 2.70; build/run/int, estimates), jitter met; the separate coarse and fine legs not built, listed (lr4-tuning-noise) |
| LR-5 the loop bench can pass while the loop is wrong | benches/run.py: both clkout edges, first error and step each at least 100 ps (of opposite signs), g from up and down widths, vctrl inside 0.5 to 1.3 V, the pump's net charge a cycle near zero (from C and vctrl), exit 1 on any of them; the count's 20 cycles start one edge after the step's; the start aims at 120 ps (105 to 165) so that the first comparison lies inside the select window at every corner, and the run fails when the lock comes after the first edge of the window of static phase error and spur (20 cycles before the step at edge 40 of 62); tests/test_run.py on generated runs it must reject (falling-edge-only error, a 28 ps start, railed and drifting vctrl, a 50 ps step, a count bounded by the step's edge, a lock after the window) | built; it caught the ringing loop of the first tuning-chain redesign, and a ff run whose settled error wandered past the window's start (build/run/hA/ff1); the step's model follows the chain's measured step response (step_match met at tt and ff, missed at ss, listed) |
| LR-6 no junction capacitance | ad, as, pd, ps on every kit fet in analog/; tests/test_analog.py | built |
| LR-7 false operating point | vmid from two matched pfet diodes (analog/bias.spice); junction clamps on vi's pair sources and on bias's ns; no .nodeset in any deck; the ring, standby and loop decks print the extreme node voltages (every internal node of bias, vi and dac), vmid and vctrl, and fail off their ranges; the model bench checks vmid at every point and retries a failing one with source stepping | built; its design runs at tt, ss, ff converged on true points (build/run/int). Logic nodes: selcnt's latches reset while start_n or en is low and the PFD's flops while loop_en or en is low, so every operating-point path agrees on them (build/run/sS/a_op_*); the loop and ring benches fail when a storage node of selcnt or pd_wide is off its reset state at the operating point (benches/run.py check_op, RESET_STATE; tests/test_run.py). The model, standby and outbuf decks check the storage nodes too (outbuf's enable flop added to the reset state, benches/corebench.py RESET_STATE), and the model bench runs with no retry (CR-5) |
| LR-8 smaller points | pump current at the compliance ends (cp_mismatch: -15.3 % at 1.3 V at ss with the pump's own reference, 189 uA against 141 before, build/run/hB/v3_ss; no cascode: the loop locks near vmid); the pump's current from its own strong-inversion reference, rising at ss where the ring's gain falls (bandwidth 4.80 / 2.40 / 7.96 MHz, build/run/hB/model_*); the dn flop's reset recovery at ss (pfd_overlap: sound down to 24 ps of release); the select switches balanced (injmux: 24 + 3 um each side); one value of G (vi's header) | built; pd_wide flags +-100 ps and not +-30 ps at every corner (make pfd, build/run/pfdA) |
| LR-9 calibration lived in the bench's Python | rtl/mdll_ctrl.sv calibrates in fixed point; model/calibration.py is the same algorithm; tb/test_mdll_fit.py checks them equal on 150 count sets; the loop and model benches start from its codes on the transistor ring | built |

## Review of the calibrated loop (CR-1 to CR-5; status after this landing's work)

| Finding | Test or run | Status |
|---|---|---|
| CR-1 the pump's match and current hold only on nominal devices | mult = K beside every m = K on a kit device, and a pytest rule over analog/ and benches/ (tests/test_analog.py); duty_mismatch again (outbuf bench, 20 seeds); the match bench (benches/match_bench.py, command bench `match`: the pump's DC sweeps and the detector's two paths, ring against replica, with refbuf's and the ring's real edges, under the kit's mismatch at seeds 1 to 20 and on nominal devices, through the loop model each seed's static phase error and bandwidth; at tt and ss, the pump's part alone at ff), its aims as the project's stretch rows (match_mismatch_aim, match_spe_aim, match_bw_low_aim, match_bw_high_aim); the pump's reference at K = 4 on a 102 um2 resistor, its source, replica and mirror diode at L = 1.5; the PFD's reset one AOI21 gate and its receivers sized for match | built: 105 device lines given mult = K; duty_mismatch 47.63 to 54.36 % (the clean-clone CI run of commit 3ff5497; 47.7 to 53.5 % before with one unit's sigma); the match bench in CI: Icp sigma 4.13 / 3.64 / 4.77 % at tt / ss / ff (16.9 % at tt in the review's run), worst mismatch 4.17 / 4.43 / 4.71 % (aim 1 %, missed: cr1-pump-mismatch), the worst seed's static phase error 55.97 / 88.27 ps at tt / ss (aim 25, missed: cr1-match-spe; the PFD's offset under mismatch, path offset sigma 17.9 / 25.4 ps, most of it in the kit flops), the seeds' bandwidth 4.55 to 5.95 / 1.98 to 2.48 MHz (one seed at ss under 2 MHz since the pump went to 0.9 of its current); t_ov 0.19 / 0.28 / 0.15 ns (0.31 / 0.42 / 0.23 before); nominal static phase error 16.08 / 25.62 / 20.05 ps (20.3 / 28.9 / withheld before); the logic's static-offset calibration is the next step, not taken here |
| CR-2 the model's rows come from a model that nothing checks | model/params.py (loop_params), the one builder of the model's parameters, used by the model bench, the loop bench's step_match and the match bench; benches/detector.py, the detector block bench (mdll_core with vctrl forced: G, kappa, the charge's landing time, the chain's step response, the capacitance at vctrl), run by both benches; tests/test_params.py (both benches build equal parameters from one fixed case, tests/cases/params_case.json) | built: the bandwidth, relock and jitter rows and step_match come from one builder; the ss bandwidth read both ways on the first cut's pump and PFD: 2.402 MHz with the old parameters, 2.189 MHz with the builder's (the model bench's design runs old_ss and new_ss of this landing); in the clean-clone CI run of commit 3ff5497 2.15 MHz at ss (g 0.126 in the model; the transistors' step g 0.171) and 9.62 MHz at ff, about 7 % from each end (ff-wander-pfd); step_match fitted over the 31 comparisons after the step, met at tt and ss (2.16 / 18.14 %), missed at ff (21.58 %: the settled error's wander with the PFD sized for match carries the fit; the decay fit printed beside it reads 5.7 %) |
| CR-3 CI sits at its ceiling | .ci/run prints each bench run's minutes (benches/ci_times.py, from sign-off's run folders) and its own; the loop bench at 46 cycles with its band pick in three sessions at once, its block decks beside the closed loop; the model bench without its one-pole lag session; the model fault on its own short test (benches/model_bench.py bandwidth); the band-order test over one period; sign-off at a third of the cores' runs at once (Makefile) | built; the clean-clone CI run of commit 3ff5497: 52 minutes in all (sign-off spec stage 39.4 minutes, faults 12.4); the longest bench run 15.0 minutes (model at ff), the loop bench 9.9 / 9.1 / 12.2 minutes at tt / ss / ff; the first clean-clone run of the merged parts (commit bc94001, sign-off's default of one run a core: up to 22 ngspice processes on 8 cores) took 39 minutes with the loop bench at ff 19.1; the plan's 30 minutes stay listed (dr9-ci-time) |
| CR-4 power crept from 3.7 to 7.8 mW | the replica's third cell as dcell2's input pair alone (analog/mdll_core.spice) and the DAC's unused bits drawing nothing (analog/dac.spice): mdll_core free-running at tt, band 4 code 30, 7.60 -> 6.91 mW (helper design runs build/run/c0b_tt_b4c30, c2_tt_b4c30); the replica path within 0.7 ps of before at tt and ff | built: power in lock at tt 7.08 mW (the clean-clone CI run of commit 3ff5497; 7.80 in the clean-clone CI run of commit 542b4d7, the pump at 0.9 of its current included); the LR-4 split of the tuning chain not built (lr4-tuning-noise); the DAC's slow creep after large code steps was the bench's trapezoidal ringing on ideal code steps, not the circuit: settled within 10.7 ns at tt, ss and ff with real edges (docs/failures.md, the DAC's settling) |
| CR-5 smaller points | the loop bench's settled window on the last 20 of its 46 cycles (after the step at edge 14), and selcnt's select handover (sel_n = !sel_p once S2 is set), which removed ff's ten-cycle wander on the first cut's PFD; lr7-model-ring: the model bench's source-stepping retry read from CI's log | built: the lock at ff 90 ns, before the window at 250 ns, so every corner's static phase error and spur are read on settled cycles (the clean-clone CI run of commit 3ff5497); the source-stepping retry fired at no point of the model bench at tt, ss or ff in that run, and is gone: a false operating point in the model bench's ring sessions now fails the run (benches/model_bench.py ring_session, false_points, tests/test_model.py), which also checks the logic's storage nodes there; the standby and outbuf decks check them too (benches/standby.sp, benches/outbuf.sp). Run without the retry: the model bench at tt (design run build/signoff/mdll.sim.model of this change) and the release's CI at every corner |

## Review of the drawn ring (RR-1 to RR-5; status after this landing's work)

| Finding | Test or run | Status |
|---|---|---|
| RR-1 the xhigh_po model's second DC solution hides every ring row at ss | every resistor that sets a level or a ratio on res_high_po, matched sets together (refbuf's loads and bias resistor; bias's Rs with vi's Rdeg); a strip kept on xhigh_po (bias's filter XRf, the pump's XRG) says why its model's zero lies far past the circuit's voltages, and a pytest rule computes each strip's zero from the model's equation and fails one under 100 V (tests/test_analog.py); the ring, model, match and loop benches at ss on true operating points, no retry | built: in the clean-clone CI run of commit 1f1c6e1 every operating point of the ring, model, match and loop benches true at tt, ss and ff, no retry fired (the match bench: 'seeds run again with source stepping: none'); refbuf's delay 264.6 / 338.9 / 209.4 ps and vi's gain 0.623 / 0.512 / 0.768 /V at tt / ss / ff after the change, as before within 0.7 ps and 1 % (block decks, design runs build/run/rr1/blk1) |
| RR-2 at ss 800 MHz sits on the flat top of the drawn ring's bands | dcell's input pair on the kit's LVT nfet (analog/dcell.spice, layout/dcell.tcl), bias's tuning current I_t = Vgs / Rc - I_p / 2 (analog/bias.spice), vi's gain and the DAC's span at 1.80 (analog/vi.spice, dac.spice); the ring bench's rows at tt, ss, ff and the crossings' range rows (signoff/crossings.toml); the tuning curves (docs/plot_bands.py, docs/plots/ring_bands.png) | built: range_low 420.6 / 324.8 / 540.0 MHz, range_high 1278.5 / 976.4 / 1730.7, band_overlap 40.8 / 40.9 / 24.8, loop_range 5.77 / 6.86 / 4.81 % at tt / ss / ff, and the range rows met at the six crossings (the clean-clone CI run of commit 2647e3a, benches ring) |
| RR-3 the model misses the transistor loop's gain at ss; a wander carries the fit at ff | the loop bench splits g per cycle into detector, pump and ring on the transistors' and the model's comparisons and prints them beside the builder's G, Icp and kt (benches/run.py, gain_split); the detector bench's run 3 over -110 to +220 ps (benches/detector.py; `make detcurve`, the model bench's detector session at N = 8 with it, outside sign-off since the CI run of commit 85d1ef4, dr9-ci-time); the step response plot (docs/plots/step_response.py) | open: step_match 12.4 / 27.0 / 57.7 % at tt / ss / ff on the LVT ring with the pump at 0.75 of its current (design runs build/x/icp75_* of the range work; 2.40 / 56.41 / 4.38 % before, the clean-clone CI run of commit e43dab1); at ss the three parts agree (detector 1.337 / 1.408, pump 189.7 / 195.6 uA, ring 0.180 / 0.181 /V) while g is 0.272 against 0.119, so the gap is the shape of the response after the step; three recorded attempts (docs/failures.md, the model's gain); the ff wander (4.64 ps in the run of commit 1f1c6e1, 8.67 ps in that of commit e43dab1) is the closed loop's time step (tper / 50): 0.004 ps widest deviation at ff at tper / 100 (design run build/run/wnd/trap12_ff), 0.12 / 0.26 ps at ff / tt at tper / 200 (fix_ff, fix_tt; docs/failures.md, the settled error's wander at ff); the bench stays at tper / 50 for its time (pending: ff-wander-pfd) |
| RR-4 the forwarded clock can drop a pulse during acquisition | outbuf's clock enable clk_oe (a flip-flop on clkout's fall gates stage 3: released and taken on whole low phases) and a first stage that follows fb phases down to T/4 (analog/outbuf.spice; the phase bench benches/outbuf_phase.py on the ring's own edges at tt, ss, ff); the loop bench started at the preset's worst error (180 to 230 ps) and clk_oe raised before edge 13, printing clkout_min_phase_ps with the project's row clkout_min_phase (500 ps); the model bench's calibration walk counts after S2 | built: no clkout pulse lost or cut under 500 ps after clk_oe at any corner, shortest phase 578.2 / 586.4 / 577.5 ps from starts of 200 / 288 / 207 ps (raw first error) (the clean-clone CI run of commit 1f1c6e1, row clkout_min_phase); the phase test: every fb phase cut to T/4 gives its clkout phase, no pulse lost, at tt, ss and ff (design runs build/work/p3_tt, p2_ss, p2_ff); duty 50.03 / 50.46 / 49.70 %, 48.67 to 51.56 % under mismatch (that CI run); S2 rose in the first shut window before fb's first crossing at ss, tt and ff on true operating points (design runs build/run/S of the start's work): the runt clock of the review was refbuf's false root, so selcnt is unchanged |
| RR-5 the drawn cells' p and n sides differ, and the select edges kick the outputs | the mux bench with the ref copies' selects switching from selcnt's own select gates at its steady-window timing (benches/mux.sp), in mux.skew_ps; the p/n balance estimated on the extracted injmux | open: mux_skew 45.63 / 31.62 ps at tt / ss with switching selects on the new tuning chain, its ff run stopped by a convergence failure (the clean-clone CI run of commit 2647e3a; 10.44 / 25.57 / 10.24 ps at tt / ss / ff before it, the clean-clone CI run of commit 1f1c6e1, drawn cells' configuration), 1.24 / 2.54 / 2.66 ps with static selects before; the kick comes from the idle ref gates charged at the window's opening and, at band 0, from the window closing on the mux's crossing, not from the p/n imbalance (balanced on the extracted injmux: 9.08 ps at tt); the redraw waits for the window's fix (pending: ringcells:spec:mux_skew, rr5-balance) |
| Range at slow and cold: band 7 code 119 at 605 MHz | range_low, range_high, band_overlap at six crossings (signoff/crossings.toml) | built: met at all six; with selcnt's backstop the loop at N = 8 at ss, 1.71 V, -40 C locks 250 ns after the preset's worst start (design run build/run/lrlong_ss_171_m40_high) |
| step_match at ff, 57.65 % | closed loop at tper / 100; the model's chain a fitted delay and pole (model/params.py chain_fit) | built: 10.4 / 3.3 / 17.7 % at tt / ss / ff (build/run/lr100_*) |
| Static phase error at N = 6, 26.9 ps at ff | bench loop6 (benches/run.py loop --n 6), row static_phase_error_n6 at ff | built: met, 16.34 ps (build/run/n6_ff); N = 6, 7, 8 in the datasheet |
