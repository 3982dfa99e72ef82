detector bench: mdll_core with vctrl forced, the tuning chain's step response (ring free) and the detector's charge (injected)
* Filled in by benches/detector.py: the corner's models, the leaf cells and the levels above, N, band and code, and
* the control lines. The loop is open: vctrl is forced through Rforce = 1 ohm from Vforce (hold_mid low), so the
* pump's charge flows into the forcing source and is read as i(vforce). First an AC run at the operating point
* (v_a, injection and loop off, every tail on vc in place): the capacitance at vctrl at 1 MHz, the loop's C (loopcap,
* the pump's output, vi's input), as Vforce's AC magnitude 1 sees it through Rforce. Then two transients:
*  1. the ring free (inj_en and loop_en low, as in calibration), started by the one reference edge of Vrefin, and
*     Vforce stepped from v_a to v_b once the start-up is over: the ring's period against time (the chain's step
*     response, vctrl -> vi -> vc -> the tails -> the ring's delay);
*  2. injection and the loop on from the operating point: the reference (refbuf's real edges) starts the ring and is
*     injected every reference cycle, the PFD compares ph with the replica's edge and the pump drives the forcing
*     source; Vforce steps from v_a to v_b in the quiet middle of a cycle, so the comparisons before and after it
*     have two errors of opposite sign: the charge per unit of error, its landing time, the mux's pull on the
*     reference edge;
*  3. (the detector's curve, when asked) as 2, with vctrl forced through a staircase of levels at which the free
*     ring's N T - Tref spans the errors the closed loop visits: the charge and the mux's pull at each level.
@HEADER@
@NETLIST@
.option method=trap klu
* No .nodeset (LR-7): the driver fails the session when vmid lies outside 0.4-0.6 VDD at either run's operating point.
Vdd vdd 0 {vdd}
Vrefin refsrc 0 pulse(0 {vdd} 2n 0.375n 0.375n 1 2)
Rsrc refsrc refin 50
Cpad refin 0 1p
Ven en 0 {vdd}
* clk_oe, clkout's enable (the logic's lock in the chip): low, clkout is not read here (held low by outbuf)
Voe clk_oe 0 0
Vn1 n1 0 @N1@
Vn0 n0 0 @N0@
Vp2 p2 0 @P2@
Vp1 p1 0 @P1@
Vp0 p0 0 @P0@
Vc6 c6 0 @C6@
Vc5 c5 0 @C5@
Vc4 c4 0 @C4@
Vc3 c3 0 @C3@
Vc2 c2 0 @C2@
Vc1 c1 0 @C1@
Vc0 c0 0 @C0@
Vinj inj_en 0 0
Vstart start_n 0 pwl(0 0 1n 0 1.1n {vdd})
Vloop loop_en 0 0
Vhold hold_mid 0 0
Vforce vforce 0 dc @VA@ ac 1 pulse(@VA@ @VB@ @T_FREE@ 0.1n 0.1n 1 2)
* run 3's staircase of vctrl (the detector's curve): a series source, off (Vstair at 0) in runs 1 and 2
Vstair stair_on 0 0
Bstair vforce2 vforce v = v(stair_on) * pwl(time, @STAIR@)
Rforce vforce2 vctrl 1
Xcore refin en n1 n0 p2 p1 p0 c6 c5 c4 c3 c2 c1 c0 inj_en start_n loop_en hold_mid
+ clkout refclk divout pd_wide bias_ok vctrl clk_oe vdd 0 mdll_core
Cload clkout 0 20f
.tran 10p 20n
.control
set num_threads=1
save v(xcore.fb_p) v(xcore.fb_n) v(xcore.ref_p) v(xcore.ref_n) v(xcore.vmid) i(vforce)
@RUNS@
.endc
.end
