* dcell: differential delay cell of the MDLL ring (x3): nfet pair into a cross-coupled pfet latch in parallel with a
* band-scaled pfet diode load; tail = (B0 + p0 + 2 p1 + 4 p2) x M tail units at vc, B0 = 3, M = 6.
* Serves the ring budget (1.6 mA at 800 MHz for 4 stages) and DR-6's frequency plan (I_vc 5.9..12.7 uA at codes 8..119:
* figures of the ring bench in the ring helper's report).
* Outputs: high near VDD, low 0.33..0.65 V at tt (0.72 V at ff, band 0, 6.5 uA), on the tail node side.
* en low opens the B0 legs and the band legs carry nothing because vi holds vc at VSS (interfaces.md, tuning chain):
* both outputs then rise to VDD through the loads (ring_standby, tt: 0.5 nA, outputs 1.75 V).
* The diode load is split like the tail (0.9 um a band unit, slices switched by the band bits through an inverter),
* so the swing and the latch-to-load ratio stay the same in every band: band steps are clean and band 0 keeps a
* low level under 0.7 V (a fixed diode load gave 0.74..0.82 V there, sweep in the ring design runs).
.subckt dcell in_p in_n out_p out_n vc p2 p1 p0 en VDD VSS
* input pair: W = 8, L = 0.15. The first cut's W = 6, L = 0.3 (twice minimum, for flicker) pulled the tail node to
* 0.04 V at band 7 above 12 uA a tail unit, so the tails left saturation and the top of every band went flat (d ln f /
* d ln I_vc 0.09 at band 7, 17.7 to 23 uA: loop_range under 4 %); at W = 8, L = 0.15 (2.7 times the W/L, two thirds
* of the gate area) band 7 runs 1.40 / 1.54 / 1.60 GHz at 12.4 / 17.7 / 23 uA against 1.06 / 1.12 / 1.15 (ring alone,
* ideal I_vc, tt, design runs of this change). Speed over flicker here: the pair's flicker noise is 1.5 times the
* first cut's in power (gate area), an input to the model's jitter by source.
* LVT (the kit's nfet_01v8_lvt, same W and L): the pair's Vgs at slow and cold sets the tail node cs. At ss, 1.71 V,
* -40 C the standard pair left cs at 0.25 V (0.12 V at 1.9 times the current), the tail legs at vc 0.85..0.91 V left
* saturation and band 7 code 119 flattened at 605 / 773 MHz (212 / 412 uA into vi's tail diode): no 800 MHz at any
* tuning current. With this pair LVT: 757 / 824 MHz at 312 / 412 uA there (715 / 773 standard), 1057 against 1002 MHz
* at tt (code 119 at vmid) (core ring runs with the extracted cells, the pairs swapped in the extraction: design runs
* build/x of the range work). injmux keeps its standard pairs:
* LVT there too made its ref path 26 to 75 ps faster than its fb path at band 0 (mux bench, tt: mux_skew 32.4 ps).
XMN1 out_n in_p cs VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ gm/ID = 11 at balance, 17.5 uA/um at 800 MHz (table of the standard nfet, L=0.15); lvt: cs headroom at slow and cold (above)
XMN2 out_p in_n cs VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ as XMN1 (matched pair, lvt)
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
XIN0 p0 pb0 VDD VSS dcell_inv
XIN1 p1 pb1 VDD VSS dcell_inv
XIN2 p2 pb2 VDD VSS dcell_inv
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
XMSB cs en tb VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=3 mult=3 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ B0 leg switch (en), one switch unit a band unit
XMTB tb vc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=18 mult=18 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ B0 x M = 18 units; gm/ID = 11..7 at 6..17 uA (table nfet L=0.5)
XMS0 cs p0 t0 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ p0 leg switch
XMT0 t0 vc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ 1 x M units
XMS1 cs p1 t1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ p1 leg switch
XMT1 t1 vc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 2 x M units
XMS2 cs p2 t2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=4 mult=4 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ p2 leg switch
XMT2 t2 vc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=24 mult=24 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 4 x M units
.ends dcell

* dcell_inv: band-bit inverter for the load slices' pfet switches (static control, smallest widths)
.subckt dcell_inv a y VDD VSS
XMN y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum width: static
XMP y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum width: static
.ends dcell_inv
