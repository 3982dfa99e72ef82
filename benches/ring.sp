ring bench: mdll_core with injection off and the loop open; 8 bands at codes 8 and 119, control at mid-supply
* Rows range_low (band 0 code 8), range_high (band 7 code 119), band_overlap (least of f(k, 119) - f(k+1, 8)) and
* loop_range (least change from mid-supply to either compliance end of the pump, 0.5 and 1.3 V, at both range ends).
* The ring starts on one reference edge (start_n released by the flop on ref), then runs free as in calibration:
* inj_en and loop_en low, hold_mid high (vctrl at vmid) or, for loop_range, vctrl forced through Rforce.
* A point's measures may fail (a ring that does not oscillate there): signoff's may_fail lists ta and tb, and the
* deck then reads that point as 0 MHz and prints no figure that rests on it.
.include $ROOT/analog/ring.spice
.include $ROOT/analog/mdll_core.spice
.option method=trap klu
* guide the operating point: without it the kit models let the DC solution land on vmid = -6.55 V at some codes
* (band 0 code 32, tt: docs/failures.md, "loop_freq bench")
.nodeset v(xcore.vmid)=0.9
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
.tran 10p 20n 0 12p
.control
set num_threads=1
let fl = vector(8)
let fh = vector(8)
let fr = vector(4)
let vdd_v = @vdd[dc]
* code 8 = 0001000, code 119 = 1110111. Each run lasts 10 periods of a frequency below the one expected (code 8 of
* the band below, or 300 MHz; code 8 of the same band) and steps at 1/80 of a period of 1.6 times it: at least 50
* steps a cycle (known traps); cycles 3 to 9 of the fb crossings give the frequency.
let flo = 300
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
  let tst = 2.3e-9 + 10 / (0.9 * flo * 1e6)
  let tmx = 1 / (80 * flo * 1e6)
  tran 10p $&tst 0 $&tmx
  let vd = v(xcore.fb_p) - v(xcore.fb_n)
  let ta = 0
  let tb = 0
  meas tran ta when vd=0 rise=3
  meas tran tb when vd=0 rise=9
  if tb > ta
    let fl[$b] = 6 / (tb - ta) / 1e6
    let flo[0] = fl[$b]
  else
    let fl[$b] = 0
  end
  alter vc6 dc = vdd_v
  alter vc5 dc = vdd_v
  alter vc4 dc = vdd_v
  alter vc3 dc = 0
  alter vc2 dc = vdd_v
  alter vc1 dc = vdd_v
  alter vc0 dc = vdd_v
  let tst = 2.3e-9 + 10 / (flo * 1e6)
  let tmx = 1 / (100 * flo * 1e6)
  tran 10p $&tst 0 $&tmx
  let vd = v(xcore.fb_p) - v(xcore.fb_n)
  let ta = 0
  let tb = 0
  meas tran ta when vd=0 rise=3
  meas tran tb when vd=0 rise=9
  if tb > ta
    let fh[$b] = 6 / (tb - ta) / 1e6
  else
    let fh[$b] = 0
  end
end
* loop reach at band 7 code 119 (codes still set) and band 0 code 8: vctrl forced to 0.5 and 1.3 V
alter vhold dc = 0
alter rforce r = 1
alter vforce dc = 0.5
let fref7 = vecmax(fh)
let tst = 2.3e-9 + 10 / (0.8 * fref7 * 1e6)
let tmx = 1 / (65 * fref7 * 1e6)
tran 10p $&tst 0 $&tmx
let vd = v(xcore.fb_p) - v(xcore.fb_n)
let ta = 0
let tb = 0
meas tran ta when vd=0 rise=3
meas tran tb when vd=0 rise=9
if tb > ta
  let fr[0] = 6 / (tb - ta) / 1e6
else
  let fr[0] = 0
end
alter vforce dc = 1.3
tran 10p $&tst 0 $&tmx
let vd = v(xcore.fb_p) - v(xcore.fb_n)
let ta = 0
let tb = 0
meas tran ta when vd=0 rise=3
meas tran tb when vd=0 rise=9
if tb > ta
  let fr[1] = 6 / (tb - ta) / 1e6
else
  let fr[1] = 0
end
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
let fref0 = 300
if fl[0] > 0
  let fref0 = fl[0]
end
let tst = 2.3e-9 + 10 / (0.8 * fref0 * 1e6)
let tmx = 1 / (65 * fref0 * 1e6)
tran 10p $&tst 0 $&tmx
let vd = v(xcore.fb_p) - v(xcore.fb_n)
let ta = 0
let tb = 0
meas tran ta when vd=0 rise=3
meas tran tb when vd=0 rise=9
if tb > ta
  let fr[2] = 6 / (tb - ta) / 1e6
else
  let fr[2] = 0
end
alter vforce dc = 1.3
tran 10p $&tst 0 $&tmx
let vd = v(xcore.fb_p) - v(xcore.fb_n)
let ta = 0
let tb = 0
meas tran ta when vd=0 rise=3
meas tran tb when vd=0 rise=9
if tb > ta
  let fr[3] = 6 / (tb - ta) / 1e6
else
  let fr[3] = 0
end
* A point where the ring did not oscillate reads 0 in fl, fh or fr (printed); a figure that rests on such a point is
* not printed, so its row reads "not measured" and fails: a ring that doesn't oscillate meets no row.
print fl fh fr
if fl[0] > 0
  let fmin_mhz = fl[0]
  print fmin_mhz
end
if fh[7] > 0
  let fmax_mhz = fh[7]
  print fmax_mhz
end
if vecmin(fl[1,7]) > 0
  if vecmin(fh[0,6]) > 0
    let ov = fh[0,6] - fl[1,7]
    let overlap_mhz = vecmin(ov)
    print overlap_mhz
  end
end
if vecmin(fr) > 0
  if fl[0] > 0
    if fh[7] > 0
      let r7 = vecmin(abs(fr[0,1] - fh[7])) / fh[7] * 100
      let r0 = vecmin(abs(fr[2,3] - fl[0])) / fl[0] * 100
      let loop_range_pct = r0
      if r7 < r0
        let loop_range_pct = r7
      end
      print loop_range_pct
    end
  end
end
.endc
.end
