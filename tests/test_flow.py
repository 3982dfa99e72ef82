"""The flow bench's report parser (flow/run.py) on known reports (tests/cases/flow, written by the project in the
stock flow's formats): the known figures; a violated path; each garbled, cut or missing report or section fails.
No flow is run here (make flow runs it, about 5 minutes)."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
_spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
fr = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(fr)


def work_tree(tmp_path, drop=(), edit=None):
    """A WORK_HOME as the flow leaves it, with the known reports; drop names files left out, edit maps a file's
    name to a function of its text."""
    d = fr.design_dirs(tmp_path)
    place = {"5_2_route.log": d["logs"], "5_route_drc.rpt": d["reports"], "6_corners.rpt": d["reports"],
             "6_finish.rpt": d["reports"]}
    for name, folder in place.items():
        folder.mkdir(parents=True, exist_ok=True)
        if name in drop:
            continue
        text = (CASES / name).read_text()
        if edit and name in edit:
            text = edit[name](text)
        (folder / name).write_text(text)
    return tmp_path


def corners_text():
    return (CASES / "6_corners.rpt").read_text()


def test_known_figures(tmp_path):
    f = fr.figures(work_tree(tmp_path))
    assert f["drc_violations"] == 3
    assert f["setup_slack_ns"] == pytest.approx(0.2421)
    assert f["hold_slack_ns"] == pytest.approx(0.0928)
    assert f["per_corner"][("slow", "setup")] == pytest.approx(0.2421)
    assert f["per_corner"][("fast", "setup")] == pytest.approx(2.02)
    assert f["per_corner"][("slow", "hold")] == pytest.approx(0.282)
    assert f["per_corner"][("fast", "hold")] == pytest.approx(0.0928)


def test_clean_route_reads_zero(tmp_path):
    edit = {"5_2_route.log": lambda t: t.replace("= 3.", "= 0."), "5_route_drc.rpt": lambda t: ""}
    assert fr.figures(work_tree(tmp_path, edit=edit))["drc_violations"] == 0


def test_drc_is_the_larger_of_log_and_report(tmp_path):
    edit = {"5_2_route.log": lambda t: t.replace("= 3.", "= 5.")}
    assert fr.figures(work_tree(tmp_path, edit=edit))["drc_violations"] == 5


def test_violated_hold_is_the_figure(tmp_path):
    text = corners_text().replace("       0.0928   slack (MET)", "      -0.0310   slack (VIOLATED)")
    assert "-0.0310" in text
    assert fr.corner_slacks(text)[("fast", "hold")] == pytest.approx(-0.031)


def test_slack_sign_must_match_its_word():
    text = corners_text().replace("       0.0928   slack (MET)", "       0.0928   slack (VIOLATED)")
    with pytest.raises(fr.FlowError, match="marked"):
        fr.corner_slacks(text)


@pytest.mark.parametrize("name", ["5_2_route.log", "5_route_drc.rpt", "6_corners.rpt", "6_finish.rpt"])
def test_missing_report_fails(tmp_path, name):
    with pytest.raises(fr.FlowError, match="missing"):
        fr.figures(work_tree(tmp_path, drop=(name,)))


@pytest.mark.parametrize("section", ["slow setup", "slow hold", "fast setup", "fast hold"])
def test_missing_section_fails(section):
    text = corners_text()
    head = f"== corner {section}\n"
    start = text.index(head)
    nxt = text.find("\n== ", start + len(head))
    cut = text[:start] + text[nxt + 1:]
    with pytest.raises(fr.FlowError, match="no section"):
        fr.corner_slacks(cut)


def test_cut_corners_report_fails():
    text = corners_text()
    with pytest.raises(fr.FlowError, match="end marker"):
        fr.corner_slacks(text[: len(text) // 2])


def test_path_without_slack_fails():
    text = corners_text().replace("       2.0200   slack (MET)\n", "")
    with pytest.raises(fr.FlowError, match="slack lines"):
        fr.corner_slacks(text)


def test_garbled_slack_line_fails():
    text = corners_text().replace("       0.2421   slack (MET)", "       0.24x1   slack (MET)")
    with pytest.raises(fr.FlowError, match="unparsed slack"):
        fr.corner_slacks(text)


def test_section_without_paths_fails():
    text = corners_text()
    start = text.index("== corner slow hold\n") + len("== corner slow hold\n")
    end = text.index("== corner fast setup\n")
    with pytest.raises(fr.FlowError, match="no path"):
        fr.corner_slacks(text[:start] + "No paths found.\n" + text[end:])


def test_path_of_the_other_corner_fails():
    text = corners_text().replace("Path Type: min\nCorner: slow", "Path Type: min\nCorner: fast")
    with pytest.raises(fr.FlowError, match="another corner"):
        fr.corner_slacks(text)


def test_setup_path_in_a_hold_section_fails():
    text = corners_text().replace("Path Type: min\nCorner: slow", "Path Type: max\nCorner: slow")
    with pytest.raises(fr.FlowError, match="not min"):
        fr.corner_slacks(text)


def test_unknown_marker_fails():
    text = corners_text().replace("== corner fast hold", "== corner fast removal")
    with pytest.raises(fr.FlowError, match="unparsed marker"):
        fr.corner_slacks(text)


def test_final_report_must_agree(tmp_path):
    edit = {"6_finish.rpt": lambda t: t.replace("worst slack max 0.24", "worst slack max -0.50")}
    with pytest.raises(fr.FlowError, match="not the final report"):
        fr.figures(work_tree(tmp_path, edit=edit))


def test_final_report_without_its_section_fails():
    text = (CASES / "6_finish.rpt").read_text().replace("finish report_worst_slack", "finish report_something")
    with pytest.raises(fr.FlowError, match="no report_worst_slack"):
        fr.finish_setup_slack(text)


def test_route_log_without_count_fails():
    with pytest.raises(fr.FlowError, match="DRT-0199"):
        fr.drc_log_count("[INFO DRT-0198] Complete detail routing.\n")


def test_garbled_drc_report_fails():
    text = (CASES / "5_route_drc.rpt").read_text().replace("violation type: Short", "violaton tpye Short", 1)
    with pytest.raises(fr.FlowError, match="unparsed line"):
        fr.drc_report_count(text)


def test_main_parse_prints_figures(tmp_path, capsys, monkeypatch):
    work = work_tree(tmp_path)
    monkeypatch.setattr("sys.argv", ["run.py", "--parse", str(work)])
    assert fr.main() == 0
    out = capsys.readouterr().out.splitlines()
    assert "drc_violations = 3" in out
    assert "setup_slack_ns = 0.2421" in out
    assert "hold_slack_ns = 0.0928" in out


def test_main_parse_fails_with_fail_line(tmp_path, capsys, monkeypatch):
    work = work_tree(tmp_path, drop=("6_corners.rpt",))
    monkeypatch.setattr("sys.argv", ["run.py", "--parse", str(work)])
    assert fr.main() == 1
    out = capsys.readouterr().out
    assert out.startswith("FAIL: missing") and " = " not in out
