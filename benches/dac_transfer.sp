* dac_transfer: I_dac against code (every 8th code, 8 and 119), the smallest and largest step (DNL sign), at one corner
* Then code steps in time (preset changes: 63 -> 64 and 64 -> 63, every bit flipping; 63 -> 8 and 8 -> 119, the
* calibration's span), each at 20 ns, 100 ns, 180 ns, 260 ns with 0.2 ns edges: settle_*_ns is the time from the step
* to the last moment that I_dac is more than 0.5 LSB off its DC level at the new code (the sweep's; the level the
* calibration's counts rest on), off50_*_lsb its offset 50 ns after the step (LSB, signed); idd_*_ua the
* array's supply current at the static codes (its unused bits carry nothing, CR-4).
* dac alone: ibias from an ideal 160 uA sink (I_x, what vi sinks from it at vctrl = vmid), iout into 0.75 V (vi's iin diode level).
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref ibias 0 160u
Vout iout 0 0.75
Xdac c6 c5 c4 c3 c2 c1 c0 ibias en iout vdd 0 dac
* code bits (bench stand-in for the logic): in the DC sweep each bit is the swept code's (dcm = 1); in the transient
* (dcm = 0) each bit is its own PWL through the codes 63, 64, 63, 8, 119 with 0.2 ns edges, never an ideal step: one
* into the code inverters' input gates leaves trapezoidal integration's undamped ringing on the gate nets (the gate
* currents flip sign every time step, tens of uA at bit 0 after 8 -> 119, and i(Vout) flips by about 3 LSB with them,
* decaying over hundreds of ns), which the bits made by floor() of a 0.2 ns code ramp gave and which read as a slow
* creep of I_dac (docs/failures.md, the DAC's settling).
Vcode code 0 dc 0
Vdcm dcm 0 1
Vp0 p0 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 100n 0 100.2n {vdd} 180n {vdd} 180.2n 0 260n 0 260.2n {vdd})
Vp1 p1 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 100n 0 100.2n {vdd} 180n {vdd} 180.2n 0 260n 0 260.2n {vdd})
Vp2 p2 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 100n 0 100.2n {vdd} 180n {vdd} 180.2n 0 260n 0 260.2n {vdd})
Vp3 p3 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 100n 0 100.2n {vdd} 180n {vdd} 180.2n {vdd} 260n {vdd} 260.2n 0)
Vp4 p4 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 100n 0 100.2n {vdd} 180n {vdd} 180.2n 0 260n 0 260.2n {vdd})
Vp5 p5 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 100n 0 100.2n {vdd} 180n {vdd} 180.2n 0 260n 0 260.2n {vdd})
Vp6 p6 0 pwl(0 0 20n 0 20.2n {vdd} 100n {vdd} 100.2n 0 180n 0 180.2n 0 260n 0 260.2n {vdd})
Bc0 c0 0 V=v(dcm)*{vdd}*(floor((v(code)+0.25)/1) - 2*floor((v(code)+0.25)/2)) + (1 - v(dcm))*v(p0)
Bc1 c1 0 V=v(dcm)*{vdd}*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4)) + (1 - v(dcm))*v(p1)
Bc2 c2 0 V=v(dcm)*{vdd}*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8)) + (1 - v(dcm))*v(p2)
Bc3 c3 0 V=v(dcm)*{vdd}*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16)) + (1 - v(dcm))*v(p3)
Bc4 c4 0 V=v(dcm)*{vdd}*(floor((v(code)+0.25)/16) - 2*floor((v(code)+0.25)/32)) + (1 - v(dcm))*v(p4)
Bc5 c5 0 V=v(dcm)*{vdd}*(floor((v(code)+0.25)/32) - 2*floor((v(code)+0.25)/64)) + (1 - v(dcm))*v(p5)
Bc6 c6 0 V=v(dcm)*{vdd}*(floor((v(code)+0.25)/64) - 2*floor((v(code)+0.25)/128)) + (1 - v(dcm))*v(p6)
* Gear integration: trapezoidal integration leaves a mode of femtosecond time constant ringing, undamped, after a fast
* edge (likely the kit models' body-resistor nodes, rbodymod = 1); with trap the 0.2 ns edges still leave i(Vout)
* flipping by up to 0.69 LSB from one time step to the next, up to 0.35 LSB off, 12 ns after 8 -> 119 (tt).
* This bench reads a current's settling, not a frequency or jitter, so gear's damping costs it nothing.
.option method=gear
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
let idd_c8_ua = -i(Vdd)[8]*1e6
let idd_c30_ua = -i(Vdd)[30]*1e6
let idd_c119_ua = -i(Vdd)[119]*1e6
print idd_c8_ua idd_c30_ua idd_c119_ua
let tol = 0.5*lsb
set tolv = $&tol
let ifa = idac[64]
let ifb = idac[63]
let ifc = idac[8]
let ifd = idac[119]
set ifav = $&ifa
set ifbv = $&ifb
set ifcv = $&ifc
set ifdv = $&ifd
alter Vdcm dc=0
tran 10p 340n 0 50p
let id = i(Vout)
let k = 1
repeat 4
  let ts = 20n + (k - 1)*80n
  let t2 = ts + 80n - 1n
  if k = 1
    let ifin = $ifav
  end
  if k = 2
    let ifin = $ifbv
  end
  if k = 3
    let ifin = $ifcv
  end
  if k = 4
    let ifin = $ifdv
  end
  let dev = abs(id - ifin)*(time gt ts)*(time lt t2)
  meas tran tl when dev=$tolv cross=LAST
  let st = (tl - ts)*1e9
  let t50 = ts + 50n
  meas tran i50 find id at=$&t50
  let o50 = (i50 - ifin)/$tolv/2
  if k = 1
    let settle_63_64_ns = st
    let off50_63_64_lsb = o50
  end
  if k = 2
    let settle_64_63_ns = st
    let off50_64_63_lsb = o50
  end
  if k = 3
    let settle_63_8_ns = st
    let off50_63_8_lsb = o50
  end
  if k = 4
    let settle_8_119_ns = st
    let off50_8_119_lsb = o50
  end
  let k = k + 1
end
print settle_63_64_ns settle_64_63_ns settle_63_8_ns settle_8_119_ns
print off50_63_64_lsb off50_64_63_lsb off50_63_8_lsb off50_8_119_lsb
.endc
.end
