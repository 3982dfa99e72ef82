"""The plots' readers on the invented run of tests/cases/datasheet_run (tests/cases/datasheet_make.py: known answers)
and on garbled or missing inputs: docs/plot_bands.py (ring bench logs and the model bench's calibration points),
docs/plot_lock.py with benches/run.py's trace writer and reader, model/plot_phase_noise.py. One test draws every
plot of the invented run and reads each PNG's Source text back (docs/datasheet.py's reader)."""
import json
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

import measure
import run as loop_bench

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "docs"))
sys.path.insert(0, str(ROOT / "model"))
import datasheet  # noqa: E402
import plot_bands  # noqa: E402
import plot_lock  # noqa: E402
import plot_phase_noise  # noqa: E402

MDLL = ROOT / "tests" / "cases" / "datasheet_run" / "mdll"


@pytest.fixture
def run(tmp_path):
    shutil.copytree(MDLL, tmp_path / "mdll")
    return tmp_path / "mdll"


# --- tuning curves ---------------------------------------------------------------------------------------------------

def test_bands_known_points():
    data = plot_bands.read_run(MDLL)
    pts, cal, chosen = data["ss"]
    assert pts[(2, 119)] == (300 + 120 + 119 + 10, pytest.approx(0.9 * 549), pytest.approx(1.1 * 549))
    assert sorted(cal) == [4, 5] and cal[5][48] == 300 + 300 + 48 + 10
    assert chosen == {6: (3, 20), 7: (4, 40), 8: (5, 60)}
    codes, f = plot_bands.curves(pts, cal)[4]
    assert codes == [8, 16, 48, 80, 112, 119]
    assert f == [300 + 240 + c + 10 for c in codes]
    assert plot_bands.curves(pts, cal)[0][0] == [8, 119]


def test_bands_missing_inputs(run):
    (run / "spec" / "model" / "ff" / "cal_points.json").unlink()
    with pytest.raises(ValueError, match="cal_points.json is missing"):
        plot_bands.read_run(run)
    (run / "spec" / "ring" / "tt" / "command.log").unlink()
    with pytest.raises(ValueError, match="tt/command.log is missing"):
        plot_bands.read_run(run)


def test_bands_garbled_log(run):
    log = run / "spec" / "ring" / "ss" / "command.log"
    log.write_text(log.read_text().replace("band 6 code 8: f at vmid", "band 6 code 8: f at mid"))
    with pytest.raises(ValueError, match=r"ss: .*\(6, 8\)"):
        plot_bands.read_run(run)


@pytest.mark.parametrize("edit, says", [
    (lambda d: d.update(codes=[16, 48, 80, 111]), "codes"),
    (lambda d: d["f_mhz"]["4"].pop(), "band 4"),
    (lambda d: d["f_mhz"].update({"5": [600, "x", 700, 800]}), "unreadable"),
    (lambda d: d["f_mhz"].update({"9": [1, 2, 3, 4]}), "band 9"),
    (lambda d: d["f_mhz"].update({"4": [600, -1, 700, 800]}), "band 4"),
    (lambda d: d["chosen"].pop("7"), "chosen"),
    (lambda d: d["chosen"].update({"8": [5, 130]}), "chosen"),
    (lambda d: d.pop("f_mhz"), "unreadable"),
    (lambda d: d.update(f_mhz={}), "no band"),
])
def test_bands_garbled_cal(edit, says):
    d = json.loads((MDLL / "spec" / "model" / "tt" / "cal_points.json").read_text())
    edit(d)
    with pytest.raises(ValueError, match=says):
        plot_bands.read_cal(json.dumps(d))
    with pytest.raises(ValueError, match="unreadable"):
        plot_bands.read_cal("{\"codes\": [16, 48")


# --- lock transient --------------------------------------------------------------------------------------------------

def test_trace_round_trip(tmp_path):
    trace = dict(tk=np.array([1e-8, 2e-8, 3e-8]), err=np.array([2e-10, 1e-10, 5e-11]),
                 vctrl_t=np.array([0.0, 1e-9]), vctrl_v=np.array([0.9, 0.91]), split_notes=["not written"])
    loop_bench.write_trace(trace, tmp_path / "t.json", "ff")
    corner, got = loop_bench.read_trace(tmp_path / "t.json")
    assert corner == "ff" and sorted(got) == sorted(loop_bench.TRACE_KEYS)
    for k in loop_bench.TRACE_KEYS:
        assert np.array_equal(got[k], trace[k])


def test_trace_known_answer():
    trace = plot_lock.trace_of(MDLL, "tt")
    assert len(trace["tk"]) == 40 and trace["err"][0] == pytest.approx(200e-12)
    assert trace["vctrl_v"][-1] == pytest.approx(0.9 + 0.1 * np.exp(-399 / 40))


@pytest.mark.parametrize("edit, says", [
    (lambda d: d.pop("err"), "not a lock trace"),
    (lambda d: d["err"].pop(), "unequal length"),
    (lambda d: d.update(tk=[], err=[]), "empty"),
    (lambda d: d["vctrl_t"].reverse(), "goes backwards"),
    (lambda d: d["err"].__setitem__(3, "nan"), "not finite"),
    (lambda d: d["vctrl_v"].__setitem__(3, "x"), "not a lock trace"),
])
def test_trace_garbled(run, edit, says):
    f = run / "spec" / "loop" / "tt" / loop_bench.TRACE_FILE
    d = json.loads(f.read_text())
    edit(d)
    f.write_text(json.dumps(d))
    with pytest.raises(measure.MeasureError, match=says):
        plot_lock.trace_of(run, "tt")


def test_trace_missing_or_of_another_corner(run):
    with pytest.raises(measure.MeasureError, match="is missing"):
        plot_lock.trace_of(run, "ss")
    shutil.copytree(run / "spec" / "loop" / "tt", run / "spec" / "loop" / "ss")
    with pytest.raises(measure.MeasureError, match="of corner tt, not ss"):
        plot_lock.trace_of(run, "ss")


# --- phase noise -----------------------------------------------------------------------------------------------------

def test_noise_known_answer():
    corner, fout, src = plot_phase_noise.read_noise((MDLL / "spec" / "model" / "tt" / "noise.json").read_text())
    assert corner == "tt" and fout == 8e8
    assert sorted(src) == sorted(plot_phase_noise.SOURCES)
    f, l = src["pump"]
    assert len(f) == 19 and f[0] == pytest.approx(1e4 * 10 ** 0.25)      # the empty first bin left out
    assert l[0] == -80.0 - 2 - 2


@pytest.mark.parametrize("edit", [
    lambda d: d["sources"].pop("chain"),
    lambda d: d["sources"]["ring"].update(l_dbc=[None] * 20),
    lambda d: d["sources"]["xo"]["l_dbc"].pop(),
    lambda d: d["sources"]["total"]["f_hz"].reverse(),
    lambda d: d.update(fout_hz=0),
    lambda d: d.pop("corner"),
])
def test_noise_garbled(edit):
    d = json.loads((MDLL / "spec" / "model" / "tt" / "noise.json").read_text())
    edit(d)
    with pytest.raises(ValueError, match="noise output"):
        plot_phase_noise.read_noise(json.dumps(d))


# --- the drawn plots name their run ----------------------------------------------------------------------------------

def test_plots_name_their_run(tmp_path):
    out = tmp_path / "bands.png"
    plot_bands.main([str(out), str(MDLL), "invented run, benches ring and model"])
    assert datasheet.png_source(out) == "invented run, benches ring and model"
    plot_lock.main([str(tmp_path / "lock.png"), str(MDLL), "tt", "invented run, bench loop"])
    assert datasheet.png_source(tmp_path / "lock.png") == "invented run, bench loop"
    plot_phase_noise.main(str(MDLL / "spec" / "model" / "tt" / "noise.json"), str(tmp_path / "pn.png"), "inv run")
    assert datasheet.png_source(tmp_path / "pn.png") == "inv run"


def test_plots_refuse_missing_input(tmp_path):
    with pytest.raises(SystemExit, match="plot_bands"):
        plot_bands.main([str(tmp_path / "b.png"), str(tmp_path), "x"])
    with pytest.raises(SystemExit, match="plot_lock"):
        plot_lock.main([str(tmp_path / "l.png"), str(tmp_path), "tt", "x"])
    with pytest.raises(SystemExit, match="plot_phase_noise"):
        plot_phase_noise.main(str(tmp_path / "none.json"), str(tmp_path / "p.png"), "x")
    assert not list(tmp_path.glob("*.png"))


def test_cal_points_writer(tmp_path):
    """benches/model_bench.py's calibration points, as docs/plot_bands.py reads them (Hz written as MHz)."""
    import model_bench
    f = tmp_path / "cal.json"
    model_bench.write_cal_points(f, "ss", {5: [5.5e8, 6e8, 6.5e8, 7e8], 4: [4.5e8, 5e8, 5.5e8, 6e8]},
                                 {6: (np.int64(4), 100), 7: (5, 30), 8: (5, 110)})
    cal, chosen = plot_bands.read_cal(f.read_text())
    assert cal == {4: {16: 450.0, 48: 500.0, 80: 550.0, 112: 600.0}, 5: {16: 550.0, 48: 600.0, 80: 650.0, 112: 700.0}}
    assert chosen == {6: (4, 100), 7: (5, 30), 8: (5, 110)}


def test_trace_of_an_analysed_run(tmp_path):
    """The trace that benches/run.py's analysis returns (a synthetic run of known answer, tests/cases/loop_good.edges)
    written and read back as the loop bench writes it into its run folder, then drawn."""
    import make_cases as mc
    from conftest import load_edges
    figs, fails, trace = loop_bench.analyse_edges(load_edges("loop_good.edges"), mc.LOOP_T_EDGE1, n=mc.N,
                                                  step_at=mc.LOOP_STEP_AT, icp_a=(mc.LOOP_ICP, mc.LOOP_ICP), vdd=1.8)
    assert not fails
    folder = tmp_path / "mdll" / "spec" / "loop" / "tt"
    folder.mkdir(parents=True)
    loop_bench.write_trace(trace, folder / loop_bench.TRACE_FILE, "tt")
    got = plot_lock.trace_of(tmp_path / "mdll", "tt")
    for k in loop_bench.TRACE_KEYS:
        assert np.allclose(got[k], trace[k], rtol=0, atol=0)
    plot_lock.main([str(tmp_path / "lock.png"), str(tmp_path / "mdll"), "tt", "synthetic run"])
    assert datasheet.png_source(tmp_path / "lock.png") == "synthetic run"
