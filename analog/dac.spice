* dac: 7-bit current-switching preset DAC, I_dac = I_lsb (code + K0) with I_lsb = I_x / 144 and K0 = 131, so codes
* 8..119 span a ratio of 1.80 (LR-2 redesign: the first cut's 2.76 ran the top of every band into the flat part of the
* ring's curve, where the loop's reach fell under 4 % at band 7 code 119 at ss; ring bench design runs of that change),
* with bands 0 and 1 overlapping (ring bench: band_overlap) (architecture: preset, frequency plan DR-6).
* Span 1.80: with the dcell's LVT pair the ring's top no longer flattens where the tails leave saturation (the reason
* the span was 1.60, design review of the drawn ring RR-2), and at 1.60 band 0 code 119 came 5.8 MHz above band 1
* code 8 at ff, 1.71 V, 105 C, low passives (band_overlap at that crossing; design run build/x/base_range_ff_171_105_low
* of the range work): the wider span keeps every band pair overlapping at every crossing (signoff/crossings.toml).
* dac_transfer at 1.80 (the DAC alone from an ideal 160 uA I_x; design runs build/x/deck/dac of the range work, tt /
* ss / ff): I_lsb 1.123 / 1.128 / 1.119 uA, K0 131.0 / 131.2 / 131.0 LSB, span 1.799 / 1.797 / 1.799, monotonic;
* supply 316 / 441 uA at codes 8 / 119, tt; settled to 0.5 LSB 9.0 / 5.4, 9.7 / 6.6, 8.3 / 4.4 ns after the
* calibration's steps 63 -> 8 / 8 -> 119 at tt / ss / ff, every step at most 10.0 ns.
* Its reference I_x comes from vi (I_x = I_0 (1 + a (vctrl - vmid)), 160 uA at vmid), so I_dac carries the loop's
* correction as a factor: the tuning is multiplicative (LR-2). 289 uA at code 127, vctrl = vmid, and only the used
* bits' current at a lower code (the budget's 0.15 mA is exceeded by design: every current of the tuning chain is 8
* times the first cut's for its noise, LR-4; the power row of 12 mW has the room).
* Ports: c6..c0 (code, 1.8 V CMOS, c6 = MSB), ibias (diode-connected pfet here; vi's iref SINKS I_x from it), en (low =
* standby: the unit gates are pulled to VDD, every source off), iout (SOURCES I_dac into vi's iin, an nfet diode of
* 16 tail units at about 0.8 to 1.0 V; iout must stay below VDD - 0.7 V).
* Knobs (device multipliers, unit pfet W=0.42 L=0.5, 8 units a LSB): I_lsb = 8 I_x / m(Mref) (m = 1152); K0 =
* m(Mk0) / 8 = m(Mok) / 8 (131); bit k is m = 8 x 2^k units and switches.
* Switching (CR-4): each bit's units feed node dk, which a pfet switch passes to iout while the code bit is 1; while it
* is 0 the switch is off and the bit's units carry nothing (dk rises to VDD, the units sit at Vsd = 0), so an unused
* bit costs no current while the code is static. The first cut steered an unused bit's current to VSS through a twin
* switch, so the array drew its full 376 uA at every code (0.53 mA with its reference at band 4 code 30, tt: design
* review, CR-4); now only I_dac = (code + K0) I_lsb and its reference: supply 544 -> 399 uA at code 30, 544 -> 366 uA
* at code 8 (dac_transfer at tt, the DAC alone from an ideal 160 uA I_x; design runs build/run/dac0/tt, dac1/tt),
* I_dac within 0.006 uA of the first cut's at every code, still monotonic. A bit that turns on moves its dk by about
* 1 V, whose charge (and the units' Cgd onto ibias) the array takes up within 10 ns at 63 <-> 64 (every bit flips)
* and within 11 ns after the calibration's span 63 -> 8 and 8 -> 119 (dac_transfer, above). The slow creep that
* earlier runs read for about 100 ns after those steps was trapezoidal integration's undamped ringing on the kit
* devices' body-resistor nodes, set off by the bench's ideal code steps, not the circuit (docs/failures.md, the DAC's
* settling); a preset changes only while the loop is held.
* Noise (LR-4): relative current noise falls as 1 / (units) at a fixed unit and current density, so the array has 8
* units a LSB (the first cut had 1): the DAC's units and reference were 11 % of the chain's noise over 1-50 MHz at tt
* (chain .noise run, band 4 code 50, build/run/hC/base_tt) and are 8 times lower in power now, with vi's.
* Sizes: the unit is small so that the whole array (3216 units, about 4.4 pF
* of gate on ibias (estimate), against vi's 8 times
* larger I_x mirror: the node's pole is the first cut's) settles fast on wake and
* after a step of vctrl (it is inside the loop now: ring bench design run, tt, vc settled in about 15 ns after a 0.4 V
* step of vctrl); it runs at 0.33 uA/um, gm/ID about 15 (table pfet L=0.5), so unit mismatch is large (estimate:
* sigma about 15 % a unit from Avt 5 mV um). The nominal transfer is monotonic (dac_transfer, first cut); a mismatch
* sample may not be at the MSB (estimate: sigma of the 63 -> 64 step about 1.4 LSB, under 1 % of I_dac, inside the
* loop's +-4 % range).
.subckt dac c6 c5 c4 c3 c2 c1 c0 ibias en iout VDD VSS
* --- reference diode and base
XMref ibias ibias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=1152 mult=1152 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 144 x 8 units take I_x = 160 uA from vi: I_lsb = I_x / 144 = 1.11 uA (8 units a LSB at 0.139 uA a unit); code 8 at 139/144 of I_x
XMen  ibias en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ standby: unit gates to VDD, array off
XMk0  dk ibias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=1048 mult=1048 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ K0 = 131 LSB (1048 units), always on: code span ratio (119+131)/(8+131) = 1.80 (the range at the crossings, above)
XMok  dk VSS iout VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1048 mult=1048 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ always-on switch a unit: the base units see the same drain as the bits
* --- binary units, bit k = 2^k units
XMu6  d6 ibias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=512 mult=512 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ bit 6: 64 LSB = 512 units
XMu5  d5 ibias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=256 mult=256 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ bit 5: 32 LSB = 256 units
XMu4  d4 ibias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=128 mult=128 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ bit 4: 16 LSB = 128 units
XMu3  d3 ibias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ bit 3: 8 LSB = 64 units
XMu2  d2 ibias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ bit 2: 4 LSB = 32 units
XMu1  d1 ibias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ bit 1: 2 LSB = 16 units
XMu0  d0 ibias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ bit 0: 1 LSB = 8 units
* --- switches: to iout when ck = 1 (gate ckb low), off when ck = 0; one minimum switch a unit (m = 2^k), so every
* unit's drain sits at the same switch |Vgs| and the bits add without a step error
XMo6  d6 c6b iout VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=512 mult=512 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ bit 6: 512 minimum switches (one a unit), same current density as every other unit
XMo5  d5 c5b iout VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=256 mult=256 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ bit 5: 256 minimum switches (one a unit), same current density as every other unit
XMo4  d4 c4b iout VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=128 mult=128 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ bit 4: 128 minimum switches (one a unit), same current density as every other unit
XMo3  d3 c3b iout VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=64 mult=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ bit 3: 64 minimum switches (one a unit), same current density as every other unit
XMo2  d2 c2b iout VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ bit 2: 32 minimum switches (one a unit), same current density as every other unit
XMo1  d1 c1b iout VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ bit 1: 16 minimum switches (one a unit), same current density as every other unit
XMo0  d0 c0b iout VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ bit 0: 8 minimum switches (one a unit), same current density as every other unit
* --- code inverters (ckb for the iout switches)
Xi6 c6 c6b VDD VSS dac_inv
Xi5 c5 c5b VDD VSS dac_inv
Xi4 c4 c4b VDD VSS dac_inv
Xi3 c3 c3b VDD VSS dac_inv
Xi2 c2 c2b VDD VSS dac_inv
Xi1 c1 c1b VDD VSS dac_inv
Xi0 c0 c0b VDD VSS dac_inv
.ends dac

* dac_inv: code inverter, drives one bit's iout switches (8 to 512 unit gates, up to about 0.4 pF at bit 6: 4x minimum
* for edges of about 1 ns; a preset changes only while the loop is held)
.subckt dac_inv a y VDD VSS
XMn y a VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94                 $ 4x minimum: the load is up to 512 switch gates
XMp y a VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3                   $ 2x nfet width, balanced edges
.ends dac_inv
