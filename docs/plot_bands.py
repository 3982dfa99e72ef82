"""Tuning curves of the drawn ring at tt, ss and ff from a sign-off run's folders: docs/plots/ring_bands.png
(generator of that figure; `make plots`).

    build/venv/bin/python docs/plot_bands.py OUT.png RUN "the run's name"

RUN is the loop configuration's run folder (build/signoff/mdll). Read from it, at each corner C:
- the ring bench's log RUN/spec/ring/C/command.log: its lines `band b code k: f at vmid, at 0.5 V, at 1.3 V: f0 MHz,
  f1 MHz, f2 MHz`, codes 8 and 119 of all eight bands (mdll_core, injection off, loop open);
- the model bench's RUN/spec/model/C/cal_points.json (benches/model_bench.py writes it): the same ring at the
  calibration's codes 16, 48, 80 and 112 (vctrl at vmid) of the bands that its walk measured, and the band and code
  that calibration chose for N = 6, 7 and 8.
Each band is drawn at vmid through every code measured (8 and 119 of the ring bench, the calibration's codes where
measured: the curve's bend), with a bar from vctrl = 0.5 V to 1.3 V at codes 8 and 119; a star marks each N's chosen
band and code at its target N x 100 MHz. A missing or garbled input is an error: no partial figure. The title names
the run, and so does the PNG's Source text.
"""
import json
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
LINE = re.compile(r"^band (\d) code (\d+): f at vmid, at 0\.5 V, at 1\.3 V: ([\d.]+) MHz, ([\d.]+) MHz, ([\d.]+) MHz")
CAL_CODES = (16, 48, 80, 112)


def read_points(text):
    """{(band, code): (f_vmid, f_lo, f_hi)} in MHz; ValueError unless all 8 bands at codes 8 and 119 are there."""
    pts = {}
    for line in text.splitlines():
        m = LINE.match(line.strip())
        if m:
            pts[(int(m.group(1)), int(m.group(2)))] = tuple(float(m.group(i)) for i in (3, 4, 5))
    missing = [(b, c) for b in range(8) for c in (8, 119) if (b, c) not in pts]
    if missing:
        raise ValueError(f"ring bench log lacks points {missing}")
    return pts


def read_cal(text):
    """The model bench's cal_points.json: ({band: {code: f MHz}}, {N: (band, code)}). ValueError on another set of
    codes, a band with a missing, non-positive or non-finite frequency, or a missing N."""
    try:
        data = json.loads(text)
        codes = tuple(int(c) for c in data["codes"])
        f = {int(b): [float(x) for x in fs] for b, fs in data["f_mhz"].items()}
        chosen = {int(n): (int(bc[0]), int(bc[1])) for n, bc in data["chosen"].items()}
    except (ValueError, KeyError, TypeError, IndexError) as e:
        raise ValueError(f"cal_points: unreadable ({type(e).__name__}: {e})") from e
    if codes != CAL_CODES:
        raise ValueError(f"cal_points: codes {codes}, not {CAL_CODES}")
    if not f:
        raise ValueError("cal_points: no band")
    for b, fs in f.items():
        if not 0 <= b <= 7 or len(fs) != len(codes) or not all(0 < x < 1e5 for x in fs):
            raise ValueError(f"cal_points: band {b}: frequencies {fs}")
    if sorted(chosen) != [6, 7, 8] or not all(0 <= b <= 7 and 8 <= c <= 119 for b, c in chosen.values()):
        raise ValueError(f"cal_points: chosen {chosen}")
    return {b: dict(zip(codes, fs)) for b, fs in f.items()}, chosen


def curves(pts, cal):
    """{band: ([codes], [f at vmid])}: the ring bench's two codes and the calibration's where measured, by code."""
    out = {}
    for b in range(8):
        by_code = {8: pts[(b, 8)][0], 119: pts[(b, 119)][0]}
        by_code.update(cal.get(b, {}))
        codes = sorted(by_code)
        out[b] = (codes, [by_code[c] for c in codes])
    return out


def read_run(run):
    """{corner: (ring points, cal points, chosen)} from a run folder; a missing file is an error."""
    out = {}
    for c in CORNERS:
        log = Path(run) / "spec" / "ring" / c / "command.log"
        cal = Path(run) / "spec" / "model" / c / "cal_points.json"
        for f in (log, cal):
            if not f.is_file():
                raise ValueError(f"{f} is missing")
        try:
            pts = read_points(log.read_text(errors="replace"))
            cal_f, chosen = read_cal(cal.read_text())
        except ValueError as e:
            raise ValueError(f"{c}: {e}") from e
        out[c] = (pts, cal_f, chosen)
    return out


def draw(data, out, label):
    import textwrap
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 3, figsize=(9, 3.4), sharey=True)
    for ax, corner in zip(axes, CORNERS):
        pts, cal, chosen = data[corner]
        for b, (codes, f) in curves(pts, cal).items():
            line, = ax.plot(codes, f, "-", lw=1, label=f"band {b}")
            ax.plot([8, 119], [pts[(b, 8)][0], pts[(b, 119)][0]], "o", ms=3, color=line.get_color())
            if b in cal:
                ax.plot(list(cal[b]), list(cal[b].values()), "x", ms=4, color=line.get_color())
            for code in (8, 119):
                ax.plot([code, code], [pts[(b, code)][1], pts[(b, code)][2]], "k-", lw=0.6)
        for n, (b, code) in chosen.items():
            ax.plot([code], [n * 100], "k*", ms=7)
            ax.annotate(f"N={n}: {b}/{code}", (code, n * 100), fontsize=6, xytext=(4, -9), textcoords="offset points")
        ax.axhline(800, color="grey", ls="--", lw=0.8)
        ax.set_title(corner, fontsize=9)
        ax.set_xlabel("code")
        ax.set_xticks([8, 32, 64, 96, 119])
        ax.tick_params(labelsize=6)
    axes[0].set_ylabel("f at vmid (MHz); bars: vctrl 0.5 to 1.3 V")
    axes[2].legend(fontsize=5, loc="lower right")
    fig.suptitle("\n".join(textwrap.wrap(
        "drawn ring in mdll_core: o ring bench (codes 8, 119), x calibration's codes (model bench), * chosen band/code "
        f"at N x 100 MHz; run: {label}", 150)), fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=80, metadata={"Source": label})


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    out, run, label = argv
    try:
        data = read_run(run)
    except ValueError as e:
        raise SystemExit(f"plot_bands: {e}")
    draw(data, out, label)
    print(f"plot_bands: {out} from {run} ({label})")


if __name__ == "__main__":
    main(sys.argv[1:])
