"""Known answers and garbled inputs for benches/measure.py, on the cases that tests/cases/make_cases.py writes."""
import math

import numpy as np
import pytest

import make_cases as mc
from conftest import CASES, load_edges
from measure import (MeasureError, bandwidth_mhz, crossings, duty, fit_loop_gain, frequency, pfd_corrections,
                     read_wrdata, ref_spur_dbc, settle_time, static_phase_error, static_phase_error_both)


def bessel_j(order, x, terms=20):
    """J_n(x) from its power series (enough for the small x here)."""
    return sum((-1) ** m / (math.factorial(m) * math.factorial(m + order)) * (x / 2) ** (2 * m + order)
               for m in range(terms))


# ------------------------------------------------------------------------------------------- known answers

def test_crossings_interpolate():
    t, v = np.array([0.0, 1.0, 2.0, 3.0]), np.array([0.0, 2.0, 2.0, 0.0])
    assert crossings(t, v, 0.5) == pytest.approx([0.25])
    assert crossings(t, v, 0.5, "fall") == pytest.approx([2.75])


def test_frequency_and_duty_from_wrdata():
    t, cols = read_wrdata(CASES / "clock_duty40.dat")
    assert list(cols) == ["clk", "clkb"]
    rise, fall = crossings(t, cols["clk"], mc.VDD / 2), crossings(t, cols["clk"], mc.VDD / 2, "fall")
    assert frequency(rise, 0.0, 1.0) == pytest.approx(mc.FOUT, rel=1e-9)
    assert duty(rise, fall) == pytest.approx(mc.DUTY_PCT, abs=1e-6)
    rb, fb = crossings(t, cols["clkb"], mc.VDD / 2), crossings(t, cols["clkb"], mc.VDD / 2, "fall")
    assert duty(rb, fb) == pytest.approx(100 - mc.DUTY_PCT, abs=1e-6)


def test_sawtooth_static_phase_error():
    e = load_edges("sawtooth.edges")
    assert static_phase_error(e["rise"], mc.N, e["ref"]) == pytest.approx(mc.SAW_ES * 1e12, abs=1e-4)
    assert static_phase_error(e["rise"], mc.N, e["ref"], last=1) == pytest.approx(mc.SAW_ES * 1e12, abs=1e-4)


@pytest.mark.parametrize("lag", [0.37e-9, 0.5 * mc.T, 0.6e-9, 3.1e-9])
def test_output_lag_behind_the_reference_does_not_matter(lag):
    e = load_edges("sawtooth.edges")
    assert static_phase_error(e["rise"] + lag, mc.N, e["ref"]) == pytest.approx(mc.SAW_ES * 1e12, abs=1e-4)


def test_last_cycles_only():
    e = load_edges("sawtooth.edges")
    rise = np.delete(e["rise"], 12)                          # the second reference cycle isn't locked
    with pytest.raises(MeasureError, match="not locked"):
        static_phase_error(rise, mc.N, e["ref"])
    assert static_phase_error(rise, mc.N, e["ref"], last=2) == pytest.approx(mc.SAW_ES * 1e12, abs=1e-4)


def test_sawtooth_spur_is_the_plans_figure():
    e = load_edges("sawtooth.edges")
    spur = ref_spur_dbc(e["rise"], mc.N, mc.FOUT)
    # N-step ramp of pk-pk step e_s: fundamental a = e_s / (N sin(pi/N)); the plan's e_s / pi is 0.23 dB less at N=8
    exact = 20 * math.log10(math.pi * mc.FOUT * mc.SAW_ES / (mc.N * math.sin(math.pi / mc.N)))
    assert spur == pytest.approx(exact, abs=1e-6)
    assert spur == pytest.approx(20 * math.log10(mc.FOUT * mc.SAW_ES), abs=0.3)
    assert 20 * math.log10(800e6 * 25e-12) == pytest.approx(-34.0, abs=0.05)    # the plan: 25 ps -> -34 dBc


def test_sinusoidal_pm_spur():
    rise = load_edges("pm_sine.edges")["rise"]
    spur = ref_spur_dbc(rise, mc.N, mc.FOUT)
    assert spur == pytest.approx(20 * math.log10(mc.PM_BETA / 2), abs=0.01)
    exact = 20 * math.log10(bessel_j(1, mc.PM_BETA) / bessel_j(0, mc.PM_BETA))
    assert spur == pytest.approx(exact, abs=0.01)
    # independent: the spectrum of the phase-modulated carrier itself, over 4 reference cycles
    m = 64 * 4 * mc.N
    t = np.arange(m) / (64 * mc.FOUT)
    x = np.cos(2 * np.pi * mc.FOUT * t + mc.PM_BETA * np.sin(2 * np.pi * mc.FREF * t + mc.PM_PHASE))
    spec = np.abs(np.fft.rfft(x))
    carrier, side = 4 * mc.N, 4 * mc.N + 4                   # bins of 25 MHz: 800 and 900 MHz
    assert spur == pytest.approx(20 * math.log10(spec[side] / spec[carrier]), abs=0.01)


def test_dr2_delayed_falling_edge():
    t, cols = read_wrdata(CASES / "dr2_delayed_fall.dat")
    out, ref = cols["v(out)"], cols["v(ref)"]
    rise, fall = crossings(t, out, mc.VDD / 2), crossings(t, out, mc.VDD / 2, "fall")
    ref_rise = crossings(t, ref, mc.VDD / 2)
    assert static_phase_error(rise, mc.N, ref_rise) == pytest.approx(0.0, abs=1e-3)      # rising edges miss it
    want = mc.N / (mc.N - 1) * mc.DR2_D * 1e12                                          # 171.4 ps
    assert static_phase_error_both(rise, fall, mc.N, ref_rise) == pytest.approx(want, abs=1e-3)


def test_geometric_decay_gives_g_and_bandwidth():
    e = load_edges("decay.edges")
    corr = pfd_corrections(e["up_rise"], e["up_fall"], e["dn_rise"], e["dn_fall"])
    assert corr[0] == pytest.approx(mc.DECAY_FIRST, abs=1e-16)
    assert corr[1] == pytest.approx(mc.DECAY_E0, abs=1e-16)
    g = fit_loop_gain(corr, skip_first=1)
    assert g == pytest.approx(mc.DECAY_G, abs=1e-6)
    assert abs(fit_loop_gain(corr, skip_first=0) - mc.DECAY_G) > 0.01                   # the left-out cycle matters
    assert bandwidth_mhz(g, mc.FREF) == pytest.approx(-math.log(0.76) * 100 / (2 * math.pi), rel=1e-5)
    assert round(bandwidth_mhz(g, mc.FREF), 1) == 4.4                                     # the plan's design point


def test_fit_takes_a_settled_offset():
    e = 3e-12 + 80e-12 * 0.7 ** np.arange(30)
    assert fit_loop_gain(e, skip_first=0) == pytest.approx(0.3, abs=1e-6)


def test_settle_time():
    e = load_edges("decay.edges")
    corr = pfd_corrections(e["up_rise"], e["up_fall"], e["dn_rise"], e["dn_fall"])
    k = 1 + math.ceil(math.log(1e-12 / mc.DECAY_E0) / math.log(1 - mc.DECAY_G))        # first cycle within 1 ps
    assert settle_time(e["up_rise"], corr, 1e-12, 0.0) == pytest.approx(e["up_rise"][k])
    assert settle_time([0, 1, 2], [0.0, 0.0, 0.0], 1.0, 0.0) == 0.0


# ------------------------------------------------------------------------------------------- garbled inputs

@pytest.mark.parametrize("name, words", [("garbled_empty.dat", "empty"), ("garbled_cut.dat", "cut"),
                                         ("garbled_nan.dat", "NaN"), ("garbled_text.dat", "not a number"),
                                         ("garbled_backwards.dat", "backwards")])
def test_garbled_files_raise(name, words):
    with pytest.raises(MeasureError, match=words):
        read_wrdata(CASES / name)


def test_zero_byte_and_missing_files_raise(tmp_path):
    (tmp_path / "zero.dat").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        read_wrdata(tmp_path / "zero.dat")
    with pytest.raises(MeasureError, match="can't read"):
        read_wrdata(tmp_path / "missing.dat")


def _calls(edges, ref):
    n = mc.N
    return {"frequency": lambda: frequency(edges, 0.0, 1.0),
            "duty": lambda: duty(edges, edges + mc.T / 2),
            "static_phase_error": lambda: static_phase_error(edges, n, ref),
            "static_phase_error_both": lambda: static_phase_error_both(edges, edges + mc.T / 2, n, ref),
            "ref_spur_dbc": lambda: ref_spur_dbc(edges, n, mc.FOUT),
            "pfd_corrections": lambda: pfd_corrections(edges, edges + 1e-10, edges, edges + 1e-10),
            "fit_loop_gain": lambda: fit_loop_gain(np.diff(edges) - mc.T * 0.9),
            "settle_time": lambda: settle_time(edges, np.zeros(len(edges)), 1e-12, 0.0),
            "crossings": lambda: crossings(edges, np.sin(edges / mc.T), 0.0)}


@pytest.mark.parametrize("kind, func", [(k, f) for k in ("nan", "backwards") for f in _calls(None, None)
                                        if (k, f) != ("backwards", "fit_loop_gain")])    # corrections carry no time
def test_garbled_edges_raise(kind, func):
    g = load_edges("garbled.edges")
    with pytest.raises(MeasureError):
        _calls(g[kind], g["ref"])[func]()


@pytest.mark.parametrize("func", ["frequency", "duty", "static_phase_error", "static_phase_error_both",
                                  "ref_spur_dbc", "fit_loop_gain"])
def test_too_few_edges_raise(func):
    g = load_edges("garbled.edges")
    few = g["few"][:1] if func in ("frequency", "duty") else g["few"]
    with pytest.raises(MeasureError):
        _calls(few, g["ref"])[func]()


def test_wrong_count_is_not_locked():
    e = load_edges("sawtooth.edges")
    with pytest.raises(MeasureError, match="not N"):
        static_phase_error(np.delete(e["rise"], 12), mc.N, e["ref"])


def test_missing_edge_raises():
    rise = 1e-9 + mc.T * np.arange(10)
    with pytest.raises(MeasureError, match="missing edge"):
        duty(rise, np.delete(rise + 0.4 * mc.T, 5))


def test_unpaired_pulses_and_no_decay_raise():
    e = load_edges("decay.edges")
    with pytest.raises(MeasureError):
        pfd_corrections(e["up_rise"], e["up_fall"], e["dn_rise"][:-3], e["dn_fall"][:-3])
    with pytest.raises(MeasureError, match="don't decay"):
        fit_loop_gain(np.full(10, 5e-12))
    with pytest.raises(MeasureError):
        bandwidth_mhz(1.2, mc.FREF)
    with pytest.raises(MeasureError, match="not settled"):
        settle_time([0, 1, 2], [0.0, 0.0, 5.0], 1.0, 0.0)


def test_measure_error_is_a_value_error():
    assert issubclass(MeasureError, ValueError)
