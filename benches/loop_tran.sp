loop bench, closed loop: the whole transistor MDLL at N = 8, its controls from the RTL, started by the logic's PRESET
* Filled in by benches/run.py: the corner's models, the leaf cells and the levels above, the reference edges (100 MHz,
* 0.3 ns edges, from 10 ns; a phase step at edge 14 counted from the ring's start edge; a 46-cycle run from it), the
* times, and the logic's clock-to-output delay.
* The controls (en, N's n1 n0, band p2..p0, code c6..c0, inj_en, start_n, loop_en, hold_mid) come from the RTL:
* mdll_ctrl in the bench wrapper tb/loop_ctrl.sv, compiled by Icarus into the run folder (loop_ctrl.vvp, the start
* codes as its parameters: benches/run.py, compile_ctrl) and run in ngspice's d_cosim (simulation "ivlng"), one input
* vector (refclk, divout, pd_wide through adc_bridges at VDD/2) and one output vector (through dac_bridges at the
* core's VDD levels with 50 ps edges). The wrapper runs the logic's reset release and its 32-edge wake wait on a bench
* clock of its own, writes the start codes with CTRL's preset-at-wake bit, and hands the logic's clock to refclk so
* that the reference's first edge enters PRESET: from there the transistor loop starts with the logic's own PRESET
* sequence (second review, case 2): inj_en, loop_en and start_n low, hold_mid high; N and codes change on refclk's
* first edge; 50 ns; start_n on its sixth edge, inj_en on the falling edge after it, loop_en and hold_mid on the
* seventh, which starts the ring (benches/run.py finds that edge in the run and checks the order: preset_order).
* d_cosim holds its outputs at 0 through the operating point, so the wrapper puts out en, n1 and hold_mid inverted
* (their reset level is high) and XSPICE inverters turn them back: the operating point holds the logic's reset state
* (start_n, inj_en, loop_en low, hold_mid and en high, N = 8, band 0, code 0); it is written to op.raw first
* (run.py prints its extreme node voltages, vmid and vctrl, the controls, and fails a false one: LR-7).
@HEADER@
@NETLIST@
.option method=trap klu
* trtol 7 as in every transistor deck here: ngspice cuts it to 1 when XSPICE 'A' devices are present (for analog code
* models); these are digital bridges and the logic, and trtol 1 took 36 % more time steps a nanosecond at tt (design
* run build/run/rtl_tt: 30170 points for 525 ns against 19603 for 465 ns in build/run/rtl_before_tt)
.option xtrtol=7
* No .nodeset (LR-7): bias's vmid now has one solution over the rails (analog/bias.spice, two pfet diodes). The
* operating point is written to op.raw; benches/run.py prints its extreme node voltages, vmid and vctrl, and fails
* the run on a node over 0.3 V outside the rails, vmid outside 0.4-0.6 VDD or vctrl outside 0.5-1.3 V.
Vdd vdd 0 {vdd}
Vcore vddcore 0 {vdd}
Vrefin refsrc 0 pwl(@REFPWL@)
Rsrc refsrc refin 50
Cpad refin 0 1p
* clk_oe, clkout's enable (the logic's lock in the chip, after 64 quiet comparisons and a full count: past this
* run's end, so a source): low at the operating point, high from @T_OE@ s (the driver sets it: benches/run.py, OE_AT)
Voe clk_oe 0 pwl(0 0 @T_OE@ 0 {@T_OE@+50p} {vdd})
* the logic: the core's outputs into it, at VDD/2 (no unknown band: an x on refclk would be an edge in Verilog), 10 ps
* (an input buffer's delay, estimate); its outputs after @T_LOGIC@ s (a kit flip-flop's clock-to-output: the
* sky130_fd_sc_hd__dfrtp_1 at tt_025C_1v80 gives 0.35 ns at a 0.05 ns clock slew and 9 fF; used at every corner); the
* inverters that turn en_n, n1_n and hold_mid_n back are the bench's (1 ps), not gates of the part
.model ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model ctrl_vvp d_cosim simulation="ivlng" sim_args=["loop_ctrl.vvp"] delay=@T_LOGIC@
.model ctrl_inv d_inverter(rise_delay=1p fall_delay=1p)
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
Actrl_in [refclk divout pd_wide] [d_refclk d_divout d_pd_wide] ctrl_in
Actrl [d_refclk d_divout d_pd_wide] [d_en_n d_n1_n d_n0 d_p2 d_p1 d_p0 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_inj_en d_start_n d_loop_en d_hold_mid_n] ctrl_vvp
Ainv_en d_en_n d_en ctrl_inv
Ainv_n1 d_n1_n d_n1 ctrl_inv
Ainv_hold d_hold_mid_n d_hold_mid ctrl_inv
Actrl_out [d_en d_n1 d_n0 d_p2 d_p1 d_p0 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_inj_en d_start_n d_loop_en d_hold_mid]
+ [en n1 n0 p2 p1 p0 c6 c5 c4 c3 c2 c1 c0 inj_en start_n loop_en hold_mid] ctrl_out
Xcore refin en n1 n0 p2 p1 p0 c6 c5 c4 c3 c2 c1 c0 inj_en start_n loop_en hold_mid
+ clkout refclk divout pd_wide bias_ok vctrl clk_oe vddcore 0 mdll_core
* the forwarding driver and its wire, on their own supply (not the core's power)
Xdrv clkout 0 0 vdd vdd drvout sky130_fd_sc_hd__inv_16
Cdrv drvout 0 20f
Crefclk refclk 0 35f
.tran @TSTEP@ @TSTOP@ 0 @TMAX@
.control
set num_threads=1
* the transient keeps what wrdata writes and the nodes of the operating point's check (benches/ring.sp's opnodes:
* every internal node of bias, vi and dac, the core's nets, the ring's tail nodes, vmid, vctrl and the logic's storage
* nodes), not all of mdll_core's: every node kept over the run costs about 0.9 GB more memory (60 ns of this deck at
* ff: 1.558 GB peak with all, 1.442 with the written ones, design runs build/run/ci_mem_all, ci_mem_save of the loop
* bench's time work); op.raw holds these nodes, so the extreme node voltages are read over them
save v(xcore.ref_p) v(xcore.ref_n) v(xcore.fb_p) v(xcore.fb_n) v(clkout) v(xcore.up) v(xcore.dn)
+ v(xcore.pd_en) v(vctrl) i(vcore) v(refin) v(en) v(start_n) v(inj_en) v(loop_en) v(hold_mid) v(n1) v(n0)
+ v(p2) v(p1) v(p0) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(xcore.xbias.enb) v(xcore.xbias.n1)
+ v(xcore.xbias.ng) v(xcore.xbias.ns) v(xcore.xbias.pb) v(xcore.xbias.pt) v(xcore.xbias.t) v(xcore.xbias.tb)
+ v(xcore.xbias.vb) v(xcore.xbias.vt) v(xcore.xbias.x) v(xcore.xvi.enb) v(xcore.xvi.f) v(xcore.xvi.nd)
+ v(xcore.xvi.sa) v(xcore.xvi.sb) v(xcore.xvi.x) v(xcore.xdac.c0b) v(xcore.xdac.c1b) v(xcore.xdac.c2b)
+ v(xcore.xdac.c3b) v(xcore.xdac.c4b) v(xcore.xdac.c5b) v(xcore.xdac.c6b) v(xcore.xdac.d0) v(xcore.xdac.d1)
+ v(xcore.xdac.d2) v(xcore.xdac.d3) v(xcore.xdac.d4) v(xcore.xdac.d5) v(xcore.xdac.d6) v(xcore.xdac.dk)
+ v(xcore.ibias_cp) v(xcore.ibias_dac) v(xcore.iref) v(xcore.mx_n) v(xcore.mx_p) v(xcore.ph_n) v(xcore.ph_p)
+ v(xcore.sel_n) v(xcore.sel_p) v(xcore.vc) v(xcore.vmid) v(xcore.xring.d2_p) v(xcore.xring.d2_n)
+ v(xcore.xring.xmux.csf) v(xcore.xring.xmux.csr) v(xcore.xring.xmux.ct) v(xcore.xring.xmux.t0)
+ v(xcore.xring.xmux.t1) v(xcore.xring.xmux.t2) v(xcore.xring.xmux.tb) v(xcore.xring.xd1.cs)
+ v(xcore.xring.xd1.t0) v(xcore.xring.xd1.t1) v(xcore.xring.xd1.t2) v(xcore.xring.xd1.tb)
+ v(xcore.xring.xd2.cs) v(xcore.xring.xd2.t0) v(xcore.xring.xd2.t1) v(xcore.xring.xd2.t2)
+ v(xcore.xring.xd2.tb) v(xcore.xring.xd3.cs) v(xcore.xring.xd3.t0) v(xcore.xring.xd3.t1)
+ v(xcore.xring.xd3.t2) v(xcore.xring.xd3.tb) v(xcore.xvi.byp) v(xcore.xvi.bypb) v(xcore.xvi.pg)
+ v(xcore.xvi.pgm) v(xcore.xvi.w) v(xcore.xvi.wb) v(xcore.xring.xmux.grp) v(xcore.xring.xmux.grn)
+ v(xcore.xsel.s2) v(xcore.xsel.li) v(xcore.xsel.l) v(xcore.xsel.m) v(xcore.xsel.stq) v(xcore.xsel.q0)
+ v(xcore.xsel.q1) v(xcore.xsel.q2) v(xcore.xsel.q3) v(pd_wide) v(xcore.xout.mb) v(xcore.xout.s)
run
* the operating point that the run starts from, the saved nodes' voltages (benches/run.py checks it: LR-7): the transient's
* first point, written as op.raw from the run put on three points (linearize on the print step, TSTOP/2: t = 0, the
* middle, the end). A separate op would start d_cosim's Verilog for itself, and Icarus's simulation can't be started
* twice in one ngspice; the transient's first point is that same operating point.
set tranplot = $curplot
linearize
set filetype=ascii
write op.raw
setplot $tranplot
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata @WRFILE@ v(xcore.ref_p) v(xcore.ref_n) v(xcore.fb_p) v(xcore.fb_n) v(clkout) v(xcore.up) v(xcore.dn) v(xcore.pd_en) v(vctrl) i(vcore)
+ v(refin) v(en) v(start_n) v(inj_en) v(loop_en) v(hold_mid) v(n1) v(n0) v(p2) v(p1) v(p0) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.endc
.end
