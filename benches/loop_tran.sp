loop bench, closed loop: the whole transistor MDLL at N = 8, started on a reference edge from preset codes
* Filled in by benches/run.py: the corner's models, the leaf cells and the levels above, the reference
* edges (100 MHz, 0.3 ns edges, a phase step at edge 14 of a 46-cycle run), the band and code bits, the times.
* Controls are sources (the logic comes with the next issue), in the PRESET order of the plan: hold_mid high and
* start_n, inj_en, loop_en low from the operating point; hold_mid and start_n released first, then inj_en,
* then loop_en, all before the first reference rising edge, where the ring starts. The operating point is written to
* op.raw first (run.py prints its extreme node voltages, vmid and vctrl, and fails a false one: LR-7).
@HEADER@
@NETLIST@
.option method=trap klu
* No .nodeset (LR-7): bias's vmid now has one solution over the rails (analog/bias.spice, two pfet diodes). The
* operating point is written to op.raw; benches/run.py prints its extreme node voltages, vmid and vctrl, and fails
* the run on a node over 0.3 V outside the rails, vmid outside 0.4-0.6 VDD or vctrl outside 0.5-1.3 V.
Vdd vdd 0 {vdd}
Vcore vddcore 0 {vdd}
Vrefin refsrc 0 pwl(@REFPWL@)
Rsrc refsrc refin 50
Cpad refin 0 1p
Ven en 0 {vdd}
* clk_oe, clkout's enable (the logic's lock in the chip): low at the operating point, high from @T_OE@ s (the driver
* sets it: benches/run.py, OE_AT)
Voe clk_oe 0 pwl(0 0 @T_OE@ 0 {@T_OE@+50p} {vdd})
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
Vhold hold_mid 0 pwl(0 {vdd} @T_REL@ {vdd} @T_REL_E@ 0)
Vstart start_n 0 pwl(0 0 @T_REL@ 0 @T_REL_E@ {vdd})
Vinj inj_en 0 pwl(0 0 @T_INJ@ 0 @T_INJ_E@ {vdd})
Vloop loop_en 0 pwl(0 0 @T_LOOP@ 0 @T_LOOP_E@ {vdd})
Xcore refin en n1 n0 p2 p1 p0 c6 c5 c4 c3 c2 c1 c0 inj_en start_n loop_en hold_mid
+ clkout refclk divout pd_wide bias_ok vctrl clk_oe vddcore 0 mdll_core
* the forwarding driver and its wire, on their own supply (not the core's power)
Xdrv clkout 0 0 vdd vdd drvout sky130_fd_sc_hd__inv_16
Cdrv drvout 0 20f
Crefclk refclk 0 35f
.tran @TSTEP@ @TSTOP@ 0 @TMAX@
.control
set num_threads=1
* the operating point that the run starts from, every node voltage (benches/run.py checks it: LR-7)
set filetype=ascii
op
write op.raw
* the transient keeps only what wrdata writes (every vector of the wrdata line must be here): every node of mdll_core
* kept over the run costs about 0.9 GB more memory (60 ns of this deck at ff: 1.558 GB peak without this line, 1.442
* with it, design runs build/run/ci_mem_all, ci_mem_save), no figure and no speed (0.78 against 0.75 ns a second)
save v(xcore.ref_p) v(xcore.ref_n) v(xcore.fb_p) v(xcore.fb_n) v(clkout) v(xcore.up) v(xcore.dn) v(xcore.pd_en) v(vctrl) i(vcore)
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata @WRFILE@ v(xcore.ref_p) v(xcore.ref_n) v(xcore.fb_p) v(xcore.fb_n) v(clkout) v(xcore.up) v(xcore.dn) v(xcore.pd_en) v(vctrl) i(vcore)
.endc
.end
