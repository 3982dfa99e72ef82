* injmux: CML 2:1 injection mux, the ring's fourth stage: passes ref when sel_p is high, else fb, without inversion.
* Two input pairs identical to dcell's share dcell's load and tail; sel_p/sel_n (CMOS) steer the tail to one pair.
* Serves the window rule (ref and fb matched within 3 ps) and the ring budget (1.6 mA at 800 MHz with 3 dcells).
* Ports beyond the plan's: vc p2 p1 p0 en, because its tail follows the same control and band legs so that all four
* stage delays track (interfaces.md). en low: as dcell (both outputs at VDD).
* Select: ref pair on while sel_p is high; fb pair on while sel_n is high OR sel_p is low (a small fallback switch),
* so the tail is never off: with both selects low at start-up (selcnt times sel_n from mx_n crossing 0.87 V, which a
* slow band 0 edge may not reach before sel_p falls) the ring otherwise stopped at band 0 code 8 (design failures: injmux, ring stopped at band 0).
* The ref pair's gates take ref_p/ref_n through switches closed by sel_p, and are held low while it is low
* (design review LR-1): an idle pair whose gates still followed ref coupled refbuf's falling edge, which lands on a
* ring crossing mid-cycle, into out_p/out_n through its gate-drain capacitance and its floating source node csr, and
* one ring period of the N came out 12 to 27 ps short (benches/mux_match.py, tt, band 4 code 56: -12.5 ps before,
* -0.6 ps after; run folders build/run/hS/mmA_base_tt, mmB_tg_tt). The fb pair has the same switches since
* (mux_skew, below).
* csr tied high while idle (the plan before this) would not do: the idle device whose gate is high (ref at VDD) then
* conducts from csr into the low output (0.5 V). Loop bench with the ref switches alone, spe rising / falling: tt
* 18.8 / 15.6 ps, ff 30.0 / 19.1 ps, ss 63.0 / 45.8 ps, not yet settled at ss (design runs, build/run/hS/loop_tt1,
* loop_ff1, loop_ss1); with the fb switches too 119.6 / 64.1 ps at tt, 120.1 / 69.9 ps with the sizes below
* (signoff sim loop, tt, build/M1/base_loop_tt, fin3_loop_tt; design failures: injmux, gate switches).
.subckt injmux fb_p fb_n ref_p ref_n sel_p sel_n out_p out_n vc p2 p1 p0 en VDD VSS
* fb pair and ref pair: each = dcell's pair (W = 8, L = 0.15: the tail node's headroom at band 7, dcell's file)
XMF1 out_n gfp csf VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ = dcell XMN1: gm/ID = 11 at 800 MHz (table nfet L=0.15)
XMF2 out_p gfn csf VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ as XMF1
XMR1 out_n grp csr VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ = XMF1: the ref path is the fb path's mirror image
XMR2 out_p grn csr VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ as XMR1
* ref gate switches (design review LR-1): the ref pair's gates follow ref_p/ref_n only while sel_p is high; while the
* pair is idle they are cut from ref and held low, so refbuf's falling edge (mid-cycle, on a ring crossing) reaches
* neither the pair's gate-drain capacitance nor its floating source node csr. Each a transmission gate (nfet at
* sel_p, pfet at selpg) and a pull-down at selpg. Sizes from the mux bench's fb path and the ring's band 7 code 119
* and band overlap at ss (the drawn cell needs the kit's lvt implant on the four switch nfets).
XTGNp ref_p sel_p grp VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 nf=2 ad=0.1305 as=0.261 pd=1.48 ps=2.96   $ 0.9 um, the fb one's 1 um less a tenth: mux_skew's band 7 trim (the window load, below). lvt: at the pair's crossing (about 1.15 V, source high) a standard nfet sits at its body-raised threshold and adds junction more than current; the lvt conducts there: ring at ss, band 7 code 119 1000.7 -> 1014.1 MHz with the same overlap (nfet 1 um, pfet 2 um, both nf = 2; ring probe build/M1/rp)
XTGPp ref_p selpg grp VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 nf=2 ad=0.261 as=0.522 pd=2.38 ps=4.76       $ 1.8 um, the fb one's 2 um less a tenth (as XTGNp). The pfet carries the upper level; 2 um because the ring's band overlap (band 0 code 119 less band 1 code 8, ss) falls with its load: 13.8 / 12.2 / 10.8 MHz at 2 / 2.5 / 3 um for 1014 / 1018 / 1019 MHz at band 7 code 119; nf = 2, ref/fb on the shared strip: half the junction there
XTGNn ref_n sel_p grn VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 nf=2 ad=0.1305 as=0.261 pd=1.48 ps=2.96   $ as XTGNp
XTGPn ref_n selpg grn VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 nf=2 ad=0.261 as=0.522 pd=2.38 ps=4.76       $ as XTGPp
XPDp grp selpg VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ idle: holds the gate low; weak, so the gate falls over about 0.3 ns (estimate) after the window
XPDn grn selpg VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as XPDp
XISG sel_p selpg VDD VSS injmux_invg
* fb gate switches, the ref ones' mirror image (drawn cells' specification, mux_skew: the injected edge and the
* ring's own edge leave the mux together): the fb pair's gates follow fb_p/fb_n through the same transmission gate
* while sel_p is low (nfet at selpg, pfet at sel_p) and are held low by the same pull-down while sel_p is high, so
* either path has one switch's delay and an idle pair whose gates sit low. With the ref switches alone the ref path
* was 89 / 45 ps slower than fb at band 0 code 8 / band 7 code 119 (mux bench, tt, schematic). At start-up with
* both selects low the fb switches are on (sel_p low) and the fallback select passes fb.
XTGNfp fb_p VDD gfp VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16  $ XTGNp's size before its mux_skew trim (1 um; fb on the shared strip)
XTGPfp fb_p VSS gfp VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16      $ XTGPp's size before its trim (2 um)
XTGNfn fb_n VDD gfn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16  $ as XTGNfp
XTGPfn fb_n VSS gfn VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16      $ as XTGPfp
XPDfp gfp VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ = XPDp, on while ref passes
XPDfn gfn VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ = XPDn
* select switches: the whole tail goes through one of them; W = 24 (as the first cut's 4x dcell's widest leg switch):
* the first cut's mux was then 4.0 ps slower than a dcell on the same drive and load (W = 12: 5.8 ps; ring_stage, tt,
* band 3, 8.5 uA, with the W = 6 L = 0.3 pairs). Not measured again after this change (pairs W = 8 L = 0.15, select
* switches 24 + 3 um on both sides): the ref/fb match is the layout issue's mux_skew row with the real edges (LR-1).
XMSF csf sel_n ct VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58      $ fb select (sel_n high)
XMSR csr sel_p ct VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58      $ = XMSF: ref select (sel_p high)
* fb is the default path: a small second fb switch at !sel_p keeps the tail on the fb pair whenever sel_p is low, so
* the mux never leaves both pairs off (sel_p and sel_n both low at start-up stopped the ring at band 0: design failures, same note);
* its twin on the ref side is on with sel_p, so whichever pair passes its edge has 24 + 3 um of select switch
* (LR-8: with the twin held off the fb side had 27 um against 24) and csr sees csf's junctions
XISP sel_p selpb VDD VSS injmux_inv
XMSF2 csf selpb ct VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58      $ fallback: 90 uA at band 0 with 13 mV (estimate); 1/8 of XMSF
XMSR2 csr sel_p ct VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58      $ twin of XMSF2 on the ref side, on with sel_p: both sides switch 27 um
* ref path's window load and trim (mux_skew): while ref passes, the idle fb pair's gates still follow fb (its switches
* stay on: design failures, the fb gate switches cut the ring's fb pair from fb) and its two devices conduct between
* out_p and out_n through their shared floating source csf at each crossing, a transient equaliser that the fb path
* (idle ref pair, gates held low, LR-1) does not have: the ref path was 10.5 / 4.4 ps faster at band 0 code 8 / band 7
* code 119 drawn at tt (7.3 / 3.7 ps on the schematic). Two parts take it back in the window only: a small load on each
* output through a pfet at selpg (its own junction and channel, the capacitor node's wire and a pfet MOS capacitor
* of 0.7 / 0.5), whose delay grows with the stage's (5 to 6 times more at band 0 than at band 7), and the ref gate
* switches at 0.9 of the fb ones, whose RC adds most at band 7. Drawn: mux.skew_ps 1.24 / 2.54 / 2.66 ps at tt / ss /
* ff (band 0 -1.24 / -0.01, +1.26 / +2.54, -2.66 / -1.35 ps; design runs build/run/X/e1_mux_tt, _ss, _ff); with the
* minimum capacitor (0.42 / 0.15) 2.65 / 0.66 / 3.84 ps (d4_mux_*). The fb path pays the switch's drain junction and 0.55 fF
* of wire on each output (3.4 / 0.9 ps at band 0 / 7). Sized on the drawn cell: the schematic alone reads -4.18 /
* -1.28 ps at tt (build/run/X/v14_tt), the drawn cell's band 0 taking about twice the schematic's shift from the same
* devices. Attempts (split sources, a holder on csf, the idle ref gates on fb, an nfet switch and larger capacitors):
* design failures, injmux: mux_skew, the idle fb pair's equaliser.
XCSp out_p selpg xcp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ on while ref passes (selpg low); a pfet conducts at the crossing; W = 1: at 2 um (and a 1.3 / 0.5 capacitor) band 0 overshot to +6.3 ps drawn (build/run/X/d2_mux_tt)
XCSn out_n selpg xcn VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as XCSp
XCCp VDD xcp VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98   $ MOS capacitor to VDD; 0.7 / 0.5: the minimum (0.42 / 0.15) left band 0 at -3.84 ps at ff (d4_mux_ff), 1.3 -> 0.5 um at L = 0.5 moved band 0 by 2.3 ps at tt (d2, d3), about 1.5 ps wanted
XCCn VDD xcn VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98   $ as XCCp
* cross-coupled latch: regenerates the edge and pulls the high side to VDD; L minimum because a pfet at L = 0.3
* loses 45 % of the top frequency (sweep: 1.27 GHz -> 0.68 GHz at band 7). W = 8 (was 4) for the drawn cells' top
* band: on the extracted ring at ss, band 7, ideal I_vc 6 / 11.5 / 14.4 uA, W = 2 / 4 / 6 / 8 / 12 gave 627 / 658 /
* 679 / 693 / 688, 816 / 880 / 926 / 945 / 933, 847 / 916 / 966 / 988 / 975 MHz (the ring alone, the latch widened in
* the extracted netlist: design runs build/diag/v_wx_*); at W = 12 band 0 holds (233 -> 238 MHz from 11.5 to 14.4 uA)
XMPX1 out_p out_n VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ W = 8: the top band's speed and slope (above); speed over noise
XMPX2 out_n out_p VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ as XMPX1
* diode load, B0 slice (always on): 3 units x 0.9 um (B0 = 3, was 2: band_overlap, see the tail); 0.9 um a unit sets the low level (0.5 um: lo 0.25 V and a
* flat tuning curve, d ln f / d ln I 0.36; 0.9 um: 0.55; 1.2 um: lo above 0.7 V at band 0)
XMPL1 out_p out_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 m=3 mult=3 ad=0.261 as=0.261 pd=2.38 ps=2.38   $ B0 slice, 3 load units: keeps the latch from holding
XMPL2 out_n out_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 m=3 mult=3 ad=0.261 as=0.261 pd=2.38 ps=2.38   $ as XMPL1
* band slices of the diode load, each load unit (pfet W=0.9) behind its own switch unit (pfet W=1.8) at the inverted
* band bit: m copies a slice, as the tail legs
XIN0 p0 pb0 VDD VSS injmux_inv
XIN1 p1 pb1 VDD VSS injmux_inv
XIN2 p2 pb2 VDD VSS injmux_inv
XMPS0p sp0 pb0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 m=1 mult=1 ad=0.522 as=0.522 pd=4.18 ps=4.18     $ one switch unit (twice the load unit) a load unit: small drop at the slice current
XMPL0p out_p out_p sp0 VDD sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 m=1 mult=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ p0 slice: 1 unit x 0.9 um
XMPS0n sn0 pb0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 m=1 mult=1 ad=0.522 as=0.522 pd=4.18 ps=4.18     $ as XMPS0p
XMPL0n out_n out_n sn0 VDD sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 m=1 mult=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as XMPL0p
XMPS1p sp1 pb1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 m=2 mult=2 ad=0.522 as=0.522 pd=4.18 ps=4.18     $ one switch unit (twice the load unit) a load unit: small drop at the slice current
XMPL1p out_p out_p sp1 VDD sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 m=2 mult=2 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ p1 slice: 2 units x 0.9 um
XMPS1n sn1 pb1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 m=2 mult=2 ad=0.522 as=0.522 pd=4.18 ps=4.18     $ as XMPS1p
XMPL1n out_n out_n sn1 VDD sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 m=2 mult=2 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as XMPL1p
XMPS2p sp2 pb2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 m=4 mult=4 ad=0.522 as=0.522 pd=4.18 ps=4.18     $ one switch unit (twice the load unit) a load unit: small drop at the slice current
XMPL2p out_p out_p sp2 VDD sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 m=4 mult=4 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ p2 slice: 4 units x 0.9 um
XMPS2n sn2 pb2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 m=4 mult=4 ad=0.522 as=0.522 pd=4.18 ps=4.18     $ as XMPS2p
XMPL2n out_n out_n sn2 VDD sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 m=4 mult=4 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as XMPL2p
* tail: legs of the tail unit (nfet W=1 L=0.5 at vc, interfaces.md), M = 6 units a band unit, each band unit behind
* one switch unit (nfet W=3, 0.5 um a tail unit; estimate: about 20 mV at 16 uA a unit). Every band weight (tail legs,
* their switches, load slices and their switches) is m copies of one unit, so the bands scale by count (LR-3).
* B0 = 3 (was 2): band k has 3 + k units, so band 0 -> 1 is a step of 4/3 (was 3/2): band_overlap at ss on the
* drawn cells was 8.8 MHz at band 0 code 119 against band 1 code 8 (ring bench, ss, extracted, lead's run); with
* B0 = 3 and the latch at W = 8, 38.2 MHz (estimate: ring bench at ss on the extracted netlists with these devices
* widened and added but without their own wiring, design run build/diag/bench_wx8b3_ss).
XMSB ct en tb VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=3 mult=3 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ B0 leg switch (en), one switch unit a band unit
XMTB tb vc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=18 mult=18 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ B0 x M = 18 units; gm/ID = 11..7 at 6..17 uA (table nfet L=0.5)
XMS0 ct p0 t0 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ p0 leg switch
XMT0 t0 vc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ 1 x M units
XMS1 ct p1 t1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ p1 leg switch
XMT1 t1 vc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 2 x M units
XMS2 ct p2 t2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=4 mult=4 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ p2 leg switch
XMT2 t2 vc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=24 mult=24 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 4 x M units
.ends injmux

* injmux_inv: band-bit inverter for the load slices' pfet switches (as dcell_inv, own name so leaves never clash)
.subckt injmux_inv a y VDD VSS
XMN y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum width: static
XMP y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum width: static
.ends injmux_inv

* injmux_invg: select inverter for the gate switches: selpg drives the ref side's two 2 um pfets and two pull-downs
* and the fb side's two 1 um nfets (about 6.8 um of gate). Its drive sets the skew too: the passing switch's gate on
* selpg is kicked by the edge through its gate capacitance (the nfet's on the fb side, the pfet's on the ref side),
* while the other gate sits on sel_p, so a weak selpg makes the two sides differ: skew with these switches and this
* inverter's nfet at 1 / 1.5 / 2 / 3 um 0.63 / 0.39 / 0.37 / 0.38 ps at ss (the larger of band 0 code 8 and band 7
* code 119; sweep of the mux bench's copies, build/M1/sw, and the mux bench at 1.5 um, build/M1/fin2_mux_ss).
* 3 um, not less: the ring bench's operating points (48 a corner) land on vi's false solution at 1 um (tt, band 3
* code 8, vctrl 1.3 V), 1.5 um (tt, band 6 code 119, 1.3 V: the ring stops) and 2 um (ss, three points at vmid), and
* at 2.5 and 3 um on none at tt and ss (design failures: injmux, gate switches); the false solution is vi's (LR-7)
.subckt injmux_invg a y VDD VSS
XMN y a VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58            $ 3 um: the skew as at 2 um; fan-out about 0.75 into selpg's 6.8 um; sel_p carries its 9 um of input
XMP y a VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58          $ twice the nfet
.ends injmux_invg
