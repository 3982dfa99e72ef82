standby bench: mdll_core asleep (en low), codes held, refin running at 100 MHz through 50 ohm and a 1 pF pad
* The core first runs awake for 20 ns (en high, hold_mid high: vctrl at vmid, the ring started by start_n and the
* reference), then enters the logic's standby state: en low, hold_mid low (vctrl floats and keeps its charge),
* start_n, inj_en and loop_en low; codes and band held (all ones: every code switch on). refclk loaded by 35 fF (DR-3).
* idd_ua is the core's mean supply current over 30 reference cycles from 100 ns after en falls.
* No .nodeset (LR-7): the run's first point is the awake operating point; the deck prints its highest and lowest node
* voltage over opnodes (every internal node of bias, vi and dac, the core's nets, the ring's tail nodes), vmid and
* vctrl, and withholds idd_ua when a node is outside the rails by more than 0.3 V, vmid outside 0.4 to 0.6 VDD or
* vctrl outside 0.5 to 1.3 V: the row then fails.
.include $ROOT/analog/ring.spice
.include $ROOT/analog/mdll_core.spice
.option method=trap klu
Vcore vddcore 0 {vdd}
Vrefin refsrc 0 pulse(0 {vdd} 5n 0.375n 0.375n 4.625n 10n)
Rsrc refsrc refin 50
Cpad refin 0 1p
Ven en 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
* clk_oe, clkout's enable (the logic's lock in the chip): low, as the logic holds it asleep
Voe clk_oe 0 0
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
Vstart start_n 0 pwl(0 0 2n 0 2.1n {vdd} 19n {vdd} 19.05n 0)
Vloop loop_en 0 0
Vhold hold_mid 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
Xcore refin en n1 n0 p2 p1 p0 c6 c5 c4 c3 c2 c1 c0 inj_en start_n loop_en hold_mid
+ clkout refclk divout pd_wide bias_ok vctrl clk_oe vddcore 0 mdll_core
Crefclk refclk 0 35f
Cload clkout 0 20f
.tran 20p 420n 0 50p
.control
set num_threads=1
run
let vdd_v = v(vddcore)[0]
set opnodes = ( xcore.xbias.enb xcore.xbias.n1 xcore.xbias.ng xcore.xbias.ns xcore.xbias.pb xcore.xbias.pt xcore.xbias.t xcore.xbias.tb xcore.xbias.vb xcore.xbias.vt xcore.xbias.x xcore.xvi.enb xcore.xvi.f xcore.xvi.nd xcore.xvi.sa xcore.xvi.sb xcore.xvi.x xcore.xdac.c0b xcore.xdac.c1b xcore.xdac.c2b xcore.xdac.c3b xcore.xdac.c4b xcore.xdac.c5b xcore.xdac.c6b xcore.xdac.d0 xcore.xdac.d1 xcore.xdac.d2 xcore.xdac.d3 xcore.xdac.d4 xcore.xdac.d5 xcore.xdac.d6 xcore.xdac.dk xcore.fb_n xcore.fb_p xcore.ibias_cp xcore.ibias_dac xcore.iref xcore.mx_n xcore.mx_p xcore.ph_n xcore.ph_p xcore.ref_n xcore.ref_p xcore.sel_n xcore.sel_p xcore.vc xcore.vmid vctrl xcore.xring.d2_p xcore.xring.d2_n xcore.xring.xmux.csf xcore.xring.xmux.csr xcore.xring.xmux.ct xcore.xring.xmux.t0 xcore.xring.xmux.t1 xcore.xring.xmux.t2 xcore.xring.xmux.tb xcore.xring.xd1.cs xcore.xring.xd1.t0 xcore.xring.xd1.t1 xcore.xring.xd1.t2 xcore.xring.xd1.tb xcore.xring.xd2.cs xcore.xring.xd2.t0 xcore.xring.xd2.t1 xcore.xring.xd2.t2 xcore.xring.xd2.tb xcore.xring.xd3.cs xcore.xring.xd3.t0 xcore.xring.xd3.t1 xcore.xring.xd3.t2 xcore.xring.xd3.tb xcore.xvi.byp xcore.xvi.bypb xcore.xvi.pg xcore.xvi.pgm xcore.xvi.w xcore.xvi.wb xcore.xring.xmux.grp xcore.xring.xmux.grn )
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
let vmid_v = v(xcore.vmid)[0]
let vmid_frac = vmid_v / vdd_v
let vctrl_v = v(vctrl)[0]
print op_vmax_v op_vmin_v vmid_v vmid_frac vctrl_v
let op_ok = 1
if op_vmax_v > vdd_v + 0.3
  let op_ok = 0
end
if op_vmin_v < -0.3
  let op_ok = 0
end
if vmid_frac < 0.4
  let op_ok = 0
end
if vmid_frac > 0.6
  let op_ok = 0
end
if vctrl_v < 0.5
  let op_ok = 0
end
if vctrl_v > 1.3
  let op_ok = 0
end
* LR-7 for the logic: every storage node at its reset state at the operating point (start_n, loop_en and clk_oe low:
* selcnt's latches and counter, the PFD's pd_wide, outbuf's enable flop); off by more than 0.1 VDD withholds idd_ua
foreach nn xcore.xsel.s2 xcore.xsel.li xcore.xsel.l xcore.xsel.m xcore.xsel.stq xcore.xsel.q0 xcore.xsel.q1 xcore.xsel.q2 xcore.xsel.q3 pd_wide xcore.xout.s
  let x = v($nn)[0]
  if x > 0.1 * vdd_v
    echo "operating point: logic storage node $nn off its reset state (0)"
    let op_ok = 0
  end
end
let x = v(xcore.xout.mb)[0]
if x < 0.9 * vdd_v
  echo "operating point: logic storage node xcore.xout.mb off its reset state (1)"
  let op_ok = 0
end
print op_ok
meas tran iavg avg i(vcore) from=120n to=420n
if op_ok > 0
  let idd_ua = abs(iavg) * 1e6
  print idd_ua
end
.endc
.end
