ring bench: mdll_core with injection off and the loop open; 8 bands at codes 8 and 119, control at mid-supply
* Rows range_low (band 0 code 8), range_high (band 7 code 119), band_overlap (least of f(k, 119) - f(k+1, 8)) and
* loop_range (least change from mid-supply to either compliance end of the pump, 0.5 and 1.3 V, at both range ends).
* The ring starts on one reference edge (start_n released by the flop on ref), then runs free as in calibration:
* inj_en and loop_en low, hold_mid high (vctrl at vmid) or, for loop_range, vctrl forced through Rforce.
.include $ROOT/analog/ring.spice
.include $ROOT/analog/mdll_core.spice
.option method=trap
Vdd vdd 0 {vdd}
Vrefin refsrc 0 pwl(0 0 2n 0 2.375n {vdd})
Rsrc refsrc refin 50
Cpad refin 0 1p
Ven en 0 {vdd}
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
Vstart start_n 0 pwl(0 0 1n 0 1.1n {vdd})
Vloop loop_en 0 0
Vhold hold_mid 0 {vdd}
Vforce vforce 0 0.9
Rforce vforce vctrl 1e12
Xcore refin en n1 n0 p2 p1 p0 c6 c5 c4 c3 c2 c1 c0 inj_en start_n loop_en hold_mid
+ clkout refclk divout pd_wide bias_ok vctrl vdd 0 mdll_core
Crefclk refclk 0 35f
Cload clkout 0 20f
.tran 10p 70n 0 12p
.control
set num_threads=1
let fl = vector(8)
let fh = vector(8)
let vdd_v = @vdd[dc]
* code 8 = 0001000, code 119 = 1110111
foreach b 0 1 2 3 4 5 6 7
  let bb = $b
  alter vp2 dc = floor(bb/4)*vdd_v
  alter vp1 dc = (floor(bb/2)-2*floor(bb/4))*vdd_v
  alter vp0 dc = (bb-2*floor(bb/2))*vdd_v
  alter vc6 dc = 0
  alter vc5 dc = 0
  alter vc4 dc = 0
  alter vc3 dc = vdd_v
  alter vc2 dc = 0
  alter vc1 dc = 0
  alter vc0 dc = 0
  tran 10p 70n 0 12p
  let vd = v(xcore.fb_p) - v(xcore.fb_n)
  meas tran ta when vd=0 rise=4
  meas tran tb when vd=0 rise=16
  let fl[$b] = 12 / (tb - ta) / 1e6
  alter vc6 dc = vdd_v
  alter vc5 dc = vdd_v
  alter vc4 dc = vdd_v
  alter vc3 dc = 0
  alter vc2 dc = vdd_v
  alter vc1 dc = vdd_v
  alter vc0 dc = vdd_v
  tran 10p 40n 0 12p
  let vd = v(xcore.fb_p) - v(xcore.fb_n)
  meas tran ta when vd=0 rise=4
  meas tran tb when vd=0 rise=16
  let fh[$b] = 12 / (tb - ta) / 1e6
end
* loop reach at band 7 code 119 (codes still set) and band 0 code 8: vctrl forced to 0.5 and 1.3 V
let fr = vector(4)
alter vhold dc = 0
alter rforce r = 1
alter vforce dc = 0.5
tran 10p 40n 0 12p
let vd = v(xcore.fb_p) - v(xcore.fb_n)
meas tran ta when vd=0 rise=4
meas tran tb when vd=0 rise=16
let fr[0] = 12 / (tb - ta) / 1e6
alter vforce dc = 1.3
tran 10p 40n 0 12p
let vd = v(xcore.fb_p) - v(xcore.fb_n)
meas tran ta when vd=0 rise=4
meas tran tb when vd=0 rise=16
let fr[1] = 12 / (tb - ta) / 1e6
alter vp2 dc = 0
alter vp1 dc = 0
alter vp0 dc = 0
alter vc6 dc = 0
alter vc5 dc = 0
alter vc4 dc = 0
alter vc3 dc = vdd_v
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
alter vforce dc = 0.5
tran 10p 70n 0 12p
let vd = v(xcore.fb_p) - v(xcore.fb_n)
meas tran ta when vd=0 rise=4
meas tran tb when vd=0 rise=16
let fr[2] = 12 / (tb - ta) / 1e6
alter vforce dc = 1.3
tran 10p 70n 0 12p
let vd = v(xcore.fb_p) - v(xcore.fb_n)
meas tran ta when vd=0 rise=4
meas tran tb when vd=0 rise=16
let fr[3] = 12 / (tb - ta) / 1e6
let fmin_mhz = fl[0]
let fmax_mhz = fh[7]
let ov = fh[0,6] - fl[1,7]
let overlap_mhz = vecmin(ov)
let r7 = vecmin(abs(fr[0,1] - fmax_mhz)) / fmax_mhz * 100
let r0 = vecmin(abs(fr[2,3] - fmin_mhz)) / fmin_mhz * 100
let loop_range_pct = r0
if r7 < r0
  let loop_range_pct = r7
end
print fl fh fr
print fmin_mhz
print fmax_mhz
print overlap_mhz
print loop_range_pct
.endc
.end
