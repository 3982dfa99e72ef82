* bias: self-biased beta multiplier with start-up, 10 uA sink outputs for the pump and the DAC, vmid = VDD/2 from
* 10 kOhm or less, and a timed bias_ok (architecture: bias 0.1 mA; relock budget: bias 150 ns; DR-4).
* Ports: en (low = standby: every branch off, vmid divider open, bias_ok low; leakage only), ibias_cp and ibias_dac
* (each an nfet mirror output that SINKS 10 uA from the consumer's diode-connected pfet; keep the pin above about
* 0.3 V), vmid (VDD/2 from two matched pfet diodes: 0.4992 VDD at tt, source resistance 5.3 / 6.5 / 4.0 kOhm at tt / ss / ff, bias_start; floats in standby), bias_ok (CMOS: low while en
* is low; rises 105 ns after en at tt, 143 at ss, 74 at ff, after the currents are within 5 % (35-38 ns); bias_start).
* Core: Mn2 (4 units) with Rs against Mn1 (1 unit), pfet mirror Mp1/Mp2: I = dVgs / Rs = 5 uA a branch.
* Start-up: while n1 is low, Mpsu pulls x high and Mnst pulls pb down, which starts the pfet mirror; once n1 is up,
* Mnsu holds x low and Mnst is off (its inverter then draws about 0.3 uA).
.subckt bias en ibias_cp ibias_dac vmid bias_ok VDD VSS
* --- enable inverter
XMie  enb en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ logic inverter, minimum: drives 5 gates
XMiep enb en VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ 2x nfet width, balanced
* --- beta multiplier core (nfet unit W=2 L=2 at 2.5 uA/um: gm/ID = 10 (table nfet L=2), L for output resistance)
XMn1  n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58                  $ 1 unit, diode: 5 uA, Vgs about 0.75 V
XMn2  pb n1 ns VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ 4 units: dVgs about 0.1 V across Rs
XRs   ns VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.4                $ sets I = dVgs / Rs = 5 uA (about 24 kOhm); poly sets the corner spread
XMp1  pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                  $ diode: 1.25 uA/um, |Vgs| 1.1 V (table pfet L=1) leaves Mn2 0.3 V at ss
XMp2  n1 pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                  $ mirror of Mp1 into Mn1, 1:1
* --- outputs: 10 uA sinks, 2 units each, matched to Mn1, their gates ng behind a low-pass (Rf with the output gates'
* 0.14 pF: 400 kHz). The core's flicker noise was two thirds of vc's noise at 1 MHz without it (vi_noise tt): all
* downstream currents are proportional to these. On wake Mbyp ties ng to n1 until the bias_ok timer's first inverter
* falls (tb), so the low-pass costs no settling; Mdum (gate bias_ok, the complement of tb) takes back Mbyp's release
* charge, which alone moved ng by 1.5 mV (1.5 % of the current, decaying over 0.4 us).
XMocp ibias_cp ng VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ 2 units = 10 uA to the pump; Vdsat about 0.15 V
XModc ibias_dac ng VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ 2 units = 10 uA to the DAC
XRf   n1 ng VSS sky130_fd_pr__res_xhigh_po_0p35 l=300                $ about 3 MOhm: 400 kHz with the output gates (no added cap: n1 carries ng on wake)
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
XCt   t VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8                        $ about 130 fF: 1 uA takes it from 0 to the threshold (0.9 V) in about 110 ns
XMrt  t enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ standby: Ct discharged, bias_ok low
XMt1n tb t VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                 $ first inverter long: little crowbar current on the slow ramp
XMt1p tb t VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                 $ twice the nfet: threshold near VDD/2
XMt2n bias_ok tb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ output inverter: drives refbuf's gate and the logic (tens of fF)
XMt2p bias_ok tb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94        $ 2x nfet width
.ends bias
