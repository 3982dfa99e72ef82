* outbuf: output buffer, ring-level fb_p/fb_n to a CMOS clock into the forwarding driver sky130_fd_sc_hd__inv_16
* (+ 20 fF) with duty 50 +-2 %; budget 0.6 mA (architecture: block table; rows duty and duty_mismatch).
* Ports: in_p in_n en oe out VDD VSS. out is in phase with in_p. en low: out held low (the NANDs of stage 3 force
* x3 high) and every cross-coupled pair is cut off (tri-state), so that the like levels that a stopped ring leaves
* (both inputs high) and the forced NANDs draw no current through a fighting pair: leakage only.
* oe (clock enable, from the logic's lock; mdll_core's clk_oe): a glitch-free gate. A flip-flop clocked by stage 2's
* pb / nb samples oe on pb's falling edge (out's falling edge) into q, and stage 3's NANDs take q in place of en:
* q changes only just after out has fallen, so out's first pulse after oe rises and its last before oe falls are
* whole, and out is low while q is low. A slow clear, asserted only after oe has been low for 11 ns (ff) to 23 ns (ss)
* (long after the flop has sampled the low, at most a period and a half: a weak long pfet charging a gate capacitor),
* clears master and slave, so that with oe low the flop has one operating point (q low) whether the clock runs or
* stands; it releases 0.16 (ff) to 0.29 ns (ss) after oe rises (design runs build/work/clr_ff, clr_ss: fb static).
* en low clears the slave too (standby: q low, out low).
* Topology: two identical inverter paths, one per input pin, tied at every stage by cross-coupled inverters.
* A lone inverter on a ring-level input switches at its own threshold (~0.85 V), not at the differential crossing
* (0.9-1.2 V), and so bends the duty with the input's levels and edge rate; the cross-coupled pairs pull each
* path's rising edge onto the other path's falling edge, so each node switches at the average of the two, which is
* the crossing. A self-biased differential amplifier (Bazes) was tried first: 49.9 % at tt, but 48.7 to 52.1 %
* as the input's low level (0.2-0.6 V), high level and edge (80-200 ps) moved; this topology stays within 50.13 to
* 50.26 % over the same inputs (docs/failures.md), and gives 50.18 % at tt with the ring's first-cut edges
* (rise 509 ps, fall 371 ps, 0.48-1.78 V: /tmp/work/ring/READY, as ideal ramps); those figures are of the first
* stage's pair at 1.68 / 3.36 um.
* Stage 1's pair is the weakest (design review of the drawn ring, RR-4): as strong as the input inverters it was a
* ratioed latch that took 330 to 420 ps to flip at ss and lost a whole clkout pulse when the start's injection cut a
* fb phase under about 450 ps (docs/failures.md); at the minimum it lets pa / na follow fb, and stages 2 and 3 pull
* the edges to the crossing: every fb phase cut to T/4 or 0.4 T gives its clkout phase, no pulse lost, at tt, ss and
* ff (benches/outbuf_phase.py on the ring's own edges at each corner). Duty on ideal ramps 49.85 to 50.27 % over the
* input cases above at tt (low 0.2 / 0.6 V, high 1.4 V, ramps 100 / 250 ps; design runs build/work/dv).
* The last inverter is sized, not symmetric, to pre-compensate the kit inv_16 (hvt pfet: its rising output is the
* slower one, about -1 % of duty at tt): duty at the inv_16 output 50.10 % (tt), 50.36 % (ss), 49.87 % (ff) on ideal
* ramps (benches/outbuf_duty.sp, build/work/duty2_*); 0.25 mA at tt; input load 3.3 fF a pin (limit 5 fF); out
* 0.4 mV with en low, 0.07 uA standby at tt (same runs). On the ring (the outbuf bench, signoff sim):
* 50.07 / 50.49 / 49.70 % at tt / ss / ff, 49.12 to 52.10 % over its 20 mismatch samples at tt (sigma 0.71 %;
* build/work/so_tt, so_ss, so_ff, so_tt_mm). The phase bench's figures: docs/failures.md, the clean forwarded clock.
* Sizes from the inverter delay table (build/tables/inv_delay_*.csv) and the duty sweeps of benches/outbuf_duty.sp.

* Tri-state inverter for the cross-coupled pairs: on while en is high. Enable devices at the rails, as wide as the
* data devices (the stack halves the pull; the sizes below are of the stack).
.subckt outbuf_tinv a y en enb VDD VSS wn=0.42 wp=0.84
XMN y a xn VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}      $ width from the instance
XMNE xn en VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  $ as XMN
XMP y a xp VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}      $ width from the instance
XMPE xp enb VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ as XMP
.ends outbuf_tinv

* CMOS inverter, L = 0.15 um.
.subckt outbuf_inv a y VDD VSS wn=0.42 wp=0.84
XMN y a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}   $ width from the instance
XMP y a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}   $ width from the instance
.ends outbuf_inv

* NAND2, signal a on top of the stack, enable b at the bottom.
.subckt outbuf_nand a b y VDD VSS wn=0.84 wp=0.84
XMN1 y a x VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}     $ width from the instance
XMN2 x b VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}   $ width from the instance
XMPA y a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}   $ width from the instance
XMPB y b VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}   $ width from the instance
.ends outbuf_nand

* Clocked inverter with a clear: as outbuf_tinv (clocked by ck / ckb), with a series nfet gated by hold in the pull-down
* and a pull-up gated by hold: y is driven high, whatever a and ck, while hold is low (the flop's master, hold = clrn).
.subckt outbuf_cinvh a y ck ckb hold VDD VSS wn=0.42 wp=0.84
XMN y a xn VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}       $ width from the instance
XMNH xn hold xh VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}   $ as XMN: no pull-down while hold is low
XMNE xh ck VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}    $ as XMN
XMP y a xp VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}       $ width from the instance
XMPE xp ckb VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  $ as XMP
XMPH y hold VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  $ the clear: y high while hold is low (nothing pulls down then)
.ends outbuf_cinvh

* Clocked inverter with a clear to low: as outbuf_tinv, with a series pfet gated by clrb in the pull-up and a
* pull-down gated by clrb: y is driven low, whatever a and ck, while clrb is high (the flop's slave, clrb = cl).
.subckt outbuf_cinvl a y ck ckb clrb VDD VSS wn=0.42 wp=0.84
XMN y a xn VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}       $ width from the instance
XMNE xn ck VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}    $ as XMN
XMNC y clrb VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}   $ the clear: y low while clrb is high (nothing pulls up then)
XMP y a xp VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}       $ width from the instance
XMPC xp clrb xc VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  $ as XMP: no pull-up while clrb is high
XMPE xc ckb VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  $ as XMP
.ends outbuf_cinvl

.subckt outbuf in_p in_n en oe out VDD VSS
XEN en enb VDD VSS outbuf_inv wn=0.42 wp=0.84     $ minimum: drives the four stage-1/2 keeper pfets' enables
* stage 1: one inverter per input pin (the only load on the ring: 3.3 fF a pin at tt)
XP1 in_p pa VDD VSS outbuf_inv wn=0.84 wp=1.68    $ 2x unit (FO4 67 ps, table inv Wn=0.84): 3.3 fF of the 5 fF a pin allowed
XN1 in_n na VDD VSS outbuf_inv wn=0.84 wp=1.68    $ same as XP1: the two paths must match
XK1a pa na en enb VDD VSS outbuf_tinv wn=0.42 wp=0.84   $ cross-coupled stack, weaker than XP1 so that pa / na follow a short fb phase (RR-4)
XK1b na pa en enb VDD VSS outbuf_tinv wn=0.42 wp=0.84   $ as XK1a
* stage 2
XP2 pa pb VDD VSS outbuf_inv wn=1 wp=2            $ taper x1.2 toward stage 3 (2 um NAND inputs)
XN2 na nb VDD VSS outbuf_inv wn=1 wp=2            $ same as XP2
XK2a pb nb en enb VDD VSS outbuf_tinv wn=0.84 wp=1.68   $ stack about half of XP2: edges here are CMOS already (minimum stacks: 49.5 % at tt, sweep)
XK2b nb pb en enb VDD VSS outbuf_tinv wn=0.84 wp=1.68   $ as XK2a
* the clock enable: a flip-flop on pb's falling edge (master open while pb is high, slave while pb is low), every
* clock gate on pb matched by one on nb so that the two paths keep like loads (duty); a static latch pair of
* clocked inverters, not ratioed
* the slow clear: od rises slowly after oe falls (weak pfet into the gate capacitor), falls at once when oe rises
XODN od oe VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ fast release: pulls od down at once when oe rises (0.16-0.29 ns to clrn, with XCLN)
XODP od oe VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ weak and long: od reaches mid-rail 11 ns (ff) to 23 ns (ss) after oe falls, long past the flop's own sample of the low (at most a period and a half)
XODC VSS od VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ gate capacitor on od, about 70 fF (8 um2 of gate): sets the clear's delay with XODP
XCLN od clrn VDD VSS outbuf_inv wn=0.42 wp=0.84               $ minimum: clrn low = clear the master
XCL clrn en cl VDD VSS outbuf_nand wn=0.42 wp=0.42            $ minimum: cl high = clear the slave (the slow clear, or en low)
XM1 oe mb pb nb clrn VDD VSS outbuf_cinvh wn=0.42 wp=0.84     $ master input: mb = not oe while pb is high; clear: mb high
XM2 mb m VDD VSS outbuf_inv wn=0.42 wp=0.84                   $ minimum
XM3 m mb nb pb clrn VDD VSS outbuf_cinvh wn=0.42 wp=0.84      $ master keeper while pb is low; clear: mb high
XS1 mb s nb pb cl VDD VSS outbuf_cinvl wn=0.84 wp=1.68        $ slave input: s = not mb while pb is low; clear: s low; 2x minimum (minimum: s fell 185 ps after mb at ss, design run build/work/dbg)
XS2 s sb VDD VSS outbuf_inv wn=0.42 wp=0.84                   $ minimum: the slave's keeper input
XS3 sb s pb nb cl VDD VSS outbuf_cinvl wn=0.84 wp=1.68        $ slave keeper while pb is high; clear: s low; as XS1, so that pb and nb carry like clock gates (3.8 um each)
XQB s qb VDD VSS outbuf_inv wn=1 wp=2                         $ drives XK3's pfet enables (3.4 um) and XQ (6 um): FO ~3
XQ qb q VDD VSS outbuf_inv wn=2 wp=4                          $ drives the NANDs' q inputs (8 um) and XK3's nfet enables (1.7 um): FO ~1.6, so that q settles early in out's low phase (pb to q 390 ps at ss with 1 / 2 um here and minimum XS1, build/work/dbg)
* stage 3: the gate; both paths gated by q so that they stay alike
XP3 pb q x3 VDD VSS outbuf_nand wn=2 wp=2         $ series nfets 2x: x3 falls about as fast as it rises into XPO; 3 um moved duty by -1 to -2 % (sweep)
XN3 nb q x3n VDD VSS outbuf_nand wn=2 wp=2        $ same as XP3
XK3a x3 x3n q qb VDD VSS outbuf_tinv wn=0.84 wp=1.68  $ as XK2a; cut off while q is low (both NANDs then force their outputs high)
XK3b x3n x3 q qb VDD VSS outbuf_tinv wn=0.84 wp=1.68  $ as XK3a
* stage 4: driver of the inv_16 (about 40 fF of gate)
XPO x3 out VDD VSS outbuf_inv wn=4 wp=5           $ FO ~4 into inv_16; pfet 5 um, not 8: pre-skews by +1 % for the inv_16's slow rise (sweep before the keepers were tri-state: wp 6 gave 49.4 %, 8 gave 48.2 % at tt)
XNO x3n outd VDD VSS outbuf_inv wn=0.42 wp=0.84   $ minimum dummy: gives x3n a gate load; outd is left open
* first-cut wire loads
Cw1 pa VSS 2f
Cw2 na VSS 2f
Cw3 pb VSS 2f
Cw4 nb VSS 2f
Cw5 x3 VSS 2f
Cw6 x3n VSS 2f
Cw7 out VSS 5f
Cw8 outd VSS 5f
Cw9 q VSS 2f
Cw10 qb VSS 1f
.ends outbuf
