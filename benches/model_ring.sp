model bench, ring: mdll_core free-running at a list of bands, codes and control voltages, and the ring's ISF
* Filled in by benches/model_bench.py: the corner's models, the leaf cells and the levels above, and the control
* lines: for each point the band and code sources are altered, vctrl held at vmid (hold_mid high: the pump ties it
* to vmid) or forced through Rforce, and one transient measures the frequency from the fb crossings (one ngspice
* session: the models and the netlist are read once). The ring starts on one reference edge (start_n released by the
* flop on ref), then runs free: inj_en and loop_en low, as in calibration. The ISF run (when the driver asks for it)
* puts charge kicks into the ring node fb_p from a current source that the driver adds to the ring's subcircuit.
@HEADER@
@NETLIST@
.option method=trap klu
* Operating point: ngspice's default order (Newton, gmin stepping, source stepping), as the loop bench's ring
* sessions (benches/loop_freq.sp), with no .nodeset. Source stepping alone (gminsteps=0) failed on mdll_core at ss
* and ff and fell back to a transient operating point of about 20 minutes a point (model bench runs main_ss2 and
* main_ff2, 20 Dec). The driver fails the session when a point's vmid leaves 0.4..0.6 VDD, at its operating point or
* at the end of its transient, or a logic storage node (selcnt's, the PFD's pd_wide, outbuf's enable flop) is off
* its reset state at the operating point (LR-7); there is no retry (design review of the calibrated loop, CR-5).
Vdd vdd 0 {vdd}
Vrefin refsrc 0 pwl(0 0 0.6n 0 0.9n {vdd})
Rsrc refsrc refin 50
Cpad refin 0 1p
Ven en 0 {vdd}
* clk_oe, clkout's enable (the logic's lock in the chip): low, clkout is not read here (held low by outbuf)
Voe clk_oe 0 0
Vn1 n1 0 @N1@
Vn0 n0 0 @N0@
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
Vstart start_n 0 pwl(0 0 0.2n 0 0.3n {vdd})
Vloop loop_en 0 0
Vhold hold_mid 0 {vdd}
Vforce vforce 0 {vdd/2}
Rforce vforce vctrl 1e12
Xcore refin en n1 n0 p2 p1 p0 c6 c5 c4 c3 c2 c1 c0 inj_en start_n loop_en hold_mid
+ clkout refclk divout pd_wide bias_ok vctrl clk_oe vdd 0 mdll_core
Cload clkout 0 20f
.tran 10p 20n
.control
set num_threads=1
let vdd_v = @vdd[dc]
@SWEEP@
.endc
.end
