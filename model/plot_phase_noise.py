"""Phase noise by source, from the model bench's noise output (benches/model_bench.py writes noise.json into its run
folder, or to --noise-out FILE).

    python3 model/plot_phase_noise.py NOISE.json PNG "the run that made it"

Draws L(f) of each source alone and of all together at the output (N = 8), with the integration band of the jitter
row (100 kHz to 50 MHz) shaded. It is an estimate (the model's noise from the ISF and .noise), and the title says so
and names the run, as does the PNG's Source text. A file that is not the bench's noise output (a missing source or
field, a source with no point, offsets not rising) is an error: no partial figure.
"""
import json
import math
import sys

LABELS = {"ring": "ring (ISF x .noise)", "chain": "tuning chain (bias, dac, vi)", "pump": "charge pump",
          "refbuf": "refbuf", "xo": "reference (stated: -150 dBc/Hz floor)", "total": "all sources"}
SOURCES = ("ring", "chain", "pump", "refbuf", "xo", "total")


def read_noise(text):
    """(corner, fout_hz, {source: ([f_hz], [L dBc/Hz])}) with the bins that hold no point left out."""
    try:
        data = json.loads(text)
        corner, fout = str(data["corner"]), float(data["fout_hz"])
        src = data["sources"]
        out = {}
        for name in SOURCES:
            s = src[name]
            if len(s["f_hz"]) != len(s["l_dbc"]):
                raise ValueError(f"{name}: f_hz and l_dbc of unequal length")
            pts = [(float(f), float(l)) for f, l in zip(s["f_hz"], s["l_dbc"]) if l is not None]
            if not pts:
                raise ValueError(f"no points for {name}")
            f, l = zip(*pts)
            if any(b <= a for a, b in zip(f, f[1:])) or not all(math.isfinite(x) for x in f + l):
                raise ValueError(f"{name}: offsets not rising or values not finite")
            out[name] = (list(f), list(l))
    except (KeyError, TypeError, ValueError) as e:
        raise ValueError(f"noise output: {type(e).__name__}: {e}") from e
    if not fout > 0:
        raise ValueError(f"noise output: fout_hz {fout}")
    return corner, fout, out


def main(src, png, run):
    import textwrap
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    try:
        corner, fout, sources = read_noise(open(src).read())
    except (OSError, ValueError) as e:
        raise SystemExit(f"plot_phase_noise: {src}: {e}")
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    for name, (f, l) in sources.items():
        ax.semilogx(f, l, "k-" if name == "total" else "-", lw=2 if name == "total" else 1.2,
                    label=LABELS.get(name, name))
    ax.axvspan(100e3, 50e6, color="0.9", zorder=0)
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    ax.set_title(f"Phase noise by source at {fout / 1e6:.0f} MHz, {corner} (model estimate)\n"
                 + "\n".join(textwrap.wrap(run, 90)), fontsize=7)
    fig.tight_layout()
    fig.savefig(png, dpi=80, metadata={"Source": run})
    print(f"plot_phase_noise: {png} from {src} ({run})")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
