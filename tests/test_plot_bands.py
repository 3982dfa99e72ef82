"""docs/plot_bands.py reads the ring bench's per-point lines: known answers and garbled logs."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "docs"))
from plot_bands import read_points  # noqa: E402


def log(skip=None, garble=None):
    lines = ["op band 0 code 8 run 0: highest node 1.71 V ..."]
    for b in range(8):
        for c in (8, 119):
            if (b, c) == skip:
                continue
            line = f"band {b} code {c}: f at vmid, at 0.5 V, at 1.3 V: {300 + b}.5 MHz, {200 + c}.25 MHz, 400 MHz"
            if (b, c) == garble:
                line = line.replace("MHz, ", "MHz ", 1)
            lines.append(line)
    return "\n".join(lines) + "\n"


def test_known_points():
    pts = read_points(log())
    assert len(pts) == 16
    assert pts[(3, 119)] == (303.5, 319.25, 400.0)
    assert pts[(0, 8)] == (300.5, 208.25, 400.0)


def test_missing_point_is_an_error():
    with pytest.raises(ValueError, match=r"\(7, 119\)"):
        read_points(log(skip=(7, 119)))


def test_garbled_line_is_an_error():
    with pytest.raises(ValueError, match=r"\(2, 8\)"):
        read_points(log(garble=(2, 8)))
    with pytest.raises(ValueError):
        read_points("")
