"""Mux match bench (design review of the first loop, LR-1): does the PFD's zero put the injected edge where the
ring's own edge would have been?

    python3 benches/mux_match.py --corner tt [--band B] [--codes 8 119] [--dir DIR]

For one corner: the band that calibration would choose for 800 MHz (the band whose code-64 frequency lies nearest
800 MHz, as the loop bench's calibration shortcut takes it; or --band), then at codes 8 and 119 of it:
1. the ring's free-running frequency at that code (benches/loop_freq.sp, vctrl at vmid);
2. the whole core (benches/mux_match.sp: refbuf from 50 ohm, the ring, selcnt's window, the replica mux, the PFD;
   pump off, vctrl at vmid) with a reference period of N T plus an offset per cycle (OFFSETS_PS), so that each
   injection lands a known time off the ring's own edge.
Per injection (the start's window left out) it reads, ring late positive (own edge minus injected edge):
  in_ps     at the PFD's two inputs: repd (replica mux and dcell1 on fb: the ring's own edge) minus ph (dcell1's
            output: the injected edge one stage on)
  rcv_ps    after the PFD's two receivers (fbc minus refc)
  pfd_ps    the PFD's verdict: up width minus dn width
  mxrep_ps  at the mux output: rep (replica mux) minus mx
  mx_ps     at the mux output: the ring's own edge, extrapolated from the free edges of the same reference cycle,
            minus the injected edge; ph_ps, fb_ps, fb_f_ps the same one and three stages on (fb rising and
            falling); out_r_ps, out_f_ps on clkout's rising and falling edges (the injected period's deviation:
            the static phase error it makes). Each signal's edges are counted from the first one that the
            injection moves (its stages after the mux at T/8 each, outbuf's delay measured)
  old_ps    at the mux inputs: fb minus ref (what the first loop compared)
and, by a line through the injections, each of those where the PFD's verdict is zero (where the loop locks, pump
offset aside): *_at_pfd0_ps; and the clkout periods there: each of the N period deviations from their mean (rising
and falling edges) on a line against the verdict, read at zero, N/(N-1) times the largest: spe_*_at_pfd0_ps, the
static phase error that this comparison leaves (spe_at_pfd0_ps: the worst of the codes run).
"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402
import corebench  # noqa: E402

ROOT = spice.ROOT
N = 8
FREF = 100e6
OFFSETS_PS = [0, 0, 0, 60, 60, -60, -60, -120, -120, 0]   # reference period minus N T, per reference cycle after the start
T_EDGE1 = 10e-9


def controls(band, code):
    return corebench.controls(N, band, code)


def fill(template, header, netlist, **fields):
    text = (ROOT / "benches" / template).read_text()
    for key, val in {"HEADER": header, "NETLIST": netlist, **fields}.items():
        text = text.replace(f"@{key}@", str(val))
    extra = spice.missing_kit_cells(text)
    if extra:
        head, sep, tail = text.rpartition("\n.end")
        text = head + "\n" + extra + sep + tail
    return text


def freq_sweep(header, netlist, folder, name, points, f_first_mhz):
    """Free-running frequency (MHz) at each (band, code), vctrl at vmid: the loop bench's sweep deck."""
    lines = [f"let fprev = {f_first_mhz}"]
    for i, (band, code) in enumerate(points):
        lines += [f"alter vp{2 - j} dc = {b}*vdd_v" for j, b in enumerate(corebench.bits(band, 3))]
        lines += [f"alter vc{6 - j} dc = {b}*vdd_v" for j, b in enumerate(corebench.bits(code, 7))]
        lines += ["let tst = 2.3e-9 + 14 / (0.7 * fprev * 1e6)",
                  "let tmx = 1 / (100 * fprev * 1e6)",
                  "tran 10p $&tst 0 $&tmx",
                  "let vd = v(xcore.fb_p) - v(xcore.fb_n)",
                  "meas tran ta when vd=0 rise=4",
                  "meas tran tb when vd=0 rise=12",
                  f"let f_{i} = 8 / (tb - ta) / 1e6",
                  f"print f_{i}",
                  f"let fprev = f_{i}"]
    text = fill("loop_freq.sp", header, netlist, N1="{vdd}", N0="0", SWEEP="\n".join(lines))
    figs = spice.run(text, folder / name, name)
    return [figs[f"f_{i}"] for i in range(len(points))]


def ref_pwl(t_ring, edge=0.375e-9):
    """Reference edges: the start edge at T_EDGE1, then periods N T + offset; 0.3 ns 10-90 % edges, 50 % duty."""
    times = [T_EDGE1]
    for off in OFFSETS_PS:
        times.append(times[-1] + N * t_ring + off * 1e-12)
    pts = [(0.0, 0.0)]
    for t in times:
        half = N * t_ring / 2                                 # 50 % duty, as the loop bench's reference
        pts += [(t, 0.0), (t + edge, "{vdd}"), (t + half, "{vdd}"), (t + half + edge, 0.0)]
    return " ".join(f"{t:.6e} {v}" for t, v in pts), times


def analyse(datfile, ref_times, t_ring, vdd, offsets=None):
    """Per injection (the start's window and the closing cycle left out) the figures of the module's docstring;
    offsets: the reference offsets of the run (default OFFSETS_PS), for the rows' labels only."""
    offsets = OFFSETS_PS if offsets is None else offsets
    t, d = measure.read_wrdata(datfile)
    diff = lambda a: d[f"v(xcore.{a}_p)"] - d[f"v(xcore.{a}_n)"]  # noqa: E731
    rise = lambda v, lvl=0.0: measure.crossings(t, v, lvl, "rise")  # noqa: E731
    fall = lambda v, lvl=0.0: measure.crossings(t, v, lvl, "fall")  # noqa: E731
    e = {"ref": rise(diff("ref")), "fb": rise(diff("fb")), "fb_f": fall(diff("fb")), "mx": rise(diff("mx")),
         "rep": rise(diff("rep")), "ph": rise(diff("ph")), "repd": rise(diff("repd")),
         "refc": rise(d["v(xcore.xpfd.refc)"], vdd / 2), "fbc": rise(d["v(xcore.xpfd.fbc)"], vdd / 2),
         "up_r": rise(d["v(xcore.up)"], vdd / 2), "up_f": fall(d["v(xcore.up)"], vdd / 2),
         "dn_r": rise(d["v(xcore.dn)"], vdd / 2), "dn_f": fall(d["v(xcore.dn)"], vdd / 2),
         "out_r": rise(d["v(clkout)"], vdd / 2), "out_f": fall(d["v(clkout)"], vdd / 2)}
    T = t_ring

    def near(name, t0, span):
        x = e[name][np.abs(e[name] - t0) < span]
        if len(x) != 1:
            raise measure.MeasureError(f"{name}: {len(x)} edges within {span * 1e12:.0f} ps of {t0 * 1e9:.3f} ns")
        return float(x[0])

    def first_after(name, t0):
        x = e[name][e[name] > t0]
        if not len(x):
            raise measure.MeasureError(f"{name}: no edge after {t0 * 1e9:.3f} ns")
        return float(x[0])

    # the injected mx edge of each reference cycle: the first mx rising crossing after the ref crossing
    t_ref = [near("ref", tr + 0.2e-9, 0.5e-9) for tr in ref_times]
    t_inj = []
    for tr in t_ref:
        x = e["mx"][(e["mx"] > tr) & (e["mx"] < tr + T / 2)]
        if not len(x):
            raise measure.MeasureError(f"no mx edge within T/2 after the ref edge at {tr * 1e9:.3f} ns")
        t_inj.append(float(x[0]))
    t_inj = np.array(t_inj)
    # latency of each signal's first edge that the injection moves (stages of T/8; outbuf's delay measured on
    # the free edges of the third cycle): its first edge after t_inj + latency - T/4
    free = lambda s: e[s][(e[s] > t_inj[2] + 2 * T) & (e[s] < t_inj[3] - T)]  # noqa: E731
    d_ob = {}
    for s, src in (("out_r", "fb"), ("out_f", "fb_f")):
        d_ob[s] = float(np.median([x - e[src][e[src] < x][-1] for x in free(s)]))
    lat = {"mx": 0.0, "ph": T / 8, "fb": 3 * T / 8, "fb_f": 3 * T / 8,
           "out_r": 3 * T / 8 + d_ob["out_r"], "out_f": 3 * T / 8 + d_ob["out_f"]}
    rows = []
    for k in range(2, len(t_inj) - 1):      # k = 1 is the start's window; the last cycle only closes the run
        row = {"offset_ps": offsets[k - 1]}
        ti = t_inj[k]
        th = first_after("ph", ti)                          # the injected edge at the PFD's ref input
        row["in_ps"] = (near("repd", th, 0.3 * T) - th) * 1e12
        row["rcv_ps"] = (near("fbc", th + 0.15e-9, 0.4 * T) - near("refc", th + 0.15e-9, 0.4 * T)) * 1e12
        ur, dr = near("up_r", th + 0.35e-9, 0.45 * T), near("dn_r", th + 0.35e-9, 0.45 * T)
        w_up = first_after("up_f", ur) - ur
        w_dn = first_after("dn_f", dr) - dr
        row["pfd_ps"] = (w_up - w_dn) * 1e12
        row["w_up_ps"], row["w_dn_ps"] = w_up * 1e12, w_dn * 1e12
        row["mxrep_ps"] = (near("rep", ti, 0.3 * T) - ti) * 1e12
        row["old_ps"] = (near("fb", t_ref[k], 0.4 * T) - t_ref[k]) * 1e12
        for s in ("mx", "ph", "fb", "fb_f", "out_r", "out_f"):
            a0 = first_after(s, t_inj[k - 1] + lat[s] - T / 4)
            a1 = first_after(s, ti + lat[s] - T / 4)
            g = e[s][(e[s] >= a0) & (e[s] <= a1)]
            if len(g) != N + 1:
                raise measure.MeasureError(f"{s}: {len(g)} edges in reference cycle {k}, {N + 1} expected")
            j = np.arange(2, N)
            slope, icpt = np.polyfit(j, g[2:N], 1)
            row[f"{s}_ps"] = (icpt + slope * N - g[N]) * 1e12
            if s.startswith("out"):
                per = np.diff(g)
                row[f"dev_{s}"] = (per - per.mean()) * 1e12     # the N periods' deviations from their mean, ps
                row[f"spe_{s}_ps"] = float(np.max(np.abs(row[f"dev_{s}"]))) * N / (N - 1)
        rows.append(row)
    return rows


def spe_at_zero(rows, key, by="pfd_ps"):
    """Static phase error where the PFD's verdict is zero: each of the N period deviations on a line against the
    verdict, read at zero; N/(N-1) x the largest (architecture: loop equations)."""
    x = np.array([r[by] for r in rows])
    dev = np.array([r[key] for r in rows])
    if np.ptp(x) < 20:
        raise measure.MeasureError(f"the PFD's verdict spans only {np.ptp(x):.1f} ps over the offsets")
    dev0 = np.array([np.polyfit(x, dev[:, j], 1)[1] for j in range(dev.shape[1])])
    return float(np.max(np.abs(dev0))) * N / (N - 1), dev0


def at_zero(rows, key, by="pfd_ps"):
    x = np.array([r[by] for r in rows])
    y = np.array([r[key] for r in rows])
    if np.ptp(x) < 20:
        raise measure.MeasureError(f"the PFD's verdict spans only {np.ptp(x):.1f} ps over the offsets")
    slope, icpt = np.polyfit(x, y, 1)
    return float(icpt), float(slope)


def run_code(header, netlist, folder, band, code, f_mhz, vdd):
    t_ring = 1e-6 / f_mhz
    pwl, times = ref_pwl(t_ring)
    fields = controls(band, code)
    fields.update(REFPWL=pwl, OFFSETS=" ".join(str(o) for o in OFFSETS_PS), WRFILE="mux.dat",
                  TSTEP=f"{t_ring / 100:.4g}", TMAX=f"{t_ring / 100:.4g}", TSTOP=f"{times[-1] + 2e-9:.6g}")
    name = f"mux_b{band}_c{code}"
    spice.run(fill("mux_match.sp", header, netlist, **fields), folder / name, name)
    return analyse(folder / name / "mux.dat", times, t_ring, vdd)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--corner", default="tt", type=spice.corner_name,
                    help="a corner or a crossing (benches/spice.py)")
    ap.add_argument("--band", type=int)
    ap.add_argument("--codes", type=int, nargs="+", default=[8, 119])
    ap.add_argument("--dir")
    args = ap.parse_args(argv)
    folder = Path(args.dir or ROOT / "build" / "run" / f"mux_match_{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist, vdd = spice.header(args.corner), spice.netlist(), spice.vdd(args.corner)
    band = args.band
    if band is None:
        f64 = freq_sweep(header, netlist, folder, "bands_c64", [(b, 64) for b in range(8)], 500.0)
        band = int(np.argmin([abs(f - 800.0) for f in f64]))
        print("band_f64_mhz = " + " ".join(f"{f:.1f}" for f in f64))
    print(f"band = {band}")
    fcode = freq_sweep(header, netlist, folder, f"codes_b{band}", [(band, c) for c in args.codes], 500.0)
    worst = 0.0
    for code, f in zip(args.codes, fcode):
        print(f"code = {code}\nf_free_mhz = {f:.3f}")
        rows = run_code(header, netlist, folder, band, code, f, vdd)
        keys = [k for k in rows[0] if not k.startswith("dev_")]
        print("# " + " ".join(keys))
        for r in rows:
            print("  " + " ".join(f"{r[k]:8.2f}" for k in keys))
        for key in ("in_ps", "rcv_ps", "mxrep_ps", "mx_ps", "ph_ps", "fb_ps", "fb_f_ps", "out_r_ps", "out_f_ps",
                    "old_ps"):
            z, s = at_zero(rows, key)
            print(f"c{code}_{key[:-3]}_at_pfd0_ps = {z:.2f}   (slope {s:.3f})")
        sr, dr = spe_at_zero(rows, "dev_out_r")
        sf, df = spe_at_zero(rows, "dev_out_f")
        print(f"c{code}_dev_rise_at_pfd0_ps = " + " ".join(f"{v:.1f}" for v in dr))
        print(f"c{code}_dev_fall_at_pfd0_ps = " + " ".join(f"{v:.1f}" for v in df))
        print(f"c{code}_spe_rise_at_pfd0_ps = {sr:.2f}")
        print(f"c{code}_spe_fall_at_pfd0_ps = {sf:.2f}")
        worst = max(worst, sr, sf)
    print(f"spe_at_pfd0_ps = {worst:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
