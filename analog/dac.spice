* dac: 7-bit current-switching preset DAC, I_dac = I_lsb (code + K0) with I_lsb = I_x / 144 and K0 = 176, so codes
* 8..119 span a ratio of 1.60 (LR-2 redesign: the first cut's 2.76 ran the top of every band into the flat part of the
* ring's curve, where the loop's reach fell under 4 % at band 7 code 119 at ss; ring bench design runs of this change),
* with bands 0 and 1 still overlapping (ring bench: band_overlap) (architecture: preset, frequency plan DR-6).
* Span 1.60, not 1.80 (design review of the drawn ring, RR-2): code 8's current is the same as at 1.80 ((8 + K0) / 144
* = 138 / 108 exactly; vi_gain reads I_vc 0.4 % higher at each corner), code 119's 11.1 % lower, so the drawn ring's top point (band 7 code 119) sits below the
* current where its tails leave saturation at ss, while band 0 code 8 (range_low, and mux_skew's slow point) does not
* move. At 1.80 the ring bench at ss read loop_range 3.80 % at band 7 code 119 (design run build/run/rr1/ring_ss).
* dac_transfer at 1.60 (design runs build/run/rr1/blk2/dac_transfer_*, tt / ss / ff): I_lsb 1.123 / 1.128 / 1.119 uA,
* K0 176.0 / 176.2 / 176.0 LSB, span 1.603, monotonic; supply 367 / 491 uA at codes 8 / 119, tt (366 / 532 at 1.80,
* build/run/rr1/blk0d); settled to 0.5 LSB 9.8 / 6.6, 10.5 / 7.7, 9.0 / 5.3 ns after the calibration's steps 63 -> 8 /
* 8 -> 119 at tt / ss / ff, every step at most 10.7 ns (design runs build/run/blk/bench_* of the DAC's settling). vi_step at tt: I_vc settles to 0.2 % in 9.4 / 12.7 ns after the code steps 8 -> 119 / 119 -> 8
* (8.2 / 10.9 ns at 1.80; build/run/rr1/blk2, blk0): the array's gate on ibias is 22 % larger. Ring figures at 1.60:
* docs/failures.md, "One DC solution and the range at ss".
* Its reference I_x comes from vi (I_x = I_0 (1 + a (vctrl - vmid)), 160 uA at vmid), so I_dac carries the loop's
* correction as a factor: the tuning is multiplicative (LR-2). 337 uA at code 127, vctrl = vmid, and only the used
* bits' current at a lower code (the budget's 0.15 mA is exceeded by design: every current of the tuning chain is 8
* times the first cut's for its noise, LR-4; the power row of 12 mW has the room).
* Ports: c6..c0 (code, 1.8 V CMOS, c6 = MSB), ibias (diode-connected pfet here; vi's iref SINKS I_x from it), en (low =
* standby: the unit gates are pulled to VDD, every source off), iout (SOURCES I_dac into vi's iin, an nfet diode of
* 32 tail units at about 0.8 V; iout must stay below VDD - 0.8 V).
* Knobs (device multipliers, unit pfet W=0.42 L=0.5, 8 units a LSB): I_lsb = 8 I_x / m(Mref) (m = 1152); K0 =
* m(Mk0) / 8 = m(Mok) / 8 (176); bit k is m = 8 x 2^k units and switches.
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
* Sizes: the unit is small so that the whole array (3576 units since the span went to 1.60, 2920 before, about 4.9 pF
* of gate on ibias (estimate), against vi's 8 times
* larger I_x mirror: the node's pole is the first cut's) settles fast on wake and
* after a step of vctrl (it is inside the loop now: ring bench design run, tt, vc settled in about 15 ns after a 0.4 V
* step of vctrl); it runs at 0.33 uA/um (0.44 before the span went to 1.60), gm/ID about 15 (table pfet L=0.5), so unit mismatch is large (estimate:
* sigma about 15 % a unit from Avt 5 mV um). The nominal transfer is monotonic (dac_transfer, first cut); a mismatch
* sample may not be at the MSB (estimate: sigma of the 63 -> 64 step about 1.4 LSB, under 1 % of I_dac, inside the
* loop's +-4 % range).
.subckt dac c6 c5 c4 c3 c2 c1 c0 ibias en iout VDD VSS
* --- reference diode and base
XMref ibias ibias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=1152 mult=1152 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 144 x 8 units take I_x = 160 uA from vi: I_lsb = I_x / 144 = 1.11 uA (8 units a LSB at 0.139 uA a unit); 144 with K0 = 176 keeps code 8 at 138/108 of I_x
XMen  ibias en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ standby: unit gates to VDD, array off
XMk0  dk ibias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=1408 mult=1408 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ K0 = 176 LSB (1408 units), always on: code span ratio (119+176)/(8+176) = 1.60 (RR-2: code 119 11.1 % under the 1.80 span's, code 8 the same)
XMok  dk VSS iout VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1408 mult=1408 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ always-on switch a unit: the base units see the same drain as the bits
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
