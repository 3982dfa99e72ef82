* vi_gain: I_vc against vctrl (0.5 to 1.3 V, vmid = VDD/2) at codes 8, 64 and 119; G, the relative gain
* grel = (dI_vc/dvctrl) / I_vc at vmid (the design's a, the same at every code: LR-2), and the linearity, at one corner
* vi + dac (vi makes the DAC's reference, the DAC feeds vi's diode), ibias from an ideal 80 uA sink (bias's output to vi);
* vc loaded by 100 tail units (drains at 0.4 V, the ring's tail node), whose current over 100 is what a ring leg of
* one unit carries. lin*_pct: largest deviation of the
* incremental gain dI/dvctrl from its value at vmid, over 0.51 to 1.29 V (deriv is one-sided at the sweep ends).
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vmid vmid 0 {vdd/2}
Vctrl vctrl 0 {vdd/2}
Iref ibias 0 80u
Xvi vctrl vmid ibias iref idac en vc vdd 0 vi
Xdac c6 c5 c4 c3 c2 c1 c0 iref en idac vdd 0 dac
Vtl tl 0 0.4
XMload tl vc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=100 mult=100
* the vc diode's own current: vi's output, read through the load replica (100 units, same gate)
Vc6 c6 0 0
Vc5 c5 0 0
Vc4 c4 0 0
Vc3 c3 0 {vdd}
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
.control
set num_threads=1
* code 8
dc Vctrl 0.5 1.3 0.01
let ivc = -i(Vtl)/100
let ivc8_v0p5_ua = ivc[0]*1e6
let ivc8_vmid_ua = ivc[40]*1e6
let ivc8_v1p3_ua = ivc[80]*1e6
let g = deriv(ivc)
let g8_uapv = g[40]*1e6
let lin8_pct = 100*max(abs(vecmax(g[1,79])/g[40] - 1), abs(vecmin(g[1,79])/g[40] - 1))
let grel8_pv = g[40]/ivc[40]
print ivc8_v0p5_ua ivc8_vmid_ua ivc8_v1p3_ua g8_uapv lin8_pct grel8_pv
* code 64
alter Vc6 dc = {vdd}
alter Vc3 dc = 0
dc Vctrl 0.5 1.3 0.01
let ivc = -i(Vtl)/100
let ivc64_v0p5_ua = ivc[0]*1e6
let ivc64_vmid_ua = ivc[40]*1e6
let ivc64_v1p3_ua = ivc[80]*1e6
let g = deriv(ivc)
let g64_uapv = g[40]*1e6
let lin64_pct = 100*max(abs(vecmax(g[1,79])/g[40] - 1), abs(vecmin(g[1,79])/g[40] - 1))
let grel64_pv = g[40]/ivc[40]
print ivc64_v0p5_ua ivc64_vmid_ua ivc64_v1p3_ua g64_uapv lin64_pct grel64_pv
let ivctrl_na = abs(i(Vctrl)[80])*1e9
print ivctrl_na
let idd_vi_dac_ua = -i(Vdd)[40]*1e6
print idd_vi_dac_ua
* code 119
alter Vc5 dc = {vdd}
alter Vc4 dc = {vdd}
alter Vc2 dc = {vdd}
alter Vc1 dc = {vdd}
alter Vc0 dc = {vdd}
dc Vctrl 0.5 1.3 0.01
let ivc = -i(Vtl)/100
let ivc119_v0p5_ua = ivc[0]*1e6
let ivc119_vmid_ua = ivc[40]*1e6
let ivc119_v1p3_ua = ivc[80]*1e6
let g = deriv(ivc)
let g119_uapv = g[40]*1e6
let lin119_pct = 100*max(abs(vecmax(g[1,79])/g[40] - 1), abs(vecmin(g[1,79])/g[40] - 1))
let grel119_pv = g[40]/ivc[40]
print ivc119_v0p5_ua ivc119_vmid_ua ivc119_v1p3_ua g119_uapv lin119_pct grel119_pv
.endc
.end
