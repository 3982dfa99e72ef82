mux bench: injmux skew, the injected (ref) edge against the ring's own (fb) edge at the mux output
* Row mux_skew (drawn cells' specification): both of the mux's inputs are driven by the same ring-level edge, each
* through a real dcell stage (as fb comes from dcell3 and the replica's ref from refbuf's dcell-level edge), a dcell
* loads the mux; one copy passes ref, its twin passes fb. The skew is the ref copy's input-to-output delay less the fb
* copy's, rising and falling, at the least and the greatest tail current that calibration may choose (band 0 code 8
* and band 7 code 119, vctrl at vmid): the largest magnitude is mux.skew_ps. The tail currents come from the
* kit-level tuning chain (bias, dac, vi) as in mdll_core.
* Selects (design review of the drawn ring, RR-5): in the ring fb passes with the selects static (sel_p low, sel_n
* high), and ref passes in a window that selcnt opens before the injected edge and closes after it, so the select
* edges' kick lands around the ref edge only. The fb copy holds its selects static; the ref copy's selects switch
* around each measured edge as selcnt drives them in steady windows: a window signal ap (XSPICE logic from the copy's
* own ref input, below) into selcnt's own sel_p and sel_n gates and select drivers (analog/selcnt.spice, S2 set,
* Li high), so the select edges have the drivers' slew into the drawn injmux's select gates and wiring. The window's
* timing is selcnt's steady windows on the drawn ring (select window work, design runs ss_E, tt_E, ff_E60: sel_p
* opens 260 / 285 / 316 ps before fb and closes 440 / 356 / 268 ps after at ss / tt / ff), taken by corner from the
* supply (1.71 / 1.8 / 1.89 V); ap leads sel_p by the sel path's delay (ap_lead_*, set from this bench's own runs so
* that sel_p lands within about 20 ps of those figures). The bench prints the window it got (win_*: sel_p's and
* sel_n's crossings at half the supply, in ps before and after the ref input's crossing). The window surrounds both
* the rising and the falling measured edge (the ring injects one of them; the same window on both, so each skew
* includes the select edges). Also printed: the skews one stage on, at the load's output (lskew_*), where a select
* edge after the mux's own crossing shows.
* Wire loads: 2 fF on each net between two cells stands for about 20 um of met1/met2 between abutting cells of the
* ring (estimate), the select wires included; the wiring inside the cells is in their extracted netlists.
.include $ROOT/analog/bias.spice
.include $ROOT/analog/dac.spice
.include $ROOT/analog/vi.spice
.include $ROOT/analog/selcnt.spice
.option method=trap
.param tr=60p per=3.2n lo=0.5
* selcnt's steady window by corner (read from the supply: ss 1.71, tt 1.8, ff 1.89 V): sel_p opens wo before the ref
* input's crossing and closes wc after it
.param wo = {vdd < 1.755 ? 260p : (vdd > 1.845 ? 316p : 285p)}
.param wc = {vdd < 1.755 ? 440p : (vdd > 1.845 ? 268p : 356p)}
* ap to sel_p at half the supply through selcnt's sel_p gate and select driver, opening and closing (set from this
* bench's design runs sw2_mux_tt, sw3_mux_ss, sw3_mux_ff of the drawn cells' balance work)
.param ap_lead_o = {vdd < 1.755 ? 213p : (vdd > 1.845 ? 148p : 170p)}
.param ap_lead_c = {vdd < 1.755 ? 282p : (vdd > 1.845 ? 202p : 234p)}
VDD VDD 0 {vdd}
Ven en 0 {vdd}
VHI hi 0 {vdd}
VLO lo 0 0
* two tuning chains: code 8 (0001000) and code 119 (1110111), vctrl = vmid
XbA en icpA ibA vmA okA VDD 0 bias
XdA lo lo lo hi lo lo lo irA en idA VDD 0 dac
XvA vmA vmA ibA irA idA en vcA VDD 0 vi
XbB en icpB ibB vmB okB VDD 0 bias
XdB hi hi hi lo hi hi hi irB en idB VDD 0 dac
XvB vmB vmB ibB irB idB en vcB VDD 0 vi
* the one ring-level edge: an ideal differential square through a dcell, as a ring node sees it
Vsp sp 0 PULSE({lo} {vdd} 0.3n {tr} {tr} {per/2-tr} {per})
Vsn sn 0 PULSE({vdd} {lo} 0.3n {tr} {tr} {per/2-tr} {per})
* .subckt of one copy: drive dcell -> two dcells (fb side, ref side) -> mux -> dcell load (-> dcell)
.subckt muxcopy sp sn selp seln vc p2 p1 p0 en e_p e_n r_p r_n o_p o_n l_p l_n VDD VSS
XD0 sp sn e_p e_n vc p2 p1 p0 en VDD VSS dcell
XDF e_p e_n f_p f_n vc p2 p1 p0 en VDD VSS dcell
XDR e_p e_n r_p r_n vc p2 p1 p0 en VDD VSS dcell
XMX f_p f_n r_p r_n selp seln o_p o_n vc p2 p1 p0 en VDD VSS injmux
XL1 o_p o_n l_p l_n vc p2 p1 p0 en VDD VSS dcell
XL2 l_p l_n m_p m_n vc p2 p1 p0 en VDD VSS dcell
Cwe_p e_p VSS 2f
Cwe_n e_n VSS 2f
Cwf_p f_p VSS 2f
Cwf_n f_n VSS 2f
Cwr_p r_p VSS 2f
Cwr_n r_n VSS 2f
Cwo_p o_p VSS 2f
Cwo_n o_n VSS 2f
Cwl_p l_p VSS 2f
Cwl_n l_n VSS 2f
.ends muxcopy
* selwin: selcnt's steady window around every edge of the ref input r. c = (r_p > r_n); a = c delayed by per/2 - wo
* - lead (!a turns to the next edge's level wo + lead before it, a half period being per/2), b = c delayed by wc -
* lead (turns wc - lead after the edge): ap = xnor(a, b) = (!a) xor b is high from wo + lead before each edge to wc -
* lead after it. ap then goes through selcnt's sel_p gate (S2 set, Li high, start over: selpb = !ap) and its sel_n
* gate (sel_n = !sel_p one gate later) and the two select drivers, as in analog/selcnt.spice. Every XSPICE delay is
* set (known traps); the bridge's time-step jitter is in the printed window.
.subckt selwin r_p r_n sel_p sel_n VDD VSS
Bc cin VSS V = v(r_p) - v(r_n)
Aadc [cin] [c] selwin_adc
Ada c a selwin_da
Adb c b selwin_db
Ax [a b] apd selwin_xnor
Adac [apd] [ap] selwin_dac
.model selwin_adc adc_bridge(in_low=-0.001 in_high=0.001 rise_delay=1e-13 fall_delay=1e-13)
.model selwin_da d_buffer(rise_delay={per/2-wo-ap_lead_o} fall_delay={per/2-wo-ap_lead_o})
.model selwin_db d_buffer(rise_delay={wc-ap_lead_c} fall_delay={wc-ap_lead_c})
.model selwin_xnor d_xnor(rise_delay=1e-13 fall_delay=1e-13)
* ap: the receiver's output (selcnt_rxp into about 9 um of gate); 80 ps edges (estimate)
.model selwin_dac dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)
* selcnt's output path in steady windows: sel_p gate (ap, Li = 1, !S2 = 0, !start_q = 0), sel_n gate (S2 = 1, !S2 =
* 0, an = !ap, start_q = 1) and the two drivers, at selcnt's sizes
Xian ap an VDD VSS selcnt_inv wn=0.84 wp=1.68
Xgsp ap VDD VSS VSS selpb VDD VSS selcnt_selp
Xgsn selpb VDD VSS an VDD selnb VDD VSS selcnt_seln
Xosp selpb sel_p VDD VSS selcnt_inv wn=3.36 wp=6.72
Xosn selnb sel_n VDD VSS selcnt_inv wn=1.68 wp=3.36
Cws_p sel_p VSS 2f
Cws_n sel_n VSS 2f
.ends selwin
* band 0 (p2 p1 p0 = 000) at code 8; band 7 (111) at code 119
* the ref copies' selects from their own windows; the fb copies' static (sel_p low, sel_n high)
XR0 sp sn sR0p sR0n vcA lo lo lo en eR0p eR0n rR0p rR0n oR0p oR0n lR0p lR0n VDD 0 muxcopy
XW0 rR0p rR0n sR0p sR0n VDD 0 selwin
XF0 sp sn lo hi vcA lo lo lo en eF0p eF0n rF0p rF0n oF0p oF0n lF0p lF0n VDD 0 muxcopy
XR7 sp sn sR7p sR7n vcB hi hi hi en eR7p eR7n rR7p rR7n oR7p oR7n lR7p lR7n VDD 0 muxcopy
XW7 rR7p rR7n sR7p sR7n VDD 0 selwin
XF7 sp sn lo hi vcB hi hi hi en eF7p eF7n rF7p rF7n oF7p oF7n lF7p lF7n VDD 0 muxcopy
.control
set num_threads=1
tran 2p 7.6n
* the second edges of each kind (a 3.2 ns period: band 0 takes about 0.4 ns a stage), each copy from its own drive
* edge: e (drive), r (the ref copy's mux input), o (mux output), l (the load's output: a select edge after o's
* crossing moves the next stage)
meas tran eR0r when v(eR0p)=v(eR0n) rise=2
meas tran oR0r when v(oR0p)=v(oR0n) rise=2
meas tran lR0r when v(lR0p)=v(lR0n) rise=2
meas tran eR0f when v(eR0p)=v(eR0n) fall=2
meas tran oR0f when v(oR0p)=v(oR0n) fall=2
meas tran lR0f when v(lR0p)=v(lR0n) fall=2
meas tran eF0r when v(eF0p)=v(eF0n) rise=2
meas tran oF0r when v(oF0p)=v(oF0n) rise=2
meas tran lF0r when v(lF0p)=v(lF0n) rise=2
meas tran eF0f when v(eF0p)=v(eF0n) fall=2
meas tran oF0f when v(oF0p)=v(oF0n) fall=2
meas tran lF0f when v(lF0p)=v(lF0n) fall=2
meas tran eR7r when v(eR7p)=v(eR7n) rise=2
meas tran oR7r when v(oR7p)=v(oR7n) rise=2
meas tran lR7r when v(lR7p)=v(lR7n) rise=2
meas tran eR7f when v(eR7p)=v(eR7n) fall=2
meas tran oR7f when v(oR7p)=v(oR7n) fall=2
meas tran lR7f when v(lR7p)=v(lR7n) fall=2
meas tran eF7r when v(eF7p)=v(eF7n) rise=2
meas tran oF7r when v(oF7p)=v(oF7n) rise=2
meas tran lF7r when v(lF7p)=v(lF7n) rise=2
meas tran eF7f when v(eF7p)=v(eF7n) fall=2
meas tran oF7f when v(oF7p)=v(oF7n) fall=2
meas tran lF7f when v(lF7p)=v(lF7n) fall=2
* the ref copies' windows: sel_p's and sel_n's crossings at half the supply around each measured edge of r
let vh = 0.5*v(vdd)[0]
meas tran rR0r when v(rR0p)=v(rR0n) rise=2
let t0 = rR0r - 1.0e-9
let t1 = rR0r
meas tran spo0r when v(sR0p)=$&vh rise=1 from=$&t0
meas tran spc0r when v(sR0p)=$&vh fall=1 from=$&t1
meas tran sno0r when v(sR0n)=$&vh fall=1 from=$&t0
meas tran snc0r when v(sR0n)=$&vh rise=1 from=$&t1
let win_selp_open_b0r_ps = (rR0r - spo0r)*1e12
let win_selp_close_b0r_ps = (spc0r - rR0r)*1e12
let win_seln_open_b0r_ps = (rR0r - sno0r)*1e12
let win_seln_close_b0r_ps = (snc0r - rR0r)*1e12
meas tran rR0f when v(rR0p)=v(rR0n) fall=2
let t0 = rR0f - 1.0e-9
let t1 = rR0f
meas tran spo0f when v(sR0p)=$&vh rise=1 from=$&t0
meas tran spc0f when v(sR0p)=$&vh fall=1 from=$&t1
meas tran sno0f when v(sR0n)=$&vh fall=1 from=$&t0
meas tran snc0f when v(sR0n)=$&vh rise=1 from=$&t1
let win_selp_open_b0f_ps = (rR0f - spo0f)*1e12
let win_selp_close_b0f_ps = (spc0f - rR0f)*1e12
let win_seln_open_b0f_ps = (rR0f - sno0f)*1e12
let win_seln_close_b0f_ps = (snc0f - rR0f)*1e12
meas tran rR7r when v(rR7p)=v(rR7n) rise=2
let t0 = rR7r - 1.0e-9
let t1 = rR7r
meas tran spo7r when v(sR7p)=$&vh rise=1 from=$&t0
meas tran spc7r when v(sR7p)=$&vh fall=1 from=$&t1
meas tran sno7r when v(sR7n)=$&vh fall=1 from=$&t0
meas tran snc7r when v(sR7n)=$&vh rise=1 from=$&t1
let win_selp_open_b7r_ps = (rR7r - spo7r)*1e12
let win_selp_close_b7r_ps = (spc7r - rR7r)*1e12
let win_seln_open_b7r_ps = (rR7r - sno7r)*1e12
let win_seln_close_b7r_ps = (snc7r - rR7r)*1e12
meas tran rR7f when v(rR7p)=v(rR7n) fall=2
let t0 = rR7f - 1.0e-9
let t1 = rR7f
meas tran spo7f when v(sR7p)=$&vh rise=1 from=$&t0
meas tran spc7f when v(sR7p)=$&vh fall=1 from=$&t1
meas tran sno7f when v(sR7n)=$&vh fall=1 from=$&t0
meas tran snc7f when v(sR7n)=$&vh rise=1 from=$&t1
let win_selp_open_b7f_ps = (rR7f - spo7f)*1e12
let win_selp_close_b7f_ps = (spc7f - rR7f)*1e12
let win_seln_open_b7f_ps = (rR7f - sno7f)*1e12
let win_seln_close_b7f_ps = (snc7f - rR7f)*1e12
let dref0r = (oR0r-eR0r)*1e12
let dfb0r = (oF0r-eF0r)*1e12
let dref0f = (oR0f-eR0f)*1e12
let dfb0f = (oF0f-eF0f)*1e12
let dref7r = (oR7r-eR7r)*1e12
let dfb7r = (oF7r-eF7r)*1e12
let dref7f = (oR7f-eR7f)*1e12
let dfb7f = (oF7f-eF7f)*1e12
let skew_b0_rise_ps = dref0r-dfb0r
let skew_b0_fall_ps = dref0f-dfb0f
let skew_b7_rise_ps = dref7r-dfb7r
let skew_b7_fall_ps = dref7f-dfb7f
let skew_ps = max(max(abs(skew_b0_rise_ps), abs(skew_b0_fall_ps)), max(abs(skew_b7_rise_ps), abs(skew_b7_fall_ps)))
* the same at the load's output (one stage more on each path): shows a kick that lands after the mux's crossing
let lskew_b0_rise_ps = (lR0r-eR0r-lF0r+eF0r)*1e12
let lskew_b0_fall_ps = (lR0f-eR0f-lF0f+eF0f)*1e12
let lskew_b7_rise_ps = (lR7r-eR7r-lF7r+eF7r)*1e12
let lskew_b7_fall_ps = (lR7f-eR7f-lF7f+eF7f)*1e12
print win_selp_open_b0r_ps win_selp_close_b0r_ps win_seln_open_b0r_ps win_seln_close_b0r_ps
print win_selp_open_b0f_ps win_selp_close_b0f_ps win_seln_open_b0f_ps win_seln_close_b0f_ps
print win_selp_open_b7r_ps win_selp_close_b7r_ps win_seln_open_b7r_ps win_seln_close_b7r_ps
print win_selp_open_b7f_ps win_selp_close_b7f_ps win_seln_open_b7f_ps win_seln_close_b7f_ps
print dref0r dfb0r dref0f dfb0f dref7r dfb7r dref7f dfb7f
print lskew_b0_rise_ps lskew_b0_fall_ps lskew_b7_rise_ps lskew_b7_fall_ps
print skew_b0_rise_ps skew_b0_fall_ps skew_b7_rise_ps skew_b7_fall_ps
print skew_ps
.endc
.end
