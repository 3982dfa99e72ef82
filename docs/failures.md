# Design failures

Each failure met while designing: what failed, its cause, its fix, and the run that showed it. Newest last.

## vi: an nfet_01v8 input pair can't take vctrl down to 0.5 V
- Failed: the planned source-degenerated pair had no headroom: at vctrl = 0.5 V its source would sit at -0.05 to 0.15 V, leaving nothing for the tail (and a pfet pair would need its source 0.9 V above vctrl = 1.3 V, over VDD).
- Cause: nfet_01v8 (and _lvt) Vgs is 0.44-0.59 V even at 0.1 uA/um at tt/ss/ff; pfet_01v8 |Vgs| is 0.75-1.0 V (own sweeps, /tmp/work/tuning sweep.py, sweep2.py).
- Fix: native nfet_03v3_nvt pair, L = 0.8 (Vgs 0.02-0.08 V at 1 uA/um), vmid side folded into a pfet current source; gain flat within 2.8 % over 0.5-1.3 V at tt/ss/ff (benches/vi_gain.sp).

## bias: bias_ok came before the currents had settled
- Failed: bias_ok rose 30 ns after en while the outputs needed 38 ns to come within 5 % (benches/bias_start.sp, tt).
- Cause: the timer's pfet mirrored pb, which the start-up kick pulls to VSS, so Ct charged at many times 1 uA during the kick.
- Fix: the timer current is mirrored from the nfet side (n1), which the kick does not overdrive, and turned round by its own pfet diode; the timer's end (mirror into triode) then no longer disturbs n1 (it had dipped the outputs 0.3 % at 250 ns). bias_ok now 74-143 ns after en at ff/tt/ss, after the 5 % settling.

## dac: a 0.45 LSB step error at the MSB, nominal devices
- Failed: dnl_min_lsb = -0.45 at tt (benches/dac_transfer.sp).
- Cause: one switch per bit, so the MSB switch ran at 64x the LSB switch's current density: a larger |Vgs| raised d6 and cut the MSB units' Vsd (channel-length modulation); the base current went straight to iout at yet another Vsd.
- Fix: one minimum switch per unit (m = 2^k) and an always-on switch per base unit: DNL within +-0.006 LSB at tt/ss/ff.

## tuning chain: vc noise, and a noise filter in the DAC that broke settling
- Failed: tail current noise of 1.3 ppm/rtHz at 1 MHz and 4000 ppm rms over 4-50 MHz (benches/vi_noise.sp, tt), enough for tens of ps of accumulated jitter between injections (estimate). A 1 MOhm / 0.9 pF low-pass between the DAC's diode and its array then made code steps settle in 70 ns and wake in 390-1700 ns.
- Cause: flicker noise of small devices: the bias core (two thirds at 1 MHz), vi's 1:3 pfet reference branch (half at 10 MHz), the one-unit vc diode. In the DAC, drain steps kick the array's gate node through Cgd, and behind 1 MOhm it recovers in a microsecond.
- Fix: the low-pass moved to the bias outputs' gates (3 MOhm with their own gate capacitance, bypassed on wake until bias_ok, release charge cancelled by a half-size dummy), vi's mirrors 4x the area and its pfet mirror 1:1: 0.88 ppm/rtHz at 1 MHz, 2100 ppm over 4-50 MHz; the one-unit vc diode (the interface) is now the largest term.

## selcnt: start release of sel came too late (513 ps after the ref edge at tt, T/2 = 625 ps)
- Failed: after start_n rose, sel_p fell 513 ps after the start ref edge at tt, 800 MHz (run: benches/selcnt_window.sp, tt, N = 8, first cut); ss would have passed T/2, where fb first disagrees with ref, and the ring would have lost the start edge.
- Cause: the release went start flop -> latch (transparent while the window is shut) -> sel gate, behind a slow single-ended receiver and a minimum latch output inverter loaded by the counter reset; seven gates after mx fell.
- Fix: start_q goes straight into the sel gates (sel_p = ap.(Li + !S2) + !start_q); the window input, still high until mx shuts it one mux delay after the ref edge, times the release; the latched S2 only keeps it released and drives the counter reset through its own buffer. Now 290 ps at tt, 336 ps at ss (same bench).

## selcnt: pd_en closed 33 ps before the next fb edge at ss
- Failed: pd_en = S2.(ap.L + M) with M a latch taking the next decode at the next window start closed 1217 ps after the fb edge at ss, 800 MHz (T = 1250 ps; run: benches/selcnt_window.sp, ss, N = 8), so the PFD would have seen the next, non-injected fb edge.
- Cause: the close went through the latch (clock buffer, pass gate, two inverters) after the next window's start at 5T/8, about 340 ps of gates.
- Fix: pd_en = S2.(ap.L + an.M + L.M): the second half is gated by an (high from T/8 to 5T/8), so pd_en shuts on the ring edge at 5T/8 plus two gates; L.M bridges the hand-over at T/8. Now 940 ps tt, 986 ps ss after fb.

## selcnt: single-ended mx receiver shifted the window late with slow ring edges
- Failed: with the ring's first-cut edges (about 480 ps 10-90 %, /tmp/work/ring/READY) stood in by ideal pulses, sel opened only 150 ps (tt) and 114 ps (ss) before the fb edge, against 306/271 ps with 100 ps edges (run: benches/selcnt_window.sp with tedge = 600 ps, vlo = 0.48 V).
- Cause: a NAND receiver on each mx wire trips at 0.87 V; the window opened on a FALLING wire crossing the trip below the crossing and shut on a RISING one, so the whole window moved late by (crossing - trip)/slope, about 120 ps.
- Fix (partial): a cross-coupled (DCVS) receiver flips on the rising wire for both window edges, so edge shape no longer moves the window relative to itself: 212 ps tt, 135 ps ss with the slow edges; the ss figure still misses 250 ps and waits for the ring's sharpened edges (interface: 80-120 ps), with which it meets it.

## selcnt: the cross-coupled mx receiver (note above) was slower with the interface's edges; reverted
- Failed: with the DCVS receiver and 100 ps ring edges sel opened only 199 ps before fb at ss, 800 MHz (250 needed; the NAND receivers gave 271 ps); timing sel_p from the receiver's first-falling node instead closed it 538 ps after fb at ss (run: benches/selcnt_window.sp, ss, N = 8, tedge 125 ps).
- Cause: each DCVS output rises only through the weak cross-coupled pfet after the other output has fallen, so one of the two window edges always waits for a slow rising node.
- Fix: back to one NAND receiver per wire (meets every window target with the interface's 80-120 ps edges, all corners, /6 /7 /8). Open: with the ring's present 480 ps edges sel opens 114 ps before fb at ss; it needs the sharpened ring edges, or a truly differential receiver (comparator with a bias current) in a later cut.

## refbuf: a ring-style output stage driven from CMOS had no defined low and slow edges
- Failed: the dcell's load style (cross-coupled pfets plus gate-grounded pfet loads) on a fixed 76-100 uA tail gave a ref_p low of 0.06 V, 1.08 V or 1.46 V as the load pfet went from 1 to 3 um, and 10-90 % edges of 300 to 800 ps (design runs of benches/refbuf_delay.sp, tt).
- Cause: a gate-grounded pfet dropping 1.4 V is in saturation, so the low level is the ratio of two current sources (tail against load), which a ring never settles into but a 100 MHz stage does; the fall was limited by the tail current (I/C) and the rise by the cross-coupled pfets, which wait for the other side to fall. (A first try at a tail reservoir did nothing: the moscap was wired gate-to-VDD, so it was only a junction.)
- Fix: poly loads (low = VDD - I_tail R_L, 0.42-0.46 V at tt/ss/ff, tracking the poly bias resistor), a 0.55 pF pfet moscap on the tail node (gate on the node) for the fall, and input-driven pull-up pfets for the rise: edges 91/60 ps at tt, 115/86 ps at ss (benches/refbuf_delay.sp).

## outbuf: a self-biased differential amplifier front end bent the duty with the input's shape
- Failed: Bazes amplifier + inverters + inv_16 gave 49.9 % at tt with the nominal input, but 51.1 % with a 0.2 V input low, 49.0 % with 0.6 V, 52.1 % with a 1.4 V high, 50.8 / 48.7 % with 80 / 200 ps edges (design runs of benches/outbuf_duty.sp, tt).
- Cause: at the ring's common mode (about 1.05 V) the pfet pair is nearly off (7.6 uA in the whole amplifier at the crossing), so the output node is slow and its duty depends on where each edge crosses the next stage's threshold, which moves with the input's levels and slope.
- Fix: two matched inverter paths (one per pin) tied at each stage by cross-coupled inverters, which switch every node at the differential crossing: 50.13 to 50.26 % over the same input cases (same bench).

## outbuf: the cross-coupled pairs drew 180 to 390 uA with en low
- Failed: idd_stby_ua = 277 (tt), 183 (ss), 392 (ff) with en low (benches/outbuf_duty.sp).
- Cause: in standby both enable NANDs force x3 and x3n high, and a stopped ring leaves both inputs high (pa = na = 0), so each cross-coupled pair fought its own drivers.
- Fix: the cross-coupled inverters are tri-state, cut off while en is low: 0.04 uA at tt, 0.07 uA at ss (same bench).

## ring: tail legs carried one unit whatever their count
- Failed: band legs written as `mult=12` gave one tail unit's current; the ring ran pfet-limited at 0.4 GHz with tails in triode.
- Cause: in the kit's nfet_01v8 subcircuit `mult` only scales the mismatch term; device multiplicity is ngspice's `m`.
- Fix: legs use `m=`; checked by an op run (m=4 gives 4x the diode's current, `mult=4` 1x; /tmp/work/ring/m.sp).

## ring: frequency read 3 % high from a start with every node at 0 V
- Failed: first ring sweeps (tran ... uic) gave 798 MHz at a 5 ps step and 776 MHz at 2 ps for the same ring.
- Cause: with `uic` vc started at 0 V and its 0.3 pF of tail gates was still charging from the 10 uA I_vc in the measured cycles.
- Fix: `.ic` on two ring nodes only (no `uic`), so the operating point sets vc; 5 ps and 2 ps then agree within 0.01 % (ring_freq, tt, band 3).

## dcell: fixed diode load gave a band 0 low level above 0.7 V and a flat top
- Failed: with one diode-load width for all bands, band 0 at the lowest I_vc sat low at 0.74..0.82 V (receivers need 0.7 V or less) and band 7 saturated near 1.3 GHz (4-stage design sweep, tt).
- Cause: the load that lets band 7 pull up was 4.5x too strong for band 0's current, so the swing shrank with the band.
- Fix: the diode load is split like the tail (0.9 um a band unit, slices switched by the band bits), so the swing is the same in every band (band 0 low 0.65 V at 6.5 uA, tt, ring_freq).

## dcell: narrow diode slices made the tuning curve flat
- Failed: at 0.5 um a band unit, d ln f / d ln I_vc was 0.36 (band 0 and 3, 7 -> 14 uA), so codes 8..119 covered under one band step.
- Cause: the low level fell to the tail node (0.25 V) as I_vc rose; the tail and pair went into triode and the extra current mostly widened the swing.
- Fix: 0.9 um a band unit keeps the low level 0.36..0.65 V over 6.5..16 uA; d ln f / d ln I_vc 0.5..0.6 at the low end of the range (ring_freq, tt).

## cp: pump drew 576 uA with en low, and 362 uA idle
- Failed: cp_mismatch at tt gave idd_ua = 362 (budget 300) and idd_off_na = 5.8e5 (en low should leave leakage only).
- Cause: the dump switch's gate net was named `gnd`, which ngspice reads as node 0: the sink never reached dump and a
  NAND output drove ground. After the rename, A2's input pair (inputs still at 0.8-0.9 V with its tail off) carried
  current from its cut mirror load into the nb pull-down: 16-34 uA at tt and ff.
- Fix: no net is named gnd; with en low vrep is pulled to VSS and both mirror loads of each amplifier are cut.
  Run: benches/cp_mismatch.sp, tt/ss/ff: idd_ua 237.8 / 238.2 / 236.8, idd_off_na 0.58 / 4.6 / 0.16.

## cp: replica amplifier loop oscillated at about 20 MHz
- Failed: with up and dn pulsing (300 ps every 10 ns) dump swung 70 mV and nb 20 mV at 18 MHz and vctrl wandered
  +-3 mV (design run of cp_transient's X3 case, ff).
- Cause: A2 (high-impedance output nb) and the replica branch (high-impedance vrep) are two integrating stages in one
  loop; a capacitor from nb to ground left the crossing far above the vrep pole.
- Fix: Miller capacitor (1 pF MIM) from vrep to nb: crossing Gm/Cc = 14 MHz, second pole and zero above it. dump
  ripple 1.8 mV, nb kick 11 mV; cp_transient pump_offset_ps tt +0.7, ss -1.5, ff -0.3.

## cp: replica matched the sink to 0.5 %, not 0.03 %
- Failed: cp_mismatch at tt: mismatch 0.5 % flat over 0.5-1.3 V (ss: 1.07 % over vmid +-0.1 V, over the 1 % limit).
- Cause: the replica's switches (w = 1 and 0.5 um) were a quarter of the main ones (4 and 2 um) by width, but in
  other model bins (narrow-width effect): the replica's sink sat 12 mV lower than the main one's.
- Fix: main switches are four fingers of the replica's (w=1 m=4, w=0.5 m=4): mismatch 0.03 % mid, under 0.28 %
  wide at tt, ss, ff (cp_mismatch).

## pfd: receivers with a self-biased pair skewed ref against fb by 11 ps
- Failed: pfd_overlap at tt: corr_0_ps = -9.8 (dn 10 ps wider than up at zero error), which the loop would have
  locked in as static phase error (budget 5 ps for all skew).
- Cause: the self-biased complementary pair (Bazes) lets its bias node creep for nanoseconds after an edge, so its
  delay depends on the time since the last edge: fb toggles every 625 ps, ref every 5 ns (11-13 ps apart).
- Fix: pseudo-differential receiver (input inverters, cross-coupled pair): 0.0 ps of history effect, 0.7 ps for a
  150 mV common-mode shift; corr_0_ps 0.8 at tt, 0.02 at ss.

## pfd: pd_wide never set, then set on 30 ps
- Failed: pd_wide stayed 0 at 100 ps of error (first cut: a 50 ps pulse from a NAND3 clocked a kit flop, too short),
  then (flop-sampled lead, and up | dn read as pd_en closes for the one-edge case) read 1 at 30 ps at ss.
- Cause: at ss the reset ends about 1 ns after the edge, after pd_en had closed, so up | dn was still high.
- Fix: the one-edge case is up xor dn, sampled as arm falls; pd_wide's flop samples 0.5 ns after pd_en falls.
  pfd_overlap: pd_wide 0 at +-30 ps and 1 at +-100 ps at tt and ss (threshold 50-60 ps at tt, 70-100 ps at ss).

## ring bench: injection run stopped with "timestep too small" at 26 ns
- Failed: ring_inject at a 2 ps step (tt, band 3, 8.5 uA) aborted at 26.0 ns once injmux's select switches went from 12 to 24 um.
- Cause: a corner of the ideal ref PULSE source while the deselected ref pair's source node floats (select switch off); a numerical failure, not a circuit one (rshunt 1e12 did not help).
- Fix: the bench runs at a 1 ps step (72 ns, about 1 minute); the run then completes (/tmp/work/ring/runs/inj/inj_1p).

## pfd: 250 uA in standby from the receivers' shared en footer
- Failed: the standby bench (signoff sim standby, tt) read 250 uA against the 20 uA row; an operating point with every block on its own supply put 249.9 uA in the PFD.
- Cause: each receiver's two input inverters shared one en header and one en footer; in standby the footer node joined xb (forced high) and x (forced low) through the two input nfets, whose gates sat at the ring's standby level (VDD), and the forcing devices fought (125 uA a receiver).
- Fix: a header and a footer for each side, of half the width each; the PFD then draws 5.4 to 5.7 nA with en low for inputs high, low or mixed (operating points, tt).

## injmux: ring stopped at band 0, code 8, in mdll_core (both mux tails off after the start)
- Failed: free-running core at tt, band 0, code 8 sat with fb_p 0.61 V, fb_n 1.80 V, mx_p 1.78 V, mx_n drifting 1.0 -> 1.31 V after the start edge (lead's loop_freq sweep; reproduced in /tmp/work/ring2/x/base, wrdata of the ring nodes and sel_p).
- Cause: selcnt drops sel_p when mx_p rises through its 0.87 V receiver trip, but raises sel_n only while mx_n is below it; at band 0's lowest current the mux pulled mx_n to 0.78 V for under 0.2 ns and, with the ref tail already off, mx_n floated back above 0.87 V, so sel_n fell too: both select switches off, the mux's tail off, and the ring held by nothing (its outputs creep up through the diode loads) with no edge left to time sel_n again.
- Fix: the fb pair also has a small switch (W = 3) at !sel_p from an inverter in injmux (fb selected whenever sel_p is low), with an off dummy on the ref side to match csr to csf; the tail can no longer be off. Band 0 code 8 now runs at 386 MHz (tt), 380 (ss), 400 (ff) in the core; ref/fb delays match to 0.3 ps (ring_stage, tt); ring_inject and ring_standby unchanged.

## loop_freq bench: band 0 code 32 read 597 MHz above code 64's 517 MHz (not the ring)
- Failed: band 0 frequency not monotonic in code (412 / 597 / 517 MHz at codes 16 / 32 / 64, tt).
- Cause: at code 32 (tt) the deck's operating point lands on an unphysical solution (vmid = -6.55 V, vctrl = -1.45 V, vc = 0.924 V, i.e. about 20 uA a tail unit instead of 9.7); the transient starts there and the ring is measured while bias and vi recover. Codes 8, 16, 48, 64, 96, 119 give the expected vc (op runs in /tmp/work/ring2/x/op*, tt, ss, ff).
- Fix (mine, design runs only): `.nodeset v(xcore.vmid)=0.9` before the transient gives 454 MHz at code 32, so band 0 reads 386 / 411 / 454 / 518 / 586 MHz at codes 8 / 16 / 32 / 64 / 119 (tt). The bench itself (benches/loop_freq.sp, model/run.py) is the lead's: it needs such a nodeset or an op check.

## selcnt: window opened too late behind the real ring's slow edges (sel 207 ps before fb at ss, 250 needed)
- Failed: with the real ring (analog/ring.spice, band 3, 800 MHz, refbuf from 50 ohm) the first-cut selcnt opened sel_p 221 ps (tt) and 207 ps (ss) before the fb_p edge and pd_en 251/241 ps; sel_n fell only 117 ps before fb at ss (run: benches/selcnt_ring.sp, tt and ss, N = 8, first-cut selcnt).
- Cause: one single-ended NAND receiver on each mx wire (trip 0.87 V, the en nfet in its stack) behind the sel gate and the driver of the injmux select (W = 24 um, about 35 fF, not the 10 fF assumed): 235-262 ps from the mx crossing (438 ps before fb); at ss the ring's crossing (about 0.80 V) sits below the trip, so the slowly rising mx_n reached it 113 ps after the crossing.
- Fix: each window receiver joins an inverter on the mx wire with one on the fb wire of the same sense (its crossing T/8 earlier; that half is off until S2 is set, i.e. during the start), so the output is part-way before mx crosses; no en device in the stack (in standby every ring wire is at VDD); the counter clock comes from the window receiver. Now sel opens 274/270/308 ps and pd_en 304/310/337 ps before fb at tt/ss/ff, every sel edge 183 ps or more from any fb edge (same bench, windows after the first). A pure midpoint interpolator it is not: at ff (ring low 0.72 V) the low wire's nfet still conducts.

## loop: locks with fb 118 ps ahead of ref at the mux inputs (static phase error, attempt 1)
- Failed: the transistor loop at tt locks in 90 ns but settles with fb 118 ps ahead of ref at the mux inputs; static phase error 86 ps (row: 25) and reference spur -21.7 dBc (row: -32) (model/run.py loop --corner tt, design run, docs/plots/lock_tt.png; the same figures in the signoff run, bench loop, tt).
- Cause: the ref and fb paths are not alike: refbuf's output stage gives ref_p/ref_n 50 to 100 ps edges crossing at 1.13 V, the ring's fb has 170 to 470 ps edges crossing near 0.9 V, and the PFD's receivers (inverters with a cross-coupled pair) are slower on the slow edge, so the loop aligns the receivers' outputs, not the mux's own switching of ref against fb; the injected edge then lands late by the difference.
- Fix (not made yet): make ref look like fb where both are compared, as the plan asks (refbuf's last stage a true ring stage at a fixed current, or receivers whose delay doesn't depend on the edge rate); recorded as the first of three attempts on the static_phase_error and ref_spur rows.

## ring bench: band 4 and band 6 below the band under them at ss, code 8
- Failed: at ss, code 8, bands 3 / 4 read 871 / 789 MHz and bands 5 / 6 read 990 / 900 MHz, so band_overlap read -118 MHz (signoff run, bench ring, ss; repeated in a design run of the loop bench's sweep: 870 / 789 MHz).
- Cause: not found yet: only the bands with p2 set and p0 clear are slow, at ss only (tt is monotonic); suspects are the p2 leg's switch or the p2 slice of the band-split diode load at 1.71 V and 105 C.
- Fix: open; band_overlap stays in signoff/pending.

## ring bench: loop_range not measured, band 0 code 8 stops at vctrl = 0.5 V
- Failed: with vctrl forced to 0.5 V, band 0 at code 8 does not oscillate (tt), so loop_range has no figure; at band 7 code 119 the reach is 3.7 % down and 2.0 % up (signoff run, bench ring, tt), under the 4 % row.
- Cause: at the bottom end I_vc falls to about 2.5 uA a tail unit at vctrl = 0.5 V, below what keeps the ring running; at the top end the ring saturates (d ln f / d ln I_vc about 0.2) so the loop's reach shrinks.
- Fix: open; needs a minimum tail current independent of vctrl at the bottom and more G (or a gain that scales with the band current, as the plan asks) at the top.

## loop bench: the start at ss came only 28 ps from the settled error
- Failed: at ss the loop started 28 ps from its settled phase error (first error raw -48.8 ps, settled -76.3 ps), under the 100 ps that the specification's check asks of the start (signoff run, bench loop, ss); lock_ns (20.6 ns) passes on that small start.
- Cause: the calibration put 800 MHz at band 2 code 8.2 at ss, the low end of the band; the start code for a slow ring is found by interpolating the measured codes 16..112, so it clamped at 16, which is faster than the target.
- Fix (not made yet): take the start on the fast side when the slow side leaves the band's measured codes (a first error of the other sign), or measure code 8 as well; listed in signoff/pending (loop-start-ss).

## logic reset test: en unknown before the first clock (mdll_ctrl, first cut)
- Failed: the reset test (tb/reset_test.sv, Icarus) found en unknown 1 ns after rst_n fell with no clock yet; every other output was known (unknown_outputs = 1; run of `python3 tb/run_logic.py` by the logic helper).
- Cause: en was the inverse of the standby flop, whose asynchronous clear is rst_n AND sleep; with sleep low from power-up that clear never sees an edge before the first clock, so the flop, and en with it, stays unknown in simulation (in silicon its state before the first clock is arbitrary too).
- Fix: en = NOT (standby flop AND sleep AND rst_n): sleep or rst_n low gives en high from the pins alone, with no clock, and the wake synchroniser takes the same gated signal; unknown_outputs = 0 since.

## logic bench: the window-edge case never read a count of 257
- Failed: the case window_edges_moved read only 255 and 256 (first full run of the logic bench): its check that the dithering reaches both 255 and 257 failed.
- Cause: a bench error: the plant added its extra divout edge at the first divout edge after the window closed, when the synchroniser in the divout domain had already seen the window low, so that edge was never counted.
- Fix: the plant adds the extra edge inside the window's last two reference cycles (late closing: one count more) and drops the first edge after the window opens (late opening: one count fewer); the case reads 255, 256 and 257 and the lock holds.

## pfd: compared at the mux output, the receivers read the injected and the own edge 70 ps apart (LR-1, attempt 2)
- Failed: with the PFD on the mux output (mx against a replica mux held on fb), its receivers put the injected edge 65 to 70 ps later than the crossings did (benches/mux_match.py, tt, band 2 code 8: rep - mx -37 ps, after the receivers -105 ps, same injection).
- Cause: the injected edge leaves the mux with one wire pulled down by refbuf's sharp edge and the other rising on the load; the receivers switch on each wire's level, and the ring's own edge has both wires slow.
- Fix: compare one stage on: dcell1's output ph against a replica dcell1 behind the replica mux (repd); both are ring-stage edges and the receivers then agree with the crossings within 1 to 2 ps (mux_match, tt, band 2 codes 8 and 119).

## mux: the idle ref pair couples refbuf's falling edge into the ring mid-cycle
- Failed: in lock one period of the eight, where refbuf's edge falls 5 ns after its rise, is 36 to 39 ps short (loop bench design run, tt, build/run/h5/loop_tt; mux_match shows it at the period where ref falls).
- Cause: the mux's idle ref pair (select off, sources floating) couples ref's edges into mx: gate-drain capacitance (1.6 fF a side) and, while ref_p and ref_n cross, both devices conduct into their floating source node and bridge mx_p and mx_n; a 50 % reference always falls on a ring crossing.
- Fix (part): crossed twins of the ref pair in ring.spice, on their own floating node with the select switches' junctions, halve it (A/B run with the mux on fb, tt: -27 to -17 ps at ref's rising edge, -13 to -6 ps at its falling edge; loop, tt: -27 ps) for about 6 % of the ring's frequency. Open: inside injmux, tie the idle pair's sources high while it is idle (ring helper's file).

## replica: its ref inputs on ref moved its edge in the compared cycle only
- Failed: with the replica mux's ref inputs on ref, the replica's edge came 12 to 16 ps early at rep and 32 to 38 ps early at repd in the injection cycle only (mux_match, tt, band 2 code 119).
- Cause: ref's rising edge reaches the replica's idle ref pair while the replica carries the ring's own edge, a state the real mux never has (its ref pair is on then).
- Fix: the replica's ref inputs are held (ref_p low, ref_n high).

## loop: static phase error 41 to 49 ps after the comparison moved (LR-1, attempt 2)
- Failed: loop bench design runs at tt: PFD on ph/repd without twins spe 41.0 (rising) / 19.3 (falling) ps, spur -28.1 dBc, settled (build/run/h5/loop_tt); with the twins, the replica's ref held and the ring helper's same-hour changes spe 43.6 / 49.1 ps, spur -45.5 / -44.5 dBc, and the run fails: the loop still swings at the end (corrections +-90 ps, a period of about 25 reference cycles) (build/run/h5/loop3_tt).
- Cause: the mid-cycle coupling above; the comparison one stage after the mux misses what the injected edge does to the later stages (PFD offset against the injected period at fb: -35 / -33 / -31 ps at tt / ss / ff, benches/loop_pfd.sp); the loop's ringing (g fitted 0.08 to 0.12 against the model's 0.38) is in the loop-bench helper's runs before this change too, and the replica's three stages add 75 % to the tail legs on vc.
- Fix: open (see the helper's report): the idle-pair fix inside injmux, the comparison further on, the loop's damping.

## bias: false operating point at vmid = -6.06 V from the xhigh_po divider (LR-7)
- Failed: the ss runs of the first loop and the ring bench (bands 1, 2, 3, 5) started from vmid = -6.06 V and vctrl
  = -1.58 V (design review LR-7); the benches hid it behind `.nodeset v(xcore.vmid)=0.9`.
- Cause: a node held only by xhigh_po poly can land tens of volts outside the rails in the kit's model (voltage-
  dependent body resistance, ngspice's tolerance relative to the node voltage). The same happened in this change with
  a first poly noise resistor in vi on a gate-only node: vc = 11912 V at ss, band 7 code 8, vctrl forced to 1.3 V after
  a run at 0.5 V (ring bench design run, /tmp/h4/runs/r3_ss), caught by the bench's new operating-point check.
- Fix: vmid from two matched pfet_01v8_lvt diodes in series, each in its own n-well (one solution over the rails;
  0.4992 / 0.4995 / 0.4990 VDD at tt / ss / ff, 5.3 / 6.5 / 4.0 kOhm, vctrl restored to 5 mV 46 to 70 ns after bias_ok:
  bias_start); vi's noise resistor is an nfet in triode. No .nodeset in ring, outbuf and standby; they print each
  operating point's extreme node voltages, vmid and vctrl and withhold their figures off the rails by 0.3 V, vmid off
  0.4 to 0.6 VDD or vctrl off 0.5 to 1.3 V (signoff sim ring/outbuf/standby, tt, ss, ff: every operating point true).

## vi: the loop's reach and gain depended on the code, and the ring stopped at 0.5 V (LR-2)
- Failed: loop_range not measured (band 0 code 8 stopped at vctrl = 0.5 V), +2.0 / -3.7 % at band 7 code 119 (CI,
  ring bench, tt).
- Cause: vi added a fixed G (vctrl - vmid) to a tail current set by the code.
- Fix: vi makes the DAC's reference, I_x = I_0 (1 + a (vctrl - vmid)), and the DAC feeds the tail diode, so a is the
  same at every code (0.62 / 0.51 / 0.77 /V at tt / ss / ff, within 1 % over codes 8 to 119: vi_gain) and I_x stays
  within 0.2 to 1.8 I_0 (no ring stops). loop_range 9.10 / 4.38 / 15.95 % at tt / ss / ff (signoff sim ring).

## ring: the top of every band went flat, so the loop's reach at band 7 code 119 fell under 4 % (LR-2, attempt 1)
- Failed: with the multiplicative chain on the first cut's ring, band 7 code 119 moved -2.6 / +1.6 % between vmid and
  0.5 / 1.3 V (tt), and after the input-pair fix still +3.25 % up at ss (design runs, /tmp/h4/runs/rtest_tt, r1_ss).
- Cause: at band 7 the input pair (W = 6, L = 0.3) and the diode loads pulled the tail node to 0.04 to 0.1 V at each
  crossing, so the tails left saturation: d ln f / d ln I_vc fell to 0.09 above 12 uA a unit (ring alone, ideal
  I_vc, tt); at ss the flat part starts at lower current.
- Fix: input pairs W = 8, L = 0.15 (band 7: 1.40 GHz at 12.4 uA against 1.06), the DAC's span cut from 2.76 to 1.80
  (K0 = 130) so that code 119 sits below the flat part, and a = 0.62 at tt. The margin at ss is small (4.38 %), and a's
  spread over corners (it falls with temperature) sets g near its upper bound at ff (estimate from the ring bench's
  secant gain, about 0.45): a reference current for vi that follows 1/R rather than bias's would narrow both.

## ring bench: 16 points at three vctrl values take about 20 minutes a corner
- Failed: the first three-phase deck (one transient a point, vctrl stepped inside it) needed 15 ns to settle the
  tuning chain after each step and took 23 minutes at tt for 16 points (design run, /tmp/h4/runs/rfull_tt).
- Cause: the chain's poles (vi's I_x mirror, the DAC's reference, the tails' gates) give a 4 ns time constant.
- Fix: three transients a point, each from its own operating point (vctrl forced before the run), 3 periods each,
  steps from bounds of the expected frequency: 20 / 20 / 28 minutes at tt / ss / ff with the core's replica loads on a
  loaded machine (signoff sim ring); the bench asks 40 minutes of signoff (minutes = 40), over DR-9's 20-minute job.

## loop bench: its analysis could pass a dead loop (design review LR-5, LR-7)
- Failed: phase error and spur read rising clkout edges only; the first error was printed, not enforced (ss started 28 ps from its settled error and passed lock); only slow starts ran; g came from the error at the mux inputs; lock passed with vctrl at -1.5 V (CI's ss run, LR-7). Injection re-aligns the ring every N cycles, so a settled error and the right count follow from a dead loop too.
- Cause: lock was judged on the error's settling and the count alone; the ss start code was interpolated inside codes 16..112 and clamped at 16.
- Fix: benches/run.py judges the error, the pump and vctrl: spe_ps and spur_dbc are the worse of rising and falling edges; a first error under +100 ps or a step error under 100 ps the other way (reference 110 ps late at edge 32) fails; lock_ns is the later of the settling from the start and after the step; the pump's net charge a cycle (C x vctrl's change, read 1 ns before each reference edge) must lie within Icp x 10 ps over the 10 cycles before the step and the last 10; vctrl stays within 0.5-1.3 V; the operating point (no .nodeset since bias's two-diode vmid) fails with a node 0.3 V outside the rails, vmid outside 0.4-0.6 VDD or vctrl outside the range; g from up minus dn widths. A failed run prints FAIL lines and no lock_ns, and exits 1. The preset comes from model/calibration.py on the ring's counts, the start from a cubic through the sample codes (extended below code 16 and to the band below), checked open loop. pytest cases: tests/cases/loop_*.edges. Design run h3 v5_ss (committed PFD deck): the error sat within 10 ps of its mean by 190 ns, yet vctrl still moved 3 mV a cycle (net charge -7.1 fC against 1.6): the old analysis would have passed it.
- The first comparison errs 75 to 146 ps less than N T - Tref at vmid predicts (the ring's first trip from rest; design runs h3 v1_tt, v3_ss, v5_tt, v5_ss); a 150 ps aim gave 93 ps from the settled error in h3 v5_tt, so the start now aims at 270 ps (150 to 179 ps raw in h3 v6_tt and v6_ss).

## loop: the ring follows vctrl cycles late, so the loop rings and the model's g is 2 to 4 times the transistors'
- Failed: step_err_pct 288 % at tt (g from up/dn widths 0.098 on transistors, 0.378 in the model; design run h3 v1_tt) and 200 % (0.120 against 0.359, h3 v5_tt); 5.8 % at ss in h3 v3_ss (0.146 against 0.137). On the circuits of 22:30 (h3 v5, v6) the loop does not settle in 53 cycles at tt or ss: net charge 4.4 to 16.6 fC a cycle against 1.6, vctrl swinging with a period of about 250 ns (tt) to 400 ns (ss).
- Cause (estimate from the runs' waveforms, no block bench): after the step vctrl falls 10 to 11 mV within the pump pulse, but the ring's period follows over cycles (h3 v1_tt: +1 ps in the step's cycle, +4.4 ps at its peak two cycles later, against +6.3 ps static). A first-order lag fitted to the cycles' period against vctrl gives 32 ns (v1 tt) and 40 ns (v3 ss), 70 to 200 ns in v5 (poor fits): a pole in the tuning chain (vctrl, vi, vc's diode driving every tail gate) at or below the loop's rate makes the loop second order, which the first-order model (architecture: loop equations) can't match.
- Fix: open: a tuning chain fast against Tref, or the pole in the model and the loop designed around it.

## Model bench: the pump's .noise run aborted (model bench's test run of benches/model_cp.sp, tt, 20 Dec)
- What failed: `noise` stopped with "Too many iterations without convergence", then "ac input not found", though
  `op` and `ac` on the same circuit ran.
- Cause: the noise analysis's input source had no AC value, and the operating point with up and dn both on needs
  more than the default 100 DC iterations.
- Fix: `ac 1` on the input source and `.option itl1=10000` in benches/model_cp.sp.

## Model bench: a false operating point of mdll_core under gmin stepping (model bench runs tt4 to tt6, 20 Dec, tt)
- What failed: the calibration's points landed on vmid = 3.915 V at one band and code (band 7 code 16 with the
  netlist of 21:33, band 4 code 112 with that of 22:14); the ring still ran (895 MHz against 869 MHz on the true
  operating point), so only the bench's vmid check (LR-7) caught it. A .nodeset of vmid and a `reset` before the
  point did not help; the point alone lands there too.
- Cause: mdll_core's DC equations still have a second solution with vmid above VDD, and ngspice's gmin stepping
  finds it (design review LR-7 is not closed by the pfet-diode vmid).
- Fix in the bench: `.option gminsteps=0` (source stepping: the supplies ramped from zero, as at power-up) in
  benches/model_ring.sp gives vmid = 0.9037 V and 868.9 MHz at that point; the vmid check stays. The circuit's
  second solution is open (bias).

## Model bench: ISF kicks landing on the same phase (model bench's test of its ISF run, tt, 20 Dec)
- What failed: kicks spaced 4 + 1/24 periods of mdll_core's ring fell in pairs on one phase, since the ring alone
  ran 1 % faster; half the cycle had no sample.
- Cause: a phase step of T/24 is smaller than the drift of a 1 % period error over 4 periods.
- Fix: a golden-ratio step (4.382 periods from kick to kick) spreads the phases whatever the period error.

## Model bench: the first plan of its circuit fault would not have moved the bandwidth row (by reading, not run)
- What failed: the fault first planned (the pump's up source XMPsrc at m = 4 in place of 16).
- Cause: the sink follows the replica branch's own quarter-size source (XMPrep), not XMPsrc, so only the up current
  falls: 40 against 160 uA, a static error near 0.9 ns, outside the select window, not a narrower loop.
- Fix: the fault quarters the mirror's input diode (XMPdio m = 1 -> 4) instead, which scales source, replica and
  sink together (tests/faults/model_cp_mirror_quarter.patch).

## Preset error over 2 % with the additive tuning chain (model bench's test of its calibration stage, tt, 20 Dec)
- What failed: the calibration's line fit (model/calibration.py) on the ring of the 21:33 netlist chose band 1 code
  75, band 2 code 72, band 4 code 52; mdll_core's ring ran there at 618.0, 724.4 and 834.8 MHz: 3.0, 3.5, 4.3 %.
- Cause: frequency was strongly concave in code (band 1: 455, 562, 626, 664 MHz at codes 16, 48, 80, 112), and the
  straight line through four codes lies under the curve in mid-band, so the chosen code runs fast.
- Fix: the multiplicative tuning chain of LR-2 (vi and dac, another helper's) made the curve straighter: 0.84, 1.00,
  1.19 % at tt (signoff sim signoff/mdll.toml model --corner tt, 20 Dec 23:05).

## Model: the first-order loop model missed the tuning chain's lag (model bench, tt, 20 Dec)
- What failed: the model's g (0.36 to 0.37 at tt, signoff sim of 23:05) was three to four times the transistors'
  (the loop bench's note above), and the model showed none of the transistor loop's ringing.
- Cause: the gain from vctrl to vc (bias + dac + vi, benches/model_chain_noise.sp) falls 3 dB at 8.7 MHz at tt: a
  lag of 18 ns, about two reference cycles, between the pump's charge and the ring's period.
- Fix: the model carries the lag (LoopParams.tau_chain_s, measured by the model bench from that run). Re-analysed
  offline on the inputs of the same signoff sim run (a design run, not the bench): g fitted from the corrections'
  decay 0.077 (1.27 MHz, under the bandwidth row's 2 MHz), the step response now rings with a period of about 20
  cycles, as the transistor loop does; relock 640 ns, jitter 5.4 ps (estimate). The row's cure is in the circuit:
  a chain fast against Tref, or the loop designed around the pole.

## vi: false operating point at sb = 104.6 V through the degeneration poly (LR-7, second node)
- Failed: in the ring fault's patched copy (tt, band 4 code 119, vctrl at vmid) the operating point had vi's sb at
  104.6 V and a node at -0.96 V; the ring bench's check withheld every row (signoff sim ring in /tmp/h4/copy).
- Cause: Rdeg (xhigh_po) between the pair's source nodes, the same model behaviour as the vmid divider's.
- Fix: an off pfet on each of sa and sb whose drain junction to VDD's n-well forbids a node above VDD + 0.6 V; the same
  point then lands at 1.8 V highest, 583 MHz (design run, /tmp/h4/runs/r8_tt). In operation both junctions sit
  reverse-biased. The ring bench at tt was run again with it (signoff sim ring, tt); its ss and ff runs predate it.

## Model bench at ss: the operating point by source stepping fails (model bench run /tmp/h2/runs/main_ss2, 20 Dec)
- What failed: at ss (1.71 V, 105 C) ngspice's source stepping failed at each calibration point and fell back to
  its transient operating point; the first point (band 0 code 16, 303 MHz, vmid 0.854 V) took about 20 minutes and
  the run was stopped after 27 minutes with one point of 32.
- Cause: benches/model_ring.sp sets gminsteps=0 (source stepping only) to avoid the false operating point that gmin
  stepping finds at tt (the note above); at ss source stepping does not converge on mdll_core.
- Fix: open. The circuit's second DC solution (bias, LR-7) is the root; until it goes, the bench needs an operating
  point that converges at every corner without landing on it (e.g. source stepping with gmin stepping as its
  fallback, which ngspice's order of methods does not offer by option).

## Model bench at ff: refbuf's noise referred to refin came out at kilovolts (run /tmp/h2/runs/main_ff2, 20 Dec)
- What failed: benches/model_refbuf_noise.sp printed vin_noise_uv = 2.7e9 at ff (447 at tt), so the reference edge
  got 0.55 us of jitter and rj_ps read 3510 ps; every other source read sensibly (chain 7.0, ring 0.90, pump 0.61,
  reference 0.48 ps).
- Cause: the receiver's small-signal gain at its DC crossing point (the .noise bias) was nearly zero at ff, so the
  noise divided by it blew up: a DC bias point does not stand for a switching edge.
- Fix: the bench now fails a refbuf figure over 1 % of VDD instead of printing it; the estimate itself needs a
  better method (open: e.g. each stage's output noise over its own slope at the crossing, from the transient).

## vi: the low-pass at vc was the tuning chain's lag that made the loop ring
- Failed: the transistor loop did not settle in 53 reference cycles at tt or ss after the tuning chain's redesign (loop bench design runs h3 loop_tt2, loop_ss2: net charge 9.6 / -16.6 fC a cycle against 1.6; step_g 0.075 / 0.043 against the model's 0.36 / 0.18).
- Cause: vi's series device at vc (nfet W = 0.42 L = 0.7 in triode, about 12 kOhm), put there to low-pass the chain's noise (LR-4), makes a pole with the ring's tail gates: an AC run of dac + vi into 400 tail units at tt (vctrl to the tail current) put the chain's -3 dB point at 3.2 MHz, -92 degrees at 10 MHz; the model bench measured 8.7 MHz with the real ring's load. A lag of one or two reference cycles turns the period loop into a second-order loop that rings.
- Fix: the series device widened to W = 4 L = 0.15 (about 1 kOhm): the same AC run gives 23.9 MHz and -38 degrees at 10 MHz (a short in its place, 26.8 MHz: the DAC's reference node and vi's mirror set the rest). The noise filter is gone with it, so the chain's jitter share rises (LR-4 stays open: the coarse current filtered, the loop's correction through a fast fine leg). After the fix the loop at tt settles (design run of `benches/run.py loop --corner tt`, build/run/lead/loop_tt: lock 100 ns, net charge 0.02 / -0.21 fC a cycle, vctrl 0.898 to 0.946 V, step_g 0.141 (2.4 MHz), static phase error 22.1 / 36.9 ps rising / falling, spur -42.0 / -40.3 dBc, 5.97 mW); the model, still without the chain's remaining lag, gives g 0.354 (step_err_pct 151). The CI figures are in the README.

## Loop bench: step_match from the tuning chain's own deck missed by 26 % (step_match, attempt 2)
- Failed: with the lag of benches/model_chain_noise.sp at the start's code (-3 dB at 39.6 MHz, 4.0 ns) in the loop
  bench's model, the model's g was 0.177 against 0.141 on transistors: step_err_pct 25.8 (design run of
  `benches/run.py loop --corner tt`, build/run/lead2/loop_tt, commit 68f74a2).
- Cause: that deck loads vc with the four ring stages' tail units at a fixed drain voltage; in mdll_core the replica
  injmux, the replica dcell1 and the dcell2 load hang on vc too.
- Fix: the lag from an AC run of mdll_core itself at the start point (vctrl forced through 1 ohm, the gain from
  vctrl to vc): 21.0 MHz (7.57 ns) at the same band and code at tt (the start point's session alone, run on the
  circuits of 68f74a2 in a scratch worktree); the model on that run's inputs then gives g 0.125 against 0.141, 11.4 %
  (offline, the bench's own model_step on the same inputs; the whole bench runs in CI). The model bench takes its lag
  the same way, at the code of each N.

## Ring bench: device bypass gave a false operating point (CI time, DR-9)
- Failed: `.option bypass=1` put vmid at 0.826 V and vctrl at 0.876 V (the circuit's own point: 0.8986 V), and fb made
  no fifth crossing (design run build/run/hR/e_byp, tt, band 3 code 8).
- Cause: bypass keeps a device's last evaluation while its terminals move less than the tolerances; dynamic gmin
  stepping failed and true gmin stepping stopped on a point that had not converged.
- Fix: no bypass (ngspice's default). What did cut the time: each transient ends at fb's fifth rising crossing
  (`stop when` pauses, every quarter period after the earliest possible crossing): 18.6 % less analysis time at tt,
  every frequency within 0.06 % (build/run/hR/full_before_tt, full_after1_tt).

## Ring bench: the operating point's logic state is not unique (LR-7, logic nodes)
- Failed: the default, `noopiter` and `gminfactor=100` operating points agree on every analog node to the last printed
  digit but differ in the state of selcnt's latch and of the PFD's pd_wide flop (build/run/hR/o_base, o_noop, o_gf, tt).
- Cause: these storage loops have two stable DC states and nothing at DC defines which; the solver's path picks it.
  LR-7's checks look at analog nodes only.
- Fix: open (a reset that defines these states at power-up, or a check that covers them); the decks keep ngspice's
  default operating-point path. The ring's frequency does not depend on them (injection and loop off).

## Loop transient at T/25 moved the static phase error by 5 ps (CI time, DR-9)
- Failed: the loop bench's own deck (build/run/lead2/loop_tt/loop/loop.sp) at a step of T/25 in place of T/50 moved
  the static phase error 22.1 / 36.9 to 27.0 / 32.2 ps (rising / falling), lock 100 to 290 ns, g 0.141 to 0.500
  (build/run/hR/loop_ref/t50, tt).
- Cause: at 25 steps a cycle the ring's frequency carries its step error, and the loop holds it off with another vctrl
  (0.954 against 0.931 V).
- Fix: the step stays at T/50.

## Model bench at ss: the operating point by source stepping fell back to a transient one (LR-7, model deck)
- Failed: as the note "Model bench at ss: the operating point by source stepping fails" above (20 minutes a point).
- Cause: `gminsteps=0` in benches/model_ring.sp (source stepping only, to avoid the false point that gmin stepping
  found at tt on the netlist of 20 Dec).
- Fix: ngspice's default order (gmin stepping first) as the loop bench's ring runs use, vmid checked at the operating
  point and at the transient's end, one retry of a failing point alone with source stepping; every point of the
  design runs converged by dynamic gmin stepping (vmid 0.854 V at ss, 0.943 V at ff: build/run/hM/ss2, ff1).

## Model bench at ff: refbuf's noise referred through a DC gain near zero (the refbuf term)
- Failed: as the note "Model bench at ff: refbuf's noise referred to refin came out at kilovolts" above.
- Cause: a DC bias point does not stand for a switching edge.
- Fix: each refbuf node's sensitivity from 1 fC charge kicks at 30 to 39 phases along the rising edge (a zero-charge
  source with the same breakpoints takes out the breakpoints' own shift), and .noise of an open copy of refbuf with
  every node held at its bias at each phase, the held sources' currents summed through their sensitivities (so
  correlated device noise counts once): 229 / 300 / 199 fs at tt / ss / ff (design runs build/run/hM/tt2, ss2, ff1).
  On the way: kicks landed between time steps while the PWL times were printed to 7 digits (1 ps at 1 us: pairs of
  zero shift, build/run/hM/proto/tt); 10 digits fixed it. A one-point .noise gives a scalar, which `[0]` can't index
  (build/run/hM/refn_ff): the vector is used as it is.

## Model fault patch refused by `git apply`
- Failed: tests/faults/model_cp_mirror_quarter.patch, a zero-context diff, was refused by `git apply` (signoff's
  `patch -p1` took it).
- Fix: regenerated with three lines of context; it applies both ways. On a patched copy of the committed circuits the
  pump gives 40.5 uA and the model's bandwidth 0.69 MHz at tt (design run build/run/hM/fault_tt).

## mux: the idle ref pair's gates cut from ref (LR-1, static phase error attempt 4)
- Failed: one ring period in eight was 12 to 27 ps short where refbuf falls mid-cycle (loop at tt, per-period
  deviations -19.0 and -17.6 ps on rising edges); static phase error 36.9 / 29.9 / 53.2 ps at tt / ss / ff.
- Cause: the idle ref pair's gates followed ref; its gate-drain capacitance and its floating source node csr coupled
  ref's falling edge, which lands on a ring crossing, into mx. Tying csr high (the plan of the last attempt) can't
  help: the device whose gate is high then conducts from csr into the low output (about 0.5 V).
- Fix: the ref pair's gates reach ref_p/ref_n through transmission gates closed by sel_p, with weak pull-downs while
  idle (analog/injmux.spice); the ring-level twins removed (they cost 8 % of the ring's frequency). Mux bench, tt,
  band 4 code 56: mid-cycle period -12.5 -> -0.6 ps, static phase error where the PFD reads zero 25.4 / 40.2 ->
  9.8 / 14.8 ps (build/run/hS/mmA_base_tt, mmB_tg_tt). Loop bench (a tuning chain of that hour): tt 18.8 / 15.6 ps
  (met), ff 30.0 / 19.1 ps, ss 63.0 / 45.8 ps with the loop not settled in the measured cycles and spur -31.7 dBc
  (build/run/hS/loop_tt1, loop_ff1, loop_ss1).
- Open: the ref path now has the gates' delay (ring_stage through a mux-skew script: ref minus fb path 39 / 54 ps at
  band 0 / 7, tt, build/run/hS/skew_tt), which the layout issue's mux_skew row (at most 3 ps) judges; switches on
  the fb pair's gates too keep the paths alike but cost 13 % of the frequency (build/run/hS/mm_v3_tt, wip2).

## mux: at ff the fb select switch moves the ring's own edge before each injection (static phase error, open)
- Failed: at ff ph came 23 ps early against repd; static phase error at the PFD's zero 33.9 / 42.7 ps (mux bench, ff,
  band 3 code 40, build/run/hS/mmx_vO_ff); the same kick is in the files before the gating (mm_v0_ff: ph -21.5 ps).
- Cause: selcnt drops sel_n about 120 ps before it raises sel_p; the 24 um fb select switch's channel charge pulls the
  tail node ct from 0.39 to 0.31 V and csf down while mx falls; the replica follows that early fb edge.
- Tried, not adopted: half-size dummy switches at !sel_n (5.4 / 5.9 ps at ss, 28.1 / 27.4 ps at ff: mmx_v6_ss,
  mmx_v6_ff; no loop run); the fb switch timed by sel_p alone (a tail gap as the window closes, the period after the
  injection 29 ps long at ss: mmx_v5_ss); switches in the pairs' drains (the idle fb pair stays on the outputs:
  10.8 / 22.3 ps at tt, injection lost at ff: mm_v2_tt, mm_v2_ff).

## Tuning chain at eight times the current (LR-4)
- Failed: the chain dominated the jitter estimate (model bench: 7.08 of 7.25 ps at tt, 8.22 of 8.41 ps at ff, over
  the 8 ps row at ff: build/run/hM/tt2, ff1).
- Cause: the signal path's own devices (the vc diode, vi's I_x mirror, the DAC's reference) at 25 uA-class currents,
  with no filter since the vc filter lagged the loop.
- Fix: vi, the DAC's reference and bias's DAC output at eight times the current with the same unit sizes and current
  densities (Rdeg as 8 poly strips in parallel: the kit's xhigh_po ignores m=, which cut the gain 3.7 times in a first
  try), and the pfet bias line of vi's tails and fold filtered by two W=0.5 L=20 nfets in triode (about 0.35 MOhm,
  near 100 kHz, estimate) with a wake bypass that shorts it for about 180 ns after en. The chain's noise at vc
  referred to vctrl, 0.1 to 50 MHz: 4.12 -> 1.22 mV at tt, 3.61 -> 1.05 mV at ff, 4.62 -> 1.44 mV at ss; its pole in
  the chain's deck 39.7 -> 51.8 MHz at tt (build/run/hC/base_*, fin_*); model bench rj 2.83 / 3.00 ps at tt / ff
  (build/run/hC/model_tt, model_ff, estimates); power 7.72 mW at tt (loop bench, build/run/hC/loop_tt1).
- On the way: a filter on the tails' nfet line let vctrl's swing at the pair's source couple through Cgs into both
  tails (gain 17 % lower above 100 kHz), and its resistor's noise reached I_x through Mtb (1.41 -> 1.76 mV): that
  line stays unfiltered. A pfet resistor on the 0.52 V line was off (gate at VSS); an nfet with its gate at VDD
  works. A W=0.42 L=20 nfet gave a singular matrix at ss (W=0.5 works); the kit has no L=40 (two L=20 in series). The
  16-unit ibias_dac output slowed bias's wake (chain current within 0.2 % at 1367 ns, bias_start tt): bias's core at
  20 uA a branch and a smaller Ct bring it to 129 ns, bias_ok 108 ns. A weak bypass (W=1) left the filtered line
  3.5 mV off at release: W=4 and a later release.
- Not built as LR-4 words it: a separate coarse and fine leg; the filter's charge is not kept in standby (the bypass
  makes it cost no wake time instead).

## bias: false operating point at ns = 785 kV through Rs (LR-7, third node)
- Failed: ring bench at ss, band 0 code 119, vctrl forced to 1.3 V: bias's ns at 785 kV, op_ok = 0 (build/run/hC/ring_ss,
  op_ss).
- Cause: Rs's xhigh_po strips, as the vmid divider and vi's Rdeg before.
- Fix: an off-pfet junction clamp on ns: no node outside the rails (op_ss2); the ss ring bench op_ok 1 (ring_ss2).

## Loop bench: the count's window started at the step's own edge (count at ss)
- Failed: count 795.04 MHz at ss (159 clkout edges in 20 reference cycles; design run of `benches/run.py loop
  --corner ss`, build/run/int/loop_ss, 53 cycles), a row that the same loop had met before.
- Cause: the count's 20 cycles ran from reference edge 32, the step's own, to edge 52, each bound half a ring period
  after its reference edge; at edge 32 ref had moved 110 ps and the ring's edges not yet, so the window opened 110 ps
  off the phase at which it closed, and a clkout edge 103 ps before the opening bound was left out (the bench's
  `e0 < step_at` check let e0 = step_at through). It passed before by where clkout's edges happened to fall.
- Fix: the loop run has 54 reference cycles, the count runs from edge 33, and the analysis refuses a window that
  reaches back to the step's edge (pytest case in tests/test_run.py). Counted from edge 33, the same ss run's edges
  give 152 in 19 cycles, 799.995 MHz.

## Loop at ff: the settled error wanders by about 8 ps (lock, step_match)
- Failed: at ff the 53-cycle run's last cycle fell 13 ps off the mean of the last ten (-60.1 against -47.2 ps), so
  lock after the step was not reached and the bench failed (build/run/int/loop_ff); the same deck run to 54 cycles
  settles in 220 ns (loop_ff54). The settled error at ff moves between -37 and -52 ps with a period of about ten
  reference cycles, before and after the step, in every version of the circuits (build/run/lead/loop_ff, hS/loop_ff1).
- Cause: not found (a pattern of about ten cycles, not noise: the runs are noiseless).
- Effect: the loop gain fitted from the correction's decay at ff moves from 0.33 to 0.44 with one more cycle, so the
  step_match figure there is ill-conditioned. Open.

## CI of commit 088d6d6: a fault that fails without its patch, and 112 minutes (faults, DR-9)
- Failed: the project's CI of the landing of commit 088d6d6 exited 2 after 6746 s: the faults stage (3439 s) failed
  model_cp_mirror_quarter with "spec:bandwidth fails without the fault too, so it can catch nothing"; the spec stage
  (about 3245 s) was open, every failure on the pending list.
- Cause: the bandwidth row is missed at ss (1.66 MHz, design run build/run/int/model_ss), so the row the fault aims
  at fails on the clean copy too; a fault counts only where it turns a passing item into a failing one. The time: the
  faults stage reran the whole ring bench at three corners for ring_band_bit (the ff ring alone near 50 minutes under
  load), beside the model bench at three corners for the model fault.
- Fix: the fault stays entered and is listed pending (mdll:faults:model_cp_mirror_quarter) until the bandwidth row
  passes at every corner; the ring fault is caught by a short own test (the bands' order at tt) in place of the
  ring bench at three corners.

## Pump: the loop gain spread 2.8 times over corners (bandwidth at ss, attempt 3)
- Failed: the model's bandwidth 1.66 MHz at ss against at least 2 (N = 8; design run build/run/int/model_ss), met at
  tt (3.84) and ff (7.19): the ring's gain kt falls at ss (0.19 to 0.30 /V against 0.45 at tt) while the pump's
  current, copied from bias's constant 10 uA, stays at 158.5 uA at every corner.
- Cause: g = Tref kt Icp / C follows kt alone over corners.
- Fix: the pump makes its own current with a beta multiplier in strong inversion (I proportional to 1 / (mu R^2)),
  which rises where the mobility falls (hot, slow), and runs 20 units in place of 16: 192 / 223 / 170 uA at tt / ss /
  ff (build/run/hB/v3_tt, v3_ss, v3_ff), bandwidth 4.80 / 2.40 / 7.96 MHz (worst N; build/run/hB/model_tt, model_ss,
  model_ff). Met on the way: a first reference at L = 8 took 660 to 920 ns to settle after en (hB/cpw_*), at L = 4
  150 to 180 ns (hB/wake2); with the switches at 4 fingers the current at vctrl 1.3 V at ss fell 23 % (hB/v1_ss), at 5
  fingers 15.3 % (hB/v3_ss); K = 3 or a narrow pfet mirror left the resistor-side nfet too little Vds at ss and the
  current fell there instead of rising (hB/g1, bm2). The wake bench read i(Vc) alternating by 1 % a point at ff under
  trap integration (hB/wake1_ff): gear in benches/cp_wake.sp.

## Ring bench: 50 minutes at ff in one ngspice (CI time, DR-9)
- Failed: the ring bench took 28.4 / 27.3 / 50.7 minutes at tt / ss / ff under a load of 8.5 to 10.4 (design runs
  build/run/hK/old_tt, old_ss, old_ff), the spec stage's straggler.
- Cause: at ff direct Newton fails at each of the 48 operating points and dynamic gmin stepping takes 2346 iterations
  against 532 at tt (a third of an ff run; build/run/hK/prof_ff, prof_tt); noopiter, itl1 = 1000 and gminfactor = 100
  gave no gain and source stepping alone lands on another point (build/run/hK/op_ff_*).
- Fix: benches/ring_bench.py makes ring.sp's 48 runs over three ngspice instances (its shared library), each as soon
  as the run its bounds rest on is done: 9.8 / 8.9 / 10.5 to 20.0 minutes (hK/new_tt, new_ss, new2_ff, new_ff), the
  48 frequencies within 0.021 % of ring.sp's (a run's bounds are written with six digits, so a 1 ppm difference in an
  earlier run moves its pauses). Its first run started no worker: each worker moves into its own folder and the
  folder was relative (hK/bands_tt, first attempt); the folder is now absolute.

## Loop bench: the model's g fell with the tuning chain's lag (step_match, attempt 3)
- Failed: 37.7 % at tt (build/run/int/loop_tt); the 8.75 % at ss (int/loop_ss) was no match: the model's first
  comparison (368 ps with the PFD's offset) fell outside its select window, so it never locked and its g of 0.117 was
  a fit to a flat sequence.
- Cause: a lag that ends within a cycle splits each correction over two cycles, so the loop is second order and the
  corrections rise for one cycle after the step; the single-exponential fit (DR-7) leans on that first pair. The one
  pole at -3 dB also understated the chain (about three poles near 96 MHz: the ring's period against a vctrl step
  lags 5.5 to 5.9 ns at tt, 8.1 at ss, 4.0 at ff against one pole's 3.3, 4.1, 2.7; build/run/hG/old_tt53, old_ss63,
  old_ff73), and the model left out where the pump's charge lands (0.91 / 1.14 / 0.76 ns after the reference edge), the
  charge per unit of error (G = 1.15 / 1.22 / 1.06 times Icp) and the mux's pull on the reference edge (kappa 0.060 /
  0.046 / 0.010).
- Fix: the start point's session measures the chain's step response and those three figures (two transients with
  vctrl stepped: the free ring, then the injected ring with the loop on); the model runs each ring period at the
  control its middle sees. tt 6.25 % (build/run/hG/loop_tt), ss 29.1 % (hG/loop_ss): at ss the model's first
  correction after the step is smaller than the transistors' (16 against 24 ps from settled); the step's reference
  edge reaches the mux about 10 ps later than kappa predicts, then recovers (refbuf's memory of the previous
  interval, or a PFD gain that varies with the error: not measured). Open at ss.
- Met on the way: with the loop enabled at 1.8 ns and its levels read in cycles 1 and 2 G came out 1.47 at tt, the
  levels still moving (hG/step_tt53); loop and injection on from the operating point, levels read in cycles 2-3 and
  6-7: 1.15 (old_tt53). Feeding the model the transistor run's own reference edges at the mux counts the mux's pull
  twice (g 0.129 at tt, 57 % off): not used.

## selcnt: sel_n fell 104 ps before sel_p rose at ff (static phase error, attempt 5, reverted)
- Failed: static phase error 29.9 / 19.3 ps at ff (rising / falling; build/run/int/loop_ff54); in the mux bench at ff
  ph's falling edge came 20 ps early and fb's rising edge 16 ps early one period before each injection
  (build/run/hE/mm_v0_ff).
- Cause: sel_p and sel_n came from separate single-ended receivers on opposite mx wires, each tripping below the
  ring's crossing: at ff sel_n fell 104 ps before sel_p rose (58 ps at tt) and rose 74 to 178 ps after sel_p fell, so
  at both window edges the tail sat on the 3 um fallback alone; turning the 24 um fb switch off pulled mx_p to 0.43 V
  against its 0.63 V low.
- Tried: sel_n = !sel_p, one inverter behind it. Mux bench at ff 15.5 / 18.9 ps; loop bench 24.93 / 15.90 ps at ff
  and 23.57 / 15.92 ps at tt (build/run/hE/loop_ff, loop_tt). Also tried and not kept (mux bench at ff): sel_n from an
  inverted ap (sel_n lagged 78 ps, mm_s1_ff); each select waiting for the other (sel_n 98 ps from fb, inside T/8,
  mm_s2_ff); only sel_p waiting at the close (tt's falling error 26 ps, mm_s3_tt); the ref gate switches twice as
  wide (no change, mm_s4_ff).
- Failed with it: the ring bench in the clean-clone CI run of commit 5879586 read band 0 code 8 at vctrl 0.5 V at
  349.7 MHz at tt (250 before) and band 0 code 8 at vmid at 492 MHz at ff (328), so loop_range came out -11.3 % and
  -19.4 %. In the free-running start the fb pair took the mux 30 ps after the ref pair let go, while mx was still
  half-way; mx was pulled back, the receiver an never reached the latch clock, S2 was never set, and the window went
  on following mx at every cycle of a ring that should have run free (build/run/lead3/new against oldsel: sel_p
  high again at 5 and 8 ns). The first cut's sel_n gate waited for an during the start. A gate with sel_n = !sel_p
  once S2 is set and waiting for an before (build/run/lead3/F_*) started band 0 at tt and ff right but not band 1
  code 8 at 0.5 V at ff (527 MHz against 322, S2 still never set: F_ff_B1).
- Fix: none yet: selcnt is back to the first cut's sel_n gate; the ff error stays listed. Next: the select handover at
  the start timed from the latch (S2) rather than from the receivers, then sel_n = !sel_p in steady windows.

## Loop at ss: the slow start outran the injection, and the static error was read during acquisition
- Failed: at ss (build/run/int/loop_ss) the first error was 352 ps, then 485 and 586 ps and cycle slips, lock at 210
  ns; static phase error 63.1 / 45.9 ps and spur -31.65 / -32.1 dBc, read from 100 ns.
- Cause: the start, 268 ps slow a cycle plus a first trip from rest 84 ps longer than a period, put the reference
  edge before the select window, which opens only 226 ps before fb at ss; the ref pair's gates charge through their
  sel_p switches once the window opens (129 ps), so injection pulled a fixed 152 ps a cycle (4-cycle diagnostic of
  the same deck, build/run/hA/diag_ss); and the window of the figures began at 100 ns, before lock (tt too, 110 ns).
- Fix: the start aims at 120 ps (105 to 165 accepted, at least 100 ps from the settled error as LR-5 asks): at ss the
  first comparison lies inside the window, no slip, lock at 60 ns (hA/ss1); the step moves to edge 40 of 62, so the
  window opens at 180 ns; a lock after the window's start withholds the static phase error and spur (pytest case
  loop_slow_lock). About 15 % more loop run time. On the circuits of commit 088d6d6 ss then read 25.07 / 23.54 ps and
  -34.42 dBc (hA/ss1); in the locked cycles the period after the injected edge is about 22 ps long and the last free
  one about 5 ps short.

## pfd: pd_wide missed -100 ps at ss (second review, case 4)
- Failed: benches/pfd_overlap.sp at ss read pd_wide 0 at -100 ps (threshold 70 to 100 ps at ss, 50 to 60 at tt).
- Cause: the threshold was a buffer delay plus a kit flop's setup, both gate delays: the kit's Liberty setup of
  dfrtp_1 is 57 ps at tt, 128 ps at its ss_100C_1v60 corner and 33 ps at ff.
- Fix (analog/pfd.spice, second cut of the pd_wide part; the up/dn path unchanged): each of up and dn gets a quick
  copy (two inverters) and a late one (an inverter, then about 18 kOhm of xhigh poly into the next gate; high poly
  since, see the next note); four kit
  flops latch the first rise of each copy, and two cross-coupled NAND pairs decide which came first (up's late copy
  against dn's quick one, and the reverse). The threshold is the RC lag alone; the resistor's value falls as it
  heats while the gates slow, so it moves little: 57 to 63 ps at tt, 66 to 73 at ss, 48 to 51 at ff (design sweeps
  build/run/sP/sw_tt5, sw_ss5, sw_ff4). t_ov, corr_0 and the corrections at +-20 and +-100 ps moved under 0.33 ps at
  every corner (build/run/sP/ref_* against build/run/sP/final). The active current rose 14 to 15 uA (124 uA at tt).

## pfd: the xhigh poly resistor of pd_wide's RC broke the ring deck's operating point
- Failed: with the second cut's pd_wide (xhigh poly, 2.5 um) the ring bench's band-order test stopped at its first
  run: "Warning: singular matrix: check node xcore.xpfd.mu1" in dynamic gmin stepping; with the resistor's ends
  swapped, "Error: 3.24322e+170, 2 out of range for ^" (build/run/lg/bands_tt, tt). ngspice then finished the point
  by true gmin stepping, but the bench counts such lines as a failed run. The PFD's own deck had not shown it.
- Cause: the kit's xhigh poly model computes its body's value from its node voltages (a square root of a square and
  a tanh of v(sub, r1)); on a node that only gates load, the failing gmin steps drove it to huge voltages. With an
  ideal 18 kOhm, or with the kit's high poly (a linear model), dynamic gmin stepping completed (build/run/lg/op:
  va.sp, vd.sp).
- Fix: high poly, 0.35 um by 17.6 um (about 18 kOhm at tt, like the strip it replaces). Its tempco is positive, so
  the threshold follows the gates more than the xhigh sweeps showed. The band-order test then passed (build/run/lg/
  bands_tt, every operating point's logic nodes at reset), and `make pfd` on this circuit read pd_wide 0 at +-30 ps
  and 1 at +-100 ps at tt, ss and ff, t_ov and the corrections within 0.33 ps of the first cut, standby 47 / 104 /
  32 nA, active 124.5 / 118.2 / 130.1 uA (build/run/pfdA, 30 minutes a corner at a load of about 17). The
  threshold itself with high poly was not swept (the bench reads only +-30 and +-100 ps).

## pfd: 7.6 uA in standby with pd_en running
- Failed: the PFD deck's standby instance (en and loop_en low, pd_en still toggling) drew 7.6 / 8.3 / 7.8 uA at tt /
  ss / ff (build/run/sP/sb_orig_*).
- Cause: with en low, pd_en still drove the pec delay chain and the flops' reset pins.
- Fix: pd_en is gated by run = loop_en & en before the chain: 47 / 104 / 32 nA (sb_fin_*). The static leakage with
  every input still rose 1.6 / 13 / 0.3 nA at tt / ss / ff (the two more kit flops and gates).

## PFD bench: 30 minutes and 3.4 GB a corner, too long for pytest (CI time)
- Failed: tests/test_pfd.py ran benches/pfd_bench.py at three corners inside pytest: 30.5 minutes on a machine at
  load 6 to 8 (build/run/sP/final), and other workers' plain pytest runs started its ngspice processes too.
- Cause: the deck simulates twelve PFDs with kit flops over 21 ns at a 2 ps step; each run takes minutes before its
  first step and holds about 3.4 GB (the first cut's deck took 12 to 13 minutes a corner).
- Fix: the three-corner run is `make pfd` (results recorded below and in the review table); tests/test_pfd.py keeps
  the bench's analysis on synthetic figures (no ngspice). Also met on the way: a `max` measure prints `at=` on its
  line, which spice.run's figure pattern rejects, so the deck repeats each as a `param` measure.

## selcnt: a 0.84 um reset nfet on S2's latch took S2 eight windows late at ss (LR-7, logic nodes)
- Failed: selcnt_speed at ss with the ring at 1.5 GHz (above the ring's top at ss, 1193 MHz) gave the first divout
  at 38.96 ns against 34.29 ns before; S2 rose at 36.18 ns against 30.70 ns (build/run/sS/v1/a_speed_ss, a_diag_ss).
- Cause: at that speed the latch clock is a runt (anl peaks at 1.36 V for about 150 ps); S2's storage node reached
  only 1.1 V before the latch shut and the keeper pulled it back each window. The reset device's junction tipped a
  capture that the latch without it makes with little margin.
- Fix: a minimum (0.42 um) reset nfet on S2 and M: first divout at 34.29 ns as before (build/run/sS/a_speed_ss).
  Open: S2's capture at ss above the ring's top has little margin with or without the reset.

## Operating point: the logic's state was not unique (LR-7, logic nodes): fixed
- Failed: see "Ring bench: the operating point's logic state is not unique" above; on the circuits of the last
  landing, the loop bench's operating point at tt had selcnt's Li, L and M latches at 1 (build/run/fin/loop_tt), the
  gminfactor=100 path at 0.
- Fix: selcnt's latches S2, Li, L, M get reset devices on their storage nodes while start_n or en is low
  (selcnt_latr0, selcnt_latr1; every selcnt figure within 0.43 ps of before at tt, ss, ff: build/run/sS/b_* against
  a_*); the PFD's flops are reset while loop_en or en is low. The default, noopiter, gminfactor=100 and a
  wrong-state .nodeset start then agree on every node of selcnt at tt; the default and the wrong-state start agree at
  ss and ff, the PFD included (build/run/sS/a_op_*; on the ring deck's circuit, band 3 code 8). The loop and ring
  benches now check selcnt's latches and counter, the start flop and pd_wide at their reset state in every operating
  point (benches/run.py RESET_STATE; a node missing from the point fails too).

## selcnt window bench at ss: sel_n opens 127 ps before fb, under T/8 (DR-2, re-run)
- Failed: benches/selcnt_window.sp, which now counts sel_n's edges too, read sel_margin 126.8 ps at ss against T/8 =
  156 ps (sel_n opens 134 ps after sel_p); tt 215.8 and ff 281.6 ps meet it (build/run/sS/a_win_*, equal before
  the reset change, b_win_*).
- Cause: the first cut's sel_n gate is timed by its own receiver (an), whose edge lags ap's at ss.
- Fix: none yet; listed (dr2-seln-ss). It belongs with the select handover work of the static phase error (sel_n =
  !sel_p in steady windows).

## Loop bench: the transistors' g moved 17 % at tt and 45 % at ff with small changes elsewhere (step_match)
- Seen: in the clean-clone CI run of commit 542b4d7 step_match at tt read 19.96 % (met by a hair), against 6.25 % in
  the design run of the last landing's circuits (build/run/fin/loop_tt): the transistors' g after the step went from
  0.269 to 0.316, the model's stayed at 0.253; at ss 29.1 % became 22.95 % (g 0.120 to 0.122, model 0.154 to 0.150);
  at ff 3.89 % became 26.97 % (g 0.390 against the model's 0.285; the design run's figures in build/run/fin/loop_ff).
  The start was the same band and code (tt: band 3 code 57, 789.64 against 789.79 MHz at vmid), t_ov within 0.3 ps.
- Cause (by reading, not yet run apart): g is fitted to the decay of the per-cycle correction after the step, a few
  cycles of a sequence that carries the settled error's cycle-to-cycle pattern; a small change anywhere in the loop
  moves that pattern's phase against the step, and with it the fit. The changes were selcnt's latch resets (their
  state at the start) and the PFD's pd_wide part (loads on up and dn within 0.33 ps of before).
- Fix: none yet; the row stays listed (ss and ff). A fit over more cycles after the step, or two steps at different phases
  of the pattern, would tell the fit's spread.

## Ring, standby and band-order benches: CI's minutes (CR-3)
- Measured first, on a share of the machine that was quiet when each started (load 0.1 rising to about 8 as the
  session's other work started): the ring bench at ff took 4.5 minutes (48 runs in 271 s over three workers, 769 s
  of processor time; design run build/run/E/base_ring_ff), the standby bench 1.7 minutes (`signoff sim` at tt, one
  core, build/run/E/base_standby_tt), the band-order test on a clean copy 1.6 minutes (97 s, 139 s of processor
  time, build/run/E/base_bands_tt). In the clean-clone CI run of commit 542b4d7 they took 35, 11 and 7 minutes beside
  every other bench: the minutes there are the load, and what CI can save is processor time.
- Failed: a cheaper operating point for the ring bench's runs. At ff every run's operating point takes ngspice's
  dynamic gmin stepping, 1100 to 2800 Newton iterations a point (about half the bench's iterations; at tt about 620).
  Tried on four points of the bench at ff (band 0 code 8 A, band 5 code 8 B, band 7 code 119 C, band 3 code 119 A;
  design runs build/run/E/prof/op_*): noopiter; itl1 = 20, 400 and 2000 (the direct Newton never converges at ff);
  itl2 = 20 and 200; gminfactor = 3 and 100; gminsteps = 10 (spice3 gmin stepping, which fails to source stepping);
  gminsteps = 0 (source stepping: 25 % fewer iterations on three of the four points, 83 % more on the fourth, and over
  the whole bench at ff 2527 iterations a point, no fewer than the default; build/run/E/exp/src_ff, every figure equal
  to the default's); gshunt = 1e-12 and 1e-9, rshunt = 1e12; none cut the work. bypass = 1 lands on a false point
  (vmid 0.860 V against 0.943, band 0 code 8 at 641.6 MHz against 328.5; build/run/E/prof/byp). A save list of only
  the read vectors saved nothing measurable. A .nodeset from the previous point is what the review's LR-7 fix rules
  out.
- Cause: the ring's own point and the bias loops at -40 C, fast devices; not a bench setting.
- Fix: none; the ring bench keeps ngspice's default operating point and its runs as they were.
- Failed: fewer periods in the ring bench's runs. At ff, band 7 code 119, the ring's period still shrinks over its
  first seven periods (638.9, 631.9, 630.3, 629.5, 629.0, 628.7, 628.7 ps; build/run/E/prof/tr_a): f over two
  periods (2nd to 4th crossing) reads 9e-4 under the bench's three (2nd to 5th), beyond the 1e-4 that the rows need;
  the bench's own figure reads 2.8e-3 under the frequency after eight periods (at band 0 code 8, 1e-4).
- Fix: the ring bench keeps three periods. The band-order test, which needs only the order (adjacent bands 6.4 % or
  more apart), now ends each run at the 3rd crossing and reads one period: 62 s in place of 97 on a clean copy, 101 s
  of processor time in place of 139 (build/run/E/new_bands_tt against base_bands_tt, both at a load of about 8), every
  frequency within 0.27 % of the three-period one; the planted band-bit fault still breaks the order (band 4 code 8
  at 404.50 MHz under band 3's 849.72; build/run/E/fault_bands_tt, exit 1).
- Failed: a coarser step in the standby bench. Its mean current falls through the whole window (1.62 uA in the first
  reference cycle from 120 ns, 0.40 uA in the last; build/run/E/sb_an): nodes that the power-down leaves on leakage
  still move by 0.07 to 0.11 V between 120 and 420 ns (the ring's outputs near 1.44 V rising, the bias's vb, vi's pg
  and pgm, the DAC's d nodes falling from 0.45 V; build/run/E/sb_nodes). The figure is therefore the window's mean,
  above the settled current since the current falls through it; a shorter window reads higher (1.34 uA over the 5
  cycles from 120 ns) and a settled one would need microseconds. So the window stays and only the step could go: 50
  against 25 ps moves idd_ua by 3e-5 (0.73631 against 0.73633 uA), 100 ps by -4e-4 for 29 % fewer iterations, 200 ps
  by -2.6e-3 for 48 % fewer, 500 ps by -5.9e-3 (build/run/E/sb_t*).
- Fix: none; the standby bench keeps its 50 ps step (1.7 minutes on a quiet share).

# Model bench and the shared parameter builder (CR-2, CR-3)

## Detector bench: its first sessions failed on the bench's own lines
- Failed: the first detector sessions at ff (design runs build/run/det_ff8, det_ff6) stopped three times before a
  figure: the step's control voltages were refused as outside the rails (0.9253 and 0.9406 V, inside them); ngspice
  refused `imag(-i(vforce))[0]` after the one-point AC run (indexing a scalar); vmid of the free run's operating
  point was read as missing.
- Cause: the check compared v_b < v_a, but v_a (the ring 45 ps slow) lies below v_b; a one-point AC run gives a
  scalar, not a vector; a vector made in one transient's plot is out of sight once the next transient's plot is
  current, so a print at the session's end missed it.
- Fix: 0 < v_a < v_b < VDD; the AC figure taken without an index; each operating point's vmid printed in its own
  plot. The waveforms of the last failed session were read by detector.figures afterwards and gave its figures.

## The model's rows without the PFD's gain, the mux's pull, the chain's step and the landing time (CR-2)
- Failed (review CR-2, read): the model bench built its models with G = 1, kappa = 0, one pole and loopcap's C
  alone, while step_match checked a model with all four measured inside the closed loop, and the capacitance at
  vctrl from mdll_core's AC run.
- Cause: two builders, each bench its own, and the four figures measured only in the loop bench's start point.
- Fix: model/params.py loop_params, the one builder; the detector bench (benches/detector.py) measures G, kappa, the
  landing time, the chain's step response and the capacitance at vctrl with vctrl forced, at the code of each N; the
  model bench builds every N's model with them. Its bandwidth at tt moved from 4.80 MHz (clean-clone CI of 542b4d7)
  to 4.16 MHz (design run build/run/new_tt, N = 6 the lowest); the figures of ss and ff are in the model bench's
  entry of signoff/mdll.toml.
- Seen on the way: the chain's step response is read per ring period of the free ring, and at N = 6 (600 MHz) the
  periods after the step scatter by about 3 ps against a 12 ps step (s jumps 0.73, 0.77, 1.07, 0.82, 1.34; design
  run build/run/det_ff6), at N = 8 by about 2 ps against 15 ps. A larger step of the free run, or the mean of two
  periods, would smooth it; not done.

## Detector bench: its figures move with where the two errors lie
- Seen: at ff, band 2 code 81 (N = 8), two detector sessions whose step levels differed by 3.5 mV (v_a 0.9253 V in
  the bench's own run build/run/det_ff8, from its forced points read over fb's crossings 3 to 7; 0.9289 V in the
  model bench's run build/run/new_ff det8, from the model bench's points, crossings 2 to 4) read the injected errors
  at +31 / -67 ps against +0.9 / -82.6 ps, and with them i_eff 172.6 against 182.3 uA, kappa 0.037 against 0.008,
  the chain's delay (area of 1 - s) 3.61 against 4.59 ns; the model's bandwidth at N = 8 5.91 against 5.55 MHz.
- Cause (by reading, not yet run apart): the PFD's charge per unit of error is not linear over -80 to +30 ps, and
  the injected ring's error at a fixed vctrl is not settled by the comparisons read as the level before the step
  (the loop bench's start-point session saw the same at ss: 142, 89, 60, 45, 39 ps at the first five comparisons);
  the chain's delay rests on the settled level read from 20 ns after the step, whose scatter of about 2 ps a period
  against a 15 ps step moves the area.
- Fix: none yet. Both benches now take the same figures from the same deck and code, so step_match and the rows see
  one model; the spread above is the measurement's own. Next: the two levels placed about the settled error with
  more cycles before the step, and the free run's step larger or its settled level read over more periods.
## Loop bench inside 20 minutes (CR-3, CR-5): at ff the lock after the step waits on one settled cycle 10.2 ps off
- Failed: with the new layout (46 reference cycles, the step at edge 14, the settled window on the last 20 cycles,
  edges 25 to 45) the ff run still withholds the static phase error and spur: lock_fast 300.1 ns, at 430.1 ns from the
  start, after the window's first edge at 250.1 ns (design run of `benches/run.py loop --corner ff`, build/run/a2/loop_ff;
  the same transient in build/run/a1/loop_ff, 54 cycles, read cut at 40 to 54 cycles). tt and ss read on settled
  windows: lock 70.0 / 100.0 ns, the lock after the step 190.1 / 200.1 ns from the start (build/run/a1/loop_tt,
  loop_ss, cut at 46 cycles).
- Cause: the settled error's wander at ff (the entry "Loop at ff: the settled error wanders by about 8 ps" above): over
  the window the error runs from -56.8 to -39.1 ps about its mean of -46.6 ps (17.0 ps peak to peak), and the comparison
  at edge 42 lies 10.2 ps off the mean, 0.2 ps outside the lock tolerance. The acquisition itself is over within five
  cycles of the step: where the cut leaves that comparison out or moves the mean by 0.3 ps (40, 42 or 50 cycles),
  lock_fast reads 50.1 ns and the window opens after it. The same wander is at tt (11.1 ps peak to peak, largest
  deviation under 10 ps).
- Fix: none in the bench: the lock is counted as the row says (within 10 ps of the settled error) and a window that
  holds a comparison outside it withholds the two figures; a run length chosen to leave the edge-42 cycle out would
  pass on 0.2 ps. The wander is in the loop's circuit (selcnt's select timing, the static_phase_error row's work).
  The figures read anyway at ff: static phase error 30.1 ps (rising), spur -34.8 dBc.

## Loop bench: g after the step fitted over the 31 comparisons after it (step_match)
- Seen: the fit of g to the correction's decay after the step moved 0.33 to 0.44 with one more cycle at ff in the
  53-cycle layout (entry above). In the new layout the same fit (measure.fit_loop_gain, the step's own comparison
  left out) runs over every comparison from the step to the run's end, 31 of them; on the a1 design runs cut at 44 to
  54 cycles it reads 0.388 to 0.420 at ff, 0.286 to 0.302 at tt and 0.126 to 0.130 at ss (build/run/a1).
- Cause of what is left: the correction after the step is not a geometric decay (it overshoots: at ss +17.5, +27.3,
  +24.8 ps in the three cycles after the step's -136.5 ps), and at ff the wander's pattern is about a third of the
  correction by the fourth cycle. An exponential fit with a free level read steadier against the cut (ff 0.332 to
  0.341, tt 0.282 to 0.289) but a different g at ss (0.211 to 0.217 against 0.126), so it would change what g means
  for the bandwidth from the model bench; the regression was kept, the model's g fitted the same way.
- step_match with the shared builder and the detector block bench (model/params.py, benches/detector.py) on that
  regression: 11.1 % at tt (g 0.289 on transistors, 0.257 in the model; design run build/run/a5/loop_tt) and 33.7 % at
  ff (0.402 against 0.267; build/run/a3/loop_ff and `signoff sim signoff/mdll.toml loop --corner ff`), missed at ff;
  16.7 % at ss (0.126 against 0.147; `signoff sim signoff/mdll.toml loop --corner ss`, copied to
  build/run/a5/signoff_loop_ss). The
  model's corrections after the step follow the transistors' over the first five cycles at ff (+32.9, +56.5, +33.5,
  +8.6 ps against +27.2, +55.0, +22.9, +9.5 ps about the settled level); after that the transistors carry the wander
  and the model does not, and the regression reads the tail. The decay fit, printed beside it (step_g_decay,
  g_model_decay, step_decay_pct), reads 3.8 / 4.1 / 2.4 % at tt / ss / ff on the same runs, but it is a weaker test:
  with the model's kt scaled by 0.75 it reads 14.2 % at tt and 21.1 % at ss (the regression 34.4 and 18.5 %; offline,
  the a1 transients against the model on the a4 block runs at the same codes, build/run/a1, a4), since it
  follows the envelope that the chain's lag sets. Open: which figure the row should read is the review's to settle.
## CR-4 power (replica's third cell, DAC's unused bits): 7.60 -> 6.91 mW free-running at tt, band 4 code 30
- Failed: power in lock 7.80 mW at tt (clean-clone CI run of commit 542b4d7) against the plan's design target of 7 mW
  (design review, CR-4: the replica's third cell 0.25 mA as a load only, the DAC 0.53 mA with its unused bits steered
  to VSS). Design run before the change: mdll_core free-running at band 4 code 30, tt, 4.222 mA, 792.57 MHz (a 30 ns
  transient read over its second half, build/run/c0b_tt_b4c30; the same run to 40 ns, c0_tt_b4c30, 4.238 mA, 792.59
  MHz, gave the replica's delays below).
- Cause: Xrepe, a whole dcell with its band-scaled tail, was there only so that repd saw ph's load (dcell2's input
  pair); the DAC's twin switches sent every unused bit's current to VSS, so the array drew its full current at every
  code.
- Fix: Xrepe as the input pair alone (W = 8, L = 0.15, drains at VDD, sources on two tail units at vc so that the on
  device's source follows its gate as in the real pair) and 3 fF more on each repd wire for the Miller charge of the
  real pair's swinging drains; the replica mux and dcell1 keep their area (CR-1). The replica path fb -> repd, rising
  / falling, free-running mdll_core at band 4 code 30: 340.22 / 339.93 -> 340.55 / 340.35 ps at tt, 317.25 / 317.34 ->
  317.85 / 317.94 ps at ff (build/run/c0_tt_b4c30, c0_ff_b4c30 against c1_tt_pair3, c1_ff_pair3). Tried on the way: a
  dcell at band 0 as the load (336.25 / 335.96 ps at tt, 0.18 mA saved: c1_tt_b0); the pair without the 3 fF (334.87 /
  334.58 ps: c1_tt_pair). DAC: the twin switches to VSS removed, an unused bit's units carry nothing (dk rises to
  VDD): DAC alone at tt (benches/dac_transfer.sp, ideal 160 uA I_x) 544 -> 399 uA at code 30, 544 -> 366 uA at code 8,
  I_dac within 0.006 uA of before at every code, monotonic; 63 <-> 64 settles within 0.5 LSB in 8.8 / 11.8 ns (before
  1.6 / 11.5); after 63 -> 8 and 8 -> 119 the current is 0.49 and 0.32 LSB off its DC level 50 ns after the step
  (before 0.61 and 0.11: both creep for about 100 ns, cause not run apart) (build/run/dac0/tt, dac1/tt); at ss every
  step within 0.5 LSB by 11.5 ns (before 3.9 to 16.9 ns); at ff 0.26 and 0.24 LSB off 50 ns after 63 -> 8 and 8 -> 119
  (before 0.03 and 0.43), each creeping past 0.5 LSB again later in its 80 ns as the first cut's does (dac0/ss, ff,
  dac1/ss, ff); monotonic, DNL under 1e-5 LSB at every corner, supply at code 30 547 -> 400 uA at ss, 543 -> 398 uA at
  ff. Both together: mdll_core free-running at band 4 code 30, tt, 4.222 -> 3.841 mA (7.60 -> 6.91 mW), 792.57 ->
  792.66 MHz (c0b_tt_b4c30 against c2_tt_b4c30); at band 3 code 57, the N = 8 code of the CI run at tt, 4.156 -> 3.826
  mA (7.48 -> 6.89 mW), 794.44 -> 794.47 MHz, the replica path 337.82 / 337.49 -> 338.18 / 337.94 ps (c0_tt_b3c57,
  c2_tt_b3c57); at ff, band 4 code 30, 4.421 -> 4.033 mA (c0_ff_b4c30, c2_ff_b4c30); at ff, band 2 code 77 (the loop
  bench's start there), 4.102 -> 3.825 mA, 795.84 -> 795.87 MHz, the replica path 334.21 / 334.13 -> 334.94 / 334.88
  ps (c0_ff_b2c77, c2_ff_b2c77); the ring bench's own runs at bands 0 and 1, code 8, vmid and 0.5 V: within 0.08 % of
  before at ff and 0.03 % at tt (build/run/rb0_ff, rb0_tt on the committed circuits of 5fbb6f2 against rb4_ff,
  rb4_tt). Power in lock, the loop bench at tt on the circuits of commit 87a7a15 (build/run/loop6_tt, 12 minutes):
  7.20 mW (CI of 542b4d7: 7.80).

## selcnt: the select handover timed from the start latch, sel_n = !sel_p in steady windows (static phase error at ff, attempt 7)
- Failed: at ff the settled error wandered by about 12 ps with a pattern of about ten cycles, so lock came at 340 ns,
  after the window of static phase error (from 180 ns), and the figures were withheld (read anyway 29.90 / 18.31 ps,
  -34.74 dBc; clean-clone CI run of commit 542b4d7, bench loop). In benches/selcnt_ring.sp at ff (the ring at 8.8 uA a
  tail unit, 885 MHz) the first cut's sel_n fell 94 ps before sel_p rose and rose 57 ps after sel_p fell; in
  benches/selcnt_window.sp at ss sel_n opened 134 ps after sel_p, 126.9 ps before fb against T/8 = 156 ps (design runs
  build/run/s0/ring_ff, win_ss_8, on the circuits of commit 5fbb6f2).
- Cause: sel_n was timed by its own receiver (an), whose edges move against ap's by tens of ps with the corner, so at
  the window ends the mux's tail sat on the 3 um fallback alone (attempt 5 above); sel_n = !sel_p everywhere broke the
  free-running start (same entry).
- Fix: sel_n = S2.!sel_p + !S2.an.start_q (selcnt_seln, from the sel_p gate's output): the first cut's an-timed sel_n
  until S2 is set, !sel_p once it is; S2 changes only while the window is shut, where both terms give sel_n = 1. The
  sel_p gate's Li and start_q devices twice as wide, so that its output is as quick with the new gate on it. Window
  bench (ideal ring, N = 8, 800 MHz) at tt / ss / ff: least sel edge distance from fb 215.8 / 126.9 / 281.6 -> 229.8 /
  145.6 / 287.9 ps (T/8 = 156: ss still under it, dr2-seln-ss), sel_n 63 / 90 / 44 ps after sel_p as the window opens
  (both selects on) and 27 / 29 / 24 ps after it as it closes, sel_p's start release 17 to 19 ps later
  (build/run/s0/win_*, s6/win_*). Real ring at ff: sel_n 51.3 ps after sel_p at the opening, 0.2 ps before it at the
  close, least distance 154.7 -> 170.9 ps (s0/ring_ff, s6/ring_ff). The free-running start, the ring bench's own runs
  at bands 0 and 1, code 8, vmid and 0.5 V: 328.49 / 234.15 / 454.12 / 322.20 MHz at ff (before 328.50 / 233.99 /
  453.87 / 322.09), 314.18 / 249.96 / 432.03 / 342.70 at tt (before 314.17 / 249.94 / 431.94 / 342.69), S2 set
  (build/run/rb0_*, rb6_*). Loop bench at ff on the circuits of commit d284ab8 (`python3 benches/run.py loop --corner
  ff --dir build/run/loop_ff`, 18 minutes): lock at 150 ns (before 340), static phase error 26.43 / 17.28 ps (rising /
  falling, against 25), spur -34.88 / -36.76 dBc, step_match 14.2 % (g 0.345 against the model's 0.296), count 799.996
  MHz, power 7.56 mW; the settled error sits at -50 +-1 ps with single-cycle excursions of 6 to 11 ps (edges 25, 37,
  53), no longer a ten-cycle pattern. The same bench on the circuits of commit 87a7a15 (sel_n's start devices lighter
  on an; build/run/loop6_ff, 15 minutes): lock at 60 ns, static phase error 27.52 / 17.26 ps, spur -34.50 / -36.22
  dBc, step_match 11.0 % (g 0.322 against 0.286), count 799.994 MHz, power 7.56 mW, the error over edges 18 to 39
  within -53.9 to -46.0 ps; the PFD's verdict at lock (mean up minus dn width) -18.3 ps (-16.0 in loop_ff). At tt on
  the same circuits (build/run/loop6_tt): lock at 70 ns, static phase error 19.80 / 16.00 ps (CI of 542b4d7: 20.34 /
  15.24), spur -37.40 / -38.38 dBc, step_match 10.4 % (g 0.272 against 0.244), count 799.994 MHz. At ss
  (build/run/loop6_ss, 11 minutes): lock at 110 ns, static phase error 26.54 / 24.96 ps (CI: 28.88 / 21.96), spur
  -34.19 / -34.35 dBc (CI -33.51), step_match 5.2 % (g 0.134 against 0.141), count 799.995 MHz, power 6.94 mW; the
  error over edges 18 to 39 within 1.0 ps.
- Met on the way: with the new gate's start devices on an as large as the first cut's, selcnt_speed at ss with fb at
  1.5 GHz (above the ring's top) took S2 one window late (first divout 34.96 against 34.29 ns: the latch clock's runt
  from an lower, 1.21 against 1.33 V); 3/4 and 2/3 of those widths give 34.29 ns again (build/run/s4, s6/speed_ss).
  Tried and not kept: the same gate with 3.36 um timed devices and the sel_p gate as it was (sel_p's close 58 ps later
  at ss, least distance 116.9 ps: build/run/s2); sel_n's gate driving the select itself from sel_p (sel_n 128 ps
  behind sel_p at ss, least distance 41.9 ps: build/run/s3).
- Open: the static phase error at ss (26.54 ps) and at ff, 1.4 and 2.5 ps over the row in the two runs (attempt 5's
  sel_n = !sel_p read 24.93 ps): a small change of an's load moved it by 1.1 ps; the PFD's verdict of -16 to -18 ps at
  lock (the pump's and PFD's own offset, which the loop settles against) may be the larger part (not run apart); the
  window's distance at ss under T/8 (145.6 against 156 ps).
# The loop under mismatch: the match bench, the pump and the PFD (CR-1)

## Match bench: the detector's offset under mismatch is the PFD's, and it dwarfs the pump's (CR-1)
- Failed (no row gates it yet): the match bench (benches/match_bench.py, 20 seeds of the kit's mismatch, tt, on the
  circuits of commit 5fbb6f2; design run build/run/C/old_tt, 25 minutes with one ngspice run at a time) read Icp
  sigma 16.7 % (138 to 236 uA), up/dn mismatch up to 5.55 % over vmid +-0.1 V (as the review's 16.9 % and 5.8 %), and
  a path offset (the injected edge against the ring's own at dcell1's output where the PFD reads zero) with a sigma
  of 20.7 ps (-26.5 to +44.8 ps, nominal +1.2 ps): the worst seed's static phase error 60.9 ps (nominal 17.6 ps plus
  its offsets), against the pump's t_ov x mismatch of at most 18 ps.
- Cause: most of the offset is the PFD's own, not the ring's against its replica: at a zero verdict the inputs' time
  difference (repd - ph) follows the offset within about +-6 ps. The receivers' first-cut cross-coupled pair, as
  strong as the input nfet, fought the inputs (40 receivers on one ideal edge: delay sigma 5.9 ps, tt, build/design/
  rcv/old_tt); with the receivers' mismatch switched off (mult = 1e6 on their devices) seed 20 read -0.6 ps against
  -26.5 and seed 2 32.8 against 44.8 (build/design/krcv_tt). The rest sits in the kit flops (dfrtp_1, 0.36 to 0.42 um
  devices: seed 2 read 41.7 ps with every pfd_inv's mismatch off, build/design/kinv_tt).
- Fix (attempt 1 of the PFD): receivers with a minimum cross-coupled pair and 1.5 times wider input inverters (delay
  sigma 2.2 ps, 80 ps against 131; build/design/rcv/R6_tt). The flops stay the kit's; a flop of sized devices, or the
  logic's static-offset calibration (the review's next step), is what is left. Figures after: see the last entry.

## The pump's current and match under mismatch (CR-1): three attempts
- Failed: Icp sigma 16.7 %, mismatch up to 5.55 % at tt (benches/match_cp.sp alone, seeds 1 to 20, build/design/old).
- Attempt 1 (build/design/a1): the reference's K from 2 to 4 (XMGn2 8 units, XRG l = 6.8 for the same current), its
  pfet mirror at L = 2 (four times the area), the source, replica and XMPdio at W/L kept and L = 1, the sink units at
  L = 2: sigma 7.96 %, mismatch mean 0.92 %, worst 2.87 % at tt; Icp 201.6 / 229.2 / 182.4 uA at tt / ss / ff.
  Runs with a group's mismatch off (mult = 1e6): the resistor 5.7 % of sigma (a1kres: 5.55 % without it), the core
  5.8 % (a1kref), the pump's own devices the mismatch (a1kpump: worst 0.78 %).
- Attempt 2 (a2): the resistor a 2.85 um wide strip (102 um2), the core's units doubled at twice the current:
  sigma 4.18 %, mismatch unchanged (2.87 % worst).
- Attempt 3 (a3, a4): source, replica and XMPdio at L = 1.5 (13.5 um2 a unit), the amplifiers' nfet reference at
  half its current (5 uA saved), XRG l = 35.8 for 194 uA at tt: sigma 4.08 % (178 to 202 uA), mismatch mean 0.76 %,
  worst 2.51 % at tt; sigma 3.48 %, worst 2.96 % at ss; Icp 194.4 / 220.0 / 176.8 uA, idle supply 293.9 / 326.5 /
  273.0 uA at tt / ss / ff (ss over the 0.3 mA budget, as before), compliance at 1.3 V, ss, -12.4 % (-15.3 before),
  wake to 1 % in 162 / 179 ns at tt / ss (cp_wake; 152 / 177 before). Committed in f459a01, and then failed:
  the pump's own transient bench (benches/cp_transient.sp, tt, build/design/cptnew) read pump_offset_ps -58.1 (the
  first cut -0.25, cptold) and the charge of a 100 ps pulse as 320.5 uA up, 390.2 uA down (307.2 / 313.8 before):
  the L = 2 sink's larger nsnk node gives its charge to each dn pulse. The match bench reads DC currents only and did
  not see it.
- Fix (a5, commit 0c9f4a4): the sink and its replica back to the first cut's units (W = 2, L = 1): pump_offset_ps
  +1.26 / -2.76 / +1.32 at tt / ss / ff (-0.25 / -2.76 / -0.07 before), 324.4 / 316.8 uA at tt (cpta5); sigma 4.02 %
  at tt and 3.49 % at ss, worst mismatch 4.07 % (mean 1.43 %) and 4.79 % (mean 1.27 %) (build/design/a5); Icp, supply,
  compliance as a4.
- Left: a worst mismatch of 4 to 5 %, from the sink against its fifth-size replica (a4's L = 2 units took it to
  2.5 to 3 % but cost the charge offset); the sink's area with its node charge kept (a cascode, or the switch
  drivers timed again) is the next attempt, not made.

## PFD: t_ov cut from 0.31 to 0.205 ns at tt (CR-1)
- Failed: t_ov 0.31 / 0.42 / 0.23 ns at tt / ss / ff; every percent of the pump's mismatch costs t_ov of static phase
  error.
- Fix: the reset path (NAND, two delay inverters, NAND with arm, inverter) is one AOI21 gate, rstb = !(upq & dnq |
  armb); the flops' own reset-to-output delay keeps the later output rising to the rail (no dead zone). With the
  receivers above: t_ov 0.205 / 0.296 / 0.149 ns, corrections at +-20 ps 26.3 / -25.9 (tt), 26.4 / -24.1 (ss),
  26.9 / -26.1 ps (ff), pd_wide 0 at +-30 ps and 1 at +-100 ps at every corner, every flop at its reset state at the
  operating point, idd 107.4 / 104.2 / 112.5 uA (124.5 / 118.2 / 130.1 before) (benches/pfd_overlap.sp through
  pfd_bench's checks, design runs build/design/pa2_tt, pa2_ss, pa2_ff: no failure). 0.15 ns is reached at ff only:
  the kit flop's reset-to-Q is most of what is left.

## Match bench on the pump and PFD sized for match: the aim missed on the PFD's offset (CR-1)
- Run: the match bench on commit f459a01 (design runs build/run/C/new_tt, new_ss, new_ff; one ngspice run at a
  time; 22.7 / about 24 / 37.8 minutes), against the first cut's circuits (build/run/C/old_tt, old_ss: the same bench
  on the tree of commit 1ba5539; old_tt's bandwidths recomputed through the shared builder, build/design/
  rebw_old_tt.out). On the final pump (0c9f4a4, the sink back to its first units) the pump's part was run again
  (20 seeds, nominal set-up afresh) with the detector runs of new_tt and new_ss re-read (their deck holds vctrl at
  vmid, the pump's output off): build/run/C/fin_tt, fin_ss (build/design/rebw2.py, not committed). The bench itself
  was not run end to end on 0c9f4a4.
- tt: Icp sigma 16.7 -> 4.08 %, worst mismatch 5.55 -> 2.51 %, path offset sigma 20.7 -> 12.5 ps, t_ov 0.327 ->
  0.193 ns, nominal static phase error (the detector run's clkout at its settled verdict) 17.6 -> 17.0 ps, worst seed
  60.9 -> 43.8 ps (aim 25: missed), bandwidth 2.98 to 5.66 -> 5.08 to 6.68 MHz (nominal 4.66 -> 6.17; the PFD's gain
  through the detector bench 1.14 -> 1.44). Final pump (fin_tt): Icp sigma 4.02 %, worst mismatch 4.07 %, worst
  seed 43.5 ps, bandwidth 4.98 to 6.54 MHz (nominal 6.04).
- ss: Icp sigma 14.3 -> 3.48 %, worst mismatch 5.91 -> 2.96 %, path offset sigma 29.6 -> 18.8 ps, t_ov 0.442 ->
  0.279 ns, nominal static phase error 30.0 -> 28.7 ps, worst seed 92.4 -> 62.3 ps (aim 25: missed, the nominal
  already over it), bandwidth 1.63 to 3.30 -> 2.47 to 3.23 MHz (nominal 2.62 -> 2.90): every seed inside 2 to 10.
  Final pump (fin_ss): Icp sigma 3.49 %, worst mismatch 4.79 %, worst seed 60.4 ps, bandwidth 2.59 to 3.37 MHz
  (nominal 3.03).
- ff (new_ff only, a4's pump): Icp sigma 4.76 %, worst mismatch 2.88 %, path offset +23.6 ps nominal (first cut
  +20.7, build/run/C/old_ff_nom) with a sigma of 15.8 ps, t_ov 0.139 ns (0.252), nominal static phase error 46.2 ps,
  worst seed 75.8 ps, bandwidth 6.36 to 9.87 MHz (nominal 7.37): under the 10 MHz ceiling by 1.3 %.
- Cause of the miss: the PFD's offset under mismatch (the kit flops' 0.36-0.42 um devices and what is left of the
  receivers') at 12.5 ps sigma, where the pump's part (t_ov x mismatch over G) is now at most 3.6 ps at tt (seed 1;
  16.4 ps before). Next: a PFD flop of sized devices in place of dfrtp_1 (with pd_wide and the reset states checked
  again), or the logic's static-offset calibration that the review names as the step after.

# Integration of the issue's parts (clean-clone CI run of commit bc94001)

## The model's bandwidth at ff over 10 MHz and the ff loop not settled, with the PFD sized for match
- Failed: in the clean-clone CI run of commit bc94001 (the loop bench's new layout, the shared builder, selcnt's
  handover, the replica load, the DAC and the pump and PFD sized for match, all merged) the model's bandwidth at ff
  read 10.70 MHz at N = 7 (row: 2 to 10), and the loop bench at ff failed (lock_fast: the error at the end -32.0 ps
  against the settled window's -46.2 +- 10 ps): its settled window ran 24.0 ps peak to peak (widest deviation 14.1 ps),
  where the runs on the first cut's PFD read about 2 ps with selcnt's handover (docs/failures.md, the select handover,
  attempt 7). tt and ss passed (static phase error 16.0 / 25.2 ps).
- Cause: the PFD sized for match (its receivers and the AOI reset) raised the detector's gain G, the charge per unit
  of error over the pump's current, from 1.07 to 1.51 at ff (1.17 to 1.42 at tt): the loop gain g rose with it (0.45
  on transistors at ff, 0.37 before); at ff the settled error then wanders again.
- Fix: the pump's reference resistor XRG from l = 35.8 to 37.8, 10 % less pump current at every corner: the model's
  bandwidth 9.62 MHz at ff (N = 7) and 2.15 at ss (N = 8), the ratio of ff to ss (4.5) leaving about 7 % to each end;
  the loop at ff settles (lock 90 ns, widest deviation in the window 9.87 ps, static phase error 20.05 ps, spur
  -37.5 dBc) but step_match reads 21.6 % there (g 0.487 on transistors against the model's 0.382; the decay fit
  reads 0.426 against 0.402, 5.7 %): the settled error's pattern carries the regression fit at ff again (design runs
  build/run/L/model_ss, model_ff, loop_ff on the working tree after commit ba76f41). Left: the ff wander with the
  new PFD's gain; the spread of g over corners (0.126 at ss against 0.49 at ff) that leaves the bandwidth only about
  7 % from each end.

## Layout: injmux

### Generator tap rings drawn on one shared edge
- Failed: two devices placed so that their tap rings coincide (one shared ring edge a row) gave Magic DRC errors
  (mcon.2 spacing, "this layer can't abut or partially overlap between subcells") in a trial of the first row.
- Cause: each ring is the generator's subcell, with its own licon and mcon; coinciding rings overlap contacts of
  two subcells.
- Fix: rings 0.4 um apart (1.0 um beside the gate switches, where the gaps carry the gate met3 lines), joined by a
  met1 rail painted in the top cell along the rings' bottom met1.

### Ring side metal beside the bottom metal
- Failed: signoff drc on the first full draw: 44 mcon.2 (KLayout ct.2) and one met1.1 error, all at ring corners of
  the devices whose source is tied to the ring's side.
- Cause: the generator's side contacts (viagl / viagr) together with its bottom ones (viagb) put mcons too close at
  the corners.
- Fix: bottom contacts only; an outer source column reaches the ring by a met1 L in the top cell (across to the ring
  side, down over its li to the bottom met1). Inner source columns drop to the bottom met1 through met2.

### Met2 notch at a via2 landing
- Failed: met2.2 (two places) on the t2 link from row 1 to row 3.
- Cause: the via2 landing sat 0.135 um from a drain's via1 on the same track.
- Fix: the link on a column that both rows' tracks have (XMS2's first column), where the pads merge.

### The p2 slice in two halves
- Failed: netgen LVS: 29 pfets in the layout against 25, three unmatched nodes (sp2, sn2 halves).
- Cause: the p2 slice (m = 4 switch units and 4 load units a side) is drawn as two generators of two fingers each,
  and each half had its own slice node; the schematic has one node, so the halves were not parallel devices.
- Fix: a met2 link between rows 7 and 8 joins the two halves' slice nodes: 54 devices and 15 ports match.

### Stale .mag beside the script's output
- Failed: gds write stopped with "Failure to read entire subtree of the cell" on the second build.
- Cause: the first build had saved injmux.mag, which pointed at generator cells never written to disk; `load injmux`
  read it back.
- Fix: the script deletes an old injmux.mag before `load` and saves no .mag (the GDS is the build's product).

### The fb half's bottom gate nets loaded by the selpb track
- Failed: mux skew 1.91 / 1.71 / 2.14 ps at tt / ss / ff on the extracted layout (met, but against 0.49 ps for the
  schematic of injmux between the same extracted dcells at tt), the ref path always the faster, most at band 0.
- Cause: the selpb track (XISP to XMSF2's gate) ran under the fb half's bottom gate track gfn only: gfn 6.31 fF
  against grn 6.15 fF (0.62 fF of it to selpb), the only ref/fb difference of the extracted gate and source nets
  above 0.07 fF.
- Fix: the track's mirror image under the ref half, tied to VSS: grn 6.295 / gfn 6.305 fF, csr 12.426 / csf
  12.432 fF; mux skew 0.67 / 0.73 / 0.78 ps at tt / ss / ff (mux bench on the extracted cells; run folders under
  build/run/M2: mux_tt, mux_ss, mux_ff before, mux_tt_b, mux_ss_b, mux_ff_b after).
# Injmux: gate switches

## The fb path one switch slower: the switches and the select inverter sized
- Failed (the task's start, commit f7174ca, switches nfet 1 um and pfet 2 um, select inverter 1 / 2 um): the mux
  bench's fb path (dcell and mux) at band 7 code 119 read 237.8 / 267.0 / 207.7 ps at tt / ss / ff against 183.5 ps at
  tt with the ref switches alone; ring bench at ss fmax 998.5 MHz, band_overlap 13.0 MHz, loop_range 4.08 %, fmin
  277.3 MHz (mux bench and ring bench on the schematic, build/M1/base_mux_*, base_ring_ss).
- Cause: at the pair's crossing (about 1.15 V, the switch's source high) a standard nfet sits at its body-raised
  threshold and the pfet at |Vgs| 0.65 V: the switch is at its weakest where the edge is timed. Widening it cuts its
  resistance and adds junction and channel load on fb (dcell3's output, which carries the mux's and the replica
  mux's switches) and on the pair's gate: the fb path moved only 233.7 to 249 ps over nfet 0.42 to 3 um and pfet
  2 to 8 um at tt (least at nfet 1, pfet 4 um), and a wider nfet made it slower (sweep of the mux bench's band 7
  copies, build/M1/sw, sweep1_tt, sweep2_tt, sweep3_ss).
- Tried 1 (commit 64dea5a): pfet 4 um. The mux bench's fb path 233.7 / 262.0 / 203.7 ps, mux_skew 0.49 / 0.58 /
  0.56 ps at tt / ss / ff (build/M1/new_mux_*), but the ring's band overlap at ss fell to 6.6 MHz against the row's
  10 (band 0 code 119 378.8 MHz, band 1 code 8 372.2 MHz; fmax 1000.8 MHz: ring bench at ss with the inverter at
  3 / 6 um, build/M1/new2_ring_ss): the extra load slows band 0, whose own load is the lightest, more than band 1.
- Fix (commits a3b9c85, eec6a28 and the inverter's last size): nfet_01v8_lvt 1 um and pfet 2 um, both nf = 2 with
  fb (ref) on the shared strip; the lvt conducts at the crossing. Ring probes at ss (band 0 code 119, band 1 code 8,
  band 7 code 119, vmid; build/M1/rp): 1000.7 MHz and an overlap of 13.4 MHz with standard nfets, 1014.1 MHz and
  13.8 MHz with lvt; the pfet at 2.5 / 3 um 1018.0 / 1018.6 MHz for 12.2 / 10.8 MHz. Ring bench at ss: fmax
  1015.5 MHz, fmin 278.6 MHz, band_overlap 14.6 MHz, loop_range 4.16 % (build/M1/fin2_ring_ss, inverter 1.5 / 3 um,
  which does not move the ring's frequencies). The select inverter sets the skew (the passing switch's gate on selpg
  is kicked by the edge; the other sits on sel_p): 0.63 / 0.37 / 0.38 ps at ss at 1 / 2 / 3 um nfet (sweep5_ss).
  At 1015.5 MHz the ring at ss is 1.5 % over the 1000 MHz under which the ring's bands were to be looked at again: an
  extracted ring at 0.45 to 0.8 of its schematic would read about 457 to 812 MHz at ss (estimate) against 800.

## Ring bench: vi's false operating point comes and goes with the mux's select inverter (LR-7)
- Failed: with the switches above and the select inverter at 2 / 4 um, the ring bench at ss withheld every row:
  at band 2 code 119, band 3 codes 8 and 119 (vctrl at vmid) the operating point had vi's sb at 93.85 V and sa at
  -1.02 V (build/M1/fin_ring_ss; with 4 um pfets the same at band 0 code 8 and band 1 codes 8 and 119,
  build/M1/new_ring_ss). With the inverter at 1.5 / 3 um the bench at ss passed (fin2_ring_ss) and at tt failed:
  at band 6 code 119 with vctrl at 1.3 V the operating point had sb at -1.16 V, the ring did not start, and the
  run ended before its pause (a failed simulation: build/M1/fin2_ring_tt).
- Cause: vi's second DC solution (the xhigh_po degeneration strips between sa and sb, as in the notes on vi and bias
  above); ngspice's gmin stepping lands on it or not with changes anywhere in the netlist, here the size of a select
  inverter whose input is static in these runs. An `op` of the bench's circuit at each band, code and vctrl in
  one ngspice, in band order (build/M1/opprobe.py, about a minute a corner at ss and tt), found the same points as
  the bench in both of its failed runs at ss and in its failed run at tt. The junction clamps do not bound it: sb sat at 93.85 V with XMclb in place,
  and in a probe copy with an off nfet clamp on sa and on sb as well sa stayed at -1.02 V (build/M1/op/ss_FINAL_nclamp).
- Fix: none in vi (not this task's file). The inverter at 3 / 6 um (the skew as at 2 um), where the operating points
  of all 48 runs at tt and at ss are true (build/M1/op/tt_G_g3, ss_H_g3); ff not probed (its operating points take
  minutes each). Ring bench with it at tt: fmin 280.1 MHz, fmax 1173.9, band_overlap 34.5 MHz, loop_range 8.34 %
  (build/M1/fin3_ring_tt); at ss 278.6 MHz, 1015.7 MHz, 14.5 MHz, 4.17 % (build/M1/fin3_ring_ss); mux bench mux_skew 0.41 / 0.38 / 0.48 ps at tt / ss / ff, fb path at band 7 code 119
  232.4 / 261.5 / 203.2 ps (build/M1/fin3_mux_*). Any later change of the netlist (the drawn, extracted cells)
  may land on it again: the false solution itself stays open under LR-7.

## Loop bench at tt: the static phase error at 120 ps since the fb gate switches (commit f7174ca)
- Failed: loop bench at tt (signoff sim loop, tt) on commit f7174ca: static phase error 119.6 ps (rising; falling
  64.1), ref spur -23.6 dBc, step_match 44.3 %; it locks (50.1 ns) and counts 800.001 MHz; the detector's path
  offset pfd_offset_ps -53.8 (build/M1/base_loop_tt). With the switches and inverter sized here: 120.1 ps (falling
  69.9), -23.5 dBc, step_match 48.6 %, lock 50.1 ns, 799.999 MHz, power 7.58 mW, pfd_offset_ps -54.8
  (build/M1/fin3_loop_tt). The ref switches alone had 18.8 / 15.6 ps at tt (the mux's earlier design run); the
  clean-clone CI run of commit 3ff5497 read 16.08 ps and -39.5 dBc.
- Cause: not run apart. By reading: the injected edge and the replica's edge no longer match (the offset is
  -54 ps at both sizes), and the ring's own fb pair now sits with its gates held low through each window and is
  switched back onto fb after it, which the replica, held on fb, never does; the sizes here moved the figures by
  under 1 ps.
- Fix: none here (the switches' architecture, not their sizes): for the lead, with the mux_skew row.
## Layout: injmux

### Generator tap rings drawn on one shared edge
- Failed: two devices placed so that their tap rings coincide (one shared ring edge a row) gave Magic DRC errors
  (mcon.2 spacing, "this layer can't abut or partially overlap between subcells") in a trial of the first row.
- Cause: each ring is the generator's subcell, with its own licon and mcon; coinciding rings overlap contacts of
  two subcells.
- Fix: rings 0.4 um apart (1.0 um beside the gate switches, where the gaps carry the gate met3 lines), joined by a
  met1 rail painted in the top cell along the rings' bottom met1.

### Ring side metal beside the bottom metal
- Failed: signoff drc on the first full draw: 44 mcon.2 (KLayout ct.2) and one met1.1 error, all at ring corners of
  the devices whose source is tied to the ring's side.
- Cause: the generator's side contacts (viagl / viagr) together with its bottom ones (viagb) put mcons too close at
  the corners.
- Fix: bottom contacts only; an outer source column reaches the ring by a met1 L in the top cell (across to the ring
  side, down over its li to the bottom met1). Inner source columns drop to the bottom met1 through met2.

### Met2 notch at a via2 landing
- Failed: met2.2 (two places) on the t2 link from row 1 to row 3.
- Cause: the via2 landing sat 0.135 um from a drain's via1 on the same track.
- Fix: the link on a column that both rows' tracks have (XMS2's first column), where the pads merge.

### The p2 slice in two halves
- Failed: netgen LVS: 29 pfets in the layout against 25, three unmatched nodes (sp2, sn2 halves).
- Cause: the p2 slice (m = 4 switch units and 4 load units a side) is drawn as two generators of two fingers each,
  and each half had its own slice node; the schematic has one node, so the halves were not parallel devices.
- Fix: a met2 link between rows 7 and 8 joins the two halves' slice nodes: 54 devices and 15 ports match.

### Stale .mag beside the script's output
- Failed: gds write stopped with "Failure to read entire subtree of the cell" on the second build.
- Cause: the first build had saved injmux.mag, which pointed at generator cells never written to disk; `load injmux`
  read it back.
- Fix: the script deletes an old injmux.mag before `load` and saves no .mag (the GDS is the build's product).
# Layout: dcell

## DRC: met2 spacing between the met3 drops' vias and the stripes' vias (first drawn cut)
- Failed: the first sign-off DRC of the drawn dcell (`signoff run signoff/ringcells.toml --only drc,lvs,pex`, on the
  first cut of layout/dcell.tcl) read 4 KLayout m2.2 and 12 Magic met2.2 errors (met2 spacing under 0.14 um) at
  (-0.45, 14.3) and (1.55, 12.9); LVS matched and the extraction passed in that run.
- Cause: the met2 landing of a via2 (0.37 um wide, 0.045 um beyond the cut's enclosure in x) sat 0.135 um from the
  met2 landing of the next stripe's via1 where the cs drop (x = -0.70) and the t1 drop (x = 1.30) met the tail
  switches' tracks.
- Fix: the cs drop's jog moved to x = -0.72 and the t1 drop to x = 1.25; the next run read no violation in either
  deck, and LVS still matched (32 devices, 11 ports).

## make: a second build of dcell.gds failed on the first cut's script
- Failed: `make -B build/layout/dcell.gds` after an earlier build wrote an empty GDS ("Failure to read entire subtree
  of the cell", "I/O error in writing file dcell.gds"); the first build in an empty build/layout had passed.
- Cause: the script saved dcell.mag (the top cell alone, not the generator cells it names), and the next run's
  `load dcell` read that file back, naming generator cells that were never written.
- Fix: the script deletes its own dcell.mag before `load dcell` and no longer saves it (the GDS is what the build
  needs); two builds in a row then wrote the same GDS, and the extracted netlist equalled the one the stage runs of
  commit 2b71ff1 simulated.

# Ring range on the drawn cells

## Band 7 flat at ss on the extracted ring: the tail legs out of saturation
- Failed: on the drawn injmux and dcell (extracted, capacitance only) the ring bench at ss read fmax 761.2 MHz
  (range_high at least 800), band_overlap 8.80 MHz (at least 10: band 0 code 119 298.1 against band 1 code 8 289.3)
  and loop_range 3.72 % (at least 4: band 7 code 119, 761.2 at vmid, 789.5 at 1.3 V); band 7 moved only 609 -> 761
  MHz for 1.80 times the current (lead's run of `signoff sim signoff/mdll.toml ring --corner ss`).
- Cause: the ring alone on the extracted cells at ss, band 7, an ideal I_vc into a 32-unit tail diode (design runs
  build/diag/base): 658 / 781 / 880 / 916 / 942 MHz at 6 / 8 / 11.5 / 14.4 / 18 uA a tail unit, and the tail node cs
  of dcell 2 swings 0.12 to 0.26 V at 11.5 uA (0.24 to 0.46 V at 6 uA), under the tail unit's saturation voltage:
  the output low level falls with the current (0.50 V at 6 uA, 0.34 V at 11.5 uA), the pair's on device is in
  triode, so cs sits just under the low level and the tail legs leave saturation; the ring then draws 2.27 mA at
  11.5 uA against 2.48 mA of tail (92 %) and 2.52 against 3.11 mA at 14.4 uA (81 %). Widening the load unit (1.2,
  1.5 um), the pair (12 um) or the tail unit (W = 2, the interface's unit changed) raised cs by at most 0.03 V and
  added their own capacitance: 863 / 841 / 835 / 911 MHz at 11.5 uA against 880 (design runs build/diag/v_wl_1.2,
  v_wl_1.5, v_wp_12, v_wt_2).
- Fix: a stronger latch and B0 = 3. The latch at W = 8 (was 4) in both cells: 945 / 988 MHz at 11.5 / 14.4 uA
  against 880 / 916 (build/diag/v_wx_8); W = 12 held band 0 (233 -> 238 MHz from 11.5 to 14.4 uA, v_wx_12). B0 = 3
  (band k has 3 + k units: 4/3 from band 0 to band 1 where 3/2 left the least overlap). Ring bench at ss on the
  extracted netlists with these devices widened and added, their own wiring not extracted (estimate; design run
  build/diag/bench_wx8b3_ss, `signoff sim` of a scratch copy of the configuration whose injmux and dcell take those
  netlists): fmin 276.6, fmax 848.6 MHz, band_overlap 38.2 MHz, loop_range 4.16 % (band 7 code 119: 848.6 at vmid,
  883.9 at 1.3 V, 798.2 at 0.5 V); at tt 284.6 / 978.0 MHz, 63.3 MHz, 8.14 % and at ff 304.8 / 1133.1 MHz, 82.1
  MHz, 14.16 % (same estimate, design runs build/diag/bench_wx8b3_tt, bench_wx8b3_ff). The tails still leave saturation at the top (cs 0.13 to 0.29 V at 11.5 uA, band
  7, ring alone, build/diag/v_wx_8_b0_3): the latch makes the edges faster, it does not give the tail its headroom,
  so the top of band 7 stays flat (975 -> 1017 MHz from 11.5 to 14.4 uA there) and loop_range at ss is met by 0.16
  points only. The layouts have to follow (layout/injmux.tcl, layout/dcell.tcl).

## A false operating point of vi in the ring bench's vmid runs (latch at W = 8, B0 = 2)
- Failed: the ring bench at ss on the extracted netlists with the latch alone at W = 8 (design run of
  `signoff sim` on a scratch configuration; its output is build/diag/run_wx8_ss.log, and the per-run figures
  here were read from its command.log before the next run reused the folder):
  every vmid run (A) started from vi's sa = -1.02 V and sb = 93.85 V, so op_ok = 0 and every row was withheld; its
  0.5 V and 1.3 V runs were true (band 7 code 119: 766.3 and 852.8 MHz).
- Cause: not run apart. The same second DC solution of vi that LR-7 names (the xhigh_po degeneration strips across
  95 V); its pfet junction clamps did not hold sb (their internal body node sat at 3.1 V), nor did two nfet
  channel clamps added in a scratch copy (sb 93.74 V: design run build/diag/op1, op2.sp). Which netlist lands there
  depends on the path of ngspice's gmin stepping: the same operating point (the deck's own sources, one run each)
  with the latch at W = 6, 10 or W = 8 with B0 = 3 landed on the true point (sa 0.749, sb 0.733 V).
- Fix: none yet; the design kept (B0 = 3, latch W = 8) lands on the true point at ss in the ring bench (op_ok = 1,
  build/diag/bench_wx8b3_ss). vi's second solution is still there for another netlist to find.
# Layout: dcell, compacted

## DRC: met1 area of the loads' gate contacts once their drains reach them on li
- Failed: with the diode loads' drain stripes joined to their gate contacts by li (the met1 stripe extension left
  off), `signoff run signoff/ringcells.toml --only drc,lvs,pex` read 18 KLayout m1.6 and 54 Magic met1.6 errors
  (met1 area under 0.083 um2) at the load row's gate contacts (y = 24.4); LVS matched.
- Cause: the generator's met1 over a gate contact is 0.29 x 0.23 um (0.067 um2); the met1 stripe that had joined it
  was gone.
- Fix: the script grows each lone contact's met1 to 0.29 x 0.29 um (and, one step later, a met1 out bar through the
  contacts joins them); the next run read no violation.

## DRC: met2 notch on the pb2 line between two vias
- Failed: after the p rows were cut into groups that share stripes, the same run read 4 KLayout m2.2 and 8 Magic
  met2.2 errors (met2 spacing under 0.14 um) at (+-4.715, 29.47); LVS matched.
- Cause: the inverter's drain via and the pb2 riser's via sit 0.44 um apart on the 0.2 um pb2 line; their 0.26 um
  met2 landings left a 0.12 um notch above and below the line.
- Fix: the pb2 line drawn 0.26 um wide, as wide as the landings; no violation in the next run.

## DRC: the input pair's merged gate contacts (mcon spacing, met1 area)
- Failed: with the pair as W = 2 cell pairs and gate contacts below, the run read 4 KLayout ct.2 / 8 Magic mcon.2
  (mcon spacing under 0.19 um) at the A devices' contacts (+-1.985 to +-2.425, 19.825) and 4 KLayout m1.6 at the B
  contacts (+-0.515, +-0.955); LVS matched.
- Cause: an mcon of the script's own placed between the two generator contacts of an A device (0.22 um from each);
  the B contacts' met1 (0.067 um2 each) joined by nothing but their li strip.
- Fix: the A device's contacts joined by a met1 box over both in place of the extra mcon; the B contacts' met1 grown
  to 0.29 x 0.29 um. The same cause at the latch's outer gate contact (after the latch became two W = 2 cells) had
  the same fix. No violation afterwards.

## Attempt: latch cross wires as mirror images on the same layers (reverted)
- Tried: each cross wire tapped on its latch drain stripe low in the switch row (yS+0.7 and yS+1.2), a met2 run across
  the centre gap, a met1 riser beside x = 0 under the pb lines and a met1 run onto the other gate contact: the same
  layers and, drain contact to gate, the same path (the taps 0.5 um apart in height, li making up the difference). LVS
  matched and DRC failed only on met1 width where the risers met the runs at the pads (4 KLayout m1.1, 2 Magic met1.1
  at (+-0.3, 30.4)); the extraction (`signoff extract signoff/ringcells.toml dcell`) read out_p 7.31 fF and out_n 7.85
  fF against 6.87 / 7.30 fF with the cross wires as they were (one met2, one met1, taps near the gate contacts).
- Cause: two wires that cross each other cannot be mirror images on one layer at x = 0; with the pb lines and the
  VDD track crossing the centre gap, the symmetric route needs 3.1 to 3.6 um risers where the asymmetric one needs
  none.
- Fix: none taken; the asymmetric pair (met2 for out_n to XMPX1's gate, met1 for out_p to XMPX2's gate) was kept for
  its 0.44 / 0.55 fF less, and both moved down with the latch when it became two W = 2 cells.

## The fb gate switches cut the ring's fb pair from fb in every window: static phase error 120 ps at tt
- Failed: with the fb pair's gate switches the ref ones' mirror image (on while sel_p is low, the gates held low
  while it is high; commit f7174ca) the loop bench at tt read static phase error 119.6 ps (helper design run
  build/M1/base_loop_tt of the switch sizing), 120.1 ps at the switch sizes of commit 908f4c8.
- Cause: the ring's own fb pair is switched off through every select window and back onto fb after it, so the first
  fb edge after the window goes through a pair whose gates are still charging from 0 V: a disturbance of the ring's
  own cycle that no replica can follow and the loop can't null (the output periods differ).
- Fix: the fb switches always on (nfet gate at VDD, pfet gate at VSS) and their pull-downs always off, so the fb
  pair's gates follow fb in every cycle, as the replica's do, and either path still has one switch's delay. Loop
  bench on the schematic with the drawn ring's sizes (latch W = 8, B0 = 3): static phase error 30.3 ps at tt (rising;
  falling 12.5) and 30.8 ps at ss (falling 14.0), spur -33.6 / -33.0 dBc, step_match 20.4 / 21.2 %, lock 70 / 110
  ns (design runs in the integration tree, build/signoff/mdll.sim.loop/spec/loop/tt and ss, `--schematic`). The
  mux bench then reads 9.0 ps at band 0 (ref faster) and 3.7 ps at band 7 at tt on the schematic against the
  mux_skew row's 3: while ref passes, the idle fb pair's gates still follow fb, and its floating source node pumps
  charge into the output with the edge; the idle ref pair, gates held low (LR-1), does not. Attempts on mux_skew:
  the ref switches alone (89.4 / 44.5 ps), the switched mirror image (0.37 to 0.78 ps, but the loop's 120 ps), the
  fb switches always on (9.0 ps).

## The loop bench at ss on the same estimate: vctrl ran to its floor, and the PFD deck's band 3 can't reach 800 MHz
- Failed: `signoff sim` of the loop bench at ss on the scratch configuration (latch W = 8, B0 = 3, the estimate
  netlists above; 17.7 minutes, design run build/diag/loop_wx8b3_ss): the calibration picked band 7, the start code
  67 read 789.4 MHz at vmid (781.9 at 0.805 V: about 0.19 /V), and in the closed loop vctrl fell steadily from 0.854 V
  (0.763 V at 260 ns, 0.38 V from 420 ns on) while the ring kept running; the analysis (run.analyse_loop on that
  loop.dat, a scratch call) found no fb edge within half a period of reference edge 27. The bench itself stopped at
  benches/loop_pfd.sp, which trims an ideal tail current at band 3 to 800 MHz: at ss band 3 ran 578 MHz at 8.8 uA,
  the trimmed 15.9 uA gave no 11th fb crossing in 21 ns (meas tb out of interval), so no row was printed.
- Cause: not run apart. On the drawn cells as they were (latch W = 4, B0 = 2; same scratch configuration with the
  extracted netlists unchanged, 6.1 minutes, design run build/diag/loop_base_ss) the loop bench at ss stopped at
  the calibration: no band reaches 800 MHz within codes 8..119 (band 7's counts 268 to 322, 800 MHz is 341), so the
  closed loop at ss was never run on the drawn ring before this change; band 3 can reach 800 MHz at ss on neither
  (band 3 code 119: 565.3 MHz before, 651.5 MHz after, ring bench at ss).
- Fix: none yet (benches/loop_pfd.sp and the loop are not this part's files): the PFD deck wants a band that reaches
  800 MHz at every corner, and the closed loop at ss wants running apart from the PFD's verdict on the new edges.
# Layout: dcell at the new sizes

## LVS: the compacted cell against the latch at W = 8 and B0 = 3
- Failed: with the schematic at the new sizes (latch XMPX1/XMPX2 W = 8, B0 loads m = 3, XMSB m = 3, XMTB m = 18),
  `signoff extract signoff/ringcells.toml dcell` on the compacted layout read XMPX1 and XMPX2 W = 4 in the layout
  against 8, XMPL1 and XMPL2 1.8 against 2.7, XMSB 6 against 9 and XMTB 12 against 18.
- Cause: the layout still drew the old sizes.
- Fix: layout/dcell.tcl redrawn on the compacted floorplan: the latch four W = 2 cells a side on the B0 loads' stripes
  and one stripe more (VDD out VDD out VDD), three B0 load cells a side, the slices and band-bit inverters 0.88 um
  further out (p and n sides still mirror images); ten tail switch columns (p2 p2 p1 en en p0 en p1 p2 p2, mirror
  images but for the middle pair); three tail rows of 20 units of the one unit cell (ten drains a row, a third of
  every leg in each, the middle row with its middle pair swapped), the left substrate tie and the vc run 0.8 um
  further left. The first build matched (32 devices, 11 ports) and read no violation in either DRC deck (`signoff
  run signoff/ringcells.toml --only drc,lvs,pex -v`).

## Wiring: out_p, out_n and cs above the compacted cell's after the redraw
- Failed: the first redraw's extraction read out_p 7.24, out_n 7.73 and cs 9.27 fF against 5.85 / 6.34 / 8.79 fF on
  the compacted cell (each net's sum of the extracted netlist's capacitances from `signoff extract`; the compacted
  cell's figures from its own layout against its own schematic in a scratch configuration of this work).
- Cause: on out, the latch's two more cells a side (out stripes between VDD stripes, two more gate contacts) and each
  B0 load stripe joined to the latch stripe over it by a met1 stripe with an mcon at each end, four a side now, the
  out ones beside the VDD ones: out_p to VDD 2.91 -> 3.91 fF. On cs, the third B0 switch: one more column whose cs
  stripe sits 0.44 um from its own tb stripe and 0.56 um from its neighbour's leg stripe (cs to tb 0.93 -> 1.35 fF).
- Fix: the B0 load stripes joined to the latch's on li across the 0.6 um gap between the rows (no met1 on the out
  stripes there): out_p 6.86, out_n 7.34 fF. The tail switch columns alternate (each the mirror image of its
  neighbour, so neighbours face cs to cs and leg to leg): cs 8.05 fF, under the compacted cell's 8.79. DRC clean
  and LVS matched after each step. What is left on out is the latch's own: the same layout with the latch at two
  W = 2 cells a side, extracted against a scratch schematic at W = 4, read 5.99 / 6.48 fF, so the latch at W = 8
  costs 0.87 fF on each output and the rest of the redraw 0.14 fF.
- The stage bench on this extraction (`signoff sim signoff/ringcells.toml stage --corner X`, run folders
  build/d3/stage_ss_v3, stage_tt_v3, stage_ff_v3 of this work): stage.delay_ps 92.43 / 79.67 / 72.01 at ss / tt /
  ff against at most 150 (92.43 / 79.67 / 72.01 before the tail switch columns alternated too, build/d3/stage_*).
  minutes each). Any later change of the netlist (the drawn, extracted cells) may land on it again: the false
  solution itself stays open under LR-7.

## Layout: injmux, redrawn

### The gate switches drawn at twice their width
- Failed: the first redraw at the final switch sizes: LVS (signoff extract) read XTGNp nfet_01v8_lvt W = 2 in the
  layout against W = 1 in the schematic, and XTGPp pfet_01v8 W = 4 against 2 (all eight gate switches alike).
- Cause: the generator's w is one finger's width; the schematic's w = 1 with nf = 2 is the whole device (its
  ad = 0.145 is one 0.5 um strip), so generator w = 1 with nf = 2 drew 2 um.
- Fix: fingers of 0.5 um (nfet, lvt generator) and 1 um (pfet), nf = 2, with ref / fb on the shared middle strip and
  the pair's gate net on the two outer strips; the select inverter's 6 um pfet as 2 x 3 um fingers, so the pfet row
  stays 3 um tall: DRC clean, LVS match (54 devices, 15 ports; commit 1272711).

### The ring's nets loaded by metal stripes over every source and drain
- Failed (against the ring's speed at ss, not a row): at the final sizes (commit 1272711) the extracted cell had
  out_p / out_n 19.11 / 19.56 fF, ct 21.89, csf / csr 12.43 / 12.42, grp / grn 6.34 / 7.01 (sum of each net's
  capacitances in the extracted netlist, build/run/M3/s1_mux_tt/netlists/injmux.spice).
- Cause: every generated device carried a met1 stripe and a column of mcons on each source and drain: on the pairs
  (4 um), the select switches (6 um) and the tail leg switches (3 um) stripes 0.44 to 0.48 um apart coupled ct to
  csf and csr (4.67 fF each) and csf / csr to out_p and out_n (1.80 fF each); the loads', latch's and gate
  switches' stripes added the same on out_p / out_n and the gate nets, where the switch input's met2 ran 0.48 um
  beside the gate net's two met2 lines from the nfet to the pfet (ref_n to grn 1.75 fF).
- Fix: li stripes alone (the generator's viasrc 0 viadrn 0) with one mcon where a wire lands, on the pairs, select
  and tail leg switches and latch (commit eab9e22), on the loads and slice switches (commit 3c963d3), on the gate
  switches and pull-downs, the switch input raised to met3 beside the gate net's met2 (commit 3665af4). Extracted:
  out_p / out_n 14.84 / 15.27 fF, ct 12.23, csf / csr 6.90, grp / grn 5.16 / 5.85 (gfp / gfn 5.18 / 5.88). The mux
  bench's path delays (dcell and mux, band 0 code 8 / band 7 code 119, ref rising) fell 923.6 / 298.2 ps to
  903.3 / 293.0 ps at tt and 945.9 / 340.6 to 922.2 / 334.6 ps at ss (build/run/M3/s1_mux_tt, s1_mux_ss before;
  s3_mux_tt, s3_mux_ss after the loads' step).
- The mux bench after the gate switches' step (commit 3665af4): mux.skew_ps 0.96 / 0.87 / 1.07 ps at tt / ss / ff
  (build/run/M3/s4_mux_tt, s4_mux_ss, s4_mux_ff), against 1.23 / 1.08 ps at tt / ss at the first redraw
  (s1_mux_tt, s1_mux_ss) and 1.22 / 1.08 / 1.34 after the loads' step (s3_mux_*); the ref path stays the faster,
  most at band 0. Open: that step cut every net it touched (grp 6.21 -> 5.16 fF, ref_n 2.08 -> 1.71, the devices'
  junctions unchanged), yet the path delays rose by about 7 ps at band 0 and 2 ps at band 7 against s3 (tt 903.3 ->
  910.3 and 293.0 -> 295.1 ps); the bench's vctrl comes from the bias, dac and vi chain, whose operating point
  moves with the netlist (LR-7), and was not probed (an `op` of the bench did not finish in 100 s).
  neighbour, so neighbours face cs to cs and leg to leg): cs 8.05 fF, under the compacted cell's 8.79. At that step
  the same layout with the latch at two W = 2 cells a side, extracted against a scratch schematic at W = 4, read
  5.99 / 6.48 fF: the latch at W = 8 cost 0.87 fF on each output, the rest of the redraw 0.14 fF. Then the latch's
  four gates a side on one poly strip with one contact (the inner cell's; the other cells drawn without one): out_p
  6.60, out_n 7.10 fF; and one contact a load group (the group's gates on its poly strip, its drains on its li
  strip, the out bar ending at the p2 group's inner contact): out_p 6.46, out_n 6.96 fF, cs 8.05 fF. DRC clean and
  LVS matched after each step. Not met: out_p and out_n stay 0.61 / 0.62 fF over the compacted cell's, most of it
  out to VDD (out_p 2.91 -> 3.39, out_n 2.81 -> 3.30 fF); by the W = 4 comparison above, the latch's own two more
  cells a side (out stripes between VDD stripes), not run apart further.

## DRC and LVS: load cells drawn without a gate contact, their gates left off the group's poly strip
- Failed: with one contact a load group, `signoff run signoff/ringcells.toml --only drc,lvs,pex -v` read 18 KLayout
  poly.2 and 24 Magic poly.2 errors (poly spacing under 0.21 um) along the load row's gate ends (y = 24.56 to 24.73)
  and LVS failed (31 pfets against 19, the contactless loads' gates on nets of their own).
- Cause: a cell without a gate contact ends its gate 0.13 um below the diffusion, and the group's poly strip (drawn
  for contacts) starts 0.155 um below it: a 0.025 um gap between each gate and the strip.
- Fix: a poly bar from 0.08 to 0.2 um below the diffusion over each group joins the gate ends to the strip (the
  latch's strip above was drawn from 0.08 um already); the next run read no violation and LVS matched.

## The stage bench on the redrawn cell
- On the final extraction (out_p 6.46, out_n 6.96, cs 8.05 fF; `signoff sim signoff/ringcells.toml stage --corner
  X`, run folders build/d3/stage_ss_v5, stage_tt_v5, stage_ff_v5 of this work): stage.delay_ps 91.55 / 78.93 /
  71.36 at ss / tt / ff against at most 150. Earlier steps of this work: 92.43 / 79.67 / 72.01 before the gate
  contacts were merged (build/d3/stage_*_v3, and the same figures before the switch columns alternated,
  build/d3/stage_*), 91.81 / 79.15 / 71.55 with the latch's merged alone (build/d3/stage_*_v4).

# Layout: injmux at the final schematic

## The diode loads' third finger placed over the latch
- Failed: the first draw at the final sizes (latch W = 8, B0 loads 3 units, XMSB 3 units, XMTB 18 units, fb gate
  switches tied on) had DRC errors in row 8 at x = +-2.03 um (KLayout difftap.3, licon.2, li.3; Magic li.3,
  licon.2, diff/tap.3); LVS already matched (54 devices, 15 ports).
- Cause: the loads' generator went to 3 fingers, but the script's placement of the first load beside the latch
  still computed the centre distance for 2 fingers, so the load's tap ring overlapped the latch's.
- Fix: the centre distance from the 3-finger width (one line): `signoff run signoff/ringcells.toml --only
  drc,lvs,pex -v`: injmux DRC no violation, LVS 54 devices and 15 ports match, pex 348.8 fF of wiring; area
  3108.3 um2 (commit 4b3d5b5; dcell's items failed there for want of its layout, which was not built at that run).
- Extracted wiring (sum of each net's capacitances in build/signoff/ringcells/netlists/injmux.spice): out_p /
  out_n 15.95 / 16.67 fF (14.84 / 15.27 before, the redrawn cell's note), ct 12.73 (12.23), csf / csr 6.89 / 6.90
  (6.90), grp / grn 5.16 / 5.85, gfp / gfn 5.11 / 6.05, tb 6.09. The rise on out_p / out_n comes with the larger
  devices: the latch's 8 um drain stripes and its cross wire 4 um longer, the loads' second drain column, the
  out tracks 0.5 um longer on each side (not separated by net part: an estimate from the drawing).
- The mux bench on these extracted netlists (the tree's dcell as layout/dcell.tcl drew it, not yet at the final
  schematic): mux.skew_ps 8.48 ps at tt, ref faster (band 0 rising / falling -8.48 / -7.11 ps, band 7 -3.98 /
  -4.16 ps; `signoff sim signoff/ringcells.toml mux --corner tt -j 1 --out build/M4/mux_tt`, 6 min). The
  schematic read 9.0 / 3.7 ps at band 0 / 7 with the fb switches always on: the idle fb pair's gates follow fb
  while ref passes (known; the mux_skew row stays missed at 3 ps).
- The same bench at ss and ff (same netlists): mux.skew_ps 9.21 ps at ss (band 0 rising / falling -9.21 / -8.04,
  band 7 -4.99 / -5.37 ps; build/M4/mux_ss, 5 min) and 7.71 ps at ff (band 0 -7.71 / -6.06, band 7 -3.26 / -3.26
  ps; build/M4/mux_ff, 6 min); ref the faster path at every corner and band.

# The loop on the drawn ring (injmux and dcell extracted, the drawn sizes)

## The loop bench at ss stops at its step check; the model's bandwidth at ss 0.91 MHz
- Failed: the loop bench at ss on the drawn ring (`signoff sim signoff/mdll.toml loop --corner ss`, integration tree,
  18 minutes beside the model bench) exits 1: "step: error -18.3 ps at the reference step, not at least 100 ps of the
  other sign", so no loop row is printed at ss. Before the step the loop had locked (band 6 code 52, start 126.9 ps
  slow, lock 100 ns, settled deviation 2.1 ps, vctrl 0.911 V). The model bench at ss in the same tree reads the
  bandwidth 0.91 MHz for N = 8 (band 6 code 65, ring gain 0.20 /V; 2.21 / 2.15 MHz for N = 6 / 7) and relock 1070
  ns (the loop's share 520 ns).
- Cause: not run apart. The reference step moved the mux-input error by only 18 ps of its 110 ps in the step's own
  cycle, which a loop of 0.9 MHz bandwidth can't do: the edge the bench reads at the step is not the one it expects
  on the drawn ring at ss (the settled error there is -73.8 ps, fb early, against -30 ps before the drawing). The low
  bandwidth at N = 8 is where the drawn ring's gain and the detector's slope are least.
- Fix: none yet; listed (signoff/pending: lock, count, ref_spur, bandwidth, relock). The loop's redesign on the drawn
  ring's gain is the next step: the pump's current and vi's gain against the spread of g over corners
  (ff-wander-pfd), and the step check read on the drawn ring's edges.

# The match bench on the drawn ring

## The match bench at ss: "ref: 0 edges within 500 ps of 6.200 ns" (a false operating point at seed 9)
- Failed: the clean-clone CI run of commit 8d616b3, bench match at ss, exits 1 after 19.3 minutes: "FAIL:
  MeasureError: ref: 0 edges within 500 ps of 6.200 ns".
- Cause: not the bench's timing. Twenty of the 21 detector sessions at ss have their first ref crossing at 6.58 to
  6.61 ns, inside the expected window (6.2 +- 0.5 ns); seed 9's has none at all: both its operating points (the free
  run's and the injected run's) sit on a false DC solution of refbuf's load resistor XRL1 (xhigh_po; its internal
  nodes at +17.6 / -27.3 V, ref_p at -6.38 V, the tail node at -0.87 V; CI's det_s9.log), so ref_p - ref_n never
  crosses. The same kit resistor model's second solution as LR-7 and vi's (signoff/pending: range_low). An operating
  point alone on the same deck with `.option gminsteps=0` (source stepping) finds ref_p 0.374 V, ref_n 1.710 V, vmid
  0.850 V (helper run build/mm/op9, 31 s).
- Fix (bench): each detector session's two operating points are read from its log and every node checked within
  -0.3 V .. vdd + 0.3 V; a false one runs the seed once more with source stepping, checked the same way, and fails
  the bench if still false (a missing edge still fails too). Helper run on CI's ss cells (SIGNOFF_NETLIST set to CI's
  cells.spice), seed 9, band 6 code 64: the first session flagged (xcore.xrefbuf.xrl1.x0.t2 at -27.32 V), the source
  stepping session true, and its rows read: f_free 796.4 MHz, path offset -32.4 ps, t_ov 268.7 ps, G 1.385
  (build/mm/det1_ss_9, 3.2 minutes for both sessions). The circuit's own fix (refbuf's load, as vi's) is not the
  match bench's: refbuf's owner.

## The match bench's time (21.1 minutes at tt in the same CI run)
- Cause: the setup ran on one worker in series (band sessions 3, 4 then 5 and 6 at ss, gain, the detector bench: about
  7 minutes at tt) while the 21 detector sessions (about 2 minutes each) waited for its band; then the sessions at
  three at once.
- Fix: one band session over bands 4, 5, 6 (where 800 MHz lies on the drawn ring at tt and ss); the gain and detector
  bench chain and the 21 sessions share the workers at once; each session's closing reference edge 4 ring periods
  after the last read one (was a whole N T period), and its free run sized for a seed 0.8 of nominal (was 0.7).
  Estimate, not run whole: about 42 to 47 processor-minutes at tt, so about 15 to 17 minutes on three processes,
  about 22 on two; the aim of 12 minutes is not reached without fewer or shorter sessions.

# The loop at ss on the drawn ring

## Why the reference step is not seen at ss: the select window opens too late for a slow start
- Read (the clean-clone CI run of commit 8d616b3, loop bench at ss, its loop.dat, the mux-input error per reference
  edge): the error after the slow start does not fall, it grows: 163.6, 234.5, 289.9, 332.3, 360.9, 376.0, 378.3 ps at
  edges 1 to 7, then falls to 105.8 ps at edge 13, the last comparison before the step. The settled error is -73.8
  ps, so the loop was still 180 ps from lock when the step came (lock_slow: not settled). The step itself is seen:
  the error moves 198 ps in the step's cycle (105.8 to -92.2 ps); the check reads -18.3 ps only because it counts
  from the settled error and the loop had not yet got there. So neither a lost step nor a misread edge: the slow
  start is not acquired within its 13 cycles at ss. At tt and ff the same start locks in 80 / 30 ns.
- Run apart (design run build/s16/ss_base of this task: the loop deck cut to 10 reference cycles, band 6 code 52 at
  ss, CI's extracted cells and header, sel, mx, ph and repd written out; 2.7 minutes; build/s16/short.py, an.py):
  the select window opens 60 ps after the reference edge at edge 1, only 103 ps before fb (fb 163.6 ps after ref),
  and closes 433 ps after fb; at edges 2 to 9 it opens 101 to 104 ps before fb. The mux's output then crosses 315
  ps after the window opens, so the injected edge is timed by the window, not by the reference: the PFD (ph against
  repd) reads a constant -52 to -55 ps over edges 1 to 9 while the error at the mux grows from 164 to 378 ps, and
  the pump's up - dn width is a constant 67 to 72 ps. The loop corrects at a fixed slew, whatever the error: at ss,
  with the ring's gain 0.22 /V, that slew is slower than the 127 ps a cycle of the slow start. The same cut deck at
  tt (build/s16/tt_base, band 5 code 52, 6 cycles, 1.9 minutes): the window opens 137 to 143 ps before fb and
  closes 333 to 342 ps after; ph - repd -114 to -118 ps at edges 1 and 2 (the early reference lost there too), but
  the larger gain carries the loop through. The window rule (architecture: the window rule) asks for +-T/4 = 313 ps
  about fb; on the drawn ring it is shifted about 210 ps late at ss, 170 ps at tt (these runs).
- The model bench's bandwidth at ss for N = 8 has the same cause, read from its detector figures (CI of 8d616b3,
  model at ss): at the free errors +45 / -45 ps the detector reads +110.1 / -62.7 ps at the mux (det8_e_a_ps,
  det8_e_b_ps; -47.5 / -117.7 at tt), i.e. its +45 ps point lies about 184 ps late of the settled error, outside the
  late window's 100 ps, so i_eff is 62.6 uA at N = 8 against 295.7 / 184.3 uA at N = 6 / 7 (pfd gain 0.43 in the loop
  bench at ss against 1.59 at tt). The ring's gain (0.20 /V against 0.41 at tt) is the smaller part of the loss.
- Attempt 1 (selcnt_ipl's fb half, which leads the window by T/8, made stronger so the window opens earlier):
  fb half at 2x (n 2.4 / p 4.8 um, header and footer 2x those) and at 3.5x (n 4.2 / p 8.4 um) on the same cut deck at
  ss (build/s16/ss_A, ss_C, 8 cycles, 2.3 / 2.2 minutes, CI's cells with selcnt_ipl replaced): the ring runs slower
  (the fb wire's extra gate load), the first error is 357 / 649 ps, and after the first window (or two) no select
  window comes again (sel_p stays low, pd_en never opens, up and dn never fire). Reverted.
- Attempt 2 (milder: fb half n 1.6 / p 3.2 um, 1.33x; build/s16/ss_B, 5 cycles, 1.1 minutes): the window opens 119
  / 118 ps before fb at edges 1 and 2 (103 / 104 before), the first errors 228 and 349 ps, then no window from edge
  3 on. Attempt 3 (the mx half's pfet 2.0 -> 4.0 um, raising its threshold so that a falling mx wire crosses it
  sooner; build/s16/ss_D, 5 cycles, 1.1 minutes; the replica's copy of that load in mdll_core left as it was): the
  window opens 120 ps before fb at edges 1 and 2 and closes 457 ps after; the first errors 221 and 345 ps; no window
  from edge 3 on. Reverted. Reading of attempts 1 to 3 (not run apart): each gained under 20 ps of window and slowed
  the ring by its load, so the start's error grew faster; every run lost its windows once the error passed about 450
  ps (the base run, whose error peaked at 378 ps, kept them). So the size of the receivers is not the lever, and the
  loss of the window at a large error is a second open point (a slow start up to the preset's 2 % must not reach it).
- Not fixed in this task (out of time): the window must open earlier on the drawn ring at every corner, by about
  150 to 200 ps, without closing before the late reference of the step (settled error -74 ps, step +110 ps: the
  window must stay open to about 200 ps after fb). Next: the receivers' threshold (a falling mx wire crosses a
  higher threshold sooner) or an earlier phase for the window's opening edge, checked on selcnt_ring and the cut
  loop deck at tt, ss and ff; then the loop bench at ss and the model bench at ss and ff (ff's bandwidth 9.73 MHz
  must stay under 10 when G rises).

# The tuning chain's false operating points

## The ring bench at tt: vi's sb at 93.85 V (band 1 code 119, vctrl at 0.5 V), every row withheld
- Failed: the clean-clone CI run of commit 8d616b3, bench ring at tt: op_ok = 0, "band 1 code 119 run B: 2 nodes more
  than 0.3 V outside the rails (worst xcore.xvi.sb at 93.85 V)"; that run read 767 MHz at 0.5 V against 603 at vmid.
- Cause: a root of the kit's xhigh_po resistor model, not a state of the circuit. The operating point of that run has
  vi's Rdeg strips at -3.78 V and 96.52 V on their body ends (sa -1.11 V, sb 93.85 V): the model's body resistance
  is R (1.1228 - 0.1228 sqrt(1 + (1.304 V Efac)^2)), Efac about 0.075 for l = 6.5, which passes zero near 93 V and
  is negative at 100 V, so a large current runs from VSS through sa's junctions, the strips and sb's clamp junction
  into VDD. ngspice's direct Newton solve lands on it from its initial guess: in a fresh ngspice, after `reset` and
  after another run alike (scratch probe build/V/probe.py on the CI run's circuit, build/V/p1 to p5, 0.5 s a solve);
  the chain's state at every other point of that run is the true one (band 5 code 8 B and band 4 code 8 B, and the
  ff points, have one chain state across the bands to the printed digit). With ngspice's gmin stepping from the
  start (option noopiter) the same point lands on sa 0.446 V, sb 0.732 V, vc 0.818 V (build/V/p3); source stepping
  (gminsteps=0 with noopiter) too (build/V/p4, 12 s). A power-up transient at that point (VDD ramped from 0 in 1 us,
  codes and en following VDD, vctrl forced to 0.5 V through 1 ohm, start_n low; build/V/powerup12_tt.sp, 2.4 min)
  never takes sb above 1.18 V and reaches sa 0.447 V, sb 0.733 V, vc 0.814 V at 12 us, still creeping towards the
  gmin-stepped state on the pfet line's filter: the circuit comes up alone in its true state.
- Fix: in the bench (benches/ring_bench.py): a run whose operating point fails LR-7's rule is made once more with
  option noopiter and checked again (a point still false withholds, as before); and over the runs the tuning chain's
  nodes (bias, vi, dac, vc) must agree within 1 mV across the bands at each code and phase (the chain sees no band)
  and vc must rise with vctrl and with the code, so that a chain off its state inside the rails fails too. The
  circuit is unchanged: its clamp junctions (LR-7) bound sb only through the junction model's finite current.
- Not this: the other odd points of that CI run (tt bands 5 to 7 code 8 at 0.5 V, about 6 % under vmid against 20 %
  elsewhere; ff band 6 code 8 at vmid 865 MHz between band 5's 682 and band 7's 922) have the chain's true state (the
  same vc as every band at that code and vctrl): what differs is the ring itself at those bands and currents (not run
  apart: the next step is its waveform at those points, e.g. a second mode of oscillation).

# The faults' own tests on the drawn cells

## The model fault's clean copy failed (bandwidth 12.06 MHz at N = 8)
- Failed: the clean-clone CI run of commit 8d616b3, faults stage: model_cp_mirror_quarter's own test (benches/
  model_bench.py bandwidth) failed on the clean copy, N = 8 at 12.06 MHz (band 3 code 53), so the fault could not be
  judged (ERROR), while sign-off's model bench at tt gave 4.45 to 5.70 MHz (band 5 code 59 for N = 8).
- Cause: outside `signoff run` benches/spice.py read every leaf's schematic from analog/, so the faults' own tests
  simulated the undrawn injmux and dcell: a faster ring, another band and a higher gain.
- Fix: `make extracted` writes the drawn cells' netlists (`signoff extract`, build/extracted), benches/spice.py reads
  them outside sign-off and refuses a missing or stale one (SNOOZELOCK_SCHEMATIC=1 takes the schematics), and both
  faults' commands run `make -s extracted` first. Clean: 4.45 to 5.70 MHz at tt, the sign-off figures (design run
  in the main tree, build/run/bw_ext_tt, 9.4 minutes); patched: N = 7 1.61 MHz, N = 8 1.91 MHz, "bandwidth outside
  2 to 10 MHz" (design run on a patched clone, 11.3 minutes).

## The ring fault on dcell's schematic no longer reached the bench
- Failed (found before a run): ring_band_bit patched dcell's schematic; with the extracted dcell simulated, the band-
  order test would have run the unpatched drawn cell (or, with the staleness check, stopped on a stale extraction).
- A first fix, the same slip in both views (schematic and layout/dcell.tcl's four p2 switch columns on the p1 gate
  line), was refused by LVS: the script's gate risers do not reach the p1 line from those columns (design run on a
  patched clone; not pursued).
- Fix: the slip moved to the ring level (analog/ring.spice: the three delay cells' p2 port on band bit p1), which
  the drawn cells' LVS can't see: band 4 code 8 at 361.00 MHz under band 3's 672.77, "band order broken" (95 s,
  patched clone); the clean tree passed (144 s).

## The loop bench's processor time: a coarser step or a looser reltol moves the closed loop's figures
- Failed: two ways of cutting the closed loop's time, each run on the loop deck of the bench's ff run (band 4 code
  55, design runs build/run/L/exp/v1, v2, against build/run/L/before_ff): a step of tper/40 (31.25 ps) in place of
  tper/50 moved the first error from 94.6 to 131.2 ps, lock_fast from 40.1 to 190.1 ns and withheld the static phase
  error (the lock after the step came after the window's start), for 8 % fewer time points and more Newton
  iterations; reltol = 2e-3 in place of 1e-3 moved the static phase error from 23.66 to 21.84 ps, the spur from
  -36.64 to -35.38 dBc and step_g from 0.5686 to 0.5892, for 6 % fewer iterations. Both are outside the tolerances
  that the bench's figures keep (static phase error +-1 ps, spur +-0.5 dB, lock +-5 ns, step_match +-1 %-point).
- Cause (not run apart): the first comparison after the start moved most (the ring's first trip from rest), and the
  loop's later figures follow from it; the known trap's 50 steps a cycle and the default tolerances stay. Operating points: at ff each point of a
  free-running session takes 2500 to 2800 Newton iterations (dynamic, then true gmin stepping), 40 to 45 % of the
  point's processor time (design run build/run/L/exp/opcost); a .nodeset of another code's solution did not shorten
  it (the DAC's decoding nodes), and saving only the written vectors in the loop deck gained nothing (loopshort).
- Fix: none on the loop deck (unchanged); the time comes off the sessions beside it: the band pick starts from the
  corner's pair of bands (two sessions in place of three at ff and four at tt), and the start point's session takes the
  start check's own point at vmid and runs the two forced points alone: at ff 1964 s of processor time against
  2204 (-11 %, design runs build/run/L/after_ff, before_ff), every printed figure the same.

## model bench: its processor time could not be cut by 30 % with its figures unchanged
- Failed: the aim of a third less processor time at ff, every printed figure kept. Two runs of `signoff sim ... model
  --corner ff` took 2096 and 2194 processor seconds (build/run/M/base_ff; M/new_ff with three runs at once and the
  PFD's deck on KLU, every figure the same to six digits): the PFD's gain (197 against 137 s side by side, design runs
  build/run/M/probe_pfd_*) is under the machine load's spread (load 7 to 14).
- Cause: each ring point is half operating point (2200 to 3000 Newton iterations of dynamic gmin stepping at ff, which
  starts from zero whatever the session ran before) and half a transient whose length the measure sets; the detector's
  transients (11 000 and 23 000 iterations a session) are set by its windows. Tried on the bench's own decks at ff
  (design runs build/run/M/probe_*): a .nodeset of every node at band 4's operating point cut band 1's operating
  points by 10 % only; itl2 = 200 and itl1 = 400 made them dearer; gminsteps = 10 (true gmin stepping, then source
  stepping) cut them to 1250 iterations but moved band 1 code 16 from 441.4524 to 441.5001 MHz (a count can flip);
  KLU on refbuf's kick run gained nothing (57.5 against 57.1 s); the ISF run's first 12, 16 or 20 kicks alone (read
  from M/base_ff's ISF run) move the ring's flicker term two- to twelvefold.
- Fix: none of these was kept. Left: three runs at once (the detector's three sessions side by side) and the PFD on
  KLU; a cut that large needs fewer operating points or shorter transients, i.e. a change of the bench's definitions.

# The select window timed from fb (the loop at ss on the drawn ring, continued)

## selcnt: the window's receivers on mx and fb opened sel only 103 ps before fb at ss; five attempts
- Failed (the cause found in "Why the reference step is not seen at ss" above): on the cut loop deck of that entry
  (the loop deck cut to 10 reference cycles, no step, N = 8, sel, mx, ph, repd, ap and an written out; build/run/W/
  short.py; the drawn cells extracted, this tree's netlists), steady windows' sel_p opens 100 to 103 ps before fb
  and closes 434 after at ss (band 6 code 52), 136 to 143 and 335 to 393 at tt (band 5 code 52), 163 to 176 and
  230 to 315 at ff (band 4 code 52); sel_n opens only 44 to 48 ps before fb at ss, 102 to 110 at tt, 146 to 158 at
  ff, under T/8 at every corner (design runs build/run/W/ss_base, tt_base, ff_base2, 2.3 / 2.9 / 3.5 minutes).
  The slow start (163.6 ps at ss) is not acquired in 10 cycles at ss (error 340 ps at edge 9).
- Cause, read from the same runs' stage times (stages2.py): the mx wire crosses 370 ps before fb at ss, ap (the
  receiver's output) 50 ps after it, and sel_p 219 ps after ap (288 ps on the close). The slow part is not the
  receiver but the sel path behind it, and the select driver was sized for 35 fF while the drawn injmux's sel_p
  carries 38.8 um of gate and 16 fF of wire (about 60 fF; sel_n 24 um and 1.5 fF). The mx wire leads fb by only
  the mux's delay, less than that path: no receiver on mx can open the window T/4 early.
- Attempt A (a NAND on mx_p and fb_p for ap, a NOR on mx_n and fb_n for an, so the window opens on fb's fall and
  closes on mx's rise; build/run/W/ss_A, tt_A, ff_A): an's pfet stack, against nfets that the ring's low level
  (0.45 to 0.6 V at ss, 0.62 to 0.7 V at ff) leaves half on, rose only to 1.3 V in the 3T/8 between windows; after
  the first window sel_p came every cycle or not at all and the loop did not run. Reverted.
- Attempt B (the NAND on both pairs, an = !ap through an inverter; ss_B, tt_B, ff_B): ap's rise on fb's fall was
  held by the NAND's fb nfet, half on at the ring's low level, until mx fell: sel_p opened only 40 ps earlier
  (143 ps before fb at ss), and the NAND's nfet stack closed it 573 ps after fb, 57 ps from fb's next fall; windows
  were lost after the third at ss. Reverted.
- Attempt D (steady windows timed from fb alone: selcnt_rxp, an inverter on fb_p with a high threshold, pfet 4.0 /
  nfet 0.6, selected by S2, the mx inverter as before during the start; ss_D, tt_D): sel_p opens 236 to 243 / 263
  to 274 ps before fb at ss / tt, but closes 547 to 552 / 438 to 446 after: at ss 47 ps from fb's next fall (the
  weak nfet closed ap 221 ps after fb, and sel_p's driver took 326 ps more).
- Attempt E, kept: the fb nfet 1.0 um and sel_p's driver 2x (n 3.36 / p 6.72, for the drawn select's 60 fF)
  (ss_E, tt_E): sel_p opens 260 / 285 ps before fb at ss / tt (+157 / +148 on the base) and closes 440 / 356 after;
  sel_n opens 149 / 203 before (+103 / +100) and closes 454 / 367 after; the least distance of a steady window's
  sel edge from fb's next fall 189 / 264 ps. The same slow start now locks: the error 260, 238, 170, 69, -53 ps at
  edges 1 to 5, settled at -73 ps at ss (base still 340 ps at edge 9), 199, 95, -81 and settled at -74 ps at tt;
  the PFD reads -224 ps at an error of 260 ps (ph - repd; base: a constant -52 ps). Not met: sel_n at ss opens
  149 ps before fb, 7 ps under T/8 (its gate one stage behind sel_p's driver).
- Attempt F (sel_p's gate 2x on its timed devices, on E; ss_F, tt_F): sel_p opened 280 / 298 ps before fb at ss /
  tt, but at ss a second window came in the cycle after the first: after an injection 258 ps late, fb stayed high
  only 370 ps, the window was shut for 240 ps, and the latch Li did not clear in it. Reverted to E. The same limit
  stands for E at larger errors: a window timed from fb is shut for fb's high phase less the sel path's skew.
- E at ff (ff_E, band 4 code 52, 3.8 minutes): sel_p opens 300 to 341 ps before fb, but the start's error there is
  321 ps (base 223 ps: the ring about 1 % slower with the dummy receiver and the larger fb pfet), more than T/4; the
  injected edge, 321 ps early of the ring's, left mx low for only 250 ps, fb's next rise was a 1.16 V runt, and the
  loop did not acquire in 10 cycles (the base at the same codes locked by edge 8: its late window timed the
  injection, not the reference). At band 4 code 60 (a fast start, -24 ps; base -108 ps: ff_E60, ff_base60, 3.5
  minutes each) E's sel_p opens 315 to 319 ps before fb (base 166 to 168) and closes 266 to 269 after (base 297 to
  305), sel_n opens 254 to 256 before (base 148 to 150); both settle at -75 ps. A slow start past T/4 is outside the
  window rule; the loop bench's start lies within 105 to 165 ps.
- The loop bench at ss on E (`signoff sim signoff/mdll.toml loop --corner ss`, this tree, 16.2 minutes wall, 25.1
  processor-minutes, beside the other helpers' runs): it passes its step check and prints its rows: start band 6
  code 54 (143.9 ps predicted, first error 273.6 ps from the settled error), lock 70.1 ns (lock_slow 60.0 ns),
  static_phase_error 17.6 ps, count 800.001 MHz, ref_spur -39.6 dBc, power 8.44 mW; settled error -60.0 ps, the
  step's error -118.9 ps; step_match missed, 49.9 % (g 0.196 on transistors, step bandwidth 3.47 MHz, against the
  model's 0.098; the decay fit 20.3 %): the model's G at ss, the step_match row's open item.
- The ideal-ring window bench (benches/selcnt_window.sp, the first cut's ring edges: mx 3T/8 and fb T/2 before fb,
  450 / 150 ps 10-90 % edges) on E (design runs build/run/W/win_tt, win_ss, about 1 minute each): at tt sel_p opens
  386.8 ps before fb and closes 398.2 after, the least sel edge distance from fb 167.0 ps (over T/8), sel_n's lag
  93.4 ps, pd_en closes 911.4 ps after fb, selcnt 209.8 uA, division 8. At ss the bench stops on its own measures
  ("tsc ... out of interval"): the first window surrounds fb edge 9, not 8 (first_win_edges 9; sel_p opened 321.5
  ps before it, seln_lag 125.5 ps), so its third window lies past the run's end. Open, not run apart: the start's
  handover from mx to fb at S2 on that bench's disagreeing ideal wires at ss (on the drawn ring the cut deck and the
  loop bench at ss put the first window on edge 8: count 800.001 MHz, the first error 213.6 ps raw).
- The loop bench at tt on E (`signoff sim signoff/mdll.toml loop --corner tt`, this tree, 16.6 minutes wall, 24.8
  processor-minutes): start band 5 code 54 (134.2 ps predicted, first error 199.2 ps from the settled error), lock
  60.1 ns (79.99 in the clean-clone CI run of commit 8d616b3), lock_slow 40.0 ns, static_phase_error 17.9 ps, count
  800.000 MHz, ref_spur -39.0 dBc, power 8.52 mW, settled error -73.4 ps, the step's error -111.0 ps, step_match
  met, 8.3 % (g 0.229 on transistors against the model's 0.248; 32.55 % in that CI run), pfd_gain 1.42.
- Not run on E: the loop bench at ff, the model bench at any corner (the bandwidth at ss), selcnt_ring.sp, the
  standby and ring benches (the fb wires carry 5.0 um of receiver gate, was 3.6, and the n wires a dummy: the
  ring's range rows may move), the mux bench (the mux's own timing is not touched; sel_p's edges are faster).

# Loop range on the drawn ring at ff and ss

## Ring bench at ff: band 6 code 8 read 27 % over band 5 and tuned 1.9 % up (loop_range 1.80 %)
- Failed: the ring bench at ff on the drawn cells read band 6 code 8 at 865.5 MHz at vmid (band 5 682.2, band 7
  921.8), 881.8 at 1.3 V and 527.9 at 0.5 V, and band 7 code 8 921.8 / 938.4 MHz at vmid / 1.3 V: loop_range 1.80 %
  (design run build/run/R/base_ff, `signoff sim signoff/mdll.toml ring --corner ff`, 8.5 minutes wall, 1273 s of
  user time; the same figures as the clean-clone CI run of commit 8d616b3).
- Cause: not the ring. The bench read the start. Before selcnt's S2 is set, sel_p follows the window (ap) and sel_n
  follows an, so each period the mux took the static ref for a while and sat on its 3 um fallback switch for part of
  the rest (sel_p up to 1.91 V and sel_n down to 0 V in every period of the probe): the ring ran at 852 to 864 MHz. At that point an rose only to 1.05 to 1.2 V in each period, so S2's latch
  clock anl was a runt (0.9 to 1.1 V) and S2 was set only at 8.05 ns, against 2.2 to 2.4 ns at the other points.
  After that the same run ran at 735.0 MHz. fb's 2nd to 5th rising crossings, which the bench reads, all came before
  S2 (probe of the bench's point on its circuit, build/run/R/diag/p_ff_b6c8A and b6c8A; the C run at 1.3 V ran at
  880 to 884 MHz from its first period). So the ring tunes +20 % up from 735 MHz there.
- Fix, in two parts. (1) The bench (benches/ring_bench.py) counts fb's crossings only from S2's rise. That is the
  state in which calibration counts and the loop runs, and a run whose S2 never rises reads 0 MHz and withholds its
  rows. At every point where S2 came before fb's first crossing, the count is the same as before. (2) With the
  tail-unit diode at 38 units (the ss note below), that point never set S2 in the bench's own run (42 ns, fresh
  ngspice: build/run/R/diag/one_ff_m38). The bench then read 0 MHz there and withheld band_overlap and loop_range
  (design run build/run/R/fix1_ff). So the start can stick in that mode, and the loop's start and calibration would
  stick with it. Widening S2's pass gate to 2.52 um (3 times) made the runt smaller (anl 0.43 to 0.53 V; probe
  s2t_ff_b6c8A_m38wt). The fix that held: S2's latch is now clocked from ap through two minimum inverters (ap low
  is the same shut window; ap swings fully in that mode), and S2 is set at 1.73 ns at that point (probe
  s2t_ff_b6c8A_m38ap). selcnt's window benches (selcnt_window, selcnt_ring, selcnt_speed) and the loop bench at ss
  and ff were not run after this change. In the merge with the select window's rework (the window timed from fb,
  below) that rework's selcnt was kept: there an is itself a full-swing inverter of ap, so S2's clock (anl, from an)
  already comes from ap and the two extra inverters went; the merged tree's first runs are the clean-clone CI run
  that follows the merge.

## Ring bench at ss: band 7 code 119 on the ring's flat top (loop_range 3.75 %)
- Failed: band 7 code 119 at ss read 916.7 MHz at vmid, 951.0 at 1.3 V (+3.75 %), 866.2 at 0.5 V; band 6 code 119
  +4.12 % up (design run build/run/R/base_ss, 4.1 minutes wall, 642 s of user time; the CI figures).
- Cause: the ring, not the chain. vi and the DAC give I_vc 1.203 times vmid's at 1.3 V at ss at codes 8 and 119
  alike (vi_gain at ss on this tree, build/run/R/diag/vig_ss: 10.71 -> 12.84 uA at code 119). The ring's gain
  d ln f / d ln I_vc at band 7 at ss falls from 0.57 to 0.60 at 5 to 7 uA a unit, to 0.44 at 7 to 8.5 uA, 0.25 at 8.5
  to 10.7 uA and 0.20 at 10.7 to 12.8 uA. These are the bench's own points at codes 8 and 119 and three vctrl values;
  the tails leave saturation at the top, as in the note on band 7 flat at ss. Code 119 sat at 10.7 uA.
- Rejected without a run: a larger vi gain a would raise g at ff, where the bandwidth is already at 9.73 MHz against
  10. A shorter DAC span would shrink band_overlap at ss (46.4 MHz, band 0 code 119 against band 1 code 8): the
  span had to fall from 1.80 to about 1.5, which leaves about 3 MHz (estimate from the bench's ss points).
- Fix: vi's tail-unit diode at 38 units (was 32). Every code then carries 0.842 of the tail current. The ring is the
  same, so a frequency in a band needs the same current a unit: calibration picks a higher code for it and the loop
  gain at a band and frequency does not move. Band 7 code 119 at ss probed at 878.5 MHz at vmid and 925.0 at 1.3 V
  (+5.29 %), and at 849.0 MHz at vmid with 42 units (probes build/run/R/diag/m38_ss_b7c119A, C and m42_ss_b7c119A).
- Result at ff with both changes and the diode at 38 units (design run build/run/R/fix2_ff, 12.9 minutes wall at a
  load of 4 to 14, 1573 s of processor time in the workers): band 6 code 8 637.4 MHz at vmid, 454.9 at 0.5 V, 769.3
  at 1.3 V; band 7 code 8 677.8 / 483.9 / 819.0 MHz; loop_range 16.69 %, fmin 292.8, fmax 1078.9, band_overlap
  93.4 MHz (before: 1.80 %, 336.4, 1214.3, 95.7).
- Result at ss with both changes (design run build/run/R/fix2_ss, 4.0 minutes wall, 662 s of processor time in the
  workers): band 7 code 119 876.9 MHz at vmid, 922.9 at 1.3 V (+5.25 %), 809.8 at 0.5 V; loop_range 5.25 %, fmin
  279.2, fmax 876.9, band_overlap 55.2 MHz (before: 3.75 %, 314.7, 916.7, 46.4). fmax at ss now sits 77 MHz over
  range_high's 800 MHz, down from 117.
- Result at tt with both changes (design run build/run/R/fix2_tt, 10.0 minutes wall at a load of about 9 to 11, 1009 s
  of processor time in the workers): loop_range 11.04 %, fmin 281.4, fmax 981.2, band_overlap 74.9 MHz (5.74 % at tt
  before, worktree V's design run). Two B runs (band 3 and band 7 code 119) first landed on vi's false root (sb at
  93.85 V) and were true on the bench's retry. selcnt's own benches, the loop bench at ss and ff, and the model,
  match, outbuf and standby benches were not run on this change.
- The loop bench at tt on this change (`signoff sim signoff/mdll.toml loop --corner tt`, build/run/R/loop_tt, 20.0
  minutes wall at a load of about 10): preset band 6 code 72, start band 6 code 65 (789.1 MHz); lock 79.99 ns, count
  800 MHz, static_phase_error 17.40 ps, ref_spur -39.65 dBc, power 8.64 mW, step_match 31.85 % (missed, as before:
  32.55 % in the clean-clone CI run of commit 8d616b3).

## The match bench's processor time: no cut of 30 % keeps its figures
- Failed: the aim was at least 30 % less processor time with each seed's path offset within +-0.5 ps, spe_worst_ps
  within +-1 ps and the bandwidths within +-2 %. Every change that cut more than 7 % moved the figures past that, on
  seed 0 at tt (design runs build/run/C/exp, against build/run/C/base/build/run/C/before_tt):
  - one transient per seed (the ring's period read in the first reference cycle, the reference's later edges set
    by `alter @vrefin[pwl]` at a pause, one operating point, no free run and no reset; about 26 of a session's 100
    processor seconds, estimate from the profile below): path offset +1.72 ps (seed 0), +2.82 (11), -1.05 (14);
  - the free run ended at the first pause after fb's sixth crossing (`stop when time > t`, then resume): f_free
    +0.0022 MHz, path offset +0.68 ps, spe read directly -1.76 ps (83.0 processor seconds);
  - 30, 45 or 55 steps a period in the injected run (50 now): path offset +6.33, +1.23, +0.20 ps; G -0.057 at 55;
  - `.option bypass=1`: 24 % less (79.5 against 105.2 seconds), f_free +2.97 MHz, G +0.053, t_ov -1.1 ps;
  - an earlier first edge (te1 2.5 ns, not 6) cut 1 %: the quiet lead-in costs little.
- Cause: the figures are read from 50 steps a ring period, and any change of the time points, even the 3 fs in T
  that a pause makes, moves a seed's path offset by 0.2 to 3 ps: the bench's numerical floor lies above the
  +-0.5 ps it is held to. A session's processor time (seed 0, tt, build/run/C/exp/prof, `rusage`): loading and
  expanding the netlist 10 s, the free run 23 s (its operating point about 7 s), the reset 3 s, the injected run
  about 65 s (its operating point about 7 s).
- Fix (bench): only changes that leave every time point as it was: the session saves only the nodes it reads
  (the same data file, 7 % less: 97.8 against 105.2 processor seconds, build/run/C/exp/v_sav, v_orig), and a false
  first operating point stops its session as soon as ngspice prints it (the rerun with source stepping no longer
  waits behind a whole session). Not fixed: a cut of 30 % needs a wider tolerance on the path offset (the one
  transient per seed above) or fewer figures.

# Injmux: mux_skew, the idle fb pair's equaliser

## The ref path faster by 10.5 ps (drawn, tt, band 0 code 8): attempts on the idle pair and on the ref path
- Failed: mux.skew_ps 10.52 / 11.28 / 9.55 ps at tt / ss / ff on the drawn injmux against 3, ref the faster path
  (band 0 code 8 rising / falling -10.52 / -9.45 ps, band 7 code 119 -4.24 / -4.44 ps at tt: `signoff sim
  signoff/ringcells.toml mux --corner tt`, design run build/run/X/base_ext_tt); 7.29 / 8.89 / 5.53 ps on the schematic
  (band 0 -7.28 ps, band 7 -3.70 ps at tt; build/run/X/base_sch_tt, _ss, _ff).
- Cause (read from the runs below): while ref passes, the idle fb pair's gates follow fb (its switches stay on) and
  its two devices both conduct at the input crossing, between the falling output and the rising one through their
  shared floating source csf: a transient equaliser that speeds the ref path. The fb path's idle pair (the ref pair,
  gates held low, LR-1) has none. The ref gates following ref as the fb ones do (a diagnosis only, LR-1 forbids it)
  gives 0.29 ps, and the fb path itself 7.0 ps faster (build/run/X/v1_tt).
- Attempts, each the mux bench's deck on the schematic at tt with one change (scripts build/run/X/runvar.py, the
  variants build/run/X/var/, one folder a run; band 0 / band 7 skew, rising):
  - csf and csr each split in two (each device its own source node and half of each select switch): -3.56 / -1.74
    ps, but the fb path 4.2 / 1.2 ps slower (source degeneration), the ring slower (v2_tt).
  - csf and csr held to VDD while idle by a pfet 0.42 / 1 (gates selpg / sel_p): +3.76 / -2.83 ps; a fixed current
    against a tail that grows 4 to 5 times from band 0 to 7 over-corrects band 0 and under-corrects band 7 (v3L1_tt).
  - the idle ref pair's gates on fb (not ref) through a second transmission gate while fb passes, the two idle pairs
    alike: the fb node then drives two pairs, the fb path 137 / 24 ps slower (v4_tt, _ss, _ff): the ring much slower.
  - the ref pair at W = 6: -20.3 / -7.1 ps (the ref input's RC falls with its gate; v5w6_tt).
  - a MOS capacitor on each output through an nfet at sel_p: 0.42 um switch, 4 fF: -5.5 / -3.0 ps (v6c1.0_tt); 1 um
    switch, 17 fF: -0.7 / -1.4 ps (v6s1c4_tt), and 1 um lvt: +0.9 / -0.9 ps with the fb path 1.4 / 0.5 ps slower
    (v12lvt_tt); the same at 21 fF on the schematic 2.47 / 2.78 / 2.62 ps at tt / ss / ff (v13s1c5_*). Drawn at the
    left end of row 5 (commit of this work's first draw, not kept): DRC and LVS clean, but the output buses taken
    there added 4.4 / 4.8 fF of wire to out_p / out_n, the fb path 26 / 6 ps slower at band 0 / 7, and band 0
    overshot: +6.56 / +8.14 ps, band 7 -0.72 / -0.87 ps (design run build/run/X/d1_mux_tt).
  - the capacitor through a pfet at selpg instead: 5 to 6 times more at band 0 than at band 7 (v9s1c2_tt, v10_tt,
    v11_tt, vA_tt); the ref gate switches narrower: mostly band 7 (half width +2.9 / +15.5 ps, vB_tt). Together
    (pfet switch 2 um, capacitor 1.3 / 0.5, ref switches 0.9 / 1.8 um) 1.56 / 3.31 / 1.49 ps at tt / ss / ff on the
    schematic (vC_*). Drawn at the ends of the row-8 out tracks (0.55 fF more on each output): +6.30 / +7.62 ps at
    band 0, +0.36 / +0.20 at band 7, fb path +5.4 / +1.4 ps (d2_mux_tt); capacitor 0.5 / 0.5: +4.01 / +5.31 and
    +0.04 / -0.12 ps (d3_mux_tt). The drawn cell's band 0 takes about twice the schematic's shift from the same
    devices (the switch's own junction and channel and the capacitor node's 1.3 fF of wire).
- Fix: the pfet switch at 1 um and its capacitor the minimum pfet (0.42 / 0.15), the ref gate switches at 0.9 / 1.8
  um (the fb ones stay at 1 / 2 um, always on): drawn mux.skew_ps 2.65 ps at tt (band 0 -2.65 / -1.42, band 7 -1.04 /
  -1.21 ps; build/run/X/d4_mux_tt, 4.9 minutes); the fb path 3.4 / 0.9 ps slower at band 0 / 7 than before (the
  switch's drain junction and 0.55 fF more wire on each output). The schematic alone reads 4.18 ps at tt (band 0;
  build/run/X/v14_tt): the sizes are the drawn cell's. At ss 0.66 ps (band 0 -0.66 / +0.61, band 7 -0.36 / -0.64;
  d4_mux_ss, 5.0 minutes); at ff 3.84 ps, still missed (band 0 -3.84 / -2.53, band 7 -1.27 / -1.33; d4_mux_ff, 5.6
  minutes): band 0 wanted about 1.5 ps more at ff with ss's +0.61 ps to spare.
- Fix, final: the capacitor at 0.7 / 0.5 (switch and ref gate switches unchanged). Sized from d2 against d3 (1.3 ->
  0.5 um at L = 0.5 behind the 2 um switch: 2.29 ps at band 0, tt) and from the base-to-d4 shift taking 0.72 / 1.35
  times tt's at ff / ss, which leaves a window of about +1.2 to +1.8 ps at tt. Drawn, DRC, LVS and PEX clean (`signoff
  run signoff/ringcells.toml --only drc,lvs,pex -v`): mux.skew_ps 1.24 / 2.54 / 2.66 ps at tt / ss / ff (band 0 -1.24
  / -0.01, +1.26 / +2.54, -2.66 / -1.35 ps; band 7 -0.85 / -1.02, -0.14 / -0.42, -1.09 / -1.15 ps; design runs
  build/run/X/e1_mux_tt, e1_mux_ss, e1_mux_ff, 4.0 / 4.2 / 4.9 minutes). Band 0 moved +1.40 / +1.92 / +1.18 ps at tt
  / ss / ff; the fb path's delays are unchanged (dfb0r 685.58 against 685.59 ps at tt): the capacitor is behind a
  switch that is off while fb passes. Margins 0.46 ps at ss (band 0 falling) and 0.34 ps at ff (band 0 rising).
- The ring at ss (`signoff sim signoff/mdll.toml ring --corner ss`, drawn injmux and dcell): fmax 913.49 MHz, fmin
  313.81, overlap 46.15 MHz, loop_range 3.741 % (build/run/X/d4_ring_ss, 4.9 minutes); the same tree with the injmux
  of commit 08cf5a9: 916.69 / 314.75 / 46.38 MHz, 3.745 % (build/run/X/base_ring_ss, 3.8 minutes). The window load
  costs the ring 0.35 % at its top; loop_range was missed before and stays missed.
- The ring at ss with the 0.7 / 0.5 capacitor: fmax 913.48 MHz, fmin 313.82, overlap 46.13 MHz, loop_range 3.744 %
  (build/run/X/e1_ring_ss, 4.1 minutes): as d4's; the capacitor is behind the switch, off while fb passes.

## Merge: vi's tail-unit diode at 38 units moved mux_skew off at ss (reverted to 32)
- Failed: with the loop-range work's vc diode at 38 units (every code 16 % less tail current) merged with the
  mux_skew work's window load (sized on the drawn cell at 32 units), the drawn cells' mux bench read mux.skew_ps
  3.73 / 8.03 / 0.96 ps at tt / ss / ff against 3 (design runs build/run/lead/mux_tt, mux_ss, mux_ff of the merged
  tree; band 0 code 8 the worse, now the ref path the slower: dref0f 809.8 against dfb0f 801.8 ps at ss); at 32 units
  the same cell read 1.24 / 2.54 / 2.66 ps (design runs build/run/X/e1_mux_* of the mux_skew work).
- Cause: the window load's delay grows with the stage's (about five times more at band 0 than at band 7, the
  mux_skew entry above), and band 0 code 8's stage is slower at 16 % less current, most at ss.
- Fix at the merge: vi's diode back at 32 units (mux_skew met at every corner, the drawn cell's figures above); the
  ring bench's S2 count stays (the ff reading of the start mode), and the loop_range row at ss stays missed at about
  3.74 % (ring at ss with this injmux, design run build/run/X/e1_ring_ss). Attempt 5 on loop_range at ss is the 38-unit
  diode: met there (5.25 %) but not with the drawn mux's skew. Next: the two together, the window load re-sized at
  38 units with the ss band 0 stage in view, or band 7's top tails kept in saturation at ss.

# Match bench at ss after the select window's rework

## Match bench at ss: clkout loses a whole pulse after the start's injection at seed 6 (outbuf's first stage)
- Failed: the match bench at ss on the merged tree of commit ac13344 exits 1: "FAIL: MeasureError: out_f: 8 edges in
  reference cycle 2, 9 expected" (design run build/run/lead/match_ss; the detector sessions of seeds 0 to 9 ran,
  those of 10 to 20 were dropped after the failure). Read again from its data files with mux_match's own reading
  code (build/run/D/read_ss.py): nine of the ten sessions read, seed 6 alone fails.
- Not the analysis's edge window: at seed 6 clkout has no pulse at all after the start's injection. fb crosses on
  time (rise 16.637 ns, fall 17.100, rise 17.736), but clkout stays low from its fall at 16.636 ns to its rise at
  18.413 (at most 0.55 V in between; the rise and fall that fb's 463 ps high phase should give, near 17.31 and
  17.72 ns, are missing), so cycle 2's window, which begins at the edge that the start's injection moved, finds the
  next one and counts 8 (build/run/D/edges_s6.py).
- Cause: the start's injection comes early at every seed (the ring's first free period is about 100 ps long: 1351
  against 1247 ps at seed 6), by 133 to 154 ps at seeds 0 to 9, and cuts fb's high phase from about 620 ps to 463
  to 513 ps (build/run/D/start_all.py). The select window's rework lets it in: steady windows now open about 260 ps
  before fb at ss, where the window used to open about 100 ps before fb and time the injection itself (this
  document, "selcnt: the window's receivers on mx and fb opened sel only 103 ps before fb at ss; five attempts";
  that the old tree kept the pulse is read from there, not run). outbuf's first stage, two inverters on the
  ring-level fb_p / fb_n (0.5 to 1.7 V) tied by a cross-coupled pair about as strong as they are, is a ratioed
  latch that takes 330 to 420 ps to flip at ss (fb to pa / na on normal edges, seed 6 session run again with
  outbuf's nodes saved: build/run/D/s6_ob, the same clkout to 0.1 ps, 72 processor seconds). In the 463 ps phase pa
  fell 374 ps after fb rose, na (fb_n's side, its pfet driven from 0.54 V) had not yet risen when fb fell again,
  and the pair pulled pa back 25 ps later: the pulse died in stage 1. Seed 1, 472 ps, kept its pulse.
- outbuf alone at ss on nominal devices, driven by the recorded fb_p / fb_n with the short high phase cut shorter
  (build/run/D/ob_alone.py, build/run/D/ob; about 1.5 s a run): on seed 6's waveform 463 and 458 ps pass (clkout high
  345 / 297 ps), 453 ps and shorter are lost; on seed 0's, 488 and 448 ps pass, 438 ps is lost. So the nominal
  buffer at ss drops a whole output pulse when a fb phase is cut to under about 440 to 455 ps, 165 to 180 ps short
  of T/2; seed 6's mismatch moves that to above 463 ps. The bench's read injections (offsets of +-60 ps, at most
  92 ps early) keep every pulse at every seed read.
- A real behaviour of the circuit, not of the bench: with the reworked window an early start's injection reaches
  the output, and outbuf drops a pulse of the forwarded clock during acquisition. Inference, not run: the loop
  bench's start at ss (first error 213.6 ps raw, same section as above) lies past the nominal limit, so it would
  drop one too; a start of 165 ps, the top of the loop bench's stated span (same section), lies near the limit.
- Not fixed (the design is not changed here). Open, for outbuf's owner: a first stage that follows a short phase
  (e.g. its cross-coupled pair weaker than the input inverters), held to outbuf's duty rows again; or a bound on how
  early the start's injection may cut fb's phase. Until then the match row at ss fails on this seed.

## The merged tree at ss: three benches without figures (clean-clone CI run of commit b32b5c6)
- Failed: with the select window timed from fb, the ring bench's S2 count, the mux's window load and vi at 32 units
  merged, three benches gave no figure at ss (that run; tt and ff ran whole):
  - ring: false operating points in runs A, B and C of bands 0, 5, 6, 7 at code 8 and band 7 at code 119 (xcore.ref_n
    at -6.807 V: refbuf's load resistor, the xhigh_po model's false root, as the match bench's seed 9 before); the
    bench's gmin-stepping retry did not clear them, so every row at ss was withheld (LR-7's rule);
  - model: the calibration walk at band 4 read 605.3, 676.1 and then 1577.8 MHz (its count starts at fb's second
    rise from t = 0, so it read the start mode before S2, as the ring bench's ff point had before it counted from
    S2), and the next point's window, sized from that reading, ended before its fourth rise;
  - match: the nominal detector session's comparisons fell outside the select window (errors 400 to 483 ps).
- Cause: run apart for the model bench only (its log); the ring's false root is the known one of the kit's xhigh_po
  model; the match detector's not run apart.
- Fix: none in this landing (no run left to check one). Next: the model bench's counts from S2's rise (the ring
  bench's rule), refbuf's and vi's xhigh_po resistors replaced by a type without the false root, the match detector's
  select window read at ss; each is a row in signoff/pending.

## The sign-off configuration's bench comments before they were cut to a few lines (history)

Until commit f89d21f each bench's comment in the loop's configuration carried its design runs and timing history;
the comments now say what each bench runs, prints and takes, and that history stands here as it was written.

- loop:
  The benches are listed longest first. In the clean-clone CI run of commit 542b4d7 sign-off started them in the
  order listed, each as a slot freed: the loop bench, then fourth, waited 20 to 23 minutes behind the ring and
  outbuf benches, and at ff (65 minutes) it was that run's longest path (spec stage 87 minutes, faults 33).
  Loop bench (benches/run.py; benches/loop_*.sp, cp_mismatch.sp, detector.sp): the band and code for N = 8 by the
  calibration's algorithm (model/calibration.py) on the counts of the transistor ring's four sample codes (the
  corner's pair of bands at once: 4, 5 at tt, 3, 4 at ff, 5, 6 at ss; then one band at a time until two neighbours
  reach 800 MHz on opposite sides of code 64), a start about 120 ps slow checked on the ring (105 to 165 ps: inside the
  select window at every corner), then the whole transistor loop over 46 reference cycles with a 110 ps reference step
  the other way at edge 14 and the settled window on the last 20 (edges 25 to 45: settled error, static phase error,
  spur, count, power), the lock within 10 ps of the settled error after the start and after the step; static phase
  error and spur withheld when the lock after the step comes after the window's first edge. Beside the closed loop,
  two more ngspice workers: the start codes' ring (the start check's point at vmid, then the two forced points for the
  gain), then the detector block bench (benches/detector.py: G, kappa, the charge's landing time, the chain's step
  response and the capacitance at vctrl, vctrl forced), and the pump's and PFD's decks; step_match's model is built
  from them by model/params.py, the model bench's builder. Fails (exit 1) on a start or step under 100 ps, vctrl
  outside 0.5-1.3 V, a false operating point (a node off the rails, vmid, vctrl, or a storage node of selcnt or the
  PFD off its reset state), the pump's net charge off zero. Three ngspice processes at most. At ff 22.2 minutes and
  1964 s of processor time at a load of 10 to 12 on 8 cores (design run build/run/L/after_ff, signoff sim: band pick
  4.2, start check 1.8, closed loop 16.2; beside it start 3.2 and detector 5.8, pump 0.7 and PFD 7.1), against 21.7
  minutes and 2204 s with bands 2, 3, 4 first and the start's point at vmid run twice (build/run/L/before_ff, a load
  of 3 rising to 15), every printed figure the same. At tt 16.8 minutes and 1450 s (build/run/L/after_tt, a load of
  about 10 to 11: band pick 2.5, start check 0.5, closed loop 13.8; start 1.0, detector 4.8, pump 0.3, PFD 5.6), the
  row figures those of the clean-clone CI run of commit 8d616b3; no run at tt before the change was timed. The
  closed loop, about 40 % of the processor time (estimate from its minutes), stays as it was: a step of tper/40 or
  reltol = 2e-3 moved its figures beyond the tolerances (docs/failures.md). Earlier: 10.4 minutes at ff at a load of 7
  to 10 (build/run/a2/loop_ff, a3/loop_ff). The bench has 30.
- match:
  Match bench (design review of the calibrated loop, CR-1): the pump (benches/match_cp.sp) and the detector's two
  paths, ring against replica (benches/match_det.sp, mux_match's circuit with refbuf's and the ring's real edges),
  under the kit's mismatch (MC_MM_SWITCH = 1) at ngspice seeds 1 to 20 and on nominal devices, three ngspice runs at
  once, at tt and ss (the review's corners); through the loop model each seed's static phase error (nominal plus the
  seed's offsets) and bandwidth. Prints icp_sigma_pct, mismatch_max_pct, spe_worst_ps, bw_min_mhz, bw_max_mhz; at ff
  the pump's part alone (icp_sigma_pct, mismatch_max_pct; 0.9 minutes, signoff sim at ff) and a note that the
  detector's transients are not run there. The lock's stretch rows match_* read them
  (printed, gating nothing). Exits 1 when a run fails. Three ngspice runs at once (--jobs 3), `signoff sim ... match --corner tt`: 14.8 minutes, 2237 processor
  seconds at a load of 7 to 12 on 8 cores (design run build/run/C/base/build/run/C/before_tt, commit f7e1b50), and
  22.9 minutes, 2752 processor seconds at a load of 10 to 11 (build/run/C/after_tt, commit de5a915: each detector
  session saves only the nodes it reads, and a false first operating point stops its session at once); the two
  runs' 21 detector data files are identical, so the difference is the machine's load. One session alone at one
  load: 105.2 processor seconds saving every node, 97.8 with the save list (build/run/C/exp/v_orig, v_sav, seed 0).
  At ff one run at a time took 37.8 minutes (build/run/C/new_ff), which CI's minutes can't carry. Sign-off runs a
  bench only for a row that reads it: the stretch rows below are those rows.
- model:
  Model bench: the blocks measured at the corner (pump, PFD, pump noise; the ring at the calibration's four codes of
  the bands that decide N = 6, 7, 8 and at the codes that model/calibration.py chose, its ISF from 24 charge kicks,
  .noise of the ring, tuning chain and refbuf (kicks and held-node .noise along its edge); the detector bench
  (benches/detector.py) at the code of each N: the capacitance at vctrl, the tuning chain's step response, the PFD's
  gain, the mux's pull on the reference and the charge's landing time, vctrl forced; a wake run of mdll_core from
  vctrl at 0 V and at VDD), then the loop model (model/mdll.py), each N's built by model/params.py, the builder of
  the loop bench's step_match: bandwidth, jitter (estimate), relock, preset error, cold start
  (benches/model_bench.py, model_*.sp), three ngspice runs at once (the detector's three sessions side by side; the
  PFD's deck on KLU, the loop bench's on sparse). A failed run withholds the rows that rest on it and
  fails the bench. 5.9 / 6.3 / 9.6 minutes at tt / ss / ff at a machine load of 8 to 12 (design runs
  build/run/new_tt, new_ss, new_ff), 8.1 minutes at ff at a load of 5 to 8 (new_ff2, the same figures): there the
  detector's three sessions took 5.1 of the 14.8 minutes of ngspice time, the calibration walk 4.0, the chosen points
  2.1, the PFD 1.5, refbuf 1.1; the bench before the detector took 5.9 minutes at ff at a load of about 7
  (build/run/base_ff). `signoff sim ... model --corner ff` at a load of 7 to 14: two runs at once, 21.2 minutes and
  2096 processor seconds (build/run/M/base_ff); three at once with the PFD on KLU, 20.2 minutes and 2194 s, every
  printed figure the same to its six digits (M/new_ff); at tt 14.8 minutes and 1527 s at a load of 9 to 14, five bands
  walked, bandwidths 4.45 to 5.70 MHz as in the clean-clone CI run of commit 8d616b3 (M/new_tt). At ff ngspice took
  2183 s: the detector 920 (each session about 290: its AC and two transients each start from their own operating
  point, 2500 to 3000 Newton iterations of dynamic gmin stepping at ff, then 11 000 and 23 000 transient iterations),
  the walk's 16 points 535, the chosen points 313, the PFD 160 (197 s sparse against 137 s on KLU side by side, the
  same figures: M/probe_pfd_*), ISF 100, refbuf 72, wake 59. Each point's operating point is about half its cost; no
  ngspice setting made it cheaper without moving a frequency (Design failures: the model bench's processor time), so
  the processor time stays where it was.
- ring:
  Ring bench: mdll_core with injection off and the loop open; 8 bands at codes 8 and 119, each at vmid and with vctrl
  forced to the pump's compliance ends (0.5 and 1.3 V) for the loop's reach; every run's operating point checked
  (LR-7, the loop bench's rule). benches/ring_bench.py runs the 48 transients on benches/ring.sp's circuit (the
  deck holds the circuit and its operating-point nodes; the runs, bounds, pauses and checks live in the script) over
  three ngspice instances (ngspice's shared library), each run as soon as the run its bounds rest on is done; a
  stopped ring reads 0 MHz and withholds the rows that rest on it; a
  failed simulation withholds its rows and exits 1. At a load of 5 to 11: 9.8 minutes at tt, 10.5 to 20.0 at ff, 8.9
  at ss (design runs build/run/hK/new_tt, new2_ff and new_ff, new_ss), against 28.4, 50.7 and 27.3 for ring.sp in
  one ngspice (build/run/hK/old_tt, old_ff, old_ss); the 48 frequencies agree within 0.021 %. The ff corner is the
  slowest because its operating point takes 4.4 times tt's Newton iterations before each transient. Under CI's full
  load (the clean-clone CI run of commit 5879586, stopped in its loop bench) 10.8 / 9.3 / 18.1 minutes at tt / ss /
  ff, so the bench has 40; 22 / 21 / 35 in the clean-clone CI run of commit 542b4d7. On a share of the machine quiet
  at its start (load 0.1, about 7 at its end): 4.5 minutes at ff, 769 s of processor time (design run
  build/run/E/base_ring_ff). At ff each operating point takes ngspice's dynamic gmin stepping, 1100 to 2800 Newton
  iterations, about half of the bench's; no option of ngspice tried made it cheaper, and three periods stay, since two
  would move a frequency by up to 9e-4 against the 1e-4 that the rows need (docs/failures.md). The same 48 frequencies
  after the band-order test's change: 7.0 minutes at a load of about 12 (design run build/run/E/new_ring_ff); at tt
  2.2 minutes (349 s of processor time) and at ss 3.0 (365 s) at a load of 6 to 8, every row figure as in the CI run
  of commit 542b4d7 (design runs build/run/E/new_ring_tt, new_ring_ss).
- outbuf:
  Buffer bench: the ring preset near 800 MHz, outbuf, the forwarding inverter sky130_fd_sc_hd__inv_16 with 20 fF.
  The nominal run and the 20 mismatch samples of duty_mismatch (every K-unit device with mult = K) took 7.1 minutes on
  one core (`signoff sim signoff/mdll.toml outbuf --corner tt --samples 20 -j 1`, build/run/E/base_outbuf_tt): duty
  50.01 %, under mismatch 47.91 to 52.98 % over seeds 1 to 20 (47.7 to 53.5 % before mult was set).
- standby:
  Standby bench: mdll_core asleep, refin running at 100 MHz through 50 ohm and its pad, refclk loaded by 35 fF.
  1.7 minutes on one core of a quiet share (`signoff sim`, build/run/E/base_standby_tt; 11 beside every other bench in
  the clean-clone CI run of commit 542b4d7). The mean current still falls through the whole window (1.62 uA in its
  first reference cycle, 0.40 uA in its last: nodes left on leakage by the power-down still move by up to 0.11 V), so
  the window is the figure, above the settled current; the 50 ps step holds it to 3e-5 of a 25 ps step's, and 200 ps
  would halve the run but move it by -2.6e-3 (design runs build/run/E/sb_*).
- logic:
  Logic bench: the cocotb cases of rtl/ (tb/test_mdll_ctrl.py around the loop model's ring curve and loop,
  tb/test_mdll_fit.py against model/calibration.py) and the reset test (tb/reset_test.sv), all on Icarus; prints
  failures and unknown_outputs, and exits non-zero when the simulation can't run.
- logic_lol_sticky:
  Logic fault: loss of lock acting on the sticky lol bit as well as on its event (DR-5): every relock after a loss
  is lost at once; the logic bench's cases reference_lost_then_back and presets_without_lock_recalibrate fail.
- ring_band_bit:
  Ring fault: in the ring (analog/ring.spice) the band bus's p2 line into the three delay cells is wired to band bit
  p1 (a slip of the band wiring at the level above the drawn cells, which their LVS can't see): bands 2 and 3 take the
  p2 leg and bands 4 and 5 lose it in three of the four stages. The own band-order test (benches/ring_bench.py bands:
  the vmid runs at codes 8 and 119 of every band, tt, on the drawn cells extracted; `make extracted` first, since
  outside sign-off benches/spice.py reads build/extracted) prints "band order broken" and exits 1: band 4 code 8 at
  361.00 MHz under band 3's 672.77 in 95 s on a patched clone of commit d3bbfad; the clean tree passed in 144 s
  (bands ordered, 320.34 to 1066.47 MHz; design runs of this change at a load of about 9). Each run ends at fb's 3rd
  crossing and reads one period (the order needs no more: adjacent bands 6 % or more apart). Before the cells were
  drawn the same slip sat in dcell's schematic; with the extracted cells simulated it would no longer reach the bench.
- model_cp_mirror_quarter:
  Model fault: the pump's source diode XMPdio four units wide in place of one (a slip in a mirror ratio): the pump's
  current falls to about a quarter and the loop's bandwidth under 2 MHz. The own bandwidth test (benches/
  model_bench.py bandwidth: pump, PFD, calibration, the chosen codes and the detector bench at each N's code, tt; the
  model built as the model bench builds it) prints "bandwidth outside 2 to 10 MHz" and exits 1: on the pump sized for
  match (commit 892537f) 1.30 MHz at N = 7 (pump 49.3 uA) on a patched copy in 6.7 minutes at a load of about 4; a
  clean copy passes with 4.65 MHz at N = 6 in 6.8 minutes (design runs in /tmp copies of that commit; on the first
  cut's pump 1.09 against 4.16 MHz, build/run/bwfault_tt and bw_tt of the model bench's design runs).
  Before, the whole model bench at three corners caught it (bandwidth), about 25 minutes of CI. Since the cells were
  drawn the test simulates them extracted (`make extracted` first: outside sign-off benches/spice.py reads
  build/extracted); on the schematic cells the clean copy failed (N = 8 at 12.06 MHz, band 3: the clean-clone CI run
  of commit 8d616b3), where sign-off's model bench on the drawn cells gave 4.45 to 5.70 MHz at tt. With three runs
  at once and the PFD on KLU, on a patched copy of commit 9f75591 with the drawn cells extracted: 2.22 / 1.61 / 1.91
  MHz at N = 6 / 7 / 8 (pump 44.0 uA), the message and exit 1, in 10.0 minutes and 1127 processor seconds at a load
  of about 10 (design run in /tmp/M_fault).

## The logic's flow
- Failed: the first run of rtl/ through the stock flow on sky130hd (flow/config.mk with the platform's adder map,
  flow/constraint.sdc: refclk 10 ns, divout 3.5 ns, 5 % derate; design run build/flow of this change, 6.8 minutes on
  two cores) routed clean (0 violations) but missed setup at the slow corner: worst -2.51 ns on refclk
  (u_fit.y_sum[2] to u_fit.reach: the fit's set-up, 3 Y, 80 (512 N - 3 Y), |num|, 2 |num| + den and the compare
  against den << 7 in one cycle, 13.16 ns of arrival against 10.65 required) and -0.92 ns on divout (the sampler's
  10-bit counter, cnt[0] to cnt[2], a chain of six ha cells, 4.53 ns against 3.61); hold met (0.08 ns, fast).
- Cause: the platform's adder map (cells_adders_hd.v, ADDER_MAP_FILE) maps every adder to ripple chains of the
  kit's ha and fa cells before ABC, whose delay mapping never sees them; at ss_100C_1v60 with the 1.05 late derate
  an fa's carry takes 0.8 ns.
- Fix: ADDER_MAP_FILE set empty in flow/config.mk (the stock gcd design's setting), so ABC maps the adders for delay:
  setup 0.1025 ns (divout's counter at slow; refclk's fit path 0.4023 ns), hold 0.1026 ns (fast), 0 routing
  violations (design runs build/flow_exp and build/flow, `make flow`, the same figures; 6.1 minutes on two cores).
  Tried beside it: the fit's |num| and den registered a cycle before the divider's set-up (one more refclk cycle for
  each N; the logic bench passed its 16 cases) with the adder map also off: setup 0.2421 ns, hold 0.0928 ns (design
  run build/flow before build/flow_exp). The adder setting alone meets the rows, so the RTL was left as it was.
- Kept in mind: divout's constraint (3.5 ns, the architecture's 1.7 GHz at /6) leaves 0.10 ns at the derated slow
  corner; a faster ring, or a counter of more bits, would want a counter with a registered carry.

## A clean forwarded clock: the output buffer
Design review of the drawn ring, RR-4 (first bullet): clkout gated glitch-free by a clock enable, and outbuf's first
stage following any fb phase down to T/4. Runs: benches/outbuf_phase.py (the phase bench: the ring's own fb edges at
the corner, phases cut to T/4 and 0.4 T, eight enable timings), benches/outbuf_duty.sp, signoff sim of outbuf.
- Failed (the phase bench's first cut): fb made of tanh edges with the ring's levels, crossing level and 10-90 %
  times (rise 376 / fall 182 ps at ss, read from the ring in build/work/rc_ss) did not show the known failure: the old
  first stage (cross-coupled stack 1.68 / 3.36 um, as strong as the input inverters) followed a T/4 phase at ss
  (shortest clkout phase 232 ps, no pulse lost; design run build/work/ph_ss_old). Cause: the ring's own edges differ
  in shape, not in 10-90 % time (fb_n holds 1.69 V until 100 ps before the crossing, then falls fast; the tanh edge
  leaves its level 200 ps earlier), and the ratioed latch turns on that shape. Fix: the bench records the ring's fb
  at the corner (the outbuf bench's circuit) and builds the cut phases from those mean edges; on them the old stage
  lost a whole pulse at ss (a 121 ps runt at the T/4 low cut and one pulse missing, build/work/rs_ss_old).
- Failed (first stage): the old ratioed latch, as above and as the match bench's seed 6 showed. Fix: the stage-1
  cross-coupled stack at the minimum (0.42 / 0.84 um, a quarter of the input inverter's pull); stages 2 and 3 keep
  their pairs, which still pull every edge to the crossing: shortest clkout phase at the T/4 cuts 289 / 315 ps at ss,
  299 / 318 at ff, 297 / 317 at tt, no pulse lost (build/work/p2_ss, p2_ff, p3_tt); duty on ideal ramps 50.10 /
  50.36 / 49.87 % at tt / ss / ff (outbuf_duty.sp, build/work/duty2_*), 50.19 / 50.52 / 49.84 % before; on the ring
  (signoff sim outbuf) 50.07 / 50.49 / 49.70 %, 49.12 to 52.10 % over the 20 mismatch samples at tt (47.91 to 52.98
  before; build/work/so_tt, so_ss, so_ff, so_tt_mm); standby 0.668 uA at tt (build/work/so_standby).
- Failed (the enable's first cut, oe cleared the flip-flop's master at once): oe falling inside out's low phase
  (instance 2 of the phase bench at ss, oe falling at 14.088 ns) went through the open slave, and the chain from
  oe to q took 485 ps (minimum slave, q buffers 0.5 / 1 and 1 / 2 um): q fell 169 ps after pb rose, a 140 ps clkout
  pulse (build/work/p1_ss, build/work/dbg). Before the q buffers were added, q on a minimum clocked inverter (10 fF
  of NAND and keeper gates) made a 177 ps first pulse after enable at ss (build/work/rs_ss_old). Fix: oe enters the
  flip-flop only through its master's input (sampled while pb is high, passed on pb's fall); a slow clear (oe low for
  11 to 23 ns) clears master and slave for a known state with oe low; slave 2x minimum, q buffers 1 / 2 and 2 / 4 um:
  every enable pulse whole at tt, ss and ff (shortest high 615 / 611 / 615 ps, shortest low 635 / 639 / 635 ps, no
  pulse before oe or after it fell; build/work/p3_tt, p2_ss, p2_ff). Not probed: oe within a few picoseconds of pb's
  fall (the eight timings lie T/8 apart), where the master may resolve late.

## The drawn cells' balance

### The mux bench with the selects switching: mux.skew_ps 8.26 / 25.68 / 11.08 ps at tt / ss / ff
- Failed: benches/mux.sp's ref copies now take their selects from selcnt's own sel gates and drivers, switched
  around each measured edge at selcnt's steady window (sel_p opens 285 / 260 / 316 ps before the ref input's
  crossing and closes 356 / 440 / 268 ps after at tt / ss / ff; the bench's printed windows land within 20 ps of
  these); the fb copies keep static selects, as in the ring's other cycles. mux.skew_ps 8.26 / 25.68 / 11.08 ps
  against 3 (design runs build/run/rr5/sw2_mux_tt, sw4_mux_ss, sw4_mux_ff; `signoff sim signoff/ringcells.toml mux`,
  4.2 / 4.8 / 6.0 minutes): band 0 code 8 +4.95 / +1.13, -25.68 / -23.53, -7.48 / -11.08 ps rising / falling;
  band 7 code 119 -8.26 / -7.82, -13.75 / -13.12, -3.49 / -3.25 ps. The same cells with static selects (the bench
  before this change): 1.24 / 2.54 / 2.66 ps (build/run/rr5/base_mux_tt; the mux_skew work's e1_mux_ss, e1_mux_ff).
  Band 0 follows the window closely: at ff a window 13 / 17 ps later on opening / closing (sw3_mux_ff) read +0.09 /
  -3.94 ps there.
- Cause, two effects of the window's timing, neither of them the cells' p/n imbalance (diagnosis decks with
  waveforms, band 7 and band 0 apart, a static ref copy beside the switching one, tt; build/run/rr5/dg1_tt, dg0_tt):
  - the opening: the idle ref pair's gates sit at 0 V (held low, LR-1); when sel_p rises the gate switches charge
    them from ref_p / ref_n, and the high side of the ref wire sags (ref's differential -1.31 against -1.39 V 200 ps
    before its edge, band 7), so the ref edge crosses early: the dcell driving ref (e to r) 6.4 ps faster at band 7
    and 24.3 ps at band 0; the mux itself moves 1.0 ps at band 7;
  - the close at band 0: sel_p falls 357 ps after the ref input's crossing, while the mux's output is still
    crossing (370 ps after it at band 0, tt): the tail goes back to the fb pair mid-edge and the mux is 29.8 ps
    slower (rising; 26.4 falling). At band 7 the close comes after the mux's crossing and shows one stage on
    (lskew_b7 -5.1 / -4.5 ps at the load against -8.3 / -7.8 at the mux).
- Attempt 1, the p/n balance that RR-5 asks for, estimated on the extracted injmux (no redraw): each p net's
  capacitance raised to its n twin's (out_p +1.11, gfp +0.32, grp +0.70 fF) and the select couplings made equal
  (sel_p to out_n +0.635, selpg to out_p +0.235, selpb to gfp +0.626 fF), in a copy of the bench (build/run/rr5/
  mir_tt): 9.08 ps at tt (band 0 +9.08 / -4.59, band 7 -8.54 / -8.70). The imbalance moves band 0 by 4 to 6 ps and
  band 7 by 0.3 to 0.9 ps, but balancing it does not bring the row under 3 ps: at band 0 the close's handover on a
  slow edge makes the skew follow any change, and band 7's error is the opening's.
- Attempt 2, the window opened 450 ps before and closed 600 ps after (tt, build/run/rr5/far_tt): band 7 -1.16 /
  -1.22 ps (the static figure), band 0 -34.2 / -30.1 ps: an earlier opening takes band 7's error away; band 0's slow
  output is still moving 600 ps after the edge.
- Attempt 3, the window opened 450 ps before with selcnt's close (tt, build/run/rr5/early_tt): band 7 -1.17 / -1.23
  ps, band 0 -44.3 / -43.0 ps. At band 0 the two effects are each 25 to 45 ps and cancel in part at selcnt's own
  timing (+4.95 ps); the opening's share grows as it moves away from the edge at band 0 (inference: band 0's driver
  refills the ref wire slowly after the idle gates' charge; its waveform was not read at this timing).
- Diagnosis, selcnt's own rule at the bench's 3.2 ns period (sel_p opens 340 ps after the ref input's previous fall,
  about 1.26 ns before its rise, and closes 356 ps after the rise; windows around the rising edges alone; tt,
  build/run/rr5/rule_tt): rising skew band 0 -1.81 ps, band 7 -0.10 ps; but at band 0 the opening falls on the
  falling edge then crossing the mux (fb passing), which comes out 37.8 ps late (dref0f 723.0 against 685.2 ps): in a
  ring slow enough for its stage to outlast the sel path, the opening moves the ring's own edge instead.
- Not fixed here. The layout is left as drawn: the balance (attempt 1) does not meet the row, and the causes lie in
  the window's timing and in the idle ref gates' level, which belong to selcnt and to injmux's circuit. Next, for
  their owners: the idle ref gates held at the levels they take before the injected edge (or the window opened at
  least about 450 ps before it), and no select edge while the mux's output is crossing. Open question for the
  row: band 0 code 8's ring runs near 310 MHz (fmin, RR-1's trial at ss), far from the 600 to 800 MHz where the
  window's figures were read, and the bench's 3.2 ns drive holds band 7 far below its own speed; the bench keeps
  the figures of the locked ring's window at both bands (the diagnosis above shows selcnt's rule at 3.2 ns).
- The layout fault's record (from the configuration's comment, which now says only what it runs): caught by
  lvs:dcell, "nfet_01v8: 14 in the layout, 13 in the schematic", port p1 with one more gate, in 3 s (`signoff run
  signoff/ringcells.toml --only faults,drc,lvs`, this tree; DRC and LVS of both cells pass, the layout unchanged).

## The start at the preset's worst error

### The model bench's walk at ss read band 4 at 1577.8 MHz: refbuf's false root, not S2's latch
- Failed (the clean-clone CI run of commit b32b5c6, model at ss): band 4 code 80 read 1577.8 MHz, fb's crossings 2 to
  4 counted from t = 0. Probe of that point on this tree (model_ring.sp, one point, selcnt's nodes written out;
  design run build/run/S/p_ss_b4c80, 12 ns): at t = 0 ref_n sits at -6.807 V and ref_p at -0.68 V (refbuf's load
  resistor on the xhigh_po model's false root, design review of the drawn ring, RR-1), so the ring never sees a
  reference edge; fb rises at 0.325, 0.947 and 1.143 ns (periods 622 and 195 ps), S2 at 1.585 ns, after three of
  them, and crossings 2 to 4 from t = 0 give 1589.8 MHz. From S2 on the ring settles to 1334 to 1368 ps. S2's latch
  clock as a runt (selcnt's note: anl at 1.36 V) belongs to this mode.
- On a true operating point the handover is clean at every corner: S2 rises in the first shut window after the
  reference edge, before fb's first crossing, and fb's period is settled from its first crossing. Runs (design runs
  of this task, build/run/S): ss band 4 code 48 on this tree (p_ss_b4c48: ref 1.135 ns, S2 2.131, fb 2.653, periods
  1477.8, 1474.7, 1473.8 ps); with refbuf's XRL1/XRL2 on res_high_po_0p35 l = 17.6 and XRB l = 112 (RR-1's trial, a
  copy in the run folder, not in the tree): ss band 4 code 80 (r_ss_b4c80: ref 1.132, S2 2.113, fb 2.560, periods
  1369.3, 1368.7, 1368.2 ps), ff band 7 code 112 (r_ff_b7c112: ref 1.006, S2 1.564, fb 1.866, periods 852.7, 846.2,
  844.7 ps), tt band 0 code 16 (r_tt_b0c16: ref 1.060, S2 2.158, fb 4.169, periods 3026.6, 3024.6 ps); sel_p falls
  and sel_n rises once, with no second window before S2.
- Fix: the model bench's walk counts fb's crossings 2 to 4 from S2's rise (benches/model_bench.py, sweep_lines), as
  the ring bench does; where S2 comes before fb's first crossing (every point above) the count is the one from t = 0.
  S2's latch was not changed: no true operating point left it late. refbuf's false root is RR-1's item; the model
  bench's operating-point check reads vmid alone, so a point on refbuf's false root still gives a frequency (read
  after S2 now). The loop bench's band pick and start check (benches/corebench.py, crossings 3 to 7 from t = 0) were
  not changed.
- Result (`signoff sim signoff/mdll.toml model --corner ss`, design run build/run/S/model_ss, about 17 minutes): the
  walk measured bands 2 to 7 and every model row printed: band 4 reads 605.3, 676.1, 736.1, 765.6 MHz at codes 16,
  48, 80, 112 (1577.8 before at code 80); bandwidth 1.574 MHz (bw6 / bw7 / bw8 2.398 / 1.864 / 1.574, under 2:
  missed), jitter 1.49 ps, relock 660 ns, preset_error 2.40 % (N = 7, band 4 code 67; N = 8 1.63 %, band 6 code 70:
  missed), cold start 87.7 us. S2 rose at 2.07 to 2.26 ns at every point but band 4 code 80 and the four points of
  band 7, where it rose at 1.59 ns, the time of the false-root probe above: those five points were read on refbuf's
  false root (not checked here; band 4 code 80 read 736.1 MHz against 730.7 from the period on RR-1's trial
  refbuf, r_ss_b4c80). The preset error at N = 7 was not run apart.

### The loop at ss from a start of 229 ps: clkout lost a whole pulse in each of the first four reference cycles
- Run: `signoff sim signoff/mdll.toml loop --corner ss` with the start aimed at 200 ps and checked within 185 to 230
  ps (design run build/run/S/loop_ss, 14.4 minutes): start band 6 code 52, 229.4 ps predicted, first error 308.0 ps
  raw (359.3 ps from the settled error of -51.3 ps); lock 130.0 ns (lock_slow 130.0 ns, against 60 to 70 ns from
  the 105 to 165 ps start: the slow start settles at the 13th comparison of the 13 before the step), count 799.998
  MHz, static phase error 18.43 ps, spur -38.75 dBc, power 8.48 mW, step_match 74.7 % (g 0.403 against the model's
  0.102, the gain work's item).
- Failed: clkout's shortest phase. The early injections cut fb's high phase to 416.1, 414.8, 414.4, 416.1 and 466.4
  ps in reference cycles 1 to 5 (at 10.3 to 50.1 ns from the start), and clkout lost the whole pulse in cycles 1 to
  4 (phases of 1728.7 to 1745.5 ps, seven rising edges in each of those cycles against eight), then cut one to
  401.3 ps in cycle 5 (at 50.77 ns); the first analysis printed only that 401.3 ps. The lost pulses are the failure
  of the match bench's seed 6 at ss (outbuf's first stage drops a fb phase under about 440 to 455 ps at ss).
- Fix in the bench: a phase longer than the output period counts as a pulse lost whole, a phase of 0 ps
  (measure.min_phase with t_lost; clkout_lost_pulses counts them): the same run read again gives 0 ps and 4 lost
  pulses. The start window narrowed to 180 to 220 ps (the first trip's +79 ps at ss keeps 220 inside T/4 = 312 ps;
  229.4 + 79 came within 4.5 ps of it). The circuit's fix is outbuf's enable (released on a whole low phase once
  locked), outbuf's work; until it merges the row reads from the ring's start and fails.

### The loop at tt from 197 ps: locked, clkout lost two pulses
- Run (`signoff sim signoff/mdll.toml loop --corner tt`, start checked within 180 to 220 ps; design run
  build/run/S/loop_tt, 12.2 minutes): preset band 5 code 63; start band 5 code 52 read 231.5 ps, code 53 196.7 ps
  (the second check); first error 208.2 ps raw, 272.4 ps from the settled error of -64.2 ps; lock 70.0 ns, count
  799.999 MHz, static phase error 18.96 ps, spur -38.59 dBc, power 8.54 mW, step_match 18.9 % (met).
- Failed: clkout_min_phase 0 ps, two pulses lost (clkout_lost_pulses 2: phases of 1674.7 and 1690.8 ps in reference
  cycles 1 and 2), after the start's injections cut fb's high phase to 347.6 and 416.5 ps (at 10.2 and 20.1 ns from
  the start). Outside those two cycles the shortest clkout phase is 576.0 ps (at 160.65 ns). Cause and fix as at ss
  above: outbuf's enable.

### The loop at ff: no code within 180 to 220 ps (band 4 steps 90 ps a code there)
- Failed (`signoff sim signoff/mdll.toml loop --corner ff`, design run build/run/S/loop_ff1): "start: no code found
  with N T - Tref within 180 to 220 ps": band 4 code 56 read 781.88 MHz (231.8 ps), code 57 788.81 MHz (141.9 ps),
  and the secant came back to 56. A code moves N T - Tref by 90 ps there, more than the window's 40.
- Fix: the window 180 to 230 ps (the curve's first code is the fastest at least 200 ps slow, so a first check lands
  at or above 200), and where two neighbouring checked codes straddle it the slower is taken if under 233 ps (T/4
  less the first trip's +79 ps at ss; run.straddle). The ss run above (229.4 ps at the first check) and the tt run
  (231.5 ps, then 196.7 ps) take the same codes under this rule.

### The loop at ff from 232 ps: locked after the start, clkout lost one pulse, the static phase error withheld
- Run (`signoff sim signoff/mdll.toml loop --corner ff` on the straddle rule; design run build/run/S/loop_ff, 17.6
  minutes): preset band 4 code 64; start band 4 code 56, 231.7 ps (codes 56 and 57 straddle the window, 56 taken);
  first error 193.2 ps raw, 263.5 ps from the settled error of -70.3 ps; lock_slow 60.0 ns; count 799.998 MHz,
  power 8.83 mW, step_match 24.6 % (g 0.395 against the model's 0.298: the gain work's item).
- Failed: (1) clkout_min_phase 0 ps, one pulse lost (a phase of 1617.5 ps in reference cycle 1, where the start's
  injection cut fb's high phase to 281.9 ps); outside it the shortest clkout phase is 553.8 ps (at 20.48 ns).
  Cause and fix: outbuf's enable, as at ss. (2) lock_fast 260.1 ns: the settled error wanders late in the run
  (-71.5 ps flat from edge 21 to 35, then -73.4, -60.3, -61.1 ... -65.8 ps at edges 36 to 45; settled_dev 10.002 ps
  against the 10 ps tolerance), so the lock after the step lands at 390.1 ns, after the window's first edge (250.1
  ns), and static phase error and spur are withheld (23.96 / 15.56 ps on rising / falling edges, printed). That is
  the ff wander of the pending list (ff-wander-pfd: 9.87 ps in the clean-clone CI run of commit b32b5c6), not the
  start's: the start had settled at 60 ns, before the step. Not run apart (no time left in this task).

# One DC solution and the range at ss

## The ring bench at ss: every row withheld on xhigh_po's false root (RR-1)
- Failed: the clean-clone CI run of commit b32b5c6, ring bench at ss: xcore.ref_n at -6.807 V in runs of bands 0, 5,
  6 and 7, the bench's gmin-stepping retry landing there again, every row withheld (design review of the drawn ring,
  RR-1; vi's sb at 93.85 V at tt and bias's vmid at -6 V before it).
- Cause: the kit's xhigh_po body, R0 (1.1228 - 0.1228 sqrt(1 + (1.304 V Efac)^2)), reaches zero at 6.97 / Efac volts
  and is negative beyond: 44.4 V for refbuf's 0.35 x 2.5 um loads, 43.1 V for bias's 2.4 um Rs strips, 92.6 V for
  vi's 6.5 um Rdeg strips, 191.6 V for refbuf's 16 um bias resistor (the model's equation; tests/test_analog.py).
- Fix, in the circuits: every strip that sets a level or a ratio on res_high_po_0p35 at the same resistance at tt
  (its sheet is lower, so each is longer), matched sets together: refbuf's loads l = 17.35 (18.2 kOhm) with its bias
  resistor l = 117.4 (117.8 kOhm), so that I_tail R_L tracks; bias's Rs strips l = 16.6 (17.5 kOhm) with vi's Rdeg
  strips l = 47 (47.7 kOhm), whose ratio sets vi's gain a. The two types move alike over the corners (op of single
  strips, the spec's corners: x 1.148 / 1.151 at ss, x 0.850 / 0.858 at ff for xhigh_po / res_high_po), so the
  blocks' figures hardly move (block decks at tt / ss / ff, design runs build/run/rr1/blk1 against the old circuit's
  build/run/rr1/blk0): refbuf's delay to ref 264.6 / 338.9 / 209.4 ps (264.2 / 338.2 / 209.2), its low 0.464 /
  0.480 / 0.447 V (0.467 / 0.482 / 0.454); vi's a 0.623 / 0.512 / 0.768 /V (0.623 / 0.514 / 0.775); bias_start's
  figures the same to the printed digit (pump current 10.18 / 10.40 / 10.09 uA). Kept on xhigh_po: bias's filter
  XRf (l = 300, about 2.2 MOhm; zero at 2.35 kV, gates only, no DC current). A pytest rule now holds every xhigh_po
  strip in analog/ to a zero of 100 V or more (cp's XRG, 0.35 mm of another block, reads 224.7 V).
- Run: the ring bench at ss (`signoff sim signoff/mdll.toml ring --corner ss`, design run build/run/rr1/ring_ss, 5.6
  minutes): op_ok = 1 at all 48 runs, no retry (no "again with noopiter" in its log); fmin 309.99, fmax 907.57 MHz,
  overlap 44.89 MHz, loop_range 3.796 % (band 7 code 119: 907.57 MHz at vmid, 942.03 at 1.3 V): the review's trial
  figures; RR-2 stands on it (below).

## Ring bench at ss: band 7 code 119 on the flat top, 3.80 % (RR-2), the DAC's span from 1.80 to 1.60
- Failed: loop_range 3.796 % at ss at band 7 code 119 (run above); band 6 code 119 4.18 %. The sixth recorded attempt
  on this row (five above: the drawn cells' four and vi's diode at 38 units, which met it at 5.25 % but moved mux_skew
  at ss to 8.03 ps, band 0 code 8's stage slower at 16 % less current).
- Cause: as before, the tails leave saturation at the greatest current a unit; loop_range reads the least reach over
  the 16 points, so it sits at band 7 code 119 whatever band 800 MHz needs. mux_skew's slow point is the other end,
  band 0 code 8: a change that lowers every code's current (vi's diode, I_x) moves both.
- Fix: the DAC's span, codes 8..119, from 1.80 to 1.60 with code 8's current kept (vi_gain reads it 0.4 % higher at
  each corner, below): I_dac = I_x (code + 176) / 144 (was (code + 130) / 108; (8 + 176) / 144 = 138 / 108), so code
  119 carries 11.1 % less (Mref 1152 units, K0 1408 units and switches; 3576 units on ibias against 2920). Sized between the two runs of band 7 code 119 at ss
  (10.71 uA a unit: 3.80 %; 9.02 uA with the 38-unit diode: 5.25 %): 9.52 uA, read about 4.7 % from them (estimate),
  with band_overlap at ss about 20 MHz (estimate from band 0's secant gain, 0.5). The span 1.50 that an earlier note
  rejected (overlap about 3 MHz) was not needed.
- Result at ss (design run build/run/rr1/ring2_ss, 5.3 minutes): loop_range 4.709 % (band 7 code 119 882.31 MHz at
  vmid, 923.86 at 1.3 V, 821.11 at 0.5 V; band 6 code 119 +5.19 %), fmin 310.80 (band 0 code 8, +0.26 %: the DAC's
  larger array), fmax 882.31, overlap 20.47 MHz (band 0 code 119 414.85 against band 1 code 8 394.38), op_ok = 1, no
  retry. 800 MHz falls near band 7 code 60 and band 6 code 88 at vmid (interpolated from the run's codes 8 and 119).
- Result at tt (build/run/rr1/ring2_tt, 7.2 minutes): loop_range 9.90 %, fmin 317.48, fmax 1002.31, overlap 38.59 MHz
  (band 0 code 119 439.44 against band 1 code 8 400.85), op_ok = 1, no retry; 800 MHz near band 5 code 77 and band 6
  code 52 (interpolated).
- Result at ff (build/run/rr1/ring2_ff, 14.5 minutes at a load of 11 to 14 on 8 cores): loop_range 16.30 %, fmin
  329.83, fmax 1102.25, overlap 54.54 MHz (band 0 code 119 468.53 against band 1 code 8 413.99), op_ok = 1, no retry;
  800 MHz near band 4 code 82 and band 5 code 55 (interpolated). Before (the clean-clone CI run of commit b32b5c6):
  14.08 %, 332.6, 1203.6, 93.2 MHz at ff; 7.85 %, 316.4, 1057.6, 71.8 MHz at tt.
- mux_skew on the drawn cells at ss (`signoff sim signoff/ringcells.toml mux --corner ss`, build/run/rr1/mux_ss, 4.5
  minutes): 2.513 ps (band 0 +1.237 / +2.513, band 7 +0.05 / -0.21 ps rising / falling), against 2.54 before (design
  run build/run/X/e1_mux_ss): band 0 code 8 is where it was. At tt 1.318 ps (band 0 -1.318 / -0.086, band 7 -0.666 /
  -0.805; build/run/rr1/mux_tt) and at ff 2.572 ps (band 0 -2.572 / -1.241, band 7 -0.974 / -1.010; mux_ff), against
  1.24 and 2.66 before (e1_mux_tt, e1_mux_ff).
- Figure: docs/plots/ring_bands.png (docs/plot_bands.py on the command logs of ring2_tt, ring2_ss and ring2_ff): each
  band from code 8 to 119 at vmid, with its reach from vctrl 0.5 to 1.3 V at both ends.
- Block decks with the new DAC (build/run/rr1/blk2, tt / ss / ff): dac_transfer span 1.603, monotonic, I_lsb 1.123 /
  1.128 / 1.119 uA; vi_gain I_vc at code 8 5.92 / 6.05 / 5.71 uA (5.90 / 6.03 / 5.69 before), at code 119 9.43 /
  9.58 / 9.13 (10.55 / 10.71 / 10.23), a unchanged; vi_step's code steps settle 0.4 to 1.8 ns slower (9.4 / 12.7 ns
  up / down at tt, 8.2 / 10.9 before): the array's larger gate on ibias.
- The loop bench at ss on both changes (`signoff sim signoff/mdll.toml loop --corner ss`, build/run/rr1/loop_ss, 11.1
  minutes at a load of about 14): bands 5, 6, 7 counted, preset band 7 code 57, start band 7 code 44 (789.11 MHz,
  predicted error 138.0 ps); lock 89.99 ns, count 800 MHz, static_phase_error 18.04 ps, ref_spur -38.8 dBc, power
  8.43 mW, vctrl settled at 0.911 V, every operating point true (the bench stops on a false one); step_match 71.56 %
  (g on transistors 0.416 against the model's 0.118: RR-3, as before: 75.33 % in the clean-clone CI run of commit
  b32b5c6).
- The loop bench at tt on both changes (build/run/rr1/loop_tt, 13.4 minutes at a load of about 14): bands 4, 5, 6
  counted, preset band 6 code 52, start band 6 code 45 (789.18 MHz, predicted error 137.1 ps); lock 70.00 ns, count
  800 MHz, static_phase_error 18.00 ps, ref_spur -40.21 dBc, power 8.57 mW, step_match 4.42 % (g on transistors 0.257
  against the model's 0.268), vctrl settled at 0.927 V, every operating point true (16.30 % in the clean-clone CI run
  of commit b32b5c6).
- Not run on this change: the model bench and the loop bench at ff (the band pick and the loop's gain at the
  new codes; the bandwidth row at ff was 9.73 MHz against 10 before), selcnt's benches, the outbuf and standby
  decks.

## The match bench at ss on both changes: clkout loses a pulse after the start's injection at seeds 10, 12, 13
- Failed: `signoff sim signoff/mdll.toml match --corner ss` (design run build/run/rr1/match_ss, 10.0 minutes at a load
  of about 14): "out_f: 8 edges in reference cycle 2, 9 expected", the bench's exit 1, no figure. Every detector
  session's operating point was true (no false-operating-point note, no source-stepping retry): the review's
  -6.807 V of refbuf's ref_n (RR-1) is gone here too. Read again from the sessions' data (mux_match.analyse on
  det_s0 to det_s13, scratch script): seeds 10, 12 and 13 lose a clkout falling edge in the first cycle after the
  start's injection; seeds 0 to 9 and 11 read all their edges (free runs 786.6 to 852.8 MHz; seed 6, the failing
  seed of the note above, now reads them); seeds 14 to 20 were not reached.
- Cause: not run apart; the symptom is the note above (outbuf's first stage losing a pulse cut short by the start's
  injection, design review of the drawn ring, RR-4). The bench's band is the one whose code-64 frequency lies nearest
  800 MHz, and code 64 now carries 6.8 % less current (vi_gain at tt; the DAC's span), so the start's conditions
  differ from the clean-clone CI run's.
- Fix: none here (outbuf and the start are RR-4's, another helper's); the row stays open.

## The model's gain

### The loop's gain split into detector, pump and ring (RR-3)
- Seen (design runs of `benches/run.py loop`, build/run/gain/base_ss and base_ff, on the circuits of commit f89d21f;
  the split read offline at ss, where that run's detector session did not run): gain_split reads each part from the
  run's own comparisons. At ss after the step the detector gave 1.29 (the builder's G 1.25), the pump 190 uA a unit of
  correction (the pump bench's 195.6), the ring 0.18 /V by regression through the chain's lag (the free ring's secant
  0.21 /V); at ff 1.11 at the step's -114 ps and 1.52 near lock (G 1.49), the pump 127 to 167 uA (159.7), the ring
  0.37 /V (0.54). No part alone is two to four times the builder's: the review's g of 0.391 against 0.097 at ss is
  in how the corrections fall after the step, which the lag-1 regression reads from the first two cycles.
- Cause, from the ring's own edges in each reference cycle (the eight periods from the injected edge): the first
  period from an injected edge runs through the mux's reference path and does not follow vctrl (at ss 1207.6 ps in
  every settled cycle, 1218.9 ps after the step's -118 ps, then 1207.0 to 1209.0; at ff 1194 to 1196 ps); the other
  seven follow the chain with its lag. In the detector bench's run 2 (injected, vctrl forced) the same: at ss the
  seven periods moved by -71.8 ps between its two levels against the free ring's -71.0 for seven periods, the
  injected period by +1.3 ps. The model ran all N periods on the tuning: its ring gain is N / (N - 1) too high, and
  it lacks the longer cycle after a large negative error (the reference edge 118 ps after the ring's own), which at
  ss carries 11 of the first 27 ps of the transistors' response after the step.
- Fix: the detector bench's run 3 (a staircase of vctrl, injection on, over the loop's errors) reads each
  comparison's error, charge and injected period; the model's first period from an injected edge is that period's
  fit against the error (mdll.py, P_inj), its PFD the charge's fit (pfd_curve) in place of G e.

### The ring's memory from run 2 (tried, replaced)
- Tried: beta = 1 - N dT_free / (e_b - e_a) from run 2's two levels against run 1's free step: -0.264 at ss,
  -0.181 at ff (design runs build/run/gain/det_ss, base_ff), modelled as the next cycle lengthened by beta e. The
  model's g at ss then read 0.707 against the transistors' 0.391 (lag-1) and 0.498 against 0.272 (decay), worse than
  without it (offline, build/run/gain/base_ss's inputs).
- Cause: run 2 read its level before the step on cycles 2 and 3, where the injected period had not settled from the
  ring's start (at ss -55.4 and -40.1 ps off 1250 ps, then -45.5 to -43.2): e_a was 10 to 15 ps off, so beta was the
  start's transient, not the ring's.
- Fix: run 2 steps at 5.5 cycles and reads cycles 3, 4 and 7, 8; the memory comes from run 3's injected periods.

### The detector's first staircase lost the injection at ss
- Failed: run 3 from +270 ps down to -110 ps at ss (band 6 code 56) read errors of +290 to +554 ps on the first
  levels, charges flat at 56 to 58 fC (design run build/run/gain/det_ss): the ring's first cycles from rest put the
  reference outside the select window (it opens about 260 ps before fb at ss), and the ring ran on unlocked.
- Fix: the staircase from fast to slow, -110 to +220 ps, so that each level is entered locked.

### The free ring at ss and ff (chain lag and the ff wander)
- Seen: the free ring's step response with vctrl stepped at 40 ns in place of 17 ns (build/run/gain/free_ss,
  free_ff): 8 T moved by -81.2 ps at ss (-83.9 with the step at 17 ns) and the lag's area read 7.9 ns (7.4): the
  ring's start has settled by 12 ns, so run 1's step at 17 ns stands. At -10 mV around the forced points the free
  ring at ss band 6 code 56 read 789.4 MHz at 0.755 V against 781.9 at 0.805 V (build/run/gain/base_ss/detector_ring;
  not run apart); the ring curve's points start at VDD/2 - 50 mV.
- Seen (ff wander): at ff the closed loop's settled error jumps by about +9 ps in single cycles (edges 10, 20, 22, 41
  of build/run/gain/base_ff). In each such cycle both up and dn fall 4.5 to 5 ps early (up's fall 835.4 ps after the
  reference edge at the mux against 840.3), their rises unchanged, pd_en's fall unchanged (890 to 891 ps), and
  vctrl takes -0.92 mV (-1.74 fC, about Icp x 11 ps) where the pulses' widths account for about 0.3 fC. They come in
  every cycle whose error lies below -72.2 ps and in none above -72.1 ps. The free ring at ff with vctrl forced and
  the pump idle (build/run/gain/diag_ff, 80 ns) holds vmid, vc, iref and idac within 0.1 mV and shows an 8-period
  pattern of +-2 ps in its periods (selcnt's count), no wander; the PFD alone with ideal inputs (build/run/gain/pfdgrid,
  errors -80 to -64 ps in 0.5 ps steps, 25 ps and 2.5 ps steps) gives smooth widths.
- Cause: not found. The threshold in the error and the charge that the pulse widths do not carry point at the pump's
  switch drives (up/upb and dn/dnb from two paths, the pass gate's and the inverters') in the cycles whose reset
  comes early; not run apart (a closed-loop run at ff saving upb, dnb and the pump's dump node is the next step).

### step_match at ss: three attempts on the model, the gap left (step_match, RR-3)
- Failed (attempt 1, the ring's memory from run 2, above): 0.707 against 0.391 at ss.
- Failed (attempt 2, the detector's run-3 curve in the model: the PFD's charge against the error (pfd_curve) and the
  injected period against the error (inj_curve), with the ring's curve): g 0.092 against 0.391 (76.5 %), decay fit
  0.137 against 0.272 (offline: the loop bench's model_step on build/run/gain/n2_ss's transistor run, the detector
  of build/run/gain/det2_ss at the same codes). Run 3's charges at ss did not rise with the error (+1.9 fC at -109 ps,
  -11.5 fC at -89 ps; +20.2 and -0.3 fC at -28 and -27 ps) and its injected periods scattered by +-7 ps with no trend
  over -128 to +98 ps: at steady levels the injected period does not lengthen, while in the closed loop it did so
  only in the cycle after the error changed (the step). Not passed to the model (params.py); printed by the loop bench.
- Failed (attempt 3, the ring's curve from the detector bench's forced points (kt_curve: the gain where the loop
  settles) and G from run 2 read after the start has settled, 1.320 against 1.249): g 0.108 against 0.391 (72.4 %),
  decay fit 0.185 against 0.272 (31.9 %), offline on the same runs; without the ring's curve (the model now
  committed: G from run 2 after the start, kt from the two forced points) 74.19 % and 35.81 %.
- What is left, part by part: over the step's cycles the three parts agree (gain_split, step segment: detector
  1.311 on transistors against the model's 1.320, pump 190.0 against 195.6 uA, ring through the lag 0.179 against
  0.179 /V; the products 0.188 and 0.195), so the gap is in the shape of the response, not in a gain. The
  transistors' first correction after the step (+27.0 ps about the settled error) holds the mux's pull's echo
  (9.7 ps), the injected period's lengthening (11.3 ps) and the chain's first response (about 6 ps); the next
  (+14.8 ps) has neither echo. The model gives +17.8 then +27.3: its chain lag brings most of the correction in the
  second cycle and it has no lengthening. The lag-1 regression reads 0.39 from the transistors' falling first pair
  and 0.11 from the model's rising one. The model bench's bandwidth at ss from the same builder and inputs (N = 8,
  its step_gain): 1.91 MHz, under the row's 2 MHz, while the transistors' decay (0.272) means 5.05 MHz.
- Next: measure the injected period's response to a change of the error (a reference phase step in the detector's
  run 2, not a vctrl step), and the chain's lag in the injected ring (run 2's seven tuned periods after its vctrl
  step read at ss 0.62 of the step 7.4 ns after it, against the free ring's 0.43 to 0.55).

### step_match at ff and tt with run 2 read after the start; the ring's curve tried and dropped (RR-3)
- With the ring's curve in the model the benches printed 17.87 % at ff (g 0.346 against 0.421; decay fit 6.24 %) and
  21.73 % at tt (0.224 against 0.287; 12.87 %), missed at tt (design runs of `benches/run.py loop`, build/run/gain/n2_ff,
  19.0 minutes, and n2_tt, 13.7 minutes, two workers each). Without it, on the same runs' own files through the
  bench's model_step (offline): 5.92 % at ff (0.396; decay 16.36 %) and 11.59 % at tt (0.254; decay 6.06 %), met, and
  74.19 % at ss. The curve is measured and not passed (params.py); the review's run read 24.5 / 16.3 / 75.3 %.
- The inputs at ff: G 1.554 (run 2 read on cycles 3, 4 and 7, 8; 1.487 on cycles 2, 3 and 6, 7,
  build/run/gain/base_ff), Icp 159.7 uA, kt 0.537 /V, C 1.888 pF, kappa 0.013. The split over the step's cycles:
  detector 1.199 on transistors against 1.554 (the PFD at
  -114 ps gives 1.109, near lock 1.52), pump 161.0 against 159.7 uA, ring 0.369 against 0.383 /V (0.345 with the
  curve). At tt: detector 1.243 against 1.476, pump 174.1 against 174.0 uA, ring 0.312 against 0.290 /V.
- The settled window at ff still wanders: widest deviation 7.81 ps, 13.36 ps peak to peak (the same transistor run
  as build/run/gain/base_ff: the circuits are unchanged here), static phase error 24.31 ps, lock 50.1 ns.
- Figure docs/plots/step_response.png (docs/plots/step_response.py): the error after the step on transistors and in
  the model now committed, at ss, ff and tt, from design runs build/run/gain/n2_ss (its detector session failed on
  run 3's false operating point and was rerun alone with the fix, build/run/gain/det2_ss, copied into n2_ss/detector),
  n2_ff and n2_tt.

### The model bench failed at tt on the detector's ring session (fixed, not rerun)
- Failed: `benches/model_bench.py bandwidth --corner tt` (design run build/run/gain/model_bw_tt): at N = 6 the ring
  session read 813.95 MHz at 1.0 V between 619.1 (0.95 V) and 654.7 MHz (1.1 V), so det6 raised and the bandwidth was
  withheld. At ss the model bench's calibration walk failed as before ('measure tb out of interval', build/run/gain/model_ss).
- Cause: not run apart (a point read in another mode of the ring, as the walk's at ss).
- Fix: the ring session runs only with run 3 (the loop bench), and v_a, v_b come from the forced points' line in both
  benches, as before this work. The n2 loop runs above placed v_a, v_b on the curve; not rerun with the line.

## The merged tree in the clean-clone CI run of commit 1f1c6e1: step_match and bandwidth at ss, mux_skew, CI's time
- What failed: step_match 56.07 % at ss (met at tt 0.63 and ff 10.13 %); bandwidth 1.89 MHz at ss (N = 7); the drawn
  cells' mux_skew 10.44 / 25.57 / 10.24 ps with the mux bench's selects switching; CI took 67 minutes, the loop bench
  at ff 23.7 (band pick 7.1, start check 1.1, closed loop 15.5; the detector with its run 3 beside it, 12.2).
- Cause: the model's response after a step at ss (the parts agree; see the model's gain above); the bandwidth row reads
  that model. mux_skew: the idle ref gates charged at the window's opening (the drawn cells' balance above). CI: the
  machine's load at 7 to 9 of 8 through the spec stage with four bench runs at once; the loop bench's detector run 3
  and the mux bench's switching selects added processor time.
- What held: every operating point true at every corner in the ring, model, match and loop benches; the range rows;
  the loop from the preset's worst start with no clkout pulse lost after clk_oe; the match bench at ss gave its
  figures (no seed lost a clkout pulse with the new first stage, where seeds 10, 12 and 13 had before); the flow.
- Fix: not made in this landing; each stands in signoff/pending with its next step.

# The history of the drawn ring's review work

## Commits named in these notes that are not in the history
- Failed: the review work's commits (among them 1f1c6e1 and f89d21f, named in the notes above, in signoff/pending
  and in the README of that work) never landed: the machine stopped while the work was handed in, and the next
  session found the work as uncommitted changes on commit bb98648.
- Cause: the hand-in's check was cut off; no commit of that session reached the shared history.
- Fix: the same tree was committed again as commits 8f8ebca (flow), 4da6536 (analog), 949de4a (benches, model,
  tests) and 5ea8634 (docs, signoff, README, Makefile, CI). A figure that names "the clean-clone CI run of commit
  1f1c6e1" comes from a run of that work's tree at that commit, before its last commits (which ones changed code
  after it is not recorded); the release's figures name a clean-clone CI run of the history as it stands.

# Task blk: the DAC's settling and the pump's idle supply at ss

## The DAC's settling: the creep after 63 -> 8 and 8 -> 119 was the bench's integration, not the circuit
- Failed: benches/dac_transfer.sp read I_dac more than 0.5 LSB off its DC level until 79.0 / 79.0 / 77.0 ns after
  8 -> 119 at tt and 63 -> 8 at ss and ff (rerun on commit 5ea8634: design runs build/run/blk/base_tt, base_ss,
  base_ff, the same figures as build/run/rr1/blk2), against the plan's 'settles in 50 ns'.
- Run apart (tt, the deck's copies in build/run/blk): after 8 -> 119 alone (long_tt) ibias sat within 0.1 uV of its
  DC level from 20 ns on and every switch's channel current within nA of its final value (cur_tt), yet i(Vout) was
  off by 2.6 uA at 20 ns; with 0 V probes in each switch's iout leg and each inverter's output (probe_tt) the code
  inverters fed the switch gates +-58 uA at bit 0, +-29 uA at bit 2, flipping sign at every time step 50 ns after the
  step and decaying by 0.9996 a step, and i(Vout) flipped 332.93 / 329.72 uA with them, its mean 331.32 uA, the DC
  level (op_tt: every gate current 0). The same deck with `.option method=gear` (probe_gear) was within 0.04 LSB
  at 10 ns with no gate current; the unchanged deck under gear (oldgear_tt, _ss, _ff) settled in 9.8 / 6.6, 10.5 /
  7.7, 9.0 / 5.3 ns after 63 -> 8 / 8 -> 119 at tt / ss / ff.
- Cause: trapezoidal integration's undamped mode on a node of femtosecond time constant (the decay a step puts it at
  about 6 fs, an estimate; the kit models' body-resistor nodes, rbodymod = 1 with 50 ohm resistors, are the likely
  ones: not run apart further), set off by ideal steps: floor() of the deck's 0.2 ns code ramp made every bit an ideal step into the inverters' input gates.
  The reading was one phase of the flip: the bench's 'last moment off by 0.5 LSB' caught it to the window's end.
- Fix (benches/dac_transfer.sp): in the transient each bit is its own PWL with the 0.2 ns edges that the deck's
  comment named (the DC sweep still takes the bits from the swept code), and the deck runs gear. With edges on trap
  alone (fix1_tt, _ss, _ff) 8 -> 119 settled in 7.2 / 12.9 / 5.6 ns, but from 12 ns after it i(Vout) still flipped by up
  to 0.69 LSB from one step to the next and stood up to 0.35 LSB off (tt, fixw_tt), so gear stays. Figures (bench_tt, _ss, _ff): settle 63 -> 64 / 64 -> 63 / 63 -> 8 /
  8 -> 119 9.9 / 10.0 / 9.8 / 6.6 ns at tt, 10.6 / 10.7 / 10.5 / 7.7 at ss, 9.0 / 9.1 / 9.0 / 5.3 at ff; every
  off50 within 0.0005 LSB (the deck's six-digit DC levels). analog/dac.spice's circuit is unchanged (its comments
  corrected), so its DC transfer, monotonicity and supply are the same (I_lsb 1.123 / 1.128 / 1.119 uA, span 1.603,
  supply 367 / 491 uA at codes 8 / 119, tt) and the ring bench was not rerun. No attempt on the circuit was needed.
- Not run: whether the same undamped mode touches other trap benches that read a current or a charge a step (the
  loop bench at ff reads vctrl taking -1.74 fC in the jump cycles where the pulses carry 0.3 fC, ff-wander-pfd).

## The pump's idle supply at ss: measured under the 0.3 mA budget
- The row cp-budget-ss held an estimate (0.9 of 326.5 uA, XRG at l = 35.8). benches/cp_mismatch.sp on the current
  analog/cp.spice (XRG at l = 37.8; design runs build/run/blk/cp_tt, cp_ss, cp_ff): idle supply 267.2 / 294.3 /
  250.6 uA at tt / ss / ff, under the plan's 0.3 mA at every corner (ss by 1.9 %); Icp 174.1 / 195.6 / 159.7 uA
  (tt 176 was an estimate), mismatch over vmid +-0.1 V 0.012 / 0.021 / 0.010 %, leakage 0.005 / 0.011 / 0.006 nA,
  standby 0.65 / 5.5 / 0.23 nA. The row is gone; no attempt was needed, so the pump's match was not touched.

# LR-7: the model bench without its retry

## The model bench's source-stepping retry kept lr7-model-ring open
- Failed: the model bench ran a point on a false operating point once more with source stepping (the design review
  of the calibrated loop, CR-5: the row stays open while the retry stays), and the model, outbuf and standby decks
  did not check the logic's storage nodes at their operating points.
- Cause: the retry was a guard from the time when vmid had two solutions; since RR-1 it fired at no point at any
  corner (the clean-clone CI run of commit 1f1c6e1), so it only hid a false point the bench should fail on.
- Fix: ring_session fails the run on a false point (vmid, or a logic storage node off its reset state at the
  operating point, or a figure not printed); outbuf's enable flop (master mb high, slave s low with clk_oe low) joins
  the reset state that the loop, ring and model benches check; the standby and outbuf decks check their storage
  nodes before they print. Runs: `signoff sim signoff/mdll.toml model --corner tt` (bandwidth 3.48 MHz, jitter
  2.70 ps, relock 580 ns, preset error 0.73 %, cold start 87.6 us, the figures of before), standby (0.72 uA, op_ok 1)
  and outbuf (duty 50.03 %, 20 samples 48.67 to 51.56 %) at tt, build/signoff/mdll.sim.*; the other corners in the
  release's CI.

## Task ci: the loop bench's time and the main job's progress
- What failed: the loop bench at ff took 23.7 minutes in the clean-clone CI run of commit 1f1c6e1 (band pick 7.1,
  start check 1.1, closed loop 15.5), over the project's 20 minutes a corner; `make loop` printed nothing for about
  20 minutes until its figures.
- Cause: the band pick's first pair of bands per corner was that of the DAC's span of 1.80 (4, 5 / 5, 6 / 3, 4 at
  tt / ss / ff); on the span of 1.60 800 MHz lies a band higher at each corner, so every corner ran a second session
  round (design run build/run/ci_ff_before at ff: bands 3, 4, then 5, preset band 5 code 57; build/run/rr1/loop_tt,
  loop_ss). The detector's run 3, which fed printed figures only, ran beside the closed loop (the detector 8.4
  minutes against 3.2 without it). The closed loop itself is 465 ns at 25 ps steps: the step count is set by TMAX
  (60 ns of it: 2510 timepoints, 5.7 Newton iterations each, 26.7 s of the 82.5 in its two operating points, design
  run build/run/ci_acct), about 10.5 minutes at ff and 15.5 under CI's load.
- Fix: the pairs 5, 6 / 6, 7 / 4, 5 (one round); run 3 in the model bench's detector session at N = 8; the pump's
  and the PFD's decks from the bench's start beside the band pick; the closed loop saving only its ten written
  vectors (about 0.9 GB less memory, no faster). At ff 15.1 minutes at a load of 10 to 26 (build/run/ci_ff_after:
  band pick 4.0, start check 0.7, closed loop 10.4) against 15.0 at a load of 2 to 6 before, every figure the same
  to the printed digits (preset band 5 code 57, start band 5 code 49, lock_ns 89.9993, spe_ps 21.2497, spur_dbc
  -34.272, step_err_pct 10.1297, clkout_min_phase_ps 577.481) but det_curve_g_lo / _mid, now the model bench's; at tt
  8.8 minutes at a load of 7 to 8 (build/run/ci_tt_after), at ss 8.1 at a load of 5 to 9 (`signoff sim signoff/
  mdll.toml loop --corner ss`, build/signoff/mdll.sim.loop: every row as in the clean-clone CI run of commit 1f1c6e1,
  step_match 56.07 %, which stays pending). The model bench at ff with run 3: 12.8 minutes at a load of 5 to 9
  (build/run/ci_model_ff; 15.3 in the clean-clone CI run of commit b32b5c6 without it). Progress goes to stderr (benches/run.py: Progress,
  watch_loop). Not a fix: the direct Newton's iteration limit (itl1 = 1000: no convergence, 4671 iterations against
  3771) and noopiter (the same op.raw, 100 iterations fewer, but op_homotopy could no longer show a direct
  solution; build/run/ci_op_v0 to v2) were left out.

# The PFD's supply against the plan's budget (pending row pfd-budget)

## PFD supply: where the current goes, and the bench's figure against the loop's
- Run: a short deck of one PFD with each part on its own supply (the receivers of ref and fb, the two up/dn flops,
  the reset AOI21, the up and dn drivers, pd_wide's input inverters and copies, its request flops, its arbiters and
  xor, the pec chain with flip-flop B, the static control), 21 ns, current averaged over 10 to 20 ns as
  benches/pfd_overlap.sp does; about 7 s a run (design runs build/run/pfd/a0_tt, base_a_tt, fine_base_ff; the +-20,
  +-30, +-100 ps, loop_en-low, standby and recovery instances added in base_a_tt: 400 s; the deck's generator and
  the variants' netlists are build/run/pfd/gen.py, pfd_*.spice, not committed).
- At pfd_overlap's sources (ref 100 MHz, fb 800 MHz, 125 ps ramps) the deck reads pfd_bench's figures (107.44 uA,
  t_ov 0.2047 ns, corrections at +-20 ps 26.25 / -25.94 ps at tt). Of the 107.4 uA at tt: fb's receiver 30.7, fb's
  flop 18.5 (clocked at 800 MHz while held reset), pd_wide's request flops 10.5, the pec chain and B 10.1, pd_wide's
  input inverters and copies 6.6, up's and dn's drivers 5.7 each, ref's flop 5.2, the reset gate 4.6, arbiters and
  xor 4.4, ref's receiver 3.8, control 1.5. At ff (112.4 uA): fb's receiver 32.5, fb's flop 19.7. Inside fb's
  receiver at tt (build/run/pfd/rcvsplit_a): input inverters 15.6, cross-coupled pair 9.0, output inverter and its
  dummy 6.1.
- Failed (a finding on the bench): in mdll_core the PFD's ref input is ph and its fb input repd, both ring stages at
  800 MHz, where pfd_overlap drives ref at 100 MHz. With both inputs at 800 MHz as sines of the ring's levels and slew
  (0.48 to 1.78 V, 10-90 % 369 ps: a stand-in, estimate) and comparisons at 100 MHz, loop_en high, the PFD draws
  169.3 / 160.0 / 185.0 uA at tt / ss / ff (build/run/pfd/b0_tt, baseb_ss, baseb_ff): each receiver 41.5 and each
  flop 18.6 uA at tt; inside a receiver the cross-coupled pair takes 23.9 uA, fighting the input inverters through
  the slow edges (input inverters 11.4, output 6.3; rcvsplit_b). So the receivers and flops (120 uA of the 169 in the
  loop) are where the current goes, and they run at 800 MHz while the PFD compares one edge in eight.
- Cause: the receivers and the up/dn flops' clocks run on every ring edge; only the window of pd_en matters.

## PFD supply, attempt 2: receivers on only while the window is open
- Changed (design runs build/run/pfd/g1*, s3*; not kept): the receivers' headers, footers and hold devices take
  their enable from the window instead of en: first from armb through two inverters (g1), then from the pec chain's
  pgb (the NAND2 of pd_en and run) through two inverters of 3.36 / 0.84 and 1.26 / 3.36 um (s3), which leaves rstb's
  release 124 ps after pd_en at tt, as before (g1 moved it to 147 ps). Inputs' devices unchanged.
- Figures (s3): 79.8 / 77.8 / 82.8 uA at tt / ss / ff at pfd_overlap's sources, 80.8 / 78.3 / 84.7 at the loop's
  (s3_a_tt, s3a_ss, s3a_ff, s3b_tt, s3b_ss, s3b_ff); at tt t_ov 0.2047 ns, corrections at +-20 ps 26.26 / -25.93,
  pd_wide 0 at +-30 ps and 1 at +-100 ps, every flop at its reset state with loop_en low, standby 61.6 nA (s3_a_tt;
  ss and ff not run with the checks).
- Failed: the receivers take 125 ps (tt) and 166 ps (ss) after pd_en to turn on, out of the window's lead (250 to 316
  ps in the loop). With pd_en 312 ps before fb, a late ring's correction is cut from 200 ps of error and capped at an
  up width of 415 ps from 250 ps at tt (up width 397.5 / 413.7 / 415.1 ps against the kept PFD's 407.9 / 448.0 /
  457.4 at 200 / 240 / 250 ps, build/run/pfd/late_*_tt), where the kept PFD is linear to about 330 ps (past about
  380 ps it misses the ref edge: at 400 ps up stays low and dn is 580 ps wide, the other sign, late_base_400_tt); with pd_en
  only 100 ps ahead up and dn rise 15.3 ps late (dup_l100_ps, -0.02 before). And the input load moves: through a
  stand-in source of 2 kohm and 10 fF (estimate) the ph/repd pin crosses 1.65 ps earlier outside the window and, at
  the compared edge, 1.22 ps later with g1 at a 250 ps lead (tim_g1_lead250_tt), 0.18 ps later with s3 at ss
  (tim_pfd_s3_l250_ss), equal at tt with 312 ps.
- Cause: pd_en is the only enable and it opens 250 to 316 ps before the compared edge; the receivers' headers (18 um
  of pfet gate) need a gate and two stages behind it.

## PFD supply, attempt 3: the receivers' outputs gated, so the flops are clocked only in the window
- Changed (design runs build/run/pfd/n2*; not kept): the receivers stay on; each output inverter and its dummy become
  a NOR2 with pgb (xb-side devices as the inverter's, 1.26 / 0.64 um; pgb-side pfet 2.52 um in series at VDD), so
  the flops' clocks toggle only while the window is open; rstb's release unchanged (124 ps at tt, go_n2_tt); the pin
  crossing through the stand-in 26.809 ps at the compared edge (26.808 before), 26.836 outside (tim_n2_tt).
- Figures (n2_a_tt, n2_a_ss, n2_a_ff with every instance; n2b_*): 90.4 / 86.8 / 94.4 uA at tt / ss / ff at
  pfd_overlap's sources, under the budget; t_ov 0.2045 / 0.2953 / 0.1485 ns; corrections at +-20 ps 26.66 / -25.71
  (tt, 26.25 / -25.94 before), 25.88 / -24.45 (ss), 26.72 / -27.22 (ff; 26.4 / -24.1 and 26.9 / -26.1 in the PFD's
  earlier design runs pa2_ss, pa2_ff); pd_wide 0 at +-30 ps and 1 at +-100 ps, every flop at its reset state with
  loop_en low, at every corner; standby 61 / 114 / 44 nA.
- Failed: at the loop's conditions 131.6 / 122.3 / 145.1 uA (the receivers' front ends still run at 800 MHz:
  24.1 uA in fb's at tt even at pfd_overlap's sources), and a late ring's correction is clipped where the kept PFD is
  linear: the gate opens as pgb falls (65 ps after pd_en at tt) through a series pfet, so an early ref edge is caught
  only at the gate's opening: up width 468.3 / 498.3 / 507.6 / 511.6 ps against 473.6 / 513.5 / 541.8 / 580.5 at
  180 / 220 / 250 / 290 ps of error at ss (late_pfd_n2_*_ss, late_base_*_ss; pd_en 312 ps before fb: the loop's
  260 ps at ss moves the clip about 50 ps lower, not run), 446.4 against 457.4 at 250 ps at tt; with pd_en 100 ps ahead up and dn rise 13.1 ps
  late at ss (2.9 at tt). The loop's starts (180 to 288 ps of first error) and the detector's run over -110 to +220
  ps lie in that range, so the loop benches would see another detector; they were not run.
- Cause: as attempt 2: anything that keeps the ring edges from the flops outside the window must open within the
  window's lead, and the only enable, pd_en, gives 250 to 316 ps.
- Left: the kept PFD (107.4 / 104.2 / 112.5 uA at pfd_overlap's sources, 169.3 / 160.0 / 185.0 at the loop's). Next:
  an enable for the receivers that opens earlier than pd_en (a window from selcnt some 450 ps or more before the
  compared edge, the PFD's pins unchanged), then attempt 2's circuit, which is under the budget at the loop's
  conditions too; and pfd_overlap with ref at 800 MHz, as ph is in the loop, so that the bench reads the loop's
  current.

## The RTL in the transistor loop (d_cosim with Icarus)

### An operating point and a transient in one ngspice session start the Verilog twice
- Failed: the loop deck with `op`, `write op.raw`, then `run` (design run build/run/rtl_dbg, two reference cycles):
  ngspice printed "This VVP simulation has already run and can not be reused" and, in the transient, "mismatched
  XSPICE/co-simulator input counts: 3/0" and "output counts: 17/0": the logic never ran, and every control stayed at
  d_cosim's initial 0 (en and hold_mid low: the core asleep).
- Cause: each analysis initialises the d_cosim instance again, and Icarus's library runs one simulation a process.
- Fix: no separate op: the deck runs the transient alone and writes op.raw from its first point (linearize on the
  print step, TSTOP/2, gives the points 0, TSTOP/2, TSTOP; the first is the transient's operating point). A first try
  wrote op.raw at a `stop after 2` pause: ngspice printed "doAnalyses: Too many iterations without convergence" for
  the pause, a line that benches/spice.py rightly reads as a failed run, so it was dropped.

### d_cosim's outputs are 0 at the operating point, whatever the RTL's reset says
- Found before the first run (ngspice's d_cosim code model: at time 0 it takes the inputs and leaves the outputs at
  their initial 0; the Verilog first steps at the first time step): en, n1 and hold_mid, high at reset, would read 0
  at the operating point, so the core would start asleep at N = 6 with vctrl free.
- Fix: the wrapper puts out those three inverted and XSPICE inverters turn them back; the bench checks every control
  at the operating point against the logic's reset levels (op.raw) and in the run until PRESET (preset_order).

### The wrapper's first hand-over shortened the RTL's PRESET to 33 ns
- Failed: the first wrapper (tb/loop_ctrl.sv) handed the logic's clock to refclk once STATUS read PRESET; in Icarus
  alone with an ideal refclk from 10 ns (the check that became tests/test_run.py's
  test_the_wrapper_presets_on_refclks_edges) start_n rose at 40 ns with the codes set at 7.3 ns: 32.7 ns of PRESET
  against the RTL's 50.
- Cause: PRESET's hold counts clock edges from the one that enters it; the bench clock's edges between that entry and
  the hand-over counted as reference cycles.
- Fix: the hand-over at a fixed count, after WAIT's 31st edge (WAKE_EDGES - 1), so that refclk's first edge enters
  PRESET as in the part; the codes then change at 11.0 ns and start_n rises at 61.0 ns at the core (49.99 ns,
  build/run/rtl_dbg at tt), and the ring starts on the reference's seventh edge.

### The logic's flow missed setup at the slow corner after CTRL's new bit
- Failed: `make flow` (python3 flow/run.py, build/flow) with CTRL bit 3 in mdll_ctrl: setup slack -0.3571 ns at the
  slow corner (hold 0.0860 ns, 0 DRC violations; 14.9 minutes on 2 cores), against +0.1025 ns in the clean-clone CI
  run of commit 1f1c6e1.
- Cause: the worst path is not the new bit's: mdll_fit's set-up cycle, from the band's sum y_sum through
  80 (512 N - 3 Y), its magnitude and the reach compare into the reach flop, 9.9 ns of the 10 ns period at the slow
  corner; it met by 0.10 ns before, and the new netlist's placement lost that margin.
- Fix: |num| and den are registered a cycle earlier (mdll_fit's F_MAG state, three cycles more a band in a
  calibration of about 8700); the logic bench's 17 cases pass, and the flow meets its rows again: 0 violations, setup
  slack 0.1973 ns, hold slack 0.0755 ns (python3 flow/run.py, build/flow, the worse of slow and fast).

### The closed loop with the RTL took 2.3 times as long at tt
- Failed (against the brief's "keep the extra time small"): design run build/run/rtl_tt took 16.7 minutes for the
  closed loop (whole bench 19.2) against 7.41 for the unchanged deck at the same codes, run beside it
  (build/run/rtl_before_tt, band 6 code 43), both at a machine load of about 10 to 16 of 8.
- Cause: ngspice cuts trtol from 7 to 1 when XSPICE 'A' devices are present ("Reducing trtol to 1 for xspice 'A'
  devices" in its log): 30170 time points for 525 ns against 19603 for 465 ns (57.5 against 42.2 a nanosecond); the
  rest is the 60 ns of PRESET before the start and the logic's own cost a step.
- Fix: `.option xtrtol=7` in benches/loop_tran.sp, the truncation that every transistor deck here uses: the 'A'
  devices are the logic and its bridges, not analog code models. With it (design run build/run/rtl_tt2) the closed
  loop at tt took 7.7 minutes at a load of about 5 and 22072 time points (12.6 % more than the unchanged deck: the
  60 ns of PRESET); the figures moved little against trtol 1 (rtl_tt): lock 70.0 / 70.0 ns, static phase error
  11.31 / 10.46 ps, spur -41.19 / -41.37 dBc, clkout's shortest phase 579.4 / 581.4 ps, step_err 2.40 / 0.01 %.

# Task wnd: the settled error's wander at ff (ff-wander-pfd)

## The closed loop's time step, not the circuit: the pump's charge a cycle hung on the step grid
- Failed: at ff the loop bench's settled error jumped between two levels in single cycles (widest deviation 4.64 ps,
  9.14 ps peak to peak in the settled window; the bench as it was, trap, largest step tper / 50 = 25 ps: design run
  build/run/wnd/trap_ff, the same figures as the clean-clone CI run of commit 1f1c6e1).
- Run apart (ff, the loop deck of trap_ff with only its method or step changed; the bench's analysis on each):
  - gear at 25 ps (gear_ff): worse, not a fix. The bench's analysis stops on "two up pulses in one reference
    cycle": in 19 of 45 cycles a second up and dn pulse, up to 1.78 V, starts 1050 to 1125 ps after the reference
    edge at the mux, after pd_en has fallen (884 to 889 ps); errors read on fb alone: first 275.5 ps raw (207.4 on
    trap), widest deviation 14.11 ps, 25.61 ps peak to peak. Gear was not run at a fine step, so whether those pulses
    are gear's at 25 ps alone was not run apart; trap at 5 ps has none.
  - trap at 25 ps: the charge that lands on vctrl a cycle less the pulses' charge, C dv - Icp (w_up - w_dn), took
    values set by the place of the step grid on the edges (cycles 17 to 43): 2.4 to 3.1 fC where up's fall crossed
    12 to 16 ps after the last time point, 1.1 to 2.0 fC at 5 to 10 ps, 0.6 fC at 21 ps; the error's threshold near
    -72 ps was where that place moved. Each pulse had 6 points (25 ps apart) over its 150 ps.
  - trap at 25 ps with `.option trtol=1` (trtol1_ff, median step 15 ps): 4.06 ps widest deviation, 6.90 peak to
    peak, the charge's excess 1.1 to 1.6 fC: less, not gone.
  - trap at 5 ps (trap5_ff): widest deviation 0.09 ps, 0.11 ps peak to peak, the excess 1.17 to 1.18 fC in every
    settled cycle (the pump's own charge beside the widths, the same every cycle).
- Cause: the closed loop's largest step, tper / 50 (the rule for frequency), is too coarse for a phase error read to
  the picosecond: the pump's charge a cycle depends on where the step grid falls on the switching edges, by about
  1.5 fC (Icp x 10 ps), and the loop followed it. Not the pump's switch drives, and not trapezoidal ringing: the share
  of steps where vctrl's change flips sign was about half in every cycle at 25 ps, jump or not, and 0.02 to 0.07 at
  5 ps.
- Fix (benches/run.py, STEPS_PER_PERIOD): the closed loop runs at tper / 200 (6.25 ps at 800 MHz, the rule for
  jitter), trap as before. At ff (fix_ff: that loop deck run, build/run/wnd/trap6_ff; the bench's other decks,
  byte-identical, read from trap_ff): widest deviation 0.12 ps, 0.15 ps peak to peak, settled error -66.82 ps
  (-73.24), static phase error 15.41 ps (21.25), spur -36.46 dBc (-34.27), lock 50.1 ns (90.0), first error 154.2 ps
  raw (207.4), g 0.398 against the model's 0.372, step_err_pct 6.53 % (10.13), power 8.61 mW (8.65). The closed
  loop's run took 1115 s against 576 s (74975 steps against 19892; each beside one other run).
- At tt with the fix (design run build/run/wnd/fix_tt, the whole bench, one worker): widest deviation 0.26 ps, 0.32 ps
  peak to peak, settled error -65.26 ps, static phase error 10.56 ps, spur -41.35 dBc, lock 70.0 ns, g 0.239 against
  the model's 0.251, step_err_pct 5.02 % (0.63 % in the clean-clone CI run of commit 1f1c6e1 at tper / 50), power
  8.36 mW; the closed loop's run 1080 s. ss was not run.
- The step's choice: trap at tper / 100 (12.5 ps, trap12_ff, 656 s) also read a flat settled window at ff (0.004 ps),
  but its first error (165.9 ps raw) and static phase error (14.52 ps) lie 11.7 and 0.9 ps from tper / 200's, where
  tper / 200 and tper / 250 agree within 1.3 and 0.12 ps; 12.5 ps divides the reference period, so its grid may sit
  still on the locked edges by chance. The closed loop costs about 9 minutes more a corner (dr9-ci-time).
- Not run: the detector bench (benches/detector.py) runs its closed-loop sessions at 50 steps a ring period too; its
  run 3's scattered charges and injected periods at ss (step_match, above) may carry the same grid effect.

## The merge: the closed loop at tper / 100, not tper / 200
- Failed: tper / 200 (the wander's fix above) took the closed loop at ff from 576 to 1115 s (design runs
  build/run/wnd/trap_ff, fix_ff, under load), which with the RTL's PRESET would put the loop bench at ff over the
  project's 20 minutes a corner.
- Cause: the closed loop's time is set by its largest step (the loop bench's time work: 5.7 Newton iterations a step).
- Fix: tper / 100 (12.5 ps), whose settled window at ff was flat (0.004 ps widest deviation, build/run/wnd/trap12_ff)
  at 656 s, its static phase error 0.9 ps from tper / 200's. The release's CI reads the widest deviation at every
  corner; tper / 200 stays the check where a figure rests on a step finer than that.

## The closed loop at tper / 100 with the RTL in the deck: about 21 minutes at tt
- Failed: on the merged tree (the RTL's d_cosim in the loop deck) the closed loop at tper / 100 simulated 50 of its
  525 ns in 2.3 minutes at tt alone on the machine, 101 ns in 4.1 (design run build/run/merge_tt, stopped): about
  21 minutes for the closed loop, the bench over the project's 20 minutes a corner.
- Cause: with xtrtol = 7 the deck's steps are bound by the cap, so halving the cap doubles the steps; the wander's
  runs (about 14 % more time at tper / 100) were on the deck without d_cosim, where truncation bound them already.
- Fix: not made; the bench runs tper / 50 and the wander stays pending (ff-wander-pfd) with its cause and the
  finer steps' figures.

# The range at slow and cold (issue 23)

## Band 7 code 119 at 605 MHz at ss, 1.71 V, -40 C: no 800 MHz at any tuning current
- Failed: the range bench at the crossing ss 1.71 V -40 C with high passives read band 7 code 119 at 600.7 MHz
  (design run build/x/base_range_ss_171_m40_high of ring_bench.py range); at ff 1.71 V 105 C with low passives band
  0 code 119 came only 5.8 MHz above band 1 code 8 (base_range_ff_171_105_low). The CI corners pair slow
  transistors with 105 C and fast ones with -40 C, where the spreads cancel; no crossing was run before.
- Cause, two parts: (1) the tuning current was bias's beta-multiplier current, PTAT and 1/R: 212 uA into vi's diode
  at code 119 at ss cold, 451 uA at ff hot with low passives (tuning chain DC, build/x/ch/base). (2) More current did
  not help: with an ideal current added into vi's diode, 412 uA gave 773 MHz (build/x/sw, the core's ring), the
  delay cell's tail node sat at 0.25 V (0.12 V at 412 uA; build/x/probe) because the standard input pair's Vgs at
  slow and cold is large, so the tail legs left saturation and the top went flat.
- Fix: (1) dcell's input pair on the kit's LVT nfet, drawn again (DRC, LVS clean; stage_delay 75.1 ps at tt, helper
  run); (2) bias's tuning current I_t = Vgs / Rc - I_p / 2 from a weak-inversion nfet (higher at cold and slow
  transistors, lower at hot), the pump's reference left on I_p; (3) vi's output diode 16 tail units (the ring's
  current doubled for the DAC's); (4) the DAC's span back to 1.80 (K0 131) for the band 0/1 overlap; (5) vi's Rdeg
  29 um for the loop's reach at the fast corners' flat top (below). Sized on a sweep of the core's ring with an
  ideal current at the 20 crossings (build/x/swlvtd) and the chain's DC (build/x/g, chain_t3b): predicted and
  measured agreed within 1 MHz at ss cold (861.5 against 862) and ff 1.89 V -40 C low (525.0 against 526).

## injmux's pairs on LVT too: mux_skew 32.4 ps at tt
- Failed: LVT pairs in injmux as well as dcell (helper's run, mux bench at tt): mux_skew 32.43 ps against CI's 10.44
  (a listed miss), band 0 rising; the ref path gained about 75 ps at band 0, the fb path 26 ps.
- Cause: the mux's window loads and ref-switch trim were set for standard pairs; LVT moved the two paths unequally.
- Fix: injmux keeps its standard pairs; dcell alone LVT gave 757 / 824 MHz at 312 / 412 uA at ss cold, against 792 /
  863 with both (build/x/swlvtd, swlvt), and the tuning current makes up the rest.

## The first tuning-current law left loop_range at 3.54 % at ss and 3.51 % at ff
- Failed: I_t = Vgs / Rc alone (with the 16-unit diode and span 1.80) put band 7 code 119 at 1011 MHz at ss and its
  reach up to 1.3 V at 3.54 % (ring bench design run build/x/n1_ring_ss); with I_p / 2 subtracted, ss read 5.44 %
  but ff 3.51 % (band 7 code 119 at 1729 MHz) and tt 4.37 % (build/x/t3b_ring_*).
- Cause: the top points of the fast and hot rings sit where the ring's frequency barely rises with current (the
  slope d ln f / d ln I about 0.15), and vi's gain at ff (0.56 /V) moved the current only 20 % up to 1.3 V.
- Fix: I_p / 2 subtracted (less current at hot) and vi's Rdeg 47 -> 29 um (gain 0.95 / 1.11 / 0.85 /V at tt / ss /
  ff from 0.60 / 0.63 / 0.58): loop_range 5.77 / 6.86 / 4.81 % (build/x/t3c_ring_*).

## The tuning-current branch at 10 uA: vi's current settled only after a microsecond at ff
- Failed: I_t at 10 uA (Rc 55 kOhm, 2-unit diodes) to save the bias block's supply: vi's tail current within 0.2 %
  only 999 ns after en at ff (bias_start, build/x/bstart/new2), against 109 ns at 20 uA.
- Cause: not isolated; the output node no with half the gm took longer to settle than the wake bypass's window, and
  the low-pass (2.2 MOhm, 0.5 pF) then carried the rest.
- Fix: 20 uA kept (the bias block draws 127 uA at tt, over the plan's 0.1 mA; bias_start, build/x/bstart/t3c).

## The closed loop at ss did not settle with the pump at l = 37.8
- Failed: the loop bench at ss on the new ring and tuning law, the pump's XRG at l = 37.8: the error still -48.1 ps
  at the end against a settled -61.6 +- 10 ps ("lock_slow: not settled"), and step_match 27.2 / 31.9 % at tt / ff
  (this machine's sign-off run of commit 52752d5, build/signoff/mdll/spec/loop).
- Cause: the loop gain g = Tref kt Icp / C rose with the ring's gain kt (the LVT pair and vi's larger gain give the
  ring more MHz a volt), so the loop sat nearer its sampled limit and rang after the step.
- Fix: XRG at l = 43.7, the pump's current 0.75 of what it was (130.6 / 143.3 / 122.6 uA at tt / ss / ff): lock
  70 / 110 / 60 ns, static phase error 13.37 / 12.49 / 16.16 ps, spur -40.34 / -40.65 / -37.84 dBc, step_match
  12.4 / 27.0 / 57.7 % (design runs build/x/icp75_tt, icp75_ss, icp75_ff of the range work); step_match stays a
  listed miss, now at ss and ff. The model's bandwidth at ff, the corner with the least, 2.39 MHz (N = 8; 3.71 and
  2.48 at N = 6 and 7; model bench design run build/run/model_ff), inside 2 to 10.

## ss, 1.71 V, -40 C: the transistor loop at N = 8 does not lock
- Failed: the loop bench at the crossing ss_171_m40_high (band 6, N = 8): from 222.8 and 123.9 ps slow the ring
  loses the window after the first injection and vctrl runs to the rail ("no fb edge within half a period",
  design runs build/run/loop_ss_171_m40_high, loop_ss_171_m40_high_s120, pump at l = 37.8); with the pump at
  l = 43.7 the same, from 222.8 and from 76.7 ps slow (build/run/loop_ss_171_m40_high_icp75, _s60: there the
  injected edge came back 392 ps after fb's own rise and the ring lost 420 ps before the window shut).
- Cause: at slow and cold the select path is slow: the window shuts about 480 ps after fb's own rise, while the
  injected edge comes back round the ring 562 ps after ref, about 370 ps after that rise at this start (ref 80.58 ns,
  fb rise 80.78, the injected fb fall 81.14). fb is low again before the close has gone through the receiver, so the
  window (fb low) stays open, the mux holds ref's high level and the ring stops until ref falls (81.2 to 86.3 ns in
  _icp75; the next fb rise 82.38 instead of near 81.77 in _s120). The counter's windows then fall out of step with
  ref, no later ref lies in a window, the PFD reads the ring slow and vctrl climbs past 1.25 V, where the pump's sink fails (at ss 1.71 V -40 C, 11 uA at 1.3 V against 105 uA at
  vmid with XRG at l = 37.8, the loop bench's pump deck in loop_ss_171_m40_high; 31 against 80 uA at l = 43.7, the
  same deck in build/x/cpsc: the replica amplifier's nfet pair leaves saturation and its pfet pair is off), so vctrl
  stays at the rail.
- Tried, the receivers and gates (design runs build/x/diag/* of the slow-and-cold work: the loop deck of
  build/run/base_sscold cut at 105 ns, selcnt changed in it, each read at the first injection, where the ring came
  254 ps late at tmax 10 ps): the fb receiver's nfet on LVT (ap fell 178 ps after fb's own rise against 204), the sel
  gates and select drivers' nfets on LVT, the sel_p gate and driver 1.5x, the receiver's nfet 1.4 um, and the two
  receivers cross-coupled into a latch (each one's output in the other's stack): none shut the window before the
  injected edge was back; the latch's larger fb devices slowed the ring (the start 306 to 441 ps late). fb's high
  pulse there is 310 ps, fb rises slowly (10-90 % about 300 ps) and the receiver's high threshold costs about 150 ps
  of it, so no sizing of this path closes in time.
- Tried, a close timed from the reference edge inside the sel_p gate (an inverter of refclk in series with ap's
  stack, in parallel with ap's pull-up): the loop at ss, 1.71 V, -40 C acquired (design run build/run/rg_ss_171_m40_high,
  and at tper / 100 build/run/rg100_ss_171_m40_high: lock after the start 130.0 ns, settled error -53.0 ps), but the
  gate's third device moved the opening 9 ps and the close at lock 9 ps, the start's release came earlier, and at ff
  the error before the step settled 13.6 ps from the settled window's (lock_slow failed, build/run/rg_ff); not kept.
- Fix: a backstop on the decode latch's output, not on the timed path: Lr = Li.!rd (one NOR on !Li and refclk
  through two inverters at L = 0.3) in place of Li at the sel_p gate. Once S2 is set the window shuts at the latest a
  fixed time after the reference edge and stays shut until refclk falls, so ap opening again no longer reopens it;
  the start (S2 low) and the locked loop are timed as before (at ff Lr falls 30 ps after sel_p at lock, design run
  build/x/ff/lr2L). At ss, 1.71 V, -40 C the first injection's window shut 97 ps after the injected edge's return
  (the ring waits on ref's high level that long) and the loop acquired: 282.7, 231.3, 153.6, 70.4, -6.4 ps at the
  first five comparisons (design run build/run/lr_ss_171_m40_high, tper / 50).
- Figures (design runs of the loop bench at tper / 100): from 257.9 ps slow (raw) the error overshoots to -78.5 ps
  and comes back to the settled -49.9 ps, within 10 ps of it from 250.0 ns after the start (the loop's gain there is
  low: the ring at 0.21 /V against 0.46 / 0.52 at tt / ss); after a 110 ps step at edge 40 within 10 ps in 30.1 ns;
  the settled window: widest deviation 3.00 ps, 799.999 MHz, static phase error 14.65 ps, spur -41.31 dBc, power
  8.65 mW, clkout's shortest phase 560.3 ps after clk_oe, no pulse lost, vctrl 0.854 to 0.948 V (build/run/
  lrlong_ss_171_m40_high, 70 cycles with the step at edge 40). The bench's own 46 cycles (lr100_ss_171_m40_high):
  the same start, the error at -78.3 ps at the step (edge 14), so its lock_slow fails there; after the step 70.1 ns.
  Neither prints lock_ns: the model's decay fit finds no decay after the step at this crossing (the error returns in
  one cycle, then creeps by 0.5 ps a cycle). At tt, ss and ff the loop bench at tper / 50 on the backstop (lr_tt,
  lr_ss, lr_ff): lock 60.1 / 130.0 / 60.0 ns, static phase error 13.70 / 12.09 / 15.58 ps, clkout's shortest phase
  580.1 / 578.0 / 590.1 ps (70.0 / 110.0 / 60.1 ns and 13.37 / 12.49 / 16.16 ps in the clean-clone CI run of commit
  2647e3a): the backstop shortens the first injection's stall there too.
## mux_skew 45.6 ps at tt after the range work
- Failed: the drawn cells' mux bench at tt read mux_skew 45.63 ps against 3 (a listed miss at 10.44 before;
  build/signoff/ringcells.sim.mux), 45.63 / 31.62 ps at tt / ss in the clean-clone CI run of commit 90ca9e2, where
  the ff run stopped at 6.7 of 7.6 ns (Timestep too small at a static bias node of a vi copy; the same in a rerun of
  its deck, build/x/muxff). The same bench on the cells of commit db731a2 with the new tuning chain read
  42.4 ps, on the LVT dcell with the old chain 13.2 ps (the range work's sim runs in its worktrees).
- Cause: the new tuning chain puts more tail current into band 0 (the DAC's span 1.80 and vi's larger gain), where
  the mux's window closes while its output is still crossing (RR-5); the LVT pair alone moved it little.
- Not fixed: the listed row ringcells:spec:mux_skew carries the new figure; its next step stands (the idle ref
  gates held in injmux, select edges kept off the mux's crossing).

## CI at 100 minutes: the loop bench at ff at its 30-minute time-out
- Failed: the CI run of commit 85d1ef4 ended after 6050 s with the loop's configuration failed; the loop bench read
  30.0 / 23.2 / 25.5 minutes at ff / ss / tt, the model bench 37.0 at ff, the crossings' configuration 38.5 minutes
  beside them.
- Cause: the crossings' configuration (three ngspice processes for 38 minutes) ran beside the loop's four slots and
  the drawn cells' two, so the loop's benches waited for cores; the closed loop alone takes 12.6 minutes of one core
  at tt (100 ns of the deck in 144 s, 4129 steps at 25 ps; the same with the old tuning chain or the old dcell:
  design runs build/x/spd/new, old, olddc of the range work), 17.8 at a load of 5 (design run build/run/icp_tt).
- Fix: the crossings' configuration starts once the drawn cells' run has ended (Makefile, signoff), and the
  detector's curve at N = 8 (RR-3, printed only) left the model bench for `make detcurve` (the session at N = 8 took
  14.4 minutes at ff against N = 7's 7.9, design run build/run/model_ff). Not enough: in the clean-clone CI run of
  commit 90ca9e2 sign-off starts the benches in its rows' order (ring, outbuf, standby, then the loop), so the three
  loop benches ran beside the model bench's three and the crossings, at a load of 10 to 14; tt and ss took 26.3 and
  24.0 minutes, ff met the time-out at 30 with its closed loop at 35 of 46 cycles (band pick 9.2 minutes), the
  only rows not measured in that run (the rest met or listed). The loop bench's time-out is now 45 minutes, as the
  model bench's; its minutes over the project's 20 a corner stay listed (dr9-ci-time).

## The model fault's patch stopped applying
- Failed: in the clean-clone CI run of commit 2647e3a every spec row was met or listed, but the faults check erred:
  tests/faults/model_cp_mirror_quarter.patch's hunk no longer matched analog/cp.spice (XMPdio's comment, edited with
  the pump's new current), so the loop's configuration read SIGNOFF FAIL.
- Cause: a planted patch carries its line's comment; no test applied the patches to the tree.
- Fix: the patch regenerated on the new line (its header's figures from sign-off's faults check on a clean clone of
  commit f28b08c: 1.04 MHz patched, 2.77 clean), and tests/test_faults.py applies every planted patch (dry run).

# The model against the transistors at ff (issue 28)

## step_match 57.65 % at ff: the closed loop's step, then the chain's samples in the model
- Failed: step_match 57.65 / 26.99 / 12.41 % at ff / ss / tt in the clean-clone CI run of commit 2647e3a, and
  57.65 % at ff on that tree again (design run build/run/base_ff of this work): g from the transistors' corrections
  0.482 against the model's 0.204, while their gain split agreed (detector, pump, ring over the step's cycles: 0.351
  against 0.337) and the decay fits read 0.345 against 0.267.
- Cause 1, the transistor run: at tper / 50 the settled error wanders from cycle to cycle (widest deviation 8.06 ps at
  ff, the step grid on the pump's edges: the settled error's wander at ff, above), and the least-squares line of each
  correction on the one before takes every cycle after the step, the settled ones too, so the wander pulls the
  slope toward zero and g toward 1 (0.473 from the errors of base_ff over all 31 cycles, 0.26 to 0.35 over the first
  10 to 15). Attempt 1, the closed loop at tper / 100 (design runs build/run/lr100_ff, lr100_ss, lr100_tt on the
  circuits of commit 5964339): widest deviation 0.12 / 0.71 / 0.39 ps at ff / ss / tt, g 0.233 / 0.181 / 0.161 on
  the transistors against the model's 0.205 / 0.165 / 0.208: step_match 12.15 / 9.00 / 28.92 %, met at ff and ss and
  missed at tt, where tper / 50 had read 3.43 % (build/run/lr_tt) on the wander's luck. `.option xtrtol=1` at tper / 50
  instead (build/run/lrtr1_ff) read 2.16 ps and 17.02 % at ff with a closed loop slower than tper / 100's (25.6
  against 23.1 minutes); not taken.
- Cause 2, the model's tuning chain: the model follows the detector bench's step response sample by sample, and each
  sample is one ring period of the free ring, which carries the ring's own period pattern (+-2 to 4 ps against a step
  of about 8 ps a period, design run build/run/lr100_tt/detector): s scattered by +-0.3 (at tt it dipped to -0.16
  after the step and overshot to 1.29), and the model's corrections after the step came later and larger than the
  transistors' (+51.3 against +43.0 ps in the second cycle at tt). Attempt 2 (model/params.py, chain_fit): the
  builder fits the samples by a delay and one pole and hands the model the fit: t_d 4.53 / 5.97 / 0.45 ns, tau 4.04 /
  5.08 / 4.54 ns at tt / ss / ff, and on the same transistor runs (offline, the loop bench's analysis and model_step
  on lr100_*) step_match 10.4 / 3.3 / 17.7 % at tt / ss / ff. Moving averages of 3, 5 or 8 samples read 25.7 / 22.9 /
  14.7 % at tt and 16.6 / 20.6 / 22.0 % at ff: not taken.
- Fix: both (benches/run.py, STEPS_PER_PERIOD 100; model/params.py, chain_fit in the one builder, so the model,
  loop and match benches take the fitted chain alike). The model bench's rows on the fitted chain (design runs
  build/run/m28_model_tt, _ss, _ff): bandwidth 2.55 / 2.56 / 2.43 MHz at tt / ss / ff (N = 7 the least at each;
  2.77 / 2.55 / 2.39 in the clean-clone CI run of commit 2647e3a), relock 600 / 670 / 540 ns, jitter 2.04 / 2.06 /
  2.13 ps, preset error 1.13 / 1.59 / 0.89 %. The loop bench's closed loop costs about 6 to 10 minutes more a corner.

# Static phase error at N = 6 (issue 24)

## 26.9 ps at ff at N = 6: not seen on the circuits of this work
- Reported: the static phase error at clkout 26.85 ps at N = 6 at ff, at band 2 code 64 (the calibration's pick on
  the circuits where N = 8 sat on band 5 at ff), against 25.
- Run: the loop bench with --n 6 (the bench loop6, the project's row static_phase_error_n6) at tper / 100, where the
  settled error is flat (widest deviation 0.11 to 0.41 ps): at ff the calibration's algorithm on the transistor ring
  picks band 0 code 42 and the loop reads 16.35 ps on the circuits of commit ad9339e, before this work (design run
  build/run/n6base_ff), and 16.34 ps on those of commit 5964339 (build/run/n6_ff); 15.10 / 11.89 ps at tt / ss
  (n6_tt, n6_ss). N = 7: 15.23 / 10.37 / 10.93 ps at ff / tt / ss (n7_*).
- Cause of the report's figure: not run apart here; the range work (the LVT pair, the tuning current's new law, the
  DAC's span) moved N = 6 at ff from band 2 to band 0, and the report's run read the settled error at a 10 ps step.
- Fix: none made (the row is met at N = 6, 7 and 8 at every corner run); the row static_phase_error_n6 stays in CI at
  ff, where N = 6 has the least margin.
