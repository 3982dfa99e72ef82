"""Figures that a plain deck's run leaves in its folder, printed as `name = value` (signoff's `post` scripts).

    python3 benches/post.py duty FILE     duty_pct of the single vector in FILE (wrdata), over its last 20 periods
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

PERIODS = 20


def duty(path):
    t, cols = measure.read_wrdata(path)
    if len(cols) != 1:
        raise measure.MeasureError(f"{path}: one vector expected, found {list(cols)}")
    (v,) = cols.values()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    rise = measure.crossings(t, v, vdd / 2, "rise")
    fall = measure.crossings(t, v, vdd / 2, "fall")
    if len(rise) < PERIODS + 1:
        raise measure.MeasureError(f"{path}: {len(rise)} rising edges, {PERIODS + 1} needed")
    rise = rise[-(PERIODS + 1):]
    fall = fall[(fall > rise[0]) & (fall < rise[-1])]
    return measure.duty(rise, fall)


def main(argv):
    if len(argv) != 2 or argv[0] != "duty":
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        print(f"duty_pct = {duty(folder / argv[1]):.4f}")
    except measure.MeasureError as e:
        print(f"duty: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
