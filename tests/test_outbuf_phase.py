"""Known answers and garbled inputs for benches/outbuf_phase.py's waveforms and measures (no simulation)."""
import numpy as np
import pytest

import outbuf_phase as op
from measure import MeasureError

T = op.PERIOD


def square(t, rise, fall, lo=0.5, hi=1.7, edge=100e-12):
    """A trapezoid clock crossing the middle at each rise and fall time."""
    v = np.full_like(t, lo)
    for r, f in zip(rise, fall):
        up = np.clip((t - r) / edge + 0.5, 0, 1)
        dn = np.clip((f - t) / edge + 0.5, 0, 1)
        v = np.maximum(v, lo + (hi - lo) * np.minimum(up, dn))
    return v


# ------------------------------------------------------------------------------------------- known answers

def test_phase_train_places_each_cut():
    rise, fall, cuts = op.phase_train()
    assert len(rise) == len(fall) and np.all(fall > rise) and np.all(rise[1:] > fall[:-1])
    edges = np.sort(np.concatenate([rise, fall]))
    for start, length, kind in cuts:
        i = int(np.argmin(abs(edges - start)))
        assert edges[i] == pytest.approx(start, abs=1e-15)
        assert edges[i + 1] - edges[i] == pytest.approx(length, rel=1e-9)
        assert (start in rise) == (kind == "high")
    assert [round(c[1] / T, 3) for c in cuts] == [0.25, 0.25, 0.4, 0.4]


def test_out_phases_and_shortest():
    ph = op.out_phases([0.0, 1.0, 2.0], [0.5, 1.2, 2.5])
    assert [(round(s, 9), round(length, 9), k) for s, length, k in ph] == [
        (0.0, 0.5, "high"), (0.5, 0.5, "low"), (1.0, 0.2, "high"), (1.2, 0.8, "low"), (2.0, 0.5, "high")]
    assert op.shortest_after(ph, 0.9, 1.5) == pytest.approx(0.2)
    assert op.count_in([0.0, 1.0, 2.0], 0.5, 2.0) == 2


def test_edge_shapes_and_waves_round_trip():
    """Edges read from a steady clock rebuild it; a cut phase keeps its crossings and comes out as a runt."""
    t = np.arange(0.0, 12 * T, 2e-12)
    r, f = op.steady_train(11)
    p, n = square(t, r, f), square(t, np.concatenate([[-1.0], f]), np.concatenate([r, [1.0]]))
    shapes = op.edge_shapes(t, p, n)
    u, s = shapes
    assert s["pr"][0] == pytest.approx(0.5, abs=1e-3) and s["pr"][-1] == pytest.approx(1.7, abs=1e-3)
    assert np.interp(0.0, u, s["pr"]) == pytest.approx(1.1, abs=1e-3)
    rc, fc = np.array([1e-9, 2.25e-9]), np.array([1e-9 + T / 4, 2.25e-9 + T / 2])
    tt = np.arange(0.0, 4e-9, 1e-12)
    fp, fn = op.fb_waves(tt, rc, fc, shapes)
    d = fp - fn
    from measure import crossings
    assert crossings(tt, d, 0.0, "rise") == pytest.approx(rc, abs=2e-12)
    assert crossings(tt, d, 0.0, "fall") == pytest.approx(fc, abs=2e-12)
    short = (tt > rc[0]) & (tt < fc[0])
    assert fp[short].max() == pytest.approx(1.7, abs=1e-3)          # 100 ps edges: a T/4 phase still reaches the top
    _, s2 = op.edge_shapes(t, square(t, r, f, edge=600e-12),
                           square(t, np.concatenate([[-1.0], f]), np.concatenate([r, [1.0]]), edge=600e-12))
    fp2, _ = op.fb_waves(tt, rc, fc, (u, s2))
    assert fp2[short].max() < 1.6                                   # 600 ps edges: the T/4 phase is a runt


# ------------------------------------------------------------------------------------------- garbled inputs

def test_out_phases_garbled():
    with pytest.raises(MeasureError):
        op.out_phases([0.0], [])
    with pytest.raises(MeasureError):
        op.out_phases([0.0, 1.0], [2.0])              # two rises in a row
    with pytest.raises(MeasureError):
        op.out_phases([0.0, np.nan], [0.5, 1.5])
    with pytest.raises(MeasureError):
        op.shortest_after(op.out_phases([0.0], [0.5]), 3.0, 4.0)


def test_waves_and_shapes_garbled():
    t = np.arange(0.0, 2e-9, 2e-12)
    with pytest.raises(MeasureError):
        op.edge_shapes(t, np.full_like(t, 1.0), np.full_like(t, 0.5))     # no crossing
    u = np.linspace(-1e-10, 1e-10, 5)
    shapes = (u, dict(pr=u, pf=u, nr=u, nf=u))
    with pytest.raises(MeasureError):
        op.fb_waves(t, [1e-9], [0.5e-9], shapes)      # fall before its rise
    with pytest.raises(MeasureError):
        op.fb_waves(t, [1e-9, 2e-9], [1.5e-9], shapes)
