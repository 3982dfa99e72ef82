# snoozelock

A multiplying DLL (MDLL) on SKY130 at 1.8 V, transistor-level clocking IP that makes the forwarded clock of a
chiplet die-to-die link: 600, 700 or 800 MHz (N = 6, 7, 8) from a 100 MHz reference. A differential ring of an
injection mux and three delay cells runs free for N - 1 cycles; on the N-th the mux takes the reference edge in
place of the ring's own, so the ring's jitter never accumulates past one reference period. A charge-pump loop trims
the ring's period so that the replaced edge and the reference edge coincide; bands and a 7-bit preset DAC put the
ring near its target before the loop closes. Between bursts it sleeps and keeps its codes.

Status: first-cut transistors of every block; the whole transistor loop locks at tt, ss and ff in the loop bench,
with its controls driven by sources; static phase error and spur are not met yet (a ref/fb path skew), and the
logic, the loop model, the layout and the flow come in later issues (see signoff/pending).

## Block diagram

```
 refin (50 ohm, 0.3 ns edges, 1 pF pad) -> refbuf -+-> ref_p/ref_n ---------------> injmux (ref input)
                                                   +-> refclk (logic clock, held low until bias_ok)
  injmux --> dcell1 --> dcell2 --> dcell3 --+--> fb_p/fb_n --> injmux (fb input)
     ^ sel (T/2 window)  | mx (mux out)     +--> outbuf --> clkout --> sky130_fd_sc_hd__inv_16 + 20 fF
     |                   v                  +--> selcnt (TSPC /N, inj_en, start_n) --> sel, pd_en, divout
  pfd (tri-state, pd_en and loop_en; ref against fb at the mux inputs) --> up/dn --> cp --> vctrl (loopcap 2 pF)
  vctrl, vmid --> vi <-- dac <-- C[6:0]        vi --> vc (tail bias of the delay cells and the mux)
  bias --> ibias_cp, ibias_dac, vmid, bias_ok
```

Blocks, one file each in `analog/` (leaves): refbuf, injmux, dcell, selcnt, pfd, cp, loopcap, dac, vi, bias,
outbuf; levels above: `analog/ring.spice` (injmux and three dcell) and `analog/mdll_core.spice` (every block).
What each block may assume of its neighbours: docs/interfaces.md.

## Results

Each figure names the run that made it. "CI" is `signoff run signoff/mdll.toml` as `.ci/run` runs it (the three
corners of the specification: tt 1.8 V 27 C, ss 1.71 V 105 C, ff 1.89 V -40 C, schematics with first-cut wire
loads; no layout yet). Figures marked "design run" come from `python3 benches/run.py loop --corner tt` run by hand.
The specification's limits stand beside them; a miss is listed, with its reason, in signoff/pending.

| Requirement (row) | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest usable frequency, band 0 code 8 (range_low) | at most 600 MHz | 382 | 379 | 395 | CI, bench ring |
| Highest usable frequency, band 7 code 119 (range_high) | at least 800 MHz | 1305 | 1106 | 1604 | CI, bench ring |
| Least band overlap (band_overlap) | at least 10 MHz | 74.6 | -117.7 (missed) | 137 | CI, bench ring |
| Loop reach from mid-supply (loop_range) | at least 4 % | not measured (missed) | not measured | not measured | CI, bench ring |
| Output duty cycle (duty) | 45 to 55 % | 49.4 | 49.7 | 49.4 | CI, bench outbuf |
| Duty under mismatch, 20 seeds (duty_mismatch) | 45 to 55 % | 46.3 to 50.9 | - | - | CI, bench outbuf |
| Standby current (standby) | at most 20 uA | 0.025 | - | - | CI, bench standby |
| Transistor loop settles within 10 ps (lock_typical, lock) | at most 1000 ns | 90.5 | 20.6 (start too small, see below) | 70.4 | CI, bench loop |
| Locked output frequency, last 20 reference cycles (count) | 799.92 to 800.08 MHz | 799.999 | 800.000 | 800.002 | CI, bench loop |
| Static phase error (static_phase_error) | at most 25 ps | 86.0 (missed) | 48.6 (missed) | 82.9 (missed) | CI, bench loop |
| Reference spur at 800 MHz (ref_spur) | at most -32 dBc | -21.7 (missed) | -25.5 (missed) | -22.6 (missed) | CI, bench loop |
| Power in lock at 800 MHz (power) | at most 12 mW | 3.74 | - | - | CI, bench loop |
| Model against transistors on the step (step_match), bandwidth, jitter, relock, preset error | see the specification | not built (the model, next issue) | | | - |
| Logic bench, reset test, the logic's flow | see the specification | not built (next issues) | | | - |

Loop inputs that the same runs printed (CI, bench loop, tt): pump current 158.5 uA with 0.026 % up/down mismatch
over vmid +-0.1 V; PFD reset overlap t_ov 0.306 ns (0.423 at ss); preset band 2, code 50.5 by the calibration's
line fit; ring gain (1/f) df/dvctrl 0.36 /V; the loop settles with fb 118 ps ahead of ref at the mux inputs (the
path skew behind the static phase error, docs/failures.md); per-cycle loop gain after the 100 ps step g = 0.22
(4.0 MHz). At ss the calibration put 800 MHz at band 2 code 8, the slow-side start code was clamped at 16, and the
run started only 28 ps from its settled error, under the 100 ps that the check asks: listed in signoff/pending.
CI's whole `signoff run` took 1703 s, and 1492 s in a second run with the same figures, on 8 cores (.ci/run on a
clean clone of commits ed8dc5d and d48fbc6).

The lock transient at tt (design run of `python3 benches/run.py loop --corner tt`, the code and the figures of the CI
run above; error at the mux inputs, then the 100 ps reference step at 330 ns): docs/plots/lock_tt.png, drawn by
benches/run.py's plot_lock.

What is built and what is not: every block is first-cut transistors and the loop closes at every corner that the
loop bench runs, with its controls driven by sources (the logic comes with the next issue). Not built yet, and
listed in signoff/pending: the loop model and its bench (bandwidth, jitter, relock, preset error, the model's
match on the step), the logic and its flow, the drawn cells, the four faults.

## On a fresh machine

The project needs ngspice, the SKY130 kit under `$PDK_ROOT` and the sign-off tool `signoff` (all on the machine's
kind); Python packages are in requirements.txt.

    make loop    # the main job: the whole transistor loop at tt, N = 8, on the embedded defaults
    make test    # the tests: pytest, then `signoff run` whole on each configuration in signoff/

`make loop` makes a venv of the checkout with requirements.txt (build/venv), prints the loop's inputs and figures
and writes the lock transient to build/run/loop_tt/lock.png (the loop bench took 18 to 21 minutes a corner in the CI
run of commit d48fbc6).
`make test` ends, for each configuration, with the sign-off's verdict line: only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list of what is not met or not
built yet, which CI prints. `.ci/run` installs what the project uses and runs `make test`.

## Layout of the project

| Folder | What |
|---|---|
| analog/ | one block a file, hand-written SPICE; ring and mdll_core above the leaves |
| benches/ | plain ngspice decks: the sign-off benches (ring, outbuf, standby, loop_*) and each block's own |
| model/ | spice.py (corners, netlist, runs), run.py (the loop bench), measure.py (counting, duty, phase error, spur, loop gain), post.py, tables.py (`make tables`: gm/ID and delay tables) |
| signoff/ | mdll.toml (the configuration), mdll.limits.toml (the locked specification), pending |
| tests/ | pytest of the measurement code; cases/ (generated by tests/cases/make_cases.py) |
| docs/ | interfaces, failures, the review table, plots |
