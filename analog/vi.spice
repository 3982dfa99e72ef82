* vi: V-to-I of the tuning chain, multiplicative (LR-2): it makes the DAC's reference current
* I_x = I_0 (1 + a (vctrl - vmid)), and the DAC's output, I_dac = I_x (code + K0) / m(Mref), goes straight into the
* tail-unit diode at iin, whose gate voltage reaches the ring's tails at vc. So I_vc = I_dac(code) x (1 + a (vctrl - vmid)) at every band and code: the loop's relative
* reach and the loop gain (|K_T|/T = a x d ln f / d ln I_vc) no longer depend on the code or the band.
* a = G / I_0 = 0.62 / 0.51 / 0.77 /V at tt / ss / ff, the same at codes 8, 64 and 119 within 1 % (vi_gain, this
* change); I_vc moves -25 / +25 % between vmid and the pump's compliance ends (0.5 and 1.3 V) at tt. With the ring's
* secant gain (ring bench, tt) this is |K_T|/T of about 0.35 to 0.5 /V where calibration puts 600 to 800 MHz, g about
* 0.3 to 0.4 (estimate; architecture: loop equations, 0.12 to 0.47 allowed; the model bench measures it). a falls
* with temperature (bias's current is not 1 / R): the spread is what the loop_range row at ss and g at ff bound.
* Floor and ceiling: I_x stays between I_F - 2 I_t = 0.2 I_0 and I_F = 1.8 I_0 whatever vctrl does (the pair can
* only steer its two tails), and inside 0.5..1.3 V it stays above 0.69 I_0 (ff), where the ring still runs (ring
* bench: codes 8 and 119 of every band at 0.5 and 1.3 V, tt, ss, ff).
* Ports: vctrl (loop-capacitor node: gate input, no DC current), vmid (mid-supply reference from bias: gate input),
* ibias (a pfet diode here; bias SINKS 10 uA from it), iref (SINKS I_x = 20 uA at vctrl = vmid from the DAC's ibias
* pin, a pfet diode; keep it above about 0.4 V), en (low = standby: every branch off, vc pulled to VSS; leakage only),
* iin (the tail-unit diode, nfet_01v8 W=1 L=0.5, m = 4 copies: the DAC's iout SOURCES I_dac into it), vc (the
* diode's gate voltage behind Mrvc: the gate of every ring tail leg, each leg m copies of the unit, no DC current).
* How: the native pair Mna/Mnb, each with its own tail (I_t) and Rdeg between their sources, turns
* (vctrl - vmid) into i2 = I_t - G (vctrl - vmid) in the vmid-side drain; that drain is folded at node f, where Mpf
* supplies I_F, so Mpc passes I_F - i2 = (I_F - I_t) + G (vctrl - vmid) = I_0 (1 + a dv) into the diode Mnx, which
* Mxo mirrors (5:4) out of iref. I_F = 9 and I_t = 4 units of 5 uA from bias's current: I_0 = 25 uA, I_x = 20 uA.
* a = G / I_0 with G = 1 / (Rdeg + 2/gm): not a pure resistor ratio, since bias's current stays near 10 uA at every
* corner (bias_start: 10.2 / 10.4 uA at tt / ss) while Rdeg follows the poly corner and temperature: a spans 0.51 (ss)
* to 0.77 (ff) (vi_gain).
* Noise (LR-4): vi_noise (tt, code 64): 0.85 ppm/rtHz of the tail current at 1 MHz, 0.22 at 10 MHz, 960 ppm rms over
* 4-50 MHz (first cut: 0.9, -, 2100). The vc diode is 4 units (the first cut had 1) and carries 4 x I_vc, so its own
* flicker noise, common to every leg, is 4 times lower in power; the chain's own poles (about 24 MHz, AC run of dac + vi
* into 400 tail units at tt) low-pass its noise only from there up: a filter at vc (Mrvc at 12 kOhm, a
* 3 to 9 MHz pole) cut the noise but lagged the loop's correction by two reference cycles and the loop rang, so the
* noise figures below are of the filtered chain and read low now (LR-4 stays open: coarse current filtered, the loop's
* correction through a fast fine leg); every mirror device is an 8 um2 unit (W=4 L=2, or W=2 L=4 in the I_x mirror); the bias
* current is already low-pass filtered in bias (400 kHz). vi_noise gives the chain's relative tail-current noise.
* The input pair is sky130_fd_pr__nfet_03v3_nvt (native, L 0.5 to 0.9 um only): with vmid = 0.9 V the pair must
* work for vctrl 0.5 to 1.3 V; an nfet_01v8 source follows 0.44 to 0.59 V below its gate, which leaves no headroom for
* a tail at vctrl = 0.5 V, and a pfet pair needs its source 0.9 V above vctrl = 1.3 V, over VDD. The native device
* at 1 uA/um, L = 0.8 sits at Vgs of about 0.13 V (operating point, tt), so its source follows vctrl and the tails
* keep 0.35 V or more. Its gate oxide is the 3.3 V one: 1.89 V on it is safe.
.subckt vi vctrl vmid ibias iref iin en vc VDD VSS
* --- enable: enb high in standby
XMie  enb en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ logic inverter, minimum size: drives 3 gates
XMiep enb en VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ 2x nfet width for a balanced inverter
* --- input: pfet diode of the pfet unit family (W=4 L=2 at 1.25 uA/um: gm/ID = 8, table pfet L=2; area for flicker)
XMpb  ibias ibias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ 2 units take bias's 10 uA: 5 uA a unit
XMspb ibias en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ standby: pfet gates to VDD
* --- tails: pfet copy into the nfet diode of the tail mirror
XMpt  nd ibias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ 4 units = 20 uA into Mnd
XMnd  nd nd VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ nfet unit W=4 L=2 at 1.25 uA/um: gm/ID = 12 (table nfet L=2)
XMsnd nd enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ standby: tail gates to VSS
XMta  sa nd VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ I_t = 20 uA; Vds >= 0.4 V at vctrl = 0.5 V
XMtb  sb nd VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ matched to Mta; its noise goes straight to I_x
* --- degenerated native pair: vctrl side dumps into VDD, vmid side is folded into f
XMna  VDD vctrl sa VSS sky130_fd_pr__nfet_03v3_nvt w=20 l=0.8 ad=5.8 as=5.8 pd=40.58 ps=40.58       $ 1 uA/um at I_t: Vgs about 0.13 V (operating point, tt), gm/ID about 17 -> 2/gm = 6 kOhm, small against Rdeg (linearity)
XMnb  f vmid sb VSS sky130_fd_pr__nfet_03v3_nvt w=20 l=0.8 ad=5.8 as=5.8 pd=40.58 ps=40.58          $ matched to Mna; its drain current i2 = I_t - G (vctrl - vmid) is the output
XRdeg sa sb VSS sky130_fd_pr__res_xhigh_po_0p35 l=6.5                  $ G = 1/(Rdeg + 2/gm) = a I_0 = 15.5 uA/V at tt (length set by the ring bench: loop_range at ss against g at ff)
* junction clamps on the pair's source nodes: each an off pfet (gate, source, body at VDD) whose drain junction to the
* n-well forbids a node above VDD + 0.6 V. The xhigh_po model let the operating point land on sb = 104.6 V (tt, band 4
* code 119 of the ring fault's copy, vctrl at vmid: LR-7); in operation both junctions sit 0.5 V or more reverse-biased
XMcla sa VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ clamp of sa (off; drain junction only)
XMclb sb VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ clamp of sb (off; drain junction only)
* --- fold: Mpf supplies I_F, Mpc level-shifts f into the I_x diode
XMpf  f ibias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=9 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ I_F = 9 units = 45 uA = 2.25 I_t: floor I_F - 2 I_t = 0.2 I_0; Vsd >= 0.35 V at ss
XMpc  x enb f VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58                   $ gate at VSS when on: f = |Vgs| = 1.2-1.3 V at 3 uA/um (pfet L=1) keeps Mnb 0.3 V in saturation and Mpf 0.4 V; off in standby
XMnx  x x VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ I_0 = 25 uA = 5 units at 5 uA; W=2 L=4 (2.5 uA/um, past the tables' 2 um: further into strong inversion than the W=4 L=2 unit at gm/ID = 12, same area), for less thermal noise (vi_noise)
XMsnx x enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ standby: I_x mirror off
XMxo  iref x VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ 4 of 5 units: I_x = 20 uA into the DAC's reference
* --- output: the tail-unit diode, 4 units
XMvc  iin iin VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ the tail unit (interface), 4 copies: I_dac = 4 I_vc (33 uA at code 64)
XMrvc iin en vc VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ series switch, wide: about 1 kOhm in triode (gate at en). At w=0.42 l=0.7 (12 kOhm) it low-passed vc at 3 to 9 MHz and the loop rang (loop bench, tt and ss); wide, the chain's pole is about 24 MHz (AC run of dac + vi into 400 tail units, tt). A MOSFET, not poly: an xhigh_po here let the operating point land on vc = 11912 V at ss (ring bench design run, LR-7)
XMsin iin enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ standby: diode node to VSS
XMsvc vc enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ standby: vc to VSS, ring tails off
.ends vi
