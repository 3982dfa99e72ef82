# snoozelock: the project's review table

Each finding of the design review of the plan (DR-1 to DR-9) and each case of the second review of the plan, with
the test or run that covers it and its status now. "Built" means the test or run exists and runs in CI; "pending"
names the part it waits for, and stands in signoff/pending too.

## Design review of the plan

| Finding | Test or run | Status |
|---|---|---|
| DR-1 injection and loop can't be switched; ring doesn't start on a reference edge | selcnt takes inj_en and start_n (start_n overrides inj_en), pfd takes loop_en: benches/selcnt_window.sp; the loop bench starts the ring from start_n on a reference edge with the controls in the PRESET order (benches/run.py loop); the ring and outbuf benches start the ring the same way | built for the transistor loop at every corner of the loop bench; the logic bench's calibration case with injection on, and the start from a random counter state, wait for the logic (next issue) |
| DR-2 select window one cycle wide, timed by the counter's delay | benches/selcnt_window.sp: every sel edge at least T/8 from any fb edge, at /6, /7, /8 (ideal inputs: least margin 264 ps at ff, 800 MHz, against T/8 = 156 ps; selcnt helper's runs); pytest of the phase-error code with a delayed falling edge of known answer (tests/test_measure.py) | built; the bench is a block bench run by hand, not a sign-off row |
| DR-3 standby stopped the logic's only clock | standby bench with refin running at 100 MHz through 50 ohm and refclk loaded by 35 fF (benches/standby.sp); refclk held low until bias_ok (refbuf) | standby bench built; the logic bench's clock-stopping wake cases wait for the logic (next issue) |
| DR-4 vctrl leaks in standby, restore not budgeted | cp's hold_mid switch and the bias block's 10 kOhm vmid; the transistor wake run from vctrl at 0 V and VDD inside the model bench | pending: the model bench (next issue) |
| DR-5 sequencer transitions without conditions | one logic bench case per transition, a 100 ps reference step that must not trip lol | pending: the logic (next issue) |
| DR-6 frequency plan missed both range ends | ring bench rows range_low, range_high, band_overlap at codes 8 and 119 (benches/ring.sp); a logic case with a band that saturates the counter | ring bench built; the logic case waits for the logic |
| DR-7 phase-step comparison measured injection, not the loop | g fitted from the decay of the per-cycle correction (benches/measure.py fit_loop_gain, pytest on a known decay); the loop bench prints the transistor loop's g after a 100 ps reference step | fit and the transistor half built; step_match needs the model (next issue) |
| DR-8 phase-error budget charged pump mismatch over 150 ps | benches/cp_mismatch.sp (mismatch against vctrl) and benches/loop_pfd.sp (t_ov at zero error), both run by the loop bench at every corner; benches/pfd_overlap.sp is the PFD's full bench (t_ov 0.306 / 0.423 / 0.232 ns at tt / ss / ff, pfd helper's runs) | built; the figures feed the model with the next issue |
| DR-9 CI budget | .ci/run prints the time of each configuration | built |

## Second review of the plan (cases found by reading; status after the first transistor loop)

| Case | What was done | Status |
|---|---|---|
| 1 gate delay in the select window | selcnt times its window from the mux output mx (3T/8 ahead of fb, one stage earlier than the plan's ph), and its receivers join an mx inverter with an fb inverter of the same sense so that the slow ring edges don't delay the opening (analog/selcnt.spice header; docs/interfaces.md, selcnt). benches/selcnt_ring.sp with the real ring at N = 8, 800 MHz: sel opens 274 / 270 / 308 ps and pd_en 304 / 310 / 337 ps before the fb_p edge at tt / ss / ff (selcnt helper's runs; the first cut opened sel 221 and 207 ps before it at tt and ss); with the ring 1.3 % slow at ss, pd_en opens 175 ps before the reference edge | steady windows fixed; still open, listed (review2-case1): the first window after the start closes only 100 ps after fb at ff, the full 2 % slow case at ss was not run, and the loop bench does not yet start with 200 ps errors of each sign |
| 2 inj_en and start_n demand opposite mux positions | start_n low overrides inj_en: the counter is held in reset and sel_p high (mux on ref) whatever inj_en is (analog/selcnt.spice; docs/interfaces.md, selcnt); the loop bench releases start_n with inj_en low and the ring starts on the next reference edge | fixed in the circuit; the check with the RTL's own control sequence waits for the logic (review2-case2-rtl, listed) |
| 3 an exact count across two clock domains | the rule goes into the logic's description: a count within one of the expected value is accepted for lock and for loss of lock, with a logic case that moves each window edge by one divout cycle | not built yet (the logic, next issue), listed (review2-case3) |
| 4 pd_wide without duration or timing | the PFD holds pd_wide from one comparison to the next (analog/pfd.spice; benches/pfd_overlap.sp: 0 at +-30 ps, 1 at +-100 ps, read at refclk's falling edge, tt/ss/ff); the logic samples it on refclk's falling edge | PFD part fixed; its threshold is 50 to 60 ps at tt but 70 to 100 ps at ss (pfd helper's runs); the logic part and the loop-bench check of the sampled value wait for the logic, listed (review2-case4-logic) |
| 5 sleep ignored after a failed calibration | the rule goes into the logic's description: the failed state is named and honours sleep; a logic case: calibration fails, sleep rises, en must fall; sleep falls, calibration runs again | not built yet (the logic, next issue), listed (review2-case5) |
