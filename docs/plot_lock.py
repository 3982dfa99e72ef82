"""The lock transient from a sign-off run's folder: docs/plots/lock_CORNER.png (generator of that figure; `make
plots`).

    build/venv/bin/python docs/plot_lock.py OUT.png RUN CORNER "the run's name"

RUN is the loop configuration's run folder (build/signoff/mdll); the loop bench (benches/run.py loop) writes its
closed-loop run's trace into its run folder, RUN/spec/loop/CORNER/lock_trace.json, and benches/run.py's plot_lock
draws it here: the error at the mux inputs per comparison and vctrl, the run named in the title and in the PNG's
Source text. A missing or garbled trace, or one of another corner, is an error.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import run as loop_bench  # noqa: E402


def trace_of(run, corner):
    """The trace of the loop bench's run at a corner: {tk, err, vctrl_t, vctrl_v}."""
    f = Path(run) / "spec" / "loop" / corner / loop_bench.TRACE_FILE
    if not f.is_file():
        raise measure.MeasureError(f"{f} is missing")
    got, trace = loop_bench.read_trace(f)
    if got != corner:
        raise measure.MeasureError(f"{f}: a trace of corner {got}, not {corner}")
    return trace


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    out, run, corner, label = argv
    try:
        trace = trace_of(run, corner)
    except measure.MeasureError as e:
        raise SystemExit(f"plot_lock: {e}")
    loop_bench.plot_lock(trace, out, corner, run=label)
    print(f"plot_lock: {out} from {run} at {corner} ({label})")


if __name__ == "__main__":
    main(sys.argv[1:])
