cp_transient: hold_mid restore of 2 pF from each rail, and the pump's charge per pulse into the loop capacitor
* The driver adds the corner header (.param vdd) and the cp and loopcap netlists. Bias: ideal 10 uA sinks; vmid ideal.
* X1, X2: hold_mid rises at 1 ns with vctrl at 0 V and at vdd: time to within 5 mV of vmid (plan: 100 ns).
* X3: up and dn both 300 ps wide every 10 ns (a zero-error comparison with the PFD's overlap): the drift of vctrl,
*     turned into the phase offset it would cost (C dV / Icp per cycle), from cycle 5 to cycle 25 after release.
* X4, X5: up alone and dn alone, 100 ps wide: charge per pulse as an effective current.
.param vmid={vdd/2} tr=40p
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ven en VSS {vdd}
Vvm vmid VSS {vmid}
Vhold hold1 VSS PWL(0 0 1n 0 1.04n {vdd})
Vrel hold2 VSS PWL(0 {vdd} 100n {vdd} 100.04n 0)
Vlo lo VSS 0
Vhi hi VSS {vdd}
* pulses start at 150 ns (5 ns after a reference period boundary), cycle 10 ns
Vup3 up3 VSS PULSE(0 {vdd} 150n {tr} {tr} 300p 10n)
Vub3 ub3 VSS PULSE({vdd} 0 150n {tr} {tr} 300p 10n)
Vdn3 dn3 VSS PULSE(0 {vdd} 150n {tr} {tr} 300p 10n)
Vdb3 db3 VSS PULSE({vdd} 0 150n {tr} {tr} 300p 10n)
Vup4 up4 VSS PULSE(0 {vdd} 150n {tr} {tr} 100p 10n)
Vub4 ub4 VSS PULSE({vdd} 0 150n {tr} {tr} 100p 10n)
I1 ib1 VSS 10u
I2 ib2 VSS 10u
I3 ib3 VSS 10u
I4 ib4 VSS 10u
I5 ib5 VSS 10u
X1 lo hi lo hi vc1 ib1 en hold1 vmid VDD VSS cp
X2 lo hi lo hi vc2 ib2 en hold1 vmid VDD VSS cp
X3 up3 ub3 dn3 db3 vc3 ib3 en hold2 vmid VDD VSS cp
X4 up4 ub4 lo hi vc4 ib4 en hold2 vmid VDD VSS cp
X5 lo hi up4 ub4 vc5 ib5 en hold2 vmid VDD VSS cp
XC1 vc1 VSS loopcap
XC2 vc2 VSS loopcap
XC3 vc3 VSS loopcap
XC4 vc4 VSS loopcap
XC5 vc5 VSS loopcap
.ic v(vc1)=0 v(vc2)={vdd}
.option num_threads=1 method=trap
.tran 5p 400n 0 20p uic
.control
set num_threads=1
run
meas tran t_lo when v(vc1)={vmid-0.005} cross=last
meas tran t_hi when v(vc2)={vmid+0.005} cross=last
let hold_from_0_ns = (t_lo - 1n) * 1e9
let hold_from_vdd_ns = (t_hi - 1n) * 1e9
print hold_from_0_ns hold_from_vdd_ns
meas tran v3a find v(vc3) at=199n
meas tran v3b find v(vc3) at=399n
meas tran v4a find v(vc4) at=199n
meas tran v4b find v(vc4) at=399n
meas tran v5a find v(vc5) at=199n
meas tran v5b find v(vc5) at=399n
meas tran rip3 pp v(vc3) from=349n to=359n
meas tran dump3 pp v(x3.dump) from=349n to=359n
* 20 cycles from 199 ns to 399 ns; C = 2 pF, Icp = 160 uA
let pump_offset_ps = 2p * (v3b - v3a) / 20 / 160u * 1e12
let icp_up_ua = 2p * (v4b - v4a) / 20 / 100p * 1e6
let icp_dn_ua = 2p * (v5a - v5b) / 20 / 100p * 1e6
let ripple_mv = rip3 * 1e3
let dump_pp_mv = dump3 * 1e3
print pump_offset_ps icp_up_ua icp_dn_ua ripple_mv dump_pp_mv
.endc
.end
