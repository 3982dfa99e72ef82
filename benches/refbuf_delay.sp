* refbuf_delay: reference receiver delays, 10-90 % edges at each stage, output levels, supply current, refclk held
* low until bias_ok, and standby current with refin still toggling. The driver adds the corner header and refbuf.
* refin: 100 MHz pulse 0 to VDD with 0.3 ns edges through 50 ohm, 1 pF pad; ref_p/ref_n 10 fF each (injmux + PFD
* receiver), refclk 35 fF. en high from 0 to 60 ns, low (standby) to 120.5 ns, then high again (wake: the first
* and fourth refin edges after it, at 122 and 152 ns, show how soon ref_p is on time); bias_ok high 15 to 60 ns.
.param tper=10n tedge=0.3n
VDD vdd 0 {vdd}
VEN en 0 pwl(0 {vdd} 60n {vdd} 60.1n 0 120.5n 0 120.6n {vdd})
VOK bias_ok 0 pwl(0 0 15n 0 15.1n {vdd} 60n {vdd} 60.1n 0)
VS src 0 pulse(0 {vdd} 2n {tedge} {tedge} {tper/2-tedge} {tper})
RS src refin 50
CPAD refin 0 1p
XR refin en bias_ok ref_p ref_n refclk vdd 0 refbuf
CLP ref_p 0 10f
CLN ref_n 0 10f
CLC refclk 0 35f
.tran 5p 160n
.control
set num_threads=1
option method=trap
run
meas tran vdd_v avg v(vdd) from=0 to=1n
let vm = 0.5*vdd_v
let vl = 0.1*vdd_v
let vh = 0.9*vdd_v
* delays from the refin rising edge (50 %) of the 4th cycle (32 ns, bias_ok high)
meas tran tin when v(refin)=$&vm rise=4
let tin0 = tin - 1n
meas tran tcr when v(ref_p)=v(ref_n) rise=1 td=$&tin0
meas tran tclk when v(refclk)=$&vm rise=1 td=$&tin0
let dly_ref_ps = (tcr - tin)*1e12
meas tran vcross_v find v(ref_p) at=$&tcr
let dly_clk_ps = (tclk - tin)*1e12
print dly_ref_ps dly_clk_ps vcross_v
* complementary drive of the output stage: skew of s and sb at mid-supply
meas tran ts when v(xr.s)=$&vm rise=1 td=$&tin0
meas tran tsb when v(xr.sb)=$&vm fall=1 td=$&tin0
let skew_s_sb_ps = (tsb - ts)*1e12
print skew_s_sb_ps
* ring-level output: levels and 10-90 % edges of ref_p
* settled levels: 4 ns after the rising edge (high) and 1 ns before it (low)
let thi = tin + 4n
meas tran vhi_refp_v find v(ref_p) at=$&thi
meas tran vlo_refp_v find v(ref_p) at=$&tin0
meas tran vpk_refp_v max v(ref_p) from=40n to=50n
print vhi_refp_v vlo_refp_v vpk_refp_v
let v10 = vlo_refp_v + 0.1*(vhi_refp_v - vlo_refp_v)
let v90 = vlo_refp_v + 0.9*(vhi_refp_v - vlo_refp_v)
meas tran a1 when v(ref_p)=$&v10 rise=1 td=$&tin0
meas tran a2 when v(ref_p)=$&v90 rise=1 td=$&tin0
meas tran b1 when v(ref_p)=$&v90 fall=1 td=$&tin0
meas tran b2 when v(ref_p)=$&v10 fall=1 td=$&tin0
let rise_refp_ps = (a2 - a1)*1e12
let fall_refp_ps = (b2 - b1)*1e12
print rise_refp_ps fall_refp_ps
* CMOS stages: 10-90 % edges
meas tran r1 when v(refin)=$&vl rise=1 td=$&tin0
meas tran r2 when v(refin)=$&vh rise=1 td=$&tin0
meas tran f1 when v(refin)=$&vh fall=1 td=$&tin0
meas tran f2 when v(refin)=$&vl fall=1 td=$&tin0
let rise_refin_ps = (r2 - r1)*1e12
let fall_refin_ps = (f2 - f1)*1e12
meas tran r1 when v(xr.n1)=$&vl rise=1 td=$&tin0
meas tran r2 when v(xr.n1)=$&vh rise=1 td=$&tin0
meas tran f1 when v(xr.n1)=$&vh fall=1 td=$&tin0
meas tran f2 when v(xr.n1)=$&vl fall=1 td=$&tin0
let rise_n1_ps = (r2 - r1)*1e12
let fall_n1_ps = (f2 - f1)*1e12
meas tran r1 when v(xr.s)=$&vl rise=1 td=$&tin0
meas tran r2 when v(xr.s)=$&vh rise=1 td=$&tin0
meas tran f1 when v(xr.s)=$&vh fall=1 td=$&tin0
meas tran f2 when v(xr.s)=$&vl fall=1 td=$&tin0
let rise_s_ps = (r2 - r1)*1e12
let fall_s_ps = (f2 - f1)*1e12
meas tran r1 when v(xr.sb)=$&vl rise=1 td=$&tin0
meas tran r2 when v(xr.sb)=$&vh rise=1 td=$&tin0
meas tran f1 when v(xr.sb)=$&vh fall=1 td=$&tin0
meas tran f2 when v(xr.sb)=$&vl fall=1 td=$&tin0
let rise_sb_ps = (r2 - r1)*1e12
let fall_sb_ps = (f2 - f1)*1e12
meas tran r1 when v(refclk)=$&vl rise=1 td=$&tin0
meas tran r2 when v(refclk)=$&vh rise=1 td=$&tin0
meas tran f1 when v(refclk)=$&vh fall=1 td=$&tin0
meas tran f2 when v(refclk)=$&vl fall=1 td=$&tin0
let rise_refclk_ps = (r2 - r1)*1e12
let fall_refclk_ps = (f2 - f1)*1e12
print rise_refin_ps fall_refin_ps rise_n1_ps fall_n1_ps rise_s_ps fall_s_ps rise_sb_ps fall_sb_ps
print rise_refclk_ps fall_refclk_ps
* refclk held low while bias_ok is low (refin toggling from 2 ns)
meas tran refclk_held_v max v(refclk) from=3n to=15n
print refclk_held_v
* supply current: active over one reference period, standby (en low, refin toggling) over three
meas tran iact avg i(VDD) from=40n to=50n
meas tran istb avg i(VDD) from=90n to=120n
meas tran vstb_refp_v min v(ref_p) from=90n to=120n
meas tran vstb_refclk_v max v(refclk) from=90n to=120n
print vstb_refp_v vstb_refclk_v
let idd_ma = -iact*1e3
* wake: delay at the first refin edge after en rises (1.5 ns after it) and at the fourth (31.5 ns), against dly_ref_ps
meas tran tw1 when v(refin)=$&vm rise=13
meas tran tw2 when v(refin)=$&vm rise=16
let tw1a = tw1 - 1n
let tw2a = tw2 - 1n
meas tran tcw1 when v(ref_p)=v(ref_n) rise=1 td=$&tw1a
meas tran tcw2 when v(ref_p)=v(ref_n) rise=1 td=$&tw2a
let wake_dly1_ps = (tcw1 - tw1)*1e12
let wake_dly2_ps = (tcw2 - tw2)*1e12
print wake_dly1_ps wake_dly2_ps
let idd_stby_ua = -istb*1e6
print idd_ma idd_stby_ua
.endc
.end
