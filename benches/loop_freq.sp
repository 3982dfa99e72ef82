loop bench, ring frequency: mdll_core free-running at a list of bands, codes and control voltages (loop open)
* Filled in by benches/run.py: the corner's models, the leaf cells and the levels above, and the sweep: for each
* point the band and code sources are altered, vctrl held at vmid or forced, and one transient measures the
* frequency over rising fb crossings 3 to 7 (one ngspice session: the netlist is read once). The loop bench's band
* pick, start check and start point (and benches/mux_match.py's ring point) are such sessions.
* The ring starts on one reference edge (start_n released by the flop on ref), then runs free: inj_en and loop_en
* low, as in calibration. With hold_mid high the pump ties vctrl to vmid; for a forced point hold_mid goes low
* and Rforce connects the source Vforce (its AC magnitude 1 acts only in an AC analysis, which no session runs now).
@HEADER@
@NETLIST@
.option method=trap klu
* No .nodeset (LR-7): bias's vmid now has one solution over the rails (analog/bias.spice, two pfet diodes). Each
* point prints vmid and vctrl at its operating point (the transient's first point); benches/run.py fails the
* session when vmid lies outside 0.4-0.6 VDD or vctrl outside 0.5-1.3 V.
Vdd vdd 0 {vdd}
Vrefin refsrc 0 pwl(0 0 2n 0 2.3n {vdd})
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
Vstart start_n 0 pwl(0 0 1n 0 1.1n {vdd})
Vloop loop_en 0 0
Vhold hold_mid 0 {vdd}
Vforce vforce 0 dc 0.9 ac 1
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
