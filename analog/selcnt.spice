* selcnt: select counter; TSPC divide-by-6/7/8 of fb with the injection window sel (T/2 wide, timed from the ring
* phase fb once the start is over) and the PFD window pd_en (architecture: window rule DR-1/DR-2, selcnt 0.5 mA at
* tt 800 MHz).
*
* Ports: ck_p ck_n = fb (ring level), ph_p ph_n = the ring's mx (mux output), ref = refclk (CMOS), n1 n0 (00 = /6,
* 01 = /7, 10 = /8, 11 = /8), en, inj_en, start_n; out sel_p sel_n (CMOS, complementary, to the injmux select),
* pd_en (CMOS, to the PFD), divout (CMOS square wave, one period per division, to the frequency sampler).
* Ports unchanged from the first cut; what changed inside (fourth cut): the steady windows are timed from fb alone,
* see "Receivers" below.
*
* Why fb: the window must open T/4 (313 ps) before the fb_p edge it surrounds, gate delays included (second review,
* case 1). The sel path from a ring wire (receiver, sel_p gate, the select driver into the drawn injmux's select,
* about 60 fF) takes 220 to 330 ps at ss, more than the T/8 lead of the mx wire's crossing (3T/8 before fb). The
* third cut joined an inverter on mx with one on fb (the fb half only leading): on the drawn ring its sel_p opened
* only 103 / 137 ps before fb at ss / tt and sel_n 46 / 103 ps (design runs build/run/W/ss_base, tt_base: the cut
* loop deck of docs/failures.md, band 6 / 5 code 52), so the slow start's early reference was lost. The fb wire
* crosses T/2 before fb: a receiver on it with a high threshold opens sel_p 260 / 285 ps before fb at ss / tt and
* closes it 440 / 356 ps after (sel_n 149 / 203 before, 454 / 367 after), and the same slow start locks within 5 /
* 3 reference cycles (build/run/W/ss_E, tt_E; the figures of those runs' steady windows). The window is T/2 of ring
* phase wide (fb low), shifted late by the sel path.
*
* How it works.
* - Receivers: ap (high in the window) = !fb_p once S2 is set, !mx_p before (selcnt_rxp: an inverter on each wire,
*   the fb one with a high threshold, the mx one as in the first cut, selected by S2). an = !ap through an inverter
*   (a second receiver on the n wires, as the third cut had, was half on from the ring's low level and too slow to
*   rise within the shut window; docs/failures.md); a dummy selcnt_rxp on mx_n and fb_n gives each ring pair the
*   same load. During the start (S2 low: the ring a static delay line of ref, fb and mx disagreeing) the window
*   follows mx alone as in the first cut. No en in the receivers: in standby every ring wire sits at VDD
*   (interfaces.md: dcell and injmux outputs rise to VDD), so each inverter only leaks.
*   The counter clock ckc is taken from an (through the latch clock inverters): it rises as the window opens,
*   after the latches have shut, once a period as fb_p did in the first cut.
* - Counter: four TSPC flops in a shift register (Q0 -> Q1 -> Q2 -> Q3) with D0 = NOR(Q3, m7.Q2, m6.Q1):
*   /8 (Johnson) 0000 1000 1100 1110 1111 0111 0011 0001; /7 0000 1000 1100 1110 0111 0011 0001;
*   /6 0000 1000 1100 0110 0011 0001. In every mode the reset state is 0000 and the state after the (N-1)-th edge
*   is the only one with Q3.!Q2, so one decode serves all three divisions; divout = Q3.
* - Window: the decode (with inj_en for sel) is held by latches transparent only while the window is shut (about
*   T/16 .. 9T/16 after each fb_p rising edge, plus the receiver delay), so it settles within T/2 and never times an
*   edge: sel_p = ap.(Lr + !S2) + !start_q, two gates after its receiver. Lr = Li.!rd, where rd is refclk through
*   two slow inverters: once S2 is set the window shuts through Lr at the latest a fixed time after the reference
*   edge, should fb's own rise not have shut it before (the backstop, below). The select handover is timed from the
*   start latch: before S2 is set sel_n = an.start_q (its own receiver, as in the first cut: the free-running start
*   needs the fb pair to take the mux only once mx_n has crossed), once S2 is set sel_n = !sel_p, taken from the
*   sel_p gate's output, so the two selects switch within a gate delay of each other at both window ends.
*   pd_en = S2.(ap.L + an.M + L.M), where M is a latch transparent while the window is open: it opens with the
*   window and shuts when an falls as the next window opens (before the next fb edge); L.M bridges the hand-over
*   as the window closes. pd_en ignores inj_en.
* - Start: start_n low (or en low) resets the TSPC start flop on ref; it sets at the first ref rising edge after
*   start_n rises. start_q goes straight into the sel gates: with the mux on ref, mx_p stays low (window input
*   high) until one mux delay after that ref edge, so sel falls one stage delay plus two gates after the ref
*   edge, well before T/2, when fb would first disagree with ref. S2 = start_q latched while the window is shut
*   keeps sel released, releases the counter (reset 0000 until then), turns on the fb halves of the receivers and
*   enables pd_en. start_n low overrides inj_en (sel_p high). The first counted edge is the window opening before
*   the fb_p edge T after the start edge, so the N-th fb_p edge after the start edge gets the first window.
* - Reset (start_n low or en low: rstb high, rst_s low): the start flop, and the four latches through a reset device
*   on each storage node (S2 = 0, and Li = L = M = 0, the states that the reset counter 0000 gives them), whatever
*   the latch clocks do; S2 = 0 holds the counter at 0000 (in each TSPC flop x and qb driven by the reset, y by its
*   clock). So every storage node has one DC state in reset, and the
*   operating point of every bench (each starts with start_n low) no longer depends on the solver's path (LR-7;
*   before, a latch held while opaque took either state). The reset devices are off once start_n has risen; the
*   timed paths (ap, an, the sel and pd gates, ckc) carry none of them. Every figure of benches/selcnt_ring.sp,
*   selcnt_window.sp and selcnt_speed.sp at tt, ss, ff stayed within 1 ps of the latches without reset (design
*   runs build/run/sS, b_* against a_*).
* - en low: as reset, and the receivers see VDD on every wire: sel_p high, sel_n low, pd_en low, divout low; leakage
*   only.
*
* - Backstop: the window closes on fb's own rise (through ap), a fixed sel path after it; the injected edge comes
*   back round the ring to the mux's fb input about T/2 after the reference edge, so a ring that starts late by e
*   leaves T/2 - e for that close. At ss, 1.71 V, -40 C from the preset's worst start (e about 250 ps) fb's high pulse
*   lasted 310 ps, shorter than the sel path there (the receiver's high threshold on fb's slow rising edge, the sel_p
*   gate, the select driver): ap fell and rose again before sel_p had moved, the window stayed open on ref's high
*   level and the ring stopped until ref fell (docs/failures.md, the range at slow and cold). Lr falls a fixed delay
*   after refclk's rise (rd: two inverters at L = 0.3) and stays low until refclk falls 5 ns later, so the window
*   shuts even where ap opens it again, at most about 100 ps after the injected edge's return at ss, 1.71 V, -40 C
*   (the ring waits on ref's high level that long in the first cycles, and the loop acquires). At lock, and after
*   the loop bench's reference step, fb's own rise shuts the window first: at ff Lr falls 30 ps after sel_p has
*   fallen at lock, at slower corners later (design runs build/x/ff/lr2L, build/x/diag/lr2L of that work), so the
*   locked loop is timed as before. Before S2 (the start) Lr is not used (!S2 high), so the start is as before.
* Sizes: logic gates from the inverter delay table (build/tables/inv_delay_*.csv, benches/tables.py: FO4 67 ps at
* Wn = 0.84 tt, pfet twice the nfet); L = 0.15 um everywhere but the backstop's delay line (speed: counts /6 /7 /8
* at 2 GHz at ff). Series stacks
* are widened by their depth. Receiver sizes from interpolation runs on the real ring's mx and fb waveforms.
* Assumed loads (say so if yours differ): sel_p, sel_n the injmux select (W = 24 um gate, about 35 fF each),
* pd_en 5 fF, divout 10 fF.

* ---------------------------------------------------------------------------------------- leaf gates
.subckt selcnt_inv a y VDD VSS wn=0.42 wp=0.84
XMN y a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}          $ wn per instance (delay table: pfet 2x nfet)
XMP y a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}          $ wp = 2 wn for equal rise and fall
.ends selcnt_inv

* the backstop's delay line: an inverter at L = 0.3, twice the minimum, for delay at small area (not on any timed edge)
.subckt selcnt_invd a y VDD VSS wn=0.42 wp=0.84
XMN y a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.3 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}           $ wn per instance
XMP y a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.3 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}           $ wp = 2 wn
.ends selcnt_invd

.subckt selcnt_nand2 a b y VDD VSS wn=0.84 wp=0.84
XMNa y a s VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}           $ two in series: 2x the inverter nfet
XMNb s b VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}         $ same
XMPa y a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}         $ one pfet pulls up: as in the inverter
XMPb y b VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}         $ same
.ends selcnt_nand2

* window receiver: y = !(b.s + a.sb), a an mx wire, b the fb wire of the same sense, s = S2, sb = !S2. Once S2 is
* set (steady windows) y is an inverter on the fb wire: the window opens as fb_p falls (T/2 before the fb_p edge it
* surrounds) and closes as fb_p rises, so its edges come from the earliest phase of the ring and it is T/2 wide. The
* inverter's threshold is set high (a strong pfet, a weak nfet): the falling wire crosses it early (the window
* opens sooner) and the rising wire late (it stays open longer after fb), and the nfet, which the ring's low level
* (about 0.5 V) leaves half on, is too weak to hold y down against the pfet. The mx wire's sel path (this receiver,
* the sel_p gate and the select driver, about 270 ps at ss) is slower than the ring's T/4: timed from mx, with fb
* only leading it, sel opened about 103 ps before fb on the drawn ring at ss against the T/4 that the window rule
* asks (docs/failures.md, the select window opened too late for a slow start). Before S2 is set (the start: the ring
* a static delay line of ref, with fb and mx disagreeing) y is an inverter on the mx wire, as in the first cut.
.subckt selcnt_rxp a b s sb y VDD VSS
XMNb y b n1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ fb: weak (threshold high, and the ring's low level leaves it half on); closes the window as fb rises (0.6 closed it 220 ps after fb at ss)
XMNs n1 s VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ footer, on once S2 is set: over 3x its input nfet (small drop)
XMNa y a n2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ mx, the start only: the first cut's receiver nfet
XMNt n2 sb VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ footer, on until S2 is set: 2x its input nfet
XMPb y b p1 VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ fb: opens the window as fb falls; 4x the nfet (threshold high); 5.0 um of gate on fb
XMPs y s p1 VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ S2 low (the start): passes the mx branch
XMPa p1 a VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ mx, the start only: the first cut's receiver pfet (3.0 um of gate on mx, as before)
XMPt p1 sb VDD VDD sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58          $ on once S2 is set: 2x the fb pfet (small drop in series with it)
.ends selcnt_rxp


.subckt selcnt_nand3 a b c y VDD VSS
XMNa y a s1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1          $ three in series: 3x the 0.42 inverter nfet
XMNb s1 b s2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1         $ same
XMNc s2 c VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1        $ same
XMPa y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26         $ one pfet pulls up: as the 0.42 inverter
XMPb y b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26         $ same
XMPc y c VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26         $ same
.ends selcnt_nand3

.subckt selcnt_nor2 a b y VDD VSS wn=0.42 wp=1.68
XMPa s a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}         $ two pfets in series: 2x the inverter pfet
XMPb y b s VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}           $ same
XMNa y a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}         $ one nfet pulls down: as the inverter
XMNb y b VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}         $ same
.ends selcnt_nor2

* sel_p gate: y = !(a.(l + sb) + c), a = ap (high while mx_p is low: the window), l = Lr, sb = !S2, c = !start_q.
* The window edges come through a alone (stack of two with l or sb); drives the output inverter (about 4 fF).
.subckt selcnt_selp a l sb c y VDD VSS
XMNa y a n1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94          $ timed (window opens): stack of two at 2x the 0.84 inverter nfet
XMNl n1 l VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3          $ Li, static while the window is open: 2x XMNa, so the stack is quicker with the sel_n gate on this output (no load on ap)
XMNs n1 sb VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94       $ same
XMNc y c VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26         $ start hold: single nfet as the inverter
XMPc p1 c VDD VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66        $ start_q's, static after the start: 2x XMPa, so the window's close is quicker with the sel_n gate on this output (no load on ap)
XMPa y a p1 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62          $ same
XMPl p1 l p2 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62         $ untimed branch (l and sb change while the window is shut)
XMPs p2 sb y VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62         $ same
.ends selcnt_selp

* sel_n gate: y = !(s.pb + sb.a.c), s = S2, sb = !S2, pb = the sel_p gate's output (!sel_p), a = an (high while
* mx_n is low), c = start_q. Once S2 is set (steady windows) sel_n = !sel_p, one gate behind sel_p's own output
* inverter: the fb select switch turns off just after the ref switch turns on and back on just after it turns off, so
* the tail never sits on the 3 um fallback alone while a 24 um switch moves (docs/failures.md: sel_n fell 104 ps
* before sel_p rose at ff when an timed it). Before S2 (the start: the ring a static delay line of ref, then its
* first edge) sel_n = an.start_q as in the first cut: the fb pair takes the mux only when mx_n has crossed, which the
* free-running start at bands 0 and 1 needs (a handover timed by sel_p there left S2 unset, docs/failures.md). S2
* changes only while the window is shut (sel_p low, an high), where both terms give sel_n = 1: no glitch.
.subckt selcnt_seln pb s sb a c y VDD VSS
XMNp y pb n1 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62        $ timed in steady windows (sel_n rises as the window closes, right after sel_p falls): next to y, 3x the 0.84 nfet
XMNs n1 s VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3          $ S2, static in steady windows: next to VSS, so n1 sits at VSS when pb rises; wider than XMNp (no load on the timed input)
XMNsb y sb n2 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62        $ start term sb.a.c: stack of three at 3x the 0.84 nfet
XMNa n2 a n3 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1           $ timed in the start only: 3/4 of the first cut's 1.68, so an (the latch clock's source) carries less than the first cut's load (S2's capture at the top speed, selcnt_speed at ss)
XMNc n3 c VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62        $ as XMNsb
XMPsb p1 sb VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62      $ pull-up (!sb + !a + !c).(!s + !pb), stacks of two at 1.5x the 1.68 pfet; on once S2 is set, next to VDD (p1 high when pb falls)
XMPa p1 a VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94        $ timed in the start only: 2/3 of the first cut's 2.52 (an's load, as XMNa)
XMPc p1 c VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62        $ start hold (start_q low: sel_n low)
XMPp y pb p1 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62         $ timed in steady windows (sel_n falls as the window opens, after sel_p rises: both selects on, no gap)
XMPs y s p1 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62          $ off in steady windows
.ends selcnt_seln

* pd_en gate: y = !(s.(a.l + an.m + l.m)), s = S2, a = ap (high in the window), an (high from T/8 to 5T/8 after
* fb), l = L, m = M (L held from the window into the second half). Opens with the window through a, closes when an
* falls as the next window opens (5T/8 after fb plus the gate delay); the term l.m bridges the hand-over from a to
* an at T/8, where a falls and an rises on two different wires. Written as s.(l.(a + m) + an.m).
.subckt selcnt_pdg s a an l m y VDD VSS
XMNs y s n1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94          $ timed (pd_en opens here): stack of three at 2x the 0.84 nfet
XMNl n1 l n2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94         $ same
XMNa n2 a VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94        $ same
XMNm2 n2 m VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ bridge l.m: untimed, minimum x2
XMNan n1 an n3 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1       $ second half an.m: stack of three, 1.5x the 0.84 nfet
XMNm n3 m VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1        $ same
XMPs y s VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26         $ untimed (start): minimum x2
XMPan p1 an VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62      $ timed (pd_en closes through an): stack of three, 1.5x the 1.68 pfet
XMPm p1 m VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62        $ same
XMPl y l p1 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62          $ same
XMPa y a p2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ branch a.m (untimed): minimum x2, keeps ap's load small
XMPm3 p2 m p1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ same
.ends selcnt_pdg

* y = !(a1.a2 + b1.b2 + c): D0 of the counter (c = Q3, a = Q2 & m7, b = Q1 & m6); one gate before the flop keeps
* the loop Q -> D0 within 500 ps at 2 GHz
.subckt selcnt_aoi221 a1 a2 b1 b2 c y VDD VSS
XMNa1 y a1 sa VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ stacks of two: 2x the 0.42 inverter nfet
XMNa2 sa a2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26      $ same
XMNb1 y b1 sb VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ same
XMNb2 sb b2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26      $ same
XMNc y c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ single: as the inverter
XMPc p1 c VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62        $ stack of three pfets: 3x the 0.84 inverter pfet
XMPa1 p2 a1 p1 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62       $ same
XMPa2 p2 a2 p1 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62       $ same
XMPb1 y b1 p2 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62        $ same
XMPb2 y b2 p2 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62        $ same
.ends selcnt_aoi221

* static latch with reset, transparent while g is high (gb low): d -> transmission gate -> x -> qb (= !d) -> q (= d);
* a clocked inverter closes the loop while g is low (no fight when transparent). The reset device on the storage node
* x gives the latch one DC state while the block is in reset, whatever its clock does (LR-7: before, a latch held
* while opaque took either state at the operating point, by the solver's path). In reset its d already sits at the
* same value once the start flop and counter are in reset, so the pass gate agrees and only the minimum keeper, two
* devices in series, is overdriven until it flips; after the reset the device is off and adds one junction to x
* (0.3 fF for the nfet, 0.6 fF for the pfet, estimates). S2 is taken in a short window: at ss with fb at 1.5 GHz,
* above the ring's top, the latch clock is a runt (anl peaks at 1.36 V, about 150 ps) and x has little margin, so
* S2's and M's reset nfet is a minimum one; a 0.84 um one there took S2 eight windows late (docs/failures.md).
* selcnt_latr0: r high forces x low (q = 0, qb = 1)
.subckt selcnt_latr0 d g gb r q qb VDD VSS wi=0.84 wo=0.42
XMNt d g x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ pass gate: 2x minimum, x settles in one FO1 delay
XMPt d gb x VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ same, pfet half of the pass gate
XMNi qb x VSS VSS sky130_fd_pr__nfet_01v8 w={wi} l=0.15 ad={0.29*wi} as={0.29*wi} pd={2*(wi+0.29)} ps={2*(wi+0.29)}       $ wi per instance: FO2 on its load
XMPi qb x VDD VDD sky130_fd_pr__pfet_01v8 w={2*wi} l=0.15 ad={0.29*2*wi} as={0.29*2*wi} pd={2*(2*wi+0.29)} ps={2*(2*wi+0.29)}      $ pfet 2x nfet
XMNo q qb VSS VSS sky130_fd_pr__nfet_01v8 w={wo} l=0.15 ad={0.29*wo} as={0.29*wo} pd={2*(wo+0.29)} ps={2*(wo+0.29)}        $ wo per instance: FO2 on its load
XMPo q qb VDD VDD sky130_fd_pr__pfet_01v8 w={2*wo} l=0.15 ad={0.29*2*wo} as={0.29*2*wo} pd={2*(2*wo+0.29)} ps={2*(2*wo+0.29)}      $ pfet 2x nfet
XMPk1 k1 qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ keeper: minimum, only holds x while opaque
XMPk2 x g k1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ keeper on while g low
XMNk2 x gb k2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ keeper on while gb high
XMNk1 k2 qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ keeper: minimum
XMNr x r VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ reset: minimum nfet (least load on x: S2 is taken in a short window at the top speed) against the keeper's two minimum pfets in series (about 5x stronger)
.ends selcnt_latr0

* selcnt_latr1: the same latch, rb low forces x high (q = 1, qb = 0)
.subckt selcnt_latr1 d g gb rb q qb VDD VSS wi=0.84 wo=0.42
XMNt d g x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ as in selcnt_latr0
XMPt d gb x VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ as in selcnt_latr0
XMNi qb x VSS VSS sky130_fd_pr__nfet_01v8 w={wi} l=0.15 ad={0.29*wi} as={0.29*wi} pd={2*(wi+0.29)} ps={2*(wi+0.29)}       $ as in selcnt_latr0
XMPi qb x VDD VDD sky130_fd_pr__pfet_01v8 w={2*wi} l=0.15 ad={0.29*2*wi} as={0.29*2*wi} pd={2*(2*wi+0.29)} ps={2*(2*wi+0.29)}      $ as in selcnt_latr0
XMNo q qb VSS VSS sky130_fd_pr__nfet_01v8 w={wo} l=0.15 ad={0.29*wo} as={0.29*wo} pd={2*(wo+0.29)} ps={2*(wo+0.29)}        $ as in selcnt_latr0
XMPo q qb VDD VDD sky130_fd_pr__pfet_01v8 w={2*wo} l=0.15 ad={0.29*2*wo} as={0.29*2*wo} pd={2*(2*wo+0.29)} ps={2*(2*wo+0.29)}      $ as in selcnt_latr0
XMPk1 k1 qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ as in selcnt_latr0
XMPk2 x g k1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ as in selcnt_latr0
XMNk2 x gb k2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ as in selcnt_latr0
XMNk1 k2 qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ as in selcnt_latr0
XMPr x rb VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1          $ reset: 3x minimum pfet against the keeper's two minimum nfets in series (pfet about 2.5x weaker a um)
.ends selcnt_latr1

* TSPC positive-edge flop (Yuan-Svensson) with active-low reset rsb: q = 0 (qb = 1) while rsb is low, and x is
* forced high so that the flop keeps q = 0 when rsb rises while ck is high. qb is dynamic while ck is low.
.subckt selcnt_tspc d ck rsb q qb VDD VSS
* stage 1: x = !d while ck is low
XMP1 s1 d VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1        $ two pfets in series: 1.5x the 0.84 pfet (setup, not on the ck->q path)
XMP2 x ck s1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1         $ same
XMN1 x d s2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ two nfets in series: 2x the 0.42 inverter nfet
XMN1r s2 rsb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26     $ reset cuts the pull-down of x
XMP1r x rsb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ reset pulls x high (minimum: not timed)
* stage 2: y precharged high while ck is low, discharged at the ck rise if x is high (must beat stage 3: qb glitch)
XMP3 y ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ precharge in half a period: minimum pfet x2
XMN2 y x s3 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1          $ fast discharge: 1.5x the stage-3 stack width
XMN3 s3 ck VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1       $ same
* stage 3: qb = !y while ck is high, held while ck is low; reset pulls qb high and cuts its pull-down
XMP4 qb y VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1        $ drives the output inverter and the decode gates
XMN4 qb ck s4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ three nfets in series: 2x the 0.42 nfet (weaker than stage 2: small qb glitch)
XMN5 s4 y s5 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26         $ same
XMN6 s5 rsb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26      $ same (reset)
XMP5 qb rsb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ reset pulls qb high (minimum: not timed)
* output
XMNq q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ drives next flop, decode and D0 gate (about 6 fF): FO3
XMPq q qb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94        $ pfet 2x nfet
.ends selcnt_tspc

* ---------------------------------------------------------------------------------------- the block
.subckt selcnt ck_p ck_n ph_p ph_n ref n1 n0 en inj_en start_n sel_p sel_n pd_en divout VDD VSS
* receivers (ph = the ring's mx); an and ap see equal loads (about 6.3 um of gate each) so that they keep step
Xrxb ph_p ck_p s2r s2c ap VDD VSS selcnt_rxp             $ ap high in the window (fb_p low; mx_p low until S2 is set); times sel_p, pd_en
Xian ap an VDD VSS selcnt_inv wn=0.84 wp=1.68            $ an = !ap (low in the window): the latch clocks, the counter clock, pd_en's close and the start's sel_n; ~9 fF: FO3
Xrxd ph_n ck_n s2r s2c apd VDD VSS selcnt_rxp            $ dummy on mx_n and fb_n: the same gate as on mx_p and fb_p, so each ring pair carries one load
Capd apd VSS 8f                                          $ the dummy's output load: ap's gate load (sel_p and pd gates, Xian; about 9 um of gate), estimate
Xirl an rl VDD VSS selcnt_inv wn=0.42 wp=0.84             $ latch clocks (S2, Li, L, M: ~5 fF), off the edge path: minimum
Xial rl anl VDD VSS selcnt_inv wn=0.84 wp=1.68            $ complement of rl: the latches and the clock inverter (~12 fF): 2x minimum
Xick anl ckc VDD VSS selcnt_inv wn=1.68 wp=3.36           $ counter clock, rises as the window opens (after the latches shut): 4 flops x 4 clock gates (~15 fF), FO3
* start: TSPC flop on ref, reset by start_n low or en low; start_q goes straight to the sel gates, whose window
* input (high: mux on ref until mx shuts the window) then times the release; S2 = start_q latched while the
* window is shut keeps sel released, releases the counter and enables pd_en
Xnst start_n en rstb VDD VSS selcnt_nand2 wn=0.84 wp=0.84 $ not timed: minimum stack x2
Xist rstb rst_s VDD VSS selcnt_inv                        $ not timed: minimum
Xfst VDD ref rst_s stq stqx VDD VSS selcnt_tspc           $ D = 1: q rises at the first ref rising edge after reset ends
Xistq stq stqb VDD VSS selcnt_inv                         $ !start_q for the sel_p gate (static; the flop's qb is dynamic)
XlS2 stq anl rl rstb s2 s2b VDD VSS selcnt_latr0          $ S2 = start_q, taken while the window is shut; 0 in reset. Its clock anl comes from an = !ap, a full-swing inverter of the window wire: with an from a receiver of its own, at ff band 6 code 8 an was a runt in the start and S2 came 5 windows late or never (ring bench probes build/run/R/diag/s2t_*; docs/failures.md, loop range on the drawn ring at ff and ss)
Xis2c s2 s2c VDD VSS selcnt_inv                           $ !S2 to the reset buffer: minimum
Xis2r s2c s2r VDD VSS selcnt_inv wn=1.26 wp=2.52          $ counter reset, active low: 4 flops x 2.5 um of gate (~9 fF): FO2
* counter: mode taps m7 = !n1.n0 (/7 taps Q2), m6 = !n1.!n0 (/6 taps Q1); 11 acts as /8
Xin0 n0 n0b VDD VSS selcnt_inv                            $ static mode input: minimum
Xm6 n1 n0 m6 VDD VSS selcnt_nor2                          $ static: minimum
Xm7 n1 n0b m7 VDD VSS selcnt_nor2                         $ static: minimum
Xd0 q2 m7 q1 m6 q3 d0 VDD VSS selcnt_aoi221               $ D0 = NOR(Q3, m7.Q2, m6.Q1)
Xf0 d0 ckc s2r q0 q0b VDD VSS selcnt_tspc
Xf1 q0 ckc s2r q1 q1b VDD VSS selcnt_tspc
Xf2 q1 ckc s2r q2 q2b VDD VSS selcnt_tspc
Xf3 q2 ckc s2r q3 q3b VDD VSS selcnt_tspc
* decode: state after the (N-1)-th edge = Q3.!Q2 in every mode
Xdsel q3 q2b inj_en decsb VDD VSS selcnt_nand3            $ for sel: decode and inj_en
Xdpd q3 q2b VDD decpb VDD VSS selcnt_nand3                $ for pd_en: decode alone (third input tied high: same gate, same delay)
XlLi decsb anl rl rst_s lib li VDD VSS selcnt_latr1         $ Li: transparent while the window is shut, held while open; li = 0 in reset
XlL decpb anl rl rst_s lb l VDD VSS selcnt_latr1            $ L: same, for pd_en; l = 0 in reset
XlM l rl anl rstb m mb VDD VSS selcnt_latr0                  $ M: transparent while the window is open, holds L until the next one; 0 in reset
* sel_p = ap.(Lr + !S2) + !start_q, two gates after the ring wire; sel_n = S2.!sel_p + !S2.an.start_q
* Lr = Li.!rd = NOR(!Li, rd): the backstop (header); rd = refclk through two inverters at L = 0.3
Xrd1 ref rd1 VDD VSS selcnt_invd wn=0.42 wp=0.84           $ minimum at L = 0.3 on refclk (one more small load beside the logic's 35 fF)
Xrd2 rd1 rd VDD VSS selcnt_invd wn=0.84 wp=1.68            $ drives the NOR's rd nfet and pfet (about 4 um of gate): 2x minimum
Xlr lib rd lr VDD VSS selcnt_nor2 wn=0.84 wp=3.36          $ into the sel_p gate's l input (XMNl 3.36, XMPl 2.52: about 6 um): 2x the minimum NOR
Xgsp ap lr s2b stqb selpb VDD VSS selcnt_selp
Xgsn selpb s2 s2c an stq selnb VDD VSS selcnt_seln                $ sb from !S2 (s2c), not the S2 latch's own qb: no load on its keeper loop (S2's capture at the top speed, docs/failures.md)
Xosp selpb sel_p VDD VSS selcnt_inv wn=3.36 wp=6.72       $ the drawn injmux's select: 38.8 um of gate and 16 fF of wire (about 60 fF; sel_n about 28): 2x sel_n's driver
Xosn selnb sel_n VDD VSS selcnt_inv wn=1.68 wp=3.36       $ same
* pd_en = S2.(ap.L + an.M + L.M)
Xgpd s2 ap an l m pdb VDD VSS selcnt_pdg
Xopd pdb pd_en VDD VSS selcnt_inv wn=0.84 wp=1.68         $ 5 fF load: FO2-3 at 0.84
* divout = Q3, buffered
Xdv1 q3 dvb VDD VSS selcnt_inv                            $ minimum on Q3 (keeps the flop's load small)
Xdv2 dvb divout VDD VSS selcnt_inv wn=0.84 wp=1.68        $ 10 fF load: FO4 from the minimum stage
.ends selcnt
