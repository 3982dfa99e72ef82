"""The PFD bench's analysis (benches/pfd_bench.py) on synthetic figures, without ngspice: a passing run, a missing
figure, a failed measure, a wrong or undecided pd_wide, a flop not at its reset state, a failed ngspice log.

The bench itself (benches/pfd_overlap.sp at tt, ss and ff) is `make pfd`, not a pytest case: the three corners
together took 30.5 minutes (design run build/run/sP/final, machine at load 6 to 8; each deck holds about 3.4 GB), too
long for CI's pytest stage. Its results are recorded in docs/failures.md and the review table.
"""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import pfd_bench  # noqa: E402
import spice  # noqa: E402

VDD = 1.8


def good_figs():
    """Figures of a passing run (values of the shape the deck prints)."""
    f = {k: 0.3 for k in pfd_bench.PATH + pfd_bench.OTHER}
    for e in pfd_bench.ERRORS:
        for s in (1, -1):
            f[f"pd_wide_{pfd_bench.name(s * e)}"] = VDD if e > 60 else 0.0
    for k in pfd_bench.OP_STATE + pfd_bench.OP_QUIET:
        f[k] = 0.0
    return f


def test_parse_passing_run():
    lines, fails = pfd_bench.analyse(good_figs(), VDD)
    assert fails == []
    assert "wide_p100 = 1" in lines and "wide_m30 = 0" in lines
    assert "thr_pos_lo_ps = 30" in lines and "thr_neg_hi_ps = 100" in lines


@pytest.mark.parametrize("key", ["pd_wide_m100", "t_ov_ns", "corr_p20_ps", "idd_stby_na", "op_pd_wide"])
def test_missing_figure_fails(key):
    f = good_figs()
    del f[key]
    _, fails = pfd_bench.analyse(f, VDD)
    assert any(key in x for x in fails)


def test_failed_measure_fails():
    """A measure that ngspice could not make (nan) is a failure, never a value."""
    f = good_figs()
    f["pd_wide_p30"] = float("nan")
    _, fails = pfd_bench.analyse(f, VDD)
    assert any("pd_wide_p30" in x for x in fails)


@pytest.mark.parametrize("key,val", [("pd_wide_m100", 0.0), ("pd_wide_p30", VDD), ("pd_wide_p100", 0.9)])
def test_wrong_or_undecided_pd_wide_fails(key, val):
    f = good_figs()
    f[key] = val
    _, fails = pfd_bench.analyse(f, VDD)
    assert fails


def test_flop_not_reset_at_op_fails():
    f = good_figs()
    f["op_pd_wide"] = VDD
    _, fails = pfd_bench.analyse(f, VDD)
    assert any("op_pd_wide" in x for x in fails)


def test_run_reads_ngspice_log(tmp_path, monkeypatch):
    """spice.run on a synthetic ngspice log: a failed measure raises, and the driver prints FAIL and exits 1."""
    log_ok = "t_ov_ns             =  3.100000e-01\npd_wide_p100        =  1.800000e+00\n"
    log_bad = log_ok + "Error: measure  pd_wide_m100  failed!\n"

    def fake_run(args, cwd, stdout, stderr, env):
        stdout.write(fake_run.text)
        return subprocess.CompletedProcess(args, 0)

    monkeypatch.setattr(spice.subprocess, "run", fake_run)
    monkeypatch.setattr(pfd_bench, "deck", lambda corner: "* synthetic\n.end\n")
    fake_run.text = log_ok
    assert spice.run("* x\n.end\n", tmp_path / "a")["pd_wide_p100"] == 1.8
    assert pfd_bench.main(["--corner", "tt", "--dir", str(tmp_path / "b")]) == 1     # figures missing
    fake_run.text = log_bad
    with pytest.raises(spice.SimError):
        spice.run("* x\n.end\n", tmp_path / "c")
    assert pfd_bench.main(["--corner", "tt", "--dir", str(tmp_path / "d")]) == 1
