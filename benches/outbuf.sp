outbuf bench: the ring preset near 800 MHz, outbuf, and the forwarding driver sky130_fd_sc_hd__inv_16 with 20 fF
* The preset is found as calibration would: bands at code 64 from band 0 up until one reaches 800 MHz (the nearer
* of it and the band below), then a line through codes 16 and 112 of that band gives the code. The last run writes
* the driver's output (outbuf.dat); model/post.py duty reads it and prints duty_pct over 20 periods.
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
Vc6 c6 0 {vdd}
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
Xcore refin en n1 n0 p2 p1 p0 c6 c5 c4 c3 c2 c1 c0 inj_en start_n loop_en hold_mid
+ clkout refclk divout pd_wide bias_ok vctrl vdd 0 mdll_core
Crefclk refclk 0 35f
Xdrv clkout 0 0 vdd vdd drvout sky130_fd_sc_hd__inv_16
Cdrv drvout 0 20f
.tran 10p 40n 0 12p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
let vdd_v = @vdd[dc]
let target = 800
let fprev = 0
let band = 0
let fb64 = 0
dowhile band < 8
  alter vp2 dc = floor(band/4)*vdd_v
  alter vp1 dc = (floor(band/2)-2*floor(band/4))*vdd_v
  alter vp0 dc = (band-2*floor(band/2))*vdd_v
  tran 10p 40n 0 12p
  let vd = v(xcore.fb_p) - v(xcore.fb_n)
  meas tran ta when vd=0 rise=4
  meas tran tb when vd=0 rise=16
  let fb64 = 12 / (tb - ta) / 1e6
  if fb64 >= target
    break
  end
  let fprev = fb64
  let band = band + 1
end
if band > 7
  let band = 7
end
if band > 0
  if abs(fprev - target) < abs(fb64 - target)
    let band = band - 1
  end
end
alter vp2 dc = floor(band/4)*vdd_v
alter vp1 dc = (floor(band/2)-2*floor(band/4))*vdd_v
alter vp0 dc = (band-2*floor(band/2))*vdd_v
* code 16 = 0010000, code 112 = 1110000
alter vc6 dc = 0
alter vc4 dc = vdd_v
tran 10p 40n 0 12p
let vd = v(xcore.fb_p) - v(xcore.fb_n)
meas tran ta when vd=0 rise=4
meas tran tb when vd=0 rise=16
let f16 = 12 / (tb - ta) / 1e6
alter vc6 dc = vdd_v
alter vc5 dc = vdd_v
tran 10p 40n 0 12p
let vd = v(xcore.fb_p) - v(xcore.fb_n)
meas tran ta when vd=0 rise=4
meas tran tb when vd=0 rise=16
let f112 = 12 / (tb - ta) / 1e6
let code = floor(16 + (target - f16) * 96 / (f112 - f16) + 0.5)
if code < 8
  let code = 8
end
if code > 119
  let code = 119
end
alter vc6 dc = (floor(code/64)-2*floor(code/128))*vdd_v
alter vc5 dc = (floor(code/32)-2*floor(code/64))*vdd_v
alter vc4 dc = (floor(code/16)-2*floor(code/32))*vdd_v
alter vc3 dc = (floor(code/8)-2*floor(code/16))*vdd_v
alter vc2 dc = (floor(code/4)-2*floor(code/8))*vdd_v
alter vc1 dc = (floor(code/2)-2*floor(code/4))*vdd_v
alter vc0 dc = (code-2*floor(code/2))*vdd_v
tran 10p 45n 0 10p
let vd = v(xcore.fb_p) - v(xcore.fb_n)
meas tran ta when vd=0 rise=10
meas tran tb when vd=0 rise=30
let preset_mhz = 20 / (tb - ta) / 1e6
print band code preset_mhz
wrdata outbuf.dat v(drvout)
.endc
.end
