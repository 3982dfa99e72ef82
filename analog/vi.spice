* vi: V-to-I of the tuning chain, I_vc = I_dac x 0.5 + G (vctrl - vmid) into a tail-unit diode at vc, with
* G = 9.8 uA/V: at the 800 MHz point (band 2, I_vc about 12 uA at code 64) the ring's d ln f / d ln I_vc is 0.36
* (ring_freq table at tt), so G / I_vc = 0.83 /V gives |K_T|/T = 0.3 /V (architecture: loop equations); budget 0.15 mA.
* Ports: vctrl (loop-capacitor node: gate input, no DC current), vmid (mid-supply reference from bias), iin (the
* DAC current: dac SOURCES I_dac out of its iout into this pin, which is an nfet diode to VSS), en (low = standby:
* vc pulled to VSS, every branch off, leakage only), vc (gate of the tail unit, nfet_01v8 W=1 L=0.5; every ring tail
* leg is m copies of it).
* How: the native pair Mna/Mnb, each with its own tail Mta/Mtb and Rdeg between their sources, turns
* (vctrl - vmid) into i2 = I_t - G (vctrl - vmid) in the vmid-side drain; that drain is folded at node f, where Mpf
* supplies I_F, so Mpc passes I_F - i2 = (I_F - I_t) + G (vctrl - vmid) into the vc diode. I_F and I_t are
* mirrored from iin (I_F = I_dac, I_t = 0.5 I_dac), so I_vc = 0.5 I_dac + G (vctrl - vmid); I_t (7 uA at code 8)
* stays above the 3.9 uA swing of G x 0.4 V.
* G is set by Rdeg (G = 1 / (Rdeg + 2/gm_native)), not by the code: G / I_vc runs from about 1.5 /V at code 8 to
* 0.57 /V at code 119 (the bands scale G and I_vc together, so the band does not change G / I_vc); G follows the
* xhigh_po corner (first cut, vi_gain: 6.1 uA/V at tt, 5.0 at ss, 7.4 at ff). Knobs: G by Rdeg's length; I_vc / I_dac
* by the unit counts of Mpf/Mbr/Mpd (8) against Mta/Mtb (4), over Mdin (8): (8 - 4) / 8 = 0.5.
* Noise: vc is one tail unit at 12 uA, common to every ring leg, so its own flicker noise reaches all legs at once;
* with the other sources it gives 0.9 ppm/rtHz of the tail current at 1 MHz and 2100 ppm rms over 4-50 MHz
* (vi_noise, tt, bias + dac + vi, first cut at 20 uA). Mvc itself is the largest term at 1 and 10 MHz; see the report for the cost.
* Interface change (stated in docs/interfaces.md terms): the input pair is sky130_fd_pr__nfet_03v3_nvt (native,
* L 0.5 to 0.9 um only), not nfet_01v8. Reason: with vmid = 0.9 V the pair must work for vctrl 0.5 to 1.3 V; an
* nfet_01v8 (or _lvt) source follows 0.44 to 0.59 V below its gate even at 0.1 uA/um (own sweep, tt/ss/ff), which
* leaves no headroom for a tail at vctrl = 0.5 V, and a pfet pair needs its source 0.9 V above vctrl = 1.3 V, over
* VDD. The native device at 1 uA/um, L = 0.8 sits at Vgs = 0.02 to 0.08 V at tt, ss and ff (own sweep), so its
* source follows vctrl and the tails keep 0.4 V or more. Its gate oxide is the 3.3 V one: 1.89 V on it is safe.
.subckt vi vctrl vmid iin en vc VDD VSS
* --- enable: enb high in standby
XMie  enb en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ logic inverter, minimum size: drives 4 gates
XMiep enb en VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ 2x nfet width for a balanced inverter
* --- input: iin is the diode of the nfet mirror family (unit W=4 L=2, 5.2 uA a unit at code 64: 1.3 uA/um,
*     gm/ID = 13 (table nfet L=2)) at the first cut's 5.2 uA, about 15 at 3 uA; the unit's area is for flicker noise, which sets vc's noise (vi_noise)
XMdin iin iin VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ 8 units carry I_dac = 26 uA at code 64; Vgs about 0.7 V leaves the DAC 0.9 V
XMsin iin enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ standby: holds iin (and every mirror gate) at VSS
* --- degenerated native pair: vctrl side dumps into VDD, vmid side is folded into f
XMna  VDD vctrl sa VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.8 ad=2.9 as=2.9 pd=20.58 ps=20.58        $ 1 uA/um at I_t: Vgs 0.02-0.08 V (own sweep nvt L=0.8), gm/ID = 17 -> 2/gm = 11 kOhm << Rdeg (linearity); gate only on vctrl
XMnb  f vmid sb VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.8 ad=2.9 as=2.9 pd=20.58 ps=20.58           $ matched to Mna; its drain current i2 = I_t - G (vctrl - vmid) is the output
XRdeg sa sb VSS sky130_fd_pr__res_xhigh_po_0p35 l=9.2                $ about 92 kOhm at tt (xhigh_po 0.35 wide, about 10 kOhm/um): G = 1/(Rdeg + 2/gm) = 9.8 uA/V
XMta  sa iin VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58             $ I_t = 4 units = 0.5 I_dac, 7 uA at code 8 against the 3.9 uA swing at +-0.4 V; Vds >= 0.4 V at vctrl = 0.5 V
XMtb  sb iin VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58             $ matched to Mta; its noise goes straight to vc
* --- fold: pfet reference from iin at the full I_F (a 1:1 pfet mirror: a smaller reference branch would multiply
*     its own noise into vc; it was half of vc's noise at 10 MHz at 1:3, vi_noise tt), Mpc level-shifts f to vc
XMbr  pd iin VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58             $ 8 units = I_dac into the pfet reference diode
XMpd  pd pd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ pfet unit W=4 L=2 at 1.3 uA/um: gm/ID = 8 (table pfet L=2), large for flicker noise
XMspd pd en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ standby: pfet gates to VDD
XMpf  f pd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ 1:1 with Mpd: I_F = I_dac = 26 uA at code 64; Vsd = VDD - f >= 0.4 V at ss
XMpc  vc enb f VDD sky130_fd_pr__pfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58                   $ gate at VSS when on: f = |Vgs| = 1.2-1.33 V at 3 uA/um (own sweep pfet L=1) keeps Mnb 0.3 V in saturation and Mpf 0.5 V; off in standby
* --- output: the tail unit
XMvc  vc vc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ the tail unit itself (interface): I_vc = 12 uA at code 64, vctrl = vmid
XMsvc vc enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ standby: vc to VSS, ring tails off
.ends vi
