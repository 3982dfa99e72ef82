model bench, wake: mdll_core from standby with vctrl at 0 V and at VDD (DR-4): time to bias_ok and to vctrl within
* 5 mV of vmid, from en rising. Filled in by benches/model_bench.py: the corner's models and cells, the codes of
* N = 8. In standby (en low) a switch holds vctrl at Vforce (0 V, then VDD in the second run: where leakage leaves
* it after a long standby); at 20 ns en rises and the switch opens. hold_mid is high throughout (the logic holds it
* from sleep to PRESET), start_n, inj_en and loop_en low. refin is held low (through 50 ohm and its pad): its edges
* reach neither the bias block nor the pump on an ideal supply, and at 100 MHz they would cost most of the run's
* time steps.
@HEADER@
@NETLIST@
.option method=trap klu
.param twake=20n
Vdd vdd 0 {vdd}
Vrefin refsrc 0 0
Rsrc refsrc refin 50
Cpad refin 0 1p
Ven en 0 pwl(0 0 {twake} 0 {twake+0.1n} {vdd})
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
Vstart start_n 0 0
Vloop loop_en 0 0
Vhold hold_mid 0 {vdd}
Vforce vforce 0 0
Vsw swc 0 pwl(0 1 {twake} 1 {twake+0.1n} 0)
Sforce vforce vctrl swc 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=100 roff=1e13
Xcore refin en n1 n0 p2 p1 p0 c6 c5 c4 c3 c2 c1 c0 inj_en start_n loop_en hold_mid
+ clkout refclk divout pd_wide bias_ok vctrl clk_oe vdd 0 mdll_core
Cload clkout 0 20f
.control
set num_threads=1
let vdd_v = @vdd[dc]
let vok = vdd_v / 2
@RUNS@
.endc
.end
