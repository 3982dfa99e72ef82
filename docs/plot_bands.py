"""Tuning curves of the drawn ring from ring bench logs: docs/plots/ring_bands.png (generator of that figure).

    build/venv/bin/python docs/plot_bands.py OUT.png LOG_TT LOG_SS LOG_FF

Each LOG is a ring bench's command.log (`signoff sim signoff/mdll.toml ring --corner C` writes it under
OUT/spec/ring/C/); its lines `band b code k: f at vmid, at 0.5 V, at 1.3 V: f0 MHz, f1 MHz, f2 MHz` are read. Each
band is drawn from code 8 to code 119 at vmid, with a bar from vctrl = 0.5 V to 1.3 V at each end; the line at
800 MHz is the target. A log without all 16 points is an error: no partial figure.
"""
import re
import sys
from pathlib import Path

LINE = re.compile(r"^band (\d) code (\d+): f at vmid, at 0\.5 V, at 1\.3 V: ([\d.]+) MHz, ([\d.]+) MHz, ([\d.]+) MHz")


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


def main(argv):
    out, logs = Path(argv[0]), argv[1:]
    if len(logs) != 3:
        raise SystemExit("usage: plot_bands.py OUT.png LOG_TT LOG_SS LOG_FF")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 3, figsize=(9, 3.2), sharey=True)
    for ax, corner, log in zip(axes, ("tt", "ss", "ff"), logs):
        pts = read_points(Path(log).read_text())
        for b in range(8):
            f8, f119 = pts[(b, 8)], pts[(b, 119)]
            ax.plot([8, 119], [f8[0], f119[0]], "-o", ms=3, label=f"band {b}")
            for code, f in ((8, f8), (119, f119)):
                ax.plot([code, code], [f[1], f[2]], "k-", lw=0.6)
        ax.axhline(800, color="grey", ls="--", lw=0.8)
        ax.set_title(corner)
        ax.set_xlabel("code")
        ax.set_xticks([8, 64, 119])
    axes[0].set_ylabel("f at vmid (MHz); bars: vctrl 0.5 to 1.3 V")
    axes[2].legend(fontsize=6, loc="lower right")
    fig.suptitle("drawn ring, ring bench: " + ", ".join(str(Path(l).parents[3]) for l in logs), fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1:])
