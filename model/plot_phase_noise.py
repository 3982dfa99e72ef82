"""Phase noise by source, from the model bench's noise output (benches/model_bench.py --noise-out FILE).

    python3 model/plot_phase_noise.py NOISE.json PNG "the run that made it"

Draws L(f) of each source alone and of all together at the output (N = 8), with the integration band of the jitter
row (100 kHz to 50 MHz) shaded. It is an estimate (the model's noise from the ISF and .noise), and the title says so
and names the run.
"""
import json
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LABELS = {"ring": "ring (ISF x .noise)", "chain": "tuning chain (bias, dac, vi)", "pump": "charge pump",
          "refbuf": "refbuf", "xo": "reference (stated: -150 dBc/Hz floor)", "total": "all sources"}


def main(src, png, run):
    data = json.loads(open(src).read())
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    for name, s in data["sources"].items():
        pts = [(f, l) for f, l in zip(s["f_hz"], s["l_dbc"]) if l is not None]
        if not pts:
            raise SystemExit(f"{src}: no points for {name}")
        f, l = zip(*pts)
        ax.semilogx(f, l, "k-" if name == "total" else "-", lw=2 if name == "total" else 1.2,
                    label=LABELS.get(name, name))
    ax.axvspan(100e3, 50e6, color="0.9", zorder=0)
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    import textwrap
    ax.set_title(f"Phase noise by source at {data['fout_hz'] / 1e6:.0f} MHz, {data['corner']} (model estimate)\n"
                 + "\n".join(textwrap.wrap(run, 90)), fontsize=7)
    fig.tight_layout()
    fig.savefig(png, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
