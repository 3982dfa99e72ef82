mux match bench: the injected edge against the ring's own edge, at the mux output and at the PFD's two inputs
* Filled in by benches/mux_match.py (design review of the first loop, LR-1): the corner's models, the leaf cells and
* the levels above, the band and code bits, the reference edges. Everything is the real core (mdll_core): refin from
* a 50 ohm source with 0.3 ns edges and a 1 pF pad into refbuf, the ring at its band and code with vctrl held at
* vmid (hold_mid high: the pump's output is off), selcnt's own window switching the mux, the replica mux and the PFD
* comparing (loop_en high). No input of the mux or the PFD is driven by an ideal source. The reference period is
* N times the ring's free-running period at this band and code plus a known offset per cycle (@OFFSETS@ ps), so each
* injection lands a known time off the ring's own edge; the driver reads the edges from the waveforms.
* Controls in the PRESET order: start_n released, then inj_en, then loop_en, before the first reference edge.
@HEADER@
@NETLIST@
.option method=trap klu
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
Vstart start_n 0 pwl(0 0 3n 0 3.1n {vdd})
Vinj inj_en 0 pwl(0 0 4n 0 4.1n {vdd})
Vloop loop_en 0 pwl(0 0 5n 0 5.1n {vdd})
Xcore refin en n1 n0 p2 p1 p0 c6 c5 c4 c3 c2 c1 c0 inj_en start_n loop_en hold_mid
+ clkout refclk divout pd_wide bias_ok vctrl clk_oe vddcore 0 mdll_core
Xdrv clkout 0 0 vdd vdd drvout sky130_fd_sc_hd__inv_16
Cdrv drvout 0 20f
Crefclk refclk 0 35f
.tran @TSTEP@ @TSTOP@ 0 @TMAX@
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata @WRFILE@ v(xcore.ref_p) v(xcore.ref_n) v(xcore.fb_p) v(xcore.fb_n) v(xcore.mx_p) v(xcore.mx_n) v(xcore.rep_p) v(xcore.rep_n) v(xcore.ph_p) v(xcore.ph_n) v(xcore.repd_p) v(xcore.repd_n) v(xcore.xpfd.refc) v(xcore.xpfd.fbc) v(xcore.up) v(xcore.dn) v(xcore.pd_en) v(xcore.sel_p) v(xcore.vc) v(clkout) v(xcore.sel_n) v(xcore.xring.xmux.ct) v(xcore.xring.xmux.csr) v(xcore.xring.xmux.csf) v(xcore.xring.xmux.grp) v(xcore.xring.xmux.grn)
.endc
.end
