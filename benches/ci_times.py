"""Minutes of each bench run of a `signoff run`, from its run folders (CI's ledger, review of the calibrated loop,
CR-3). Each run folder of build/signoff/NAME/spec/BENCH/CORNER[/SAMPLE] (and of the faults stage, where one was
made) is timed from its first file written to its last; a folder with no file is reported as such. This reads the
folders only: the verdict and every figure are signoff's own.

    python3 benches/ci_times.py build/signoff/mdll
"""
import sys
from pathlib import Path


RUN_MARKERS = ("command.log.cmd", "run.log.cmd", "header.spice")   # what signoff writes into each run folder: a
                                                                   # command bench's or a deck's command line


def folder_minutes(folder):
    """(first write, last write) over the files under folder, seconds since the epoch; None when it holds none."""
    times = [p.stat().st_mtime for p in Path(folder).rglob("*") if p.is_file()]
    return (min(times), max(times)) if times else None


def run_folders(top):
    """The run folders (those where signoff wrote a run's command line or header) under top/spec and top/faults."""
    out = []
    for stage in ("spec", "faults"):
        base = Path(top) / stage
        if not base.is_dir():
            continue
        for d in sorted(p for p in base.rglob("*") if p.is_dir()):
            if any((d / f).is_file() for f in RUN_MARKERS):   # signoff's run folder
                out.append(d)
    return out


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip())
        return 2
    top = Path(argv[1])
    folders = run_folders(top)
    if not folders:
        print(f"times: no run folders under {top}/spec or {top}/faults")
        return 1
    spans = []
    for d in folders:
        span = folder_minutes(d)
        rel = d.relative_to(top)
        if span is None:
            print(f"time: {rel}: no files")
            continue
        spans.append(span)
        print(f"time: {rel}: {(span[1] - span[0]) / 60:.1f} min")
    if spans:
        print(f"time: {top.name}: first run folder to last write {(max(s[1] for s in spans) - min(s[0] for s in spans)) / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
