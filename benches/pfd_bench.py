"""PFD bench: benches/pfd_overlap.sp at one corner, its figures as `name = value` lines.

    python3 benches/pfd_bench.py [--corner tt] [--dir DIR]

Builds the deck from the corner's header and the pfd netlist with its kit cells (benches/spice.py: header(corner),
netlist(cells=["pfd"], levels=())), runs it in DIR (default build/run/pfd_<corner>) and prints every measure of the
deck, then the pd_wide verdicts as 0/1 (`wide_<err>`, high above vdd/2 on refclk's falling edge), and the threshold
read from the instances of each sign: `thr_pos_lo_ps` / `thr_pos_hi_ps` the largest error read 0 and the smallest read
1 (late ring; `thr_neg_*` early ring, magnitudes), and the operating point's state checks of the deck's loop_en-low
instance (`op_*`). Exits 1 with a `FAIL:` line when the simulation fails, when a figure is missing, or when pd_wide
is wrong at any of +-30 ps (must be 0) or +-100 ps (must be 1): a check that can't run fails.
"""
import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = spice.ROOT
DECK = ROOT / "benches" / "pfd_overlap.sp"

# pd_wide's instances of the deck (error in ps, ring late positive) and what each must read
MUST = {30: 0, -30: 0, 100: 1, -100: 1}
ERRORS = (30, 100)
# the up/dn path's figures (the loop's static phase error rests on them) and the rest the deck measures
PATH = ("t_ov_ns", "corr_0_ps", "corr_p20_ps", "corr_m20_ps", "corr_p100_ps", "corr_m100_ps", "up_upb_skew_ps")
OTHER = ("idd_ua", "idd_stby_na", "rec_0_ps", "rec_l200_ps", "rec_l150_ps", "rec_l100_ps",
         "corr_l200_ps", "corr_l150_ps", "corr_l100_ps")
# operating point of the instance with loop_en low (deck: instance `op`): each flop's Q at its reset state (0)
OP_STATE = ("op_upq", "op_dnq", "op_rqu", "op_rqd", "op_rpu", "op_rpd", "op_os", "op_pd_wide")
# the same instance over the whole run: up, dn and pd_wide stay low while the loop is open
OP_QUIET = ("op_up_max", "op_dn_max", "op_pw_max")


def name(err):
    return f"{'p' if err > 0 else 'm'}{abs(err)}"


def deck(corner):
    """The corner's header and the pfd netlist, put after pfd_overlap.sp's title line."""
    text = DECK.read_text()
    title, _, body = text.partition("\n")
    return title + "\n" + spice.header(corner) + spice.netlist(cells=["pfd"], levels=()) + body


def analyse(figs, vdd):
    """Figures to print and failures, from the deck's measures ({name: value}). Returns (lines, fails)."""
    lines, fails = [], []

    def get(k):
        v = figs.get(k)
        if v is None or not math.isfinite(v):
            fails.append(f"{k} missing (measure failed or not run)")
            return None
        return v

    for k in PATH + OTHER:
        v = get(k)
        if v is not None:
            lines.append(f"{k} = {v:.4f}")
    wide = {}
    for sign in (1, -1):
        for e in ERRORS:
            err = sign * e
            v = get(f"pd_wide_{name(err)}")
            if v is None:
                continue
            lines.append(f"pd_wide_{name(err)} = {v:.4f}")
            if 0.1 * vdd < v < 0.9 * vdd:
                fails.append(f"pd_wide at {err:+d} ps sits at {v:.3f} V, between the rails")
                continue
            wide[err] = int(v > vdd / 2)
            lines.append(f"wide_{name(err)} = {wide[err]}")
    for err, want in MUST.items():
        if err in wide and wide[err] != want:
            fails.append(f"pd_wide at {err:+d} ps reads {wide[err]}, must be {want}")
    for sign, tag in ((1, "pos"), (-1, "neg")):
        got = {e: wide[sign * e] for e in ERRORS if sign * e in wide}
        if len(got) != len(ERRORS):
            continue
        lo = max([e for e, w in got.items() if w == 0], default=0)
        hi = min([e for e, w in got.items() if w == 1], default=float("inf"))
        if lo > hi:
            fails.append(f"pd_wide not monotonic in the error ({tag}): {got}")
        lines.append(f"thr_{tag}_lo_ps = {lo}")
        lines.append(f"thr_{tag}_hi_ps = {hi}")
    for k in OP_STATE + OP_QUIET:
        v = get(k)
        if v is None:
            continue
        lines.append(f"{k} = {v:.4f}")
        if v > 0.1 * vdd:
            what = "at the operating point" if k in OP_STATE else "during the run"
            fails.append(f"{k} = {v:.3f} V {what} with loop_en low: not the reset state")
    return lines, fails


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt", type=spice.corner_name,
                    help="a corner or a crossing (benches/spice.py)")
    ap.add_argument("--dir", default=None, help="run folder (default build/run/pfd_<corner>)")
    a = ap.parse_args(argv)
    folder = Path(a.dir) if a.dir else ROOT / "build" / "run" / f"pfd_{a.corner}"
    try:
        figs = spice.run(deck(a.corner), folder, "pfd_overlap")
    except (spice.SimError, RuntimeError, OSError) as e:
        print(f"FAIL: simulation: {e}")
        return 1
    lines, fails = analyse(figs, spice.vdd(a.corner))
    print(f"corner = {a.corner}  (run folder {folder})")
    for l in lines:
        print(l)
    for f in fails:
        print(f"FAIL: {f}")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
