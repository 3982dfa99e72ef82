match_det: the detector's two paths under one mismatch seed, ring against replica (match bench, CR-1)
* Filled in by benches/match_bench.py: the corner's models with the kit's mismatch switched on (MC_MM_SWITCH=1, as
* the kit's tt_mm section) and `.option seed=N` (nominal devices: the switch left at 0), the leaf cells and the
* levels above, the band and code bits, the reference's edges as expressions of te1 (the first edge) and tper (its
* period). The circuit is benches/mux_match.sp's: the real core (mdll_core), refin from a 50 ohm source with 0.3 ns
* edges and a 1 pF pad into refbuf, the ring at its band and code with vctrl held at vmid (hold_mid high: the
* pump's output is off), selcnt's own window switching the mux, the replica mux and the PFD comparing; no input of
* the mux or the PFD is driven by an ideal source. One session, the netlist and its mismatch draw read once:
* 1. the ring free-running from one reference edge (inj_en and loop_en low): its period T at this seed;
* 2. alterparam tper = N T, te1, tinj, tloop (the PRESET order: start_n, inj_en, loop_en, then the first edge) and
*    reset (the seed's devices are kept), then the injected run: each reference period N T plus a known offset
*    (@OFFSETS@ ps), so each injection lands a known time off the ring's own edge; the driver reads the edges.
*    A closing edge CLOSE_T ring periods after the last read edge (that pulse falls one period before it) ends the
*    run; the last read injection's figures lie within about 2 T of its edge. The options line below is empty, or
*    `.option gminsteps=0` when the driver runs a seed again after a false operating point (LR-7). Only the nodes
*    read are saved (the same points, about 7 % less processor time: design run build/run/C/exp/v_sav).
@HEADER@
@NETLIST@
.option method=trap klu
@OPTIONS@
* no operating-point guide: vmid comes from two matched pfet diodes (LR-7), and the loop deck, with the same core, finds
* vmid = 0.899 V at tt and 0.854 V at ss without one (loop bench runs of this landing)
Vdd vdd 0 {vdd}
Vcore vddcore 0 {vdd}
Vrefin refsrc 0 pwl(@REFPWL@)
Rsrc refsrc refin 50
Cpad refin 0 1p
Ven en 0 {vdd}
* clk_oe, clkout's enable (the logic's lock in the chip): clkout is read here, so it is high from 0.1 ns, before
* the first reference edge (low at the operating point, which clears outbuf's enable flip-flop)
Voe clk_oe 0 pwl(0 0 0.1n 0 0.15n {vdd})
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
Vhold hold_mid 0 {vdd}
Vstart start_n 0 pwl(0 0 1n 0 1.1n {vdd})
Vinj inj_en 0 pwl(0 0 {tinj} 0 {tinj+0.1n} {vdd})
Vloop loop_en 0 pwl(0 0 {tloop} 0 {tloop+0.1n} {vdd})
Xcore refin en n1 n0 p2 p1 p0 c6 c5 c4 c3 c2 c1 c0 inj_en start_n loop_en hold_mid
+ clkout refclk divout pd_wide bias_ok vctrl clk_oe vddcore 0 mdll_core
Xdrv clkout 0 0 vdd vdd drvout sky130_fd_sc_hd__inv_16
Cdrv drvout 0 20f
Crefclk refclk 0 35f
.param te1=2n tper=10n tinj=1 tloop=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save @SAVED@
let tmx = 1 / (50 * @FGUESS@ * 1e6)
let tst = 2.3e-9 + 7 / (@SLOW@ * @FGUESS@ * 1e6)
tran $&tmx $&tst 0 $&tmx
let vd = v(xcore.fb_p) - v(xcore.fb_n)
meas tran ta when vd=0 rise=2
meas tran tb when vd=0 rise=6
let t_free = (tb - ta) / 4
let f_free_mhz = 1e-6 / t_free
print f_free_mhz
let tper_v = @N@ * t_free
alterparam tper = $&tper_v
alterparam te1 = @TE1@
alterparam tinj = 4e-9
alterparam tloop = 5e-9
reset
save @SAVED@
let tstep_v = t_free / @STEPS@
let tstop_v = @TE1@ + @NPER@ * tper_v + @OFFSUM@ + @CLOSE@ * t_free + 2e-9
tran $&tstep_v $&tstop_v 0 $&tstep_v
wrdata match_det.dat v(xcore.ref_p) v(xcore.ref_n) v(xcore.fb_p) v(xcore.fb_n) v(xcore.mx_p) v(xcore.mx_n) v(xcore.rep_p) v(xcore.rep_n) v(xcore.ph_p) v(xcore.ph_n) v(xcore.repd_p) v(xcore.repd_n) v(xcore.xpfd.refc) v(xcore.xpfd.fbc) v(xcore.up) v(xcore.dn) v(clkout)
.endc
.end
