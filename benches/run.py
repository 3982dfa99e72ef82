"""Command benches of the sign-off configuration, and the README's main job.

    python3 benches/run.py loop [--corner tt] [--dir DIR] [--plot PNG]

`loop` measures the loop's inputs at the corner on transistors (ring frequency against band, code and control
voltage near the N = 8 target; pump current up and down against vctrl; PFD reset overlap), picks the band and code
for N = 8 by the calibration's line fit on measured frequencies, then runs the whole transistor loop (mdll_core,
reference from a 50 ohm source with 0.3 ns edges and 1 pF of pad) from a preset that is offset so the first error is
at least 100 ps, with a 100 ps reference phase step late in the run, and prints its figures as `name = value`.
Inside `signoff run` it takes the corner, header, netlist and folder from $SIGNOFF_*; it exits non-zero when a
simulation fails. The controls are sources here: the logic comes with the next issue.
"""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
FREF = 100e6                   # reference, Hz
TREF = 1.0 / FREF
N_LOOP = 8                     # the loop bench runs at N = 8 (800 MHz)
CAL_CODES = (16, 48, 80, 112)  # the calibration's sample codes (architecture: Calibration)
CODE_MIN, CODE_MAX = 8, 119    # codes that calibration may choose
FIRST_ERR_PS = 120             # preset offset: first error at least 100 ps (specification: the check), with margin
CYCLES = 53                    # reference cycles in the closed-loop run (at most 150)
STEP_AT = 32                   # reference cycle at which the 100 ps reference phase step comes
STEP_PS = 100
SETTLE_TOL_PS = 10             # lock: within 10 ps of the settled phase error
NSEL = {6: (0, 0), 7: (0, 1), 8: (1, 0)}


def bits(value, width):
    """MSB first."""
    return [(value >> i) & 1 for i in reversed(range(width))]


class Bench:
    """One corner's decks, each run in its own folder under the bench's folder."""

    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = spice.header(corner)
        self.netlist = spice.netlist()
        self.vdd = spice.vdd(corner)

    def fill(self, template, **fields):
        text = (ROOT / "benches" / template).read_text()
        fields = {"HEADER": self.header, "NETLIST": self.netlist, **fields}
        for key, val in fields.items():
            text = text.replace(f"@{key}@", str(val))
        left = sorted(set(re.findall(r"@[A-Z0-9_]+@", text)))
        if left:
            raise RuntimeError(f"{template}: fields not filled: {left}")
        # kit cells that the deck itself instantiates (the forwarding driver): signoff's netlist holds only the
        # cells that the leaves use
        extra = spice.missing_kit_cells(text)
        if extra:
            head, sep, tail = text.rpartition("\n.end")
            text = head + "\n" + extra + sep + tail
        return text

    def block_deck(self, template):
        """A block's own plain deck (title, cells by name, sources from {vdd}) with this corner's models and cells."""
        lines = (ROOT / "benches" / template).read_text().splitlines(keepends=True)
        return lines[0] + self.header + self.netlist + "".join(lines[1:])

    def controls(self, n, band, code):
        v = lambda b: "{vdd}" if b else "0"  # noqa: E731
        n1, n0 = NSEL[n]
        f = {"N1": v(n1), "N0": v(n0)}
        f.update({f"P{2 - i}": v(b) for i, b in enumerate(bits(band, 3))})
        f.update({f"C{6 - i}": v(b) for i, b in enumerate(bits(code, 7))})
        return f

    # --- loop inputs ---------------------------------------------------------------------------------------
    def sweep(self, name, points, f_first_mhz=350.0):
        """Free-running ring frequency (MHz) at each point (band, code, vctrl or None for vmid), in one ngspice
        session. Each transient runs to 10 periods of 0.7 times the previous point's frequency (the next point may
        be up to 30 % slower) and steps at 1/80 of its period, f_first_mhz standing in before the first point."""
        lines = [f"let fprev = {f_first_mhz}"]
        for i, (band, code, vctrl) in enumerate(points):
            for j, bit in enumerate(bits(band, 3)):
                lines.append(f"alter vp{2 - j} dc = {bit}*vdd_v")
            for j, bit in enumerate(bits(code, 7)):
                lines.append(f"alter vc{6 - j} dc = {bit}*vdd_v")
            lines += [f"alter vhold dc = {'vdd_v' if vctrl is None else '0'}",
                      f"alter rforce r = {'1e12' if vctrl is None else '1'}",
                      f"alter vforce dc = {0.9 if vctrl is None else vctrl}",
                      "let tst = 2.3e-9 + 10 / (0.7 * fprev * 1e6)",
                      "let tmx = 1 / (80 * fprev * 1e6)",
                      "tran 10p $&tst 0 $&tmx",
                      "let vd = v(xcore.fb_p) - v(xcore.fb_n)",
                      "meas tran ta when vd=0 rise=3",
                      "meas tran tb when vd=0 rise=9",
                      f"let f_{i} = 6 / (tb - ta) / 1e6",
                      f"print f_{i}",
                      f"let fprev = f_{i}"]
        fields = self.controls(N_LOOP, 0, 0)
        fields.update(SWEEP="\n".join(lines))
        figs = spice.run(self.fill("loop_freq.sp", **fields), self.folder / name, name)
        return [figs[f"f_{i}"] for i in range(len(points))]

    def calibrate(self, target_mhz):
        """The calibration's choice on measured frequencies: per band a least-squares line through the sample
        codes, and the band whose line reaches the target nearest code 64 within 8..119 (architecture: Calibration).
        To save runs, bands are measured at code 64 from band 2 towards the target until their frequencies
        bracket it, and only the band whose code-64 frequency lies nearest the target gets the four sample codes
        (with frequency rising with code, that is the band whose line reaches the target nearest code 64); if its
        line misses codes 8..119, the next band towards the target is tried."""
        f64 = {2: self.sweep("freq_b2_c64", [(2, 64, None)], f_first_mhz=0.7 * target_mhz)[0]}
        step = -1 if f64[2] > target_mhz else 1
        b = 2
        while 0 <= b + step <= 7:
            f64[b + step] = self.sweep(f"freq_b{b + step}_c64", [(b + step, 64, None)],
                                       f_first_mhz=min(f64[b], target_mhz) * 0.8)[0]
            b += step
            if (f64[b] - target_mhz) * (f64[b - step] - target_mhz) <= 0:
                break
        band = min(f64, key=lambda k: abs(f64[k] - target_mhz))
        tried = []
        while 0 <= band <= 7 and band not in tried:
            tried.append(band)
            f = self.sweep(f"freq_codes_b{band}", [(band, c, None) for c in CAL_CODES],
                           f_first_mhz=0.7 * f64.get(band, target_mhz))
            slope, icpt = np.polyfit(CAL_CODES, f, 1)
            if slope > 0:  # counts that don't rise with code: the band is discarded
                code = (target_mhz - icpt) / slope
                if CODE_MIN <= code <= CODE_MAX:
                    return (band, code, f), f64
                band += 1 if code > CODE_MAX else -1
            else:
                break
        raise RuntimeError(f"no band reaches {target_mhz} MHz within codes {CODE_MIN}..{CODE_MAX}: {f64}")

    def gain_per_volt(self, band, code, dv=0.05):
        """Relative ring gain (1/f) df/dvctrl around vmid = VDD/2, from two forced control voltages."""
        vm = self.vdd / 2
        lo, hi = self.sweep("freq_gain", [(band, code, round(vm - dv, 4)), (band, code, round(vm + dv, 4))],
                            f_first_mhz=0.9 * N_LOOP * FREF / 1e6)
        return (hi - lo) / (2 * dv) / ((hi + lo) / 2)

    # --- closed loop ---------------------------------------------------------------------------------------
    def ref_pwl(self, t_edge1, cycles, step_at, step_s, edge=0.375e-9):
        """Reference source: 0.3 ns 10-90 % edges (0.375 ns 0-100 %), 50 % duty, a late phase step."""
        pts = [(0.0, 0.0)]
        for k in range(cycles + 1):
            t = t_edge1 + k * TREF + (step_s if k >= step_at else 0.0)
            pts += [(t, 0.0), (t + edge, "{vdd}"), (t + TREF / 2, "{vdd}"), (t + TREF / 2 + edge, 0.0)]
        return " ".join(f"{t:.6e} {v}" for t, v in pts)

    def loop_run(self, band, code, cycles=CYCLES, step_at=STEP_AT):
        t_edge1 = 10e-9
        tper = TREF / N_LOOP
        fields = self.controls(N_LOOP, band, code)
        fields.update(N=N_LOOP, REFPWL=self.ref_pwl(t_edge1, cycles, step_at, STEP_PS * 1e-12),
                      T_REL="3n", T_REL_E="3.1n", T_INJ="4n", T_INJ_E="4.1n", T_LOOP="5n", T_LOOP_E="5.1n",
                      TSTEP=f"{tper / 50:.4g}", TMAX=f"{tper / 50:.4g}",
                      TSTOP=f"{t_edge1 + (cycles - 0.5) * TREF:.6g}", WRFILE="loop.dat")
        folder = self.folder / "loop"
        spice.run(self.fill("loop_tran.sp", **fields), folder, "loop")
        return folder / "loop.dat", t_edge1


def analyse_loop(datfile, t_edge1, vdd, n=N_LOOP, step_at=STEP_AT):
    """Figures of the closed-loop run from its waveforms (benches/measure.py does the counting and the definitions).

    Phase error e[k] per reference cycle at the mux inputs: the fb_p rising edge nearest each reference edge, ring
    late positive (architecture: loop equations); the first error is e[1] less the settled error. Lock: e within 10 ps of its settled value (the mean of the 10
    cycles before the step). Static phase error and spur: the last 20 reference cycles before the step. Count: the
    last 20 reference cycles of the run. Power: the core's supply over the locked window. g: the decay of e after
    the 100 ps reference step, the step's own cycle left out (DR-7)."""
    t, d = measure.read_wrdata(datfile)
    ref = d["v(xcore.ref_p)"] - d["v(xcore.ref_n)"]
    fb = d["v(xcore.fb_p)"] - d["v(xcore.fb_n)"]
    t_ref = measure.crossings(t, ref, 0.0, "rise")
    t_fb = measure.crossings(t, fb, 0.0, "rise")
    t_out = measure.crossings(t, d["v(clkout)"], vdd / 2, "rise")
    t_ref = t_ref[t_ref > t_edge1 - 1e-9]
    if len(t_ref) < step_at + 10:
        raise measure.MeasureError(f"{len(t_ref)} reference edges in the run, {step_at + 10} needed")
    err = np.array([t_fb[np.argmin(np.abs(t_fb - tr))] - tr for tr in t_ref[1:]])
    tk = t_ref[1:]
    pre = slice(0, step_at - 1)                       # cycles before the reference step
    settled = float(np.mean(err[pre][-10:]))
    # the first error is counted from the settled phase error, where the loop ends (with a path skew the two differ);
    # the raw figure is the first cycle's error at the mux inputs
    figs = dict(settled_err_ps=settled * 1e12, first_err_ps=(err[0] - settled) * 1e12,
                first_err_raw_ps=err[0] * 1e12)
    try:
        figs["lock_ns"] = measure.settle_time(tk[pre] - t_edge1, err[pre], SETTLE_TOL_PS * 1e-12, settled) * 1e9
    except measure.MeasureError as e:
        print(f"lock: {e}")
    k1 = step_at - 1                                  # index in t_ref of the step's reference edge
    k0 = k1 - 21
    window = (t_out > t_ref[k0]) & (t_out < t_ref[k1])
    padded = (t_out > t_ref[k0] - TREF) & (t_out < t_ref[k1] + TREF)   # whole groups at both ends, whatever the lag
    try:
        figs["spe_ps"] = measure.static_phase_error(t_out[padded], n, t_ref[k0:k1 + 1], last=20)
        figs["spur_dbc"] = measure.ref_spur_dbc(t_out[window], n, n * FREF)
    except measure.MeasureError as e:
        print(f"static phase error and spur: {e}")
    e1 = len(t_ref) - 1
    e0 = e1 - 20
    if e0 < step_at:
        raise measure.MeasureError(f"the count's 20 reference cycles reach back over the step (cycle {step_at})")
    off = TREF / n / 2
    count = int(np.sum((t_out > t_ref[e0] + off) & (t_out <= t_ref[e1] + off)))
    figs["fout_mhz"] = count / (t_ref[e1] - t_ref[e0]) / 1e6
    w = (t >= t_ref[k0 + 1]) & (t <= t_ref[k1 - 1])
    i_core = -np.trapezoid(d["i(vcore)"][w], t[w]) / (t[w][-1] - t[w][0])
    figs["power_mw"] = i_core * vdd * 1e3
    after = err[step_at - 1:] - np.mean(err[-10:])
    try:
        g = measure.fit_loop_gain(after, skip_first=1)
        figs["step_g"] = g
        figs["step_bw_mhz"] = measure.bandwidth_mhz(g, FREF)
    except measure.MeasureError as e:
        print(f"step response: {e}")
    figs["vctrl_end_v"] = float(d["v(vctrl)"][-1])
    return figs, (tk, err, t, d["v(vctrl)"])


def plot_lock(trace, png, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    tk, err, t, vctrl = trace
    fig, ax = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    ax[0].plot(tk * 1e9, err * 1e12, ".-", ms=3)
    ax[0].set_ylabel("error at mux inputs (ps)")
    ax[0].grid(True)
    ax[1].plot(t * 1e9, vctrl)
    ax[1].set_ylabel("vctrl (V)")
    ax[1].set_xlabel("time (ns)")
    ax[1].grid(True)
    ax[0].set_title(f"MDLL lock at N = 8, {corner}: benches/run.py loop (transistors)")
    fig.tight_layout()
    fig.savefig(png, dpi=80)


def loop(args):
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR", args.dir or ROOT / "build" / "run" / f"loop_{corner}"))
    b = Bench(corner, folder)
    out = {}
    # loop inputs: pump and PFD (the blocks' own decks), ring against band, code and vctrl
    out.update(spice.run(b.block_deck("cp_mismatch.sp"), folder / "cp", "cp"))
    out.update(spice.run(b.block_deck("loop_pfd.sp"), folder / "pfd", "pfd"))
    target = N_LOOP * FREF / 1e6
    (band, code800, f_cal), f64 = b.calibrate(target)
    out["preset_band"] = band
    out["preset_code"] = code800
    out["kvco_rel_per_v"] = b.gain_per_volt(band, int(round(code800)))
    # preset offset: the ring slow enough that the first error N T - Tref is at least FIRST_ERR_PS; the code comes
    # from the measured points of the calibration (piecewise linear: the ring's curve is concave in code, and the
    # straight line that calibration fits would put the start on the wrong side of the target)
    f_start = N_LOOP / (TREF + FIRST_ERR_PS * 1e-12) / 1e6
    if np.any(np.diff(f_cal) <= 0):
        raise RuntimeError(f"band {band}: frequency does not rise with code at {CAL_CODES}: {f_cal}")
    code = int(math.floor(np.interp(f_start, f_cal, CAL_CODES)))
    code = max(CODE_MIN, min(CODE_MAX, code))
    out["start_code"] = code
    out["start_err_pred_ps"] = (N_LOOP / (np.interp(code, CAL_CODES, f_cal) * 1e6) - TREF) * 1e12
    dat, t_edge1 = b.loop_run(band, code)
    figs, trace = analyse_loop(dat, t_edge1, b.vdd)
    out.update(figs)
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    if args.plot:
        plot_lock(trace, args.plot, corner)
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("bench", choices=["loop"])
    ap.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    ap.add_argument("--dir", help="run folder (default build/run/BENCH_CORNER)")
    ap.add_argument("--plot", help="write the lock transient to this PNG")
    args = ap.parse_args(argv)
    try:
        return {"loop": loop}[args.bench](args)
    except spice.SimError as e:
        print(f"simulation failed: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
