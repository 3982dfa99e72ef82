* mdll_core: the whole MDLL analog core (every leaf block), the level that the loop, ring, outbuf and standby
* benches instantiate. Defines only the parent: the leaves come from the sign-off netlist (or benches/spice.py).
* Ports: refin (reference through its pad), en (low = standby), n1 n0 (00 = /6, 01 = /7, 10 = /8), p2..p0 (band),
* c6..c0 (preset code), inj_en, start_n, loop_en, hold_mid (controls from the logic), clkout (to the forwarding
* driver), refclk (logic clock), divout (to the frequency sampler), pd_wide (to the lock detector), bias_ok,
* vctrl (loop-filter node, brought out as the analog test pin that the ring bench forces at 0.5 and 1.3 V).
.subckt mdll_core refin en n1 n0 p2 p1 p0 c6 c5 c4 c3 c2 c1 c0 inj_en start_n loop_en hold_mid
+ clkout refclk divout pd_wide bias_ok vctrl VDD VSS
Xbias   en ibias_cp ibias_dac vmid bias_ok VDD VSS bias
Xrefbuf refin en bias_ok ref_p ref_n refclk VDD VSS refbuf
Xring   ref_p ref_n sel_p sel_n vc p2 p1 p0 en fb_p fb_n mx_p mx_n ph_p ph_n VDD VSS ring
Xsel    fb_p fb_n mx_p mx_n refclk n1 n0 en inj_en start_n sel_p sel_n pd_en divout VDD VSS selcnt
Xpfd    ref_p ref_n fb_p fb_n pd_en loop_en en up upb dn dnb pd_wide VDD VSS pfd
Xcp     up upb dn dnb vctrl ibias_cp en hold_mid vmid VDD VSS cp
Xcap    vctrl VSS loopcap
Xdac    c6 c5 c4 c3 c2 c1 c0 ibias_dac en idac VDD VSS dac
Xvi     vctrl vmid idac en vc VDD VSS vi
Xout    fb_p fb_n en clkout VDD VSS outbuf
.ends mdll_core
