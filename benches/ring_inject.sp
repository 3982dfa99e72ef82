ring_inject: ring at about 800 MHz (band 3) with 100 MHz ref injected in a T/2 select window every 8 cycles
* sel_p high until just after the second ref edge (the ring follows ref: it is a delay line); then a window
* T/2 wide centred on each ref rising edge (the selcnt's window, here from sources). Prints, for ref edges 3..6,
* err_k_ps = (fb_p rising crossing in the window) - (ref rising crossing): the free-run error that injection removes;
* and inj_k_ps = (mx rising crossing) - (ref rising crossing): the ring's edge taken from ref. Step 1 ps: at 2 ps
* the run stops at 26 ns (timestep too small at the ref source's corner).
.param ivc=8.5u b0=1 b1=1 b2=0 tref=10n tr=0.3n
XR ref_p ref_n sel_p sel_n vc p2 p1 p0 en fb_p fb_n mx_p mx_n ph_p ph_n VDD VSS ring
CLfb_p fb_p 0 15f
CLfb_n fb_n 0 15f
CLmx_p mx_p 0 5f
CLmx_n mx_n 0 5f
VDD VDD 0 {vdd}
VSS VSS 0 0
Ven en 0 {vdd}
* ref as refbuf gives it (ring levels, 0.3 ns ramps): rising crossings at 1.15 ns + k x 10 ns
Vrefp ref_p 0 PULSE(0.45 1.78 1n {tr} {tr} {tref/2-tr} {tref})
Vrefn ref_n 0 PULSE(1.78 0.45 1n {tr} {tr} {tref/2-tr} {tref})
* sel_p = start (high to 11.46 ns) + windows (20.84 ns + k x 10 ns, 625 ps wide); sel_n its complement, made the
* same way from two sources in series
Vsa sel_p sm PULSE(1.8 0 11.41n 50p 50p 1u 2u)
Vsb sm 0 PULSE(0 1.8 20.84n 50p 50p 575p {tref})
Vna sel_n sn PULSE(0 1.8 11.41n 50p 50p 1u 2u)
Vnb sn 0 PULSE(0 -1.8 20.84n 50p 50p 575p {tref})
Vp0 p0 0 {b0*vdd}
Vp1 p1 0 {b1*vdd}
Vp2 p2 0 {b2*vdd}
VIB vib 0 {vdd}
IVC vib vc {ivc}
XMVD vc vc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5
.control
set num_threads=1
option method=trap
tran 1p 72n
* during the start the ring is a delay line: one fb rising edge per ref edge
meas tran tfa when v(fb_p)=v(fb_n) rise=1 td=1.5n
meas tran tfb when v(fb_p)=v(fb_n) rise=1 td=11.2n
let start_delay_ps = (tfa-1.15n)*1e12
let start_next_ps = (tfb-1.15n)*1e12
print start_delay_ps start_next_ps
meas tran r3 when v(ref_p)=v(ref_n) rise=1 td=30.8n
meas tran f3 when v(fb_p)=v(fb_n) rise=1 td=30.8n
meas tran m3 when v(mx_p)=v(mx_n) rise=1 td=30.8n
meas tran r4 when v(ref_p)=v(ref_n) rise=1 td=40.8n
meas tran f4 when v(fb_p)=v(fb_n) rise=1 td=40.8n
meas tran m4 when v(mx_p)=v(mx_n) rise=1 td=40.8n
meas tran r5 when v(ref_p)=v(ref_n) rise=1 td=50.8n
meas tran f5 when v(fb_p)=v(fb_n) rise=1 td=50.8n
meas tran m5 when v(mx_p)=v(mx_n) rise=1 td=50.8n
meas tran r6 when v(ref_p)=v(ref_n) rise=1 td=60.8n
meas tran f6 when v(fb_p)=v(fb_n) rise=1 td=60.8n
meas tran m6 when v(mx_p)=v(mx_n) rise=1 td=60.8n
let err_3_ps = (f3-r3)*1e12
let err_4_ps = (f4-r4)*1e12
let err_5_ps = (f5-r5)*1e12
let err_6_ps = (f6-r6)*1e12
let inj_3_ps = (m3-r3)*1e12
let inj_4_ps = (m4-r4)*1e12
let inj_5_ps = (m5-r5)*1e12
let inj_6_ps = (m6-r6)*1e12
print err_3_ps err_4_ps err_5_ps err_6_ps inj_3_ps inj_4_ps inj_5_ps inj_6_ps
.endc
.end
