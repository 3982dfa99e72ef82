* bias_start: bias wake-up (en rises at 20 ns): pump and DAC currents against time, bias_ok, vmid, standby current
* bias drives the real dac (code 64) and vi (vctrl held at 0.9 V, vc into 100 tail units), and a stand-in of the pump's
* ibias load (its 2.8/0.5 diode and 21 3/0.5 units of gate). Bias has its own supply Vddb; consumers are on Vddc.
* Settled values are the means over 1.8-1.9 us; a 10 uA step into vmid at 1.9 us gives its source resistance.
Vddb vddb 0 {vdd}
Vddc vddc 0 {vdd}
Ven en 0 PWL(0 0 20n 0 20.05n {vdd})
Xbias en ibcp ibdac vmid bias_ok vddb 0 bias
* pump stand-in
Vmcp ibcp pcp 0
XMcpd pcp pcp vddc vddc sky130_fd_pr__pfet_01v8 w=2.8 l=0.5
XMcpu cpo pcp vddc vddc sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=21
Vcpo cpo 0 0.9
* DAC and vi
Vmdac ibdac pdac 0
Xdac c6 c5 c4 c3 c2 c1 c0 pdac en idac vddc 0 dac
Vc6 c6 0 {vdd}
Vc5 c5 0 0
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vctrl vctrl 0 0.9
Xvi vctrl vmid idac en vc vddc 0 vi
Vtl tl 0 0.4
XMload tl vc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=100
Cbok bias_ok 0 20f
Itest 0 vmid PWL(0 0 1900n 0 1900.05n 10u)
.control
set num_threads=1
option method=trap
tran 0.05n 2000n 0 0.1n
let icp = i(Vmcp)
let idac = i(Vmdac)
let ivc = -i(Vtl)/100
meas tran mcp avg icp from=1800n to=1900n
meas tran mdac avg idac from=1800n to=1900n
meas tran mvc avg ivc from=1800n to=1900n
meas tran mvmid avg v(vmid) from=1800n to=1900n
meas tran mvmid2 avg v(vmid) from=1950n to=2000n
meas tran mddb avg i(Vddb) from=1800n to=1900n
meas tran moff avg i(Vddb) from=2n to=19n
meas tran moffc avg i(Vddc) from=2n to=19n
let ecp = abs(icp/mcp - 1)
let edac = abs(idac/mdac - 1)
let evc = abs(ivc/mvc - 1)
meas tran tcp when ecp=0.05 fall=LAST from=20n to=1800n
meas tran tdac when edac=0.05 fall=LAST from=20n to=1800n
meas tran tvc when evc=0.002 fall=LAST from=20n to=1800n
let okd = v(bias_ok) - v(vddb)/2
meas tran tok when okd=0 rise=1
meas tran ecp150 find ecp at=170n
meas tran edac150 find edac at=170n
let icp_ua = abs(mcp)*1e6
let idac_ua = abs(mdac)*1e6
let ivc_ua = mvc*1e6
let icp_settle5_ns = (tcp - 20n)*1e9
let idac_settle5_ns = (tdac - 20n)*1e9
let icp_err150_pct = ecp150*100
let idac_err150_pct = edac150*100
let ivc_settle_ns = (tvc - 20n)*1e9
let bias_ok_ns = (tok - 20n)*1e9
let vhalf = v(vddb)[0]/2
let vmid_err_mv = (mvmid - vhalf)*1000
let vmid_rout_kohm = (mvmid2 - mvmid)/10u/1000
let idd_bias_ua = -mddb*1e6
let idd_bias_standby_na = -moff*1e9
let idd_consumers_standby_na = -moffc*1e9
print icp_ua idac_ua ivc_ua icp_settle5_ns idac_settle5_ns icp_err150_pct idac_err150_pct ivc_settle_ns bias_ok_ns
print vmid_err_mv vmid_rout_kohm idd_bias_ua idd_bias_standby_na idd_consumers_standby_na
.endc
.end
