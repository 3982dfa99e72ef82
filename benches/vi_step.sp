* vi_step: settling of the tuning chain (dac + vi into 100 tail units) after code steps and after wake, at one corner
* ibias from an ideal 80 uA sink that follows en (bias's output to vi); codes and en from the logic with 50 ps edges; vctrl = vmid.
* A settling time is from the step to the last moment the tail current is more than 0.2 % (about 0.6 LSB) off its
* final value. Steps: 8 -> 119 at 200 ns, 119 -> 8 at 400 ns, 63 -> 64 (all bits flip) at 600 ns; en falls at 800 ns
* and rises at 1000 ns (code 64).
Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
Vctrl vctrl 0 {vdd/2}
Iref ibias 0 PWL(0 80u 800n 80u 800.05n 0 1000n 0 1000.05n 80u)
Xvi vctrl vmid ibias iref idac en vc vdd 0 vi
Xdac c6 c5 c4 c3 c2 c1 c0 iref en idac vdd 0 dac
Vtl tl 0 0.4
XMload tl vc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=100 mult=100
Ven en 0 PWL(0 {vdd} 800n {vdd} 800.05n 0 1000n 0 1000.05n {vdd})
* code 8 = 0001000, 119 = 1110111, 63 = 0111111, 64 = 1000000
Vc6 c6 0 PWL(0 0 200n 0 200.05n {vdd} 400n {vdd} 400.05n 0 600n 0 600.05n {vdd})
Vc5 c5 0 PWL(0 0 200n 0 200.05n {vdd} 400n {vdd} 400.05n 0 500n 0 500.05n {vdd} 600n {vdd} 600.05n 0)
Vc4 c4 0 PWL(0 0 200n 0 200.05n {vdd} 400n {vdd} 400.05n 0 500n 0 500.05n {vdd} 600n {vdd} 600.05n 0)
Vc3 c3 0 PWL(0 {vdd} 200n {vdd} 200.05n 0 400n 0 400.05n {vdd} 600n {vdd} 600.05n 0)
Vc2 c2 0 PWL(0 0 200n 0 200.05n {vdd} 400n {vdd} 400.05n 0 500n 0 500.05n {vdd} 600n {vdd} 600.05n 0)
Vc1 c1 0 PWL(0 0 200n 0 200.05n {vdd} 400n {vdd} 400.05n 0 500n 0 500.05n {vdd} 600n {vdd} 600.05n 0)
Vc0 c0 0 PWL(0 0 200n 0 200.05n {vdd} 400n {vdd} 400.05n 0 500n 0 500.05n {vdd} 600n {vdd} 600.05n 0)
.control
set num_threads=1
option method=trap
tran 0.05n 1400n 0 0.1n
let ivc = -i(Vtl)/100
meas tran m119 avg ivc from=380n to=399n
meas tran m8 avg ivc from=480n to=499n
meas tran m64 avg ivc from=780n to=799n
meas tran mwake avg ivc from=1380n to=1399n
let e1 = abs(ivc/m119 - 1)
let e2 = abs(ivc/m8 - 1)
let e3 = abs(ivc/m64 - 1)
let e4 = abs(ivc/mwake - 1)
meas tran tset1 when e1=0.002 fall=LAST from=200n to=399n
meas tran tset2 when e2=0.002 fall=LAST from=400n to=499n
meas tran tset3 when e3=0.002 fall=LAST from=600n to=799n
meas tran tset4 when e4=0.002 fall=LAST from=1000n to=1399n
let settle_up_ns = (tset1 - 200n)*1e9
let settle_down_ns = (tset2 - 400n)*1e9
let settle_carry_ns = (tset3 - 600n)*1e9
let settle_wake_ns = (tset4 - 1000n)*1e9
meas tran moff avg ivc from=950n to=999n
let ivc_standby_na = moff*1e9
let ivc119_ua = m119*1e6
let ivc8_ua = m8*1e6
print settle_up_ns settle_down_ns settle_carry_ns settle_wake_ns ivc_standby_na ivc119_ua ivc8_ua
meas tran mdd avg i(Vdd) from=950n to=999n
let idd_standby_na = -mdd*1e9
print idd_standby_na
.endc
.end
