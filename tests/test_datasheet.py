"""docs/datasheet.py: the datasheet's generated section from a sign-off run's folders, on the invented run of
tests/cases/datasheet_run (tests/cases/datasheet_make.py: known answers), and the inputs it must refuse (a missing
report.json, table or log, a garbled line, a row with no line, a plot with no run named, missing markers)."""
import shutil
import struct
import sys
import zlib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "docs"))
import datasheet  # noqa: E402

RUN = ROOT / "tests" / "cases" / "datasheet_run"


def png(path, source=None):
    """A 1 x 1 PNG, with a Source text when given."""
    def chunk(kind, body):
        return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body) & 0xffffffff)
    data = b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0))
    if source is not None:
        data += chunk(b"tEXt", b"Source\0" + source.encode())
    data += chunk(b"IDAT", zlib.compress(b"\0\0")) + chunk(b"IEND", b"")
    Path(path).write_bytes(data)


@pytest.fixture
def site(tmp_path):
    """A copy of the invented run, and a datasheet with its markers and the plots beside it."""
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    docs = tmp_path / "docs"
    (docs / "plots").mkdir(parents=True)
    for p, _ in datasheet.PLOTS:
        png(docs / p, f"the run of {Path(p).stem}")
    sheet = docs / "datasheet.md"
    sheet.write_text(f"# head\n\n{datasheet.BEGIN}\nOLD-BODY\n{datasheet.END}\n\ntail\n")
    return run, sheet


def generate(run, sheet):
    return datasheet.main(["datasheet.py", "CI of test", str(run), str(sheet)])


def line_of(text, row, config="mdll"):
    """The cells of row's line in config's table (the Run column ends with the configuration's name)."""
    hits = [l for l in text.splitlines() if f"({row}; " in l and l.endswith(f", {config} |")]
    assert len(hits) == 1, (row, config)
    return [c.strip() for c in hits[0].strip().strip("|").split(" | ")]


CROSSINGS = ["ss_171_m40_high", "tt_171_m40_typical", "ff_189_m40_high", "ff_171_105_low", "ff_189_m40_low",
             "ss_171_105_low"]


def test_known_lines(site):
    run, sheet = site
    assert generate(run, sheet) == 0
    text = sheet.read_text()
    assert text.startswith("# head\n\n" + datasheet.BEGIN + "\n") and text.endswith(datasheet.END + "\n\ntail\n")
    assert "OLD-BODY" not in text
    assert [Path(c).stem for c in datasheet.configs()] == ["mdll", "ringcells", "crossings"]
    for config in datasheet.configs():                  # every row of the specification has its line
        for name, *_ in datasheet.spec_rows(config):
            line_of(text, name, Path(config).stem)
    # each configuration's table has a column a corner of its own TOML, in its order
    assert text.count("| Row | Limit | tt | ss | ff | From | Status | Run |") == 2
    assert "| Row | Limit | " + " | ".join(CROSSINGS) + " | From | Status | Run |" in text
    assert "|---|---|" + "---|" * 6 + "---|---|---|\n" in text
    # row k of the configuration reads 10 k + j + 0.5 at corner j; range_low is row 0, static_phase_error row 10
    assert line_of(text, "range_low")[1:5] == ["at most 600 MHz", "0.5", "1.5", "2.5"]
    spe = line_of(text, "static_phase_error")
    assert spe[2:5] == ["100.5", "101.5", "102.5"]
    assert spe[5] == datasheet.CORE and spe[7] == "CI of test, mdll"
    assert line_of(text, "standby")[2:5] == ["60.5", "-", "-"]
    assert line_of(text, "duty_mismatch")[2] == "48 to 52 (3 samples)"
    jit = line_of(text, "jitter")
    assert jit[5].endswith("(estimate)") and jit[5].startswith("model")
    assert line_of(text, "mux_skew", "ringcells")[5].startswith("extracted layout: injmux")
    assert line_of(text, "stage_delay", "ringcells")[7] == "CI of test, ringcells"
    assert "sign-off's verdict in that run: SIGNOFF OPEN; its checks: lock pass, spec open, faults pass." in text
    assert "sign-off's verdict in that run: SIGNOFF OPEN; its checks: drc pass, lvs pass, spec pass." in text
    # the preset error and the per-N lines, from the model bench's logs
    assert "190.5 / 191.5 / 192.5 % at tt / ss / ff, limit 2 %" in text
    assert "tt -0.1 / +0 / +0.1; ss -0.09 / +0.01 / +0.11; ff -0.08 / +0.02 / +0.12 %" in text
    assert "tt 3 / 3.5 / 4; ss 4 / 4.5 / 5; ff 5 / 5.5 / 6 MHz at N = 6 / 7 / 8" in text
    assert "docs/plots/lock_tt.png; run: the run of lock_tt." in text


def test_crossings_table(site):
    """The crossings' table: row k at crossing j reads 10 k + j + 0.5, j in crossings.toml's order; its sentence
    gives each crossing's process, supply, temperature and passives from the TOML; the locked corners' sentence
    stays as it was."""
    run, sheet = site
    assert generate(run, sheet) == 0
    text = sheet.read_text()
    low = line_of(text, "range_low", "crossings")
    assert low[0] == "lowest usable frequency at the crossing: band 0, code 8, control at mid-supply (range_low; " \
                     "ring.fmin_mhz)"
    assert low[1:8] == ["at most 600 MHz", "0.5", "1.5", "2.5", "3.5", "4.5", "5.5"]
    assert low[8:] == [datasheet.CORE, "met on the schematic", "CI of test, crossings"]
    assert line_of(text, "range_high", "crossings")[2:8] == ["10.5", "11.5", "12.5", "13.5", "14.5", "15.5"]
    assert line_of(text, "band_overlap", "crossings")[2:8] == ["20.5", "21.5", "22.5", "23.5", "24.5", "25.5"]
    assert line_of(text, "range_low", "mdll")[1:5] == ["at most 600 MHz", "0.5", "1.5", "2.5"]
    assert ("**crossings** (signoff/crossings.toml): sign-off's verdict in that run: SIGNOFF OPEN; its checks: logic "
            "n/a, lock pass, spec open. Its corners, from signoff/crossings.toml (process, supply, temperature, "
            "passives): ss_171_m40_high: ss, 1.71 V, -40 C, high passives; tt_171_m40_typical: tt, 1.71 V, -40 C, "
            "typical passives; ff_189_m40_high: ff, 1.89 V, -40 C, high passives; ff_171_105_low: ff, 1.71 V, 105 C, "
            "low passives; ff_189_m40_low: ff, 1.89 V, -40 C, low passives; ss_171_105_low: ss, 1.71 V, 105 C, low "
            "passives.\n") in text
    assert "Corners: tt 1.8 V 27 C, ss 1.71 V 105 C, ff 1.89 V -40 C (" in text
    assert text.count("Its corners, from") == 1          # the locked corners have no sentence of their own


def test_corners_from_the_toml():
    """The corners as the TOMLs give them (the included limits file's for mdll and ringcells), in order."""
    assert datasheet.corners("signoff/mdll.toml") == datasheet.LOCKED
    assert datasheet.corners("signoff/ringcells.toml") == datasheet.LOCKED
    cs = datasheet.corners("signoff/crossings.toml")
    assert [c["name"] for c in cs] == CROSSINGS
    assert cs[1] == dict(name="tt_171_m40_typical", process="tt", vdd=1.71, temp=-40.0, res=None, cap=None)
    assert cs[3] == dict(name="ff_171_105_low", process="ff", vdd=1.71, temp=105.0, res="low", cap="low")
    for c in cs:                                        # the names say PROCESS_VDD_TEMP_PASSIVES
        p, v, t, pas = c["name"].split("_")
        assert (p, v, t.replace("m", "-"), pas) == (c["process"], f"{round(c['vdd'] * 100)}", f"{c['temp']:g}",
                                                     c["res"] or "typical")


def test_garbled_corners_refused(site, capsys, monkeypatch, tmp_path):
    """A configuration whose TOML names no corner, or one corner twice, or includes a missing file: refused plainly."""
    run, sheet = site
    root = tmp_path / "root"
    (root / "signoff").mkdir(parents=True)
    monkeypatch.setattr(datasheet, "ROOT", root)
    monkeypatch.setattr(datasheet, "configs", lambda: ["signoff/crossings.toml"])
    cfg = root / "signoff" / "crossings.toml"
    base = (ROOT / "signoff" / "crossings.toml").read_text()
    cfg.write_text(base.replace("[[corner]]", "[[nocorner]]"))
    expect_refusal(run, sheet, capsys, "signoff/crossings.toml names no [[corner]]")
    cfg.write_text(base.replace('name = "ff_189_m40_low"', 'name = "ff_189_m40_high"'))
    expect_refusal(run, sheet, capsys, "names corner ff_189_m40_high more than once")
    cfg.write_text('include = "signoff/gone.limits.toml"\n' + base)
    expect_refusal(run, sheet, capsys, "gone.limits.toml is missing")


def test_corner_sentence_passives():
    cs = [dict(name="a", process="sf", vdd=1.8, temp=27.0, res="high", cap=None),
          dict(name="b", process="fs", vdd=1.62, temp=125.0, res="low", cap="high")]
    assert datasheet.corner_sentence("signoff/x.toml", cs) == (
        "Its corners, from signoff/x.toml (process, supply, temperature, passives): a: sf, 1.8 V, 27 C, resistors "
        "high, capacitors typical; b: fs, 1.62 V, 125 C, resistors low, capacitors high.")


def test_every_row_has_a_source():
    for config in datasheet.configs():
        for name, *_ in datasheet.spec_rows(config):
            assert name in datasheet.SOURCE, name


def expect_refusal(run, sheet, capsys, says):
    before = sheet.read_text()
    assert generate(run, sheet) == 1
    assert says in capsys.readouterr().err
    assert sheet.read_text() == before


def test_missing_report(site, capsys):
    run, sheet = site
    (run / "ringcells" / "report.json").unlink()
    expect_refusal(run, sheet, capsys, "report.json is missing")


def test_garbled_report(site, capsys):
    run, sheet = site
    (run / "mdll" / "report.json").write_text('{"name": "mdll", "verd')
    expect_refusal(run, sheet, capsys, "unreadable")


def test_report_without_checks(site, capsys):
    run, sheet = site
    (run / "mdll" / "report.json").write_text('{"name": "mdll", "verdict": "OPEN"}')
    expect_refusal(run, sheet, capsys, "unreadable (KeyError")


def test_report_of_another_configuration(site, capsys):
    run, sheet = site
    shutil.copy(run / "ringcells" / "report.json", run / "mdll" / "report.json")
    expect_refusal(run, sheet, capsys, "not of mdll")


def test_missing_folder(site, capsys):
    run, sheet = site
    shutil.rmtree(run / "ringcells")
    expect_refusal(run, sheet, capsys, "no run of signoff/ringcells.toml")


def test_missing_table(site, capsys):
    run, sheet = site
    (run / "mdll" / "spec" / "values.csv").unlink()
    expect_refusal(run, sheet, capsys, "values.csv is missing")


def test_garbled_table_line(site, capsys):
    run, sheet = site
    t = run / "mdll" / "spec" / "table.md"
    t.write_text(t.read_text().replace(" | at most 25 | ", " at most 25 | ", 1))
    expect_refusal(run, sheet, capsys, "unparsed line")


def test_row_without_line(site, capsys):
    run, sheet = site
    t = run / "mdll" / "spec" / "table.md"
    lines = [l for l in t.read_text().splitlines() if not l.startswith("| reference spur at 800 MHz |")]
    t.write_text("\n".join(lines) + "\n")
    v = run / "mdll" / "spec" / "values.csv"
    v.write_text("".join(l for l in v.read_text().splitlines(True) if not l.startswith("ref_spur,")))
    expect_refusal(run, sheet, capsys, "row ref_spur")


def test_figures_under_another_row(site, capsys):
    run, sheet = site
    v = run / "ringcells" / "spec" / "values.csv"
    v.write_text(v.read_text().replace("mux_skew,", "X,").replace("stage_delay,", "mux_skew,").replace("X,",
                                                                                                    "stage_delay,"))
    expect_refusal(run, sheet, capsys, "the line of row mux_skew carries row stage_delay's figures")


def test_crossings_missing_folder_or_table(site, capsys):
    run, sheet = site
    (run / "crossings" / "spec" / "table.md").unlink()
    expect_refusal(run, sheet, capsys, "crossings/spec/table.md is missing")
    shutil.rmtree(run / "crossings")
    expect_refusal(run, sheet, capsys, "no run of signoff/crossings.toml")


def test_crossings_table_missing_a_crossing(site, capsys):
    """A run whose table has no figure at one crossing of the TOML (its column missing) is refused."""
    run, sheet = site
    v = run / "crossings" / "spec" / "values.csv"
    v.write_text("".join(l for l in v.read_text().splitlines(True) if ",ff_171_105_low," not in l))
    expect_refusal(run, sheet, capsys, "no figure at ff_171_105_low, a corner of its configuration")


@pytest.mark.parametrize("config, old, new, says", [
    # a figure at a corner that crossings.toml does not name (here the locked tt)
    ("crossings", "range_high,tt_171_m40_typical,", "range_high,tt,", "has figures at tt, not a corner of its configuration"),
    # the other way round: a crossing's figure in the loop's run, whose corners are tt, ss and ff
    ("mdll", "range_low,ss,", "range_low,ss_171_m40_high,", "has figures at ss_171_m40_high, not a corner"),
    # a garbled number
    ("crossings", "range_low,ff_189_m40_low,4.5,", "range_low,ff_189_m40_low,4.5.1,", "unparsed record"),
])
def test_values_record_refused(site, capsys, config, old, new, says):
    """A run's values.csv with a figure at a corner its configuration does not name, or a garbled one, is refused."""
    run, sheet = site
    v = run / config / "spec" / "values.csv"
    assert old in v.read_text()
    v.write_text(v.read_text().replace(old, new))
    expect_refusal(run, sheet, capsys, says)


def test_crossings_rows_in_another_order(site, capsys):
    run, sheet = site
    t = run / "crossings" / "spec" / "table.md"
    lines = t.read_text().splitlines()
    lines[-1], lines[-2] = lines[-2], lines[-1]
    t.write_text("\n".join(lines) + "\n")
    expect_refusal(run, sheet, capsys, "carries row")


def test_model_log_missing_or_garbled(site, capsys):
    run, sheet = site
    log = run / "mdll" / "spec" / "model" / "ss" / "command.log"
    log.write_text(log.read_text().replace("bw7_mhz = 4.5", "bw7_mhz = 4.5.1"))
    expect_refusal(run, sheet, capsys, "unparsed figure line")
    log.write_text("\n".join(l for l in log.read_text().splitlines() if not l.startswith("bw7_mhz")) + "\n")
    expect_refusal(run, sheet, capsys, "bw7_mhz not printed")
    log.unlink()
    expect_refusal(run, sheet, capsys, "command.log is missing")


def test_plot_without_run(site, capsys):
    run, sheet = site
    png(sheet.parent / "plots" / "ring_bands.png")
    expect_refusal(run, sheet, capsys, "no Source text")
    (sheet.parent / "plots" / "lock_tt.png").write_bytes(b"\x89PNG\r\n\x1a\n garbled")
    png(sheet.parent / "plots" / "ring_bands.png", "a run")
    expect_refusal(run, sheet, capsys, "garbled PNG chunk")
    (sheet.parent / "plots" / "lock_tt.png").unlink()
    expect_refusal(run, sheet, capsys, "missing or not a PNG")


def test_markers(site, capsys):
    run, sheet = site
    sheet.write_text("# no markers\n")
    expect_refusal(run, sheet, capsys, "GENERATED markers")
    sheet.write_text(f"{datasheet.END}\n{datasheet.BEGIN}\n")
    expect_refusal(run, sheet, capsys, "GENERATED markers")


def test_row_without_source(site, capsys, monkeypatch):
    run, sheet = site
    monkeypatch.delitem(datasheet.SOURCE, "power")
    expect_refusal(run, sheet, capsys, "row power: no source")


def test_committed_datasheet_has_markers():
    text = (ROOT / "docs" / "datasheet.md").read_text()
    assert text.count(datasheet.BEGIN) == 1 and text.count(datasheet.END) == 1
