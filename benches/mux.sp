mux bench: injmux skew, the injected (ref) edge against the ring's own (fb) edge at the mux output
* Row mux_skew (drawn cells' specification): both of the mux's inputs are driven by the same ring-level edge, each
* through a real dcell stage (as fb comes from dcell3 and the replica's ref from refbuf's dcell-level edge), a dcell
* loads the mux; one copy passes ref (sel_p high, sel_n low), its twin passes fb (sel_p low, sel_n high). The skew is
* the ref copy's input-to-output delay less the fb copy's, rising and falling, at the least and the greatest tail
* current that calibration may choose (band 0 code 8 and band 7 code 119, vctrl at vmid): the largest magnitude is
* mux.skew_ps. The tail currents come from the kit-level tuning chain (bias, dac, vi) as in mdll_core.
* Wire loads: 2 fF on each net between two cells stands for about 20 um of met1/met2 between abutting cells of the
* ring (estimate); the wiring inside the cells is in their extracted netlists.
.include $ROOT/analog/bias.spice
.include $ROOT/analog/dac.spice
.include $ROOT/analog/vi.spice
.option method=trap
.param tr=60p per=3.2n lo=0.5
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
.subckt muxcopy sp sn selp seln vc p2 p1 p0 en e_p e_n o_p o_n VDD VSS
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
* band 0 (p2 p1 p0 = 000) at code 8; band 7 (111) at code 119
XR0 sp sn hi lo vcA lo lo lo en eR0p eR0n oR0p oR0n VDD 0 muxcopy
XF0 sp sn lo hi vcA lo lo lo en eF0p eF0n oF0p oF0n VDD 0 muxcopy
XR7 sp sn hi lo vcB hi hi hi en eR7p eR7n oR7p oR7n VDD 0 muxcopy
XF7 sp sn lo hi vcB hi hi hi en eF7p eF7n oF7p oF7n VDD 0 muxcopy
.control
set num_threads=1
tran 2p 7.6n
* the second edges of each kind (a 3.2 ns period: band 0 takes about 0.4 ns a stage), each copy from its own drive edge
meas tran eR0r when v(eR0p)=v(eR0n) rise=2
meas tran oR0r when v(oR0p)=v(oR0n) rise=2
meas tran eF0r when v(eF0p)=v(eF0n) rise=2
meas tran oF0r when v(oF0p)=v(oF0n) rise=2
meas tran eR0f when v(eR0p)=v(eR0n) fall=2
meas tran oR0f when v(oR0p)=v(oR0n) fall=2
meas tran eF0f when v(eF0p)=v(eF0n) fall=2
meas tran oF0f when v(oF0p)=v(oF0n) fall=2
meas tran eR7r when v(eR7p)=v(eR7n) rise=2
meas tran oR7r when v(oR7p)=v(oR7n) rise=2
meas tran eF7r when v(eF7p)=v(eF7n) rise=2
meas tran oF7r when v(oF7p)=v(oF7n) rise=2
meas tran eR7f when v(eR7p)=v(eR7n) fall=2
meas tran oR7f when v(oR7p)=v(oR7n) fall=2
meas tran eF7f when v(eF7p)=v(eF7n) fall=2
meas tran oF7f when v(oF7p)=v(oF7n) fall=2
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
print dref0r dfb0r dref0f dfb0f dref7r dfb7r dref7f dfb7f
print skew_b0_rise_ps skew_b0_fall_ps skew_b7_rise_ps skew_b7_fall_ps
print skew_ps
.endc
.end
