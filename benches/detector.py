"""Detector bench: the PFD's gain, the mux's pull on the reference, the charge's landing time and the tuning chain's
step response, measured on transistors with the loop open (design review of the calibrated loop, CR-2).

    python3 benches/detector.py [--corner tt] [--n 8] --band B --code C [--dir DIR] [--curve]

mdll_core at the band and code (benches/detector.sp), vctrl forced through 1 ohm from a source, hold_mid low, so
the pump's charge is read as the forcing source's current. One ngspice session of two transients:
  1. the ring free (injection and loop off), vctrl stepped from v_a to v_b: the ring's period against time, i.e. the
     step response s(t) of the chain vctrl -> vi -> vc -> the tails -> the ring's delay;
  2. injection and the loop on, refbuf's real reference edges into the mux and the ring's real edges into the PFD
     (ph against the replica's repd), vctrl stepped from v_a to v_b in the quiet middle of a reference cycle: the
     comparisons before the step err by about +45 ps (ring late), those after by about -45 ps. From the two levels:
     the charge per unit of error i_eff (the PFD's gain G = i_eff / Icp, params.detector_terms), the time after the
     reference edge at which the charge lands (the centroid of the difference of the two levels' current pulses),
     and kappa, how far the reference edge at the mux moves against the error.
v_a and v_b are the control voltages at which the free ring's N T - Tref is +45 and -45 ps, on the line through two
forced points of the ring at this code (the caller's own, or a short session of this deck when it has none). With
curve=True a short session first runs the free ring at three more forced control voltages (VDD/2 to + 0.2 V), whose
curve places the levels of a third transient (run 3): vctrl through a staircase over the errors the closed loop
visits (-110 to +220 ps), every comparison's error, charge, reference edge and injected period read (the detector's
curve, design review of the drawn ring, RR-3); neither curve goes to the model (Design failures, the model's gain).

A bench calls measure(bench, band, code, n, points) with its corner object (benches/corebench.py's Bench or the model
bench's Corner: fill, controls, folder, vdd). It returns the dict of params.DETECTOR_KEYS plus the figures it
prints; it raises spice.SimError when a run fails or a figure can't be read (never a default).
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import measure  # noqa: E402
import spice  # noqa: E402

FREF = 100e6
TREF = 1.0 / FREF
E_FREE_S = (45e-12, -45e-12)   # N T - Tref of the free ring at v_a and v_b: a correction of about 90 ps around the
                               # loop's settled point (the loop bench's start-point session used the same levels)
DV_POINTS = 0.05               # the forced points of the ring's line when the caller has none: VDD/2 -+ 50 mV
T_FREE = 17e-9                 # run 1: vctrl steps here (the ring starts on the edge at 2 ns; the periods from 7 ns
                               # on are read as the level before the step); the loop bench's session stepped at 27 ns
FREE_AFTER = 30e-9             # run 1 goes on this long after the step; its periods from 20 ns on are the new level
RAMP = 1e-10                   # the forcing source's step, 0 to 100 %
EDGE = 0.375e-9                # reference edges 0 to 100 % (0.3 ns 10 to 90 %), as the loop bench's source
T_FIRST = 2e-9                 # run 2: the first reference edge, which starts the ring
CYCLES = 9                     # run 2: reference cycles
STEP_IN = 5.5                  # run 2: vctrl steps in the middle of reference cycle 5 (after edge 5)
BASE, FINAL = (3, 4), (7, 8)   # run 2: the cycles read as the level before the step and after it (settled). Not
                               # cycles 2 and 3: the injected period still settled from the ring's start there (at ss
                               # -55.4, -40.1, then -45.5 to -43.2 ps off 1250 ps, design run build/run/gain/det_ss)
BEFORE = (-10e-9, -0.5e-9)     # run 1: periods whose middle lies here, from the step, are the level before it
SETTLED_FROM = 20e-9           # run 1: periods from here on are the level after it
WINDOW = (-1e-9, 4e-9)         # run 2: the charge of a comparison is i(vforce) over this window about its edge
VMID_FRAC = (0.4, 0.6)         # LR-7: vmid inside 0.4 to 0.6 VDD at each run's operating point
E_LEVELS_S = (-110e-12, -45e-12, 20e-12, 90e-12, 160e-12, 220e-12)
                               # run 3 (the detector's curve, design review of the drawn ring, RR-3): the free ring's
                               # N T - Tref at each level of vctrl's staircase after the first (run 2's v_a, so that
                               # run 3 starts from run 2's operating point: one of its own at the -110 ps level had
                               # ref_p - ref_n at 6.12 V, refbuf's false root, ss band 6 code 56, design run
                               # build/run/gain/n2_ss), in time order, over the errors the
                               # closed loop visits (a step to -110 ps, a first error of about +220 ps raw at ss). Fast
                               # to slow and not past +220: from +270 ps down, the ring's first cycles from rest fell
                               # outside the select window at ss (errors of +290 to +554 ps, the injection lost; design
                               # run build/run/gain/det_ss)
RING_DV = (0.0, 0.1, 0.2)      # the ring's curve: the free ring at VDD/2 plus these (V), beside the caller's two
                               # forced points at VDD/2 -+ 50 mV: the control voltages the loop visits (the loop bench
                               # from vmid to vmid + 61 mV at ss, design run build/run/gain/base_ss). Not -0.1 V: at
                               # ss band 6 code 56 the ring read 789.4 MHz there against 781.9 at -0.05 V (design run
                               # build/run/gain/base_ss/detector_ring; not run apart)
LEVEL_CYCLES = 2               # run 3: reference cycles a level is held (every comparison from edge 2 on is read with
                               # its own error, so the chain's lag between levels only adds points between them)
NSEL = {6: (0, 0), 7: (0, 1), 8: (1, 0)}


def bits(value, width):
    """MSB first."""
    return [(value >> i) & 1 for i in reversed(range(width))]


def code_fields(n, band, code, vdd):
    """Deck fields N1 N0, P2..P0, C6..C0: the supply for a 1, 0 for a 0."""
    if n not in NSEL or not 0 <= band <= 7 or not 0 <= code <= 127:
        raise ValueError(f"detector: N {n!r}, band {band!r} or code {code!r} out of range")
    v = lambda b: f"{vdd}" if b else "0"  # noqa: E731
    f = {"N1": v(NSEL[n][0]), "N0": v(NSEL[n][1])}
    f.update({f"P{2 - i}": v(b) for i, b in enumerate(bits(band, 3))})
    f.update({f"C{6 - i}": v(b) for i, b in enumerate(bits(code, 7))})
    return f


def step_levels(n, points, e_free_s=E_FREE_S):
    """(v_a, v_b): the control voltages at which the free ring's N T - Tref is e_free_s, on the line f(vctrl)
    through two forced points ((v1, f1_hz), (v2, f2_hz))."""
    try:
        (v1, f1), (v2, f2) = points
        v1, f1, v2, f2 = (float(x) for x in (v1, f1, v2, f2))
    except (TypeError, ValueError) as exc:
        raise ValueError(f"detector: points must be ((v1, f1_hz), (v2, f2_hz)), not {points!r}") from exc
    if not (np.isfinite([v1, f1, v2, f2]).all() and v2 > v1 and f2 > f1 > 0):
        raise ValueError(f"detector: the ring's forced points {points!r} don't rise with vctrl")
    kv = (f2 - f1) / (v2 - v1)
    return tuple(v2 + (n / (TREF + e) - f2) / kv for e in e_free_s)


def point_lines(vdd, n, dv=DV_POINTS, levels=None):
    """A short session of the deck when the caller has no forced points: the free ring at VDD/2 -+ dv (or at the
    control voltages `levels`), each over 8 periods from 4 ns (50 steps a period at 1.3 N x 100 MHz, the run sized
    for 0.7 N x 100 MHz)."""
    vm = round(vdd / 2, 4)
    f_lo = 0.7 * n * FREF
    lines = []
    for i, v in enumerate(levels if levels is not None else (round(vm - dv, 4), round(vm + dv, 4))):
        lines += [f"alter @vforce[pulse] = [ {v} {v} 1 1e-10 1e-10 1 2 ]",
                  f"tran {1 / (50 * 1.3 * n * FREF):.4g} {4e-9 + 9 / f_lo:.4g} 0 {1 / (50 * 1.3 * n * FREF):.4g}",
                  "let vd = v(xcore.fb_p) - v(xcore.fb_n)",
                  "meas tran ta when vd=0 rise=3",
                  "meas tran tb when vd=0 rise=7",
                  f"let vctrl_{i} = {v}",
                  f"let f_{i} = 4 / (tb - ta)",
                  f"let vmid0_{i} = v(xcore.vmid)[0]",
                  f"print vctrl_{i} f_{i} vmid0_{i}"]
    return lines


def step_lines(vdd, n, va, vb):
    """The two transients (the deck's header says what each does); wrdata files detector_free.txt (fb at the mux
    input, differential) and detector_step.txt (ref and fb at the mux inputs, differential, and i(vforce))."""
    tmx = f"{1 / (50 * n * FREF):.4g}"           # 50 steps a period of the ring
    t_step = T_FIRST + STEP_IN * TREF
    tstop = T_FIRST + CYCLES * TREF + 4e-9
    return ["ac lin 1 1e6 1e6",
            "let c_loop_f = imag(-i(vforce)) / (2 * pi * 1e6)",
            "print c_loop_f",
            f"tran {tmx} {T_FREE + FREE_AFTER:.6g} 0 {tmx}",
            "let vmid_free = v(xcore.vmid)[0]",
            "print vmid_free",
            "let fbd = v(xcore.fb_p) - v(xcore.fb_n)",
            "wrdata detector_free.txt fbd",
            f"alter @vrefin[pulse] = [ 0 {vdd} {T_FIRST:g} {EDGE:g} {EDGE:g} {TREF / 2 - EDGE:g} {TREF:g} ]",
            f"alter vinj dc = {vdd}", f"alter vloop dc = {vdd}",
            f"alter @vforce[pulse] = [ {va:.6f} {vb:.6f} {t_step:g} {RAMP:g} {RAMP:g} 1 2 ]",
            f"tran {tmx} {tstop:.6g} 0 {tmx}",
            "let vmid_step = v(xcore.vmid)[0]",
            "print vmid_step",
            "let refd = v(xcore.ref_p) - v(xcore.ref_n)",
            "let fbd = v(xcore.fb_p) - v(xcore.fb_n)",
            "let ivf = i(vforce)",
            "wrdata detector_step.txt refd fbd ivf"]


def staircase(levels_v):
    """Run 3's staircase as the deck's STAIR field (Bstair's pwl pairs, volts above the first level): each level
    held LEVEL_CYCLES reference cycles from the first reference edge, stepped in the quiet middle of a cycle."""
    pts = [(0.0, 0.0)]
    for j in range(1, len(levels_v)):
        t = T_FIRST + (0.5 + j * LEVEL_CYCLES) * TREF               # the middle of a cycle
        pts += [(t, levels_v[j - 1] - levels_v[0]), (t + RAMP, levels_v[j] - levels_v[0])]
    pts.append((1.0, levels_v[-1] - levels_v[0]))              # held: a B source's pwl extends its last segment
    return ", ".join(f"{t:.6g}, {v:.6f}" for t, v in pts)


def staircase_lines(vdd, n, levels_v):
    """Run 3, the detector's curve: injection and the loop on as in run 2, vctrl forced through the staircase of
    levels (levels_v, volts; Bstair on, Vforce held at the first level), each held LEVEL_CYCLES reference cycles;
    wrdata file detector_curve.txt (ref and fb at the mux inputs, differential, and i(vforce))."""
    tmx = f"{1 / (50 * n * FREF):.4g}"
    tstop = T_FIRST + len(levels_v) * LEVEL_CYCLES * TREF + 4e-9
    return [f"alter @vforce[pulse] = [ {levels_v[0]:.6f} {levels_v[0]:.6f} 1 {RAMP:g} {RAMP:g} 1 2 ]",
            "alter vstair dc = 1",
            f"tran {tmx} {tstop:.6g} 0 {tmx}",
            "let vmid_curve = v(xcore.vmid)[0]",
            "print vmid_curve",
            "let refd = v(xcore.ref_p) - v(xcore.ref_n)",
            "let fbd = v(xcore.fb_p) - v(xcore.fb_n)",
            "let ivf = i(vforce)",
            "wrdata detector_curve.txt refd fbd ivf"]


def read_columns(path, count):
    """wrdata columns (spice.read_columns), every value finite."""
    return spice.read_columns(path, count, finite=True)


def _area(y, x):
    """The trapezoid rule."""
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def figures(free_path, step_path, n=8, t_free=T_FREE):
    """From the two runs' files: the ring's response to the step of vctrl, when the pump's charge lands after the
    reference edge, the charge per unit of error and the mux's pull on the reference.

    Step response (run 1, the free ring): each period between rising fb edges less the mean of those whose middle
    lies BEFORE the step, over the mean change of those from SETTLED_FROM on: s at each period's middle, in time
    from the middle of the source's step, from (0, 0).
    Charge (run 2): reference edges k = 0 (the ring's start), 1, 2, ... at the mux; cycle k runs from edge k to the
    comparison at edge k + 1. i(vforce) (the pump's current, which the forcing source takes) over WINDOW about each
    reference edge (the step lies 5 ns off every window); i_eff = (Q_a - Q_b) / (e_a - e_b) between the comparisons
    that close the cycles BASE (before the step) and FINAL (after it), e at the mux inputs (ring late positive); the
    landing time is the centroid of the difference of the two levels' current pulses from the reference edge (what
    the two share, the pump's switching, cancels). The mux's pull on the reference: kappa = -(d_b - d_a) /
    (e_b - e_a), d the reference edge at the mux less k Tref (the source's edges are periodic), averaged over the
    same comparisons. Returns chain_step (t_s, s), t_charge_s, i_eff_a, ref_kick, and the figures e_a_ps, e_b_ps,
    chain_delay_ns (the area of 1 - s: the lag that one pole would need to lose as much of the first cycle's
    correction)."""
    t, (fbd,) = read_columns(free_path, 1)
    edges = measure.crossings(t, fbd, 0.0, "rise")
    per, mid = np.diff(edges), 0.5 * (edges[1:] + edges[:-1]) - (t_free + RAMP / 2)
    pre, post = (mid > BEFORE[0]) & (mid < BEFORE[1]), mid >= SETTLED_FROM
    if np.sum(pre) < 4 or np.sum(post) < 4:
        raise spice.SimError(f"{free_path}: {np.sum(pre)} periods before the step and {np.sum(post)} settled, "
                             "4 of each needed")
    p0, d_inf = float(np.mean(per[pre])), float(np.mean(per[post]) - np.mean(per[pre]))
    if not d_inf < 0:
        raise spice.SimError(f"{free_path}: the ring's period did not fall with vctrl's step ({d_inf * 1e12:.3g} ps)")
    keep = mid > 0
    ts = np.concatenate([[0.0], mid[keep]])
    ss = np.concatenate([[0.0], (per[keep] - p0) / d_inf])
    t, (refd, fbd, ivf) = read_columns(step_path, 3)
    t_ref = measure.crossings(t, refd, 0.0, "rise")
    t_fb = measure.crossings(t, fbd, 0.0, "rise")
    ka, kb = [k + 1 for k in BASE], [k + 1 for k in FINAL]
    if len(t_ref) < max(kb) + 1 or len(t_fb) < 2:
        raise spice.SimError(f"{step_path}: {len(t_ref)} reference edges, {max(kb) + 1} needed")
    e = np.array([t_fb[np.argmin(np.abs(t_fb - t_ref[k]))] - t_ref[k] for k in ka + kb])
    if np.any(np.abs(e) > 0.25 * TREF / n):
        raise spice.SimError(f"{step_path}: a comparison outside the select window (errors {e * 1e12} ps)")
    # the charge and its first moment about the reference edge in each window, on the run's own time points
    cq = np.concatenate([[0.0], np.cumsum(0.5 * (ivf[1:] + ivf[:-1]) * np.diff(t))])
    ti = t * ivf
    cm = np.concatenate([[0.0], np.cumsum(0.5 * (ti[1:] + ti[:-1]) * np.diff(t))])

    def window(k):
        lo, hi = t_ref[k] + WINDOW[0], t_ref[k] + WINDOW[1]
        q = np.interp(hi, t, cq) - np.interp(lo, t, cq)
        return q, np.interp(hi, t, cm) - np.interp(lo, t, cm) - t_ref[k] * q
    qa, ma = np.mean([window(k) for k in ka], axis=0)
    qb, mb = np.mean([window(k) for k in kb], axis=0)
    ea, eb = float(np.mean(e[:len(ka)])), float(np.mean(e[len(ka):]))
    dq = float(qa - qb)
    if not (ea - eb > 0 and dq > 0):
        raise spice.SimError(f"{step_path}: no charge against the error (errors {ea * 1e12:.4g} and {eb * 1e12:.4g} "
                             f"ps, charge difference {dq * 1e15:.4g} fC)")
    d = t_ref - np.arange(len(t_ref)) * TREF
    kappa = float(np.mean(d[kb]) - np.mean(d[ka])) / (ea - eb)
    return dict(chain_step=(ts, ss), t_charge_s=float(ma - mb) / dq, i_eff_a=dq / (ea - eb), ref_kick=kappa,
                free_step_ps=n * d_inf * 1e12,
                e_a_ps=ea * 1e12, e_b_ps=eb * 1e12, chain_delay_ns=_area(1.0 - ss, ts) * 1e9)


def curve_figures(curve_path, n=8):
    """Run 3's comparisons, each with its own error: reference edges k = 2 to the last (edge 0 starts the ring, the
    comparison at edge 1 closes the first cycle from rest), e_k at the mux inputs (ring late positive), the pump's
    charge q_k over WINDOW about the edge (i(vforce), as run 2's), d_k, the reference edge at the mux less k Tref, and
    the injected period p_k: from the reference edge at the mux to the ring's next fb edge (the ring's first period
    from the injected edge, which the tuning does not set alone). Returns (e_s, q_c, d_s, p_s) arrays sorted by
    error; a comparison outside the select window raises SimError."""
    t, (refd, fbd, ivf) = read_columns(curve_path, 3)
    t_ref = measure.crossings(t, refd, 0.0, "rise")
    t_fb = measure.crossings(t, fbd, 0.0, "rise")
    ks = [k for k in range(2, len(t_ref)) if t_ref[k] + WINDOW[1] <= t[-1]]
    if len(ks) < 4 or len(t_fb) < 2:
        raise spice.SimError(f"{curve_path}: {len(ks)} whole comparisons, 4 needed")
    near = [int(np.argmin(np.abs(t_fb - t_ref[k]))) for k in ks]
    if near[-1] + 1 >= len(t_fb):
        raise spice.SimError(f"{curve_path}: no fb edge after the last comparison's")
    e = np.array([t_fb[i] - t_ref[k] for i, k in zip(near, ks)])
    pinj = np.array([t_fb[i + 1] - t_ref[k] for i, k in zip(near, ks)])
    if np.any(np.abs(e) > 0.5 * TREF / n):
        raise spice.SimError(f"{curve_path}: no fb edge within half a period of a reference edge (errors "
                             f"{np.round(e * 1e12, 1)} ps)")
    cq = np.concatenate([[0.0], np.cumsum(0.5 * (ivf[1:] + ivf[:-1]) * np.diff(t))])
    q = np.array([np.interp(t_ref[k] + WINDOW[1], t, cq) - np.interp(t_ref[k] + WINDOW[0], t, cq) for k in ks])
    d = t_ref[ks] - np.array(ks) * TREF
    order = np.argsort(e)
    return e[order], q[order], d[order], pinj[order]


CURVE_SPANS = {"lo": (-200e-12, -60e-12), "mid": (-60e-12, 60e-12), "hi": (100e-12, 400e-12)}
                               # the detector's gain read over each span of run 3's errors (s), for printing


def curve_gains(curve, icp_a):
    """G over each span of the detector's curve (CURVE_SPANS): the least-squares slope of the charge on the error over
    the pump's mean current, where the span holds three comparisons or more (else left out)."""
    e, q = (np.asarray(x, dtype=float) for x in curve[:2])
    out = {}
    for name, (lo, hi) in CURVE_SPANS.items():
        m = (e >= lo) & (e <= hi)
        if np.sum(m) >= 3 and np.ptp(e[m]) > 0:
            out[f"det_curve_g_{name}"] = float(np.polyfit(e[m], q[m], 1)[0] / icp_a)
    return out


def check_vmid(figs, names, vdd, where):
    """LR-7: every named operating-point vmid printed and inside 0.4 to 0.6 VDD, else SimError."""
    for k in names:
        v = figs.get(k)
        if v is None or not VMID_FRAC[0] * vdd <= v <= VMID_FRAC[1] * vdd:
            raise spice.SimError(f"{where}: {k} = {v} V, outside {VMID_FRAC[0]}-{VMID_FRAC[1]} VDD (a false "
                                 "operating point, LR-7)")


def ring_curve(bench, band, code, n, points, name="detector_ring"):
    """The free ring's frequency against the forced control voltage (the ring's curve, design review of the drawn
    ring, RR-3): one short session at VDD/2 + RING_DV, merged with the caller's two forced points. Returns
    (vctrl_v, f_hz) arrays, vctrl rising; a frequency that does not rise with vctrl raises SimError."""
    vm = round(bench.vdd / 2, 4)
    levels = [round(vm + dv, 4) for dv in RING_DV]
    fields = dict(code_fields(n, band, code, bench.vdd), VA=vm, VB=vm, T_FREE="1", STAIR="0, 0, 1, 0",
                  RUNS="\n".join(point_lines(bench.vdd, n, levels=levels)))
    figs = spice.run(bench.fill("detector.sp", **fields), Path(bench.folder) / name, name)
    check_vmid(figs, [f"vmid0_{i}" for i in range(len(levels))], bench.vdd, name)
    try:
        pts = [(figs[f"vctrl_{i}"], figs[f"f_{i}"]) for i in range(len(levels))]
    except KeyError as exc:
        raise spice.SimError(f"{name}: {exc} not printed") from exc
    pts += [(float(v), float(f)) for v, f in points]
    v, f = (np.array(x) for x in zip(*sorted(pts)))
    if np.any(np.diff(v) <= 0) or np.any(np.diff(f) <= 0) or not np.all(np.isfinite(f)):
        raise spice.SimError(f"{name}: the ring's frequency does not rise with vctrl ({list(zip(v, f))})")
    return v, f


def curve_levels(curve, n, e_s):
    """The control voltages at which the free ring's N T - Tref is each of e_s, on the ring's curve (frequency
    linear between its points, its end segments extended, as the model's ring runs on it)."""
    v, f = curve
    out = []
    for x in e_s:
        fx = n / (TREF + x)
        i = int(np.clip(np.searchsorted(f, fx) - 1, 0, len(v) - 2))
        out.append(float(v[i] + (fx - f[i]) * (v[i + 1] - v[i]) / (f[i + 1] - f[i])))
    return tuple(out)


def forced_points(bench, band, code, n, name="detector_pts"):
    """The free ring's frequency at VDD/2 -+ 50 mV (vctrl forced), one short session: ((v1, f1_hz), (v2, f2_hz))."""
    vm = round(bench.vdd / 2, 4)
    fields = dict(code_fields(n, band, code, bench.vdd), VA=vm, VB=vm, T_FREE="1", STAIR="0, 0, 1, 0",
                  RUNS="\n".join(point_lines(bench.vdd, n)))
    figs = spice.run(bench.fill("detector.sp", **fields), Path(bench.folder) / name, name)
    check_vmid(figs, ("vmid0_0", "vmid0_1"), bench.vdd, name)
    try:
        return tuple((figs[f"vctrl_{i}"], figs[f"f_{i}"]) for i in range(2))
    except KeyError as exc:
        raise spice.SimError(f"{name}: {exc} not printed") from exc


def measure_detector(bench, band, code, n=8, points=None, name="detector", curve=False):
    """The detector bench at (band, code) for N on the corner object `bench` (fill, folder, vdd): points, the free
    ring's frequency at two forced control voltages ((v1, f1_hz), (v2, f2_hz)), else measured first. Returns the
    dict: chain_step, t_charge_s, i_eff_a, ref_kick (the terms that params.detector_terms takes), c_loop_f (the
    capacitance at vctrl at 1 MHz: meas's c_loop_f) and v_a_v, v_b_v, e_a_ps, e_b_ps, chain_delay_ns (figures to
    print), ring_curve (the free ring's (vctrl_v, f_hz) arrays, ring_curve: the session before the two runs, whose
    curve places v_a and v_b); with curve, run 3 too: curve, the (e_s, q_c, d_s) arrays of curve_figures."""
    if points is None:
        points = forced_points(bench, band, code, n, f"{name}_pts")
    # v_a, v_b on the forced points' line, in both benches alike; the ring's curve only for run 3's levels (at tt,
    # N = 6, the model bench's ring session read 814 MHz at VDD/2 + 0.1 V between 619 and 655: design run
    # build/run/gain/model_bw_tt)
    va, vb = step_levels(n, points)
    rc = ring_curve(bench, band, code, n, points, f"{name}_ring") if curve else None
    if not (0 < va < vb < bench.vdd):
        raise spice.SimError(f"{name}: the step's control voltages {va:.4g} and {vb:.4g} V lie outside the rails")
    runs, stair, vmids = step_lines(bench.vdd, n, va, vb), "0, 0, 1, 0", ["vmid_free", "vmid_step"]
    if curve:                                  # from run 2's first level, whose operating point was checked: a
        levels = (va,) + curve_levels(rc, n, E_LEVELS_S)   # new one at -110 ps sat on refbuf's false root (LR-7)
        if not all(0 < v < bench.vdd for v in levels):
            raise spice.SimError(f"{name}: the curve's control voltages {levels} lie outside the rails")
        runs += staircase_lines(bench.vdd, n, levels)
        stair = staircase(levels)
        vmids.append("vmid_curve")
    fields = dict(code_fields(n, band, code, bench.vdd), VA=f"{va:.6f}", VB=f"{vb:.6f}", T_FREE=f"{T_FREE:g}",
                  RUNS="\n".join(runs), STAIR=stair)
    folder = Path(bench.folder) / name
    figs = spice.run(bench.fill("detector.sp", **fields), folder, name)
    check_vmid(figs, vmids, bench.vdd, name)
    c_loop = figs.get("c_loop_f")
    if c_loop is None or not 0.5e-12 < c_loop < 20e-12:
        raise spice.SimError(f"{name}: the capacitance at vctrl {c_loop!r} F is not a loop capacitor's")
    out = figures(folder / "detector_free.txt", folder / "detector_step.txt", n=n)
    out.update(c_loop_f=c_loop, v_a_v=va, v_b_v=vb)
    if curve:
        out["ring_curve"] = rc
    if curve:
        out["curve"] = curve_figures(folder / "detector_curve.txt", n=n)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--corner", default="tt", type=spice.corner_name,
                    help="a corner or a crossing (benches/spice.py)")
    ap.add_argument("--n", type=int, default=8, choices=sorted(NSEL))
    ap.add_argument("--band", type=int, required=True)
    ap.add_argument("--code", type=int, required=True)
    ap.add_argument("--dir", help="run folder (default build/run/detector_CORNER)")
    ap.add_argument("--curve", action="store_true", help="run 3 too: the charge and the mux's pull against the "
                    "error over the errors the closed loop visits")
    args = ap.parse_args(argv)
    import corebench
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR", args.dir or spice.ROOT / "build" / "run" / f"detector_{corner}"))
    try:
        out = measure_detector(corebench.Bench(corner, folder), args.band, args.code, args.n, curve=args.curve)
    except (spice.SimError, ValueError) as e:
        print(f"detector bench failed: {e}", file=sys.stderr)
        return 1
    for k, v in out.items():
        if isinstance(v, float):
            print(f"{k} = {v:.6g}")
    print(f"i_eff_ua = {out['i_eff_a'] * 1e6:.6g}")
    print(f"t_charge_ns = {out['t_charge_s'] * 1e9:.6g}")
    for e, q, d, pi in zip(*out.get("curve", ((), (), (), ()))):
        print(f"note: curve: e {e * 1e12:+.2f} ps, charge {q * 1e15:+.3f} fC, reference edge at the mux "
              f"{d * 1e12:+.2f} ps, injected period {pi * 1e12:.2f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
