* pfd: tri-state phase-frequency detector with matched ring-level receivers, gated by pd_en & loop_en & en, and the
* pd_wide flag; serves the static phase error budget (path skew 5 ps, pump 1 % x t_ov, t_ov at most 0.5 ns at ss)
* and the lock detector (architecture: logic, lock); 0.1 mA budget.
*
* Ports (changed from the plan's ref fb, see docs/interfaces.md): ref_p ref_n, fb_p fb_n ring-level differential;
* pd_en, loop_en, en CMOS; up upb dn dnb CMOS to the pump's switch drivers; pd_wide CMOS to the logic.
* How it works. Two identical receivers (pfd_rcv) turn ref and fb into CMOS clocks with the same delay. Two kit
* flip-flops (D high) set up on a ref rising edge and dn on an fb_p rising edge; their reset is
* rstb = arm & !(up & dn delayed), arm = pd_en & loop_en & en. The delay (two inverters after the NAND) lets both
* outputs reach the rail before the reset, so there is no dead zone; it also sets t_ov, the overlap of up and dn at
* zero error. While arm is low both flops are held reset: an edge outside pd_en is ignored, and a comparison that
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
* and its two flops, and B's reset and the pec chain's input take run = loop_en & en. The up/dn path (receivers,
* Xfu/Xfd, the reset path, the output drivers) is unchanged, and so is its load: Xwu1/Xwd1 are the first cut's buffer
* input, Xdu/Xdd stand in for the removed flops' clock pins (pfd_overlap, run build/run/sP/final against the first
* cut's build/run/sP/ref_tt, ref_ss, ref_ff: t_ov within 0.1 ps, corrections within 0.14 ps, up/upb skew within
* 0.33 ps). Its current rose 14 to 15 uA (idd 124 uA at tt; the first cut's 110 uA was over the 0.1 mA budget
* already; open).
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
Xia armb arm VDD VSS pfd_inv wp=0.84 wn=0.42                          $ drives one NAND input
* --- the two flip-flops (kit), D tied high
Xfu refc VDD rstb VSS VSS VDD VDD upq sky130_fd_sc_hd__dfrtp_1        $ kit flop (plan); size 1: t_ov 0.42 ns at ss with this fan-out (pfd_overlap)
Xfd fbc VDD rstb VSS VSS VDD VDD dnq sky130_fd_sc_hd__dfrtp_1         $ identical to Xfu: same clock-to-output delay
* --- reset: rstb = arm & !(upq & dnq delayed)
Xnr upq dnq bothb VDD VSS pfd_nand2 wp=0.84 wn=0.84                   $ first gate of the reset path
Xd1 bothb bd1 VDD VSS pfd_inv wp=0.84 wn=0.42                         $ reset delay: two inverters give t_ov 0.31 ns tt, 0.42 ns ss, 0.23 ns ff
Xd2 bd1 bd2 VDD VSS pfd_inv wp=0.84 wn=0.42                           $ second delay inverter: up and dn reach the rail first (no dead zone)
Xnr2 bd2 arm rst VDD VSS pfd_nand2 wp=0.84 wn=0.84                    $ reset = both up, or arm low
Xir rst rstb VDD VSS pfd_inv wp=1.68 wn=0.84                          $ drives four flip-flop reset pins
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
.subckt pfd_rcv in_p in_n en enb out VDD VSS
XMap xb in_p hda VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1           $ input inverter: n and p gates about 2.5 fF a pin (estimate; limit 5 fF)
XMan xb in_p fta VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86           $ n narrower than p: trip point near the ring's crossing (0.9-1.2 V)
XMbp x in_n hdb VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1            $ matches XMap
XMbn x in_n ftb VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86            $ matches XMan
XMcp xb x VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26              $ cross-coupled pair: as strong as the input nfet, so the
XMcn xb x VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26              $ outputs switch at the inputs' crossing (0.7 ps for 150 mV of
XMdp x xb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26              $ common-mode shift; 5 ps with half this width)
XMdn x xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26               $ as the device above (matched pair or same gate)
* en header and footer, one for each side: a shared one joined xb and x through the input nfets, and with xb forced
* high and x low in standby that path drew 125 uA a receiver (lead's standby run, tt; docs/failures.md)
XMhda hda enb VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58             $ en header, side a: wide, under 5 % of the delay
XMhdb hdb enb VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58             $ as XMhda, side b
XMfta fta en VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58            $ en footer, side a
XMftb ftb en VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58            $ as XMfta, side b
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
.subckt pfd_tg a y VDD VSS
XMN a VDD y VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68               $ always-on pass gate; 0.55 um matches it to Xou1 (up/upb skew)
XMP a VSS y VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68               $ as the nfet: a symmetric pass gate
.ends pfd_tg
