selcnt ring bench: the real ring (injmux + 3 dcell) with selcnt on fb and mx, sel driving the mux, refbuf from 50 ohm
* The ring runs at ivc (ideal current into a tail-unit diode, band b2 b1 b0); refin is a 100 MHz CMOS square wave
* (50 ohm, 0.3 ns edges, 1 pF pad) with period tref = ndiv x tper (tper = the ring's free-run period at ivc, from
* benches/ring_freq.sp, set by the driver; a slower ring, e.g. the 2 % slow preset of the second review's case 1,
* is run with tper kept and ivc lowered). start_n rises at 5 ns; the start edge is the refin edge at 2 ns + tref.
* Loads: as in mdll_core (outbuf on fb; the replica mux on fb and ref; the PFD on ph and the replica), divout 10 fF.
* selcnt has its own supply (idd_ua). The first window after the start sees the ring's start transient (its first
* periods differ from the settled ones, so ref and fb disagree there by up to 180 ps): it gets its own figures,
* first_err_ps and first_close_ps; every other figure is the worst of windows 2 to 4:
* start_sel_ps  sel_p fall after the start edge (ref_p/ref_n crossing)
* sel_open_ps   least time sel_p (vdd/2) rises before the fb_p rising crossing in its window
* sel_close_ps  least time sel_p falls after that crossing
* pd_open_ps    least time pd_en rises before that crossing; pd_close_ps: least time it falls after it
* pd_next_ps    least time from pd_en's fall to the next fb_p rising crossing (must be > 0)
* pd_ref_ps     least time pd_en rises before the ref crossing of its window (the PFD must see ref: > 0)
* sel_margin_ps least distance of any sel_p or sel_n edge (vdd/2) from any fb crossing (either direction)
* err_ps        fb_p crossing minus ref crossing in the last window (free-run error the injection removes)
* div_ratio     fb_p rising edges between two divout rises; idd_ua selcnt's mean supply current over two
*               divisions
.param ivc=8.8u b0=1 b1=1 b2=0 ndiv=8 tper=1.25n nsel1=1 nsel0=0
.param tref={ndiv*tper} tr=0.3n
.param tstop={2n + 5*tref + 2*tper}
.csparam tper={tper}
.csparam tref={tref}
.csparam vsup={vdd}
.option method=trap
XR ref_p ref_n sel_p sel_n vc p2 p1 p0 en fb_p fb_n mx_p mx_n ph_p ph_n VDD VSS ring
XS fb_p fb_n mx_p mx_n refclk n1 n0 en inj_en start_n sel_p sel_n pd_en divout VDDS VSS selcnt
XB refin en bias_ok ref_p ref_n refclk VDD VSS refbuf
* the loads of mdll_core on fb, ref and ph: outbuf, and the PFD's input path (replica mux and dcell1 held on fb, the
* PFD on ph against the replica), as analog/mdll_core.spice wires them (LR-1)
Xout fb_p fb_n en 0 clkout VDD VSS outbuf     $ outbuf as fb's load; its clock enable (oe) low: clkout is not read here
CLout clkout 0 40f
Xrep fb_p fb_n VSS VDD VSS VDD rep_p rep_n vc p2 p1 p0 en VDD VSS injmux
Xrepd rep_p rep_n repd_p repd_n vc p2 p1 p0 en VDD VSS dcell
XMrepe1 VDD repd_p repe VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrepe2 VDD repd_n repe VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrepet repe vc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrsnp rsp rep_p VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrspp rsp rep_p VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrsnn rsn rep_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrspn rsn rep_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWrep_p rep_p VSS 2f
CWrep_n rep_n VSS 2f
CWrsp rsp VSS 5f
CWrsn rsn VSS 5f
CWrepd_p repd_p VSS 5f
CWrepd_n repd_n VSS 5f
Vlp loop_en 0 {vdd}
Xpfd ph_p ph_n repd_p repd_n pd_en loop_en en up upb dn dnb pd_wide VDD VSS pfd
Cup up 0 10f
Cupb upb 0 10f
Cdn dn 0 10f
Cdnb dnb 0 10f
Cpw pd_wide 0 5f
CLdv divout 0 10f
VDD VDD 0 {vdd}
VDDS VDDS 0 {vdd}
VSS VSS 0 0
Ven en 0 {vdd}
Vbok bias_ok 0 {vdd}
Vinj inj_en 0 {vdd}
Vst start_n 0 pwl(0 0 5n 0 5.1n {vdd})
Vn1 n1 0 {nsel1*vdd}
Vn0 n0 0 {nsel0*vdd}
Vrs refsrc 0 pulse(0 {vdd} 2n {tr} {tr} {tref/2-tr} {tref})
Rrs refsrc refin 50
Cpad refin 0 1p
Vp0 p0 0 {b0*vdd}
Vp1 p1 0 {b1*vdd}
Vp2 p2 0 {b2*vdd}
VIB vib 0 {vdd}
IVC vib vc {ivc}
XMVD vc vc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5
.tran 2p {tstop} 0 2p
.control
set num_threads=1
save v(sel_p) v(sel_n) v(pd_en) v(divout) v(fb_p) v(fb_n) v(ref_p) v(ref_n) i(VDDS)
run
let vh = vsup/2
let t0 = 2n + tref - 1n
meas tran tst when v(ref_p)=v(ref_n) rise=1 td=$&t0
meas tran tsf when v(sel_p)=$&vh fall=1 td=$&t0
let start_sel_ps = (tsf - tst)*1e12
print start_sel_ps
let so = 1
let sc = 1
let po = 1
let pc = 1
let pn = 1
let pr = 1
let mg = 1
let k = 1
repeat 4
  let kf = k + 1
  meas tran tso when v(sel_p)=$&vh rise=$&k td=$&t0
  meas tran tsc when v(sel_p)=$&vh fall=$&kf td=$&t0
  meas tran tno when v(sel_n)=$&vh fall=$&k td=$&t0
  meas tran tnc when v(sel_n)=$&vh rise=$&kf td=$&t0
  meas tran tpo when v(pd_en)=$&vh rise=$&k td=$&t0
  meas tran tpc when v(pd_en)=$&vh fall=$&k td=$&t0
  meas tran tfb when v(fb_p)=v(fb_n) rise=1 td=$&tso
  meas tran tfn when v(fb_p)=v(fb_n) rise=2 td=$&tso
  let tr0 = tso - 0.5n
  meas tran trf when v(ref_p)=v(ref_n) rise=1 td=$&tr0
  if k = 1
    let first_err_ps = (tfb - trf)*1e12
    let first_close_ps = (tsc - tfb)*1e12
    print first_err_ps first_close_ps
    let k = k + 1
    continue
  end
  let so = min(so, tfb - tso)
  let sc = min(sc, tsc - tfb)
  let po = min(po, tfb - tpo)
  let pc = min(pc, tpc - tfb)
  let pn = min(pn, tfn - tpc)
  let pr = min(pr, trf - tpo)
  let err_ps = (tfb - trf)*1e12
* distance of each sel edge from the nearest fb crossing: the next one, and the later of the two after t - 0.75 T
  let j = 1
  repeat 4
    if j = 1
      let te = tso
    end
    if j = 2
      let te = tsc
    end
    if j = 3
      let te = tno
    end
    if j = 4
      let te = tnc
    end
    meas tran ta when v(fb_p)=v(fb_n) cross=1 td=$&te
    let tb0 = te - 0.75*tper
    meas tran tb1 when v(fb_p)=v(fb_n) cross=1 td=$&tb0
    meas tran tb2 when v(fb_p)=v(fb_n) cross=2 td=$&tb0
    let tb = tb1
    if tb2 < te
      let tb = tb2
    end
    let mg = min(mg, min(ta - te, te - tb))
    let j = j + 1
  end
  let k = k + 1
end
let sel_open_ps = so*1e12
let sel_close_ps = sc*1e12
let pd_open_ps = po*1e12
let pd_close_ps = pc*1e12
let pd_next_ps = pn*1e12
let pd_ref_ps = pr*1e12
let sel_margin_ps = mg*1e12
print sel_open_ps sel_close_ps pd_open_ps pd_close_ps pd_next_ps pd_ref_ps sel_margin_ps err_ps
meas tran td1 when v(divout)=$&vh rise=2 td=$&tst
meas tran td2 when v(divout)=$&vh rise=3 td=$&tst
meas tran td3 when v(divout)=$&vh rise=4 td=$&tst
let div_ratio = 0
let k = 1
repeat 12
  meas tran tfk when v(fb_p)=v(fb_n) rise=$&k td=$&td1
  if tfk < td2
    let div_ratio = div_ratio + 1
  end
  let k = k + 1
end
print div_ratio
meas tran iavg avg i(VDDS) from=$&td1 to=$&td3
let idd_ua = -iavg*1e6
print idd_ua
.endc
.end
