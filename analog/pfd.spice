* pfd: tri-state phase-frequency detector with matched ring-level receivers, gated by pd_en & loop_en & en, and the
* pd_wide flag; serves the static phase error budget (path skew 5 ps, pump 1 % x t_ov, t_ov at most 0.5 ns at ss)
* and the lock detector (architecture: logic, lock); 0.1 mA budget.
*
* Ports (changed from the plan's ref fb, see docs/interfaces.md): ref_p ref_n, fb_p fb_n ring-level differential;
* pd_en, loop_en, en CMOS; up upb dn dnb CMOS to the pump's switch drivers; pd_wide CMOS to the logic.
* How it works. Two identical receivers (pfd_rcv) turn ref and fb into CMOS clocks with the same delay. Two kit
* flip-flops (D high) set up on a ref rising edge and dn on an fb_p rising edge; their reset is
* rstb = !(upq & dnq | armb), armb = !(pd_en & loop_en & en), one AOI21 gate (CR-1). The flops' own reset-to-output
* delay keeps the later output rising to the rail before the reset takes it (no dead zone: corrections at +-20 ps read
* 26.3 / -25.9 ps at tt, 26.4 / -24.1 at ss, pfd_overlap, design runs build/design/pa2_tt, pa2_ss); that delay and
* the gate's set t_ov, the overlap of up and dn at zero error: 0.205 / 0.296 / 0.149 ns at tt / ss / ff (pfd_overlap,
* pa2_tt, pa2_ss, pa2_ff), where the first cut's NAND, two delay inverters, NAND and inverter gave 0.31 / 0.42 / 0.23.
* Every percent of the pump's up/dn mismatch costs t_ov of static phase error (design review of the calibrated loop,
* CR-1). While arm is low both flops are held reset: an edge outside pd_en is ignored, and a comparison that
* saw one edge only is cleared when pd_en closes.
* Timing asked of pd_en (selcnt): high from at least 250 ps before the compared fb_p edge until at least 0.5 ns after
* the later of the two edges (both flops set at ss), low again before the next fb_p rising edge; closing it during
* the reset is allowed (arm low resets too).
* pd_wide (second review, case 4): high when the comparison's lead, either sign, was over the threshold (with the
* first choice of resistor, xhigh poly, 48-51 ps ff, 57-63 ps tt, 66-73 ps ss: design sweeps build/run/sP/sw_ff4,
* sw_tt5, sw_ss5; now high poly, see the resistor; benches/pfd_overlap.sp checks 0 at +-30 ps and 1 at +-100 ps,
* `make pfd`). Each of up and dn gets a prompt copy (two
* inverters) and a late copy (an inverter, then an 18 kohm poly resistor into the next inverter's gate). Kit
* flip-flops with D high catch the first rise of each copy (requests, held until pec clears them); two arbiters
* (cross-coupled NAND2 pairs) tell which request came first: up's late copy against dn's prompt copy (mu1 low: up
* led by over the threshold), and the reverse (md1 low). The
* threshold is the late copy's lag, an RC delay, and no flop's setup enters it; the requests' flops and the arbiters are alike on both sides and add no
* offset of their own. A third flip-flop, clocked as the window closes, records up xor dn (os: the window saw one edge
* only, the widest error of all). About 0.5 ns after pd_en falls flip-flop B takes (mu1 low) | (md1 low) | os:
* pd_wide is the result of the last comparison, held until the next one (one reference period), so the logic reads
* it on refclk's falling edge; the requests and os are then cleared (pec low). While loop_en or en is low, B is held
* reset and pd_en is kept from the pec chain (pec low: requests and os reset, the chain idle in standby), so pd_wide
* is 0 with the loop open and every flop has its reset state at the operating point, whatever pd_en does.
* Changed from the first cut, whose pd_wide raced a two-inverter buffer of up against dn at a kit flop's D and clock
* pins (threshold: the buffer's delay plus the flop's setup, 50 to 60 ps at tt but 70 to 100 ps at ss, so -100 ps
* was missed at ss) and whose B was reset by en only (bistable at DC): the RC lag and the arbiters replace the buffer
* and its two flops, and B's reset and the pec chain's input take run = loop_en & en. That change left the up/dn path (receivers,
* Xfu/Xfd, the reset path, the output drivers) as it was, and its load: Xwu1/Xwd1 are the first cut's buffer
* input, Xdu/Xdd stand in for the removed flops' clock pins (pfd_overlap, run build/run/sP/final against the first
* cut's build/run/sP/ref_tt, ref_ss, ref_ff: t_ov within 0.1 ps, corrections within 0.14 ps, up/upb skew within
* 0.33 ps); its current rose 14 to 15 uA (idd 124 uA at tt). The receivers sized for match and the AOI21 reset
* (CR-1) took it to 107.4 / 104.2 / 112.5 uA at tt / ss / ff (pa2_tt, pa2_ss, pa2_ff), still over the 0.1 mA budget.
* en low: receivers off (no static current), flip-flops reset, up = dn = 0, pd_wide = 0.
* Sizes: the helper's own gm/ID sweep (benches/tables.py not yet written): nfet L=0.15 Vgs 0.73 V at gm/ID = 15;
* pfet L=0.15 |Vgs| 0.62 V at gm/ID = 15. Gate delays from this file's bench (benches/pfd_overlap.sp).
.subckt pfd ref_p ref_n fb_p fb_n pd_en loop_en en up upb dn dnb pd_wide VDD VSS
Xien en enb VDD VSS pfd_inv wp=0.84 wn=0.42                           $ static control
* --- receivers: identical, so ref and fb see the same delay (path skew budget 5 ps)
Xrr ref_p ref_n en enb refc VDD VSS pfd_rcv
Xrf fb_p fb_n en enb fbc VDD VSS pfd_rcv
* --- arm = pd_en & loop_en & en
Xna pd_en loop_en en armb VDD VSS pfd_nand3 wp=0.84 wn=0.84           $ pd_en edges reach rstb within about 100 ps
* --- the two flip-flops (kit), D tied high
Xfu refc VDD rstb VSS VSS VDD VDD upq sky130_fd_sc_hd__dfrtp_1        $ kit flop (plan); size 1: its reset-to-Q is most of t_ov (0.296 ns at ss, pa2_ss). Its 0.36-0.42 um devices carry most of the PFD's offset under mismatch (match bench)
Xfd fbc VDD rstb VSS VSS VDD VDD dnq sky130_fd_sc_hd__dfrtp_1         $ identical to Xfu: same clock-to-output delay
* --- reset: rstb = !(upq & dnq | armb): both flops up, or arm low
Xrs upq dnq armb rstb VDD VSS pfd_aoi21 wpa=2.5 wna=1.68 wpc=2.5 wnc=0.84   $ one gate from both flops up to their two reset pins; series nfets 1.68 um so rstb falls fast, pfets 2.5 um for its release
* --- outputs: up through two inverters, upb through a pass gate and one inverter (same delay, complementary)
Xou1 upq upqb VDD VSS pfd_inv wp=1.26 wn=0.64                         $ sized with the pass gate below: upb falls 3 ps (tt), 13 ps (ss) after up rises
Xou2 upqb up VDD VSS pfd_inv wp=2.1 wn=1.05                          $ drives the pump's NAND input and wire (about 5 fF)
Xou3 upq upt VDD VSS pfd_tg                                           $ pass gate stands in for one inverter's delay
Xou4 upt upb VDD VSS pfd_inv wp=1.68 wn=0.84                          $ drives the pump's NOR input and wire
Xod1 dnq dnqb VDD VSS pfd_inv wp=1.26 wn=0.64                         $ as Xou1
Xod2 dnqb dn VDD VSS pfd_inv wp=2.1 wn=1.05                          $ as Xou2
Xod3 dnq dnt VDD VSS pfd_tg                                           $ as Xou3
Xod4 dnt dnb VDD VSS pfd_inv wp=1.68 wn=0.84                          $ as Xou4
* --- pd_wide: leads over the threshold, read by arbiters
Xwu1 up ub VDD VSS pfd_inv wp=2.5 wn=2.5                               $ same input as the first cut's buffer: up's load unchanged
Xwu2 ub upc VDD VSS pfd_inv wp=1.68 wn=0.84                            $ up's prompt copy (two gates); sized as Xwu3 so both edges match
XRwu ub ur VSS sky130_fd_pr__res_high_po_0p35 l=17.6                   $ about 18 kohm (high poly, 0.35 um: 320 ohm/sq, heads 0.7 kohm) into Xwu3's gate, as the 2.5 um xhigh strip it replaces (see below)
Xwu3 ur upd VDD VSS pfd_inv wp=1.68 wn=0.84                            $ up's late copy; its gate is most of the RC's C (about 4 fF)
* The RC's resistor is high poly, not xhigh poly: the kit's xhigh model makes its body's value a function of its
* node voltages, and on this gate-only node it broke the ring deck's operating point (a singular matrix, then an
* overflow of that function in dynamic gmin stepping: build/run/lg/op, tt); high poly's model is linear. Its
* tempco is +0.5e-3/K where xhigh's was -1.5e-3/K, so the threshold tracks the gates more than the xhigh
* design sweeps showed (57-63 ps tt, 66-73 ss, 48-51 ff with xhigh); with high poly `make pfd` reads 0 at +-30 ps
* and 1 at +-100 ps at tt, ss and ff (build/run/pfdA); the threshold between them was not swept again.
Xwd1 dn db VDD VSS pfd_inv wp=2.5 wn=2.5                               $ as Xwu1
Xwd2 db dnc VDD VSS pfd_inv wp=1.68 wn=0.84                            $ as Xwu2
XRwd db dr VSS sky130_fd_pr__res_high_po_0p35 l=17.6                   $ as XRwu
Xwd3 dr dnd VDD VSS pfd_inv wp=1.68 wn=0.84                            $ as Xwu3
Xdu up xdu VDD VSS pfd_inv wp=0.64 wn=0.42                             $ dummy: the first cut's flop clock pin on up (kit dfrtp_1 CLK: n 0.42, p 0.64)
Xdd dn xdd VDD VSS pfd_inv wp=0.64 wn=0.42                             $ as Xdu, on dn
* requests: each copy's first rise, held until pec clears it (kit flops, D high: identical clock-to-output delays)
Xqu upd VDD pec VSS VSS VDD VDD rqu sky130_fd_sc_hd__dfrtp_1          $ up's late copy arrived
Xqd dnc VDD pec VSS VSS VDD VDD rqd sky130_fd_sc_hd__dfrtp_1          $ dn's prompt copy arrived
Xpd dnd VDD pec VSS VSS VDD VDD rpd sky130_fd_sc_hd__dfrtp_1          $ dn's late copy arrived
Xpu upc VDD pec VSS VSS VDD VDD rpu sky130_fd_sc_hd__dfrtp_1          $ up's prompt copy arrived
* arbiters (cross-coupled NAND2 pairs): the first request wins and holds while both are held
Xmu1 rqu mu2 mu1 VDD VSS pfd_nand2 wp=0.84 wn=0.84                     $ mu1 low: up's late copy first, up led by over the threshold
Xmu2 rqd mu1 mu2 VDD VSS pfd_nand2 wp=0.84 wn=0.84                     $ identical to Xmu1: no offset of its own
Xmd1 rpd md2 md1 VDD VSS pfd_nand2 wp=0.84 wn=0.84                     $ md1 low: dn led by over the threshold
Xmd2 rpu md1 md2 VDD VSS pfd_nand2 wp=0.84 wn=0.84                     $ identical to Xmd1
Xmu3 mu2 xmu VDD VSS pfd_inv wp=0.84 wn=0.84                           $ dummy: mu2 carries mu1's load (one NAND3 input)
Xmd3 md2 xmd VDD VSS pfd_inv wp=0.84 wn=0.84                           $ dummy: md2 carries md1's load
Xx1 up dnb a1 VDD VSS pfd_nand2 wp=0.84 wn=0.84                        $ a1 low: up alone
Xx2 dn upb a2 VDD VSS pfd_nand2 wp=0.84 wn=0.84                        $ a2 low: dn alone
Xx3 a1 a2 xo VDD VSS pfd_nand2 wp=0.84 wn=0.84                         $ xo = up xor dn
Xfos armb xo pec VSS VSS VDD VDD os sky130_fd_sc_hd__dfrtp_1          $ as the window closes (arm falls, before the reset acts): one edge only?
Xo2 os osb VDD VSS pfd_inv wp=0.84 wn=0.42                             $ osb low: the window saw one edge only
Xo3 mu1 md1 osb qa VDD VSS pfd_nand3 wp=0.84 wn=0.84                   $ qa = lead up | lead dn | one edge, sampled by flip-flop B
* --- B samples qa about 0.5 ns after pd_en falls (the arbiters settle a flop delay after the later late copy);
* the requests and os are cleared (pec low) about 0.2 ns after that, and released as soon as pd_en rises again
Xrn loop_en en runb VDD VSS pfd_nand2 wp=0.42 wn=0.42                  $ static: run = loop_en & en
Xri runb run VDD VSS pfd_inv wp=0.42 wn=0.42                           $ static; drives B's reset pin and one NAND input
Xpg1 pd_en run pgb VDD VSS pfd_nand2 wp=0.84 wn=0.84                   $ pd_en gated by loop_en & en: pec held low (requests and os reset) and
Xpg2 pgb pg VDD VSS pfd_inv wp=0.84 wn=0.42                            $ the chain idle with the loop open or in standby, whatever pd_en does
Xpe1 pg pe1 VDD VSS pfd_inv wp=0.42 wn=0.42 l=0.5                      $ delay chain, L=0.5 for about 0.1 ns a stage at tt
Xpe2 pe1 pe2 VDD VSS pfd_inv wp=0.42 wn=0.42 l=0.5                     $ delay
Xpe3 pe2 pe3 VDD VSS pfd_inv wp=0.42 wn=0.42 l=0.5                     $ delay
Xpe4 pe3 pe4 VDD VSS pfd_inv wp=0.42 wn=0.42 l=0.5                     $ delay
Xpe5 pe4 pe5 VDD VSS pfd_inv wp=0.42 wn=0.42 l=0.5                     $ pe5 rises about 0.5 ns after pd_en falls: clocks B
Xpe6 pe5 pe6 VDD VSS pfd_inv wp=0.42 wn=0.42 l=0.5                     $ pe6 = pd_en delayed about 0.6 ns
Xpe8 pg pe6 pecb VDD VSS pfd_nor2 wp=1.68 wn=0.42                      $ pecb = !(pg | pe6)
Xpe9 pecb pec VDD VSS pfd_inv wp=0.84 wn=0.42                          $ pec = pg | pg delayed: rises at once, falls late
Xfb pe5 qa run VSS VSS VDD VDD pd_wide sky130_fd_sc_hd__dfrtp_1       $ flip-flop B: holds pd_wide until the next comparison; reset while loop_en or en is low
.ends pfd

* pfd_rcv: ring-level differential to CMOS, out follows in_p. Pseudo-differential: an inverter on each input, the
* two outputs cross-coupled by a second pair of inverters, so each output switches where the two inputs cross.
* Chosen over a self-biased complementary pair (Bazes), whose bias node creeps for nanoseconds after an edge: that
* pair's delay at 800 MHz (fb) and at 100 MHz (ref) differed by 11 ps at tt; this one's by 0.0 ps, and by 0.7 ps
* when ref's low level sits 150 mV above fb's (helper's receiver runs, tt). Draws current only while switching.
* Sized for match (CR-1): with the first cut's pair as strong as the input nfet, the pair fought the inputs and the
* receiver's delay spread with a sigma of 5.9 ps under the kit's mismatch (40 receivers on one ideal 125 ps ring-level
* edge, tt, design run build/design/rcv/old_tt), and in the loop's detector the two receivers' offset reached 26 ps at
* one seed (match bench's detector deck, seed 20, tt, with and without the receivers' mismatch: build/run/C/old_tt,
* build/design/krcv_tt). A minimum pair and input devices 1.5 times wider: sigma 2.2 ps, delay 80 ps against 131
* (build/design/rcv/R6_tt); both inputs of the PFD are now ring stages (ph and repd), so the common-mode shift that
* the strong pair was for does not arise between them.
.subckt pfd_rcv in_p in_n en enb out VDD VSS
XMap xb in_p hda VDD sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36           $ input inverter, 1.5 times the first cut's for its match (see below): n and p gates about 3.7 fF a pin (estimate; limit 5 fF)
XMan xb in_p fta VSS sky130_fd_pr__nfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5           $ n narrower than p: trip point near the ring's crossing (0.9-1.2 V)
XMbp x in_n hdb VDD sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36            $ matches XMap
XMbn x in_n ftb VSS sky130_fd_pr__nfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5            $ matches XMan
XMcp xb x VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ cross-coupled pair, minimum: it only sharpens the input inverters' edge (see below)
XMcn xb x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ as XMcp
XMdp x xb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ as XMcp
XMdn x xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42               $ as the device above (matched pair or same gate)
* en header and footer, one for each side: a shared one joined xb and x through the input nfets, and with xb forced
* high and x low in standby that path drew 125 uA a receiver (lead's standby run, tt; docs/failures.md)
XMhda hda enb VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58             $ en header, side a: wide, under 5 % of the delay
XMhdb hdb enb VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58             $ as XMhda, side b
XMfta fta en VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08            $ en footer, side a
XMftb ftb en VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08            $ as XMfta, side b
XMxo xb en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ en low: xb high, x low, out low; no input level draws current
XMyo x enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ as the device above (matched pair or same gate)
Xo xb out VDD VSS pfd_inv wp=1.26 wn=0.64                             $ drives one flip-flop clock (about 3 fF); smaller than 1.68/0.84 to keep the PFD within 0.1 mA
Xd x xd VDD VSS pfd_inv wp=1.26 wn=0.64                               $ dummy: x carries the same load as xb
.ends pfd_rcv

* pfd_inv, pfd_nand2, pfd_nand3, pfd_nor2, pfd_tg: gates, widths per instance
.subckt pfd_inv a y VDD VSS wp=0.84 wn=0.42 l=0.15
XMP y a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}                  $ width from the instance (gate sized per use)
XMN y a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}                  $ width from the instance (gate sized per use)
.ends pfd_inv
.subckt pfd_nand2 a b y VDD VSS wp=0.84 wn=0.84
XMPa y a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}                $ width from the instance (gate sized per use)
XMPb y b VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}                $ width from the instance (gate sized per use)
XMNa y a x VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}                  $ width from the instance (gate sized per use)
XMNb x b VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}                $ width from the instance (gate sized per use)
.ends pfd_nand2
.subckt pfd_nand3 a b c y VDD VSS wp=0.84 wn=1.26
XMPa y a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}                $ width from the instance (gate sized per use)
XMPb y b VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}                $ width from the instance (gate sized per use)
XMPc y c VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}                $ width from the instance (gate sized per use)
XMNa y a x1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}                 $ width from the instance (gate sized per use)
XMNb x1 b x2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}                $ width from the instance (gate sized per use)
XMNc x2 c VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}               $ width from the instance (gate sized per use)
.ends pfd_nand3
.subckt pfd_nor2 a b y VDD VSS wp=1.68 wn=0.42
XMPa y a x VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}                  $ width from the instance (gate sized per use)
XMPb x b VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}                $ width from the instance (gate sized per use)
XMNa y a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}                $ width from the instance (gate sized per use)
XMNb y b VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}                $ width from the instance (gate sized per use)
.ends pfd_nor2
.subckt pfd_aoi21 a b c y VDD VSS wpa=2.5 wna=1.68 wpc=2.5 wnc=0.84
* y = !((a & b) | c): nfets a, b in series beside nfet c; pfets a, b in parallel in series with pfet c
XMNa y a xn VSS sky130_fd_pr__nfet_01v8 w={wna} l=0.15 ad={0.29*wna} as={0.29*wna} pd={2*(wna+0.29)} ps={2*(wna+0.29)}            $ width from the instance: the series pair pulls y low as the later flop rises
XMNb xn b VSS VSS sky130_fd_pr__nfet_01v8 w={wna} l=0.15 ad={0.29*wna} as={0.29*wna} pd={2*(wna+0.29)} ps={2*(wna+0.29)}          $ as XMNa
XMNc y c VSS VSS sky130_fd_pr__nfet_01v8 w={wnc} l=0.15 ad={0.29*wnc} as={0.29*wnc} pd={2*(wnc+0.29)} ps={2*(wnc+0.29)}           $ width from the instance: c high holds y low
XMPc xp c VDD VDD sky130_fd_pr__pfet_01v8 w={wpc} l=0.15 ad={0.29*wpc} as={0.29*wpc} pd={2*(wpc+0.29)} ps={2*(wpc+0.29)}          $ width from the instance: in series with either of a, b
XMPa y a xp VDD sky130_fd_pr__pfet_01v8 w={wpa} l=0.15 ad={0.29*wpa} as={0.29*wpa} pd={2*(wpa+0.29)} ps={2*(wpa+0.29)}            $ width from the instance: releases y as the first flop falls
XMPb y b xp VDD sky130_fd_pr__pfet_01v8 w={wpa} l=0.15 ad={0.29*wpa} as={0.29*wpa} pd={2*(wpa+0.29)} ps={2*(wpa+0.29)}            $ as XMPa
.ends pfd_aoi21
.subckt pfd_tg a y VDD VSS
XMN a VDD y VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68               $ always-on pass gate; 0.55 um matches it to Xou1 (up/upb skew)
XMP a VSS y VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68               $ as the nfet: a symmetric pass gate
.ends pfd_tg
