"""Known answers and garbled counts for model/calibration.py (the calibration as the RTL runs it)."""
import json
import math

import pytest

import calibration as cal
import mdll
import ring_curve_make
from conftest import CASES


def band_of(y64, slope=1):
    """Four counts on an exact line: y = y64 + slope (code - 64) at codes 16, 48, 80, 112."""
    return [y64 + slope * (c - 64) for c in cal.CODES]


# ------------------------------------------------------------------------------------------- known answers

def test_count_of_known_answers():
    assert cal.count_of(600e6) == 256                      # 600 MHz at /6 over 256 reference cycles
    assert cal.count_of(600e6 - 1) == 255                  # floor
    assert cal.count_of(800e6) == 341                      # 341.33
    assert cal.count_of(600e6 + 2.34375e6) == 257          # 2.34 MHz a count
    assert cal.count_of(2.4e9) == 1023                     # 1024 saturates
    assert cal.count_of(5e9) == 1023
    assert cal.count_of(0.0) == 0


def test_line_sums():
    assert cal.line_sums([162, 194, 226, 258]) == (840, 320)   # slope 1 count a code: S = 320


def test_exact_line_gives_its_code():
    # y = 210 + (code - 64): 256 (N = 6) at code 110; 298.67 (N = 7) at 152.7, out of 8..119
    res = cal.calibrate({0: band_of(210)})
    assert res == {6: (0, 110), 7: None, 8: None}


def test_rounding_half_away_from_zero():
    # d = +2.5 -> +3 and d = -2.5 -> -3 (Y = 1014 and 1034, S = 320)
    assert cal.line_sums([205, 238, 270, 301]) == (1014, 320)
    assert cal.calibrate({3: [205, 238, 270, 301]})[6] == (3, 67)
    assert cal.line_sums([210, 243, 275, 306]) == (1034, 320)
    assert cal.calibrate({3: [210, 243, 275, 306]})[6] == (3, 61)


def test_code_range_ends():
    # code 8 (d = -56) and 119 (d = +55) are kept, 7 and 120 are not
    assert cal.calibrate({1: band_of(256 + 56)})[6] == (1, 8)
    assert cal.calibrate({1: band_of(256 + 57)})[6] is None
    assert cal.calibrate({1: band_of(256 - 55)})[6] == (1, 119)
    assert cal.calibrate({1: band_of(256 - 56)})[6] is None


def test_nearest_64_wins_and_lower_band_on_a_tie():
    counts = {0: band_of(236), 1: band_of(250), 2: band_of(266), 5: band_of(250)}
    # N = 6 (256): band 0 at 84 (q = 20), band 1 at 70 (q = 6), band 2 at 54 (q = 10), band 5 ties band 1
    assert cal.calibrate(counts)[6] == (1, 70)
    counts[2] = band_of(260)                               # band 2 now at 60 (q = 4)
    assert cal.calibrate(counts)[6] == (2, 60)


def test_unusable_bands_are_discarded():
    good = band_of(250)
    for bad in ([200, 200, 210, 220],                      # flat step
                [260, 250, 240, 230],                      # falling
                [0, 0, 0, 0],                              # dead ring
                [900, 1000, 1023, 1023],                   # saturated
                [700, 800, 900, 1023]):                    # one saturated count still bends the line
        assert not cal.band_usable(bad)
        assert cal.calibrate({0: bad, 4: good})[6] == (4, 70)
        assert cal.calibrate({0: bad})[6] is None


def test_far_line_out_of_reach():
    # slope of 10 counts over 96 codes (S = 10... the least a rising band has) far from the target: q >= 64
    assert cal.line_sums([10, 11, 12, 13]) == (46, 10)
    assert cal.code_offset([10, 11, 12, 13], 6) is None
    assert cal.calibrate({0: [10, 11, 12, 13]}) == {6: None, 7: None, 8: None}


def test_the_tt_ring_curve():
    curve = json.loads((CASES / "ring_curve_tt.json").read_text())
    counts = {b: [cal.count_of(mdll.ring_freq_hz(curve, b, c, curve["vmid_v"])) for c in cal.CODES]
              for b in range(8)}
    res = cal.calibrate(counts)
    assert res == {6: (2, 87), 7: (3, 92), 8: (4, 85)}
    for n, (band, code) in res.items():                    # the line fit's preset error on this curve
        f = mdll.ring_freq_hz(curve, band, code, curve["vmid_v"])
        assert abs(f / (n * 100e6) - 1) < 0.01
        assert cal.line_freq_hz(counts[band], code) == pytest.approx(n * 100e6, rel=0.005)


def test_no_band_curve_fails_every_n():
    curve = json.loads((CASES / "ring_curve_noband.json").read_text())
    counts = {b: [cal.count_of(mdll.ring_freq_hz(curve, b, c, curve["vmid_v"])) for c in cal.CODES]
              for b in range(8)}
    assert cal.calibrate(counts) == {6: None, 7: None, 8: None}


def test_ring_curves_are_the_generators():
    for name, text in ring_curve_make.texts().items():
        assert (CASES / name).read_text() == text, f"{name} differs from tests/cases/ring_curve_make.py's output"


# ------------------------------------------------------------------------------------------- garbled counts

@pytest.mark.parametrize("counts", [
    None, [], {}, "counts",
    {8: band_of(250)}, {-1: band_of(250)}, {"0": band_of(250)}, {True: band_of(250)},
    {0: [250, 251, 252]}, {0: [250, 251, 252, 253, 254]},
    {0: [250, 251, 252, 1024]}, {0: [-1, 251, 252, 253]},
    {0: [250.0, 251, 252, 253]}, {0: [250, "251", 252, 253]}, {0: [250, None, 252, 253]},
    {0: [250, True, 252, 253]}, {0: [250, math.nan, 252, 253]},
])
def test_garbled_counts_raise(counts):
    with pytest.raises(ValueError):
        cal.calibrate(counts)


@pytest.mark.parametrize("f", [-1.0, math.nan, math.inf, "600e6"])
def test_garbled_frequency_raises(f):
    with pytest.raises(ValueError):
        cal.count_of(f)
