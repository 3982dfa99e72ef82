standby bench: mdll_core asleep (en low), codes held, refin running at 100 MHz through 50 ohm and a 1 pF pad
* The logic's standby state: en low, hold_mid low (vctrl floats and keeps its charge), start_n, inj_en and loop_en
* low; codes and band held (all ones: every code switch on). refclk loaded by 35 fF (DR-3). idd_ua is the core's
* mean supply current over 30 reference cycles after 100 ns of settling.
.include $ROOT/analog/ring.spice
.include $ROOT/analog/mdll_core.spice
.option method=trap klu
Vcore vddcore 0 {vdd}
Vrefin refsrc 0 pulse(0 {vdd} 5n 0.375n 0.375n 4.625n 10n)
Rsrc refsrc refin 50
Cpad refin 0 1p
Ven en 0 0
Vn1 n1 0 {vdd}
Vn0 n0 0 0
Vp2 p2 0 {vdd}
Vp1 p1 0 {vdd}
Vp0 p0 0 {vdd}
Vc6 c6 0 {vdd}
Vc5 c5 0 {vdd}
Vc4 c4 0 {vdd}
Vc3 c3 0 {vdd}
Vc2 c2 0 {vdd}
Vc1 c1 0 {vdd}
Vc0 c0 0 {vdd}
Vinj inj_en 0 0
Vstart start_n 0 0
Vloop loop_en 0 0
Vhold hold_mid 0 0
Xcore refin en n1 n0 p2 p1 p0 c6 c5 c4 c3 c2 c1 c0 inj_en start_n loop_en hold_mid
+ clkout refclk divout pd_wide bias_ok vctrl vddcore 0 mdll_core
Crefclk refclk 0 35f
Cload clkout 0 20f
.tran 20p 400n 0 50p
.control
set num_threads=1
run
meas tran iavg avg i(vcore) from=100n to=400n
let idd_ua = abs(iavg) * 1e6
print idd_ua
.endc
.end
