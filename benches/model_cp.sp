model bench, pump noise and loop capacitor: the pump's output current noise with up and dn both on (as during the
* PFD's reset overlap), vctrl held at vmid, and the loop capacitor's value at the corner.
* The driver adds the corner header and the cells. Bias: an ideal 10 uA sink at ibias (as cp_mismatch.sp); vmid =
* vdd/2. Hsense turns the current in Vc into a voltage (1 V per A) for .noise; the loop capacitor's C is read from
* its admittance at 1 MHz. Default sparse solver: KLU breaks .noise. The operating point with both currents on
* needs more than the default 100 iterations (itl1).
.param vmid={vdd/2}
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ien ibias VSS 10u
Ven en VSS {vdd}
Vhm hold_mid VSS 0
Vvm vmid VSS dc {vmid} ac 1
Vup up VSS {vdd}
Vupb upb VSS 0
Vdn dn VSS {vdd}
Vdnb dnb VSS 0
Vc vctrl VSS {vmid}
Xcp up upb dn dnb vctrl ibias en hold_mid vmid VDD VSS cp
Hsense isense VSS Vc 1
Rsense isense VSS 1e6
Vcap capn VSS dc {vmid} ac 1
Xcap capn VSS loopcap
.option itl1=10000
.control
set num_threads=1
op
noise v(isense) Vvm dec 10 1k 1G
setplot noise1
wrdata cp_noise.txt onoise_spectrum
ac lin 1 1Meg 1Meg
let c_loop_pf = 1e12 * abs(imag(i(Vcap))) / (2 * pi * 1e6)
print c_loop_pf
.endc
.end
