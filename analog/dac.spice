* dac: 7-bit current-steering preset DAC, I_dac = I_lsb (code + K0) with I_lsb = I_x / 108 and K0 = 130, so codes
* 8..119 span a ratio of 1.80 (LR-2 redesign: the first cut's 2.76 ran the top of every band into the flat part of the
* ring's curve, where the loop's reach fell under 4 % at band 7 code 119 at ss; ring bench design runs of this change),
* with bands 0 and 1 still overlapping (ring bench: band_overlap) (architecture: preset, frequency plan DR-6).
* Its reference I_x comes from vi (I_x = I_0 (1 + a (vctrl - vmid)), 20 uA at vmid), so I_dac carries the loop's
* correction as a factor: the tuning is multiplicative (LR-2). Budget 0.15 mA (47 uA at code 127, vctrl = vmid).
* Ports: c6..c0 (code, 1.8 V CMOS, c6 = MSB), ibias (diode-connected pfet here; vi's iref SINKS I_x from it), en (low =
* standby: the unit gates are pulled to VDD, every source off), iout (SOURCES I_dac into vi's iin, an nfet diode of
* 4 tail units at about 0.8 V; iout must stay below VDD - 0.8 V).
* Knobs (device multipliers, unit pfet W=0.42 L=0.5): I_lsb = I_x / m(Mref) (m = 108); K0 = m(Mk0) = m(Mok) (130);
* bit k is m = 2^k units and switches.
* Steering: each bit's units feed node dk, which a pair of pfet switches sends to iout (code bit 1) or to VSS (0).
* Both switches sit in the same place (gate at VSS, source dk), so dk barely moves when a bit flips.
* Sizes: the unit is small so that the whole array (365 units, about 0.5 pF of gate on ibias) settles fast on wake and
* after a step of vctrl (it is inside the loop now: ring bench design run, tt, vc settled in about 15 ns after a 0.4 V
* step of vctrl); it runs at 0.44 uA/um, gm/ID about 15 (table pfet L=0.5), so unit mismatch is large (estimate:
* sigma about 15 % a unit from Avt 5 mV um). The nominal transfer is monotonic (dac_transfer, first cut); a mismatch
* sample may not be at the MSB (estimate: sigma of the 63 -> 64 step about 1.4 LSB, under 1 % of I_dac, inside the
* loop's +-4 % range).
.subckt dac c6 c5 c4 c3 c2 c1 c0 ibias en iout VDD VSS
* --- reference diode and base
XMref ibias ibias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=108 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 108 units take I_x = 20 uA from vi: I_lsb = I_x / 108 = 0.185 uA
XMen  ibias en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ standby: unit gates to VDD, array off
XMk0  dk ibias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=130 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ K0 = 130 units, always on: code span ratio (119+130)/(8+130) = 1.80
XMok  dk VSS iout VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=130 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ always-on switch a unit: the base units see the same drain as the bits
* --- binary units, bit k = 2^k units
XMu6  d6 ibias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ bit 6: 64 units
XMu5  d5 ibias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ bit 5: 32 units
XMu4  d4 ibias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ bit 4: 16 units
XMu3  d3 ibias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ bit 3: 8 units
XMu2  d2 ibias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ bit 2: 4 units
XMu1  d1 ibias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ bit 1: 2 units
XMu0  d0 ibias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ bit 0: 1 unit
* --- steering switches: to iout when ck = 1 (gate ckb low), to VSS when ck = 0 (gate ck low); one minimum switch a
* unit (m = 2^k), so every unit's drain sits at the same switch |Vgs| and the bits add without a step error
XMo6  d6 c6b iout VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ bit 6: 64 minimum switches, same current density as every other unit
XMz6  d6 c6 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ twin to VSS: dk stays put when the bit flips
XMo5  d5 c5b iout VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ bit 5: 32 minimum switches, same current density as every other unit
XMz5  d5 c5 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ twin to VSS: dk stays put when the bit flips
XMo4  d4 c4b iout VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ bit 4: 16 minimum switches, same current density as every other unit
XMz4  d4 c4 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ twin to VSS: dk stays put when the bit flips
XMo3  d3 c3b iout VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ bit 3: 8 minimum switches, same current density as every other unit
XMz3  d3 c3 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ twin to VSS: dk stays put when the bit flips
XMo2  d2 c2b iout VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ bit 2: 4 minimum switches, same current density as every other unit
XMz2  d2 c2 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ twin to VSS: dk stays put when the bit flips
XMo1  d1 c1b iout VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ bit 1: 2 minimum switches, same current density as every other unit
XMz1  d1 c1 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ twin to VSS: dk stays put when the bit flips
XMo0  d0 c0b iout VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ bit 0: 1 minimum switches, same current density as every other unit
XMz0  d0 c0 VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ twin to VSS: dk stays put when the bit flips
* --- code inverters (ckb for the iout switches)
Xi6 c6 c6b VDD VSS dac_inv
Xi5 c5 c5b VDD VSS dac_inv
Xi4 c4 c4b VDD VSS dac_inv
Xi3 c3 c3b VDD VSS dac_inv
Xi2 c2 c2b VDD VSS dac_inv
Xi1 c1 c1b VDD VSS dac_inv
Xi0 c0 c0b VDD VSS dac_inv
.ends dac

* dac_inv: code inverter, drives one switch gate (under 2 fF); a code change settles in tens of ps
.subckt dac_inv a y VDD VSS
XMn y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                 $ minimum nfet: the load is one switch gate
XMp y a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                 $ 2x nfet width, balanced edges
.ends dac_inv
