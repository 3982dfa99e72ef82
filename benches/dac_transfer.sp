* dac_transfer: I_dac against code (every 8th code, 8 and 119), the smallest and largest step (DNL sign), at one corner
* dac alone: ibias from an ideal 160 uA sink (I_x, what vi sinks from it at vctrl = vmid), iout into 0.75 V (vi's iin diode level).
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref ibias 0 160u
Vout iout 0 0.75
Xdac c6 c5 c4 c3 c2 c1 c0 ibias en iout vdd 0 dac
* code bits from the swept code (bench stand-in for the logic; DC only, so no delay applies)
Vcode code 0 0
Bc0 c0 0 V={vdd}*(floor((v(code)+0.25)/1) - 2*floor((v(code)+0.25)/2))
Bc1 c1 0 V={vdd}*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
Bc2 c2 0 V={vdd}*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
Bc3 c3 0 V={vdd}*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
Bc4 c4 0 V={vdd}*(floor((v(code)+0.25)/16) - 2*floor((v(code)+0.25)/32))
Bc5 c5 0 V={vdd}*(floor((v(code)+0.25)/32) - 2*floor((v(code)+0.25)/64))
Bc6 c6 0 V={vdd}*(floor((v(code)+0.25)/64) - 2*floor((v(code)+0.25)/128))
.control
set num_threads=1
dc Vcode 0 127 1
let idac = i(Vout)
let idac_c0_ua = idac[0]*1e6
let idac_c8_ua = idac[8]*1e6
let idac_c16_ua = idac[16]*1e6
let idac_c24_ua = idac[24]*1e6
let idac_c32_ua = idac[32]*1e6
let idac_c40_ua = idac[40]*1e6
let idac_c48_ua = idac[48]*1e6
let idac_c56_ua = idac[56]*1e6
let idac_c64_ua = idac[64]*1e6
let idac_c72_ua = idac[72]*1e6
let idac_c80_ua = idac[80]*1e6
let idac_c88_ua = idac[88]*1e6
let idac_c96_ua = idac[96]*1e6
let idac_c104_ua = idac[104]*1e6
let idac_c112_ua = idac[112]*1e6
let idac_c120_ua = idac[120]*1e6
let idac_c119_ua = idac[119]*1e6
print idac_c0_ua idac_c8_ua idac_c16_ua idac_c24_ua idac_c32_ua idac_c40_ua idac_c48_ua idac_c56_ua idac_c64_ua idac_c72_ua idac_c80_ua idac_c88_ua idac_c96_ua idac_c104_ua idac_c112_ua idac_c120_ua idac_c119_ua
let step = idac[1,127] - idac[0,126]
let lsb = (idac[127] - idac[0])/127
let dnl = step/lsb - 1
let dnl_min_lsb = vecmin(dnl)
let dnl_max_lsb = vecmax(dnl)
let ilsb_na = lsb*1e9
let k0_lsb = idac[0]/lsb
let span_ratio = idac[119]/idac[8]
print dnl_min_lsb dnl_max_lsb ilsb_na k0_lsb span_ratio
let monotonic = vecmin(step) gt 0
print monotonic
let idd_c64_ua = -i(Vdd)[64]*1e6
print idd_c64_ua
.endc
.end
