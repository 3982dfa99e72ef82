ring_standby: ring with en low and vc held at VSS (as vi holds it), band bits high; prints the supply current and outputs
.param b0=1 b1=1 b2=1
XR ref_p ref_n sel_p sel_n vc p2 p1 p0 en fb_p fb_n mx_p mx_n ph_p ph_n VDD VSS ring
VDD VDD 0 {vdd}
VSS VSS 0 0
Ven en 0 0
Vvc vc 0 0
Vselp sel_p 0 0
Vseln sel_n 0 {vdd}
Vrefp ref_p 0 0.45
Vrefn ref_n 0 {vdd-0.1}
Vp0 p0 0 {b0*vdd}
Vp1 p1 0 {b1*vdd}
Vp2 p2 0 {b2*vdd}
.control
set num_threads=1
op
let idd_na = -i(VDD)*1e9
let fb_p_v = v(fb_p)
let fb_n_v = v(fb_n)
let ph_p_v = v(ph_p)
let mx_n_v = v(mx_n)
print idd_na fb_p_v fb_n_v ph_p_v mx_n_v
.endc
.end
