"""benches/crossings.py: the crossings it runs and its verdict over them, on known figures and garbled runs."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossings  # noqa: E402
import spice  # noqa: E402


def test_twenty_crossings_each_a_corner_name():
    xs = crossings.all_crossings()
    assert len(xs) == 20 and len(set(xs)) == 20
    for x in xs:
        spice.corner_spec(x)                                  # each one parses
    assert "ss_171_m40_high" in xs and "ff_189_m40_high" in xs and "tt_171_m40_typical" in xs
    assert not any(x.startswith("tt_") and not x.endswith("_typical") for x in xs)


GOOD = {"fmin_mhz": 525.0, "fmax_mhz": 861.5, "overlap_mhz": 21.8}


def test_verdict_met_names_the_worst_crossing():
    lines, ok = crossings.verdict([("ss_171_m40_high", dict(GOOD, fmin_mhz=327.3), None),
                                   ("ff_189_m40_low", dict(GOOD, fmax_mhz=1712.2, overlap_mhz=30.8), None)])
    assert ok
    assert "range_low: worst 525.00 MHz at ff_189_m40_low (at most 600): met" in lines
    assert "range_high: worst 861.50 MHz at ss_171_m40_high (at least 800): met" in lines
    assert "band_overlap: worst 21.80 MHz at ss_171_m40_high (at least 10): met" in lines


def test_verdict_missed_rows():
    lines, ok = crossings.verdict([("ss_171_m40_high", dict(GOOD, fmax_mhz=600.7), None),
                                   ("ff_171_105_low", dict(GOOD, overlap_mhz=5.8, fmin_mhz=601.0), None)])
    assert not ok
    assert any(l.startswith("range_high: worst 600.70") and l.endswith("MISSED") for l in lines)
    assert any(l.startswith("range_low: worst 601.00") and l.endswith("MISSED") for l in lines)
    assert any(l.startswith("band_overlap: worst 5.80") and l.endswith("MISSED") for l in lines)


def test_failed_or_garbled_run_fails_the_verdict():
    # a run that failed, and one whose output had no figures (garbled): never a pass
    lines, ok = crossings.verdict([("ss_171_m40_high", dict(GOOD), "exit 1 (see x)"),
                                   ("tt_171_m40_typical", {}, None)])
    assert not ok
    assert any("FAILED RUN: exit 1" in l for l in lines)
    assert any("not measured at tt_171_m40_typical" in l for l in lines)
    lines, ok = crossings.verdict([("tt_171_m40_typical", {}, None)])
    assert not ok and "range_low: no crossing measured" in lines
