"""The ring's range at every crossing of the specification's ranges (a design sweep outside CI: `make crossings`).

    python3 benches/crossings.py [--jobs 2] [--dir build/run/crossings] [CROSSING ...]

Runs benches/ring_bench.py range (mdll_core's ring, injection off, vctrl at vmid: codes 8 and 119 of every band) at
each crossing of supply (1.71, 1.89 V), temperature (-40, 105 C) and tt, ss, ff transistors, each with its own
passives and with the other ones (tt: typical) -- 20 crossings, or the ones named -- each in its own folder, --jobs at
a time (each is three ngspice processes). Prints one line a crossing and the three rows of the specification's range
(range_low at most 600 MHz, range_high at least 800, band_overlap at least 10) over all of them, with the crossing
that sets each; exits 1 when a row is missed or a run failed (its line says which), 0 otherwise.
"""
import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from ring_bench import parse_figures  # noqa: E402

ROOT = spice.ROOT
ROWS = (("range_low", "fmin_mhz", "max", 600.0), ("range_high", "fmax_mhz", "min", 800.0),
        ("band_overlap", "overlap_mhz", "min", 10.0))


def all_crossings():
    """PROCESS_VDD_TEMP_PASSIVES for every crossing: tt with typical passives, ss and ff with high and low."""
    out = []
    for proc in ("tt", "ss", "ff"):
        for vdd in ("171", "189"):
            for temp in ("m40", "105"):
                for rc in (("typical",) if proc == "tt" else ("high", "low")):
                    out.append(f"{proc}_{vdd}_{temp}_{rc}")
    return out


def run_one(crossing, base):
    """One crossing's range bench; returns (crossing, figures, error or None)."""
    folder = base / crossing
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "command.log", "w") as log:
        rc = subprocess.run([sys.executable, str(ROOT / "benches" / "ring_bench.py"), "range", "--corner", crossing,
                             "--dir", str(folder)], stdout=log, stderr=subprocess.STDOUT, cwd=ROOT).returncode
    figs = parse_figures((folder / "command.log").read_text(errors="replace"))
    return crossing, figs, None if rc == 0 else f"exit {rc} (see {folder / 'command.log'})"


def verdict(results):
    """Lines of the table and the rows over the crossings; returns (lines, ok). results: [(crossing, figs, error)]."""
    lines, ok = [], True
    for crossing, figs, err in results:
        vals = " ".join(f"{f} {figs[f]:8.2f}" if f in figs else f"{f} {'missing':>8s}" for _, f, _, _ in ROWS)
        lines.append(f"{crossing:20s} {vals}" + (f"  FAILED RUN: {err}" if err else ""))
        ok = ok and err is None
    for name, fig, kind, lim in ROWS:
        have = [(figs[fig], c) for c, figs, _ in results if fig in figs]
        missing = [c for c, figs, _ in results if fig not in figs]
        if not have:
            lines.append(f"{name}: no crossing measured")
            ok = False
            continue
        worst, where = (max(have) if kind == "max" else min(have))
        met = worst <= lim if kind == "max" else worst >= lim
        lines.append(f"{name}: worst {worst:.2f} MHz at {where} ({'at most' if kind == 'max' else 'at least'} "
                     f"{lim:g}): {'met' if met and not missing else 'MISSED'}"
                     + (f"; not measured at {', '.join(missing)}" if missing else ""))
        ok = ok and met and not missing
    return lines, ok


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("crossings", nargs="*", type=spice.corner_name)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--dir", default=str(ROOT / "build" / "run" / "crossings"))
    a = ap.parse_args(argv)
    base = Path(a.dir)
    todo = a.crossings or all_crossings()
    with ThreadPoolExecutor(max(1, a.jobs)) as ex:
        results = list(ex.map(lambda c: run_one(c, base), todo))
    lines, ok = verdict(results)
    print("\n".join(lines))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
