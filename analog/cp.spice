* cp: current-steering charge pump, Icp 130.6 / 143.3 / 122.6 uA up and down at tt / ss / ff (cp_mismatch, design runs
* build/x/icp75_tt, icp75_ss, icp75_ff of the range work; XRG at l = 43.7), replica-matched sink and a unity-gain buffer on the dump node. Icp rises where the ring's gain
* falls (hot, slow), so that the loop gain g = Tref kt Icp / C (architecture: loop equations) spreads less over corners
* than kt / C does (2.8 times from ss to ff): its own strong-inversion reference (below) sets it, not bias's constant
* 10 uA. Mismatch 1 % over vmid +-0.1 V and 3 % over 0.5-1.3 V, leakage under 10 nA (static phase error budget: pump
* 5 ps, leakage 0.6 ps); 0.3 mA budget: idle supply 210.1 / 225.4 / 201.8 uA at tt / ss / ff (cp_mismatch,
* icp75_*).
* Sized for match under the kit's mismatch (design review of the calibrated loop, CR-1; match bench, 20 seeds, and
* benches/match_cp.sp alone in design runs build/design/old, a1 to a5): the first cut's current spread with a sigma
* of 16.7 % at tt and its up/dn mismatch over vmid +-0.1 V reached 5.5 %; now 4.0 % and 4.1 % at tt, 3.5 %
* and 4.8 % at ss (a5). The spread came from the reference's resistor (an xhigh strip 0.35 um wide: 5.7 % of
* sigma at K = 4) and its core (5.8 %), the mismatch from the source and sink against their fifth-size replica (runs
* with a group's mismatch switched off by mult = 1e6: a1kres, a1kref, a1kpump). The first cut's current noise with up and dn on: 37 pA/rtHz
* at 10 MHz at tt (model bench, build/run/hB/model_tt); not run again on these sizes.
*
* How it works. The up source (20 pfet units mirrored from the diode XMPdio, which the pump's reference sinks) and
* the dn sink (20 nfet units) run all the time; up/upb and dn/dnb only steer them between vctrl and the dump
* node. Amplifier A1 holds dump at vctrl (unity gain), so a source or sink sees the same drain voltage
* whichever way it is steered and an off switch leaks across almost no voltage. Amplifier A2 (after Lee, Kim, Lee,
* "Charge pump with perfect current matching", Electronics Letters 2000) drives the sink gates nb (Miller-compensated) so that a fifth-
* size replica branch (source, on-switch, node vrep, on-switch, sink) sits at vrep = vctrl: the sink then matches
* the source at the actual vctrl, even where the source runs out of headroom (vctrl 1.3 V at ss). The switches reach
* vctrl only while act = en & !hold_mid: the switch drivers are NAND/NOR gates with act, so hold_mid high or en low
* sends both currents to dump (pump output off); hold_mid ties vctrl to vmid through a strong transmission gate.
* en low: bias gates forced off (ibias and ipg to VDD; nb, nbias, vrep, the reference's gn1 to VSS; amplifier loads cut),
* switches to dump, hold gate open, no static current.
* Sizes from the helper's own gm/ID sweep (benches/tables.py not yet written): pfet L=0.5: 3.4 uA/um at gm/ID = 8,
* |Vgs| 1.16 V; pfet L=0.15: |Vgs| 0.62 V at gm/ID = 15; nfet L=1: 5 uA/um at gm/ID = 9, Vgs 0.79 V. The pump's own
* units keep those W/L at three (pfet, L = 1.5) and two (nfet, L = 2) times the length, for area: the kit's mismatch
* is a threshold shift of sigma 5.86 mV (pfet) and 3.36 mV (nfet) over sqrt(W L / um2).
.subckt cp up upb dn dnb vctrl ibias en hold_mid vmid VDD VSS
* --- control: enb, act = en & !hold_mid (output gate), hold = en & hold_mid (tie to vmid)
Xienb en enb VDD VSS cp_inv                                           $ minimum gates: static control levels
Xihmb hold_mid hmb VDD VSS cp_inv                                     $ minimum
Xnact en hmb actb VDD VSS cp_nand2                                    $ minimum
Xiact actb act VDD VSS cp_inv                                         $ minimum: drives two driver inputs
Xnhld en hold_mid holdb VDD VSS cp_nand2                              $ minimum
Xihld holdb hold VDD VSS cp_inv                                       $ minimum: drives the hold nfet (4 um)
* --- amplifier bias: bias's 10 uA at ibias into a pfet diode; the nfet reference and the amplifiers' pfet tails copy it
XMPdia ibias ibias VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.5 m=1 mult=1 ad=0.812 as=0.812 pd=6.18 ps=6.18    $ 10 uA at gm/ID = 8 (sweep pfet L=0.5); 2.8 um against 3 um units makes up the units' lower Vsd (-6 % by CLM)
XMPoff ibias en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ en low: amplifier tail gates to VDD
XMPnbr nbias ibias VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 m=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ half a first-cut unit: 5 uA into the nfet reference diode (5 uA saved for the core's doubled current)
XMNnbd nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ half an nfet unit: 5 uA at gm/ID = 9 (sweep nfet L=1); the amplifiers' tails XMNt copy it 1:1
XMNnbo nbias enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ en low: amplifier tails off
* --- pump reference: a beta multiplier in strong inversion sets the pump's current, I = 2 (1 - 1/sqrt(K))^2 /
* (mu Cox (W/L) R^2) with K = 4 (the first cut's K = 2, see below), so the current rises where the mobility falls (hot, slow), as the ring's gain kt
* falls, and g = Tref kt Icp / C spreads less over corners. Its output into XMPdio: the pump's current 130.6 / 143.3 /
* 122.6 uA at tt / ss / ff (cp_mismatch, icp75_*, see XRG), 1.10 / 0.94 of tt (the first cut 192 / 223 / 170, 1.16 / 0.885: design
* run build/run/hB/v3), where bias's constant 10 uA gave 158.5 uA at every corner. For match (CR-1): K = 4 puts about
* 0.17 V on the resistor (0.09 V at K = 2), which halves the current's sensitivity to the pair's offset and makes it
* 2.4 times less sensitive to the pfet mirror's ratio; the core runs at twice the first cut's current on twice the
* widths (the same current density, gate capacitance over gm and start-up time) and the resistor is a 2.85 um wide
* strip of 102 um2 (mismatch 4.64 % over sqrt(W L / um2) in the kit). Sizes from corner sweeps of the cell (design runs build/run/hB/bm3, g1, g2, g3): W/L
* small and R large keep Vov near 0.35 V (square law); in moderate inversion (W/L = 0.2 to 0.25 at about 1 uA) the
* current tracked by 1.02 to 1.03 only (bm3 cases 1 and 3); K = 3, or a larger current, left XMGn2 too little Vds
* at ss (VDD 1.71 V) and the current fell there.
* L = 4: at L = 8 (W = 0.5) the reference took 660 ns to settle within 1 % from standby (its gn1 node 0.5 pF, loop
* gain near 0.8); at L = 4 it takes 150 to 180 ns (benches/cp_wake.sp, build/run/hB/wake2), before the loop starts;
* with the core at twice the current on twice the widths, 162 / 179 ns to 1 % at tt / ss (cp_wake, design runs
* build/design/a4/wake_tt, wake_ss; the first cut 152 / 177 ns, build/design/old).
XMGn1 gn1 gn1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ diode, 4 units W/L = 0.105: strong inversion, 1.1 uA a unit at tt with XRG at l = 43.7 (1.6 in the first cut, 2 units: Vgs 0.94 / 1.03 / 0.88 V at tt / ss / ff, g3 case 0); twice the units for match
XMGn2 gpb gn1 gns VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ K = 4 (16 units): about 0.15 V on XRG at l = 43.7 (estimate: 0.17 V at l = 37.8 scaled by the length); Vds at ss still above its Vov of about 0.17 V (icp_hi at ss -12.4 %, a4, -15.3 % before)
XRG gns VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=43.7   $ about 31 kOhm (estimate: 2 kOhm/sq over 15.3 squares); l = 43.7 sets the pump's current at 130.6 / 143.3 / 122.6 uA at tt / ss / ff (cp_mismatch, design runs build/x/icp75_tt, icp75_ss, icp75_ff of the range work), 0.75 of l = 37.8's (I goes as 1 / R^2): the ring on the LVT pair and bias's tuning law has a higher gain kt, and at l = 37.8 the closed loop rang at ss (docs/failures.md); the wide strip for match (0.35 um wide l = 4 before: 5.7 % of the current's sigma, a1kres); kept on xhigh_po: its model's zero lies at 256.5 V at l = 43.7 (the model's equation, as tests/test_analog.py computes it), far past the 0.15 V across it
XMGcl gns VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ junction clamp of gns (off pfet): no false point with gns above VDD through the xhigh_po strip (as bias's ns, LR-7)
XMGp1 gpb gpb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ mirror diode, 0.2 uA/um at L = 2: W/L and |Vgs| a unit as the first cut's (W=4 L=1 m=2), four times its area, twice the units for twice the current
XMGp2 gn1 gpb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ mirror of XMGp1 into the diode XMGn1, 1:1
XMGo ipg gn1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=6 mult=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ output, 6 units (1.1 uA a unit at tt with XRG at l = 43.7; 1.6 in the first cut): 6.5 uA into XMPdio, so 20 source units give 130.6 uA at tt
* start-up (as bias's): while gn1 is low, XMGsu pulls gx high and XMGst pulls gpb down; once gn1 is up XMGsd holds gx low
XMGsu gx enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ weak pull-up (about 0.3 uA): XMGsd wins once gn1 is up
XMGsd gx gn1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58                    $ strong against XMGsu at gn1 = 0.88 V (ff): gx near VSS in operation
XMGst gpb gx VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42               $ kick: pulls gpb down while gn1 is low
XMGsx gx enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ standby: gx low, kick off
XMGs1 gn1 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ standby: gn1 to VSS, every nfet of the reference off
XMGs2 gpb en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ standby: gpb to VDD, its pfets off
* --- the pump's source diode: the reference's current; the up source and the replica copy it
XMPdio ipg ipg VDD VDD sky130_fd_pr__pfet_01v8 w=8.4 l=1.5 m=1 mult=1 ad=2.436 as=2.436 pd=17.38 ps=17.38   $ 6.5 uA at tt from the reference: the pump's mirror diode (one unit); 8.4 um against 9 um units makes up the units' lower Vsd (-6 % by CLM)
XMPofg ipg en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ en low: source gates to VDD, every pump source off
* --- main branch: source, steering switches, sink
XMPsrc psrc ipg VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=1.5 m=20 mult=20 ad=2.61 as=2.61 pd=18.58 ps=18.58   $ 20 units W/L = 6 at L = 1.5 (13.5 um2 a unit, for match: 5.86 mV / sqrt(13.5) against 3 um x 0.5 um's 1.5 um2): 130.6 / 143.3 / 122.6 uA at tt / ss / ff (cp_mismatch, icp75_*); at vctrl 1.3 V, ss, 138.9 uA (-3.0 %), matched by the replica
XMPout vctrl gupo psrc VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ up switch: 5 fingers of the replica's, as the source is 5 times the replica's (same drop, same model bin); min L for speed
XMPdmp dump gupd psrc VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ steers the source to dump while not pumping up; same as XMPout
XMNout vctrl gdno nsnk VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=5 mult=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dn switch: 5 fingers of the replica's, as the sink is 5 times the replica's (same drop, same model bin); min L for speed
XMNdmp dump gdnd nsnk VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=5 mult=5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ steers the sink to dump while not pumping down; same as XMNout
XMNsnk nsnk nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=20 mult=20 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 20 nfet units, as the source; gate nb from A2, L=1 for ro and matching. At L = 2 (8 um2 a unit) the worst mismatch fell from 4.1 to 2.5 % at tt (a4) but the larger nsnk node took the pump's charge offset to -58 ps (cp_transient pump_offset_ps, tt, build/design/cptnew; +1.26 / -2.76 / +1.32 ps at tt / ss / ff now, build/design/cpta5)
* --- switch drivers: one gate each, gated by act (hold_mid high or en low: both currents to dump, output off).
* Make before break: a pair's switch that turns on must do so before its partner turns off, or the source (sink)
* node jumps and kicks nb through the sink's Cgd. So the pfet switches' drivers pull down strongly and up weakly, the
* nfet switches' drivers the reverse; the two ratios are set so that up and dn pulses of equal width carry equal
* charge (bench cp_transient: pump_offset_ps, the static phase error that a zero-error comparison leaves).
Xgpo up act gupo VDD VSS cp_nand2d wp=0.75 wn=2                       $ pfet switch on: strong fall, weak rise; 0.75 um from the charge sweep (tt +0.7 ps, ss -1.5 ps; with the 5-finger switches pump_offset_ps -0.25 / -2.76 / -0.07 ps at tt / ss / ff, cp_transient, hB/v3)
Xgpd upb actb gupd VDD VSS cp_nor2d wp=4 wn=1                         $ series pfets: weak rise already
Xgno dnb actb gdno VDD VSS cp_nor2d wp=4 wn=0.42                      $ nfet switch on: strong rise, weak fall
Xgnd dn act gdnd VDD VSS cp_nand2d wp=1.5 wn=1.2                      $ parallel pfets: strong rise already; series nfets 1.2 um from the charge sweep
* --- replica branch at a fifth of the current, switches always on
XMPrep prep ipg VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=1.5 m=4 mult=4 ad=2.61 as=2.61 pd=18.58 ps=18.58   $ 4 units = 26 uA at tt, 1/5 of the source: the replica's area sets most of the up/dn match
XMPrsw vrep VSS prep VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ 1/5 of XMPout, always on: same drop as the up switch
XMNrsw vrep VDD nrep VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58        $ 1/5 of XMNout, always on
XMNrep nrep nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 4 nfet units, 1/5 of the sink
* --- A2: replica amplifier, vrep = vctrl by moving nb
XA2 vrep vctrl nb ibias nbias en enb VDD VSS cp_ota
* A2 and the replica sink are a two-stage amplifier in a loop (high-impedance nb, then high-impedance vrep): Miller
* compensation from vrep back to nb splits the poles. Unity-gain frequency Gm(A2) / Cc = 90 uS / 1 pF = 14 MHz; the
* second pole gm(replica sink) / C(vrep) and the zero gm / Cc (57 MHz) lie above it (estimate: about 70 degrees);
* the pulsed run shows no ringing (cp_transient X3: dump 1.8 mV peak to peak at tt; 3.4 mV with the pump before this change and 4.3 mV with
* the 20-unit sink, build/run/hB/base_tt, v3_tt).
XCc nb vrep sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2                  $ 1 pF Miller capacitor (a loopcap plate): sets the 14 MHz crossing
XMNnbf nb enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ en low: sinks off
XMNvrf vrep enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ en low: A2's input pair off, so nothing flows from its cut load into nb
* --- A1: unity-gain buffer, dump follows vctrl
XA1 vctrl dump dump ibias nbias en enb VDD VSS cp_ota
XCdmp dump VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15                  $ 0.46 pF: a 100 ps steered pulse moves dump 35 mV
* --- hold: vctrl to vmid, 2 pF from a rail to 5 mV in 100 ns needs R*C under 19 ns; measured 20 ns tt, 27 ns ss
* from vdd (cp_transient hold_from_vdd_ns), so R*C is about 4 ns
XMHn vctrl hold vmid VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ carries the restore from VDD down to vmid; 4 um keeps the off leakage at pA
XMHp vctrl holdb vmid VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ carries the restore from 0 V up to vmid, where the nfet is weak near vmid
.ends cp

* cp_ota: wide-input transconductance amplifier, out = +A (inp - inm). An nfet pair (alive for a common mode above
* about 0.75 V) and a short pfet pair (alive below about 1.05 V) drive the same output, so 0.5-1.3 V is covered.
* 5 uA each half; the replica loop needs a gain of only about 10 (an input error of 10 mV costs 0.1 % of match).
.subckt cp_ota inp inm out pb nbias en enb VDD VSS
* en low: both mirror loads cut (an to VDD, ap to VSS), so a pair left on by its inputs carries no current
XMPoff an en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum: holds a static node
XMNoff ap enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum: holds a static node
XMNt tn nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as XMNnbd: 5 uA tail
XMN1 an inp tn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58                 $ gm/ID about 18 at 2.5 uA (sweep nfet L=0.5): low Vgs, wide range
XMN2 out inm tn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58                $ matches XMN1
XMP3 an an VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58               $ mirror load, a half pfet unit
XMP4 out an VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58              $ matches XMP3
XMPt tp pb VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58               $ half a pfet unit: 5 uA tail
XMP1 ap inp tp VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                $ L=0.15: |Vgs| about 0.65 V (1 V at L=0.5) keeps the pair alive at 1 V
XMP2 out inm tp VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ matches XMP1
XMN3 ap ap VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ mirror load, half an nfet unit
XMN4 out ap VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ matches XMN3
.ends cp_ota

* cp_inv, cp_nand2: control gates (static levels only)
.subckt cp_inv a y VDD VSS
XMP y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                $ minimum gate, static control
XMN y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ minimum gate
.ends cp_inv
* cp_nand2d, cp_nor2d: switch drivers (about 10 fF of switch gate each); widths set per instance
.subckt cp_nand2d a b y VDD VSS wp=1.5 wn=2
XMPa y a VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}               $ widths from the instance: see the switch drivers
XMPb y b VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}                $ width from the instance (gate sized per use)
XMNa y a x VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}                 $ input a is the fast (switching) input, next to the output
XMNb x b VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}                $ width from the instance (gate sized per use)
.ends cp_nand2d
.subckt cp_nor2d a b y VDD VSS wp=4 wn=1
XMPb x b VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}               $ widths from the instance: see the switch drivers
XMPa y a x VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}                 $ input a is the fast (switching) input, next to the output
XMNa y a VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}                $ width from the instance (gate sized per use)
XMNb y b VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}                $ width from the instance (gate sized per use)
.ends cp_nor2d
.subckt cp_nand2 a b y VDD VSS
XMPa y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26               $ minimum gate, static control
XMPb y b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                $ as the device above (matched pair or same gate)
XMNa y a x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                 $ twice minimum: two in series
XMNb x b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                $ as the device above (matched pair or same gate)
.ends cp_nand2
