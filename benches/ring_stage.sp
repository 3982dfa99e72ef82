ring_stage: delay of injmux (fb path, ref path) and of dcell under one drive and one load (a dcell and the wire load)
.param ivc=8.5u b0=1 b1=1 b2=0 tedge=300p per=1.25n selref=0
* one differential drive with ring-like levels feeds all three cells
Vinp inp 0 PULSE(0.45 1.78 0.2n {tedge} {tedge} {per/2-tedge} {per})
Vinn inn 0 PULSE(1.78 0.45 0.2n {tedge} {tedge} {per/2-tedge} {per})
* the mux under test: both inputs from the drive; sel picks which pair works
XMX inp inn inp inn selp seln mx_p mx_n vc p2 p1 p0 en VDD VSS injmux
XDC inp inn dc_p dc_n vc p2 p1 p0 en VDD VSS dcell
* loads: the next dcell and the wire load on each output
XL1 mx_p mx_n l1_p l1_n vc p2 p1 p0 en VDD VSS dcell
XL2 dc_p dc_n l2_p l2_n vc p2 p1 p0 en VDD VSS dcell
XL3 l1_p l1_n x1 x2 vc p2 p1 p0 en VDD VSS dcell
XL4 l2_p l2_n x3 x4 vc p2 p1 p0 en VDD VSS dcell
C1 mx_p 0 5f
C2 mx_n 0 5f
C3 dc_p 0 5f
C4 dc_n 0 5f
VDD VDD 0 {vdd}
VSS VSS 0 0
Ven en 0 {vdd}
Vselp selp 0 {selref*vdd}
Vseln seln 0 {(1-selref)*vdd}
Vp0 p0 0 {b0*vdd}
Vp1 p1 0 {b1*vdd}
Vp2 p2 0 {b2*vdd}
VIB vib 0 {vdd}
IVC vib vc {ivc}
XMVD vc vc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5
.control
set num_threads=1
option method=trap
tran 1p 6n
meas tran tin_r when v(inp)=v(inn) rise=3
meas tran tmx_r when v(mx_p)=v(mx_n) rise=3
meas tran tdc_r when v(dc_p)=v(dc_n) rise=3
meas tran tin_f when v(inp)=v(inn) fall=3
meas tran tmx_f when v(mx_p)=v(mx_n) fall=3
meas tran tdc_f when v(dc_p)=v(dc_n) fall=3
let tmux_ps = 0.5*(tmx_r-tin_r+tmx_f-tin_f)*1e12
let tdcell_ps = 0.5*(tdc_r-tin_r+tdc_f-tin_f)*1e12
print tmux_ps tdcell_ps
.endc
.end
