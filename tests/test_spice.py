"""benches/spice.py's choice of a leaf's netlist outside sign-off: the drawn cells extracted, never a silent fall back
to their schematics."""
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spice  # noqa: E402


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """A tree of one drawn cell (dcell) and one schematic-only leaf (cp), with spice's paths pointed into it."""
    for d in ("analog", "layout", "build/extracted"):
        (tmp_path / d).mkdir(parents=True)
    (tmp_path / "analog" / "dcell.spice").write_text(".subckt dcell a\n.ends\n")
    (tmp_path / "analog" / "cp.spice").write_text(".subckt cp a\n.ends\n")
    (tmp_path / "layout" / "dcell.tcl").write_text("# script\n")
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    monkeypatch.setattr(spice, "EXTRACTED", tmp_path / "build" / "extracted")
    monkeypatch.delenv("SNOOZELOCK_SCHEMATIC", raising=False)
    return tmp_path


def test_drawn_cell_reads_its_extraction(tree):
    ext = tree / "build" / "extracted" / "dcell.spice"
    ext.write_text("* dcell, extracted\n")
    t = (tree / "analog" / "dcell.spice").stat().st_mtime
    os.utime(ext, (t + 10, t + 10))
    assert spice.leaf_file("dcell") == ext
    assert spice.leaf_file("cp") == tree / "analog" / "cp.spice"


def test_missing_extraction_is_an_error(tree):
    with pytest.raises(RuntimeError, match="make extracted"):
        spice.leaf_file("dcell")


def test_stale_extraction_is_an_error(tree):
    ext = tree / "build" / "extracted" / "dcell.spice"
    ext.write_text("* dcell, extracted\n")
    t = ext.stat().st_mtime
    os.utime(tree / "layout" / "dcell.tcl", (t + 10, t + 10))
    with pytest.raises(RuntimeError, match="older than"):
        spice.leaf_file("dcell")


def test_schematic_on_request(tree, monkeypatch):
    monkeypatch.setenv("SNOOZELOCK_SCHEMATIC", "1")
    assert spice.leaf_file("dcell") == tree / "analog" / "dcell.spice"


def test_crossing_names():
    """A crossing PROCESS_VDD_TEMP_PASSIVES gives its process, supply, temperature and passive corner; the
    specification's corners keep their own entries."""
    x = spice.corner_spec("ss_171_m40_high")
    assert (x["process"], x["vdd"], x["temp"], x["res"], x["rp"]) == ("ss", 1.71, -40, "high", "high")
    x = spice.corner_spec("tt_189_105_typical")
    assert (x["vdd"], x["temp"], x["res"], x["rp"], x["cp"]) == (1.89, 105, "typical", "nom", "nom")
    assert spice.corner_spec("ff") == spice.CORNERS["ff"]
    assert "res_high__cap_high.spice" in spice.header("ff_189_m40_high")           # passives against transistors


@pytest.mark.parametrize("bad", ["", "xx_171_m40_high", "ss_17_m40_high", "ss_171_-40_high", "ss_171_m40_nom",
                                 "nokit_171_m40_high", "ss_171_m40_high_", "SS_171_M40_HIGH"])
def test_garbled_crossing_names_are_refused(bad):
    with pytest.raises(ValueError):
        spice.corner_spec(bad)
