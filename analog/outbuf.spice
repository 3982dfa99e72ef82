* outbuf: output buffer, ring-level fb_p/fb_n to a CMOS clock into the forwarding driver sky130_fd_sc_hd__inv_16
* (+ 20 fF) with duty 50 +-2 %; budget 0.6 mA (architecture: block table; rows duty and duty_mismatch).
* Ports: in_p in_n en out VDD VSS. out is in phase with in_p. en low: out held low (the NANDs of stage 3 force
* x3 high) and every cross-coupled pair is cut off (tri-state), so that the like levels that a stopped ring leaves
* (both inputs high) and the forced NANDs draw no current through a fighting pair: leakage only.
* Topology: two identical inverter paths, one per input pin, tied at every stage by cross-coupled inverters.
* A lone inverter on a ring-level input switches at its own threshold (~0.85 V), not at the differential crossing
* (0.9-1.2 V), and so bends the duty with the input's levels and edge rate; the cross-coupled pairs pull each
* path's rising edge onto the other path's falling edge, so each node switches at the average of the two, which is
* the crossing. A self-biased differential amplifier (Bazes) was tried first: 49.9 % at tt, but 48.7 to 52.1 %
* as the input's low level (0.2-0.6 V), high level and edge (80-200 ps) moved; this topology stays within 50.13 to
* 50.26 % over the same inputs (docs/failures.md), and gives 50.18 % at tt with the ring's first-cut edges
* (rise 509 ps, fall 371 ps, 0.48-1.78 V: /tmp/work/ring/READY, as ideal ramps).
* The last inverter is sized, not symmetric, to pre-compensate the kit inv_16 (hvt pfet: its rising output is the
* slower one, about -1 % of duty at tt): duty at the inv_16 output 50.19 % (tt), 50.52 % (ss), 49.84 % (ff);
* 49.01 to 51.61 % over 20 mismatch seeds at tt (sigma 0.74 %); 0.27 mA at tt; input load 3.3 fF a pin (limit
* 5 fF); out 0.6 mV with en low, 0.04 uA standby at tt (benches/outbuf_duty.sp).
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

.subckt outbuf in_p in_n en out VDD VSS
XEN en enb VDD VSS outbuf_inv wn=0.42 wp=0.84     $ minimum: drives the six keeper pfets' enables
* stage 1: one inverter per input pin (the only load on the ring: 3.3 fF a pin at tt)
XP1 in_p pa VDD VSS outbuf_inv wn=0.84 wp=1.68    $ 2x unit (FO4 67 ps, table inv Wn=0.84): 3.3 fF of the 5 fF a pin allowed
XN1 in_n na VDD VSS outbuf_inv wn=0.84 wp=1.68    $ same as XP1: the two paths must match
XK1a pa na en enb VDD VSS outbuf_tinv wn=1.68 wp=3.36   $ cross-coupled stack, about as strong as XP1: pa/na are the slowest nodes (ring-level edges in), so the strongest pull to the crossing
XK1b na pa en enb VDD VSS outbuf_tinv wn=1.68 wp=3.36   $ as XK1a
* stage 2
XP2 pa pb VDD VSS outbuf_inv wn=1 wp=2            $ taper x1.2 toward stage 3 (2 um NAND inputs)
XN2 na nb VDD VSS outbuf_inv wn=1 wp=2            $ same as XP2
XK2a pb nb en enb VDD VSS outbuf_tinv wn=0.84 wp=1.68   $ stack about half of XP2: edges here are CMOS already (minimum stacks: 49.5 % at tt, sweep)
XK2b nb pb en enb VDD VSS outbuf_tinv wn=0.84 wp=1.68   $ as XK2a
* stage 3: the enable; both paths gated so that they stay alike
XP3 pb en x3 VDD VSS outbuf_nand wn=2 wp=2        $ series nfets 2x: x3 falls about as fast as it rises into XPO; 3 um moved duty by -1 to -2 % (sweep)
XN3 nb en x3n VDD VSS outbuf_nand wn=2 wp=2       $ same as XP3
XK3a x3 x3n en enb VDD VSS outbuf_tinv wn=0.84 wp=1.68  $ as XK2a
XK3b x3n x3 en enb VDD VSS outbuf_tinv wn=0.84 wp=1.68  $ as XK2a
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
.ends outbuf
