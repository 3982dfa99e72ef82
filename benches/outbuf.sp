outbuf bench: the ring preset near 800 MHz, outbuf, and the forwarding driver sky130_fd_sc_hd__inv_16 with 20 fF
* The ring with its own tuning chain (bias, vi, dac at vctrl = vmid, as hold_mid leaves it), injection off, its nodes
* loaded as in mdll_core: fb by selcnt's receivers (4 fF a pin) and the PFD replica's mux input device (W = 8,
* L = 0.15: about 10 fF, estimate), ph by the PFD's receiver (2.5 fF), mx by selcnt (4 fF); the other blocks of
* mdll_core don't touch this path, and leaving them out makes the 20 mismatch samples affordable. The ring starts
* from the reference level: sel_p is high for the first nanosecond with ref static, then the ring runs free.
* The preset is found as calibration would, in short runs: band 2 at code 64, then the band whose code-64 frequency
* is nearest 800 MHz (one step from band 2 per 18 % off, the plan's band step near 800 MHz), then the code from the
* ring's relative slope (f about proportional to the square root of I_vc = I_lsb (code + 130), ring_freq table).
* The last run writes the driver's output (outbuf.dat); benches/post.py duty prints duty_pct over 20 periods.
.include $ROOT/analog/ring.spice
.option method=trap klu
* No .nodeset (LR-7): the first run's first point is its operating point; the deck prints its highest and lowest node
* voltage over opnodes (every internal node of bias, vi and dac, and the ring's), vmid and vctrl (vi's vctrl input is
* tied to vmid here), and withholds the duty file when a node is outside the rails by more than 0.3 V or vmid is
* outside 0.4 to 0.6 VDD: the post then fails.
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
* clk_oe, the clock enable that the logic's lock drives in mdll_core: low at the operating point, high from 0.1 ns
* (the ring's first nanosecond is the start from the reference level; the duty is read after 20 periods)
Voe clk_oe 0 pwl(0 0 0.1n 0 0.15n {vdd})
Vrp ref_p 0 0.4
Vrn ref_n 0 1.7
Vselp sel_p 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
Vseln sel_n 0 pwl(0 0 1n 0 1.05n {vdd})
Vp2 p2 0 0
Vp1 p1 0 {vdd}
Vp0 p0 0 0
Vc6 c6 0 {vdd}
Vc5 c5 0 0
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Xbias en ibias_cp ibias_dac vmid bias_ok vdd 0 bias
Xdac c6 c5 c4 c3 c2 c1 c0 iref en idac vdd 0 dac
Xvi vmid vmid ibias_dac iref idac en vc vdd 0 vi
Rcp ibias_cp vdd 100k
Xring ref_p ref_n sel_p sel_n vc p2 p1 p0 en fb_p fb_n mx_p mx_n ph_p ph_n vdd 0 ring
Cfbp fb_p 0 14f
Cfbn fb_n 0 14f
Cphp ph_p 0 2.5f
Cphn ph_n 0 2.5f
Cmxp mx_p 0 4f
Cmxn mx_n 0 4f
Xout fb_p fb_n en clk_oe clkout vdd 0 outbuf
Xdrv clkout 0 0 vdd vdd drvout sky130_fd_sc_hd__inv_16
Cdrv drvout 0 20f
.tran 10p 20n 0 15p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
let vdd_v = @vdd[dc]
* results kept in the constants plot (made before the first run), so later runs' plots still see them
let f2 = 0
let band = 0
let fb64 = 0
let code = 0
let preset_mhz = 0
let idd_ma = 0
let op_ok = 1
run
set opnodes = ( xbias.enb xbias.n1 xbias.ng xbias.ns xbias.pb xbias.pt xbias.t xbias.tb xbias.vb xbias.vt xbias.x xvi.enb xvi.f xvi.nd xvi.sa xvi.sb xvi.x xdac.c0b xdac.c1b xdac.c2b xdac.c3b xdac.c4b xdac.c5b xdac.c6b xdac.d0 xdac.d1 xdac.d2 xdac.d3 xdac.d4 xdac.d5 xdac.d6 xdac.dk ibias_cp ibias_dac iref idac vc vmid fb_p fb_n mx_p mx_n ph_p ph_n xring.d2_p xring.d2_n xring.xmux.csf xring.xmux.csr xring.xmux.ct xring.xd1.cs xring.xd2.cs xring.xd3.cs )
let op_vmax_v = -100
let op_vmin_v = 100
foreach nn $opnodes
  let x = v($nn)[0]
  if x > op_vmax_v
    let op_vmax_v = x
  end
  if x < op_vmin_v
    let op_vmin_v = x
  end
end
let vmid_v = v(vmid)[0]
let vctrl_v = vmid_v
let vmid_frac = vmid_v / vdd_v
print op_vmax_v op_vmin_v vmid_v vmid_frac vctrl_v
if op_vmax_v > vdd_v + 0.3
  let op_ok[0] = 0
end
if op_vmin_v < -0.3
  let op_ok[0] = 0
end
if vmid_frac < 0.4
  let op_ok[0] = 0
end
if vmid_frac > 0.6
  let op_ok[0] = 0
end
* LR-7 for the logic: outbuf's enable flop at its reset state at the operating point (clk_oe low: master mb high,
* slave s low); off by more than 0.1 VDD withholds the duty file
let x = v(xout.mb)[0]
if x < 0.9 * vdd_v
  echo "operating point: outbuf's master xout.mb off its reset state (1)"
  let op_ok[0] = 0
end
let x = v(xout.s)[0]
if x > 0.1 * vdd_v
  echo "operating point: outbuf's slave xout.s off its reset state (0)"
  let op_ok[0] = 0
end
let vd = v(fb_p) - v(fb_n)
meas tran ta when vd=0 rise=3
meas tran tb when vd=0 rise=9
let f2[0] = 6 / (tb - ta) / 1e6
let band[0] = 2 + floor(ln(800 / f2) / ln(1.18) + 0.5)
if band < 0
  let band[0] = 0
end
if band > 7
  let band[0] = 7
end
alter vp2 dc = floor(band/4)*vdd_v
alter vp1 dc = (floor(band/2)-2*floor(band/4))*vdd_v
alter vp0 dc = (band-2*floor(band/2))*vdd_v
let fb64[0] = f2
if band <> 2
  tran 10p 20n 0 15p
  let vd = v(fb_p) - v(fb_n)
  meas tran ta when vd=0 rise=3
  meas tran tb when vd=0 rise=9
  let fb64[0] = 6 / (tb - ta) / 1e6
end
let code[0] = floor(194 * (800 / fb64) ^ 2 - 130 + 0.5)
if code < 8
  let code[0] = 8
end
if code > 119
  let code[0] = 119
end
alter vc6 dc = (floor(code/64)-2*floor(code/128))*vdd_v
alter vc5 dc = (floor(code/32)-2*floor(code/64))*vdd_v
alter vc4 dc = (floor(code/16)-2*floor(code/32))*vdd_v
alter vc3 dc = (floor(code/8)-2*floor(code/16))*vdd_v
alter vc2 dc = (floor(code/4)-2*floor(code/8))*vdd_v
alter vc1 dc = (floor(code/2)-2*floor(code/4))*vdd_v
alter vc0 dc = (code-2*floor(code/2))*vdd_v
tran 10p 48n 0 10p
let vd = v(fb_p) - v(fb_n)
meas tran ta when vd=0 rise=6
meas tran tb when vd=0 rise=26
let preset_mhz[0] = 20 / (tb - ta) / 1e6
print band code preset_mhz
meas tran iavg avg i(vdd) from=ta to=tb
let idd_ma[0] = abs(iavg) * 1e3
print idd_ma
* the duty file only from a true operating point: without it the post fails
if op_ok > 0
  wrdata outbuf.dat v(drvout)
end
.endc
.end
