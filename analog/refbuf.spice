* refbuf: reference receiver, 100 MHz CMOS-level refin (50 ohm source, 0.3 ns edges, 1 pF pad) to ring-level
* ref_p/ref_n for the injmux and the PFD, and a CMOS refclk for the logic; budget 0.2 mA (architecture: block table).
* Ports: refin en bias_ok ref_p ref_n refclk VDD VSS.
* - en low (standby): the input NAND holds its output high whatever refin does, the bias and tail are off, ref_p and
*   ref_n both sit at VDD (resistor loads, no current), refclk low; leakage only (benches/refbuf_delay.sp: 8 nA at tt).
* - refclk = refin AND bias_ok: held low until bias_ok is high (DR-3).
* - ref_p/ref_n: ring-level format of docs/interfaces.md (high VDD, low 0.46 V at the tail node, crossing 1.13 V,
*   10-90 % edges 102/53 ps at tt): the last stage is a differential pair at a fixed tail current (tail units of
*   the ring's size, W = 1 um, L = 0.5 um) with cross-coupled pfets like the dcell. It differs from a free-running ring stage where it
*   must: the stage is driven by full CMOS and holds a static low for 5 ns, so the low is set by a poly load
*   (VDD - I_tail R_L, which tracks the poly bias resistor: I_tail R_L = 10 R_L/R_B (VDD - Vgs)), a 0.55 pF tail
*   reservoir gives the fall edge its charge, and input-driven pfets give the rise edge; levels, crossing and edges
*   are those the interface sets for fb, so the mux and PFD see ref like fb (once the ring's edges meet it too).
* Figures (benches/refbuf_delay.sp, tt / ss / ff, with the loads and bias resistor on res_high_po: design runs
* build/run/rr1/blk1/refbuf_delay_*): refin to ref_p-ref_n crossing 264.6 / 338.9 / 209.4 ps, refin to refclk
* 351.1 / 451.5 / 276.1 ps, ref_p low 0.464 / 0.480 / 0.447 V, crossing 1.133 / 1.138 / 1.130 V, 10-90 % edges
* 113 / 58 ps at tt, 0.105 / 0.088 / 0.127 mA; standby 0.012 / 0.028 / 0.008 uA with refin toggling; on wake the
* delay is within 0.3 ps of its settled value 31.5 ns after en rises (the tail reservoir discharges first). The same
* deck on the xhigh_po loads (build/run/rr1/blk0): 264.2 / 338.2 / 209.2 ps and 351.0 / 451.5 / 276.1 ps, low 0.467
* / 0.482 / 0.454 V (an earlier cut read 237 / 300 / 191 ps).
* Sizes from gm/ID and delay tables (build/tables, benches/tables.py) and the edge sweeps of benches/refbuf_delay.sp.

* CMOS inverter, L = 0.15 um.
.subckt refbuf_inv a y VDD VSS wn=0.42 wp=0.84
XMN y a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}   $ width from the instance
XMP y a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}   $ width from the instance
.ends refbuf_inv

* NAND2 with input a at the bottom of the nfet stack: with b low, a toggling moves only the inner node, which is
* cut from the output, so no charge is pumped from VDD (standby with refin running).
.subckt refbuf_nand a b y VDD VSS wn=0.84 wp=0.84
XMN1 y b x VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}     $ width from the instance
XMN2 x a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}   $ width from the instance
XMPA y a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}   $ width from the instance
XMPB y b VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}   $ width from the instance
.ends refbuf_nand

.subckt refbuf refin en bias_ok ref_p ref_n refclk VDD VSS
* input gate n1 = NOT(refin AND en): gated by en so that nothing after it switches in standby
XG0 refin en n1 VDD VSS refbuf_nand wn=1.68 wp=2.52   $ 2x/3x unit: refin edge is 0.26 ns (source + pad); n1 edges 111/88 ps at tt (230/129 ps at 0.84 um), input ~6 fF beside the 1 pF pad
* splitter to complementary CMOS: sb = NOT refin by two inverters, s = refin by a pass gate and one inverter
XI1 n1 n2 VDD VSS refbuf_inv wn=0.42 wp=0.84          $ minimum (FO4 70 ps, table inv Wn=0.42): light load on n1 keeps the s/sb skew small
XI2 n2 sb VDD VSS refbuf_inv wn=0.84 wp=1.68          $ drives the pair gate (3 um) and pull-up (1.5 um): sb edges 71/49 ps at tt
XTN n1 VDD n1d VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ always-on pass gate: stands in for XI1's delay; skew s-sb 6 ps at tt, 18 ps at ss
XTP n1 VSS n1d VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ same as XTN (complementary half)
XI3 n1d s VDD VSS refbuf_inv wn=0.84 wp=1.68          $ as XI2 (same load): s edges 109/73 ps at tt
XK1 s sb VDD VSS refbuf_inv wn=0.42 wp=0.42           $ weak cross-coupled pair: pulls s and sb to cross together
XK2 sb s VDD VSS refbuf_inv wn=0.42 wp=0.42           $ as XK1
* refclk = s AND bias_ok into 35 fF
XG1 s bias_ok c1 VDD VSS refbuf_nand wn=0.84 wp=0.84  $ 2x unit: drives XI4 (6 um of gate)
XI4 c1 refclk VDD VSS refbuf_inv wn=2 wp=4            $ 35 fF load at FO ~4: refclk edges 119/93 ps at tt
* ring-level output stage
XMD1 ref_n s cs VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58      $ switch at Vgs ~1.4 V: pulls its side to the tail node in a 53 ps fall (sweep 2..5 um)
XMD2 ref_p sb cs VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58     $ as XMD1
XMX1 ref_p ref_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dcell-style cross-coupled load: holds the high side; small so XMD wins
XMX2 ref_n ref_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMX1
XMU1 ref_p sb VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ input-driven pull-up: rise ~100 ps (cross-coupled pfets alone gave 160-300 ps); 1.5 um not 3 puts the ref_p/ref_n crossing at 1.13 V, not 1.37 (interface 0.9-1.2 V); off in the low state
XMU2 ref_n s VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ as XMU1
XRL1 VDD ref_p VSS sky130_fd_pr__res_high_po_0p35 l=17.35  $ 18.2 kOhm (tt; 20.9 / 15.9 at ss / ff, op of the kit's model): low = VDD - I_tail R_L = 0.42 V at 76 uA (static, refin low). res_high_po, as XRB: its model is linear; the 2.5 um xhigh_po strip it replaces (same resistance) let the ring bench's operating point at ss land on ref_n = -6.8 V (design review of the drawn ring, RR-1)
XRL2 VDD ref_n VSS sky130_fd_pr__res_high_po_0p35 l=17.35  $ as XRL1
XMT cs vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=10 mult=10 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 10 ring tail units: 76 uA, gm/ID = 9.9, Vdsat 0.16 V below the 0.39 V tail node (table nfet L=0.5)
XMC VDD cs VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58          $ 0.55 pF moscap (inverted, Vsg 1.4 V): takes each edge's ~35 fC with ~60 mV of tail bump (sweep: 4x4 um, 130 fF, gave a 204 ps fall; 8x4 um 82 ps)
Cw6 ref_p VSS 5f                                           $ first-cut wire load (architecture: 5 fF on every ring-level node)
Cw7 ref_n VSS 5f                                           $ as Cw6
* wire loads on the CMOS nodes, first cut
Cw0 n1 VSS 2f
Cw1 n2 VSS 2f
Cw2 n1d VSS 2f
Cw3 s VSS 2f
Cw4 sb VSS 2f
Cw5 c1 VSS 2f
* bias: poly resistor into one tail-unit diode, switched by en
XI5 en enb VDD VSS refbuf_inv wn=0.42 wp=0.84                   $ minimum: drives two gates
XMBS rb enb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ on-switch: 30 mV drop at 8 uA
XRB rb vbn VSS sky130_fd_pr__res_high_po_0p35 l=117.4          $ 118 kOhm (tt): 8.1 uA into the diode at tt (Vgs 0.81 V); the loads' type and width, so that I_tail R_L tracks (was xhigh_po l = 16, the same resistance)
XMBD vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ tail unit of the ring (interfaces: W = 1 um, L = 0.5 um), gm/ID = 9 at 8 uA/um (table nfet L=0.5)
XMBO vbn enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum: holds the tail off in standby
.ends refbuf
