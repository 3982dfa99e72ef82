ring bench: mdll_core with injection off and the loop open; 8 bands at codes 8 and 119, at mid-supply and the pump's ends
* The circuit of the ring bench, and the list of nodes whose operating point it checks (opnodes, below); nothing
* here runs. benches/ring_bench.py drives it (`ring`: the bench's 48 transients over three ngspice instances;
* `bands`: the band-order test): it takes every line of this file before .control as the circuit, with the corner's
* header and netlist, and reads opnodes from the `set opnodes` line. The runs, their bounds, pauses and measures, the
* operating-point check (LR-7) and the rows live only there; its docstring describes them.
* Sources: the band (p2 p1 p0) and code (c6 .. c0) lines are set per run by alter (code 8 = 0001000, code 119 =
* 1110111); the ring starts on one reference edge (start_n released, the flop on ref) and runs free as in
* calibration (inj_en and loop_en low). vctrl: hold_mid high holds it at vmid through the pump's hold switch (Rforce
* 1e12 leaves it there); hold_mid low and Rforce = 1 ohm force it to Vforce (0.5 or 1.3 V, the pump's compliance
* ends). No .nodeset: every run's operating point is the transient's own first point.
* opnodes: every internal node of bias, vi and dac, the core's nets, the ring's tail nodes, vmid and vctrl, and the
* storage nodes of selcnt, the PFD and outbuf's enable flop (their reset state: benches/corebench.py RESET_STATE).
.include $ROOT/analog/ring.spice
.include $ROOT/analog/mdll_core.spice
.option method=trap klu
Vdd vdd 0 {vdd}
Vrefin refsrc 0 pwl(0 0 0.8n 0 1.175n {vdd})
Rsrc refsrc refin 50
Cpad refin 0 1p
Ven en 0 {vdd}
* clk_oe, clkout's enable (the logic's lock in the chip): low, clkout is not read here (held low by outbuf)
Voe clk_oe 0 0
Vn1 n1 0 {vdd}
Vn0 n0 0 0
Vp2 p2 0 0
Vp1 p1 0 0
Vp0 p0 0 0
Vc6 c6 0 0
Vc5 c5 0 0
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vinj inj_en 0 0
Vstart start_n 0 pwl(0 0 0.1n 0 0.2n {vdd})
Vloop loop_en 0 0
Vhold hold_mid 0 {vdd}
Vforce vforce 0 0.9
Rforce vforce vctrl 1e12
Xcore refin en n1 n0 p2 p1 p0 c6 c5 c4 c3 c2 c1 c0 inj_en start_n loop_en hold_mid
+ clkout refclk divout pd_wide bias_ok vctrl clk_oe vdd 0 mdll_core
Crefclk refclk 0 35f
Cload clkout 0 20f
.control
set opnodes = ( xcore.xbias.enb xcore.xbias.n1 xcore.xbias.ng xcore.xbias.ns xcore.xbias.pb xcore.xbias.pt xcore.xbias.t xcore.xbias.tb xcore.xbias.vb xcore.xbias.vt xcore.xbias.x xcore.xvi.enb xcore.xvi.f xcore.xvi.nd xcore.xvi.sa xcore.xvi.sb xcore.xvi.x xcore.xdac.c0b xcore.xdac.c1b xcore.xdac.c2b xcore.xdac.c3b xcore.xdac.c4b xcore.xdac.c5b xcore.xdac.c6b xcore.xdac.d0 xcore.xdac.d1 xcore.xdac.d2 xcore.xdac.d3 xcore.xdac.d4 xcore.xdac.d5 xcore.xdac.d6 xcore.xdac.dk xcore.fb_n xcore.fb_p xcore.ibias_cp xcore.ibias_dac xcore.iref xcore.mx_n xcore.mx_p xcore.ph_n xcore.ph_p xcore.ref_n xcore.ref_p xcore.sel_n xcore.sel_p xcore.vc xcore.vmid vctrl xcore.xring.d2_p xcore.xring.d2_n xcore.xring.xmux.csf xcore.xring.xmux.csr xcore.xring.xmux.ct xcore.xring.xmux.t0 xcore.xring.xmux.t1 xcore.xring.xmux.t2 xcore.xring.xmux.tb xcore.xring.xd1.cs xcore.xring.xd1.t0 xcore.xring.xd1.t1 xcore.xring.xd1.t2 xcore.xring.xd1.tb xcore.xring.xd2.cs xcore.xring.xd2.t0 xcore.xring.xd2.t1 xcore.xring.xd2.t2 xcore.xring.xd2.tb xcore.xring.xd3.cs xcore.xring.xd3.t0 xcore.xring.xd3.t1 xcore.xring.xd3.t2 xcore.xring.xd3.tb xcore.xvi.byp xcore.xvi.bypb xcore.xvi.pg xcore.xvi.pgm xcore.xvi.w xcore.xvi.wb xcore.xring.xmux.grp xcore.xring.xmux.grn xcore.xsel.s2 xcore.xsel.li xcore.xsel.l xcore.xsel.m xcore.xsel.stq xcore.xsel.q0 xcore.xsel.q1 xcore.xsel.q2 xcore.xsel.q3 pd_wide xcore.xout.mb xcore.xout.s )
.endc
.end
