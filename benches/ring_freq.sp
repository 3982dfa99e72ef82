ring_freq: free-running ring (sel low) with its real loads, I_vc from an ideal source into a tail-unit diode
* prints f_mhz, idd_ma (ring supply), vhi_v vlo_v (fb_p), and the phase of each ring node's rising differential
* crossing after fb_p's, in units of the stage delay d = T/8 (interfaces.md: mx_n -3, ph_n -2, d2_n -1, mx_p +1, ph_p +2)
.param ivc=10u b0=0 b1=0 b2=0
XR ref_p ref_n sel_p sel_n vc p2 p1 p0 en fb_p fb_n mx_p mx_n ph_p ph_n VDD VSS ring
* real loads: fb drives the pfd, selcnt's clock and outbuf (5 fF each); mx drives selcnt's phase input (5 fF)
CLfb_p fb_p 0 15f
CLfb_n fb_n 0 15f
CLmx_p mx_p 0 5f
CLmx_n mx_n 0 5f
VDD VDD 0 {vdd}
VSS VSS 0 0
Ven en 0 {vdd}
Vselp sel_p 0 0
Vseln sel_n 0 {vdd}
Vrefp ref_p 0 0.45
Vrefn ref_n 0 {vdd-0.1}
Vp0 p0 0 {b0*vdd}
Vp1 p1 0 {b1*vdd}
Vp2 p2 0 {b2*vdd}
* tuning input: I_vc into the tail-unit diode (vi's output device), from its own supply so that idd is the ring's alone
VIB vib 0 {vdd}
IVC vib vc {ivc}
XMVD vc vc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ic v(fb_p)=1.6 v(fb_n)=0.5
.control
set num_threads=1
option method=trap
tran 5p 60n
meas tran t1 when v(fb_p)=v(fb_n) rise=8
meas tran t2 when v(fb_p)=v(fb_n) rise=18
let per = (t2-t1)/10
let f_mhz = 1e-6/per
meas tran iavg avg i(VDD) from=t1 to=t2
let idd_ma = -iavg*1e3
meas tran vh max v(fb_p) from=t1 to=t2
meas tran vl min v(fb_p) from=t1 to=t2
let vhi_v = vh
let vlo_v = vl
meas tran tmxp when v(mx_p)=v(mx_n) rise=12
meas tran tmxn when v(mx_n)=v(mx_p) rise=12
meas tran tphp when v(ph_p)=v(ph_n) rise=12
meas tran tphn when v(ph_n)=v(ph_p) rise=12
meas tran td2n when v(xr.d2_n)=v(xr.d2_p) rise=12
meas tran tfbp when v(fb_p)=v(fb_n) rise=12
let mx_p_d = 8*((tmxp-tfbp)/per - floor((tmxp-tfbp)/per + 0.5))
let mx_n_d = 8*((tmxn-tfbp)/per - floor((tmxn-tfbp)/per + 0.5))
let ph_p_d = 8*((tphp-tfbp)/per - floor((tphp-tfbp)/per + 0.5))
let ph_n_d = 8*((tphn-tfbp)/per - floor((tphn-tfbp)/per + 0.5))
let d2_n_d = 8*((td2n-tfbp)/per - floor((td2n-tfbp)/per + 0.5))
print f_mhz idd_ma vhi_v vlo_v mx_n_d ph_n_d d2_n_d mx_p_d ph_p_d
.endc
.end
