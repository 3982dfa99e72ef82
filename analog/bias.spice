* bias: self-biased beta multiplier with start-up, a tuning current I_t = Vgs / Rc beside it, sink outputs for the
* pump (10 uA) and vi (80 uA at tt), vmid = VDD/2 from 10 kOhm or less, and a timed bias_ok (architecture: bias 0.1
* mA; relock budget: bias 150 ns; DR-4).
* Ports: en (low = standby: every branch off, vmid divider open, bias_ok low; leakage only), ibias_cp and ibias_dac
* (each an nfet mirror output that SINKS 10 uA (pump) or about 80 uA (vi) from the consumer's diode-connected pfet;
* keep the pin above about 0.3 V), vmid (VDD/2 from two matched pfet diodes: 0.4992 VDD at tt, source resistance 5.3
* / 6.5 / 4.0 kOhm at tt / ss / ff, bias_start; floats in standby), bias_ok (CMOS: low while en is low; rises 101 /
* 137 / 72 ns after en at tt / ss / ff, after both currents are within 5 % (34-40, 39-55, 28-29 ns); vi's tail current
* within 0.2 % at 145 / 207 / 109 ns; the block draws 127 / 113 / 147 uA at tt / ss / ff (63 uA at tt before the
* tuning-current branch: over the plan's 0.1 mA by 27 uA at tt) (bias_start, design runs build/x/bstart/t3c of the
* range work).
* Core: Mn2 (16 units) with Rs against Mn1 (4 units), pfet mirror Mp1/Mp2: I_p = dVgs / Rs = 20 uA a branch. I_p
* rises with absolute temperature and falls with the poly's sheet resistance; the pump's reference (ibias_cp) and the
* bias_ok timer take it.
* Tuning current (ibias_dac, into vi and through it the DAC and every ring tail): I_t = Vgs(Mc1) / Rc - I_p / 2, Mc1
* in weak inversion at a copy of I_p. Vgs falls with temperature and rises with the nfet threshold, and I_p rises with
* temperature, so I_t is higher where the ring is slow (cold, slow transistors) and lower where it is fast and where
* its top is flat (hot): the ring's range then holds at every crossing
* of supply, temperature and passives (signoff/crossings.toml). With I_p as the tuning current (the first cut's law)
* the DAC's code 119 gave 212 uA at ss, 1.71 V, -40 C and 451 uA at ff, 1.71 V, 105 C, low passives, so the ring
* reached only 605 MHz at slow and cold while its bottom rose to 451 MHz at fast and hot (design runs build/x of the
* range work, tuning chain DC and the core's ring).
* Start-up: while n1 is low, Mpsu pulls x high and Mnst pulls pb down, which starts the pfet mirror; once n1 is up,
* Mnsu holds x low and Mnst is off (its inverter then draws about 0.3 uA). The tuning-current branch needs none: it
* is fed from I_p and has one operating point for any I_p above zero.
.subckt bias en ibias_cp ibias_dac vmid bias_ok VDD VSS
* --- enable inverter
XMie  enb en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ logic inverter, minimum: drives 5 gates
XMiep enb en VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ 2x nfet width, balanced
* --- beta multiplier core (nfet unit W=2 L=2 at 2.5 uA/um: gm/ID = 10 (table nfet L=2), L for output resistance)
XMn1  n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ 4 units, diode: 20 uA (5 uA a unit), Vgs about 0.75 V
XMn2  pb n1 ns VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ 16 units (4 x Mn1): dVgs about 0.1 V across Rs
XRs1  ns VSS VSS sky130_fd_pr__res_high_po_0p35 l=16.6                $ Rs is 4 matched strips in parallel: I = dVgs / Rs = 20 uA (17.5 kOhm a strip at tt, about 4.4 kOhm in all); poly sets the corner spread. res_high_po (linear model), as vi's Rdeg whose ratio to Rs sets vi's gain a; was xhigh_po l = 2.4, the same resistance (RR-1)
XRs2  ns VSS VSS sky130_fd_pr__res_high_po_0p35 l=16.6               $ strip 2 of 4, as XRs1
XRs3  ns VSS VSS sky130_fd_pr__res_high_po_0p35 l=16.6               $ strip 3 of 4, as XRs1
XRs4  ns VSS VSS sky130_fd_pr__res_high_po_0p35 l=16.6               $ strip 4 of 4, as XRs1
XMcls ns VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ junction clamp of ns (off pfet, gate, source, body at VDD): its drain junction forbids ns above VDD + 0.6 V. Without it the ring bench's operating point at ss (band 0 code 119, vctrl forced to 1.3 V) put ns at 785 kV through the xhigh_po strips (LR-7; design run build/run/hC/ring_ss, op_ss); in operation ns sits near 0.1 V, the junction 1.6 V reverse-biased
XMp1  pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ diode, 4 units: 1.25 uA/um, |Vgs| 1.1 V (table pfet L=1) leaves Mn2 0.3 V at ss
XMp2  n1 pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ mirror of Mp1 into Mn1, 1:1
* --- tuning current I_t = Vgs(Mc1) / Rc - I_p / 2: Mpd feeds Mc1 a copy of I_p; the follower Mc2 drives Rc until
* Mc1's gate (cx, across Rc) is the Vgs at which Mc1 sinks that copy (local loop Mc1 -> cy -> Mc2 -> cx), so Mc2
* carries Vgs / Rc into the LVT pfet diode Mpz, which Mpzo copies into node no; Msub takes I_p / 2 out of it, and the
* output diode Mno carries the rest.
XMpd  cy pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ one unit of Mp1: 5 uA of I_p into Mc1
XMc1  cy cx VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ W/L = 64 at 5 uA (0.16 uA/um): weak inversion, Vgs about 0.56 V at tt falling about 1 mV/K; L = 0.5 keeps cx's gate load at 0.15 pF (estimate), the loop's second pole far above its first
XMc2  cz cy cx VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ follower, 16 um at 1.25 uA/um: its gate cy sits about 0.7 V over cx, inside the rails at 1.71 V
XRc1  cx VSS VSS sky130_fd_pr__res_high_po_0p35 l=37                  $ Rc: two matched strips (about 19 kOhm in all at tt): Vgs / Rc = 29 uA at tt, 20 uA left after Msub (with half the currents vi's current settled to 0.2 % only after 999 ns at ff, bias_start); res_high_po (linear model), as Rs
XRc2  cx VSS VSS sky130_fd_pr__res_high_po_0p35 l=37                  $ strip 2 of 2, as XRc1
XMpz  cz cz VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ diode, 4 units (7 uA a unit at tt), LVT: |Vgs| 0.66 / 0.84 V at tt / ss cold (own sweep, 5 uA a unit), so cz stays 0.2 V or more above cx at 1.71 V (a standard pfet's 1.28 V at ss cold left Mc2 in triode)
XMpzo no cz VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 1:1 copy of Vgs / Rc into no
XMsub no n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ 2 units of Mn1 take I_p / 2 (10 uA at tt) out of no: I_t = Vgs / Rc - I_p / 2 falls faster with temperature, so the ring's top at slow and hot sits lower on its curve, where the loop's reach holds 4 % (loop_range at ss)
XMno  no no VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ output diode, 4 units at 5 uA (Mn1's unit density): the outputs' unit
XMscz cz en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ standby: Mpz's gate to VDD
XMscy cy enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ standby: the follower off
XMsno no enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ standby: output diode node to VSS
* --- outputs: the pump's sink (2 units of Mn1: I_p / 2) on n1; vi's sink (16 units of Mno: 4 I_t) behind a low-pass
* (Rf with the output gates' 0.5 pF: about 100 kHz, estimate from gate area). The core's flicker noise was two thirds
* of vc's noise at 1 MHz without it (vi_noise tt): every tuning current is proportional to ibias_dac. On wake Mbyp ties
* ng to no until the bias_ok timer's first inverter falls (tb), so the low-pass costs no settling; Mdum (gate bias_ok,
* the complement of tb) takes back Mbyp's release charge, which alone moved ng by 1.5 mV (1.5 % of the current,
* decaying over 0.4 us).
XMocp ibias_cp n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 units of Mn1 = 10 uA to the pump (I_p's law, so the loop gain Icp x vi's gain keeps the first cut's spread); Vdsat about 0.15 V
XModc ibias_dac ng VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ 16 units = 4 I_t = 80 uA to vi at tt (the tuning chain at 8 times the first cut's currents: its own noise 8 times lower in power, LR-4)
XRf   no ng VSS sky130_fd_pr__res_xhigh_po_0p35 l=300                $ about 2.2 MOhm (tt): 100 kHz with the output gates (estimate; no added cap: no carries ng on wake). Kept on xhigh_po (on res_high_po it would be 2.2 mm long): it carries no DC current (gates only) and sets no level or ratio, and its model's body resistance reaches zero only at about 2.4 kV across it (the model's equation, Efac = 0.0030 /um at l = 300), far past the 1.9 V of the supply
XMbyp no tb ng VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26             $ wake bypass, a few kOhm: ng follows no until bias_ok
XMdum ng bias_ok ng VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ half of Mbyp, source and drain on ng: cancels its release charge
XMsng ng enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ standby: output gates to VSS
* --- start-up
XMpsu x enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                 $ weak pull-up (about 0.3 uA): Mnsu wins once n1 is up
XMnsu x n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ strong against Mpsu at n1 = 0.75 V: x near VSS in operation
XMnst pb x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ kick: pulls pb down while n1 is low
XMnsx x enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ standby: x low, kick off
* --- standby clamps
XMsn1 n1 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ standby: n1 to VSS, every nfet of the core and outputs off
XMspb pb en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ standby: pb to VDD, pfets off
* --- vmid: two matched pfet diodes in series, each in its own n-well with its body on its source, so that both
* carry one current at one |Vgs| = |Vds|: vmid = VDD/2 whatever the process and temperature (the switches drop about
* 2 mV). Its equations have one solution over the rails: each element is a monotonic diode, no node can sit outside
* them (LR-7: the xhigh_po divider it replaces had a false solution at vmid = -6 V with 63 V across it). Source
* resistance 1/(gm_upper + gm_lower): 5 kOhm or less (DR-4); the diodes' own noise reaches vi through vmid, hence
* their area (vi_noise).
XMvp  vt enb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58               $ top switch, about 100 Ohm: 2 mV at 20 uA
XMdu  vmid vmid vt vt sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58            $ upper diode, body on source: lvt so that |Vgs| = 0.9 V is 0.35 V over threshold (pfet_01v8 is in weak inversion there: 0.09 uA, own sweep); L = 2 and 16 um2 for flicker
XMdl  vb vb vmid vmid sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58            $ lower diode: the twin of XMdu in its own n-well at vmid
XMvn  vb en VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58              $ bottom switch, matched to Mvp's on-resistance
* --- bias_ok: 1 uA mirrored from n1 (the nfet side, which the start-up does not kick) is turned round by the pfet
* diode pt and charges Ct from 0; two inverters square the slow ramp up. Mnt's drain sits at the fixed pt, so the
* timer's end (Mpt2 going into triode) disturbs pt only, never n1 and the output currents.
XMnt  pt n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ 0.2 of the Mn1 unit: 1 uA while the core runs
XMptd pt pt VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ diode of the timer mirror
XMpt2 t pt VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                 $ 1 uA into Ct
XMspt pt en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ standby: timer mirror off
XCt   t VSS sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4                    $ about 115 fF: 1 uA takes it from 0 to the threshold (0.9 V) in about 100 ns (w = l = 8 gave bias_ok at 121 ns with the 4-unit core, bias_start tt)
XMrt  t enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ standby: Ct discharged, bias_ok low
XMt1n tb t VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                 $ first inverter long: little crowbar current on the slow ramp
XMt1p tb t VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                 $ twice the nfet: threshold near VDD/2
XMt2n bias_ok tb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ output inverter: drives refbuf's gate and the logic (tens of fF)
XMt2p bias_ok tb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94        $ 2x nfet width
.ends bias
