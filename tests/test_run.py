"""The loop bench's analysis (benches/run.py analyse_loop) on a synthetic run of known answer.

The waveforms are made here, in the layout of the loop deck's wrdata file: a 100 MHz reference with a 100 ps phase
step, a ring whose injected-cycle error decays as e[k+1] = (1 - g) e[k] towards a settled error, the output one
fixed delay behind the ring, a constant core current. Nothing is simulated.
"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import measure  # noqa: E402
import run  # noqa: E402

N = 8
TREF = 10e-9
T_EDGE1 = 10e-9
CYCLES = 50
STEP_AT = 26
G = 0.24
E0 = 150e-12          # first error
E_SETTLED = 4e-12     # settled phase error at the mux inputs
I_CORE = 2e-3         # A
VDD = 1.8
RAMP = 40e-12
DT = 10e-12


def square(t, rises, falls, lo, hi):
    """Piecewise-linear square wave through the given edges (each a RAMP wide, centred on its time)."""
    pts = sorted([(r, 0) for r in rises] + [(f, 1) for f in falls])
    xs, ys = [0.0], [lo]
    level = lo
    for tt, kind in pts:
        nxt = hi if kind == 0 else lo
        xs += [tt - RAMP / 2, tt + RAMP / 2]
        ys += [level, nxt]
        level = nxt
    xs.append(t[-1] + 1e-9)
    ys.append(level)
    return np.interp(t, xs, ys)


def synthetic_run(path):
    t_ref = np.array([T_EDGE1 + k * TREF + (100e-12 if k >= STEP_AT else 0.0) for k in range(CYCLES + 1)])
    # injected-cycle error: e[1] = E0, decaying towards E_SETTLED; the step moves the reference 100 ps late, which
    # makes the ring 100 ps early against it (e drops by 100 ps) and the loop pulls it back
    e = np.zeros(CYCLES + 1)
    e[0] = 0.0                      # the ring starts on the first reference edge
    e[1] = E0
    for k in range(2, CYCLES + 1):
        prev = e[k - 1] - (100e-12 if k == STEP_AT else 0.0)
        e[k] = E_SETTLED + (1 - G) * (prev - E_SETTLED)
    inj = t_ref + e                 # fb's injected edges (where the ring's own edge would be)
    fb_rise = []
    for k in range(CYCLES):
        fb_rise += list(inj[k] + np.arange(N) * (inj[k + 1] - inj[k]) / N)
    fb_rise = np.array(fb_rise)
    fb_fall = fb_rise + TREF / N / 2
    t = np.arange(0.0, t_ref[-1] - TREF / 2, DT)
    ref = square(t, t_ref, t_ref + TREF / 2, 0.4, 1.8)
    refn = 2.2 - ref
    fb = square(t, fb_rise, fb_fall, 0.4, 1.8)
    fbn = 2.2 - fb
    out = square(t, fb_rise + 300e-12, fb_fall + 300e-12, 0.0, VDD)
    zeros = np.zeros_like(t)
    cols = {"v(xcore.ref_p)": ref, "v(xcore.ref_n)": refn, "v(xcore.fb_p)": fb, "v(xcore.fb_n)": fbn,
            "v(clkout)": out, "v(xcore.up)": zeros, "v(xcore.dn)": zeros, "v(xcore.pd_en)": zeros,
            "v(vctrl)": zeros + 0.9, "i(vcore)": zeros - I_CORE}
    with open(path, "w") as fh:
        fh.write("time " + " ".join(cols) + "\n")
        np.savetxt(fh, np.column_stack([t] + list(cols.values())), fmt="%.6e")
    return e


@pytest.fixture(scope="module")
def analysed(tmp_path_factory):
    path = tmp_path_factory.mktemp("loop") / "loop.dat"
    e = synthetic_run(path)
    figs, _ = run.analyse_loop(path, T_EDGE1, VDD, n=N, step_at=STEP_AT)
    return figs, e


def test_first_and_settled_error(analysed):
    figs, e = analysed
    settled = np.mean(e[STEP_AT - 10:STEP_AT])
    assert figs["first_err_raw_ps"] == pytest.approx(E0 * 1e12, abs=0.5)
    assert figs["settled_err_ps"] == pytest.approx(settled * 1e12, abs=0.5)
    assert figs["first_err_ps"] == pytest.approx((E0 - settled) * 1e12, abs=0.5)


def test_lock_time_is_the_cycle_where_the_error_stays_within_10_ps(analysed):
    figs, e = analysed
    settled = np.mean(e[STEP_AT - 10:STEP_AT])
    k = next(i for i in range(1, STEP_AT) if np.all(np.abs(e[i:STEP_AT] - settled) <= 10e-12))
    # reference edge k, counted from the first one, is where the error first stays inside 10 ps
    assert figs["lock_ns"] == pytest.approx(k * TREF * 1e9, abs=0.1)


def test_count_power_and_step_gain(analysed):
    figs, _ = analysed
    assert figs["fout_mhz"] == pytest.approx(800.0, abs=1e-6)
    assert figs["power_mw"] == pytest.approx(I_CORE * VDD * 1e3, rel=1e-6)
    assert figs["step_g"] == pytest.approx(G, abs=0.01)
    assert figs["step_bw_mhz"] == pytest.approx(-math.log(1 - G) * 100 / (2 * math.pi), abs=0.2)


def test_static_phase_error_of_the_settled_ring(analysed):
    figs, _ = analysed
    # the settled injected cycle is short by the settled error's change per cycle, which is nearly zero once
    # locked; what the definition gives back is the residual of the decay over the last 20 cycles before the step
    assert 0 <= figs["spe_ps"] < 2.0


def test_a_run_too_short_is_an_error(tmp_path):
    path = tmp_path / "short.dat"
    t = np.arange(0, 50e-9, DT)
    sq = square(t, [10e-9, 20e-9], [15e-9, 25e-9], 0, 1.8)
    with open(path, "w") as fh:
        names = ["v(xcore.ref_p)", "v(xcore.ref_n)", "v(xcore.fb_p)", "v(xcore.fb_n)", "v(clkout)", "v(vctrl)",
                 "i(vcore)"]
        fh.write("time " + " ".join(names) + "\n")
        np.savetxt(fh, np.column_stack([t] + [sq] * len(names)), fmt="%.6e")
    with pytest.raises(measure.MeasureError):
        run.analyse_loop(path, T_EDGE1, VDD, n=N, step_at=STEP_AT)
