# snoozelock MDLL: datasheet

snoozelock is a multiplying DLL (MDLL) on SKY130 at 1.8 V, transistor-level clocking IP that makes the forwarded
clock of a chiplet die-to-die link: 600, 700 or 800 MHz (N = 6, 7, 8) from a 100 MHz reference. A differential ring
of an injection mux and three delay cells runs free for N - 1 cycles; on the N-th the mux takes the reference edge in
place of the ring's own, so the ring's jitter never accumulates past one reference period. A charge-pump loop trims
the ring's period so that the replaced edge and the reference edge coincide; eight bands and a 7-bit preset DAC,
calibrated at start-up by the logic, put the ring near its target before the loop closes. Between bursts it sleeps
(standby) and keeps its codes.

Deliverables: the analog core `mdll_core` (analog/mdll_core.spice: eleven leaf blocks, hand-written SPICE; the
injection mux and the delay cell drawn in Magic, layout/injmux.tcl and layout/dcell.tcl) and its logic `mdll_ctrl`
(rtl/mdll_ctrl.sv, SystemVerilog, through the kit's stock OpenROAD flow on sky130hd). Not built: the layout of every
block but the two drawn cells (the others are schematics with junction areas and estimated wire loads). What is not met stands in signoff/pending with its figure and cause.

Conditions: VDD 1.8 V +-5 % (1.71 to 1.89 V), -40 to 105 C. Corners of every figure below: tt (1.8 V, 27 C), ss
(1.71 V, 105 C, high resistors and capacitors), ff (1.89 V, -40 C, low resistors and capacitors). The range rows
(range_low, range_high, band_overlap) are also run at six crossings of process, supply, temperature and passives that
bound them (slow and cold, fast and hot at low supply, passives against transistors; the crossings' table below
names each). At ss, 1.71 V, -40 C the calibration stores codes for N = 6, 7 and 8 (the logic bench's case on the
transistor ring's curve there) and the transistor loop at N = 8 locks 250 ns after the preset's worst start (257.9 ps
slow), within 10 ps of its settled error; static phase error 14.65 ps, spur -41.31 dBc, 799.999 MHz (design run
build/run/lrlong_ss_171_m40_high, outside CI: the loop bench at tper / 100 with 40 cycles before its step). The loop's
gain is lowest there (the ring at 0.21 /V), so its lock from that start is the slowest of any corner run.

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

## Pins of the analog core (mdll_core)

Digital pins are 1.8 V CMOS (VSS to VDD); every input but refin comes from the logic (mdll_ctrl).

| Pin | Direction | Level | What |
|---|---|---|---|
| refin | in | CMOS, 100 MHz | the reference, through a 50 ohm source with 0.3 ns edges and a 1 pF pad (the benches' source) |
| en | in | CMOS | low = standby: bias, refbuf, ring, pump and DAC off, leakage only; the codes stay in the logic's flops |
| n1 n0 | in | CMOS | division: 00 = /6, 01 = /7, 10 = /8 (the logic's nsel) |
| p2 p1 p0 | in | CMOS | band, 0 to 7 (binary tail legs in injmux and each dcell) |
| c6 .. c0 | in | CMOS | preset code, 0 to 127 (the DAC; calibration uses 8 to 119) |
| inj_en | in | CMOS | high: the select counter injects the reference every N cycles; low: the ring runs free (calibration) |
| start_n | in | CMOS | low: the counter held in reset, the mux on ref; released, the ring starts on the next reference rising edge |
| loop_en | in | CMOS | high: the PFD compares (with pd_en and en) |
| hold_mid | in | CMOS | high: vctrl tied to vmid and the pump off (loop open) |
| clk_oe | in | CMOS, any time | clkout's enable (from the logic's lock): its rise and fall each take effect on a whole low phase of clkout; clkout low while clk_oe is low |
| clkout | out | CMOS | the forwarded clock, N x 100 MHz, into sky130_fd_sc_hd__inv_16 with 20 fF; low when en or clk_oe is low |
| refclk | out | CMOS | the reference for the logic (refin AND bias_ok): held low until bias_ok |
| divout | out | CMOS | the counter's output, one pulse a division (the logic's frequency sampler) |
| pd_wide | out | CMOS | high while the PFD's last comparison was wider than its threshold, either sign (the plan's 50 ps; `make pfd` checks 0 at +-30 ps and 1 at +-100 ps); held between comparisons; 0 while loop_en or en is low |
| bias_ok | out | CMOS | high once the bias currents have settled after en rises |
| vctrl | analog | inside 0.5 to 1.3 V (the pump's compliance range) | the loop filter's node (2 pF); the analog test pin that the ring bench forces; leave open in use |
| VDD VSS | supply | 1.8 V +-5 % | one supply |

## Pins of the logic (mdll_ctrl)

Clocked by refclk (clk_ref); the sampler's counter runs on divout (div_clk). All 1.8 V CMOS standard cells.

| Pin | Direction | To / from | What |
|---|---|---|---|
| clk_ref | in | core refclk | the logic's clock, 100 MHz |
| rst_n | in | system | asynchronous reset, low active; released synchronously; the only thing that clears the stored codes |
| sleep | in | system | high: standby (synchronised; honoured from every state but RESET); low: wakes with no clock needed |
| div_clk | in | core divout | the frequency sampler's clock |
| pd_wide | in | core pd_wide | sampled on clk_ref's falling edge |
| reg_we, reg_addr[2:0], reg_wdata[7:0] | in | system | register write, one clk_ref cycle (not while asleep) |
| reg_rdata[7:0] | out | system | register read, combinational on reg_addr |
| nsel[1:0] | out | core n1 n0 | 0, 1, 2 for N = 6, 7, 8 |
| band[2:0], code[6:0] | out | core p2..p0, c6..c0 | the preset (or the calibration's sample code) |
| en, inj_en, start_n, loop_en, hold_mid | out | core | the controls above; inj_en changes on clk_ref's falling edge |
| lock | out | core clk_oe, system | the lock flag |
| lol, cal_done, cal_fail | out | system | loss of lock (sticky), calibration done, calibration failed |

## Register map (mdll_ctrl)

| Address | Name | Bits | Access | What |
|---|---|---|---|---|
| 0 | CTRL | [1:0] N select | R/W | 0, 1, 2 = N 6, 7, 8; 3 is taken as 2; applied at the next PRESET; 2 (N = 8) after reset |
| 0 | CTRL | [2] recalibrate | W, reads 0 | a write of 1 starts calibration again (from CLOSE, LOCKED, FAILED, or at the end of WAIT) |
| 0 | CTRL | [3] preset at wake | R/W | 1: WAIT goes to PRESET with N's stored codes, no calibration, when they are valid (a write of N's C or P marks them valid): a fast boot from codes saved elsewhere; cal_done stays 0; 0 after reset |
| 1 | STATUS | [0] lock | R | locked |
| 1 | STATUS | [1] lol | R, write 1 to clear | loss of lock seen since the last clear (sticky) |
| 1 | STATUS | [2] cal_done, [3] cal_fail | R | calibration finished with codes for the selected N; no band reached N x 100 MHz |
| 1 | STATUS | [7:4] state | R | 0 RESET, 1 WAIT, 2 CAL, 3 FIT, 4 PRESET, 5 CLOSE, 6 LOCKED, 7 SLEEP, 8 FAILED |
| 2, 3 | C6, P6 | [6:0] code, [2:0] band | R/W | stored preset for N = 6 (a write overrides it; used at the next PRESET) |
| 4, 5 | C7, P7 | as above | R/W | stored preset for N = 7 |
| 6, 7 | C8, P8 | as above | R/W | stored preset for N = 8 |

No register is written while asleep. The stored codes are flops that only rst_n clears: standby keeps them.

## Programming

| To | Do | What happens (rtl/mdll_ctrl.sv) |
|---|---|---|
| start | release rst_n with sleep low and refin running | RESET; WAIT counts 32 clean refclk edges (bias settles, refclk is held low until bias_ok); then CAL, since nothing is calibrated |
| calibrate | automatic after the first WAIT, or write CTRL[2] = 1 | loop open (hold_mid high, inj_en low), counter at /6; each band 0 to 7 at codes 16, 48, 80, 112: 16 cycles settling, then divout counted over 256 reference cycles (2.34 MHz a count at /6); FIT: a least-squares line per band; for each N the band whose line reaches N x 100 MHz nearest code 64 within codes 8 to 119 is stored (C, P). cal_done if the selected N has a code; else cal_fail, FAILED, loop open, old codes kept |
| choose N | write CTRL[1:0] | latched; in CLOSE or LOCKED the logic goes to PRESET at once with that N's stored band and code; in FAILED only if that N has a stored code |
| override a preset | write C and P of an N | stored; used at the next PRESET of that N |
| boot from saved codes | before WAIT's 32 edges end, write C and P of N, then CTRL with [3] = 1 and N | WAIT goes to PRESET with those codes, no calibration (cal_done stays 0); a code that does not lock fails two presets and calibrates, as any preset does. The loop bench starts the transistor loop this way |
| preset and close | (automatic) | PRESET: inj_en, loop_en and start_n low, hold_mid high; N, band and code change; 50 ns (5 cycles); start_n released on a rising edge, inj_en on the falling edge after it, loop_en high and hold_mid low on the next rising edge: the ring starts on a reference edge with only the preset error (see the preset error below) |
| lock | (automatic) | CLOSE -> LOCKED after 64 cycles running with no pd_wide and a full count (256 within one); lock high, which enables clkout (clk_oe). The flag waits for a whole count, so it lags the loop's settling by up to about 2.7 us |
| loss of lock | (automatic, LOCKED only) | pd_wide in 16 cycles running, or a wrong count: lol set (sticky), lock low, PRESET again. A preset that has not seen 64 quiet cycles within 2 us (200 cycles), reads a wrong count, or has not locked within 10 us fails; the second failed preset in a row goes to CAL |
| sleep | sleep high | from every state but RESET (in CAL or FIT it aborts the calibration, cal_done 0): SLEEP, loop open, the standby flop takes en low (clkout low, leakage only); codes kept; registers not writable |
| wake | sleep low | en rises at once, with no clock; bias and refbuf wake; after two clean refclk edges and 32 more in WAIT the logic goes to PRESET with the stored codes (CAL if not calibrated or a recalibration was asked). The stored codes relock as the relock row says only near the temperature and supply of their calibration: where the ring has drifted past the loop's reach (loop_range: 5.77 / 6.86 / 4.81 % at tt / ss / ff, clean-clone CI run of commit 2647e3a, bench ring), the wake's preset fails twice and the logic calibrates again, which takes about the cold_start time (87.6 / 87.7 / 87.6 us, model bench design runs build/run/m28_model_*); write CTRL[2] = 1 to recalibrate after a large temperature change |
| recalibrate | write CTRL[2] = 1 | from CLOSE or LOCKED at once (the sampler aborted), from FAILED, or at the end of WAIT |

## Figures

<!-- GENERATED by docs/datasheet.py from a sign-off run's output: do not edit by hand (begin) -->
Generated by docs/datasheet.py from the sign-off run clean-clone CI run of commit 2647e3a (run folders build/x/ci_2647e3a_signoff/NAME: report.json, spec/table.md, spec/values.csv, spec/model/CORNER/command.log); do not edit by hand. Corners: tt 1.8 V 27 C, ss 1.71 V 105 C, ff 1.89 V -40 C (those of the locked limits files; a configuration with corners of its own names them beside its table). Sign-off's status words are its own: in the loop's configuration (kind models) it calls every transistor figure "on the schematic", though injmux and dcell are simulated extracted there; the column From says what each figure comes from. A corner marked - was not simulated (the row names fewer corners, or its bench printed no figure there). Only SIGNOFF PASS is signed off.

**mdll** (signoff/mdll.toml): sign-off's verdict in that run: SIGNOFF FAIL; its checks: lock n/a, logic n/a, liberty n/a, arcs n/a, reference n/a, spec open, rebuilt n/a, goals n/a, faults error.

| Row | Limit | tt | ss | ff | From | Status | Run |
|---|---|---|---|---|---|---|---|
| lowest usable frequency: band 0, code 8, control at mid-supply (range_low; ring.fmin_mhz) | at most 600 MHz | 420.6 | 324.8 | 540 | transistors: schematics, injmux and dcell extracted | met on the schematic | clean-clone CI run of commit 2647e3a, mdll |
| highest usable frequency: band 7, code 119, control at mid-supply (range_high; ring.fmax_mhz) | at least 800 MHz | 1279 | 976.4 | 1731 | transistors: schematics, injmux and dcell extracted | met on the schematic | clean-clone CI run of commit 2647e3a, mdll |
| least overlap of adjacent bands: code 119 of band k above code 8 of band k+1, control at mid-supply (band_overlap; ring.overlap_mhz) | at least 10 MHz | 40.84 | 40.94 | 24.85 | transistors: schematics, injmux and dcell extracted | met on the schematic | clean-clone CI run of commit 2647e3a, mdll |
| least frequency change the loop reaches from mid-supply to either compliance end of the pump (loop_range; ring.loop_range_pct) | at least 4 % | 5.766 | 6.863 | 4.814 | transistors: schematics, injmux and dcell extracted | met on the schematic | clean-clone CI run of commit 2647e3a, mdll |
| output duty cycle, nominal devices (duty; outbuf.duty_pct) | at least 45, at most 55 % | 50.04 | 50.47 | 49.77 | transistors: schematics, injmux and dcell extracted | met on the schematic | clean-clone CI run of commit 2647e3a, mdll |
| output duty cycle under fixed-seed mismatch (duty_mismatch; outbuf.duty_pct) | at least 45, at most 55 % | 48.99 to 51.38 (20 samples) | - | - | transistors: schematics, injmux and dcell extracted | met on the schematic | clean-clone CI run of commit 2647e3a, mdll |
| standby supply current, transistors (standby; standby.idd_ua) | at most 20 uA | 0.6743 | - | - | transistors: schematics, injmux and dcell extracted | met on the schematic | clean-clone CI run of commit 2647e3a, mdll |
| transistor loop settles to within 10 ps of its settled phase error (lock_typical; loop.lock_ns) | at most 1000 ns | 69.99 | - | - | transistors: schematics, injmux and dcell extracted | met on the schematic | clean-clone CI run of commit 2647e3a, mdll |
| transistor loop settles to within 10 ps of its settled phase error (lock; loop.lock_ns) | at most 1000 ns | 69.99 | 110 | 60.11 | transistors: schematics, injmux and dcell extracted | met on the schematic | clean-clone CI run of commit 2647e3a, mdll |
| locked output frequency over the last 20 reference cycles (N = 8) (count; loop.fout_mhz) | at least 799.92, at most 800.08 MHz | 800 | 800 | 800 | transistors: schematics, injmux and dcell extracted | met on the schematic | clean-clone CI run of commit 2647e3a, mdll |
| static phase error, untrimmed, nominal devices: N/(N-1) times the largest deviation of any of the N output periods from their mean (static_phase_error; loop.spe_ps) | at most 25 ps | 13.37 | 12.49 | 16.16 | transistors: schematics, injmux and dcell extracted | met on the schematic | clean-clone CI run of commit 2647e3a, mdll |
| reference spur at 800 MHz (ref_spur; loop.spur_dbc) | at most -32 dBc | -40.34 | -40.65 | -37.84 | transistors: schematics, injmux and dcell extracted | met on the schematic | clean-clone CI run of commit 2647e3a, mdll |
| supply power in lock at 800 MHz, transistors (power; loop.power_mw) | at most 12 mW | 8.149 | - | - | transistors: schematics, injmux and dcell extracted | met on the schematic | clean-clone CI run of commit 2647e3a, mdll |
| model against transistors on a reference phase step: per-cycle loop gain fitted from the decay of the pump correction (step_match; loop.step_err_pct) | at most 20 % | 12.41 | 26.99 | 57.65 | model against the transistor loop (transistors: schematics, injmux and dcell extracted) | missed on the schematic | clean-clone CI run of commit 2647e3a, mdll |
| loop bandwidth -ln(1-g) fref / 2 pi for N = 6, 7 and 8, g fitted from the correction decay in the model (bandwidth; model.bw_mhz) | at least 2, at most 10 MHz | 2.772 | 2.546 | 2.39 | model, fitted to transistor block benches at the corner | met on the schematic | clean-clone CI run of commit 2647e3a, mdll |
| random jitter 100 kHz to 50 MHz, estimate from the impulse sensitivity function and .noise (jitter; model.rj_ps) | at most 8 ps | 2.025 | 2.036 | 2.114 | model, ISF and .noise of transistor blocks (estimate) | met on the schematic | clean-clone CI run of commit 2647e3a, mdll |
| random jitter, stretch (jitter_stretch; model.rj_ps) | at most 6 ps | 2.025 | 2.036 | 2.114 | model, ISF and .noise of transistor blocks (estimate) | met on the schematic (stretch) | clean-clone CI run of commit 2647e3a, mdll |
| sleep pin low to within 10 ps of the settled phase error, N = 6, 7 and 8; the model starts from the transistor wake run (relock; model.relock_ns) | at most 1000 ns | 590 | 670 | 540 | model, from a transistor wake run | met on the schematic | clean-clone CI run of commit 2647e3a, mdll |
| relock, stretch (relock_stretch; model.relock_ns) | at most 500 ns | 590 | 670 | 540 | model, from a transistor wake run | missed on the schematic (stretch) | clean-clone CI run of commit 2647e3a, mdll |
| preset frequency error before the loop closes, transistor ring at the codes that calibration chose (preset_error; model.preset_err_pct) | at most 2 % | 1.133 | 1.591 | 0.8898 | transistors: the ring at calibration's codes (transistors: schematics, injmux and dcell extracted) | met on the schematic | clean-clone CI run of commit 2647e3a, mdll |
| reset to first lock, calibration included, from the model (stretch) (cold_start; model.coldstart_us) | at most 150 us | 87.62 | 87.71 | 87.57 | model, the RTL's sequence (estimate) | met on the schematic (stretch) | clean-clone CI run of commit 2647e3a, mdll |
| failed cases of the self-checking bench closed around the model (logic; logic.failures) | at most 0  | 0 | - | - | RTL (Icarus) around the model | met | clean-clone CI run of commit 2647e3a, mdll |
| outputs unknown after reset (reset_unknowns; logic.unknown_outputs) | at most 0  | 0 | - | - | RTL (Icarus) | met | clean-clone CI run of commit 2647e3a, mdll |
| violations after detailed routing of the logic (route_violations; flow.drc_violations) | at most 0  | 0 | - | - | routed logic (OpenROAD, sky130hd) | met | clean-clone CI run of commit 2647e3a, mdll |
| worst setup slack at slow and fast with a 5 % derate (setup_slack; flow.setup_slack_ns) | at least 0 ns | 0.1973 | - | - | routed logic (OpenROAD, sky130hd) | met | clean-clone CI run of commit 2647e3a, mdll |
| worst hold slack at slow and fast with a 5 % derate (hold_slack; flow.hold_slack_ns) | at least 0 ns | 0.0755 | - | - | routed logic (OpenROAD, sky130hd) | met | clean-clone CI run of commit 2647e3a, mdll |
| worst up/dn mismatch of the pump over vmid +-0.1 V, 20 fixed mismatch seeds (stretch) (match_pump_mismatch; match.mismatch_max_pct) | at most 1 % | 4.484 | 4.264 | 5.13 | transistors under mismatch: the pump | missed on the schematic (stretch) | clean-clone CI run of commit 2647e3a, mdll |
| worst seed's static phase error through the loop model: nominal plus the seed's pump and path offsets (stretch) (match_spe_worst; match.spe_worst_ps) | at most 25 ps | 38.8 | 62.47 | - | model with each seed's transistor offsets | missed on the schematic (stretch) | clean-clone CI run of commit 2647e3a, mdll |
| least bandwidth over 20 fixed mismatch seeds, N = 8, through the loop model (stretch) (match_bw_low; match.bw_min_mhz) | at least 2 MHz | 2.683 | 1.962 | - | model with each seed's transistor gains | missed on the schematic (stretch) | clean-clone CI run of commit 2647e3a, mdll |
| greatest bandwidth over 20 fixed mismatch seeds, N = 8, through the loop model (stretch) (match_bw_high; match.bw_max_mhz) | at most 10 MHz | 3.457 | 2.425 | - | model with each seed's transistor gains | met on the schematic (stretch) | clean-clone CI run of commit 2647e3a, mdll |
| clkout's shortest high or low phase after enable, from the preset's worst start (clkout_min_phase; loop.clkout_min_phase_ps) | at least 500 ps | 584.6 | 573.4 | 589.8 | transistors: schematics, injmux and dcell extracted | met on the schematic | clean-clone CI run of commit 2647e3a, mdll |

**ringcells** (signoff/ringcells.toml): sign-off's verdict in that run: SIGNOFF OPEN; its checks: lock n/a, drc pass, lvs pass, pex pass, lef n/a, spec open, rebuilt n/a, goals n/a, faults pass.

| Row | Limit | tt | ss | ff | From | Status | Run |
|---|---|---|---|---|---|---|---|
| magnitude of ref-to-output less fb-to-output delay, both inputs driven by the same ring-level edge, a dcell load, at the lowest and highest band tail currents that calibration may choose; the larger (mux_skew; mux.skew_ps) | at most 3 ps | - | - | - | extracted layout: injmux (capacitance only) | not measured | clean-clone CI run of commit 2647e3a, ringcells |
| differential delay of one dcell driven by a dcell and loaded by a dcell, band 7 at the tail current of code 119 with the control at mid-supply (stage_delay; stage.delay_ps) | at most 150 ps | 61.09 | 80.42 | 45.96 | extracted layout: dcell (capacitance only) | met | clean-clone CI run of commit 2647e3a, ringcells |

**crossings** (signoff/crossings.toml): sign-off's verdict in that run: SIGNOFF PASS; its checks: lock n/a, logic n/a, liberty n/a, arcs n/a, reference n/a, spec pass, rebuilt n/a, goals n/a, faults n/a. Its corners, from signoff/crossings.toml (process, supply, temperature, passives): ss_171_m40_high: ss, 1.71 V, -40 C, high passives; tt_171_m40_typical: tt, 1.71 V, -40 C, typical passives; ff_189_m40_high: ff, 1.89 V, -40 C, high passives; ff_171_105_low: ff, 1.71 V, 105 C, low passives; ff_189_m40_low: ff, 1.89 V, -40 C, low passives; ss_171_105_low: ss, 1.71 V, 105 C, low passives.

| Row | Limit | ss_171_m40_high | tt_171_m40_typical | ff_189_m40_high | ff_171_105_low | ff_189_m40_low | ss_171_105_low | From | Status | Run |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest usable frequency at the crossing: band 0, code 8, control at mid-supply (range_low; ring.fmin_mhz) | at most 600 MHz | 342.3 | 404.8 | 463.3 | 414.7 | 540 | 362.2 | transistors: schematics, injmux and dcell extracted | met on the schematic | clean-clone CI run of commit 2647e3a, crossings |
| highest usable frequency at the crossing: band 7, code 119, control at mid-supply (range_high; ring.fmax_mhz) | at least 800 MHz | 874.2 | 1083 | 1611 | 1425 | 1731 | 1010 | transistors: schematics, injmux and dcell extracted | met on the schematic | clean-clone CI run of commit 2647e3a, crossings |
| least overlap of adjacent bands at the crossing: code 119 of band k above code 8 of band k+1, control at mid-supply (band_overlap; ring.overlap_mhz) | at least 10 MHz | 18.61 | 23.12 | 53.41 | 24.71 | 24.85 | 25.72 | transistors: schematics, injmux and dcell extracted | met on the schematic | clean-clone CI run of commit 2647e3a, crossings |

**Preset error before the loop closes** (row preset_error, model bench: the transistor ring at the band and code that calibration chose, vctrl at mid-supply, against N x 100 MHz; the worst N): 1.133 / 1.591 / 0.8898 % at tt / ss / ff, limit 2 %. By N = 6 / 7 / 8: tt +0.549 / +0.696 / +1.13; ss +1.48 / +1.04 / +1.59; ff +0.583 / +0.0696 / +0.89 % (clean-clone CI run of commit 2647e3a, mdll, bench model).

**Loop bandwidth by N** (row bandwidth takes the N farthest from the band's centre; model): tt 3.66 / 2.77 / 3.04; ss 3.01 / 2.55 / 2.71; ff 3.71 / 2.48 / 2.39 MHz at N = 6 / 7 / 8 (clean-clone CI run of commit 2647e3a, mdll, bench model).

**Plots** (`make plots RUN=... LABEL=...`; each names its run in its title and in its PNG's Source text, given here):

- tuning curves of the drawn ring at tt, ss and ff (docs/plot_bands.py: ring bench, codes 8 and 119 of every band; model bench, the calibration's codes): docs/plots/ring_bands.png; run: clean-clone CI run of commit 2647e3a, mdll, benches ring and model.
  ![ring_bands](plots/ring_bands.png)
- lock transient of the transistor loop at tt, N = 8 (docs/plot_lock.py: loop bench): docs/plots/lock_tt.png; run: clean-clone CI run of commit 2647e3a, mdll, bench loop at tt.
  ![lock_tt](plots/lock_tt.png)
- phase noise by source at 800 MHz, tt, an estimate (model/plot_phase_noise.py: model bench): docs/plots/phase_noise_tt.png; run: clean-clone CI run of commit 2647e3a, mdll, bench model at tt.
  ![phase_noise_tt](plots/phase_noise_tt.png)
- the drawn injection mux (layout/png.py): docs/plots/layout_injmux.png; run: clean-clone CI run of commit 2647e3a: build/layout/injmux.gds from layout/injmux.tcl.
  ![layout_injmux](plots/layout_injmux.png)
- the drawn delay cell (layout/png.py): docs/plots/layout_dcell.png; run: clean-clone CI run of commit 2647e3a: build/layout/dcell.gds from layout/dcell.tcl.
  ![layout_dcell](plots/layout_dcell.png)

Estimates: cold_start, jitter, jitter_stretch (the model bench says so: the jitter from the ring's impulse sensitivity and .noise of the blocks with a stated reference oscillator; the cold start from the RTL's sequence with the fit's cycles not counted).
<!-- GENERATED by docs/datasheet.py (end) -->

## Notes

- Estimates are marked in the table (From: "(estimate)"): the random jitter is the model's, from the ring's impulse
  sensitivity function and .noise of the blocks with a stated reference oscillator (-150 dBc/Hz floor); the cold
  start is the model's, on the RTL's sequence.
- The model (model/mdll.py, edge by edge) takes its parameters from transistor block benches at the same corner
  (model/params.py); step_match compares it with the transistor loop on a reference phase step.
- The transistor loop's bench takes the core's controls from the RTL (rtl/mdll_ctrl.sv in the bench wrapper
  tb/loop_ctrl.sv, through ngspice's d_cosim on Icarus): the logic boots from the bench's start codes with CTRL[3] and
  its own PRESET starts the ring; clk_oe stays a source there (the lock flag comes after 64 quiet comparisons, past
  the run's end).
- Static phase error by N (the row static_phase_error is read at N = 8 at every corner; the project's row
  static_phase_error_n6 at N = 6 at ff; the loop bench at tper / 100 with --n, design runs build/run/lr100_*,
  build/run/n7_*, build/run/n6_* on the circuits of commit 5964339): at N = 6 / 7 / 8, tt 15.10 / 10.37 / 11.35 ps,
  ss 11.89 / 10.93 / 10.29 ps, ff 16.34 / 15.23 / 14.66 ps, limit 25 ps. The worst N is 6 at each corner: 15.10 /
  11.89 / 16.34 ps at tt / ss / ff.
- Every miss and gap, with its figure, cause and attempts, stands in signoff/pending; every design failure met, with
  its cause and fix, in docs/failures.md.
- The figures above come from the clean-clone CI run of commit 2647e3a, where the loop's configuration read SIGNOFF
  FAIL only because its model fault's patch no longer applied (faults: error); the patch was regenerated in commit
  f28b08c and its fault caught on a clean clone there (README, Results).
