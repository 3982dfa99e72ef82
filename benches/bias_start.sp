* bias_start: bias wake-up (en rises at 20 ns): pump and DAC currents against time, bias_ok, vmid, standby current
* bias drives the real vi (vctrl held at 0.9 V, vc into 100 tail units) and through it the dac (code 64), and a stand-in of the pump's
* ibias load (its 2.8/0.5 diode and 21 3/0.5 units of gate). Bias has its own supply Vddb; consumers are on Vddc.
* Settled values are the means over 1.8-1.9 us; a 10 uA step into vmid at 1.9 us gives its source resistance.
* DR-4: two more bias blocks (Xbias0, Xbias1) each restore a 2 pF vctrl stand-in from 0 V and from VDD through a copy
* of the pump's hold gate (nfet 4/0.15, pfet 8/0.15 as in cp), closed when bias_ok rises (the wake order: bias_ok,
* then hold_mid); vctrl0_ns and vctrl1_ns are the times from bias_ok to the last moment it is 5 mV or more off vmid
* (the plan asks 100 ns). They run on their own supply Vddq, so idd_bias is one bias block's.
Vddb vddb 0 {vdd}
Vddc vddc 0 {vdd}
Ven en 0 PWL(0 0 20n 0 20.05n {vdd})
Xbias en ibcp ibdac vmid bias_ok vddb 0 bias
* pump stand-in
Vmcp ibcp pcp 0
XMcpd pcp pcp vddc vddc sky130_fd_pr__pfet_01v8 w=2.8 l=0.5
XMcpu cpo pcp vddc vddc sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=21 mult=21
Vcpo cpo 0 0.9
* vi and DAC (vi takes bias's ibias_dac and makes the DAC's reference)
Vmdac ibdac pdac 0
Xdac c6 c5 c4 c3 c2 c1 c0 iref en idac vddc 0 dac
Vc6 c6 0 {vdd}
Vc5 c5 0 0
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vctrl vctrl 0 0.9
Xvi vctrl vmid pdac iref idac en vc vddc 0 vi
Vtl tl 0 0.4
XMload tl vc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=100 mult=100
Cbok bias_ok 0 20f
Itest 0 vmid PWL(0 0 1900n 0 1900.05n 10u)
* DR-4: vctrl restore from 0 V and from VDD through copies of the pump's hold gate, closed by bias_ok
Vddq vddq 0 {vdd}
Xbias0 en ncp0 ndac0 vmid0 bok0 vddq 0 bias
Rl0a ncp0 vddq 100k
Rl0b ndac0 vddq 100k
Xbias1 en ncp1 ndac1 vmid1 bok1 vddq 0 bias
Rl1a ncp1 vddq 100k
Rl1b ndac1 vddq 100k
XMih0 bokb0 bok0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMip0 bokb0 bok0 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHn0 vq0 bok0 vmid0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHp0 vq0 bokb0 vmid0 vddq sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cq0 vq0 0 2p
XMih1 bokb1 bok1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMip1 bokb1 bok1 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHn1 vq1 bok1 vmid1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHp1 vq1 bokb1 vmid1 vddq sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cq1 vq1 0 2p
.ic v(vq0)=0 v(vq1)={vdd}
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
let e0 = abs(v(vq0) - v(vmid0))
let e1 = abs(v(vq1) - v(vmid1))
let ok0 = v(bok0) - v(vddq)/2
meas tran tok0 when ok0=0 rise=1
meas tran tq0 when e0=0.005 fall=LAST from=20n to=1800n
meas tran tq1 when e1=0.005 fall=LAST from=20n to=1800n
let vctrl0_ns = (tq0 - tok0)*1e9
let vctrl1_ns = (tq1 - tok0)*1e9
print vctrl0_ns vctrl1_ns
.endc
.end
