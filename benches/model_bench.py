"""Model bench (signoff bench `model`): the loop's blocks measured on transistors at one corner, the loop model
(model/mdll.py) fitted to them and run.

    python3 benches/model_bench.py [bench] [--corner tt] [--dir DIR] [--noise-out FILE]

Transistor runs at the corner (each in its own folder, one thread, at most three at once, the models and cells from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST inside `signoff run`, else from benches/spice.py):
  cp        benches/cp_mismatch.sp: pump current up and down against vctrl, leakage (the pump's own block bench)
  pfd       benches/loop_pfd.sp: the PFD's reset overlap t_ov and its offset
  cpn       benches/model_cp.sp: the pump's current noise while it conducts (and loopcap's own C, printed only)
  cal       benches/model_ring.sp: mdll_core's free-running ring at the calibration's four codes (16, 48, 80, 112,
            vctrl at vmid) of the bands that decide N = 6, 7 and 8 (a walk from bands 2 and 4 towards each target,
            as benches/run.py's LoopBench.pick_band walks for one N: the same pick as all eight bands), counted as the
            sampler counts them (model/calibration.py's count_of); model/calibration.py then chooses band and code
  pick      the same deck at the chosen band and code of each N, at vmid and at VDD/2 +-50 mV (the ring's gain)
  det       benches/detector.sp (benches/detector.py, the detector bench) at the band and code of each N, on pick's
            forced points: the capacitance at vctrl (AC), the tuning chain's step response (the ring free, vctrl
            stepped), and with injection and the loop on, vctrl forced at two levels, the PFD's charge per unit of
            error (G), the mux's pull on the reference (kappa) and the charge's landing time; with --det-curve (make
            detcurve, a design run outside sign-off) at N = 8 (CURVE_N) its run 3 too, the detector's curve over the
            errors the closed loop visits (-110 to +220 ps, RR-3), printed as det8_curve_g_lo, _mid, _hi (G over each
            span) and `note:` lines, not passed to the model
  isf       benches/model_isf.sp: the ring alone at N = 8's band and vc, charge kicks into fb_p (its ISF)
  ringn     benches/model_dcell_noise.sp: the noise current into fb_p at 16 bias points of the ISF run's cycle
  chain     benches/model_chain_noise.sp: bias + dac + vi noise referred to vctrl at the N = 8 code
  refn      benches/model_refbuf_noise.sp: the reference receiver's timing noise per rising edge, from each node's
            impulse sensitivity (charge kicks along the edge) and .noise with every node held at its bias on the edge
  wake      benches/model_wake.sp: mdll_core from standby with vctrl at 0 V and at VDD (DR-4)
Then the model, for N = 6, 7 and 8, each built by model/params.py's loop_params (the builder of the loop bench's
step_match: the same measured quantities give the same model): the 100 ps reference step (g fitted from the decay
of up minus dn, the step's cycle left out, f_bw = -ln(1 - g) fref / 2 pi), relock from the wake run, jitter by
source (N = 8), cold start.

    python3 benches/model_bench.py bandwidth [--corner tt] [--dir DIR]

runs only what the bandwidth row rests on (cp, pfd, cal, pick, det) and prints each N's bandwidth, then
"bandwidth outside 2 to 10 MHz" and exit 1 when one lies outside the row's range (signoff/mdll.limits.toml): the
model fault's own test.

Figures (name = value): bw_mhz (the N farthest from the 2..10 MHz band's centre) and bw6_mhz, bw7_mhz, bw8_mhz;
rj_ps (estimate) and rj_<source>_ps; relock_ns; preset_err_pct; coldstart_us (estimate); and the measured inputs.
A run that fails (a simulation, a missing measure, an unparsed file, a false operating point) voids its term: the
rows that rest on it (ROWS) are not printed, and a `void:` line and a `withheld:` line say which and why; the other
rows are printed. Any void term makes the bench exit non-zero (a simulation failed), as a command bench must.
"""
import argparse
import concurrent.futures
import itertools
import json
import math
import os
import queue
import re
import sys
import threading
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))
import spice  # noqa: E402
import corebench  # noqa: E402
import mdll  # noqa: E402
import calibration  # noqa: E402
import params  # noqa: E402
import detector  # noqa: E402
from corebench import read_columns  # noqa: E402

ROOT = spice.ROOT
FREF = 100e6
TREF = 1.0 / FREF
DV_GAIN = 0.05                 # the ring's gain from vctrl = VDD/2 -+ 50 mV
CURVE_N = 8                    # with --det-curve (make detcurve, outside sign-off) the detector's session at this
                               # N's code runs run 3 too (the detector's curve over the loop's errors, RR-3: printed,
                               # not the model's); in sign-off it took the model bench at ff to 37 minutes in the CI
                               # run of commit 85d1ef4 (CI time: dr9-ci-time), so sign-off runs without it
STEP_S = 100e-12               # the reference phase step of the bandwidth run
STEP_AT = 40                   # its cycle; the run starts at the settled error
STEP_CYCLES = 100
RELOCK_CYCLES = 400            # the model's relock run (4 us)
SETTLE_TOL_S = 10e-12          # relock: within 10 ps of the settled phase error
VCTRL_LO, VCTRL_HI = 0.5, 1.3  # the pump's compliance range (architecture: cp; the ring bench's ends)
WAKE_TOL_V = 0.005             # DR-4: vctrl within 5 mV of vmid
T_WAKE_S = 20e-9               # en rises here in benches/model_wake.sp
# The logic's sequence is read from the RTL (rtl/mdll_ctrl.sv): after refclk starts (bias_ok) a reset synchroniser
# of two flops sees clean edges, WAIT counts WAKE_EDGES more, PRESET holds PRESET_HOLD cycles, start_n is released
# on the next rising edge; calibration counts SETTLE + the sampler's WINDOW cycles a code.
RTL_CTRL = ROOT / "rtl" / "mdll_ctrl.sv"
SYNC_EDGES = 2


def rtl_param(name, path=RTL_CTRL):
    """An integer localparam of the RTL; a missing one stops the bench."""
    m = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", Path(path).read_text())
    if not m:
        raise RuntimeError(f"{path}: no localparam int {name}: the model can't follow the logic's sequence")
    return int(m.group(1))


# Noise: the ISF run's kicks and the phase-noise integration
KICKS = 24                     # charge kicks in the ISF run (20 to 50)
KICK_EVERY = 4                 # ring cycles between kicks, plus GOLDEN_STEP
GOLDEN_STEP = (3 - 5 ** 0.5) / 2
KICK_Q_C = 1e-15               # charge of a kick: a 20 ps pulse of 50 uA
KICK_W_S = 20e-12
WARM_CYCLES = 10               # ring cycles before the first kick
BIAS_POINTS = 16               # bias points along the ring's cycle for .noise
JIT_F_LO, JIT_F_HI = 100e3, 50e6
XO_FLOOR_DBC = -150.0          # the stated reference: a crystal oscillator with a -150 dBc/Hz floor at 100 MHz
NOISE_CYCLES = 1 << 14         # reference cycles of each noise run (164 us: 6 kHz bins)
NOISE_SEED = 20261220
SOURCES = {                    # jitter by source: the model's Noise fields of each
    "ring": ("ring_period_s", "ring_flicker_h"),
    "chain": ("vctrl_psd",),
    "pump": ("pump_i2hz",),
    "refbuf": ("ref_edge_s",),
    "xo": ("xo_edge_s",),
}


# --- three ngspice runs at once --------------------------------------------------------------------------------------

class Pool:
    """At most three ngspice runs at once, each on one thread (the bench's share of the machine); waiting jobs start
    in order of priority (0: the ring's chain of runs, which the later runs wait for), then of submission."""

    def __init__(self, workers=3):
        self.queue = queue.PriorityQueue()
        self.order = itertools.count()
        self.threads = [threading.Thread(target=self._work, daemon=True) for _ in range(workers)]
        for t in self.threads:
            t.start()

    def submit(self, prio, fn, *args, **kw):
        fut = concurrent.futures.Future()
        self.queue.put((prio, next(self.order), fut, fn, args, kw))
        return fut

    def _work(self):
        while True:
            _, _, fut, fn, args, kw = self.queue.get()
            if fut is None:
                return
            if fut.set_running_or_notify_cancel():
                try:
                    fut.set_result(fn(*args, **kw))
                except BaseException as e:  # noqa: BLE001 (handed to the waiting caller)
                    fut.set_exception(e)

    def close(self):
        for _ in self.threads:
            self.queue.put((math.inf, next(self.order), None, None, None, None))


class Corner(corebench.Bench):
    """One corner's models, cells and run folders: benches/corebench.py's Bench, with a run by name."""

    def run(self, deck, name):
        return spice.run(deck, self.folder / name, name)

    def codes(self, band, code, n=8):
        return self.controls(n, band, code)


# --- the ring: frequency points and the ISF run --------------------------------------------------------------------

def sweep_lines(points, fexp):
    """Control lines: per point (band, code, vctrl or None for vmid) alter the sources, run a transient and measure
    the frequency over fb's rising crossings 2 to 4 after selcnt's S2 rises (two periods: the ring's period is settled
    to 0.03 % from its second crossing on, design run build/run/hM/q_tt, tt band 3 code 48: 1431.3, 1427.1, 1426.5,
    1426.4 ps); vmid at the operating point and vmid and vc at the transient's end are printed (LR-7), and S2's rise
    (t_s2, s). The crossings are counted from S2 (the start's handover), as the ring bench counts them (ring_bench.py,
    S2_NODE) and as calibration and the loop run the ring: before S2 the selects follow the window, so the mux is not
    the ring's (the clean-clone CI run of commit b32b5c6 read band 4 at 1577.8 MHz at ss from crossings before S2, on
    refbuf's false operating point). Wherever S2 comes before fb's first crossing, as on a true operating point (design
    runs build/run/S of the start's work), the crossings are those counted from the run's start; a point whose S2 never
    rises, or rises too late for its fourth crossing inside the run, fails its measure and the session.
    fexp[i] = (expression in MHz, slow, fast): the point's expected frequency (an ngspice expression: it may use the
    frequencies measured before it as the variables $fv_j, which outlive each transient's plot) and how far off it
    may be; the run covers 4.8 periods at slow x fexp after the 0.9 ns start (the reference edge that starts the ring;
    its fourth rising crossing comes about 4 periods after it) and steps at 50 a period of fast x fexp (50 steps a
    cycle)."""
    logic = sorted(corebench.RESET_STATE)
    lines = ["save v(xcore.fb_p) v(xcore.fb_n) v(xcore.vmid) v(xcore.vc) "
             + " ".join(f"v({k})" for k in sorted(set(logic) | {"xcore.xsel.s2"})), "let vh = vdd_v / 2"]
    for i, (band, code, vctrl) in enumerate(points):
        expr, slow, fast = fexp[i]
        for j, bit in enumerate(corebench.bits(band, 3)):
            lines.append(f"alter vp{2 - j} dc = {bit}*vdd_v")
        for j, bit in enumerate(corebench.bits(code, 7)):
            lines.append(f"alter vc{6 - j} dc = {bit}*vdd_v")
        lines += [f"alter vhold dc = {'vdd_v' if vctrl is None else '0'}",
                  f"alter rforce r = {'1e12' if vctrl is None else '1'}",
                  f"alter vforce dc = {'vdd_v/2' if vctrl is None else vctrl}",
                  f"let fexp = {expr}",
                  f"let tst = 0.9e-9 + 4.8 / ({slow} * fexp * 1e6)",
                  f"let tmx = 1 / (50 * {fast} * fexp * 1e6)",
                  "tran $&tmx $&tst 0 $&tmx",
                  "let vd = v(xcore.fb_p) - v(xcore.fb_n)",
                  "meas tran ts2 when v(xcore.xsel.s2)=$&vh rise=1",
                  "meas tran ta when vd=0 rise=2 from=$&ts2",
                  "meas tran tb when vd=0 rise=4 from=$&ts2",
                  "let tv = tst - 0.1n",
                  "meas tran vm find v(xcore.vmid) at=$&tv",
                  "meas tran vcx find v(xcore.vc) at=$&tv",
                  f"let f_{i} = 2 / (tb - ta) / 1e6",
                  f"let vmid0_{i} = v(xcore.vmid)[0]",
                  f"let vmid_{i} = vm",
                  f"let vc_{i} = vcx",
                  f"let t_s2_{i} = ts2",
                  *[f"let lg{j}_{i} = v({k})[0]" for j, k in enumerate(logic)],
                  f"print f_{i} vmid0_{i} vmid_{i} vc_{i} t_s2_{i} " + " ".join(f"lg{j}_{i}" for j in range(len(logic))),
                  f"set fv_{i} = \"$&f_{i}\""]
    return lines


def false_points(figs, count, vdd):
    """LR-7: the points whose vmid (at the operating point or at the transient's end) lies outside 0.4..0.6 VDD, that
    printed no frequency, or whose logic storage nodes (benches/corebench.py RESET_STATE, in sweep_lines' order:
    lg0, lg1, ...) are off their reset state at the operating point or not printed."""
    logic = [corebench.RESET_STATE[k] for k in sorted(corebench.RESET_STATE)]
    bad = []
    for i in range(count):
        vals = [figs.get(f"{k}_{i}") for k in ("f", "vmid0", "vmid", "vc")]
        lg = [figs.get(f"lg{j}_{i}") for j in range(len(logic))]
        if any(v is None for v in vals + lg) or not all(0.4 * vdd <= v <= 0.6 * vdd for v in vals[1:3]) \
                or any(abs(v - r * vdd) > corebench.LOGIC_TOL * vdd for v, r in zip(lg, logic)):
            bad.append(i)
    return bad


def ring_session(c, name, points, fexp):
    """One ngspice session of model_ring.sp over the points; a point on a false operating point (LR-7: false_points)
    fails the run, with no retry (design review of the calibrated loop, CR-5). Returns [(f_hz, vmid_v, vc_v)] by
    point."""
    figs = c.run(c.fill("model_ring.sp", SWEEP="\n".join(sweep_lines(points, fexp)), N1="0", N0="0"), name)
    bad = false_points(figs, len(points), c.vdd)
    if bad:
        raise spice.SimError(f"{name}: points {[points[i] for i in bad]}: a false operating point (vmid outside "
                             "0.4..0.6 VDD, a logic storage node off its reset state, or a figure not printed: LR-7)")
    return [(figs[f"f_{i}"] * 1e6, figs[f"vmid_{i}"], figs[f"vc_{i}"]) for i in range(len(points))]


def band_guess_mhz(f16, b):
    """Expected frequency of band b at code 16 from the bands measured so far (log-linear in band), or a first
    guess (slow, fast) wide enough for any corner when none is measured."""
    if not f16:
        return 330.0 * 1.2 ** b, 0.6, 1.6
    bs = sorted(f16)
    if len(bs) == 1:
        return f16[bs[0]] * 1.2 ** (b - bs[0]) / 1e6, 0.75, 1.35
    k, c0 = np.polyfit(bs, np.log(np.array([f16[x] for x in bs])), 1)
    return float(np.exp(c0 + k * b)) / 1e6, 0.8, 1.25


def band_points(b, guess):
    """A band's four calibration codes (vctrl at vmid), each expected a little above the code before it."""
    pts = [(b, code, None) for code in calibration.CODES]
    fexp = [(f"{guess[0]:.2f}", guess[1], guess[2])] + [(f"1.1 * $fv_{i}", 0.85, 1.2) for i in range(3)]
    return pts, fexp


def walk_next(counts):
    """The bands still to measure so that the calibration's algorithm on the measured bands picks what it would pick
    on all eight (benches/run.py, LoopBench.pick_band), for each N: each N's line sides, from the band where the band's
    line reaches N x 100 MHz above code 64 (+1: slow at 64) to where it does so below (-1); with frequency rising with
    band (the ring bench's band_overlap row) the pick lies on the pair of neighbours where the side turns, or at
    band 0 or 7."""
    need = set()
    for n in mdll.NS:
        side = {b: calibration.side_of_mid(cs, n) for b, cs in counts.items()}
        up = [b for b in side if side[b] > 0]
        down = [b for b in side if side[b] < 0]
        lo = max(up) if up else None          # the fastest band still slow at 64
        hi = min(down) if down else None      # the slowest band already fast at 64
        if lo is not None and hi is not None and hi < lo:
            raise RuntimeError(f"calibration walk, N = {n}: band {hi} is fast and band {lo} slow at code 64: the "
                               "bands' frequencies do not rise with band")
        if lo is not None and lo < 7 and (hi is None or hi > lo + 1):
            need.add(lo + 1)
        if hi is not None and hi > 0 and (lo is None or lo < hi - 1):
            need.add(hi - 1)
    return sorted(need)


def calibrate_walk(c, pool, first=(2, 4), ready=None):
    """The calibration on the transistor ring over only the bands that decide N = 6, 7 and 8 (walk_next), each band
    in one session of its four codes, each session as soon as a worker is free. Returns {band: [f at CODES]}, {band: counts},
    {N: (band, code)}."""
    try:
        return _walk(c, pool, first, ready)
    finally:
        if ready is not None:
            ready.set()


def _walk(c, pool, first, ready):
    f_cal, counts = {}, {}
    todo = list(first)
    while todo:
        f16 = {b: f[0] for b, f in f_cal.items()}
        futs = {}
        for b in todo:
            pts, fexp = band_points(b, band_guess_mhz(f16, b))
            futs[b] = pool.submit(0, ring_session, c, f"cal_b{b}", pts, fexp)
        if ready is not None:
            ready.set()
        for b, fut in futs.items():
            f_cal[b] = [p[0] for p in fut.result()]
            counts[b] = tuple(calibration.count_of(f, FREF) for f in f_cal[b])
        todo = [b for b in walk_next(counts) if b not in f_cal]
    chosen = calibration.calibrate(counts)
    for n in mdll.NS:
        if chosen[n] is None:
            raise RuntimeError(f"calibration found no band for N = {n}: counts {counts}")
    return f_cal, counts, chosen


def kick_times(t_per_s):
    """Kick j KICK_EVERY + 0.382 periods after kick j - 1: the golden-ratio step spreads the phases evenly over the
    cycle even when the ring runs a little off t_per_s."""
    t0 = WARM_CYCLES * t_per_s
    return np.array([t0 + j * (KICK_EVERY + GOLDEN_STEP) * t_per_s for j in range(KICKS)])


def kick_source(times):
    """A current source into fb_p (from VSS) with one KICK_Q_C pulse at each time, for the ring's subcircuit."""
    amp = KICK_Q_C / KICK_W_S
    pts = ["0 0"]
    for t in times:
        pts += [f"{t:.6e} 0", f"{t + 1e-12:.6e} {amp:.4e}", f"{t + KICK_W_S:.6e} {amp:.4e}",
                f"{t + KICK_W_S + 1e-12:.6e} 0"]
    return "Ikick VSS fb_p pwl(" + " ".join(pts) + ")"


def with_kicks(netlist, times):
    """The netlist with the kick source inside the ring's subcircuit (the ring node fb_p is the ring's port)."""
    marker = re.search(r"^\.ends\s+ring\b", netlist, re.M | re.I)
    if not marker:
        raise RuntimeError("no '.ends ring' in the netlist: the ISF kicks need the ring's subcircuit")
    return netlist[:marker.start()] + kick_source(times) + "\n" + netlist[marker.start():]


def rising_crossings(t, v):
    i = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def analyse_isf(path, kicks):
    """h(tau) (s per C) at each kick's phase tau after the fb_p rising crossing, and one clean cycle's bias points.

    Each kick's phase shift is the edge 3 cycles after the kick against the edge before the kick plus 3 clean
    periods (the run is noiseless: its period before the first kick is the ring's)."""
    t, (fp, fn, d2p, d2n, vc, vm) = read_columns(path, 6)
    edges = rising_crossings(t, fp - fn)
    clean = edges[2:][edges[2:] < kicks[0]]
    if len(clean) < 4:
        raise spice.SimError("ISF run: too few ring edges before the first kick")
    t_per = float(np.median(np.diff(clean)))
    tau, h = [], []
    for j, tk in enumerate(kicks):
        i0 = np.searchsorted(edges, tk) - 1
        if i0 < 2 or i0 + 3 >= len(edges):
            raise spice.SimError(f"ISF run: kick at {tk:.4g} s has too few ring edges around it")
        if j + 1 < len(kicks) and edges[i0 + 3] > kicks[j + 1]:
            raise spice.SimError("ISF run: the ring runs too slow for the kicks' spacing (next kick before the edge "
                                 "that measures this one)")
        shift = edges[i0 + 3] - (edges[i0] + 3 * t_per)
        tau.append((tk + KICK_W_S / 2 - edges[i0]) % t_per)
        h.append(shift / KICK_Q_C)
    # bias points along one clean cycle before the first kick
    e0 = clean[-3]
    taus = np.arange(BIAS_POINTS) * t_per / BIAS_POINTS
    pts = [dict(tau=float(x), in_p=float(np.interp(e0 + x, t, d2p)), in_n=float(np.interp(e0 + x, t, d2n)),
                out_p=float(np.interp(e0 + x, t, fn)), out_n=float(np.interp(e0 + x, t, fp))) for x in taus]
    order = np.argsort(tau)
    return dict(t_per=t_per, tau=np.array(tau)[order], h=np.array(h)[order], bias=pts,
                vc=float(np.interp(e0, t, vc)), vmid=float(np.interp(e0, t, vm)))


def ring_noise_lines(points):
    """.noise at each bias point: alter the four terminals, then the spectrum of the current in Von."""
    lines = []
    for j, bp in enumerate(points):
        lines += [f"alter vip dc = {bp['in_p']:.5f}", f"alter vin dc = {bp['in_n']:.5f}",
                  f"alter vop dc = {bp['out_p']:.5f}", f"alter von dc = {bp['out_n']:.5f}",
                  "noise v(isense) vip dec 10 1k 1G", f"setplot noise{2 * j + 1}",
                  f"wrdata ringn_{j}.txt onoise_spectrum"]
    return lines


def psd_at(f, s, f0):
    """A spectrum's value at f0 (log-log interpolation)."""
    return float(np.exp(np.interp(np.log(f0), np.log(f), np.log(s))))


def ring_noise(isf, folder):
    """White jitter per ring period and flicker of the ring's fractional frequency, from h(tau) and the noise
    current at fb_p at each bias point: sigma_T^2 = 8 int h^2 S_w / 2 dtau (8 ring nodes alike: four stages, two
    wires), S_y(f) = 8 (int h sqrt(K) dtau / T)^2 / f where S_i = S_w + K / f at each bias point. The injmux stage is
    taken as a delay cell (estimate)."""
    t_per = isf["t_per"]
    sw, kf = [], []
    for j in range(BIAS_POINTS):
        f, (s,) = read_columns(folder / f"ringn_{j}.txt", 1)
        s2 = s ** 2                                     # A^2/Hz, one-sided
        white = psd_at(f, s2, 100e6)
        flick = max(0.0, (psd_at(f, s2, 10e3) - white) * 10e3)
        sw.append(white)
        kf.append(flick)
    taus = np.array([bp["tau"] for bp in isf["bias"]])
    # noise at the kicks' phases (periodic interpolation)
    tt = np.concatenate([taus, taus + t_per])
    s_w = np.interp(isf["tau"], tt, np.tile(sw, 2))
    k_f = np.interp(isf["tau"], tt, np.tile(kf, 2))
    h = isf["h"]
    var_t = 8 * t_per * np.mean(h ** 2 * s_w / 2)
    h_y = 8 * (t_per * np.mean(h * np.sqrt(k_f)) / t_per) ** 2
    return dict(ring_period_s=math.sqrt(var_t), ring_flicker_h=h_y, isf_h_rms=float(np.sqrt(np.mean(h ** 2))),
                isf_h_mean=float(np.mean(h)), s_white_mean=float(np.mean(sw)))


# --- the pump's measured current -----------------------------------------------------------------------------------

def pump_at_vmid(folder, vmid):
    """Up and down current at vmid from cp_mismatch.sp's table (vctrl, iup, idn, mismatch)."""
    path = folder / "cp_mismatch.txt"
    t, (iup, idn, _) = read_columns(path, 3)
    return float(np.interp(vmid, t, iup)), float(np.interp(vmid, t, idn))



# --- refbuf: the reference edge's timing noise from its nodes' impulse sensitivity and .noise along the edge -------

REF_T0 = 2e-9                  # the first refin edge of model_refbuf_noise.sp (its source's delay)
REF_WARM = 4                   # clean reference cycles before the first kick
REF_KICK_Q = 1e-15             # charge of a kick: 10 ps of 100 uA
REF_KICK_W = 10e-12
REF_FINE_S = 15e-12            # phase step along the edge
REF_COARSE_S = (8.5e-9, 6e-9, 3.5e-9, 2e-9, 1.2e-9, 0.8e-9, 0.55e-9)   # earlier phases (slow nodes: tail, bias)
REF_WHITE_HZ = 100e6           # the white part of the noise is read here


def subckt_text(netlist, name):
    m = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", netlist, re.S | re.M | re.I)
    if not m:
        raise RuntimeError(f"no subcircuit {name} in the netlist")
    return m.group(0)


def element_nodes(line):
    """The nodes of one element line of a subcircuit (X: all names before the subcircuit or model; R, C, L, V, I:
    two; M, E, G: four)."""
    tok = [t for t in line.split("$")[0].split() if "=" not in t]
    if not tok or tok[0][0] in "*.":
        return []
    kind = tok[0][0].lower()
    if kind == "x":
        return tok[1:-1]
    if kind in "rclvi":
        return tok[1:3]
    if kind in "meg":
        return tok[1:5]
    return []


def subckt_nodes(sub):
    """(ports, inner nodes) of a subcircuit's text, the inner nodes in order of first use."""
    lines = re.sub(r"\n\+", " ", sub).splitlines()
    ports = lines[0].split()[2:]
    inner = []
    for line in lines[1:]:
        for n in element_nodes(line):
            if n not in ports and n != "0" and n not in inner:
                inner.append(n)
    return ports, inner


def crossings_up(t, v):
    i = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def refbuf_deck(c, netlist, held="", control=()):
    return c.fill("model_refbuf_noise.sp", netlist=netlist, T0=f"{REF_T0:.4g}", HELD=held,
                  CONTROL="\n".join(control))


def refbuf_timing(c):
    """White timing noise (s rms) that refbuf adds to each rising reference edge (model_refbuf_noise.sp: clean,
    kick and noise runs), and its figures. sigma^2 = int S(tau) / 2 dtau, S(tau) the one-sided white density of
    sum_k h_k(tau) i_k(tau) at the edge's bias at phase tau (i_k: the noise current into node k with every node held,
    h_k: the crossing's shift per charge at node k, measured by kicks)."""
    tref = TREF
    sub = subckt_text(c.netlist, "refbuf")
    ports, inner = subckt_nodes(sub)
    kick_nodes = inner + [p for p in ("ref_p", "ref_n") if p in ports]
    # clean run: every node over REF_WARM cycles
    probe = ["refin"] + [f"xr.{n}" for n in inner] + ["ref_p", "ref_n", "refclk"]
    t_clean = REF_T0 + (REF_WARM - 0.2) * tref
    c.run(refbuf_deck(c, c.netlist, control=[f"tran 1p {t_clean:.4e} 0 5p",
                                             "wrdata clean.txt " + " ".join(f"v({n})" for n in probe)]), "refn_clean")
    t, cols = read_columns(c.folder / "refn_clean" / "clean.txt", len(probe))
    tc = crossings_up(t, cols[-3] - cols[-2])
    if len(tc) < REF_WARM:
        raise spice.SimError(f"refbuf clean run: {len(tc)} rising ref_p - ref_n crossings in {REF_WARM} cycles")
    tc_rel = tc[-1] - (REF_T0 + (len(tc) - 1) * tref)        # the crossing after its refin source edge
    half = c.vdd / 2
    t_in = crossings_up(t, cols[0] - half)
    lead = tc[-1] - t_in[t_in < tc[-1]][-1]                  # refin's mid-level crossing to the output's
    fine = np.arange(-(lead + 0.1e-9), 0.03e-9 + 1e-15, REF_FINE_S)
    coarse = -np.array([x for x in REF_COARSE_S if x > -fine[0] + 0.1e-9])
    taus = np.concatenate([coarse, fine])
    # the bias of every node at each phase, from the last clean cycle
    bias = {n: np.interp(tc[-1] + taus, t, col) for n, col in zip(["refin"] + inner + ["ref_p", "ref_n", "refclk"],
                                                                   cols)}
    # kick run: node by node, one kick a cycle, a clean cycle after each node's block; a null source too
    sched, m = [], REF_WARM
    for k in kick_nodes + ["null"]:
        for j, tau in enumerate(taus):
            sched.append((m, k, j))
            m += 1
        m += 1
    cycles = m + 1
    srcs = []
    amp = REF_KICK_Q / REF_KICK_W
    for k in kick_nodes + ["null"]:
        a = 0.0 if k == "null" else amp
        pts = ["0 0"]
        for cyc, kk, j in sched:
            if kk == k:
                tk = REF_T0 + cyc * tref + tc_rel + taus[j] - REF_KICK_W / 2
                pts += [f"{tk:.10e} 0", f"{tk + 1e-12:.10e} {a:.4e}", f"{tk + REF_KICK_W:.10e} {a:.4e}",
                        f"{tk + REF_KICK_W + 1e-12:.10e} 0"]
        node = "nullnode" if k == "null" else k
        srcs.append(f"Ikick_{k} VSS {node} pwl(" + " ".join(pts) + ")")
    srcs.append("Rnull nullnode VSS 1k")
    mk = re.search(r"^\.ends\s+refbuf\b", c.netlist, re.M | re.I)
    kicked = c.netlist[:mk.start()] + "\n".join(srcs) + "\n" + c.netlist[mk.start():]
    c.run(refbuf_deck(c, kicked, control=[f"tran 1p {REF_T0 + cycles * tref:.6e} 0 20p",
                                          "wrdata kick.txt v(ref_p)-v(ref_n)"]), "refn_kick")
    tk_, (vd,) = read_columns(c.folder / "refn_kick" / "kick.txt", 1)
    tcb = crossings_up(tk_, vd)
    cyc = np.round((tcb - REF_T0 - tc_rel) / tref).astype(int)
    shift = dict(zip(cyc, tcb - (REF_T0 + cyc * tref + tc_rel)))
    kicked_cycles = {s[0] for s in sched}
    quiet = [shift[x] for x in range(REF_WARM, cycles - 1) if x not in kicked_cycles and x in shift]
    if len(quiet) < 3 or any(s[0] not in shift for s in sched):
        raise spice.SimError("refbuf kick run: a reference edge without its ref_p - ref_n crossing")
    base = float(np.median(quiet))
    raw = {k: np.zeros(len(taus)) for k in kick_nodes + ["null"]}
    for cyc_, k, j in sched:
        raw[k][j] = shift[cyc_]
    h = {k: (raw[k] - raw["null"]) / REF_KICK_Q for k in kick_nodes}
    # noise run: one open copy of refbuf (its inner nodes made ports), every node held by a source; for each phase the
    # sources are set to that phase's bias and the CCVS chain's gains to h(node, phase), then .noise of the sum
    body = sub.splitlines()[1:-1]
    held = [f".subckt refbuf_open {' '.join(ports)} {' '.join(inner)}"] + body + [".ends refbuf_open",
                                                                                 "Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1k"]
    rail = {p: ("vdd" if p.upper() == "VDD" else "0") for p in ports if p.upper() in ("VDD", "VSS")}
    held.append("XO " + " ".join(rail.get(p, f"o_{p}") for p in ports + inner) + " refbuf_open")
    fixed = {"en": c.vdd, "bias_ok": c.vdd}
    free = [p for p in ports + inner if p not in rail]
    missing = [p for p in free if p not in fixed and p not in bias]
    if missing:
        raise RuntimeError(f"refbuf noise run: no bias for nodes {missing}")
    held += [f"Vh_{p} o_{p} 0 dc {fixed.get(p, bias[p][0] if p in bias else 0):.6f}" for p in free]
    prev = "0"
    for i, k in enumerate(kick_nodes):
        held.append(f"Hs_{i} s_{i} {prev} Vh_{k} 0")
        prev = f"s_{i}"
    held.append(f"Rs_out {prev} 0 1meg")
    ctl = []
    for j in range(len(taus)):
        ctl += [f"alter Vh_{p} dc = {bias[p][j]:.6f}" for p in free if p not in fixed]
        ctl += [f"alter Hs_{i} gain = {h[k][j]:.6e}" for i, k in enumerate(kick_nodes)]
        ctl += [f"noise v({prev}) Vnin lin 1 {REF_WHITE_HZ:.4g} {REF_WHITE_HZ:.4g}",
                f"let sref_{j} = onoise_spectrum", f"print sref_{j}", "destroy all"]
    # the open copy sits in the clean deck beside the receiver, which idles at its operating point
    figs = c.run(refbuf_deck(c, c.netlist, held="\n".join(held), control=ctl), "refn_noise")
    s = np.array([figs[f"sref_{j}"] ** 2 for j in range(len(taus))])   # one-sided, s^2/Hz per s of phase
    var = float(np.trapezoid(s / 2, taus))
    (c.folder / "refn_noise" / "refbuf_isf.json").write_text(json.dumps(dict(
        tau_s=list(taus), density_per_rthz=[figs[f"sref_{j}"] for j in range(len(taus))],
        null_s=list(raw["null"] - base), h_s_per_c={k: list(v) for k, v in h.items()})))
    return dict(_refbuf_s=math.sqrt(var), refbuf_jitter_fs=math.sqrt(var) * 1e15, refbuf_phases=len(taus),
                refbuf_nodes=len(kick_nodes),
                refbuf_h_null_ps_per_fc=float(np.max(np.abs(raw["null"] - base))) / REF_KICK_Q * 1e-3,
                refbuf_h_peak_ps_per_fc=max(float(np.max(np.abs(v))) for v in h.values()) * 1e-3,
                refbuf_h_edge_ps_per_fc=max(abs(v[0]) for v in h.values()) * 1e-3,
                refbuf_quiet_spread_ps=float(np.ptp(quiet)) * 1e12, refbuf_lead_ps=lead * 1e12)


# --- jitter by source ----------------------------------------------------------------------------------------------

def tie_psd(run, n, fref):
    """One-sided PSD (s^2/Hz) of the output's time interval error over the ring's rising edges, against the ideal
    grid; Hann-windowed periodogram."""
    edges = run.edges_s
    k = np.arange(len(edges))
    tout = 1.0 / (n * fref)
    x = edges - (k + 1) * tout
    x = x - np.polyval(np.polyfit(k, x, 1), k)
    w = np.hanning(len(x))
    fs = n * fref
    spec = np.fft.rfft(x * w)
    psd = 2 * np.abs(spec) ** 2 / (fs * np.sum(w ** 2))
    f = np.fft.rfftfreq(len(x), 1 / fs)
    return f, psd


def band_rms(f, psd, lo=JIT_F_LO, hi=JIT_F_HI):
    sel = (f >= lo) & (f <= hi)
    return float(math.sqrt(np.trapezoid(psd[sel], f[sel])))


def jitter_by_source(p, seed=NOISE_SEED):
    """rms jitter 100 kHz to 50 MHz of each source alone and of all together, and each one's PSD: the TIE of a
    noisy run less that of the same run noiseless (same start, the deterministic sawtooth cancels)."""
    quiet = mdll.LoopParams(**{**vars(p), "noise": mdll.Noise()})
    base = mdll.run_loop(quiet, NOISE_CYCLES, None)
    out, spectra = {}, {}
    names = list(SOURCES) + ["total"]
    for name in names:
        nz = p.noise if name == "total" else p.noise.only(*SOURCES[name])
        r = mdll.run_loop(mdll.LoopParams(**{**vars(p), "noise": nz}), NOISE_CYCLES, None, seed=seed)
        r.edges_s = r.edges_s - base.edges_s + np.arange(1, len(r.edges_s) + 1) / (p.n * p.fref_hz)
        f, psd = tie_psd(r, p.n, p.fref_hz)
        out[name] = band_rms(f, psd)
        spectra[name] = (f, psd)
    return out, spectra



# --- the bench -----------------------------------------------------------------------------------------------------

# what each row rests on: a block run that failed withholds only the rows that need it
ROWS = {
    "preset_err_pct": ("cal", "pick"),
    "bw_mhz": ("cp", "pfd", "cal", "pick", "det"),
    "relock_ns": ("cp", "pfd", "cal", "pick", "det", "wake"),
    "coldstart_us": ("cp", "pfd", "cal", "pick", "det", "wake"),
    "rj_ps": ("cp", "pfd", "cpn", "cal", "pick", "det", "chain", "isf", "ringn", "refn"),
}
BW_SAYS = "bandwidth outside 2 to 10 MHz"
LIMITS = ROOT / "signoff" / "mdll.limits.toml"


def bandwidth_limits(path=LIMITS):
    """(min, max) of the specification's bandwidth row, MHz, from the locked limits file; a missing row or bound
    stops the check."""
    import tomllib
    rows = [r for r in tomllib.loads(Path(path).read_text()).get("spec", []) if r.get("name") == "bandwidth"]
    if len(rows) != 1 or not all(isinstance(rows[0].get(k), (int, float)) for k in ("min", "max")):
        raise RuntimeError(f"{path}: no bandwidth row with min and max")
    return float(rows[0]["min"]), float(rows[0]["max"])


def outside_band(bws, lo, hi):
    """The N whose bandwidth (MHz) lies outside lo..hi; a missing or non-finite one counts as outside."""
    return {n: b for n, b in bws.items()
            if not (isinstance(b, (int, float)) and math.isfinite(b) and lo <= b <= hi)}


def bandwidth(corner, folder):
    """The bandwidth check (the model fault's own test): only the runs that the bandwidth row rests on (calibration,
    the chosen codes, pump, PFD, the detector bench at each N's code), the model built as the bench builds it, and
    each N's bandwidth printed; BW_SAYS and exit 1 when one lies outside the row's range, exit 1 when a run fails."""
    lo, hi = bandwidth_limits()
    figs, void = bench(corner, folder, short=True)
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    for term, why in void.items():
        print(f"void: {term}: {why}")
        print(f"void: {term}: {why}", file=sys.stderr)
    bws = {n: figs.get(f"bw{n}_mhz") for n in mdll.NS}
    if void or any(b is None for b in bws.values()):
        print("bandwidth not measured: a run failed (reasons above)", file=sys.stderr)
        return 1
    out = outside_band(bws, lo, hi)
    if out:
        print(f"{BW_SAYS}: " + ", ".join(f"N = {n} {b:.3f} MHz" for n, b in out.items()))
        return 1
    print(f"bandwidth inside {lo:g} to {hi:g} MHz at N = 6, 7, 8 ({corner})")
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("what", nargs="?", default="bench", choices=["bench", "bandwidth"],
                    help="bench: every row (the signoff bench); bandwidth: the bandwidth check alone (the model "
                         "fault's own test)")
    ap.add_argument("--corner", default="tt", type=spice.corner_name,
                    help="a corner or a crossing (benches/spice.py)")
    ap.add_argument("--dir", help="run folder (default build/run/model_CORNER)")
    ap.add_argument("--det-curve", action="store_true",
                    help="design runs (make detcurve): the detector's session at N = 8 runs its run 3 too, the curve over "
                         "-110 to +220 ps (RR-3); sign-off never sets it")
    ap.add_argument("--noise-out", help="write the phase noise by source (JSON) here, for docs/plots (default: "
                                        "noise.json in the run folder)")
    args = ap.parse_args(argv)
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    if args.what == "bandwidth":
        folder = Path(os.environ.get("SIGNOFF_DIR", args.dir or ROOT / "build" / "run" / f"model_bw_{corner}"))
        return bandwidth(corner, folder)
    folder = Path(os.environ.get("SIGNOFF_DIR", args.dir or ROOT / "build" / "run" / f"model_{corner}"))
    notes = []
    figs, void = bench(corner, folder, args.noise_out or folder / "noise.json", notes=notes, det_curve=args.det_curve)
    print("estimates: rj_ps (the model's jitter from the ring's ISF and .noise of the blocks, a stated reference "
          "oscillator) and coldstart_us (the logic's sequence read from rtl/mdll_ctrl.sv, FIT not counted)")
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    for line in notes:
        print(f"note: {line}")
    for term, why in void.items():
        print(f"void: {term}: {why}")
        print(f"void: {term}: {why}", file=sys.stderr)
    missing = [row for row in ROWS if row not in figs]
    for row in missing:
        print(f"withheld: {row} (rests on {', '.join(t for t in ROWS[row] if t in void) or 'the model'})")
    # a failed block run withholds the rows that rest on it, and the others are still printed for a design run; but
    # a simulation that failed fails the bench (signoff's rule for a command bench: exit non-zero), so sign-off then
    # judges no row of this corner from it
    return 1 if void else 0


def bench(corner, folder, noise_out=None, short=False, notes=None, det_curve=False):
    """The blocks measured at the corner, up to three runs at once, and the model's figures from them. Returns
    (figures, {term: why it failed}). short: only what the bandwidth row rests on (ROWS["bw_mhz"]) and the
    bandwidth (and preset error) from it. notes: a list that lines to print as `note:` are added to. det_curve: the
    detector's session at CURVE_N runs its run 3 too (a design run, make detcurve)."""
    t_begin = time.time()
    folder = Path(folder)
    c = Corner(corner, folder)
    vdd = c.vdd
    # the detector's three sessions at once (the bench's longest stage); MODEL_JOBS in the environment sets fewer for
    # a design run beside other work (no job waits on another, so any number from one up finishes)
    pool = Pool(max(1, int(os.environ.get("MODEL_JOBS", "3"))))
    out, void, got = {}, {}, {}

    def take(term, fut):
        try:
            got[term] = fut.result()
            return got[term]
        except (spice.SimError, KeyError, ValueError, RuntimeError, IndexError, ZeroDivisionError) as e:
            void[term] = f"{type(e).__name__}: {e}"
            return None

    def call(fn, *args):
        """fn run here (it hands its own ngspice runs to the pool), as a finished future."""
        fut = concurrent.futures.Future()
        try:
            fut.set_result(fn(*args))
        except BaseException as e:  # noqa: BLE001 (take sorts it)
            fut.set_exception(e)
        return fut

    try:
        # the ring's chain first (calibration, the chosen points, ISF, ring noise); the block runs fill the gaps
        ready = threading.Event()
        walker = concurrent.futures.ThreadPoolExecutor(1)
        walk = walker.submit(calibrate_walk, c, pool, ready=ready)
        walker.shutdown(wait=False)
        ready.wait()                       # the walk's first sessions are in line before the block runs
        # the longest block runs first (PFD 5.6 minutes, refbuf 2.8 at tt under load: design run build/run/hM/tt1)
        futs = {"pfd": pool.submit(1, block_pfd, c), "cp": pool.submit(1, block_cp, c)}
        if not short:
            futs.update(refn=pool.submit(1, refbuf_timing, c), cpn=pool.submit(1, block_cpn, c))
        cal = take("cal", walk)
        pick = isf = None
        if cal is not None:
            f_cal, counts, chosen = cal
            write_cal_points(folder / CAL_FILE, corner, f_cal, chosen)
            for n in mdll.NS:
                out[f"band{n}"], out[f"code{n}"] = chosen[n]
            out["cal_bands"] = len(f_cal)
            b8, c8 = chosen[8]
            if not short:
                futs["chain"] = pool.submit(1, block_chain, c, b8, c8)
                futs["wake"] = pool.submit(1, block_wake, c, b8, c8)
            pick = take("pick", call(pick_points, c, pool, f_cal, chosen))
        if pick is not None:
            # the detector bench at the code of each N (the forced points from pick), ahead of the noise runs
            for n in mdll.NS:
                futs[f"det{n}"] = pool.submit(0, block_det, c, chosen, pick, n, curve=det_curve and n == CURVE_N and not short)
            if not short:
                isf = take("isf", pool.submit(0, isf_run, c, chosen[8], pick))
        if isf is not None:
            take("ringn", pool.submit(0, ring_noise_run, c, chosen[8], isf))
        for term, fut in futs.items():
            take(term, fut)
    finally:
        pool.close()
    # the detector's three sessions are one term: any of them failed voids it
    dets = [f"det{n}" for n in mdll.NS]
    if all(t in got for t in dets):
        got["det"] = dict(_det={n: got[f"det{n}"]["_det"] for n in mdll.NS})
    elif pick is not None:
        void["det"] = "; ".join(f"{t}: {void.get(t, 'not run')}" for t in dets if t not in got)
    terms = ROWS["bw_mhz"] if short else ROWS["rj_ps"] + ("wake",)
    for term in terms:
        if term not in got and term not in void:
            void[term] = "not run: a run that it needs failed"
    for term, figs in got.items():
        if term not in ("cal",):
            out.update({k: v for k, v in figs.items() if isinstance(v, (int, float)) and not k.startswith("_")})
    if got.get(f"det{CURVE_N}", {}).get("_curve_failed"):
        void["det_curve"] = got[f"det{CURVE_N}"]["_curve_failed"]
    d_curve = got.get(f"det{CURVE_N}", {}).get("_det", {})
    if "curve" in d_curve and "cp" in got:             # the detector's curve (RR-3): printed, not the model's
        out.update({k.replace("det_", f"det{CURVE_N}_"): v
                    for k, v in detector.curve_gains(d_curve["curve"], 0.5 * sum(got["cp"]["_icp_a"])).items()})
        if notes is not None:
            notes.append(f"detector curve at N = {CURVE_N} (error ps: charge fC, injected period ps): " + ", ".join(
                f"{e * 1e12:+.1f}: {q * 1e15:+.2f}, {pi * 1e12:.1f}" for e, q, _, pi in zip(*d_curve["curve"])))
    try:
        out.update(model_figures(got, vdd, corner, noise_out, void, short))
    except (ValueError, RuntimeError, ZeroDivisionError) as e:
        void["model"] = f"{type(e).__name__}: {e}"
    out["bench_s"] = time.time() - t_begin
    return out, void


# --- the block runs (each returns its figures; keys starting with _ are inputs, not printed) ------------------------

def block_cp(c):
    cp = c.run(c.block_deck("cp_mismatch.sp"), "cp")
    iup, idn = pump_at_vmid(c.folder / "cp", c.vdd / 2)
    return dict(icp_up_ua=iup * 1e6, icp_dn_ua=idn * 1e6, leak_na=cp["leak_na"], _icp_a=(iup, idn),
                _leak_a=cp["leak_na"] * 1e-9)


PFD_SPARSE = "\n.option method=trap\n"
PFD_KLU = "\n.option method=trap klu\n"


def block_pfd(c):
    """The loop bench's PFD deck (benches/loop_pfd.sp) on KLU in place of its default sparse solver: its three
    transients cost 137 in place of 197 processor seconds at ff with the same printed figures (f_mhz, t_ov_ns,
    pfd_offset_ps to their five digits; design runs build/run/M/probe_pfd_klu, probe_pfd_sparse). The deck holds no
    .noise, which KLU would break."""
    deck = c.block_deck("loop_pfd.sp")
    if deck.count(PFD_SPARSE) != 1:
        raise RuntimeError("loop_pfd.sp: no single '.option method=trap' line to run on KLU")
    pfd = c.run(deck.replace(PFD_SPARSE, PFD_KLU), "pfd")
    return dict(t_ov_ns=pfd["t_ov_ns"], pfd_offset_ps=pfd["pfd_offset_ps"], _t_ov_s=pfd["t_ov_ns"] * 1e-9,
                _offset_s=pfd["pfd_offset_ps"] * 1e-12)


def block_cpn(c):
    cpn = c.run(c.block_deck("model_cp.sp"), "cpn")
    f, (s,) = read_columns(c.folder / "cpn" / "cp_noise.txt", 1)
    pump_i2hz = psd_at(f, s ** 2, 10e6)
    return dict(c_loop_pf=cpn["c_loop_pf"], pump_noise_pa_rthz=math.sqrt(pump_i2hz) * 1e12)


def block_chain(c, band, code):
    """The tuning chain's noise at the N = 8 code (its own .noise deck), and its lag at the code of each N from AC
    runs of mdll_core (every tail on vc in place, as the loop bench measures it at its start)."""
    fch, son, sin = c.chain_run(band, code)
    sch = son / (son[0] / sin[0])          # the noise at vc over the DC gain from vctrl to vc
    out = dict(chain_vn_1mhz_nv_rthz=psd_at(fch, sch ** 2, 1e6) ** 0.5 * 1e9, _psd=(fch, sch ** 2))
    return out


def block_det(c, chosen, pick, n, curve=False):
    """The detector bench (benches/detector.py) at the band and code of N, on the ring's forced points of pick: the
    PFD's charge per unit of error, the mux's pull, the charge's landing time, the chain's step response and the
    capacitance at vctrl, as the loop bench's step_match model takes them (RR-3); with curve, its run 3 too (the
    detector's curve, in the same session after the ring's curve session: det's "curve"). No row rests on the
    curve: when its ring session or the session with run 3 fails, the session runs again without it (the terms that
    the model takes) and _curve_failed says why (the bench voids the term det_curve: a failed simulation still makes
    it exit non-zero, and the rows keep their figures)."""
    b, code = chosen[n]
    failed = None
    try:
        det = detector.measure_detector(c, b, code, n, points=pick["_points"][n], name=f"det{n}", curve=curve)
    except spice.SimError as e:
        if not curve:
            raise
        failed = f"the detector's curve at N = {n}: {e} (the session ran again without run 3: det{n}_nocurve)"
        det = detector.measure_detector(c, b, code, n, points=pick["_points"][n], name=f"det{n}_nocurve")
    return {f"det{n}_i_eff_ua": det["i_eff_a"] * 1e6, f"det{n}_ref_kick": det["ref_kick"],
            f"det{n}_t_charge_ns": det["t_charge_s"] * 1e9, f"det{n}_chain_delay_ns": det["chain_delay_ns"],
            f"det{n}_c_loop_pf": det["c_loop_f"] * 1e12, f"det{n}_e_a_ps": det["e_a_ps"],
            f"det{n}_e_b_ps": det["e_b_ps"], "_det": det, "_curve_failed": failed}


def block_wake(c, band, code):
    runs = []
    for tag, v0 in (("lo", "0"), ("hi", "vdd_v")):
        runs += [f"alter vforce dc = {v0}", "tran 0.1n 320n 0 0.5n",
                 "let dv = abs(v(vctrl) - v(xcore.vmid))",
                 "meas tran tok when v(bias_ok)=$&vok rise=1",
                 "meas tran tv when dv=0.005 fall=last",
                 "meas tran dvend find dv at=319n",
                 f"let bias_ok_ns_{tag} = (tok - {T_WAKE_S}) * 1e9",
                 f"let vctrl_ok_ns_{tag} = (tv - {T_WAKE_S}) * 1e9",
                 f"let dv_end_mv_{tag} = dvend * 1e3",
                 f"print bias_ok_ns_{tag} vctrl_ok_ns_{tag} dv_end_mv_{tag}", "destroy all"]
    wk = c.run(c.fill("model_wake.sp", RUNS="\n".join(runs), **c.codes(band, code, 8)), "wake")
    out = {}
    for tag in ("lo", "hi"):
        if wk[f"dv_end_mv_{tag}"] > 1e3 * WAKE_TOL_V:
            raise spice.SimError(f"wake from vctrl {tag}: vctrl still {wk[f'dv_end_mv_{tag}']:.1f} mV from vmid")
        out[f"wake_bias_ok_{tag}_ns"] = wk[f"bias_ok_ns_{tag}"]
        out[f"wake_vctrl_{tag}_ns"] = wk[f"vctrl_ok_ns_{tag}"]
    out["_t_bias_ok"] = max(wk["bias_ok_ns_lo"], wk["bias_ok_ns_hi"]) * 1e-9
    out["_t_vctrl"] = max(wk["vctrl_ok_ns_lo"], wk["vctrl_ok_ns_hi"]) * 1e-9
    out["wake_ns"] = max(out["_t_bias_ok"], out["_t_vctrl"]) * 1e9
    return out


def pick_points(c, pool, f_cal, chosen):
    """The chosen band and code of each N: frequency with vctrl held at vmid (hold_mid), and forced to VDD/2 -+
    50 mV (the ring's gain), in two sessions at once."""
    vdd = c.vdd
    curve = dict(vmid_v=vdd / 2, codes=list(calibration.CODES), f_hz={str(b): f for b, f in f_cal.items()},
                 kt_rel_per_v=0.0)
    pts, fexp = [], []
    for n in mdll.NS:
        b, code = chosen[n]
        f_line = mdll.ring_freq_hz(curve, b, code, vdd / 2) / 1e6
        pts += [(b, code, None), (b, code, round(vdd / 2 - DV_GAIN, 4)), (b, code, round(vdd / 2 + DV_GAIN, 4))]
        fexp += [(f"{f_line:.2f}", 0.9, 1.1)] * 3
    half = (len(pts) + 1) // 2
    parts = [pool.submit(0, ring_session, c, "pick_a", pts[:half], fexp[:half]),
             pool.submit(0, ring_session, c, "pick_b", pts[half:], fexp[half:])]
    res = parts[0].result() + parts[1].result()
    out, f_pick, kt, points, vmid = {}, {}, {}, {}, {}
    for i, n in enumerate(mdll.NS):
        (f0, vm0, vc0), (flo, _, _), (fhi, _, _) = res[3 * i:3 * i + 3]
        f_pick[n] = f0
        kt[n] = (fhi - flo) / (2 * DV_GAIN) / ((fhi + flo) / 2)
        points[n] = ((pts[3 * i + 1][2], flo), (pts[3 * i + 2][2], fhi))
        vmid[n] = vm0
        out[f"f{n}_mhz"] = f0 / 1e6
        out[f"kt{n}_rel_per_v"] = kt[n]
        out[f"preset_err{n}_pct"] = 100 * (f0 - n * FREF) / (n * FREF)
        if n == 8:
            out["vmid_v"], out["_vc8"] = vm0, vc0
    curve["kt_rel_per_v"] = {str(chosen[n][0]): kt[n] for n in mdll.NS}
    (c.folder / "ring_curve.json").write_text(json.dumps(curve, indent=1))
    out["_f_pick"], out["_kt"], out["_points"], out["_vmid"] = f_pick, kt, points, vmid
    return out


def isf_run(c, pick8, pick):
    """The ring alone at the N = 8 band, its tail gate at mdll_core's vc, charge kicks into fb_p."""
    b8, c8 = pick8
    t_per8 = 1.0 / pick["_f_pick"][8]
    kicks = kick_times(t_per8)
    t_stop = kicks[-1] + 5 * t_per8
    fields = dict(VC=f"{pick['_vc8']:.5f}", TSTEP=f"{t_per8 / 200:.4e}", TSTOP=f"{t_stop:.6e}",
                  **{k: v for k, v in c.codes(b8, c8).items() if k.startswith("P")})
    c.run(c.fill("model_isf.sp", netlist=with_kicks(c.netlist, kicks), **fields), "isf")
    isf = analyse_isf(c.folder / "isf" / "isf.txt", kicks)
    return dict(isf_period_ps=isf["t_per"] * 1e12, core_period_ps=t_per8 * 1e12, _isf=isf)


def ring_noise_run(c, pick8, isf_figs):
    b8, c8 = pick8
    isf = isf_figs["_isf"]
    fields = dict(POINTS="\n".join(ring_noise_lines(isf["bias"])), VC=f"{isf['vc']:.5f}",
                  **{k: v for k, v in c.codes(b8, c8).items() if k.startswith("P")})
    c.run(c.fill("model_dcell_noise.sp", **fields), "ringn")
    rn = ring_noise(isf, c.folder / "ringn")
    return dict(ring_jitter_per_period_fs=rn["ring_period_s"] * 1e15,
                ring_flicker_1mhz_ppb_rthz=math.sqrt(rn["ring_flicker_h"] / 1e6) * 1e9,
                isf_h_rms_ps_per_fc=rn["isf_h_rms"] * 1e12 * 1e-15, _rn=rn)


def loop_meas(got, n):
    """The model's measured quantities for N (model/params.py's meas) from this bench's block runs: the ring at N's
    band and code (pick: frequency with vctrl held at vmid, the gain from the forced points, vmid), the pump at vmid
    and its leakage (cp), the PFD's overlap and offset (pfd), and the detector bench at N's code (det: G, kappa, the
    charge's landing time, the chain's step response, the capacitance at vctrl)."""
    pk, cp, pfd, det = got["pick"], got["cp"], got["pfd"], got["det"]["_det"][n]
    iup, idn = cp["_icp_a"]
    return params.measured(f0_hz=pk["_f_pick"][n], kt_rel_per_v=pk["_kt"][n], vmid_v=pk["_vmid"][n], icp_up_a=iup,
                           icp_dn_a=idn, leak_a=cp["_leak_a"], c_loop_f=det["c_loop_f"], t_ov_s=pfd["_t_ov_s"],
                           offset_s=pfd["_offset_s"], det=det)


def step_gain(p):
    """g of the model p from its response to the 100 ps reference step: the run starts at the settled error and g
    comes from the decay of up minus dn after the step (its own cycle left out)."""
    r = mdll.run_loop(p, STEP_CYCLES, mdll.static_error_s(p), step_at=STEP_AT, step_s=STEP_S)
    return mdll.fit_loop_gain(r.correction_s[STEP_AT:], skip_first=1)


def model_figures(got, vdd, corner, noise_out, void, short=False):
    """The model's figures from the measured inputs (bandwidth, relock, cold start, jitter by source); a row whose
    inputs are missing is left out (its runs are in void). Each N's model is built by model/params.py's loop_params,
    the builder of the loop bench's step_match. short: the bandwidth (and preset error) only."""
    out = {}
    if all(t in got for t in ("cal", "pick")):
        pk = got["pick"]
        out["preset_err_pct"] = max(abs(pk[f"preset_err{n}_pct"]) for n in mdll.NS)
    if not all(t in got for t in ROWS["bw_mhz"]):
        return out
    bws, relock, loop = {}, {}, {}
    for n in mdll.NS:
        p = loop[n] = params.loop_params(n, loop_meas(got, n), vdd)
        out[f"g{n}_formula"] = mdll.loop_gain(p)
        g = step_gain(p)
        out[f"g{n}"] = g
        bws[n] = mdll.bandwidth_hz(g, FREF) / 1e6
        out[f"bw{n}_mhz"] = bws[n]
    # bandwidth: the N farthest from the band's centre
    out["bw_mhz"] = max(bws.values(), key=lambda b: abs(b - 6.0))
    if short:
        return out
    for n in mdll.NS:
        p = loop[n]
        # relock: the ring starts on a reference edge at the preset (vctrl within 5 mV of vmid, either side)
        worst = 0.0
        for dv in (-WAKE_TOL_V, WAKE_TOL_V):
            pr = mdll.LoopParams(**{**vars(p), "vctrl0_v": p.vmid_v + dv})
            rr = mdll.run_loop(pr, RELOCK_CYCLES, None)
            ts = settle_time_s(rr, p)
            if ts is None:
                # not settled: the figure is the run's length, a lower bound, and it says so
                print(f"relock N = {n}: the model's loop has not settled in {RELOCK_CYCLES} reference cycles; "
                      f"relock_loop{n}_ns is the run's length (a lower bound)", file=sys.stderr)
                ts = RELOCK_CYCLES / p.fref_hz
            worst = max(worst, ts)
        relock[n] = worst
        out[f"relock_loop{n}_ns"] = worst * 1e9
    if "wake" in got:
        # relock: sleep pin low -> bias_ok and vctrl restored (the transistor wake run) -> the logic's synchroniser
        # and WAIT from bias_ok (refclk starts there) and PRESET -> the ring starts on the next reference edge -> the
        # model's loop settles. relock_analog_ns leaves the logic's wait out (the wake run's time, then the loop).
        t_bias_ok, t_vctrl = got["wake"]["_t_bias_ok"], got["wake"]["_t_vctrl"]
        wake_edges, preset_hold = rtl_param("WAKE_EDGES"), rtl_param("PRESET_HOLD")
        t_start = max(t_bias_ok + (SYNC_EDGES + wake_edges) * TREF, t_vctrl) + preset_hold * TREF
        t_start = math.ceil(t_start / TREF) * TREF + TREF
        out["relock_start_ns"] = t_start * 1e9
        out["relock_ns"] = (t_start + max(relock.values())) * 1e9
        out["relock_analog_ns"] = (max(t_bias_ok, t_vctrl) + max(relock.values())) * 1e9
        # cold start (estimate): reset with the part awake, the synchroniser and WAIT, the logic's calibration (8
        # bands x 4 codes x (SETTLE + WINDOW) reference cycles), PRESET, the slowest N's lock; FIT's few cycles are
        # not counted
        t_cal = 8 * len(calibration.CODES) * (rtl_param("SETTLE") + calibration.WINDOW) * TREF
        t_cold = (SYNC_EDGES + wake_edges) * TREF + t_cal + (preset_hold + 1) * TREF
        out["coldstart_us"] = (max(t_bias_ok, t_vctrl) + t_cold + max(relock.values())) * 1e6
    # jitter by source at N = 8
    noise_terms = {"ring": "ringn", "chain": "chain", "pump": "cpn", "refbuf": "refn", "xo": None}
    rn = got.get("ringn", {}).get("_rn")
    noise = mdll.Noise(ring_period_s=rn["ring_period_s"] if rn else 0.0,
                       ring_flicker_h=rn["ring_flicker_h"] if rn else 0.0,
                       vctrl_psd=got["chain"]["_psd"] if "chain" in got else mdll.Noise().vctrl_psd,
                       pump_i2hz=(got["cpn"]["pump_noise_pa_rthz"] * 1e-12) ** 2 if "cpn" in got else 0.0,
                       ref_edge_s=got["refn"]["_refbuf_s"] if "refn" in got else 0.0,
                       xo_edge_s=xo_edge_s(XO_FLOOR_DBC, FREF))
    p8 = mdll.LoopParams(**{**vars(loop[8]), "noise": noise})
    rj, spectra = jitter_by_source(p8)
    for name, val in rj.items():
        if name == "total" or noise_terms.get(name) is None or noise_terms[name] in got:
            out[f"rj_{name}_ps"] = val * 1e12
    if all(t in got for t in ROWS["rj_ps"]):
        out["rj_ps"] = rj["total"] * 1e12
        print(f"jitter by source (N = 8, 100 kHz to 50 MHz, estimate): dominant source {max(SOURCES, key=rj.get)}")
        if noise_out:
            write_noise(noise_out, spectra, corner, p8)
    out.pop("rj_total_ps", None)
    return out


def settle_time_s(run, p):
    """Time from the ring's start until the error stays within 10 ps of its settled value (the last 20 cycles'
    mean), or None when the run has not settled (its last 20 cycles spread over more than 10 ps)."""
    e = run.e_s
    final = float(np.mean(e[-20:]))
    if np.ptp(e[-20:]) > SETTLE_TOL_S:
        return None
    out = np.flatnonzero(np.abs(e - final) > SETTLE_TOL_S)
    k = 0 if len(out) == 0 else out[-1] + 1
    return (k + 1) / p.fref_hz


def xo_edge_s(floor_dbc, fref):
    """White timing noise of each reference edge of an oscillator with a flat phase-noise floor L (dBc/Hz):
    S_phi = 2 L (one-sided, rad^2/Hz) over 0 to fref/2, sigma_t = sqrt(S_phi fref / 2) / (2 pi fref)."""
    s_phi = 2 * 10 ** (floor_dbc / 10)
    return math.sqrt(s_phi * fref / 2) / (2 * math.pi * fref)


CAL_FILE = "cal_points.json"     # the calibration's ring points, written into the run folder for docs/plot_bands.py


def write_cal_points(path, corner, f_cal, chosen):
    """The transistor ring's frequency at the calibration's codes (vctrl at vmid) of each band the walk measured, and
    the band and code chosen for each N, as JSON for the tuning curves (docs/plot_bands.py)."""
    data = dict(corner=corner, codes=list(calibration.CODES),
                f_mhz={str(b): [float(f) / 1e6 for f in fs] for b, fs in sorted(f_cal.items())},
                chosen={str(n): [int(x) for x in bc] for n, bc in chosen.items() if bc is not None})
    Path(path).write_text(json.dumps(data))


def write_noise(path, spectra, corner, p):
    """Phase noise L(f) = (2 pi fout)^2 S_x(f) / 2 by source, log-binned, as JSON for the plot script."""
    fout = p.n * p.fref_hz
    data = dict(corner=corner, n=p.n, fout_hz=fout, sources={})
    bins = np.logspace(4, math.log10(fout / 2), 60)
    for name, (f, psd) in spectra.items():
        l_dbc = []
        for lo, hi in zip(bins[:-1], bins[1:]):
            sel = (f >= lo) & (f < hi)
            l_dbc.append(float(10 * np.log10((2 * math.pi * fout) ** 2 * np.mean(psd[sel]) / 2))
                         if np.any(sel) else None)
        data["sources"][name] = dict(f_hz=list(np.sqrt(bins[:-1] * bins[1:])), l_dbc=l_dbc)
    Path(path).write_text(json.dumps(data))


if __name__ == "__main__":
    sys.exit(main())
