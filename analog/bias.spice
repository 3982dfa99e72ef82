* bias: self-biased beta multiplier with start-up, sink outputs for the pump (10 uA) and vi (80 uA), vmid = VDD/2 from
* 10 kOhm or less, and a timed bias_ok (architecture: bias 0.1 mA; relock budget: bias 150 ns; DR-4).
* Ports: en (low = standby: every branch off, vmid divider open, bias_ok low; leakage only), ibias_cp and ibias_dac
* (each an nfet mirror output that SINKS 10 uA (pump) or 80 uA (vi) from the consumer's diode-connected pfet; keep the pin above about
* 0.3 V), vmid (VDD/2 from two matched pfet diodes: 0.4992 VDD at tt, source resistance 5.3 / 6.5 / 4.0 kOhm at tt / ss / ff, bias_start; floats in standby), bias_ok (CMOS: low while en
* is low; rises 108 ns after en at tt, 146 at ss, 76 at ff, after the currents are within 5 % (19-20, 58-61, 29-31 ns);
* bias_start, build/run/hC/fin, fin_ss; with Rs on res_high_po the same figures to the printed digit, pump current
* 10.18 / 10.40 / 10.09 uA at tt / ss / ff: design runs build/run/rr1/blk1/bias_start_*).
* Core: Mn2 (16 units) with Rs against Mn1 (4 units), pfet mirror Mp1/Mp2: I = dVgs / Rs = 20 uA a branch (4 times
* the first cut's, so that the core charges the 16-unit vi output's gates on wake as fast as it did the first cut's 2:
* bias_start tt, 5 % settling 19-20 ns, against 82 ns with the first cut's core; the chain's current then settles to
* 0.2 % in 129 ns at tt, 164 at ss, 102 at ff, against 118 ns at tt before the change, and 1367 ns with the old core).
* Start-up: while n1 is low, Mpsu pulls x high and Mnst pulls pb down, which starts the pfet mirror; once n1 is up,
* Mnsu holds x low and Mnst is off (its inverter then draws about 0.3 uA).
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
* --- outputs: sinks of 2 and 16 units, matched to Mn1, their gates ng behind a low-pass (Rf with the output gates'
* 0.14 pF: 400 kHz at the first cut's 2 + 2 units; about 0.6 pF and 100 kHz with 2 + 16, estimate from gate area). The core's flicker noise was two thirds of vc's noise at 1 MHz without it (vi_noise tt): all
* downstream currents are proportional to these. On wake Mbyp ties ng to n1 until the bias_ok timer's first inverter
* falls (tb), so the low-pass costs no settling; Mdum (gate bias_ok, the complement of tb) takes back Mbyp's release
* charge, which alone moved ng by 1.5 mV (1.5 % of the current, decaying over 0.4 us).
XMocp ibias_cp ng VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 units = 10 uA to the pump; Vdsat about 0.15 V
XModc ibias_dac ng VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ 16 units = 80 uA to vi (the tuning chain at 8 times the first cut's currents: its own noise 8 times lower in power, LR-4)
XRf   n1 ng VSS sky130_fd_pr__res_xhigh_po_0p35 l=300                $ about 2.2 MOhm (tt): 100 kHz with the output gates (estimate; no added cap: n1 carries ng on wake). Kept on xhigh_po (on res_high_po it would be 2.2 mm long): it carries no DC current (gates only) and sets no level or ratio, and its model's body resistance reaches zero only at about 2.4 kV across it (the model's equation, Efac = 0.0030 /um at l = 300), far past the 1.9 V of the supply
XMbyp n1 tb ng VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26             $ wake bypass, a few kOhm: ng follows n1 until bias_ok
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
