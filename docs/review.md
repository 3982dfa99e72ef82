# snoozelock: the project's review table

Each finding of the design review of the plan (DR-1 to DR-9) and each case of the second review of the plan, with
the test or run that covers it and its status now. "Built" means the test or run exists and runs in CI; "pending"
names the part it waits for, and stands in signoff/pending too.

## Design review of the plan

| Finding | Test or run | Status |
|---|---|---|
| DR-1 injection and loop can't be switched; ring doesn't start on a reference edge | selcnt takes inj_en and start_n (start_n overrides inj_en), pfd takes loop_en: benches/selcnt_window.sp; the loop bench starts the ring from start_n on a reference edge with the controls in the PRESET order (model/run.py loop); the ring and outbuf benches start the ring the same way | built for the transistor loop at every corner of the loop bench; the logic bench's calibration case with injection on, and the start from a random counter state, wait for the logic (next issue) |
| DR-2 select window one cycle wide, timed by the counter's delay | benches/selcnt_window.sp: every sel edge at least T/8 from any fb edge, at /6, /7, /8; pytest of the phase-error code with a delayed falling edge of known answer (tests/test_measure.py) | built (the selcnt figures at each corner are in the block's report in docs/failures.md where they missed) |
| DR-3 standby stopped the logic's only clock | standby bench with refin running at 100 MHz through 50 ohm and refclk loaded by 35 fF (benches/standby.sp); refclk held low until bias_ok (refbuf) | standby bench built; the logic bench's clock-stopping wake cases wait for the logic (next issue) |
| DR-4 vctrl leaks in standby, restore not budgeted | cp's hold_mid switch and the bias block's 10 kOhm vmid; the transistor wake run from vctrl at 0 V and VDD inside the model bench | pending: the model bench (next issue) |
| DR-5 sequencer transitions without conditions | one logic bench case per transition, a 100 ps reference step that must not trip lol | pending: the logic (next issue) |
| DR-6 frequency plan missed both range ends | ring bench rows range_low, range_high, band_overlap at codes 8 and 119 (benches/ring.sp); a logic case with a band that saturates the counter | ring bench built; the logic case waits for the logic |
| DR-7 phase-step comparison measured injection, not the loop | g fitted from the decay of the per-cycle correction (model/measure.py fit_loop_gain, pytest on a known decay); the loop bench prints the transistor loop's g after a 100 ps reference step | fit and the transistor half built; step_match needs the model (next issue) |
| DR-8 phase-error budget charged pump mismatch over 150 ps | benches/cp_mismatch.sp (mismatch against vctrl) and benches/pfd_overlap.sp (t_ov), both run by the loop bench at every corner | built |
| DR-9 CI budget | .ci/run prints the time of each configuration | built |

## Second review of the plan (cases found by reading; status after the first transistor loop)

| Case | What was done | Status |
|---|---|---|
| 1 gate delay in the select window | see the selcnt file's header and docs/interfaces.md (Ring, selcnt) | see below |
| 2 inj_en and start_n demand opposite mux positions | start_n low overrides inj_en and holds the mux on ref (docs/interfaces.md, selcnt) | see below |
| 3 an exact count across two clock domains | the rule goes into the logic's description: a count within one of the expected value is accepted for lock and for loss of lock | pending: the logic (next issue) |
| 4 pd_wide without duration or timing | the PFD holds pd_wide from one comparison to the next (docs/interfaces.md, pfd); the logic samples it on refclk's falling edge | PFD part: see below; logic part pending |
| 5 sleep ignored after a failed calibration | the rule goes into the logic's description: the failed state is named and honours sleep | pending: the logic (next issue) |
