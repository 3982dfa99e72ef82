"""benches/ci_times.py: the minutes of each sign-off run folder, from its first write to its last."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ci_times  # noqa: E402


def make_run(folder, t0, t1, marker="command.log.cmd"):
    folder.mkdir(parents=True)
    a, b = folder / marker, folder / "command.log"
    a.write_text("x")
    b.write_text("y")
    os.utime(a, (t0, t0))
    os.utime(b, (t1, t1))


def test_minutes_of_each_run(tmp_path, capsys):
    make_run(tmp_path / "spec" / "loop" / "tt", 1000.0, 1000.0 + 12 * 60)
    make_run(tmp_path / "spec" / "outbuf" / "tt", 1000.0, 1000.0 + 90, marker="run.log.cmd")    # a deck bench
    (tmp_path / "spec" / "loop" / "tt" / "inner").mkdir()       # a bench's own folder is not a run of its own
    assert ci_times.main(["ci_times", str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "time: spec/loop/tt: 12.0 min" in out
    assert "time: spec/outbuf/tt: 1.5 min" in out
    assert not any("inner" in line for line in out)
    assert out[-1].endswith("12.0 min")


def test_no_runs_is_said(tmp_path, capsys):
    assert ci_times.main(["ci_times", str(tmp_path)]) == 1
    assert "no run folders" in capsys.readouterr().out
