loop_pfd: the PFD's reset overlap t_ov and its offset, with ref from refbuf and fb from the ring through the mux (LR-1, LR-5, DR-8)
* The driver adds the corner header (.param vdd) and the netlist (leaves, ring, mdll_core, kit cells). Not ideal
* edges: refin (50 ohm, 0.3 ns edges, 1 pF pad) into refbuf, the ring (analog/ring.spice) at band 5 on an ideal
* tail current trimmed to 800 MHz (band 3 was the first cut's; on the drawn ring at ss band 3 reached 800 MHz at no
* current: the trimmed 15.9 uA gave no fb crossing, design run of the drawn ring's range work), selcnt's own window switching the mux, and the PFD wired as in mdll_core: its
* ref input dcell1's output ph, its fb input the replica (mux held on fb, dcell1) with mdll_core's loads, up/dn
* into the pump (held: hold_mid high) and fb into outbuf. Three transients in one session:
* 1. injection off: the free-running period at the first tail current; the current is scaled to 800 MHz
*    (d ln f / d ln I about 0.55); 2. injection off again: the period T at that current;
* 3. injection on with the reference period 8 T: the third comparison (the start's window left out; the cycle
*    before it is the first regular one).
* Steps: 20 ps in the free runs (T to within a few ps: err_fb_ps corrects the rest), T/100 with injection.
* Figures (ring late positive):
* t_ov_ns        overlap of up and dn: min(up fall, dn fall) - max(up rise, dn rise)
* pfd_raw_ps     the PFD's verdict, up width minus dn width
* err_fb_ps      the injected period's error on the ring's output: the fb_p edge after the injection against the
*                line through the free fb_p edges 2 and 7 of the cycle before it (own minus injected); about zero
*                since the reference period is 8 T
* pfd_offset_ps  pfd_raw_ps - err_fb_ps: the verdict when the injected edge sits where the ring's own would have;
*                the loop locks where the verdict is zero, so its output is off by -pfd_offset_ps (pump aside)
* in_ps, rcv_ps  repd minus ph at the PFD's inputs, and after its two receivers (fbc minus refc)
* rel_ps         time from arm (pd_en) rising to the later flop clock (receiver output): the flops' reset recovery
* f_mhz          the ring's free-running frequency at the trimmed current
.param ivc0=8.8u
.csparam vsup={vdd}
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ven en 0 {vdd}
Vbok bias_ok 0 {vdd}
Vinj inj_en 0 0
Vloop loop_en 0 {vdd}
Vst start_n 0 pwl(0 0 3n 0 3.1n {vdd})
Vn1 n1 0 {vdd}
Vn0 n0 0 0
Vp2 p2 0 {vdd}
Vp1 p1 0 0
Vp0 p0 0 {vdd}
Vrs refsrc 0 PULSE(0 {vdd} 5n 0.3n 0.3n 4.7n 10n)
Rrs refsrc refin 50
Cpad refin 0 1p
* tail: an ideal current into one tail-unit diode (interfaces.md, tuning chain)
VIB vib 0 {vdd}
IVC vib vc {ivc0}
XMVD vc vc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB refin en bias_ok ref_p ref_n refclk VDD VSS refbuf
XR ref_p ref_n sel_p sel_n vc p2 p1 p0 en fb_p fb_n mx_p mx_n ph_p ph_n VDD VSS ring
XS fb_p fb_n mx_p mx_n refclk n1 n0 en inj_en start_n sel_p sel_n pd_en divout VDD VSS selcnt
* the PFD's input path as in mdll_core: ph (dcell1's output) against the replica mux and replica dcell1 held on fb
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
Xpfd ph_p ph_n repd_p repd_n pd_en loop_en en up upb dn dnb pd_wide VDD VSS pfd
* loads: the pump (held, its switch drivers load up/dn as in the core), outbuf on fb
Iib ibias VSS 10u
Vhm hold_mid VSS {vdd}
Vvm vmid VSS {vdd/2}
Cvc vctrl VSS 2p
Xcp up upb dn dnb vctrl ibias en hold_mid vmid VDD VSS cp
Xout fb_p fb_n en 0 clkout VDD VSS outbuf     $ outbuf as fb's load; its clock enable (oe) low: clkout is not read here
Cout clkout VSS 40f
Cpw pd_wide VSS 5f
Cdv divout VSS 10f
Crc refclk VSS 35f
.option method=trap
.control
set num_threads=1
let vh = vsup / 2
* 1. free run at ivc0
tran 10p 25n 0 20p
meas tran ta when v(fb_p)=v(fb_n) rise=3 td=5n
meas tran tb when v(fb_p)=v(fb_n) rise=9 td=5n
let t1 = (tb - ta) / 6
let ivc1 = 8.8e-6 * (t1 / 1.25e-9) ^ (1 / 0.55)
alter IVC = $&ivc1
* 2. free run at the trimmed current
tran 10p 21n 0 20p
meas tran ta when v(fb_p)=v(fb_n) rise=3 td=5n
meas tran tb when v(fb_p)=v(fb_n) rise=11 td=5n
let tring = (tb - ta) / 8
let f_mhz = 1e-6 / tring
print f_mhz
* 3. injection on, reference period 8 T
let per = 8 * tring
let pw = per / 2 - 0.3e-9
alter @Vrs[pulse] = [ 0 $&vsup 5n 0.3n 0.3n $&pw $&per ]
alter Vinj dc = $&vsup
let tstop = 5e-9 + 2.6 * per
let tmx = tring / 100
tran 2p $&tstop 0 $&tmx
* (a new transient makes a new plot: the figures of the second run are read from it)
let tring = tran2.tring
let per = tran2.per
let tw2 = 5e-9 + per - 0.5e-9
let tw3 = 5e-9 + 2 * per - 0.5e-9
meas tran tr2 when v(ref_p)=v(ref_n) rise=1 td=$&tw2
meas tran tr3 when v(ref_p)=v(ref_n) rise=1 td=$&tw3
meas tran tm2 when v(mx_p)=v(mx_n) rise=1 td=$&tr2
meas tran tm3 when v(mx_p)=v(mx_n) rise=1 td=$&tr3
meas tran th3 when v(ph_p)=v(ph_n) rise=1 td=$&tm3
let tw = th3 - 0.3 * tring
meas tran tp3 when v(repd_p)=v(repd_n) rise=1 td=$&tw
meas tran trc when v(xpfd.refc)=$&vh rise=1 td=$&tw
meas tran tfc when v(xpfd.fbc)=$&vh rise=1 td=$&tw
meas tran ru when v(up)=$&vh rise=1 td=$&tw
meas tran rd when v(dn)=$&vh rise=1 td=$&tw
meas tran fu when v(up)=$&vh fall=1 td=$&ru
meas tran fd when v(dn)=$&vh fall=1 td=$&rd
let tpw = tr3 - 0.5 * tring
meas tran tpe when v(pd_en)=$&vh rise=1 td=$&tpw
* the ring's own edge: fb_p rising edges after the previous injection (anchor 3T/8 after its mx edge)
let an = tm2 + 0.375 * tring
meas tran tf2 when v(fb_p)=v(fb_n) rise=3 td=$&an
meas tran tf7 when v(fb_p)=v(fb_n) rise=8 td=$&an
meas tran tf8 when v(fb_p)=v(fb_n) rise=9 td=$&an
let ok = (tf7 < tm3) * (tf8 > tm3) * (tpe < min(trc, tfc))
if ok < 1
  echo Error: edges out of place (fb edges around the injection, or pd_en after a compared edge)
end
let err_fb_ps = 1e12 * (tf7 + (tf7 - tf2) / 5 - tf8)
let t_ov_ns = 1e9 * (min(fu, fd) - max(ru, rd))
let pfd_raw_ps = 1e12 * ((fu - ru) - (fd - rd))
let pfd_offset_ps = pfd_raw_ps - err_fb_ps
let in_ps = 1e12 * (tp3 - th3)
let rcv_ps = 1e12 * (tfc - trc)
let rel_ps = 1e12 * (max(trc, tfc) - tpe)
print t_ov_ns pfd_raw_ps err_fb_ps pfd_offset_ps in_ps rcv_ps rel_ps
.endc
.end
