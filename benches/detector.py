"""Detector bench: the PFD's gain, the mux's pull on the reference, the charge's landing time and the tuning chain's
step response, measured on transistors with the loop open (design review of the calibrated loop, CR-2).

    python3 benches/detector.py [--corner tt] [--n 8] --band B --code C [--dir DIR]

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
forced points of the ring at this code (the caller's own, or a short session of this deck when it has none).

A bench calls measure(bench, band, code, n, points) with its corner object (benches/run.py's Bench or the model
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
CYCLES = 8                     # run 2: reference cycles
STEP_IN = 4.5                  # run 2: vctrl steps in the middle of reference cycle 4 (after edge 4)
BASE, FINAL = (2, 3), (6, 7)   # run 2: the cycles read as the level before the step and after it (settled)
BEFORE = (-10e-9, -0.5e-9)     # run 1: periods whose middle lies here, from the step, are the level before it
SETTLED_FROM = 20e-9           # run 1: periods from here on are the level after it
WINDOW = (-1e-9, 4e-9)         # run 2: the charge of a comparison is i(vforce) over this window about its edge
VMID_FRAC = (0.4, 0.6)         # LR-7: vmid inside 0.4 to 0.6 VDD at each run's operating point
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


def point_lines(vdd, n, dv=DV_POINTS):
    """A short session of the deck when the caller has no forced points: the free ring at VDD/2 -+ dv, each over 8
    periods from 4 ns (50 steps a period at 1.3 N x 100 MHz, the run sized for 0.7 N x 100 MHz)."""
    vm = round(vdd / 2, 4)
    f_lo = 0.7 * n * FREF
    lines = []
    for i, v in enumerate((round(vm - dv, 4), round(vm + dv, 4))):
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
                e_a_ps=ea * 1e12, e_b_ps=eb * 1e12, chain_delay_ns=_area(1.0 - ss, ts) * 1e9)


def check_vmid(figs, names, vdd, where):
    """LR-7: every named operating-point vmid printed and inside 0.4 to 0.6 VDD, else SimError."""
    for k in names:
        v = figs.get(k)
        if v is None or not VMID_FRAC[0] * vdd <= v <= VMID_FRAC[1] * vdd:
            raise spice.SimError(f"{where}: {k} = {v} V, outside {VMID_FRAC[0]}-{VMID_FRAC[1]} VDD (a false "
                                 "operating point, LR-7)")


def forced_points(bench, band, code, n, name="detector_pts"):
    """The free ring's frequency at VDD/2 -+ 50 mV (vctrl forced), one short session: ((v1, f1_hz), (v2, f2_hz))."""
    vm = round(bench.vdd / 2, 4)
    fields = dict(code_fields(n, band, code, bench.vdd), VA=vm, VB=vm, T_FREE="1",
                  RUNS="\n".join(point_lines(bench.vdd, n)))
    figs = spice.run(bench.fill("detector.sp", **fields), Path(bench.folder) / name, name)
    check_vmid(figs, ("vmid0_0", "vmid0_1"), bench.vdd, name)
    try:
        return tuple((figs[f"vctrl_{i}"], figs[f"f_{i}"]) for i in range(2))
    except KeyError as exc:
        raise spice.SimError(f"{name}: {exc} not printed") from exc


def measure_detector(bench, band, code, n=8, points=None, name="detector"):
    """The detector bench at (band, code) for N on the corner object `bench` (fill, folder, vdd): points, the free
    ring's frequency at two forced control voltages ((v1, f1_hz), (v2, f2_hz)), else measured first. Returns the
    dict: chain_step, t_charge_s, i_eff_a, ref_kick (the terms that params.detector_terms takes), c_loop_f (the
    capacitance at vctrl at 1 MHz: meas's c_loop_f) and v_a_v, v_b_v, e_a_ps, e_b_ps, chain_delay_ns (figures to
    print)."""
    if points is None:
        points = forced_points(bench, band, code, n, f"{name}_pts")
    va, vb = step_levels(n, points)
    if not (0 < va < vb < bench.vdd):
        raise spice.SimError(f"{name}: the step's control voltages {va:.4g} and {vb:.4g} V lie outside the rails")
    fields = dict(code_fields(n, band, code, bench.vdd), VA=f"{va:.6f}", VB=f"{vb:.6f}", T_FREE=f"{T_FREE:g}",
                  RUNS="\n".join(step_lines(bench.vdd, n, va, vb)))
    folder = Path(bench.folder) / name
    figs = spice.run(bench.fill("detector.sp", **fields), folder, name)
    check_vmid(figs, ("vmid_free", "vmid_step"), bench.vdd, name)
    c_loop = figs.get("c_loop_f")
    if c_loop is None or not 0.5e-12 < c_loop < 20e-12:
        raise spice.SimError(f"{name}: the capacitance at vctrl {c_loop!r} F is not a loop capacitor's")
    out = figures(folder / "detector_free.txt", folder / "detector_step.txt", n=n)
    out.update(c_loop_f=c_loop, v_a_v=va, v_b_v=vb)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    ap.add_argument("--n", type=int, default=8, choices=sorted(NSEL))
    ap.add_argument("--band", type=int, required=True)
    ap.add_argument("--code", type=int, required=True)
    ap.add_argument("--dir", help="run folder (default build/run/detector_CORNER)")
    args = ap.parse_args(argv)
    import run
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR", args.dir or spice.ROOT / "build" / "run" / f"detector_{corner}"))
    try:
        out = measure_detector(run.Bench(corner, folder), args.band, args.code, args.n)
    except (spice.SimError, ValueError) as e:
        print(f"detector bench failed: {e}", file=sys.stderr)
        return 1
    for k, v in out.items():
        if isinstance(v, float):
            print(f"{k} = {v:.6g}")
    print(f"i_eff_ua = {out['i_eff_a'] * 1e6:.6g}")
    print(f"t_charge_ns = {out['t_charge_s'] * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
