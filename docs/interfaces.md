# snoozelock: block interfaces

What each leaf block may assume of its neighbours. The plan is the architecture (blocks, ports, budgets, the window
rule); this page fixes what the plan leaves open. A block that changes an interface says so here and in its file.

## Common
- Supply 1.8 V (1.71 to 1.89), temperature -40 to 105 C. Ports: as the architecture lists them, then `VDD VSS`.
- Devices: `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8` (1.8 V; `pfet_01v8_lvt` for bias's vmid and
  tuning-current diodes, `nfet_01v8_lvt` for dcell's input pair and injmux's gate switches), `sky130_fd_pr__cap_mim_m3_1`,
  resistors `sky130_fd_pr__res_high_po_0p35` for every level or ratio (its model is linear), `res_xhigh_po` only
  where the model's zero (about 6.97 / Efac volts, Efac about 1/length) lies far past the circuit's voltages (design
  review of the drawn ring, RR-1; tests/test_analog.py holds every strip to 100 V or more); kit standard cells `sky130_fd_sc_hd__*` (port
  order as in the kit: e.g. `A VGND VNB VPB VPWR Y`) where the plan allows them (flip-flops of the PFD, logic gates
  of the counter's decode). Bulk of every nfet at VSS, every pfet at VDD unless the file says why.
- Digital controls are 1.8 V CMOS from the logic (the loop bench: the RTL through ngspice's d_cosim, below; the other
  benches: sources). `en` low = standby: the
  block draws leakage only and its outputs go to the level its file states.
- Every size carries its reason in a comment (gm/ID, delay or mismatch, from `make tables`: benches/tables.py).

## Ring-level signals (ring nodes, ref_p/ref_n, fb, ph)
Differential pairs `x_p x_n` from the delay-cell stage; near rail to rail (the stage's output low sits at its tail
node). A four-stage ring at 800 MHz has stage delays of T/8 = 156 ps, so its nodes are nearly sinusoidal: first cut
at tt (ring helper's run, 776 MHz): high 1.78 V, low 0.48 V, crossing of x_p and x_n at 0.88 V, 10-90 % edges of
370 to 510 ps. Receivers (selcnt, pfd, outbuf) therefore time the differential crossing of x_p and x_n (a
differential stage or cross-coupled pair on both wires), not a single-ended threshold, work for a high of 1.4 V to
VDD and a low of 0.1 to 0.7 V with edges up to 600 ps, and load each pin with at most 5 fF.
ref_p/ref_n from refbuf share the ring's levels (high VDD, low 0.42 V at tt) but not its edges (53 to 102 ps against
the ring's 170 to 470 ps): refbuf's last stage is a CMOS-driven differential pair with poly loads, not a ring stage
(refbuf's file). So nothing compares ref with fb directly: the PFD compares the injected edge with the ring's own edge
one stage after the mux (pfd, below).

## Ring (analog/ring.spice: injmux + 3 dcell, wire-load caps)
Order: injmux -> dcell1 -> dcell2 -> dcell3; dcell3's `out_n` is the net `fb_p` and its `out_p` is `fb_n` (the twist
that makes four non-inverting stages oscillate). injmux passes `ref` when `sel_p` is high, else `fb` (also when neither select is high), without
inversion. With stage delay d = T/8, rising edges relative to a rising edge of fb_p at time 0:
mux out_n at -3d, dcell1 out_n (= ph_n) at -2d, dcell2 out_n at -d, fb_p at 0, mux out_p at +d, ph_p at +2d.
So ph_n is high from -T/4 to +T/4 around each fb_p rising edge: the select window of the plan. The mux output
`mx` is one stage earlier (-3T/8 to +T/8); selcnt may take its window from mx so that its own gate delay (about one
stage) centres the window (second review, case 1).

Ring ports: `ref_p ref_n sel_p sel_n vc p2 p1 p0 en fb_p fb_n mx_p mx_n ph_p ph_n VDD VSS`.
injmux gets `vc p2 p1 p0 en` beyond the plan's ports: it is the ring's fourth stage, and its tail follows the same
control and band legs so that all four stage delays track.

## Tuning chain: bias -> vi (I_x) -> dac -> vi's diode -> vc -> tail legs (multiplicative, LR-2)
- `vc` is the gate voltage of an nfet_01v8 diode in vi of 16 tail units (the *tail unit*: W = 1 um, L = 0.5 um),
  behind vi's Mrvc (an nfet in triode: a noise low-pass with the tails' gates); every tail leg of injmux and dcell is made of the same unit
  at the gate vc, so a leg of m units carries m * I_vc.
- Band legs: tail = (B0 + 1*p0 + 2*p1 + 4*p2) band units times the stage's multiplier M (ring's file says B0 and M);
  every band weight (legs, leg switches, load slices and their switches) is m copies of one unit (LR-3).
- I_vc = I_dac(code) x (1 + a (vctrl - vmid)): vi makes the DAC's reference current I_x = I_0 (1 + a (vctrl - vmid))
  from bias's ibias_dac and sinks it from the DAC's `ibias` pin (vi's `iref`); the DAC sources
  I_dac = I_x (code + K0) / m(Mref) into vi's diode (`iin`). The relative gain a, and so the loop gain, is the same
  at every band and code; I_x stays between 0.2 and 1.8 I_0 whatever vctrl does (a floor: no ring stops).
- vi ports: `vctrl vmid ibias iref iin en vc` (ibias: a pfet diode that bias sinks 4 I_t, 80 uA at tt, from; iref:
  sinks I_x = 160 uA at vmid at tt; iin: the diode the DAC feeds; vc: the tails' gate). dac ports unchanged (its `ibias` now takes
  I_x from vi's iref, its `iout` feeds vi's iin). mdll_core: `Xdac ... iref en idac`, `Xvi vctrl vmid ibias_dac iref
  idac en vc`.
- en low: vc and the diode pulled to VSS (ring stops, tails off); I_vc about 0.
- Built: I_dac = I_x (code + 131) / 144 (dac.spice), codes 8..119 span 1.80, into 16 tail units: I_vc 9.83 / 13.7 /
  17.6 uA at codes 8 / 64 / 119 with vctrl at vmid at tt (8.0 / 11.2 / 14.3 at ss, 12.2 / 17.0 / 21.8 at ff);
  relative gain a = 0.60 / 0.63 / 0.58 /V at code 64 at tt / ss / ff (tuning chain DC, design runs build/x of the
  range work).
- vi's input pair is the native sky130_fd_pr__nfet_03v3_nvt (thick oxide, run at 1.8 V): with vmid = 0.9 V and
  vctrl down to 0.5 V no 1.8 V nfet leaves headroom for a tail, and a pfet pair would need its source above VDD at
  1.3 V. It is the one device of the core that is not a 1.8 V device.

## Bias
- `ibias_cp`, `ibias_dac`: the bias block sinks 10 uA (pump) and 4 I_t (vi) (nfet mirror outputs in bias) from the
  consumer's pin. The pump's follows the beta multiplier's I_p (rises with temperature); vi's follows the tuning current
  I_t = Vgs / Rc (20 uA at tt; higher where the ring is slow: cold, slow transistors). The
  consumer has a diode-connected pfet at its `ibias` pin and mirrors from it. Within 5 % of their settled value
  150 ns after en rises; under 1 uA in all when en is low.
- `vmid`: mid-supply from 10 kOhm or less (the plan, DR-4), from two matched pfet_01v8_lvt diodes in series, each in
  its own n-well (LR-7: one solution over the rails); `bias_ok` high (CMOS) once the currents are settled.
- `ibias_dac` now feeds vi's `ibias` (vi makes the DAC's reference from it).

## selcnt
`ck_p ck_n` = fb, `ph_p ph_n` = the ring phase it times the window from (mx or ph), `ref` = refclk (CMOS).
`sel_p sel_n` drive the injmux select (CMOS levels, complementary). start_n low overrides inj_en: the counter is
held in reset and the mux on ref (second review, case 2); a flop on ref releases it at the next reference rising edge.
`pd_en` is the PFD's window (CMOS), open at least 250 ps before the fb_p edge and closed after the PFD's reset ends:
the PFD asks it high until at least 0.5 ns after the later of the two edges, and low again before the next fb_p
rising edge (closing it while the PFD is resetting is allowed).
`divout` is the counter's output (one pulse a division) for the logic's frequency sampler.
Second cut (selcnt helper's runs of benches/selcnt_ring.sp with the real ring): each window receiver joins an
inverter on an mx wire with one on the fb wire of the same sense (whose crossing comes T/8 earlier), so the window
opens 270 to 308 ps before the fb_p edge at tt, ss and ff (800 MHz) and still ends on mx; the counter is clocked
from the window receiver; the receivers carry no en, so standby is leakage only while every ring wire sits at VDD
(which the ring guarantees); sel_p/sel_n drive about 35 fF each (the mux's select switches).
Select handover (this landing, review of the calibrated loop, CR-5): sel_n = S2.!sel_p + !S2.an.start_q, so until
the start latch S2 is set sel_n is timed by its own receiver as in the first cut (the free-running start at bands 0
and 1), and once it is set sel_n is the complement of sel_p; S2 changes only while the window is shut.

## pfd
Ports `ref_p ref_n fb_p fb_n` (ring-level differential), unchanged; what drives them changed (design review LR-1):
mdll_core wires `ref_p ref_n` to dcell1's output ph and `fb_p fb_n` to repd, the output of a replica held on fb (a
replica injmux with its select tied to fb and its ref inputs on ref, into a replica dcell1 loaded by dcell2's
input pair alone on two tail units at vc, with 3 fF more on each repd wire for the real pair's Miller charge: CR-4). In the window ph carries the injected reference edge as the ring takes it up; repd carries the ring's own
edge as ph would have had it with no injection; both are ring-stage edges, so the PFD's two identical receivers
read them alike (within 3 ps of the crossings, benches/mux_match.py, tt and ss) whatever the mux's ref and fb paths
or the edges of refbuf and the ring. Not yet enough: the injected edge still moves the later stages, so the PFD's
zero sits 31 to 35 ps off the ring's own edge measured at fb (benches/loop_pfd.sp: pfd_offset_ps at tt, ss, ff).
The compared edges come one stage (T/8) after mx, T/4 after the fb_p edge; pd_en stays open at least 0.6 ns after
them (benches/selcnt_ring.sp, tt). Compares only while `pd_en`, `loop_en` and `en` are high.
`up upb dn dnb` CMOS to the pump; `pd_wide` is held from one comparison to the next (second review, case 4): high
when the last comparison's lead, of either sign, was over the threshold, an RC lag on a poly resistor read by
arbiters, so no flop's setup enters it (with xhigh poly 57 to 63 ps at tt, 66 to 73 at ss, 48 to 51 at ff: the PFD's
design sweeps build/run/sP/sw_tt5, sw_ss5, sw_ff4; now high poly, checked 0 at +-30 ps and 1 at +-100 ps by
`make pfd`); 0 while loop_en or en is low (every flop of the PFD is then at reset, so the
operating point's state is defined). The logic bench's plant takes 50 ps (tb/plant.py).
Loads this adds in the core: ph one PFD receiver (about 2.5 fF a pin); fb and ref each one more mux input pair (the
replica's); the ring (ring.spice) and the replica mux carry neutralization twins of the mux's input pairs, so an
idle pair's input edges no longer couple into the mux output.

## cp, loopcap
Icp from the pump's own strong-inversion reference (K = 4), about 176 / 196 / 160 uA up and down at tt / ss / ff
(the plan's 160 uA; rising where the ring's gain falls); `hold_mid` high ties vctrl to vmid and turns the pump off. loopcap: 2 pF of
cap_mim_m3_1 between vctrl and VSS.

## outbuf
`in_p in_n en oe out VDD VSS`: `in_p in_n` from the ring (fb), `out` CMOS into sky130_fd_sc_hd__inv_16 with 20 fF;
`out` low when en is low. `oe` is the clock enable (design review of the drawn ring, RR-4): a flip-flop samples it on
out's falling edge, so out's first pulse after oe rises and its last before oe falls are whole, and out stays low
while oe is low; oe may change at any time (it is asynchronous to the ring). A slow clear (some nanoseconds after oe
falls) also clears the flip-flop, so that with oe low its state is known with the clock running or stopped.
mdll_core brings it out as `clk_oe`, the last port before `VDD VSS`, for the logic's `lock`; benches that read
clkout drive it high before the first reference edge (loop_tran.sp from the deck parameter T_OE), the others tie it
low (standby: low, as asleep).

## Logic (rtl/mdll_ctrl.sv): rules it keeps, from the second review of the plan
- PRESET order: start_n low overrides inj_en in selcnt (the mux stays on ref); inj_en is released no later than the
  reference edge that starts the ring (case 2). The transistor loop bench takes every control from the RTL (below)
  and so runs the logic's own order: N and codes on the edge that enters PRESET, start_n on the fifth edge after it,
  inj_en on the falling edge after that, loop_en and hold_mid on the sixth, which starts the ring.
- Lock and loss of lock accept a sampler count within one of the expected value (case 3): the window's edges cross
  from the refclk domain into the divout domain and may each land one divout cycle early or late.
- pd_wide is sampled on refclk's falling edge (case 4): the PFD holds it from one comparison to the next.
- The failed-calibration state is a named state and honours sleep: en falls; when sleep falls, calibration runs
  again (case 5).
- Choices the plan left open, as the RTL makes them (rtl/mdll_ctrl.sv; each has a case in tb/test_mdll_ctrl.py):
  CTRL's N select 0, 1, 2 is N = 6, 7, 8 (3 reads as 8; N = 8 after reset). A preset fails when it sees no 64 quiet
  cycles within 2 us (200 reference cycles), reads a wrong count, or has not locked within 10 us; the second failed
  preset in a row goes to CAL. The lock flag waits for a full 256-cycle count, so it lags the loop by up to about
  2.7 us: the relock row is judged on the loop's phase error (the model), not on the flag. cal_done is 0 after a
  failed calibration; an N write in FAILED goes to PRESET if that N has stored codes, a recalibrate request to CAL.
- CTRL bit 3, preset at wake (reads back; rst_n clears it): WAIT goes to PRESET with N's stored codes, no calibration,
  when they are valid (a write of N's C or P marks the pair valid, as an override does): a fast boot from codes saved
  elsewhere and written in registers 2 to 7 before WAIT's 32 edges end. cal_done stays 0 (no calibration ran); a
  stored code that does not lock fails two presets and calibrates, as any preset does; a recalibrate request still
  calibrates; with no valid codes for N, WAIT calibrates (tb/test_mdll_ctrl.py, wake_preset_from_written_codes).

## The RTL in the transistor loop (benches/loop_tran.sp, tb/loop_ctrl.sv)
- The loop bench's controls (en, n1 n0, p2..p0, c6..c0, inj_en, start_n, loop_en, hold_mid) come from mdll_ctrl in
  the bench wrapper tb/loop_ctrl.sv, compiled by Icarus into the run folder with N and the start codes as parameters
  (benches/run.py, compile_ctrl) and run by ngspice's d_cosim (simulation "ivlng"): one input vector (refclk, divout,
  pd_wide through adc_bridges at VDD/2, 10 ps) and one output vector (dac_bridges at the corner's VDD, 50 ps edges);
  the logic's clock-to-output is d_cosim's delay, 0.35 ns (sky130_fd_sc_hd__dfrtp_1 at tt_025C_1v80, 0.05 ns clock
  slew, 9 fF). clk_oe stays a source: the logic's lock comes after 64 quiet comparisons and a full count, past the
  run's end.
- d_cosim holds its outputs at 0 through the operating point (it does not step the Verilog before the first time
  step), so the wrapper puts out en, n1 and hold_mid inverted (their reset level is high) and XSPICE inverters (1 ps,
  the bench's, not gates of the part) turn them back: the operating point holds the logic's reset state, which the
  bench checks with selcnt's and the PFD's storage nodes (LR-7). Icarus's simulation can't be started twice in one
  ngspice, so the deck runs no separate op: op.raw is the transient's first point (linearize on the print step).
- The wrapper runs the logic's reset release and its 32-edge wake wait on a bench clock of its own (0.2 ns), writes the
  start codes and CTRL (N, bit 3), and hands the logic's clock to refclk after WAIT's 31st edge, both clocks low, so
  that the reference's first edge (10 ns) enters PRESET as in the part; the ring starts on its seventh (70 ns). The
  analysis finds that edge in the run (benches/run.py, preset_order: the first reference edge at the mux after
  start_n rises) and counts the start, the step, clk_oe and the settled window from it; a start off the plan, a
  control off its reset level at the operating point, a control switching twice, codes that end elsewhere or change
  less than 50 ns before start_n, or the releases out of order print FAIL lines.
- For the flow: the standby flop's asynchronous clear comes through a gate from pins (rst_n & sleep, DR-3); the
  wake synchroniser's preset is rst_n & !stby_on; inj_en and pd_wide's sampling flops run on clk_ref's falling edge.
