* vi_noise: noise of the tuning chain (bias + dac + vi, code 64, vctrl = vmid) at one corner
* Two views of the same noise: the tail current of 216 units (every tail leg of the ring, whose gates load vc) relative to its mean, in
* ppm/rtHz and integrated over 4-50 MHz (above the loop bandwidth); and the voltage at vctrl that would make the same
* noise (how it compares with the loop's own noise). Bias, DAC and vi devices all count; vmid comes from bias.
* The chain as built for LR-2: bias -> vi (I_x from vctrl - vmid) -> the DAC's reference -> the DAC -> vc.
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias en ibcp ibdac vmid bias_ok vdd 0 bias
Vcpo ibcp 0 0.9
Xvi vctrl vmid ibdac iref idac en vc vdd 0 vi
Xdac c6 c5 c4 c3 c2 c1 c0 iref en idac vdd 0 dac
Vtl tl 0 0.4
XMload tl vc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=216 mult=216 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the load's current as a voltage (1 V per A) for .noise
Htl itl 0 Vtl 1
Vctrl vctrl 0 DC {vdd/2} AC 1
Vc6 c6 0 {vdd}
Vc5 c5 0 0
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
.control
set num_threads=1
op
let iload = -i(Vtl)
set iload_a = "$&iload"
noise v(itl) Vctrl dec 20 1k 100Meg
setplot noise1
let irel = onoise_spectrum/$iload_a
let irel_100k_ppmrthz = irel[40]*1e6
let irel_1m_ppmrthz = irel[60]*1e6
let irel_10m_ppmrthz = irel[80]*1e6
let inv = inoise_spectrum
let vn_100k_nvrthz = inv[40]*1e9
let vn_1m_nvrthz = inv[60]*1e9
let vn_10m_nvrthz = inv[80]*1e9
print irel_100k_ppmrthz irel_1m_ppmrthz irel_10m_ppmrthz vn_100k_nvrthz vn_1m_nvrthz vn_10m_nvrthz
noise v(itl) Vctrl dec 20 4Meg 50Meg
setplot noise4
let irel_4m_50m_ppm = onoise_total/$iload_a*1e6
print irel_4m_50m_ppm
.endc
.end
