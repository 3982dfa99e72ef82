"""Command benches of the sign-off configuration, and the README's main job.

    python3 benches/run.py loop [--corner tt] [--dir DIR] [--plot PNG] [--n 6|7|8]

`loop` (N = 8 unless --n gives another: the bench loop6 runs N = 6) picks the band and code for N by the
calibration's algorithm (model/calibration.py, the RTL's arithmetic) on the sampler counts of the transistor ring (the
four sample codes of the corner's two first bands at once, then one band at a time until two neighbours' lines reach
N x 100 MHz on opposite sides of code 64), takes a start
about 200 ps slow (N T - Tref at vmid: 2 %, the preset's worst error) from the sample codes' curve and checks it on
the ring (180 to 230 ps, else the curve shifted by the miss, then the secant; of two neighbouring codes that straddle
that window the slower, up to 233 ps). It then runs the whole transistor loop
(mdll_core, reference from a 50 ohm source with 0.3 ns edges and 1 pF of pad) with its controls from the RTL
(rtl/mdll_ctrl.sv in the bench wrapper tb/loop_ctrl.sv, compiled by Icarus with the start codes as parameters and run
in ngspice's d_cosim): the logic wakes on the wrapper's bench clock, takes the start codes through its registers with
CTRL's preset-at-wake bit, and the reference's first edge (10 ns) enters PRESET, whose own sequence starts the ring on
the reference's seventh edge (70 ns; preset_order finds that edge in the run and checks the order, the release times
printed). From that start edge it runs 46 reference cycles, with a reference step of 110 ps the other way at
edge 14 and the settled window on the last 20 cycles (edges 25 to 45), while two more workers measure the loop inputs
that only the analysis and the model need: the pump's current up and down against vctrl (cp_mismatch.sp), the PFD's
reset overlap and offset (loop_pfd.sp), both from the bench's start beside the band pick, the start codes' frequency
at vmid (the start check's own point) and gain (1/f) df/dvctrl, then the detector block bench at those codes
(benches/detector.py, its runs 1 and 2: the PFD's gain, the mux's pull on the reference, the charge's landing time,
the chain's step response and the capacitance at vctrl, with vctrl forced; its run 3, the curve over the loop's
errors, is `make detcurve`'s). It says on stderr what it starts, what each part is expected to take (an estimate
from the design runs, EST_MIN) and the closed loop's simulated time every 5 reference cycles (from ngspice's log);
stdout, which sign-off reads, holds its figures as `name = value`, then `note:` lines (the minutes of each part
among them), then a `FAIL:` line for each failed condition (design review of the first loop, LR-5 and LR-7; second
review, case 2): the logic's PRESET out of order at the core (preset_order), a first error under +100 ps or a step
error under 100 ps the other way, a loop that does not settle after either, the pump's net charge a cycle off zero, vctrl
outside the pump's compliance range (0.5 to 1.3 V) at any time, a false operating point at the start or at any
free-running point. A failed run does not print lock_ns and exits 1. Settled error, static phase error, spur,
count and power come from the settled window; a lock after the step that comes after the window's first edge
withholds the static phase error and spur (their rows fail). Static phase error and spur are the worse of rising
and falling clkout edges; g comes from the PFD's up and dn widths after the step (DR-7); the loop model
(model/mdll.py), built by model/params.py (the model bench's builder) from those inputs, runs the same start and
step, and step_err_pct compares its g, fitted the same way, with the transistors'.
Inside `signoff run` it takes the corner, header, netlist and folder from $SIGNOFF_*; it exits non-zero when a
simulation fails. clk_oe stays a source (the logic's lock comes after 64 quiet comparisons and a full count, past
the run's end). The corner's decks, the controls' bits and the operating-point check (LR-7; here with the RTL's
controls at their reset levels) are benches/corebench.py's, which the ring, model and match benches share; this file
is the loop bench alone.
"""
import argparse
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import detector  # noqa: E402
from corebench import (CAL_CODES, CODE_MAX, CODE_MIN, FREF, N_LOOP, NSEL as NSEL_BITS, RESET_STATE, ROOT,  # noqa: E402
                       TREF, VCTRL_HI, VCTRL_LO, Bench, check_op, import_model)
import corebench  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

CAL_FIRST_BANDS = {            # bands measured at once first (one session each), by corner: the pair whose lines
    "tt": (2, 3),              # reach 800 MHz on opposite sides of code 64, so that the walk stops on them. With the
    "ff": (0, 1),              # range work's tuning current, 16-unit diode and span of 1.80, 800 MHz lies at band 2
    "ss": (5, 6),              # code 80 at tt, band 5 code 68 at ss and band 1 code 49 at ff (sign-off run of the
}                              # range work, build/signoff/mdll/spec/loop: the walk from the old pairs measured 5, 3
                               # and 6 bands, 11.5 / 5.6 / 27.4 minutes under load). Any bands give the same pick, a
                               # nearer pair in fewer sessions
CAL_FIRST_DEFAULT = (2, 3, 4)  # a corner not in the table
CAL_F_BAND = 4                 # the first point of a band's session is sized from 600 MHz at band 4, 15 % less a band
                               # below it (as before the table, so that each band's session is the same deck)
MIN_ERR_PS = 100               # least first error of each sign, from the settled error (specification: the check; LR-5)
FIRST_ERR_PS = 200             # the slow start aimed at, N T - Tref at vmid: the preset's worst error (the preset_error
                               # row's 2 % of Tref at N = 8 is 200 ps; design review of the drawn ring, RR-4), so the
                               # loop is shown to acquire, and clkout's phases are read, from the worst start that
                               # calibration leaves. The first comparison's raw error differs from N T - Tref (the
                               # first trip from rest): +70 ps at ss, -8 ps at tt (213.6 against 143.9 ps, 125.8
                               # against 134.2 ps: the loop bench's runs of the select window timed from fb,
                               # docs/failures.md; +84 / +23 / +19 ps at ss / tt / ff on the circuits of commit
                               # 088d6d6). It was 120 (105 to 165 checked), and 270 before that: at
                               # ss the injection then pulled the ring's edge by only about 125 ps a cycle against
                               # 268 ps of slowness a cycle, and the error slipped cycles (build/run/int/loop_ss)
START_MIN_PS = 180             # the start point's measured N T - Tref must reach this, else a slower code is taken
START_MAX_PS = 230             # ... and stay under this, else a faster code is taken. The curve's first code is the
                               # fastest at least FIRST_ERR_PS slow, so the first check lands at or above 200 ps: 230
                               # lets a code step of 30 ps land (a code at band 3 moves N T - Tref by about 30 ps,
                               # int/loop_ss's calibration; 35 ps at tt band 5, build/run/S/loop_tt of the start's
                               # work)
START_CEIL_PS = 233            # where two neighbouring codes straddle the window (one slower than START_MAX_PS, the
                               # next faster than START_MIN_PS: at ff band 4 codes 56 / 57 read 231.8 / 141.9 ps, a
                               # step of 90 ps, build/run/S/loop_ff1), the slower is taken if it is under this:
                               # T/4 = 312.5 ps at 800 MHz less the first trip's +79 ps at ss (a start of 229.4 ps
                               # gave a first error of 308.0 ps raw, build/run/S/loop_ss). The select window opens
                               # about T/4 before fb, and a reference more than T/4 early cuts fb's phase to a runt
                               # (at ff a 321 ps start did not acquire in 10 cycles: second review, case 1)
OE_AT = 13                     # clk_oe rises half a reference cycle before edge 13: the logic raises it at lock (64 quiet
                               # comparisons, architecture: Logic), which the 46-cycle run can't hold, so the bench
                               # raises it after the start's lock (70 to 130 ns from the preset's worst start in the
                               # design runs build/run/S/loop_tt, loop_ss) and a cycle before the step, so that
                               # clkout_min_phase_ps covers the step and the settled window
CYCLES = 46                    # reference cycles in the closed-loop run (edges 0 to 45; at most 150)
STEP_AT = 14                   # reference edge (counted from the ring's start edge, 0) where the reference step comes:
                               # the slow start's lock has the 13 comparisons before it (lock_slow 70.0 / 100.0 /
                               # 60.0 ns at tt / ss / ff in the design runs build/run/a1, a5)
SETTLED = 20                   # the last 20 reference cycles (edges 25 to 45) are the settled window: the settled
                               # error, static phase error, spur, count, power and the pump's net charge are read
                               # there, 11 cycles after the step (a lock after the step later than the window's
                               # first edge withholds the static phase error and spur)
STEP_PS = 110                  # reference later by 110 ps: an error of the other sign of at least 100 ps at the PFD
SETTLE_TOL_PS = 10             # lock: within 10 ps of the settled phase error
VQ_BEFORE_S = 1e-9             # vctrl is read this long before each reference edge (the pump off) for its charge
STEPS_PER_PERIOD = 100         # the closed loop's largest time step, tper / 100 (12.5 ps at 800 MHz). At tper / 50 the
                               # settled error wandered by up to 8 ps from cycle to cycle at ff and tt (the pump's
                               # charge a cycle hung on where the step grid fell on its switching edges: docs/failures.md,
                               # the settled error's wander at ff), and the wander, in every correction after the step,
                               # moved step_match's fitted g: 0.451 at ff against 0.233 at tper / 100 (design runs
                               # build/run/lr_ff, lr100_ff of the model's work); at tper / 100 the widest deviation in
                               # the settled window is 0.39 / 0.71 / 0.12 ps at tt / ss / ff (lr100_tt, lr100_ss,
                               # lr100_ff), and the closed loop takes about 1.3 to 1.9 times as long (23 to 24 minutes
                               # against 12.4 to 17.4 at a load of 8 to 12 in those runs)
WORKERS = 3                    # ngspice processes of the bench at once (one thread each): the band pick's three
                               # sessions, then the closed loop beside two workers for the loop inputs
REF_FIRST_S = 10e-9            # the reference's first rising edge in the closed-loop run: after the logic's wake wait
                               # on the wrapper's bench clock (7.2 ns, tb/loop_ctrl.sv), so that this edge
                               # enters PRESET
PRESET_LEAD = 6                # reference edges from the one that enters PRESET to the ring's start edge, the RTL's
                               # PRESET (rtl/mdll_ctrl.sv, PRESET_HOLD = 5): start_n on the sixth edge, inj_en on the
                               # falling edge after it, loop_en and hold_mid on the seventh, where selcnt releases the
                               # counter. The plan places the step and clk_oe; the analysis finds the real start edge
                               # in the run (preset_order) and fails a run that started elsewhere
PRESET_HOLD_NS = 50            # N and codes held this long before start_n rises (the RTL's PRESET: 50 ns)
PRESET_TOL_NS = 0.1            # ... less this: the codes and start_n leave the logic alike, 0.35 ns after their edges
T_LOGIC_S = 350e-12            # the logic's clock-to-output in the deck (d_cosim's delay): a kit flip-flop's
                               # (sky130_fd_sc_hd__dfrtp_1, tt_025C_1v80, 0.05 ns clock slew, 9 fF: 0.35 ns)
CTRL_RESET = {"en": 1, "n1": 1, "n0": 0, "p2": 0, "p1": 0, "p0": 0, "c6": 0, "c5": 0, "c4": 0, "c3": 0, "c2": 0,
              "c1": 0, "c0": 0, "inj_en": 0, "start_n": 0, "loop_en": 0, "hold_mid": 1}
                               # the core's controls at the logic's reset (rtl/mdll_ctrl.sv: N = 8, band and code 0,
                               # en and hold_mid high): the operating point's and the run's until PRESET


def first_bands(corner):
    """The bands that the band pick measures at once first, at this corner."""
    return CAL_FIRST_BANDS.get(corner, CAL_FIRST_DEFAULT)


def oe_time(t_edge1):
    """When the closed-loop run raises clk_oe (OE_AT): half a reference cycle before reference edge OE_AT."""
    return t_edge1 + (OE_AT - 0.5) * TREF


class LoopBench(Bench):
    """The loop bench's decks at one corner: the band pick on the ring, the start check and point, the
    closed loop."""

    def __init__(self, corner, folder):
        super().__init__(corner, folder)
        self.checked = {}          # (band, code) -> the start check's figures of that point (start_check)

    def band_sessions(self, bands, pool):
        """The four sample codes of each band, measured free-running at /6 (loop open, injection off, vctrl at
        vmid), one ngspice session a band, the sessions on the pool's workers at once. Returns {band: frequencies
        at CAL_CODES in MHz}."""
        target = N_LOOP * FREF / 1e6
        # the first point of a session (code 16) may be 30 % slower than f_first: lower bands start lower
        jobs = {b: pool.submit(self.sweep, f"cal_b{b}", [(b, c, None) for c in CAL_CODES],
                               f_first_mhz=0.75 * target * 0.85 ** max(0, CAL_F_BAND - b), n=6,
                               rising=True)
                for b in bands}
        return {b: job.result() for b, job in jobs.items()}           # a failed session raises its SimError here

    def pick_band(self, pool, n=None, say=None):
        """The band and code that the calibration's algorithm (model/calibration.py, the RTL's arithmetic) picks for
        N on this corner's transistor ring, from the sampler counts (count_of) of the four sample codes of each band
        measured.

        Not every band is measured: the corner's CAL_FIRST_BANDS at once (one session each), then one band at a
        time beyond the measured ones towards the target, until two neighbouring bands' lines reach the target on
        opposite sides of code 64 (side_of_mid), or band 0 or 7 is reached. With frequency rising with band at each
        code (the ring bench's band_overlap row), the band whose line reaches the target nearest code 64 is one of
        that pair, so the algorithm on the measured bands picks what it would pick on all eight. say: progress
        (Progress). Returns (band, code), {band: frequencies at CAL_CODES in MHz}, {band: counts}."""
        say = say or quiet
        n = N_LOOP if n is None else n
        cal = import_model("calibration")
        corner = getattr(self, "corner", None)
        first = first_bands(corner)
        say(f"band pick: bands {', '.join(map(str, first))} free-running at codes "
            f"{', '.join(map(str, CAL_CODES))}, one ngspice session a band at once ({est(corner, 'pick')})")
        f_meas = self.band_sessions(first, pool)
        counts = {}
        while True:
            counts = {b: tuple(cal.count_of(f * 1e6, FREF) for f in fs) for b, fs in f_meas.items()}
            side = {b: cal.side_of_mid(cs, n) for b, cs in counts.items()}
            if any(side[b] > 0 and side.get(b + 1, 1) < 0 for b in side):
                break
            nxt = max(side) + 1 if all(s > 0 for s in side.values()) else min(side) - 1
            if not 0 <= nxt <= 7 or nxt in side:
                break
            say(f"band pick: no pair of bands around code 64 yet; band {nxt} next (one session)")
            f_meas.update(self.band_sessions([nxt], pool))
        pick = cal.calibrate(counts)[n]
        if pick is None:
            raise RuntimeError(f"calibration: no band reaches {N_LOOP * FREF / 1e6} MHz within codes "
                               f"{CODE_MIN}..{CODE_MAX} (cal_fail; counts {counts})")
        return pick, f_meas, counts

    def start_check(self, band, code, i):
        """The start codes' frequency at vmid, one point in its own session (the check of N T - Tref before the
        closed loop runs, with the point's operating point checked: LR-7). Returns MHz; the point's figures are
        kept (checked) for start_point, whose first point is this one."""
        name = f"start{i}_b{band}_c{code}"
        lines = [f"let fprev = {0.9 * N_LOOP * FREF / 1e6}"] + self._point_lines(0, band, code, None)
        figs = self.session(name, lines)
        self.check_points(name, figs, 1)
        self.checked[(band, code)] = figs
        return figs["f_0"]

    def start_point(self, band, code, dv=0.05):
        """The start codes' ring, in one session beside the closed loop: the frequency at vmid (f0) and vmid at that
        point's operating point, and the relative gain (1/f) df/dvctrl from vctrl forced to vmid -+ dv; the two
        forced points ((v, f in Hz), as the detector bench takes them) are returned too. The point at vmid is the
        start check's own (start_check: the same deck lines, so the same run) when that check ran these codes:
        then the session runs the two forced points alone, from that point's frequency."""
        vm = round(self.vdd / 2, 4)
        forced = [round(vm - dv, 4), round(vm + dv, 4)]
        name = f"start_b{band}_c{code}"
        check = self.checked.get((band, code))
        if check is None:
            lines = [f"let fprev = {0.9 * N_LOOP * FREF / 1e6}"]
            for i, vc in enumerate([None] + forced):
                lines += self._point_lines(i, band, code, vc, 0.9 if i else 0.7)
            figs = self.session(name, lines)
            self.check_points(name, figs, 3)
        else:
            lines = [f"let fprev = {check['f_0']!r}"]
            for i, vc in enumerate(forced, start=1):
                lines += self._point_lines(i, band, code, vc, 0.9)
            figs = self.session(name, lines)
            figs.update({k: check[k] for k in ("f_0", "vmid0_0", "vctrl0_0")})
            self.check_points(name, figs, 3)
        lo, hi = figs["f_1"], figs["f_2"]
        return dict(f0_mhz=figs["f_0"], vmid_v=figs["vmid0_0"], kt_rel_per_v=(hi - lo) / (2 * dv) / ((hi + lo) / 2),
                    points=((forced[0], lo * 1e6), (forced[1], hi * 1e6)))

    # --- closed loop ---------------------------------------------------------------------------------------
    def ref_pwl(self, t_edge1, cycles, step_at, step_s, edge=0.375e-9, lead=0):
        """Reference source: 0.3 ns 10-90 % edges (0.375 ns 0-100 %), 50 % duty, a late phase step at edge step_at
        counted from t_edge1 (edge 0, the ring's start); lead edges before it (the logic's PRESET)."""
        pts = [(0.0, 0.0)]
        for k in range(-lead, cycles + 1):
            t = t_edge1 + k * TREF + (step_s if k >= step_at else 0.0)
            pts += [(t, 0.0), (t + edge, "{vdd}"), (t + TREF / 2, "{vdd}"), (t + TREF / 2 + edge, 0.0)]
        return " ".join(f"{t:.6e} {v}" for t, v in pts)

    def loop_run(self, band, code, cycles=CYCLES, step_at=STEP_AT, step_ps=STEP_PS):
        """The closed-loop transient with the RTL's controls (compile_ctrl: the start codes into the wrapper); returns
        the waveform file, the planned start edge's time (the reference's edge PRESET_LEAD, which the analysis checks
        against the run: preset_order) and the folder (which holds op.raw, the operating point at the start)."""
        t_edge1 = REF_FIRST_S + PRESET_LEAD * TREF
        tper = TREF / N_LOOP
        folder = self.folder / "loop"
        compile_ctrl(folder, N_LOOP, band, code)
        fields = dict(N=N_LOOP, REFPWL=self.ref_pwl(t_edge1, cycles, step_at, step_ps * 1e-12, lead=PRESET_LEAD),
                      T_OE=f"{oe_time(t_edge1):.6g}", T_LOGIC=f"{T_LOGIC_S:.4g}",
                      TSTEP=f"{(t_edge1 + (cycles - 0.5) * TREF) / 2:.6g}", TMAX=f"{tper / STEPS_PER_PERIOD:.4g}",
                      TSTOP=f"{t_edge1 + (cycles - 0.5) * TREF:.6g}", WRFILE="loop.dat")
        spice.run(self.fill("loop_tran.sp", **fields), folder, "loop")
        return folder / "loop.dat", t_edge1, folder


def compile_ctrl(folder, n, band, code):
    """The loop deck's logic: the wrapper tb/loop_ctrl.sv around rtl/*.sv, compiled by Icarus into the run folder as
    loop_ctrl.vvp (d_cosim's sim_args), with N's select and the start codes as its parameters. A failed compile
    raises spice.SimError (the bench fails as on a failed simulation)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    nsel = {6: 0, 7: 1, 8: 2}[n]
    (folder / "loop_ctrl.vvp").unlink(missing_ok=True)            # never a previous run's logic
    cmd = ["iverilog", "-g2012", "-s", "loop_ctrl", "-o", str(folder / "loop_ctrl.vvp"),
           f"-Ploop_ctrl.N_SEL={nsel}", f"-Ploop_ctrl.BAND={int(band)}", f"-Ploop_ctrl.CODE={int(code)}",
           str(ROOT / "tb" / "loop_ctrl.sv")] + [str(f) for f in sorted((ROOT / "rtl").glob("*.sv"))]
    try:
        r = subprocess.run(cmd, capture_output=True, text=True)
    except OSError as ex:
        raise spice.SimError(f"iverilog can't run: {ex}") from ex
    (folder / "loop_ctrl.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or not (folder / "loop_ctrl.vvp").exists():
        raise spice.SimError(f"iverilog failed on the loop bench's logic (exit {r.returncode}): "
                             f"{(r.stdout + r.stderr).strip()[:400]}")
    return folder / "loop_ctrl.vvp"


# --- the closed-loop run's analysis (LR-5) -----------------------------------------------------------------------

EDGE_NAMES = ("ref_rise", "fb_rise", "out_rise", "out_fall", "up_rise", "up_fall", "dn_rise", "dn_fall",
              "vctrl_t", "vctrl_v", "icore_t", "icore_a")


def loop_edges(datfile, vdd):
    """The closed-loop run's waveforms reduced to what the analysis reads: reference and fb rising crossings at the
    mux inputs (differential), clkout's rising and falling crossings at VDD/2, the PFD's up and dn pulse edges at
    VDD/2, vctrl (its least and greatest value in each 1 ns, and its value 1 ns before each reference edge, in time
    order), and the core's mean supply current in each reference cycle (icore_t: the cycle's start at the reference
    edge)."""
    t, d = measure.read_wrdata(datfile)
    need = ["v(xcore.ref_p)", "v(xcore.ref_n)", "v(xcore.fb_p)", "v(xcore.fb_n)", "v(clkout)", "v(xcore.up)",
            "v(xcore.dn)", "v(vctrl)", "i(vcore)"]
    miss = [k for k in need if k not in d]
    if miss:
        raise measure.MeasureError(f"{datfile}: vectors missing: {miss}")
    e = dict(ref_rise=measure.crossings(t, d["v(xcore.ref_p)"] - d["v(xcore.ref_n)"], 0.0, "rise"),
             fb_rise=measure.crossings(t, d["v(xcore.fb_p)"] - d["v(xcore.fb_n)"], 0.0, "rise"),
             out_rise=measure.crossings(t, d["v(clkout)"], vdd / 2, "rise"),
             out_fall=measure.crossings(t, d["v(clkout)"], vdd / 2, "fall"),
             up_rise=measure.crossings(t, d["v(xcore.up)"], vdd / 2, "rise"),
             up_fall=measure.crossings(t, d["v(xcore.up)"], vdd / 2, "fall"),
             dn_rise=measure.crossings(t, d["v(xcore.dn)"], vdd / 2, "rise"),
             dn_fall=measure.crossings(t, d["v(xcore.dn)"], vdd / 2, "fall"))
    v = d["v(vctrl)"]
    keep = {0, len(t) - 1}
    cuts = np.searchsorted(t, np.arange(0.0, t[-1] + 1e-9, 1e-9))       # t never goes backwards
    for a, b in zip(cuts[:-1], cuts[1:]):
        if b > a:
            keep.update((int(a + np.argmin(v[a:b])), int(a + np.argmax(v[a:b]))))
    keep = np.array(sorted(keep))
    r = e["ref_rise"]
    tq = r - VQ_BEFORE_S                                   # vctrl's quiet samples, before each reference edge
    tq = tq[(tq > t[0]) & (tq < t[-1])]
    vt = np.concatenate([t[keep], tq])
    order = np.argsort(vt, kind="stable")
    e["vctrl_t"], e["vctrl_v"] = vt[order], np.concatenate([v[keep], np.interp(tq, t, v)])[order]
    q = np.concatenate([[0.0], np.cumsum(0.5 * (d["i(vcore)"][1:] + d["i(vcore)"][:-1]) * np.diff(t))])
    qr = np.interp(r, t, q)                                               # charge at each reference edge
    e["icore_t"], e["icore_a"] = r[:-1], -np.diff(qr) / np.diff(r) if len(r) > 1 else np.array([])
    e.update(control_edges(t, d, vdd))
    return e


def control_edges(t, d, vdd):
    """The core's controls in a run's waveforms (v(en), v(start_n), ... of CTRL_RESET): for each, its level at the
    operating point (t = 0: 0 or 1 by VDD/2, or -1 between 0.1 and 0.9 VDD) and its rising and falling crossings of
    VDD/2, as ctl_NAME_v0, ctl_NAME_rise, ctl_NAME_fall. A control missing from the waveforms is missing here too
    (preset_order fails it)."""
    out = {}
    for k in CTRL_RESET:
        v = d.get(f"v({k})")
        if v is None:
            continue
        v0 = float(v[0])
        out[f"ctl_{k}_v0"] = float(1 if v0 > 0.9 * vdd else 0 if v0 < 0.1 * vdd else -1)
        out[f"ctl_{k}_rise"] = measure.crossings(t, v, vdd / 2, "rise")
        out[f"ctl_{k}_fall"] = measure.crossings(t, v, vdd / 2, "fall")
    return out


def preset_order(e, t_plan, codes, n=None, tref=TREF):
    """The logic's PRESET as the core saw it in a closed-loop run (second review, case 2), from control_edges and the
    reference's rising edges at the mux (ref_rise). codes: the start codes (band, code) written into the logic.
    Checks, each a failure: every control at its reset level (CTRL_RESET) at the operating point; en never falls;
    start_n, inj_en and loop_en each rise once and never fall, hold_mid falls once and never rises; N, band and code
    bits end at N's select and the start codes, and none changes later than PRESET_HOLD_NS (less PRESET_TOL_NS) before
    start_n rises; inj_en rises after start_n and before the ring's start edge, the first reference edge after start_n
    rises (where selcnt releases the counter); loop_en and hold_mid switch after inj_en and within half a reference
    cycle of that edge; the start edge is the planned one (t_plan, a source edge time: the step and clk_oe are placed
    from it). Returns (figures: release times in ns from the run's start, the start edge's time and its shift from the
    plan in reference cycles, the codes' hold; failures; the start edge's source time, t_plan moved by the shift; note
    lines). No start_n rise, or no reference edge after it, raises MeasureError: the ring never started."""
    n = N_LOOP if n is None else n
    figs, fails = {}, []
    missing = [k for k in CTRL_RESET if f"ctl_{k}_v0" not in e]
    if missing:
        raise measure.MeasureError(f"preset order: controls missing from the run: {', '.join(missing)}")
    band, code = codes
    if not (0 <= band <= 7 and 0 <= code <= 127 and n in NSEL_BITS):
        raise measure.MeasureError(f"preset order: start codes {codes} at N = {n} are not codes")
    wrong = [k for k, lvl in CTRL_RESET.items() if e[f"ctl_{k}_v0"] != lvl]
    if wrong:
        fails.append("preset order: at the operating point " + ", ".join(
            f"{k} {'between the rails' if e[f'ctl_{k}_v0'] < 0 else int(e[f'ctl_{k}_v0'])}" for k in wrong)
            + f", not the logic's reset level ({', '.join(str(CTRL_RESET[k]) for k in wrong)})")
    ev = {k: (np.asarray(e[f"ctl_{k}_rise"], dtype=float), np.asarray(e[f"ctl_{k}_fall"], dtype=float))
          for k in CTRL_RESET}
    if len(ev["en"][0]) or len(ev["en"][1]):
        fails.append(f"preset order: en switched ({len(ev['en'][1])} falls): the core left its wake state")
    once = {}
    for k, sense in (("start_n", 0), ("inj_en", 0), ("loop_en", 0), ("hold_mid", 1)):
        want, other = ev[k][sense], ev[k][1 - sense]
        if len(want) != 1 or len(other):
            fails.append(f"preset order: {k} {len(ev[k][0])} rises and {len(ev[k][1])} falls, not one "
                         f"{('rise', 'fall')[sense]}")
        if len(want):
            once[k] = float(want[0])
    if "start_n" not in once:
        raise measure.MeasureError("preset order: start_n never rises: the ring never started")
    t_sn = once["start_n"]
    ref = np.asarray(e["ref_rise"], dtype=float)
    after = ref[ref > t_sn]
    if not len(after):
        raise measure.MeasureError(f"preset order: no reference edge after start_n rose ({t_sn * 1e9:.3f} ns)")
    t_start = float(after[0])
    shift = int(round((t_start - t_plan) / tref))
    figs.update(release_start_n_ns=t_sn * 1e9, ring_start_ns=t_start * 1e9, ring_start_shift=shift)
    for k, name in (("inj_en", "release_inj_en_ns"), ("loop_en", "release_loop_en_ns"),
                    ("hold_mid", "release_hold_mid_ns")):
        if k in once:
            figs[name] = once[k] * 1e9
    # N and the codes: where they end, and when they last changed
    want_bits = dict(zip(("n1", "n0"), NSEL_BITS[n]))
    want_bits.update({f"p{2 - i}": b for i, b in enumerate(corebench.bits(band, 3))})
    want_bits.update({f"c{6 - i}": b for i, b in enumerate(corebench.bits(code, 7))})
    t_codes, ends = [], {}
    for k in want_bits:
        r, f = ev[k]
        both = np.sort(np.concatenate([r, f]))
        if len(both):
            t_codes.append(float(both[-1]))
            ends[k] = 1 if float(both[-1]) in r else 0
        else:
            ends[k] = int(e[f"ctl_{k}_v0"])
    off = [k for k in want_bits if ends[k] != want_bits[k]]
    if off:
        fails.append(f"preset order: N and codes at the core end at {''.join(str(ends[k]) for k in want_bits)} "
                     f"(n1 n0 p2..p0 c6..c0), not N = {n}, band {band}, code {code} "
                     f"({''.join(str(want_bits[k]) for k in want_bits)})")
    if t_codes:
        figs["preset_codes_ns"] = max(t_codes) * 1e9
        figs["preset_hold_ns"] = (t_sn - max(t_codes)) * 1e9
        if figs["preset_hold_ns"] < PRESET_HOLD_NS - PRESET_TOL_NS:
            fails.append(f"preset order: N and codes last changed {figs['preset_hold_ns']:.2f} ns before start_n "
                         f"rose, not at least {PRESET_HOLD_NS} ns")
    if "inj_en" in once and not t_sn < once["inj_en"] < t_start:
        fails.append(f"preset order: inj_en rose at {once['inj_en'] * 1e9:.3f} ns, not between start_n "
                     f"({t_sn * 1e9:.3f} ns) and the ring's start edge ({t_start * 1e9:.3f} ns)")
    for k in ("loop_en", "hold_mid"):
        if k in once and not (once[k] > once.get("inj_en", t_start) and abs(once[k] - t_start) < tref / 2):
            fails.append(f"preset order: {k} switched at {once[k] * 1e9:.3f} ns, not after inj_en and on the ring's "
                         f"start edge ({t_start * 1e9:.3f} ns)")
    if shift:
        fails.append(f"preset order: the ring started on the reference edge at {t_start * 1e9:.3f} ns, {shift} "
                     f"cycles off the planned one ({t_plan * 1e9:.3f} ns at the source): the step and clk_oe are not "
                     "where the bench put them")
    notes = [f"the logic's PRESET at the core (the RTL through d_cosim): N and codes last changed at "
             f"{figs.get('preset_codes_ns', math.nan):.3f} ns, start_n rose at {t_sn * 1e9:.3f} ns, inj_en at "
             f"{figs.get('release_inj_en_ns', math.nan):.3f} ns, loop_en at "
             f"{figs.get('release_loop_en_ns', math.nan):.3f} ns, hold_mid fell at "
             f"{figs.get('release_hold_mid_ns', math.nan):.3f} ns; the ring's start edge at the "
             f"mux {t_start * 1e9:.3f} ns ({shift:+d} reference cycles from the plan)"]
    return figs, fails, t_plan + shift * tref, notes


def analyse_edges(e, t_edge1, n=None, step_at=STEP_AT, icp_a=(160e-6, 160e-6),
                  vctrl_range=(VCTRL_LO, VCTRL_HI), vdd=1.8, c_loop_f=2e-12, settled_cycles=SETTLED, t_enable=None):
    """Figures and failures of a closed-loop run from its edges (loop_edges), by the definitions of the
    specification and the design review (LR-5, DR-2, DR-7).

    Reference edges 0 (where the ring starts) to the run's last, `last`; the settled window is the last
    settled_cycles (20) reference cycles, edges last - 20 to last, which must begin after the step's edge.
    Phase error e[k] per reference cycle at the mux inputs: the fb rising edge nearest each reference edge after
    the first, ring late positive. Settled error: the mean of the window's 20 comparisons (edges last - 19 to last).
    First error: e[0] less the settled error, at least +100 ps (a slow start); step error: the error at the step's
    reference edge less the settled error, at most -100 ps (the other sign). Lock: within 10 ps of the settled error
    from the slow start (before the step) and after the step (to the run's end), each counted from the start of the
    cycle whose comparison shows it (lock_fast from the reference edge before the step's); lock_ns is the longer,
    printed only when nothing fails. The pump's net charge per cycle, C times vctrl's change from one cycle to the
    next (read 1 ns before each reference edge), over the window and over its last 10 cycles, must lie within Icp x
    10 ps (the lock tolerance) of zero. The PFD's up and dn pulses are paired to the reference cycles: g is fitted
    from w_up - w_dn after the step (step_gain, the step's own cycle left out: DR-7); their mean over the same
    windows is printed (the PFD's verdict at lock: with the pump's own offset it need not be zero). vctrl must stay
    inside the pump's compliance range for the whole run. Static phase error and spur: the window's 20 reference
    cycles, on rising and on falling clkout edges, the worse of the two; when the lock after the step comes after
    the window's first reference edge (spe_from_ns, from the ring's start edge) the window holds the acquisition,
    not the static error, and spe_ps and spur_dbc are withheld (spe_withheld = 1: their rows fail for want of a
    figure; the per-edge figures stay printed). Count: the window's 20 reference cycles, the run's last. Power: the
    core's mean supply current over the window times VDD. The loop gain split into detector, pump and ring
    (gain_split) is printed beside them. clkout's shortest phase from t_enable (default: the reference edge where the
    ring starts) to the run's end: clkout_phase. Returns (figures, failures, trace: the comparisons' times and
    errors, vctrl, the split's per-cycle note lines)."""
    n = N_LOOP if n is None else n
    figs, fails = {}, []
    t_ref = measure._times(e["ref_rise"], "ref_rise", min_len=2)
    t_ref = t_ref[t_ref > t_edge1 - 1e-9]
    last = len(t_ref) - 1
    w0 = last - settled_cycles                         # the settled window's first reference edge
    if w0 <= step_at:
        # the step's own edge can't bound the window: ref has moved there and the ring's edges not yet, so the count
        # would start 110 ps off the phase at which it ends (a missed edge at ss, design run build/run/int/loop_ss)
        raise measure.MeasureError(f"{len(t_ref)} reference edges in the run: the settled window's "
                                   f"{settled_cycles} reference cycles reach back to the step (edge {step_at})")
    if step_at < 12:
        raise measure.MeasureError(f"the step at edge {step_at}: the slow start needs 10 comparisons before it")
    if abs(t_ref[0] - t_edge1) > 2e-9:
        raise measure.MeasureError(f"the first reference edge at the mux is at {t_ref[0]:.4g} s, not within 2 ns "
                                   f"of the source's ({t_edge1:.4g} s)")
    t_fb = measure._times(e["fb_rise"], "fb_rise", min_len=2)
    tk = t_ref[1:]
    near = np.clip(np.searchsorted(t_fb, tk), 1, len(t_fb) - 1)
    near = np.where(np.abs(t_fb[near - 1] - tk) < np.abs(t_fb[near] - tk), near - 1, near)
    err = t_fb[near] - tk
    tper = TREF / n
    if np.any(np.abs(err) > tper / 2):
        k = int(np.flatnonzero(np.abs(err) > tper / 2)[0])
        raise measure.MeasureError(f"no fb edge within half a period of reference edge {k + 1} ({tk[k]:.6g} s): "
                                   "the ring is not running")
    js = step_at - 1                                   # index in err of the step's reference edge (t_ref[step_at])
    win = slice(len(err) - settled_cycles, len(err))   # the window's comparisons, edges w0 + 1 to last
    settled = float(np.mean(err[win]))
    figs.update(settled_err_ps=settled * 1e12, settled_pp_ps=float(np.ptp(err[win])) * 1e12,
                settled_dev_ps=float(np.max(np.abs(err[win] - settled))) * 1e12,
                first_err_raw_ps=err[0] * 1e12, first_err_ps=(err[0] - settled) * 1e12,
                step_err_ps=(err[js] - settled) * 1e12, step_before_ps=float(np.mean(err[js - 3:js])) * 1e12)
    if figs["first_err_ps"] < MIN_ERR_PS:
        fails.append(f"start: first error {figs['first_err_ps']:.1f} ps from the settled error, not a slow start "
                     f"of at least +{MIN_ERR_PS} ps")
    if figs["step_err_ps"] > -MIN_ERR_PS:
        fails.append(f"step: error {figs['step_err_ps']:.1f} ps at the reference step, not at least "
                     f"{MIN_ERR_PS} ps of the other sign")
    tol = SETTLE_TOL_PS * 1e-12
    lock = {}
    for key, times, errs in (("lock_slow_ns", tk[:js] - t_ref[0], err[:js]),
                             ("lock_fast_ns", tk[js:] - tk[js - 1], err[js:])):
        try:
            lock[key] = measure.settle_time(times, errs, tol, settled) * 1e9
            figs[key] = lock[key]
        except measure.MeasureError as ex:
            fails.append(f"{key[:-3]}: {ex}")
    # the pump: up and dn pulses each assigned to the comparison at the nearest reference edge; a comparison that
    # saw one edge only (a wide error: the other flop never set) has a pulse of one sign, the other width is zero
    w = {}
    for sig in ("up", "dn"):
        start, width = measure.pulse_widths(e[f"{sig}_rise"], e[f"{sig}_fall"], sig)
        k = np.clip(np.searchsorted(tk, start), 1, len(tk) - 1)
        k = np.where(np.abs(tk[k - 1] - start) < np.abs(tk[k] - start), k - 1, k)
        mine = np.abs(tk[k] - start) < TREF / 2
        if len(np.unique(k[mine])) != np.sum(mine):
            raise measure.MeasureError(f"two {sig} pulses in one reference cycle")
        w[sig] = np.full(len(tk), np.nan)
        w[sig][k[mine]] = width[mine]
    seen = ~np.isnan(w["up"]) | ~np.isnan(w["dn"])
    w_up = np.where(seen, np.nan_to_num(w["up"]), np.nan)
    w_dn = np.where(seen, np.nan_to_num(w["dn"]), np.nan)
    figs["one_sided"] = int(np.sum(seen & (np.isnan(w["up"]) | np.isnan(w["dn"]))))
    corr = w_up - w_dn
    for key, sl in (("pfd_verdict_ps", win), ("pfd_verdict_end_ps", slice(len(tk) - 10, len(tk)))):
        if np.any(np.isnan(corr[sl])):
            fails.append(f"pump: a reference cycle with no PFD comparison in the window of {key}")
        else:
            figs[key] = float(np.mean(corr[sl])) * 1e12
    # the pump's net charge a cycle, as it lands on C: vctrl read at the same quiet point of each cycle
    vt, vv = e["vctrl_t"], e["vctrl_v"]
    vq = np.interp(t_ref - VQ_BEFORE_S, vt, vv)          # vq[m]: before reference edge m
    q_tol = 0.5 * sum(icp_a) * tol
    figs["q_tol_fc"] = q_tol * 1e15
    for key, (m0, m1) in (("q_net_fc", (w0, last)), ("q_net_end_fc", (last - 10, last))):
        figs[key] = c_loop_f * (vq[m1] - vq[m0]) / (m1 - m0) * 1e15
        if abs(figs[key]) > q_tol * 1e15:
            fails.append(f"pump: net charge {figs[key]:.3g} fC a cycle on C ({key}), outside +-{q_tol * 1e15:.3g} "
                         f"fC (Icp x {SETTLE_TOL_PS} ps): not locked")
    try:
        g = step_gain(corr[js:])
        figs["step_g"] = g
        figs["step_bw_mhz"] = measure.bandwidth_mhz(g, FREF)
    except measure.MeasureError as ex:
        fails.append(f"step response: {ex}")
    try:
        figs["step_g_decay"] = fit_decay(corr[js:])
    except measure.MeasureError as ex:
        figs.pop("step_g_decay", None)
        fails.append(f"step response (decay fit): {ex}")
    split, split_notes = gain_split(err, corr, tk, vq[1:], c_loop_f, js, win)   # RR-3: detector, pump, ring
    figs.update(split)
    both = ~np.isnan(w["up"]) & ~np.isnan(w["dn"])
    figs["t_ov_loop_ns"] = float(np.median(np.minimum(w_up, w_dn)[both])) * 1e9 if np.any(both) else math.nan
    # vctrl inside the pump's compliance range
    figs.update(vctrl_min_v=float(np.min(vv)), vctrl_max_v=float(np.max(vv)), vctrl_lo_v=vctrl_range[0],
                vctrl_hi_v=vctrl_range[1], vctrl_end_v=float(vv[-1]),
                vctrl_settled_v=float(np.mean(np.interp(tk[win], vt, vv))))
    if figs["vctrl_min_v"] < vctrl_range[0] or figs["vctrl_max_v"] > vctrl_range[1]:
        fails.append(f"vctrl: {figs['vctrl_min_v']:.4g} to {figs['vctrl_max_v']:.4g} V in the run, outside the "
                     f"pump's compliance range {vctrl_range[0]} to {vctrl_range[1]} V")
    # static phase error and spur, rising and falling clkout edges, over the window's 20 reference cycles
    for edge in ("rise", "fall"):
        t_out = measure._times(e[f"out_{edge}"], f"out_{edge}", min_len=2)
        window = (t_out > t_ref[w0]) & (t_out < t_ref[last])
        padded = t_out > t_ref[w0] - TREF                 # whole groups at both ends (the run ends after `last`)
        try:
            figs[f"spe_{edge}_ps"] = measure.static_phase_error(t_out[padded], n, t_ref[w0 - 1:],
                                                                last=settled_cycles)
            figs[f"spur_{edge}_dbc"] = measure.ref_spur_dbc(t_out[window], n, n * FREF)
        except measure.MeasureError as ex:
            fails.append(f"static phase error and spur ({edge}): {ex}")
    if "spe_rise_ps" in figs and "spe_fall_ps" in figs:
        figs["spe_ps"] = max(figs["spe_rise_ps"], figs["spe_fall_ps"])
        figs["spur_dbc"] = max(figs["spur_rise_dbc"], figs["spur_fall_dbc"])
    # the rows ask for the static (locked) error: every comparison from the window's first reference edge on must
    # already be within the lock tolerance (lock_fast counts to the first comparison that stays there), else the
    # window holds the end of the acquisition (int/loop_ss: lock at 210 ns, the window from 100 ns, 63 ps)
    figs["spe_from_ns"] = (t_ref[w0] - t_ref[0]) * 1e9
    # (lock not reached at all fails the run below); a window that opens before lock withholds spe_ps and spur_dbc,
    # so that their rows fail for want of a figure while the run's other figures stand
    if "lock_fast_ns" in lock:
        figs["lock_fast_at_ns"] = lock["lock_fast_ns"] + (tk[js - 1] - t_ref[0]) * 1e9
        if figs["lock_fast_at_ns"] > figs["spe_from_ns"] + 1e-3:
            figs.pop("spe_ps", None)
            figs.pop("spur_dbc", None)
            figs["spe_withheld"] = 1.0
    # count: the window's 20 reference cycles, each bound half a ring period after its reference edge
    t_out = e["out_rise"]
    off = tper / 2
    count = int(np.sum((t_out > t_ref[w0] + off) & (t_out <= t_ref[last] + off)))
    figs["fout_mhz"] = count / (t_ref[last] - t_ref[w0]) / 1e6
    # power over the window
    ct, ca = e["icore_t"], e["icore_a"]
    wp = (ct >= t_ref[w0] - 1e-12) & (ct < t_ref[last] - 1e-12)
    if not np.any(wp):
        raise measure.MeasureError("no core current in the settled window")
    figs["power_mw"] = float(np.mean(ca[wp])) * vdd * 1e3
    clkout_phase(e, t_ref[0] if t_enable is None else t_enable, figs, fails)
    if not fails and len(lock) == 2:
        figs["lock_ns"] = max(lock.values())
    return figs, fails, dict(tk=tk, err=err, vctrl_t=vt, vctrl_v=vv, split_notes=split_notes)


def clkout_phase(e, t_enable, figs, fails, period=None):
    """clkout's shortest high or low phase from its first edge at or after t_enable to the run's end (design review
    of the drawn ring, RR-4: clkout never drops, splits or shortens a pulse below 40 % of the output period, 500 ps
    at 800 MHz): clkout_min_phase_ps, and clkout_min_phase_at_ns, the time of the edge that starts it from t_enable.
    A phase longer than the output period (1250 ps) is a pulse lost whole (outbuf's first stage losing a cut fb
    phase, docs/failures.md): it counts as a phase of 0 ps there, and clkout_lost_pulses counts such phases.
    t_enable is when clk_oe rises (the loop bench: oe_time); with clk_oe low outbuf holds clkout low. Edges that do not alternate (a crossing lost or doubled) or fewer than two fail the run (the figure is then
    not printed)."""
    period = TREF / N_LOOP if period is None else period
    try:
        ph, at, lost = measure.min_phase(e["out_rise"], e["out_fall"], t_enable, t_lost=period)
    except measure.MeasureError as ex:
        fails.append(f"clkout phase: {ex}")
        return
    figs["clkout_min_phase_ps"] = ph * 1e12
    figs["clkout_min_phase_at_ns"] = (at - t_enable) * 1e9
    figs["clkout_lost_pulses"] = lost


def fit_decay(corr, skip_first=1):
    """g of c[k] = A (1 - g)^k + b, fitted by least squares over every correction given (the first skip_first, the
    step's own cycle, left out; A and b free, 1 - g on a grid of 0.001 refined to 1e-6): printed beside step_g, not a
    row's figure. Every cycle weighs the same, so the settled cycles' pattern, on which A (1 - g)^k is near zero,
    hardly moves it; on a response that rings (the chain's lag) it follows the envelope, which the lag sets more than
    the loop's gain. A fit that does not decay (1 - g at the grid's ends, A zero) raises MeasureError."""
    c = np.asarray(corr, dtype=float)[skip_first:]
    if len(c) < 4 or not np.all(np.isfinite(c)):
        raise measure.MeasureError(f"{len(c)} corrections after the step (4 finite ones needed)")
    if np.ptp(c) <= 1e-6 * np.max(np.abs(c)):
        raise measure.MeasureError("corrections don't decay: nothing to fit a loop gain to")
    k = np.arange(len(c))

    def best(rs):
        x = rs[:, None] ** k[None, :]                    # one row a trial ratio
        xm, cm = x.mean(axis=1, keepdims=True), c.mean()
        sxx = np.sum((x - xm) ** 2, axis=1)
        a = np.sum((x - xm) * (c - cm), axis=1) / np.where(sxx > 0, sxx, np.inf)
        res = np.sum((c - cm - a[:, None] * (x - xm)) ** 2, axis=1)
        i = int(np.argmin(res))
        return rs[i], a[i], i
    r, a, i = best(np.linspace(0.001, 0.999, 999))
    if i in (0, 998) or a == 0:
        raise measure.MeasureError("corrections don't decay: nothing to fit a loop gain to")
    r, a, _ = best(np.linspace(r - 0.001, r + 0.001, 2001))
    return float(1.0 - r)


def step_gain(corr):
    """The loop gain g from the per-cycle pump correction w_up - w_dn from the step's comparison to the run's end
    (the transistors' and the model's alike), the step's own comparison left out (measure.fit_loop_gain)."""
    return measure.fit_loop_gain(corr, skip_first=1)


def analyse_loop(datfile, t_plan, vdd, codes, n=None, step_at=STEP_AT, icp_a=(160e-6, 160e-6),
                 vctrl_range=(VCTRL_LO, VCTRL_HI), c_loop_f=2e-12, t_enable=None):
    """A closed-loop run's waveform file (the loop deck's wrdata layout): the logic's PRESET at the core
    (preset_order, from the planned start edge t_plan and the start codes), then analyse_edges counted from the ring's
    real start edge found there (the step's edge moved by the start's shift from the plan). The preset's figures and
    failures join the loop's; trace["preset_notes"] holds its note line."""
    n = N_LOOP if n is None else n
    e = loop_edges(datfile, vdd)
    pfigs, pfails, t_edge1, pnotes = preset_order(e, t_plan, codes, n=n)
    shift = int(pfigs["ring_start_shift"])
    figs, fails, trace = analyse_edges(e, t_edge1, n=n, step_at=step_at - shift, icp_a=icp_a,
                                       vctrl_range=vctrl_range, vdd=vdd, c_loop_f=c_loop_f, t_enable=t_enable)
    figs.update(pfigs)
    trace["preset_notes"] = pnotes
    return figs, pfails + fails, trace


# --- the loop gain split into its parts from the run's own data (design review of the drawn ring, RR-3) ----------

SPLIT_MIN_PS = 15              # a cycle enters the per-cycle ratios when its error lies this far from the settled one
SPLIT_NOTE_CYCLES = 6          # per-cycle ratios printed (notes) for this many cycles after the start and the step


def gain_split(err, corr, t_cmp, vq, c_loop_f, js, win, tref=TREF):
    """The loop gain g split into its three parts, from a closed-loop run's own comparisons (the transistors' or the
    model's alike). err[i]: the error at the mux inputs of comparison i (ring late positive), at reference edge
    t_cmp[i] (at the mux); corr[i] = w_up - w_dn of that comparison; vq[i]: vctrl before comparison i's edge (the pump
    off), so vq[i + 1] - vq[i] is comparison i's charge over C; js: the step's comparison; win: the settled window's
    comparisons (a slice). Per cycle, about the settled levels (e_s, c_s: the window's means):
        detector  G_i = (corr_i - c_s) / (e_i - e_s)                   the PFD's pulses per unit of error
        pump      I_i = C (vq[i+1] - vq[i]) / (corr_i - c_s)           the charge per unit of correction (A)
        ring      k_i = -(x_i - x_(i-1)) / (vq[i+1] - vq[i]) / Tref     the ring's N T - Tref per volt over Tref (1/V)
    with x_i = N T - Tref of the cycle after comparison i = err[i + 1] + (t_cmp[i + 1] - t_cmp[i] - Tref) (the ring
    starts on the injected edge). g = G I k Tref / C, the loop equations' g = Tref kt G Icp / C. Over each segment,
    the start (comparisons 0 to js - 1) and the step (js to the end): G as the least-squares slope of corr on err,
    I as the least-squares slope of the charge on the correction through zero (both are zero once settled; after a
    phase step the whole charge nets to about zero), k as the slope of x on vctrl after each charge
    (vq[i + 1]), so that the tuning chain's lag shows in k as it does in the loop. Returns (figures, note lines)."""
    err, corr, t_cmp, vq = (np.asarray(a, dtype=float) for a in (err, corr, t_cmp, vq))
    n = len(err)
    if not (len(corr) == len(t_cmp) == len(vq) == n) or n < js + 4 or js < 4:
        raise measure.MeasureError(f"gain split: {n} comparisons, the step at {js}: lengths or places don't fit")
    if not np.any(np.isfinite(corr[win])):
        return {}, ["gain split: no PFD comparison in the settled window"]
    e_s, c_s = float(np.mean(err[win])), float(np.nanmean(corr[win]))
    de, dc = err - e_s, corr - c_s
    x = np.full(n, np.nan)
    x[:-1] = err[1:] + (np.diff(t_cmp) - tref)
    dv = np.full(n, np.nan)
    dv[:-1] = np.diff(vq)
    figs, notes = {}, []
    for name, seg in (("start", np.arange(0, js)), ("step", np.arange(js, n - 1))):
        ok = seg[np.isfinite(dc[seg]) & np.isfinite(x[seg]) & np.isfinite(dv[seg])]
        if len(ok) < 4 or np.ptp(de[ok]) <= 0 or np.ptp(vq[ok + 1]) <= 0 or not np.any(dc[ok]):
            notes.append(f"gain split, {name}: nothing to split (no error, correction or vctrl change)")
            continue                                   # printed figures only: no row rests on them
        xe, xv = de[ok] - de[ok].mean(), vq[ok + 1] - vq[ok + 1].mean()
        g_det = float(np.sum(xe * (dc[ok] - dc[ok].mean())) / np.sum(xe ** 2))
        i_pump = float(c_loop_f * np.sum(dv[ok] * dc[ok]) / np.sum(dc[ok] ** 2))
        k_ring = float(-np.sum(xv * (x[ok] - x[ok].mean())) / np.sum(xv ** 2) / tref)
        figs.update({f"split_{name}_det": g_det, f"split_{name}_pump_ua": i_pump * 1e6,
                     f"split_{name}_ring_per_v": k_ring, f"split_{name}_g": g_det * i_pump * k_ring * tref / c_loop_f})
        cyc = []
        for i in seg[:SPLIT_NOTE_CYCLES]:
            if abs(de[i]) < SPLIT_MIN_PS * 1e-12 or not np.isfinite(dc[i]) or not np.isfinite(dv[i]) or i == 0:
                continue
            gd = dc[i] / de[i]
            ip = c_loop_f * dv[i] / dc[i] if dc[i] else math.nan
            kr = -(x[i] - x[i - 1]) / dv[i] / tref if dv[i] else math.nan
            cyc.append(f"{i}: e {de[i] * 1e12:+.1f} ps G {gd:.3f} I {ip * 1e6:.1f} uA k {kr:.3f}/V")
        notes.append(f"gain split, {name} (about e_s {e_s * 1e12:.1f} ps): " + "; ".join(cyc))
    return figs, notes


# --- the model on the same start and step (step_match) -----------------------------------------------------------

def loop_meas(start, pump, pfd, det):
    """The loop model's measured quantities (model/params.py's meas, SI units) from this bench's block figures by
    name: the start codes' ring (start_point: f0_mhz, kt_rel_per_v, vmid_v), the pump at vmid (icp_up_a, icp_dn_a,
    and cp_mismatch's leak_na), the PFD (loop_pfd's t_ov_ns, pfd_offset_ps) and the detector bench's dict (G, kappa,
    the charge's landing time, the chain's step response, the capacitance at vctrl), through params.measured, the
    model bench's builder too."""
    params = import_model("params")
    return params.measured(f0_hz=start["f0_mhz"] * 1e6, kt_rel_per_v=start["kt_rel_per_v"], vmid_v=start["vmid_v"],
                           icp_up_a=pump["icp_up_a"], icp_dn_a=pump["icp_dn_a"], leak_a=pump["leak_na"] * 1e-9,
                           c_loop_f=det["c_loop_f"], t_ov_s=pfd["t_ov_ns"] * 1e-9,
                           offset_s=pfd["pfd_offset_ps"] * 1e-12, det=det)


def model_step(meas, vdd_v, first_err_s, cycles=CYCLES - 1, step_at=STEP_AT - 1, step_s=STEP_PS * 1e-12):
    """The loop model (model/mdll.py) built by the shared builder (model/params.py loop_params) from meas, run from
    the transistor run's first error with the same reference step, and g fitted from its up and dn widths as on the
    transistors (step_gain). The model's cycle k is the comparison at reference edge k + 1 (its cycle 0 is the first
    comparison), so the step's cycle is STEP_AT - 1. Returns (g_model, params, the model's corrections from the
    step's cycle on, the model's gain split and its note lines: gain_split on the model's own comparisons)."""
    mdll = import_model("mdll")
    p = import_model("params").loop_params(N_LOOP, meas, vdd_v)
    r = mdll.run_loop(p, cycles, first_err_s, step_at=step_at, step_s=step_s, seed=1)
    corr = (r.up_s - r.dn_s)[step_at:]
    e_mux = r.e_s - p.offset_s                         # the error at the mux inputs, as the transistors' is read
    t_cmp = r.t_ref_s - p.ref_kick * e_mux * r.injected    # the reference edge at the mux (moved by -kappa e)
    vq = np.concatenate([[mdll.vctrl_for_error(p, first_err_s)], r.vctrl_v[:-1]])
    split, notes = gain_split(e_mux, r.up_s - r.dn_s, t_cmp, vq, p.c_loop_f, step_at,
                              slice(cycles - SETTLED, cycles))
    return step_gain(corr), p, corr, split, notes


def pump_at_vmid(folder, vdd):
    """The pump's up and dn currents at vmid (VDD/2) from cp_mismatch's sweep file (cp_mismatch.txt: iup, idn and
    the mismatch against vctrl 0.5 to 1.3 V)."""
    t, cols = measure.read_wrdata(Path(folder) / "cp_mismatch.txt")
    iup, idn = cols[0], cols[1]
    return float(np.interp(vdd / 2, t, iup)), float(np.interp(vdd / 2, t, idn))


TRACE_FILE = "lock_trace.json"   # the lock transient's trace, written into the loop bench's run folder
TRACE_KEYS = ("tk", "err", "vctrl_t", "vctrl_v")


def write_trace(trace, path, corner):
    """The closed-loop run's trace as plot_lock draws it (the comparisons' times and errors, vctrl), as JSON in the
    run folder, so that a sign-off run's folder can be drawn later (`make plots`, docs/plot_lock.py)."""
    import json
    data = dict(corner=corner, **{k: [float(x) for x in trace[k]] for k in TRACE_KEYS})
    Path(path).write_text(json.dumps(data))


def read_trace(path):
    """A trace written by write_trace: (corner, {tk, err, vctrl_t, vctrl_v} as arrays, s and V). A missing key,
    vectors of unequal length, an empty vector, a value that is not finite or time going backwards is an error."""
    import json
    try:
        data = json.loads(Path(path).read_text())
        corner = data["corner"]
        trace = {k: np.array(data[k], dtype=float) for k in TRACE_KEYS}
    except (ValueError, KeyError, TypeError) as e:
        raise measure.MeasureError(f"{path}: not a lock trace ({type(e).__name__}: {e})") from e
    for a, b in (("tk", "err"), ("vctrl_t", "vctrl_v")):
        if trace[a].ndim != 1 or len(trace[a]) == 0 or len(trace[a]) != len(trace[b]):
            raise measure.MeasureError(f"{path}: {a} and {b} empty or of unequal length")
        if not (np.all(np.isfinite(trace[a])) and np.all(np.isfinite(trace[b]))):
            raise measure.MeasureError(f"{path}: {a} or {b} not finite")
        if np.any(np.diff(trace[a]) < 0):
            raise measure.MeasureError(f"{path}: {a} goes backwards")
    return corner, trace


def plot_lock(trace, png, corner, run=None):
    """The lock transient: the error at the mux inputs per comparison and vctrl; run names the run in the title."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    tk, err, t, vctrl = trace["tk"], trace["err"], trace["vctrl_t"], trace["vctrl_v"]
    fig, ax = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    ax[0].plot(tk * 1e9, err * 1e12, ".-", ms=3)
    ax[0].set_ylabel("error at mux inputs (ps)")
    ax[0].grid(True)
    ax[1].plot(t * 1e9, vctrl)
    ax[1].set_ylabel("vctrl (V)")
    ax[1].set_xlabel("time (ns)")
    ax[1].grid(True)
    title = f"MDLL lock at N = 8, {corner}: benches/run.py loop (transistors)"
    if run:
        import textwrap
        title += "\n" + "\n".join(textwrap.wrap(f"run: {run}", 90))
    ax[0].set_title(title, fontsize=8 if run else None)
    fig.tight_layout()
    fig.savefig(png, dpi=80, metadata={"Source": run or f"benches/run.py loop, {corner}"})


def code_curve(f_codes):
    """The ring's frequency against code at vmid from the four sample codes: the cubic through them inside
    16..112 (the curve is concave: a straight line between two samples reads low), their end segments' lines
    outside. Returns f(code)."""
    c = np.asarray(CAL_CODES, dtype=float)
    f = np.asarray(f_codes, dtype=float)
    poly = np.polyfit(c, f, 3)

    def f_of(x):
        if x < c[0]:
            return float(f[0] + (x - c[0]) * (f[1] - f[0]) / (c[1] - c[0]))
        if x > c[-1]:
            return float(f[-1] + (x - c[-1]) * (f[-1] - f[-2]) / (c[-1] - c[-2]))
        return float(np.polyval(poly, x))
    return f_of


def code_for(f_codes, f_want):
    """The greatest code (0..127) whose frequency on code_curve is at most f_want, or None if even code 0 is faster
    (or the curve does not rise with code)."""
    f_of = code_curve(f_codes)
    fs = np.array([f_of(x) for x in range(128)])
    if np.any(np.diff(fs) <= 0):
        return None
    below = np.flatnonzero(fs <= f_want)
    return int(below[-1]) if len(below) else None


def choose_start(band, code, f_meas, n=None, first_err_ps=None):
    """The start codes: a ring slow enough that N T - Tref at vmid is at least first_err_ps, from the measured
    frequencies of the calibration (code_curve). On the calibration's band where such a code lies within 0..127
    (and not above the preset code), else on the next band down. Returns (band, code), None when the band below
    is needed and not measured, or raises."""
    n = N_LOOP if n is None else n
    f_start = n / (TREF + (FIRST_ERR_PS if first_err_ps is None else first_err_ps) * 1e-12) / 1e6
    for b in (band, band - 1):
        if b < 0:
            break
        if b not in f_meas:
            return None
        x = code_for(f_meas[b], f_start)
        if x is not None:
            return b, min(x, code) if b == band else x
    raise RuntimeError(f"bands {band} and {band - 1} don't reach {f_start:.1f} MHz (the start) at codes 0..127")


def timed(fn, *a, **kw):
    """fn's result and the minutes it took."""
    t0 = time.monotonic()
    return fn(*a, **kw), (time.monotonic() - t0) / 60


# --- progress on stderr (make loop's user; sign-off reads the figures from stdout, which these lines never reach) ---

# Estimate: minutes of each part on this machine, from the design runs named (the bench's own note of minutes) at
# the load they ran at (the load average of the machine's 8 cores). The loop bench at ff took 23.7 minutes in the
# clean-clone CI run of commit 1f1c6e1 at a load of 7 to 9, 1.6 times the 15.0 of design run build/run/ci_ff_before at
# a load of 2 to 6 (on the same circuits, with a second band-pick session and the detector's run 3).
EST_MIN = {
    "tt": dict(pick=1.1, check=0.4, loop=7.3, run="build/run/ci_tt_after", load="7 to 8"),
    "ff": dict(pick=4.0, check=0.7, loop=10.4, run="build/run/ci_ff_after", load="10 to 26"),
    "ss": dict(pick=1.1, check=0.4, loop=6.6, run="build/signoff/mdll.sim.loop/spec/loop/ss (signoff sim)",
               load="5 to 9"),
}
PROGRESS_CYCLES = 5            # the closed loop's simulated time is printed every 5 reference cycles
WATCH_POLL_S = 5.0             # how often the closed loop's log is read for it: a polling interval, not a limit
LOG_TAIL = 4096                # the log's last bytes read at each poll (ngspice's progress lines are about 35 bytes)
_REF_VALUE = re.compile(r"Reference value\s*:\s*(\S+?)[\r\n]")
_SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class Progress:
    """Progress lines on stderr, each with the minutes since the bench started: what starts, what it is expected
    to take (marked as an estimate), what ended. Thread-safe: the side jobs' callbacks and the closed loop's watch
    call it."""

    def __init__(self, corner, stream=None):
        self.corner, self.stream, self.t0 = corner, stream, time.monotonic()
        self._lock = threading.Lock()

    def __call__(self, msg):
        with self._lock:
            print(f"loop bench {self.corner} [{(time.monotonic() - self.t0) / 60:5.1f} min] {msg}",
                  file=self.stream or sys.stderr, flush=True)


def quiet(msg):
    """No progress (the tests' and other callers' default)."""


def est(corner, part):
    """The estimated minutes of a part of the bench at this corner (EST_MIN), as words for a progress line."""
    e = EST_MIN.get(corner, EST_MIN["tt"])
    return f"about {e[part]:.1f} min, estimate from design run {e['run']} at a load of {e['load']}"


def spice_number(word):
    """A SPICE number (1e-9, 455n, 4.55e-07, 2meg): float, or None when it is not one."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", word.strip().lower())
    if not m:
        return None
    v = float(m.group(1)) * _SPICE_SCALE.get(m.group(2), 1.0)
    return v if math.isfinite(v) else None


def tran_stop_s(deck):
    """The stop time of the deck's .tran line (.tran TSTEP TSTOP ...), in s; None when there is no .tran line or its
    stop time can't be read."""
    for line in deck.splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".tran":
            t = spice_number(tok[2]) if len(tok) > 2 else None
            return t if t is not None and t > 0 else None
    return None


def sim_time_s(log_text):
    """The simulated time that a running ngspice batch run last reported in its log ('Reference value : 1.2e-08',
    each ended by a carriage return or a newline): the last such value that reads as a finite time >= 0, else None
    (a run still at its operating point, or a garbled or cut line)."""
    for m in reversed(list(_REF_VALUE.finditer(log_text))):
        v = spice_number(m.group(1))
        if v is not None and v >= 0:
            return v
    return None


def read_tail(path, since, size=LOG_TAIL):
    """The last size bytes of a file written at or after since (time.time()), else '' (not yet written, or a
    previous run's)."""
    try:
        st = path.stat()
        if st.st_mtime < since:
            return ""
        with open(path, "rb") as fh:
            fh.seek(max(0, st.st_size - size))
            return fh.read().decode(errors="replace")
    except OSError:
        return ""


def watch_loop(folder, since, done, say, cycles=CYCLES, every=PROGRESS_CYCLES, poll=WATCH_POLL_S):
    """The closed loop's progress while it runs (until done is set): its simulated time read from ngspice's log
    (folder/loop.log, sim_time_s) against the deck's stop time (folder/loop.sp, tran_stop_s), said every `every`
    reference cycles of simulated time, with the time left at the pace so far (an estimate)."""
    t_stop, shown, t_w = None, 0, time.monotonic()
    while not done.wait(poll):
        if t_stop is None:
            deck = folder / "loop.sp"
            t_stop = tran_stop_s(deck.read_text(errors="replace")) if read_tail(deck, since, 1) else None
        t = sim_time_s(read_tail(folder / "loop.log", since))
        if t is None or t_stop is None:
            continue
        k = int(t / TREF)                              # reference cycles of simulated time (10 ns each)
        if k >= shown + every:
            shown = k - k % every
            mins = (time.monotonic() - t_w) / 60
            left = mins * (t_stop - t) / t if t > 0 else math.nan
            say(f"closed loop: {t * 1e9:.0f} of {t_stop * 1e9:.0f} ns simulated (about {min(k, cycles)} of "
                f"{cycles} reference cycles) in {mins:.1f} min; about {left:.1f} min left at this pace (estimate)")


def start_and_detector(b, band, code, say=quiet):
    """One worker beside the closed loop: the start codes' ring (Bench.start_point), then the detector block bench
    at the same codes on its forced points (benches/detector.py, runs 1 and 2: G, kappa, the charge's landing time,
    the chain's step response, the capacitance at vctrl, with vctrl forced), what step_match's model takes. The
    detector's run 3 (its curve over the loop's errors, RR-3), which fed printed figures only, runs in `make
    detcurve` (benches/model_bench.py --det-curve). say: progress. Returns ((start figures, detector
    dict), minutes)."""
    say("beside the closed loop: the start codes' ring at vmid -+ 50 mV (one session)")
    sp, m_start = timed(b.start_point, band, code)
    say(f"beside the closed loop: the detector bench at band {band} code {code}, runs 1 and 2 (one session)")
    det, m_det = timed(detector.measure_detector, b, band, code, N_LOOP, points=sp["points"])
    return (sp, det), {"start": m_start, "detector": m_det}


def pump_and_pfd(b, say=quiet):
    """One worker from the bench's start (beside the band pick, the start check and the closed loop): the pump's and
    the PFD's own decks (cp_mismatch.sp, loop_pfd.sp). say:
    progress. Returns (their figures, minutes)."""
    figs, mins = {}, {}
    for deck, name in (("cp_mismatch.sp", "cp"), ("loop_pfd.sp", "pfd")):
        say(f"the loop's inputs: benches/{deck}")
        res, mins[name] = timed(spice.run, b.block_deck(deck), b.folder / name, name)
        figs.update(res)
    return figs, mins


def straddle(tried):
    """The slower of two neighbouring checked codes that straddle the start window (the slower one above
    START_MAX_PS, the faster below START_MIN_PS), as (code, MHz, N T - Tref in ps), else None. tried: (code, MHz at
    vmid) of each checked code."""
    pred = {c: (N_LOOP / (f * 1e6) - TREF) * 1e12 for c, f in tried}
    freq = dict(tried)
    for c in sorted(pred):
        if c + 1 in pred and pred[c] > START_MAX_PS and pred[c + 1] < START_MIN_PS:
            return c, freq[c], pred[c]
    return None


def find_start(b, pool, notes, say=None):
    """The closed-loop run's start: the band and code for N = 8 by the calibration's algorithm (Bench.pick_band),
    then a code about FIRST_ERR_PS slow (choose_start on the sample codes' curve), checked on the ring at vmid
    (Bench.start_check); while its N T - Tref lies outside START_MIN_PS to START_MAX_PS the next code comes from the
    curve shifted by the first miss, then from the secant through the last two checked codes; where two neighbouring
    checked codes straddle the window, the slower is taken if under START_CEIL_PS (straddle). Returns
    ((preset band, code), (start band, code), f0 in MHz, N T - Tref in ps, minutes of the band pick and of the
    check). say: progress (Progress)."""
    say = say or quiet
    t0 = time.monotonic()
    (band, code800), f_meas, counts = b.pick_band(pool, say=say)
    say(f"band pick: band {band} code {code800} for N = {N_LOOP}, bands {', '.join(map(str, sorted(counts)))} "
        f"measured ({(time.monotonic() - t0) / 60:.1f} min)")
    for bb in sorted(counts):
        notes.append(f"calibration band {bb}: counts {counts[bb]} at codes {CAL_CODES} "
                     f"({', '.join(f'{f:.1f}' for f in f_meas[bb])} MHz)")
    start = choose_start(band, code800, f_meas)
    if start is None:                                  # the start lies on the band below, not yet measured
        say(f"start: band {band - 1} measured too (one session): the start lies below band {band}")
        f_meas.update(b.band_sessions([band - 1], pool))
        notes.append(f"start: band {band - 1} measured at codes {CAL_CODES} "
                     f"({', '.join(f'{f:.1f}' for f in f_meas[band - 1])} MHz)")
        start = choose_start(band, code800, f_meas)
    t1 = time.monotonic()
    sband, scode = start
    f_want = N_LOOP / (TREF + FIRST_ERR_PS * 1e-12) / 1e6
    tried = []                                         # (code, MHz at vmid)
    for i in range(3):
        say(f"start check {i + 1}: band {sband} code {scode} at vmid, one point "
            f"({est(getattr(b, 'corner', None), 'check')})")
        f0 = b.start_check(sband, scode, i)
        pred = (N_LOOP / (f0 * 1e6) - TREF) * 1e12
        notes.append(f"start band {sband} code {scode}: {f0:.2f} MHz at vmid, N T - Tref {pred:.1f} ps")
        if START_MIN_PS <= pred <= START_MAX_PS:
            break
        tried.append((scode, f0))
        slow = straddle(tried)
        if slow is not None and slow[2] <= START_CEIL_PS:
            scode, f0, pred = slow
            notes.append(f"start band {sband}: codes {scode} and {scode + 1} straddle {START_MIN_PS} to "
                         f"{START_MAX_PS} ps; code {scode} taken ({pred:.1f} ps, under {START_CEIL_PS})")
            break
        if len(tried) == 1:                            # the curve missed here: shift it by what it missed
            x = code_for(f_meas[sband], f_want - (f0 - code_curve(f_meas[sband])(scode)))
            if x is None or x < 0:
                raise RuntimeError(f"start: band {sband} runs faster than {f_want:.1f} MHz at code 0")
        else:                                          # the secant through the last two checked codes
            (c_a, f_a), (c_b, f_b) = tried[-2:]
            if f_b == f_a:
                raise RuntimeError(f"start: codes {c_a} and {c_b} of band {sband} run at the same frequency")
            x = int(round(c_b + (f_want - f_b) * (c_b - c_a) / (f_b - f_a)))
        # one code at least further, within the DAC's codes
        scode = max(min(x, scode - 1), 0) if pred < START_MIN_PS else min(max(x, scode + 1), 127)
    else:
        raise RuntimeError(f"start: no code found with N T - Tref within {START_MIN_PS} to {START_MAX_PS} ps")
    return (band, code800), (sband, scode), f0, pred, (t1 - t0) / 60, (time.monotonic() - t1) / 60


def loop(args):
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR", args.dir or ROOT / "build" / "run" / f"loop_{corner}"))
    b = LoopBench(corner, folder)
    out, notes, fails = {}, [], []
    t_start = time.monotonic()
    say = Progress(corner)
    em = EST_MIN.get(corner, EST_MIN["tt"])
    say(f"the whole transistor loop at N = {N_LOOP} in {folder}: band pick, start check, closed loop over {CYCLES} "
        f"reference cycles beside its inputs; about {em['pick'] + em['check'] + em['loop']:.0f} min in all "
        f"(estimate from design run {em['run']} at a load of {em['load']} of 8 cores; more on a busier machine)")
    # three ngspice processes at most, each of one thread: the pump's and the PFD's decks (which need no codes) on
    # one worker from the start, beside the band pick's two sessions and then the start check (run here, the pool's
    # other two workers idle); then the closed loop on one worker while another runs the start codes' ring and the
    # detector bench, the loop inputs that only the analysis and the model need
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        t_block = time.monotonic()
        block_job = pool.submit(pump_and_pfd, b, say)
        block_job.add_done_callback(lambda f: say(
            f"the pump's and the PFD's decks {'failed' if f.exception() else 'done'} "
            f"({(time.monotonic() - t_block) / 60:.1f} min)"))
        (band, code800), (sband, scode), f0_check, pred, min_pick, min_check = find_start(b, pool, notes, say)
        out.update(preset_band=band, preset_code=code800, start_band=sband, start_code=scode,
                   start_f0_check_mhz=f0_check, start_err_pred_ps=pred)
        say(f"closed loop: band {sband} code {scode} ({pred:.1f} ps slow at vmid), {CYCLES} reference cycles with "
            f"a {STEP_PS} ps step at edge {STEP_AT}, its simulated time every {PROGRESS_CYCLES} cycles "
            f"({est(corner, 'loop')})")
        t_loop, since, done = time.monotonic(), time.time() - 1, threading.Event()
        loop_job = pool.submit(b.loop_run, sband, scode)
        ring_job = pool.submit(start_and_detector, b, sband, scode, say)
        ring_job.add_done_callback(lambda f: say(
            f"beside the closed loop: the start codes' ring and the detector bench "
            f"{'failed' if f.exception() else 'done'} ({(time.monotonic() - t_loop) / 60:.1f} min)"))
        watcher = threading.Thread(target=watch_loop, args=(folder / "loop", since, done, say), daemon=True)
        watcher.start()
        try:
            (sp, det), side_min = ring_job.result()    # a failed run raises its SimError here
            blocks, more = block_job.result()
            side_min.update(more)
            dat, t_edge1, run_dir = loop_job.result()
        finally:
            done.set()
        min_loop = (time.monotonic() - t_loop) / 60
        say(f"closed loop: done ({min_loop:.1f} min); the analysis and the model's start and step follow")
    notes.append(f"minutes: band pick {min_pick:.1f}, start check {min_check:.1f}, closed loop {min_loop:.1f}; "
                 "beside it: " + ", ".join(f"{k} {v:.1f}" for k, v in side_min.items())
                 + f"; whole bench {(time.monotonic() - t_start) / 60:.1f}")
    out.update(blocks)
    for k in ("icp_ua", "leak_na", "t_ov_ns", "pfd_offset_ps"):
        if k not in out:
            raise spice.SimError(f"loop inputs: {k} not printed by the pump or PFD bench")
    iup, idn = pump_at_vmid(folder / "cp", b.vdd)
    out["icp_up_ua"], out["icp_dn_ua"] = iup * 1e6, idn * 1e6
    out.update(start_f0_mhz=sp["f0_mhz"], start_vmid_v=sp["vmid_v"], kvco_rel_per_v=sp["kt_rel_per_v"],
               c_loop_pf=det["c_loop_f"] * 1e12, i_eff_ua=det["i_eff_a"] * 1e6, ref_kick=det["ref_kick"],
               t_charge_ns=det["t_charge_s"] * 1e9, chain_delay_ns=det["chain_delay_ns"],
               det_e_a_ps=det["e_a_ps"], det_e_b_ps=det["e_b_ps"], det_free_step_ps=det["free_step_ps"])
    # the operating point in the logic's reset state: selcnt's and the PFD's storage nodes, and the RTL's controls
    op_figs, op_notes, op_fails = check_op(measure.read_op_raw(run_dir / "op.raw"), b.vdd,
                                           logic={**RESET_STATE, **CTRL_RESET})
    out.update(op_figs)
    notes += op_notes
    fails += op_fails
    log = (run_dir / "loop.log").read_text(errors="replace")
    # how the operating point converged: 0 Newton directly, 1 gmin stepping, 2 source stepping, 3 the transient
    # fallback (LR-7: a guide-free, unique solution should need none of them); printed, not judged here
    out["op_homotopy"] = next((lvl for lvl, pat in ((3, r"transient op"), (2, r"source stepping"),
                                                    (1, r"gmin stepping")) if re.search(pat, log, re.I)), 0)
    try:
        figs, run_fails, trace = analyse_loop(dat, t_edge1, b.vdd, (sband, scode), icp_a=(iup, idn),
                                              c_loop_f=det["c_loop_f"], t_enable=oe_time(t_edge1))
    except measure.MeasureError as ex:                 # the run can't be read as a loop: the figures so far, then fail
        figs, run_fails, trace = {}, [f"analysis: {ex}"], None
    out.update(figs)
    fails += run_fails
    notes += (trace["preset_notes"] + trace["split_notes"]) if trace else []
    # the model on the same start and step (step_match), built by the shared builder from the block figures and the
    # detector bench; no model (a garbled measurement): step_err_pct stays unprinted and its row fails
    try:
        meas = loop_meas(sp, dict(icp_up_a=iup, icp_dn_a=idn, leak_na=out["leak_na"]), out, det)
        out["pfd_gain"] = meas["pfd_gain"]
        g_model, p_model, corr_model, split_m, notes_m = model_step(meas, b.vdd, figs["first_err_raw_ps"] * 1e-12)
        out["g_model"] = g_model
        out["g_builder"] = import_model("mdll").loop_gain(p_model)     # Tref kt G Icp / C, the builder's parts
        out.update({k.replace("split_", "split_model_"): v for k, v in split_m.items()})
        notes += [f"model's {line}" for line in notes_m]
        out["g_tran"] = figs["step_g"]
        out["step_err_pct"] = 100 * abs(g_model - figs["step_g"]) / figs["step_g"]
        # the same comparison on the decay fit (fit_decay: printed, not the row's figure)
        out["g_model_decay"] = fit_decay(corr_model)
        out["step_decay_pct"] = 100 * abs(out["g_model_decay"] - figs["step_g_decay"]) / figs["step_g_decay"]
    except (ImportError, KeyError, ValueError, ZeroDivisionError, measure.MeasureError) as ex:
        notes.append(f"step_match: not computed ({type(ex).__name__}: {ex})")
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    if out.get("spe_withheld"):
        notes.append(f"static phase error and spur withheld: the lock after the step, at "
                     f"{out.get('lock_fast_at_ns', float('nan')):.1f} ns from the start, comes after their window's "
                     f"start ({out.get('spe_from_ns', float('nan')):.1f} ns), so the window is not all within "
                     f"{SETTLE_TOL_PS} ps of the settled error")
    for line in notes:
        print(f"note: {line}")
    if trace is not None:
        write_trace(trace, folder / TRACE_FILE, corner)
    if args.plot and trace is not None:
        plot_lock(trace, args.plot, corner)
    say(f"done in {(time.monotonic() - t_start) / 60:.1f} min: {'failed' if fails else 'figures above'}")
    if fails:
        for line in fails:
            print(f"FAIL: {line}")
            print(f"FAIL: {line}", file=sys.stderr)
        print("lock_ns not met: the run fails (reasons above)")
        return 1
    return 0


def main(argv=None):
    global N_LOOP
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("bench", choices=["loop"])
    ap.add_argument("--corner", default="tt", type=spice.corner_name,
                    help="a corner or a crossing (benches/spice.py)")
    ap.add_argument("--dir", help="run folder (default build/run/BENCH_CORNER)")
    ap.add_argument("--plot", help="write the lock transient to this PNG")
    ap.add_argument("--first-err-ps", type=float, default=None,
                    help="design runs: the slow start aimed at (N T - Tref at vmid, ps) in place of FIRST_ERR_PS, its "
                         "window moved with it; sign-off never sets it")
    ap.add_argument("--n", type=int, choices=(6, 7, 8), default=N_LOOP,
                    help="the division ratio of the whole run (default 8; the bench loop6 runs 6)")
    args = ap.parse_args(argv)
    N_LOOP = args.n
    if args.first_err_ps is not None:
        global FIRST_ERR_PS, START_MIN_PS, START_MAX_PS, START_CEIL_PS
        d = args.first_err_ps - FIRST_ERR_PS
        FIRST_ERR_PS, START_MIN_PS, START_MAX_PS, START_CEIL_PS = (x + d for x in (FIRST_ERR_PS, START_MIN_PS,
                                                                                  START_MAX_PS, START_CEIL_PS))
        print(f"note: design run: the start aimed at {FIRST_ERR_PS:g} ps slow ({START_MIN_PS:g} to {START_MAX_PS:g} "
              "ps checked), not the bench's own")
    try:
        return {"loop": loop}[args.bench](args)
    except spice.SimError as e:
        print(f"simulation failed: {e}", file=sys.stderr)
        return 1
    except (measure.MeasureError, RuntimeError) as e:
        print(f"loop bench failed: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
