* mdll_core: the whole MDLL analog core (every leaf block), the level that the loop, ring, outbuf and standby
* benches instantiate. Defines only the parent: the leaves come from the sign-off netlist (or benches/spice.py).
* Ports: refin (reference through its pad), en (low = standby), n1 n0 (00 = /6, 01 = /7, 10 = /8), p2..p0 (band),
* c6..c0 (preset code), inj_en, start_n, loop_en, hold_mid (controls from the logic), clkout (to the forwarding
* driver), refclk (logic clock), divout (to the frequency sampler), pd_wide (to the lock detector), bias_ok,
* vctrl (loop-filter node, brought out as the analog test pin that the ring bench forces at 0.5 and 1.3 V), clk_oe
* (clkout's enable, from the logic's lock: outbuf takes its rise and its fall each on a whole low phase of clkout;
* clkout low while clk_oe is low).
.subckt mdll_core refin en n1 n0 p2 p1 p0 c6 c5 c4 c3 c2 c1 c0 inj_en start_n loop_en hold_mid
+ clkout refclk divout pd_wide bias_ok vctrl clk_oe VDD VSS
Xbias   en ibias_cp ibias_dac vmid bias_ok VDD VSS bias
Xrefbuf refin en bias_ok ref_p ref_n refclk VDD VSS refbuf
Xring   ref_p ref_n sel_p sel_n vc p2 p1 p0 en fb_p fb_n mx_p mx_n ph_p ph_n VDD VSS ring
Xsel    fb_p fb_n mx_p mx_n refclk n1 n0 en inj_en start_n sel_p sel_n pd_en divout VDD VSS selcnt
* The PFD compares the injected edge with the ring's own edge one stage after the mux (design review LR-1): its
* ref input is dcell1's output ph (the injected reference edge, as the ring itself takes it up), its fb input the
* same stage of a replica held on fb: a replica mux (select tied to fb, ref inputs held low) into a
* replica dcell1, whose output repd is the ring's own edge as ph would have carried it with no injection. Each
* replica node carries its ring node's loads: rep (as mx) the replica dcell1, the selcnt receivers' mx halves (one
* inverter n 1.0 / p 2.0 um a wire) and a 5 fF wire; repd (as ph) a replica dcell2, the PFD's receiver and a 5 fF
* wire. Compared one stage on, both inputs have a ring stage's edges whatever the mux passed (the injected edge
* leaves the mux with one sharp side from refbuf: compared at the mux output the receivers read the two edges 70 ps
* apart, benches/mux_match.py). At lock the loop puts the injected edge where the ring's own edge would have been,
* whatever the mux's ref and fb paths, over band, code and corner. The replica's ref inputs are held (ref_p low,
* ref_n high, as ref idles): with ref on them its idle ref pair coupled the reference's rising edge into the
* replica and moved its edge by 16 ps in exactly the compared cycle, a state the real mux never has (its ref pair
* is on then) (mux_match, tt). The replica's tails share vc with the ring (75 % more tail gates on vi's 16 MHz
* filter); fed from vi's unfiltered diode node instead, the loop rang no less (loop bench design run, tt).
Xrep    fb_p fb_n VSS VDD VSS VDD rep_p rep_n vc p2 p1 p0 en VDD VSS injmux
Xrepd   rep_p rep_n repd_p repd_n vc p2 p1 p0 en VDD VSS dcell
* repd's load as ph's (dcell2's input pair), without dcell2's current (CR-4: a whole replica dcell2 drew 0.25 mA at
* band 4 code 30, tt, as a load only): the pair itself (lvt, W = 8, L = 0.15, the same gates, so the same mismatch area),
* drains at VDD, sources joined on a tail of two tail units at vc (about 14 uA), so that the on device's source
* follows its gate as in the real pair (bootstrapped Cgs); the Miller charge of the real pair's swinging drains is
* made up by 3 fF a wire on repd. Design runs of mdll_core, band 4 code 30 (free-running, fb to repd, rising /
* falling): 340.22 / 339.94 ps with the dcell at tt, 340.55 / 340.35 ps with this load; 317.25 / 317.34 against
* 317.85 / 317.94 ps at ff; at band 3 code 57, tt, 337.82 / 337.49 against 338.18 / 337.94 ps; at band 2 code 77,
* ff, 334.21 / 334.13 against 334.94 / 334.88 ps (c0_ff_b2c77, c2_ff_b2c77); supply 4.222 ->
* 3.984 mA at tt, 4.421 -> 4.033 mA at ff (build/run/c0b_tt_b4c30, c0_ff_b4c30, c1_*_pair3, c0_tt_b3c57,
* c2_tt_b3c57).
XMrepe1 VDD repd_p repe VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ = dcell XMN1 on ph_p: the gate that repd_p must see (lvt, as dcell's pair)
XMrepe2 VDD repd_n repe VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ = dcell XMN2 on ph_n (lvt, as dcell's pair)
XMrepet repe vc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ two tail units (the ring's unit at vc): keeps the on device in inversion with its source following
XMrsnp  rsp rep_p VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ = selcnt_rxp's mx nfet on mx_p (1.0)
XMrspp  rsp rep_p VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ = selcnt_rxp's mx pfet on mx_p (2.0)
XMrsnn  rsn rep_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ = the dummy selcnt_rxp's mx nfet on mx_n (1.0)
XMrspn  rsn rep_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ = the dummy selcnt_rxp's mx pfet on mx_n (2.0)
CWrep_p  rep_p VSS 5f     $ wire load, as the ring's on mx
CWrep_n  rep_n VSS 5f     $ wire load
CWrsp    rsp VSS 5f       $ the receiver's output load in selcnt (latch clock gates, estimate)
CWrsn    rsn VSS 5f       $ as CWrsp
CWrepd_p repd_p VSS 8f    $ wire load, as the ring's on ph (5 fF), and 3 fF for dcell2's Miller charge (see XMrepe1)
CWrepd_n repd_n VSS 8f    $ as CWrepd_p
Xpfd    ph_p ph_n repd_p repd_n pd_en loop_en en up upb dn dnb pd_wide VDD VSS pfd
Xcp     up upb dn dnb vctrl ibias_cp en hold_mid vmid VDD VSS cp
Xcap    vctrl VSS loopcap
Xdac    c6 c5 c4 c3 c2 c1 c0 iref en idac VDD VSS dac
Xvi     vctrl vmid ibias_dac iref idac en vc VDD VSS vi
Xout    fb_p fb_n en clk_oe clkout VDD VSS outbuf
.ends mdll_core
