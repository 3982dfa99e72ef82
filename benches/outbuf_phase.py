"""outbuf's phase bench (design review of the drawn ring, RR-4): does outbuf follow a cut fb phase, and is its clock
enable glitch-free?

    build/venv/bin/python benches/outbuf_phase.py CORNER [FOLDER]     (two ngspice runs, one after the other)
    build/venv/bin/python benches/outbuf_phase.py --plot FOLDER PNG    (fb and clkout at the T/4 cuts of a run)

First the ring's own fb at the corner: benches/outbuf.sp's circuit and runs (the ring preset near 800 MHz with its
mdll_core loads and outbuf), its last run written as fb_p and fb_n; the mean rising and falling edge of each wire about
the differential crossing (a quarter period either side) is kept. Then benches/outbuf_phase.sp drives outbuf from
ideal sources with PWL waveforms made of those edges: each bump of a wire is the lower envelope of its rising edge and
its falling edge, so a phase cut shorter than the edges is a runt, as on the ring; every edge after a cut comes early
by the cut, as an early injected edge moves the ring. fb with tanh edges of the ring's levels and 10-90 % times was
tried first and lost no pulse with the old ratioed first stage at T/4 (design run build/work/ph_ss_old), where the
ring's own edges do (build/work/rs_ss_old): the edges' shape, not their 10-90 % time, decides it.

Prints, for outbuf's out (clkout) and the forwarding driver's output y:
  cut_{high,low}_{25,40}_out_ps   the shortest out phase at each cut (T/4 = 312.5 ps, 0.4 T = 500 ps of fb)
  pulses_missing, pulses_extra    out rises against fb's rises over the cut train (0 and 0 when no pulse is lost or split)
  enable_high_min_ps, enable_low_min_ps   the shortest out high phase, and low phase between two pulses, of the eight
                                  enable instances (oe rising and falling at eight offsets a period apart)
  enable_early_pulses             out rises before oe rose or more than two periods after it fell (0 when gated)
Exits 1 when the run or a measurement fails.
"""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice                                      # noqa: E402
from measure import MeasureError, crossings, read_wrdata     # noqa: E402

PERIOD = 1.25e-9                                  # 800 MHz
TSTEP = 5e-12                                     # PWL points and the transient's step (250 a period)
FIRST_RISE = 0.4e-9
NOMINAL_BEFORE = 8                                # nominal phases before each cut (four periods)
CUTS = (("high", 0.25), ("low", 0.25), ("high", 0.4), ("low", 0.4))
ENABLES = 8                                       # enable instances, one eighth of a period apart
T_OE_ON = 3 * PERIOD                              # first instance's oe rise (then + k T / 8)
OE_PERIODS = 8                                    # oe high for this many periods

def phase_train(cuts=CUTS, nominal_before=NOMINAL_BEFORE, period=PERIOD, first=FIRST_RISE):
    """Differential crossing times of fb (rise, fall alternating, a rise first) and the cuts' (start, length, kind):
    nominal half periods, each cut on the next phase of its kind after nominal_before nominal phases."""
    phases, marks = [], []
    for kind, frac in cuts:
        phases += [period / 2] * nominal_before
        if (len(phases) % 2 == 0) != (kind == "high"):
            phases.append(period / 2)
        marks.append((len(phases), kind, frac))
        phases.append(frac * period)
    phases += [period / 2] * nominal_before
    edges = first + np.concatenate([[0.0], np.cumsum(phases)])
    cut_list = [(edges[i], frac * period, kind) for i, kind, frac in marks]
    edges = edges[:len(edges) // 2 * 2]           # end on a fall
    return edges[0::2], edges[1::2], cut_list


def steady_train(n_periods, period=PERIOD, first=FIRST_RISE):
    """Differential crossings of a steady fb: rises one period apart, each fall half a period after its rise."""
    rise = first + period * np.arange(n_periods)
    return rise, rise + period / 2


SHAPE_HALF = PERIOD / 4                           # each recorded edge: a quarter period either side of its crossing
SHAPE_STEP = 2e-12
RING_SKIP = 30e-9                                 # the ring deck's last run: its first 30 ns are left out (start)


def edge_shapes(t, fb_p, fb_n, half=SHAPE_HALF, step=SHAPE_STEP):
    """The ring's mean edges about their differential crossings: offsets u (s) and, keyed pr, pf (fb_p rising,
    falling) and nr, nf (fb_n rising at fb's falling crossing, falling at its rising one), the node voltages at
    u from each crossing, averaged over every crossing with a whole window. MeasureError on too few crossings."""
    t = np.asarray(t, float)
    d = np.asarray(fb_p, float) - np.asarray(fb_n, float)
    r, f = crossings(t, d, 0.0, "rise"), crossings(t, d, 0.0, "fall")
    r = r[(r - half >= t[0]) & (r + half <= t[-1])]
    f = f[(f - half >= t[0]) & (f + half <= t[-1])]
    if len(r) < 2 or len(f) < 2:
        raise MeasureError(f"edge_shapes: {len(r)} rising and {len(f)} falling crossings with a whole window, 2 needed")
    u = np.arange(-half, half + step / 2, step)
    mean = lambda v, edges: np.mean([np.interp(x + u, t, v) for x in edges], axis=0)   # noqa: E731
    return u, dict(pr=mean(fb_p, r), pf=mean(fb_p, f), nr=mean(fb_n, f), nf=mean(fb_n, r))


def _envelope(t, ups, downs, u, up, dn):
    """max over bumps of min(the rising edge at each up, the falling edge at its down); an edge holds its end
    values outside its window, an infinite up or down is a bump open at that side."""
    s = np.full_like(t, min(up[0], dn[-1]))
    for a, b in zip(ups, downs):
        x = np.interp(t - a, u, up) if np.isfinite(a) else np.full_like(t, up[-1])
        y = np.interp(t - b, u, dn) if np.isfinite(b) else np.full_like(t, dn[0])
        s = np.maximum(s, np.minimum(x, y))
    return s


def fb_waves(t, rise_x, fall_x, shapes):
    """fb_p and fb_n (V) at times t for differential crossings rise_x (fb_p rising) and fall_x (fb_p falling), made
    of the ring's recorded edges (edge_shapes): a phase shorter than the edges is the envelope of the two (a runt)."""
    rise_x, fall_x = np.asarray(rise_x, float), np.asarray(fall_x, float)
    if len(rise_x) < 1 or len(fall_x) != len(rise_x) or np.any(fall_x <= rise_x) or np.any(rise_x[1:] <= fall_x[:-1]):
        raise MeasureError("fb_waves: expects alternating crossings, a rise first and a fall after each rise")
    u, s = shapes
    fbp = _envelope(t, rise_x, fall_x, u, s["pr"], s["pf"])
    fbn = _envelope(t, np.concatenate([[-np.inf], fall_x]), np.concatenate([rise_x, [np.inf]]), u, s["nr"], s["nf"])
    return fbp, fbn


def ring_shapes(corner, folder):
    """The ring's fb at 800 MHz at this corner: benches/outbuf.sp's circuit and runs (the ring preset near 800 MHz,
    its mdll_core loads, outbuf), its last run written as fb_p, fb_n; the edges after its first 30 ns."""
    lines = (Path(__file__).resolve().parent / "outbuf.sp").read_text().splitlines(keepends=True)
    body = "".join(lines[1:]).replace("$ROOT", str(spice.ROOT))
    if body.count("wrdata outbuf.dat v(drvout)") != 1:
        raise MeasureError("benches/outbuf.sp: its wrdata line is not the one this script replaces")
    body = body.replace("wrdata outbuf.dat v(drvout)", "wrdata ring.dat v(fb_p) v(fb_n)")
    text = lines[0] + spice.header(corner) + spice.netlist(levels=()) + body
    extra = spice.missing_kit_cells(text)
    if extra:
        head, sep, tail = text.rpartition("\n.end")
        text = head + "\n" + extra + sep + tail
    figs = spice.run(text, folder, "ring")
    t, cols = read_wrdata(Path(folder) / "ring.dat")
    keep = t >= RING_SKIP
    if np.count_nonzero(keep) < 10:
        raise MeasureError(f"{folder}/ring.dat: ends before {RING_SKIP} s")
    return edge_shapes(t[keep], cols["v(fb_p)"][keep], cols["v(fb_n)"][keep]), figs


def pwl(t, v):
    pts = [f"{a * 1e12:.1f}p {b:.4f}" for a, b in zip(t, v)]
    return "\n+ ".join(" ".join(pts[i:i + 12]) for i in range(0, len(pts), 12))


def out_phases(rise, fall):
    """Alternating phases of a clock from its rising and falling crossings: (start, length, 'high' or 'low'),
    between its first and last edge. Raises MeasureError when the edges don't alternate or are too few."""
    rise, fall = np.asarray(rise, float), np.asarray(fall, float)
    if len(rise) + len(fall) < 2:
        raise MeasureError("out_phases: fewer than two edges")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise MeasureError("out_phases: an edge time is NaN or infinite")
    ev = sorted([(x, "rise") for x in rise] + [(x, "fall") for x in fall])
    out = []
    for (t0, k0), (t1, k1) in zip(ev, ev[1:]):
        if k0 == k1:
            raise MeasureError(f"out_phases: two {k0} edges in a row at {t0:.6g} and {t1:.6g} s")
        out.append((t0, t1 - t0, "high" if k0 == "rise" else "low"))
    return out


def shortest_after(phases, t0, t1):
    """The shortest phase (s) that starts within [t0, t1]; MeasureError when none does."""
    got = [p[1] for p in phases if t0 <= p[0] <= t1]
    if not got:
        raise MeasureError(f"shortest_after: no out phase starts between {t0:.6g} and {t1:.6g} s")
    return min(got)


def count_in(edges, t0, t1):
    e = np.asarray(edges, float)
    return int(np.count_nonzero((e >= t0) & (e <= t1)))


def measure(dat, vdd, rise_x, fall_x, cuts, oe_times):
    """The figures of the docstring from the run's wrdata (columns keyed by vector name)."""
    t, cols = read_wrdata(dat)
    figs = {}
    for node, tag in (("v(outa)", "out"), ("v(ya)", "y")):
        if node not in cols:
            raise MeasureError(f"{dat}: no column {node}")
        v = cols[node] if tag == "out" else vdd - cols[node]         # y inverts: read it as out
        r, f = crossings(t, v, vdd / 2, "rise"), crossings(t, v, vdd / 2, "fall")
        ph = out_phases(r, f)
        # delay from fb's rising crossing to the next out rise, over the first nominal periods
        dly = np.median([r[r > x][0] - x for x in rise_x[1:4] if np.any(r > x)])
        for start, length, kind in cuts:
            # the out phase that answers a cut starts about one delay after it (within a quarter period either way)
            name = f"cut_{kind}_{round(100 * length / PERIOD)}_{tag}_ps"
            figs[name] = shortest_after(ph, start + dly - PERIOD / 4, start + dly + PERIOD / 4) * 1e12
        t_a, t_b = rise_x[1], rise_x[-1]
        n_in = count_in(rise_x, t_a, t_b)
        n_out = count_in(r, t_a + dly - PERIOD / 4, t_b + dly + PERIOD / 4)
        figs[f"pulses_missing_{tag}"] = max(0, n_in - n_out)
        figs[f"pulses_extra_{tag}"] = max(0, n_out - n_in)
    hi_min, lo_min, early = math.inf, math.inf, 0
    for k, (t_on, t_off) in enumerate(oe_times):
        node = f"v(oute{k})"
        if node not in cols:
            raise MeasureError(f"{dat}: no column {node}")
        r, f = crossings(t, cols[node], vdd / 2, "rise"), crossings(t, cols[node], vdd / 2, "fall")
        early += count_in(r, 0, t_on) + count_in(r, t_off + 2 * PERIOD, t[-1])
        if len(r) < 2:
            raise MeasureError(f"{node}: {len(r)} pulses while oe was high, at least 2 expected")
        for start, length, kind in out_phases(r, f):
            if kind == "high":
                hi_min = min(hi_min, length)
            else:
                lo_min = min(lo_min, length)
    figs.update(enable_high_min_ps=hi_min * 1e12, enable_low_min_ps=lo_min * 1e12, enable_early_pulses=early)
    return figs


def deck(corner, shapes, rise_x, fall_x, tstop, oe_times):
    t = np.arange(0.0, tstop + TSTEP / 2, TSTEP)
    fbp, fbn = fb_waves(t, rise_x, fall_x, shapes)
    sr, sf = steady_train(int((tstop - FIRST_RISE) / PERIOD))
    fsp, fsn = fb_waves(t, sr, sf, shapes)
    en_lines = []
    for k, (t_on, t_off) in enumerate(oe_times):
        en_lines += [f"Voe{k} oe{k} 0 pwl(0 0 {t_on * 1e12:.1f}p 0 {t_on * 1e12 + 50:.1f}p {{vdd}} "
                     f"{t_off * 1e12:.1f}p {{vdd}} {t_off * 1e12 + 50:.1f}p 0)",
                     f"XE{k} fs_p fs_n en oe{k} oute{k} vdd 0 outbuf",
                     f"XDE{k} oute{k} 0 0 vdd vdd ye{k} sky130_fd_sc_hd__inv_16",
                     f"CE{k} ye{k} 0 20f"]
    fields = {"HEADER": spice.header(corner), "NETLIST": spice.netlist(cells=["outbuf"], levels=()),
              "FBP": pwl(t, fbp), "FBN": pwl(t, fbn), "FSP": pwl(t, fsp), "FSN": pwl(t, fsn),
              "ENABLES": "\n".join(en_lines), "TSTEP": f"{TSTEP * 1e12:.0f}p", "TSTOP": f"{tstop * 1e9:.3f}n",
              "OUTS": " ".join(f"v(oute{k})" for k in range(len(oe_times)))}
    return spice.fill((Path(__file__).resolve().parent / "outbuf_phase.sp").read_text(), fields, "outbuf_phase.sp")


def plot(folder, png):
    """fb_p, fb_n and clkout (out, and the driver's y) around the two T/4 cuts of a finished run, one panel each."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t, cols = read_wrdata(Path(folder) / "phase.dat")
    _, _, cuts = phase_train()
    fig, axes = plt.subplots(1, 2, figsize=(8, 2.8), sharey=True)
    for ax, (start, length, kind) in zip(axes, cuts[:2]):
        m = (t > start - 1.5 * PERIOD) & (t < start + 2.5 * PERIOD)
        x = (t[m] - start) * 1e9
        for node, label in (("v(fb_p)", "fb_p"), ("v(fb_n)", "fb_n"), ("v(outa)", "clkout")):
            ax.plot(x, cols[node][m], label=label, lw=1)
        ax.set_title(f"fb {kind} phase cut to T/4 at 0 ns", fontsize=9)
        ax.set_xlabel("ns")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7, loc="lower left")
    fig.suptitle(f"outbuf_phase.py run {folder}", fontsize=8)
    fig.tight_layout()
    fig.savefig(png, dpi=80)


def main(argv):
    if len(argv) == 4 and argv[1] == "--plot":
        plot(argv[2], argv[3])
        return 0
    if len(argv) < 2 or argv[1] not in spice.CORNERS:
        print(__doc__)
        return 2
    corner = argv[1]
    folder = Path(argv[2]) if len(argv) > 2 else spice.ROOT / "build" / "run" / f"outbuf_phase_{corner}"
    rise_x, fall_x, cuts = phase_train()
    tstop = fall_x[-1] + 2 * PERIOD
    oe_times = [(T_OE_ON + k * PERIOD / ENABLES, T_OE_ON + (OE_PERIODS + k / ENABLES) * PERIOD)
                for k in range(ENABLES)]
    try:
        shapes, ring = ring_shapes(corner, folder / "ring")
        print(f"ring_preset_mhz = {ring.get('preset_mhz', float('nan')):.1f}")
        spice.run(deck(corner, shapes, rise_x, fall_x, tstop, oe_times), folder, "phase")
        figs = measure(folder / "phase.dat", spice.vdd(corner), rise_x, fall_x, cuts, oe_times)
    except (spice.SimError, MeasureError) as e:
        print(f"FAIL: {type(e).__name__}: {e}")
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.1f}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
