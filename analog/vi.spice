* vi: V-to-I of the tuning chain, multiplicative (LR-2): it makes the DAC's reference current
* I_x = I_0 (1 + a (vctrl - vmid)), and the DAC's output, I_dac = I_x (code + K0) / m(Mref), goes straight into the
* tail-unit diode at iin, whose gate voltage reaches the ring's tails at vc. So I_vc = I_dac(code) x (1 + a (vctrl - vmid)) at every band and code: the loop's relative
* reach and the loop gain (|K_T|/T = a x d ln f / d ln I_vc) no longer depend on the code or the band.
* a = G / I_0 = 0.60 / 0.63 / 0.58 /V at tt / ss / ff at code 64 (tuning chain DC, bias's I_t = Vgs / Rc as ibias;
* design runs build/x of the range work); I_vc moves about -25 / +25 % between vmid and the pump's compliance ends
* (0.5 and 1.3 V) at tt. With the ring's
* secant gain (ring bench, tt) this is |K_T|/T of about 0.35 to 0.5 /V where calibration puts 600 to 800 MHz, g about
* 0.3 to 0.4 (estimate; architecture: loop equations, 0.12 to 0.47 allowed; the model bench measures it). a =
* (Rc / Rdeg) / Vgs(bias's Mc1) with bias's I_t = Vgs / Rc: the poly corner cancels, and a rises as that Vgs falls
* with temperature: the spread is what the loop_range row and g bound.
* Floor and ceiling: I_x stays between I_F - 2 I_t = 0.2 I_0 and I_F = 1.8 I_0 whatever vctrl does (the pair can
* only steer its two tails), and inside 0.5..1.3 V it stays above 0.69 I_0 (ff), where the ring still runs (ring
* bench: codes 8 and 119 of every band at 0.5 and 1.3 V, tt, ss, ff).
* Ports: vctrl (loop-capacitor node: gate input, no DC current), vmid (mid-supply reference from bias: gate input),
* ibias (a pfet diode here; bias SINKS 4 I_t, 80 uA at tt, from it), iref (SINKS I_x = 160 uA at vctrl = vmid from the DAC's ibias
* pin, a pfet diode; keep it above about 0.4 V), en (low = standby: every branch off, vc pulled to VSS; leakage only),
* iin (the tail-unit diode, nfet_01v8 W=1 L=0.5, m = 16 copies: the DAC's iout SOURCES I_dac into it), vc (the
* diode's gate voltage behind Mrvc: the gate of every ring tail leg, each leg m copies of the unit, no DC current).
* How: the native pair Mna/Mnb, each with its own tail (I_t) and Rdeg between their sources, turns
* (vctrl - vmid) into i2 = I_t - G (vctrl - vmid) in the vmid-side drain; that drain is folded at node f, where Mpf
* supplies I_F, so Mpc passes I_F - i2 = (I_F - I_t) + G (vctrl - vmid) = I_0 (1 + a dv) into the diode Mnx, which
* Mxo mirrors (5:4) out of iref. I_F = 72 and I_t = 32 units of 5 uA from bias's current: I_0 = 200 uA, I_x = 160 uA.
* a = G / I_0 with G = 1 / (Rdeg + 2/gm), I_0 from bias's I_t = Vgs / Rc (Rdeg and Rc both res_high_po, RR-1). With
* the DAC's span at 1.80 and this diode at 16 units: I_vc 9.83 / 8.01 / 12.16 uA at code 8 and 17.56 / 14.29 / 21.75
* at code 119 at tt / ss / ff, vctrl at vmid (tuning chain DC, design runs build/x of the range work; the first cut's
* law, 32 units and 1.60 gave 5.92 / 6.05 / 5.71 and 9.43 / 9.58 / 9.13 uA, build/run/rr1/blk2/vi_gain_*).
* Noise (LR-4). The chain's noise at vc referred to vctrl (bias + dac + vi as mdll_core wires them, vc loaded by
* band 4's 144 tail units, code 50, tt: the model bench's chain deck with ngspice's noise by device, design runs
* build/run/hC/base_tt (the circuit before this change) and fin_tt (this one)): 1357 -> 281 nV/rtHz at 1 MHz,
* 3.59 -> 1.15 mV rms over 1-50 MHz and 4.12 -> 1.22 mV over 0.1-50 MHz; vi_noise (tail current, code 64, 216
* units, build/run/hC/old and fin): 0.83 -> 0.18 ppm/rtHz at 1 MHz, 1890 -> 665 ppm rms over 4-50 MHz. Two
* steps: (1) every current of the chain is 8 times the first cut's at the same device sizes and current densities
* (each mirror, the pair and Rdeg 8 copies; the DAC 8 units a LSB; the vc diode 32 tail units): relative thermal and
* flicker noise fall as 1 / (copies), the poles stay where they were (gm and C grow alike) but vc's, whose load is
* the ring's fixed tails, rises: the chain's -3 dB point from vctrl to vc is 52 MHz (was 40, same run). Cost: the
* chain draws 1.36 mA (was 0.19), about 2.1 mW more. (2) the pfet line behind a low-pass (below). What is left is
* the signal path's own noise: the vc diode 26 %, Mnd 13 %, Mtb 13 %, Mxo 12 %, Mref 10 %, Mnx 9 %, Mpf 7 % (1-50 MHz,
* fin_tt); a filter at vc lagged the loop (12 kOhm at Mrvc: a 3 to 9 MHz pole, the loop rang), so none is there.
* Those runs had the vc diode at 32 tail units; at 16 its own share doubles in power (the diode's 26 % becomes about
* 41 % of a chain's noise 1.26 times larger in power: an estimate; the model bench measures the chain's noise).
* Mirror devices are 8 um2 units (W=4 L=2, or W=2 L=4 in the I_x mirror).
* The input pair is sky130_fd_pr__nfet_03v3_nvt (native, L 0.5 to 0.9 um only): with vmid = 0.9 V the pair must
* work for vctrl 0.5 to 1.3 V; an nfet_01v8 source follows 0.44 to 0.59 V below its gate, which leaves no headroom for
* a tail at vctrl = 0.5 V, and a pfet pair needs its source 0.9 V above vctrl = 1.3 V, over VDD. The native device
* at 1 uA/um, L = 0.8 sits at Vgs of about 0.13 V (operating point, tt), so its source follows vctrl and the tails
* keep 0.35 V or more. Its gate oxide is the 3.3 V one: 1.89 V on it is safe.
.subckt vi vctrl vmid ibias iref iin en vc VDD VSS
* --- enable: enb high in standby
XMie  enb en VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94          $ enable inverter, 4x minimum: its load is Mpc's gate (64 um2, about 0.6 pF), switched in about 2 ns on wake
XMiep enb en VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3           $ 2x nfet width for a balanced inverter
* --- input: pfet diode of the pfet unit family (W=4 L=2 at 1.25 uA/um: gm/ID = 8, table pfet L=2; area for flicker)
XMpb  ibias ibias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ 16 units take bias's 80 uA: 5 uA a unit
XMspb ibias en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ standby: pfet gates to VDD
* --- tails: pfet copy into the nfet diode of the tail mirror
XMpt  nd pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=32 mult=32 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 32 units = 160 uA into Mnd
XMnd  nd nd VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=32 mult=32 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ nfet unit W=4 L=2 at 1.25 uA/um: gm/ID = 12 (table nfet L=2)
XMsnd nd enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ standby: tail gates to VSS
XMta  sa nd VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=32 mult=32 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ I_t = 160 uA; Vds >= 0.4 V at vctrl = 0.5 V
XMtb  sb nd VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=32 mult=32 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ matched to Mta; its noise goes straight to I_x
* --- the pfet line behind a low-pass (LR-4): Mpt and Mpf take their gate from pg, Mpb's diode node through XRp1-2.
* The line carries only bias current, so bias's output, its core and Mpb (together 21 % of the chain's noise over
* 1-50 MHz referred to vctrl at tt, band 4 code 50: chain .noise run build/run/hC/new2_tt) are cut above the pole;
* the signal path (pair, fold, Mnx/Mxo, the DAC, the vc diode) has no filter in it, and its -3 dB point stays at
* 52 MHz (gain 1.2 % lower from 100 kHz up than at DC: the floating gate line takes a little of f's swing through
* Mpf's Cgd; build/run/hC/f1p_tt). The R is a long nfet in triode that carries no DC current (no flicker noise, no
* false operating point: LR-7); the gates it drives (104 pfet units, about 5 pF) are the C. The same filter on the
* tail line (Mnd -> Mtb) added more noise than it removed: its R's thermal noise reaches I_x through gm of Mtb, 16
* times G (design run build/run/hC/f1n_tt), and on Mta it let vctrl's swing at sa through Mta's Cgs into both
* tails (gain 17 % lower above 100 kHz: a first design run, tt, whose folder was reused): the tail line stays unfiltered.
* Wake: the bypass Mbp shorts the R from standby until the wake timer below ends (about 180 ns after en at tt,
* after bias's own outputs have settled: bias_start ivc_settle_ns 129 with the filter and without it), so the line
* follows the diode at its own speed on wake and the filter costs no wake time; Mdp (half of Mbp, gate bypb,
* source and drain on pg) takes back Mbp's release charge. In standby the bypass is on and Mspb pulls both ends to
* VDD: the filter's charge is not kept, and needs not be (the line comes up with the diode).
XRp1  ibias VDD pgm VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58            $ R, first half: an nfet, gate at VDD, in triode at Vgs about 1.3 V (the line sits near 0.52 V, where a pfet would be off); L = 20 is the kit's longest bin; W = 0.42 gave a singular matrix at its internal source node at ss (vi_gain, build/run/hC/fin_ss)
XRp2  pgm VDD pg VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58              $ R, second half: about 0.35 MOhm in all (estimate), with pg's 5 pF a pole near 100 kHz (estimate)
XMbp  ibias byp pg VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                $ wake bypass, about 200 Ohm: pg within 0.05 mV of the diode at release (W = 1 left 3.5 mV, 1.5 % of current, decaying over microseconds: bias_start design run, tt)
XMdp  pg bypb pg VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                  $ half of Mbp, source and drain on pg: cancels its release charge
* --- wake timer: Mwt (a small copy of the pfet line) charges Cw from 0 once bias's current flows; byp stays high
* from standby until Cw reaches the first inverter's threshold
XMwt  w ibias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ about 0.1 of a pfet unit: about 1 uA while bias runs (estimate)
XCw   w VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8                                                          $ about 130 fF: byp falls about 180 ns after en (bias_start design run, tt)
XMwr  w enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ standby: Cw discharged, byp high
XMw1n wb w VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ first inverter long: little crowbar current on the slow ramp
XMw1p wb w VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                $ twice the nfet: threshold near VDD/2
XMw2n bypb wb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ bypb: low while bypassing; drives the dummy
XMw2p bypb wb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ 2x nfet width
XMw3n byp bypb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ byp: high while bypassing; drives the bypass gate
XMw3p byp bypb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26         $ 2x nfet width
* --- degenerated native pair: vctrl side dumps into VDD, vmid side is folded into f
XMna  VDD vctrl sa VSS sky130_fd_pr__nfet_03v3_nvt w=20 l=0.8 m=8 mult=8 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 8 x 20 um, 1 uA/um at I_t: Vgs about 0.13 V (operating point, tt), gm/ID about 17 -> 2/gm = 6 kOhm a copy (0.75 kOhm for the 8), small against Rdeg (linearity)
XMnb  f vmid sb VSS sky130_fd_pr__nfet_03v3_nvt w=20 l=0.8 m=8 mult=8 ad=5.8 as=5.8 pd=40.58 ps=40.58      $ matched to Mna; its drain current i2 = I_t - G (vctrl - vmid) is the output
XRdeg1 sa sb VSS sky130_fd_pr__res_high_po_0p35 l=29                  $ Rdeg is 8 matched strips in parallel (R/8 for 8 times I_t): G = 1/(Rdeg + 2/gm) = a I_0 = 124 uA/V at tt (length set by the ring bench: loop_range at ss against g at ff). res_high_po (linear model), as bias's Rs (a follows Rs/Rdeg); was xhigh_po l = 6.5, the same 47.7 kOhm at tt, whose false root put sb at 93.9 V (RR-1)
XRdeg2 sa sb VSS sky130_fd_pr__res_high_po_0p35 l=29                  $ strip 2 of 8, as XRdeg1
XRdeg3 sa sb VSS sky130_fd_pr__res_high_po_0p35 l=29                  $ strip 3 of 8, as XRdeg1
XRdeg4 sa sb VSS sky130_fd_pr__res_high_po_0p35 l=29                  $ strip 4 of 8, as XRdeg1
XRdeg5 sa sb VSS sky130_fd_pr__res_high_po_0p35 l=29                  $ strip 5 of 8, as XRdeg1
XRdeg6 sa sb VSS sky130_fd_pr__res_high_po_0p35 l=29                  $ strip 6 of 8, as XRdeg1
XRdeg7 sa sb VSS sky130_fd_pr__res_high_po_0p35 l=29                  $ strip 7 of 8, as XRdeg1
XRdeg8 sa sb VSS sky130_fd_pr__res_high_po_0p35 l=29                  $ strip 8 of 8, as XRdeg1
* junction clamps on the pair's source nodes: each an off pfet (gate, source, body at VDD) whose drain junction to the
* n-well forbids a node above VDD + 0.6 V. The xhigh_po model let the operating point land on sb = 104.6 V (tt, band 4
* code 119 of the ring fault's copy, vctrl at vmid: LR-7); in operation both junctions sit 0.5 V or more reverse-biased
XMcla sa VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ clamp of sa (off; drain junction only)
XMclb sb VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ clamp of sb (off; drain junction only)
* --- fold: Mpf supplies I_F, Mpc level-shifts f into the I_x diode
XMpf  f pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=72 mult=72 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ I_F = 72 units = 360 uA = 2.25 I_t: floor I_F - 2 I_t = 0.2 I_0; Vsd >= 0.35 V at ss
XMpc  x enb f VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58            $ gate at VSS when on: f = |Vgs| = 1.2-1.3 V at 3 uA/um (pfet L=1) keeps Mnb 0.3 V in saturation and Mpf 0.4 V; off in standby
XMnx  x x VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=40 mult=40 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ I_0 = 200 uA = 40 units at 5 uA; W=2 L=4 (2.5 uA/um, past the tables' 2 um: further into strong inversion than the W=4 L=2 unit at gm/ID = 12, same area), for less thermal noise (vi_noise)
XMsnx x enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ standby: I_x mirror off
XMxo  iref x VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ 32 of 40 units: I_x = 160 uA into the DAC's reference
* --- output: the tail-unit diode, 16 units
XMvc  iin iin VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ the tail unit (interface), 16 copies: I_dac = 16 I_vc (about 220 uA at code 64, tt); 16 (was 32) doubles the ring's current for the DAC's: band 7 code 119 reaches 800 MHz at slow and cold (design runs build/x of the range work); the mirror diode's own noise, common to every tail leg, is 16 times lower in power than one unit's
XMrvc iin en vc VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series switch, 8 x 4 um: about 130 Ohm in triode (gate at en), under the diode's 1/gm. At w=0.42 l=0.7 (12 kOhm) it low-passed vc at 3 to 9 MHz and the loop rang (loop bench, tt and ss); wide, the chain's pole is about 24 MHz (AC run of dac + vi into 400 tail units, tt). A MOSFET, not poly: an xhigh_po here let the operating point land on vc = 11912 V at ss (ring bench design run, LR-7)
XMsin iin enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ standby: diode node to VSS
XMsvc vc enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ standby: vc to VSS, ring tails off
.ends vi
