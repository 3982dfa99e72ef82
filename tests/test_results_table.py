"""docs/results_table.py: the README's table of results from a sign-off run's tables, on the invented run of
tests/cases/datasheet_run (tests/cases/datasheet_make.py: known answers), each configuration with the corners of its
own TOML (tt, ss, ff for mdll and ringcells; the six crossings for crossings, in a table of their own), and the
inputs it must refuse: a missing configuration or table, a corner that the TOML does not name, a corner of the TOML
with no figure, garbled corners in a TOML."""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "docs"))
import results_table  # noqa: E402

RUN = ROOT / "tests" / "cases" / "datasheet_run"
CROSSINGS = ["ss_171_m40_high", "tt_171_m40_typical", "ff_189_m40_high", "ff_171_105_low", "ff_189_m40_low",
             "ss_171_105_low"]
FOLDERS = [RUN / "mdll", RUN / "ringcells", RUN / "crossings"]


def cells(line):
    return [c.strip() for c in line.strip().strip("|").split(" | ")]


def test_known_table(capsys):
    assert results_table.main(["results_table.py", "CI of test"] + [str(f) for f in FOLDERS]) == 0
    out = capsys.readouterr().out.splitlines()
    # one table for mdll and ringcells (tt, ss, ff), a blank line, a second for the crossings
    assert out[0] == "| Row | Limit | tt | ss | ff | Status | Run |"
    assert out[1] == "|---|---|---|---|---|---|---|"
    blank = out.index("")
    assert out.count("") == 1
    assert out[blank + 1] == "| Row | Limit | " + " | ".join(CROSSINGS) + " | Status | Run |"
    assert out[blank + 2] == "|---|---|" + "---|" * 6 + "---|---|"
    mdll = [l for l in out[:blank] if l.endswith("mdll (schematic) |") or l.endswith("mdll (configured) |")]
    ring = [l for l in out[:blank] if "ringcells (layout)" in l]
    assert len(mdll) + len(ring) == blank - 2 and len(ring) == 2
    assert cells(mdll[0]) == ["lowest usable frequency: band 0, code 8, control at mid-supply (range_low)",
                              "at most 600 MHz", "0.5", "1.5", "2.5", "met on the schematic",
                              "CI of test, mdll (schematic)"]
    assert cells(ring[1])[2:5] == ["10.5", "11.5", "12.5"]
    dm = next(cells(l) for l in mdll if "(duty_mismatch)" in l)
    assert dm[2:5] == ["48 to 52 (3 samples)", "-", "-"]
    cross = out[blank + 3:]
    assert len(cross) == 3
    assert cells(cross[0]) == ["lowest usable frequency at the crossing: band 0, code 8, control at mid-supply "
                               "(range_low)", "at most 600 MHz", "0.5", "1.5", "2.5", "3.5", "4.5", "5.5",
                               "met on the schematic", "CI of test, crossings (schematic)"]
    assert cells(cross[2])[2:8] == ["20.5", "21.5", "22.5", "23.5", "24.5", "25.5"]


def test_crossings_first_then_locked(capsys):
    """A new table starts wherever the corners change, in the folders' order."""
    assert results_table.main(["results_table.py", "x", str(RUN / "crossings"), str(RUN / "mdll"),
                               str(RUN / "ringcells")]) == 0
    out = capsys.readouterr().out.splitlines()
    heads = [l for l in out if l.startswith("| Row |")]
    assert heads == ["| Row | Limit | " + " | ".join(CROSSINGS) + " | Status | Run |",
                     "| Row | Limit | tt | ss | ff | Status | Run |"]


def test_corners_of_the_configurations():
    assert [c["name"] for c in results_table.corners_of("signoff/mdll.toml")] == ["tt", "ss", "ff"]
    assert [c["name"] for c in results_table.corners_of("signoff/ringcells.toml")] == ["tt", "ss", "ff"]
    cs = results_table.corners_of("signoff/crossings.toml")
    assert [c["name"] for c in cs] == CROSSINGS
    assert cs[0] == dict(name="ss_171_m40_high", process="ss", vdd=1.71, temp=-40.0, res="high", cap="high")


def test_corner_of_a_place():
    assert results_table.corner_of("ss") == "ss"
    assert results_table.corner_of("tt/3") == "tt"
    assert results_table.corner_of("ff_171_105_low vdd=1.7") == "ff_171_105_low"
    vals = {"ff": 1.0, "ff_171_105_low": 2.0, "ff/1": 3.0}
    assert results_table.cell(vals, "ff") == "1 to 3 (2 samples)"      # a crossing's name is not the corner ff
    assert results_table.cell(vals, "ff_171_105_low") == "2"
    assert results_table.cell(vals, "ss") == "-"


def toml(root, name, text):
    (root / "signoff").mkdir(exist_ok=True)
    (root / "signoff" / name).write_text(text)
    return f"signoff/{name}"


CORNER = '[[corner]]\nname = "{n}"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'


def test_corners_included_first_in_order(tmp_path):
    toml(tmp_path, "a.limits.toml", CORNER.format(n="one") + CORNER.format(n="two"))
    toml(tmp_path, "b.toml", CORNER.format(n="own"))
    cfg = toml(tmp_path, "c.toml", 'include = ["signoff/a.limits.toml", "signoff/b.toml"]\n' + CORNER.format(n="last"))
    assert [c["name"] for c in results_table.corners_of(cfg, tmp_path)] == ["one", "two", "own", "last"]


def test_garbled_corners(tmp_path):
    cases = [("none.toml", 'kind = "models"\n', "names no \\[\\[corner\\]\\]"),
             ("dup.toml", CORNER.format(n="tt") + CORNER.format(n="tt"), "names corner tt more than once"),
             ("novdd.toml", '[[corner]]\nname = "x"\nprocess = "tt"\ntemp = 27\n', "without its name, process, vdd"),
             ("badvdd.toml", CORNER.format(n="x").replace("1.8", '"high"'), "without its name, process, vdd"),
             ("broken.toml", "[[corner]\nname = 1\n", "unreadable TOML"),
             ("inc.toml", 'include = "signoff/gone.toml"\n' + CORNER.format(n="x"), "gone.toml is missing"),
             ("self.toml", 'include = "signoff/self.toml"\n', "includes itself")]
    for name, text, says in cases:
        cfg = toml(tmp_path, name, text)
        with pytest.raises(SystemExit, match=says):
            results_table.corners_of(cfg, tmp_path)


@pytest.fixture
def run(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    return tmp_path / "run"


def refused(folders, capsys, says):
    assert results_table.main(["results_table.py", "x"] + [str(f) for f in folders]) == 1
    cap = capsys.readouterr()
    assert cap.out == ""                                  # nothing printed: no partial table
    assert says in cap.err


def test_folder_of_no_configuration(run, capsys):
    shutil.copytree(run / "crossings", run / "nosuch")
    refused([run / "mdll", run / "nosuch"], capsys, "signoff/nosuch.toml is missing")


def test_missing_tables(run, capsys):
    (run / "crossings" / "spec" / "values.csv").unlink()
    refused([run / "mdll", run / "crossings"], capsys, "crossings/spec/values.csv is missing")
    shutil.rmtree(run / "ringcells")
    refused([run / "ringcells"], capsys, "ringcells/spec/table.md is missing")


def test_crossing_without_its_column(run, capsys):
    v = run / "crossings" / "spec" / "values.csv"
    v.write_text("".join(l for l in v.read_text().splitlines(True) if ",ss_171_m40_high," not in l))
    refused([run / "crossings"], capsys, "no figure at ss_171_m40_high, a corner of its configuration")


def test_unknown_corner(run, capsys):
    v = run / "crossings" / "spec" / "values.csv"
    v.write_text(v.read_text().replace("band_overlap,ff_189_m40_high,", "band_overlap,ff_189_m40_typical,"))
    refused([run / "crossings"], capsys, "has figures at ff_189_m40_typical, not a corner of its configuration")


def test_tables_disagree(run, capsys):
    t = run / "crossings" / "spec" / "table.md"
    t.write_text("\n".join(l for l in t.read_text().splitlines() if "(range_high)" not in l
                           and not l.startswith("| highest usable")) + "\n")
    refused([run / "crossings"], capsys, "do not agree (2 of 3 rows matched)")
