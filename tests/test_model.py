"""The loop model (model/mdll.py) against its own equations on known answers, and garbled parameters."""
import math

import numpy as np
import pytest

import mdll


def params(**kw):
    """The architecture's design point (loop equations): |K_T|/T = 0.3 /V, Icp = 160 uA, C = 2 pF: g = 0.24."""
    base = dict(n=8, fref_hz=100e6, f0_hz=800e6, kt_rel_per_v=0.3, icp_up_a=160e-6, icp_dn_a=160e-6,
                c_loop_f=2e-12, t_ov_s=0.3e-9, vmid_v=0.9, vctrl_lo_v=0.5, vctrl_hi_v=1.3)
    base.update(kw)
    return mdll.LoopParams(**base)


def test_loop_gain_formula():
    assert mdll.loop_gain(params()) == pytest.approx(0.24, rel=1e-12)
    assert mdll.bandwidth_hz(0.24, 100e6) == pytest.approx(-math.log(0.76) * 100e6 / (2 * math.pi))


@pytest.mark.parametrize("n", [6, 7, 8])
def test_noiseless_decay_matches_g(n):
    """e[k+1] = (1 - g) e[k] with g = N |K_T| Icp / C, for a small first error (the linear regime)."""
    p = params(n=n, f0_hz=n * 100e6)
    r = mdll.run_loop(p, 40, 5e-12)
    g = mdll.loop_gain(p)
    ratio = r.e_s[1:15] / r.e_s[:14]
    assert np.allclose(ratio, 1 - g, rtol=0.02)
    assert mdll.fit_loop_gain(r.e_s, skip_first=0) == pytest.approx(g, rel=0.02)


def test_step_fit_leaves_injected_cycle_out():
    """After a 100 ps reference step the correction is -step, then g step decaying by (1 - g) (DR-7)."""
    p = params()
    r = mdll.run_loop(p, 80, 0.0, step_at=30, step_s=100e-12)
    c = r.correction_s[30:]
    assert c[0] == pytest.approx(-100e-12, rel=0.01)
    assert c[1] == pytest.approx(mdll.loop_gain(p) * 100e-12, rel=0.05)
    assert mdll.fit_loop_gain(c, skip_first=1) == pytest.approx(mdll.loop_gain(p), rel=0.02)
    assert np.all(r.injected)


def test_static_error_from_mismatch_and_leak():
    """Settled error at the PFD: ((Idn - Iup) t_ov + I_leak Tref) / Iup (architecture: static phase error)."""
    p = params(icp_up_a=158e-6, icp_dn_a=162e-6, leak_a=10e-9)
    r = mdll.run_loop(p, 150, 50e-12)
    want = ((162e-6 - 158e-6) * 0.3e-9 + 10e-9 * 10e-9) / 158e-6
    assert mdll.static_error_s(p) == pytest.approx(want)
    assert r.e_s[-1] == pytest.approx(want, abs=0.05e-12)


def test_offset_shifts_the_error_at_the_pfd_only():
    """A path offset is seen by the PFD: the loop drives the PFD's error to the same place, the ring's own edge
    moves by -offset."""
    p0, p1 = params(), params(offset_s=20e-12)
    r0, r1 = mdll.run_loop(p0, 150, 50e-12), mdll.run_loop(p1, 150, 50e-12)
    assert r1.e_s[-1] == pytest.approx(r0.e_s[-1], abs=0.05e-12)
    t_fb0 = r0.e_s[-1] - p0.offset_s
    t_fb1 = r1.e_s[-1] - p1.offset_s
    assert t_fb1 - t_fb0 == pytest.approx(-20e-12, abs=0.1e-12)


def test_outside_window_no_injection():
    """A first error beyond T/4 is not injected, the ring runs on from its own edge, and the PFD sees the ring's
    edge only: a dn pulse, whichever way the ring is off (DR-1)."""
    p = params()
    for first in (400e-12, -400e-12):
        r = mdll.run_loop(p, 3, first)
        assert not r.injected[0]
        assert r.up_s[0] == 0.0 and r.dn_s[0] > 0.3e-9
        assert r.edges_s[7] - r.edges_s[0] == pytest.approx(7 * (10e-9 + first) / 8, rel=1e-9)


def test_ring_freq_from_curve():
    curve = {"vmid_v": 0.9, "codes": [16, 48, 80, 112], "f_hz": {"2": [600e6, 700e6, 800e6, 900e6]},
             "kt_rel_per_v": 0.3}
    assert mdll.ring_freq_hz(curve, 2, 64, 0.9) == pytest.approx(750e6)
    assert mdll.ring_freq_hz(curve, 2, 64, 1.0) == pytest.approx(750e6 * 1.03)
    with pytest.raises(ValueError):
        mdll.ring_freq_hz(curve, 3, 64, 0.9)
    with pytest.raises(ValueError):
        mdll.ring_freq_hz({**curve, "codes": [16, 16, 80, 112]}, 2, 64, 0.9)


def test_white_noise_scaling():
    """colored_noise: white one-sided PSD S at rate fs has variance S fs / 2."""
    x = mdll.colored_noise(np.random.default_rng(1), 1 << 16, 1e9, 2e-18, 0.0)
    assert x.var() == pytest.approx(1e-9, rel=0.03)


def test_noise_needs_a_seed_and_is_repeatable():
    p = params(noise=mdll.Noise(ring_period_s=0.2e-12, ref_edge_s=0.1e-12))
    with pytest.raises(ValueError):
        mdll.run_loop(p, 10, 0.0)
    a = mdll.run_loop(p, 50, 0.0, seed=3)
    b = mdll.run_loop(p, 50, 0.0, seed=3)
    assert np.array_equal(a.e_s, b.e_s)


@pytest.mark.parametrize("bad", [
    dict(n=5), dict(n=9), dict(f0_hz=0.0), dict(f0_hz=float("nan")), dict(kt_rel_per_v=-0.3),
    dict(icp_up_a=0.0), dict(c_loop_f=-2e-12), dict(t_ov_s=-1e-9), dict(vmid_v=1.4), dict(vctrl_lo_v=1.0),
    dict(fref_hz=float("inf")), dict(icp_dn_a="160u"), dict(window_frac=0.6),
    dict(noise=mdll.Noise(ring_period_s=-1e-12)), dict(noise=mdll.Noise(pump_i2hz=float("nan"))),
    dict(noise=mdll.Noise(vctrl_psd=([1e3, 1e2], [1e-12, 1e-12]))), dict(kt_curve=([0.5, 0.4], [1, 1])),
])
def test_garbled_parameters_raise(bad):
    with pytest.raises(ValueError):
        mdll.run_loop(params(**bad), 10, 0.0)


def test_garbled_run_arguments_raise():
    with pytest.raises(ValueError):
        mdll.run_loop(params(), 0, 0.0)
    with pytest.raises(ValueError):
        mdll.run_loop(params(), 10, 0.0, step_at=10)
    with pytest.raises(ValueError):
        mdll.run_loop(params(), 10, 5e-9)          # no vctrl within the rails gives a 5 ns first error
    with pytest.raises(ValueError):
        mdll.fit_loop_gain([1.0, 1.0, 1.0, 1.0], skip_first=0)
    with pytest.raises(ValueError):
        mdll.bandwidth_hz(1.2, 100e6)


def test_jitter_integration_on_a_white_reference():
    """The model bench's jitter by source on a known answer: a reference with a flat -150 dBc/Hz floor has
    sigma = sqrt(2 L fref / 2) / (2 pi fref) = 0.50 ps per edge, all of it below fref / 2 = 50 MHz; injected every
    cycle, the output's TIE carries it, so the 100 kHz to 50 MHz figure is close to it (the band leaves out under 1 %
    of the spectrum)."""
    import model_bench as mb
    sigma = mb.xo_edge_s(-150.0, 100e6)
    assert sigma == pytest.approx(math.sqrt(2e-15 * 50e6) / (2 * math.pi * 100e6))
    p = params(noise=mdll.Noise(xo_edge_s=sigma))
    quiet = mdll.run_loop(params(), 4096, None)
    r = mdll.run_loop(p, 4096, None, seed=5)
    r.edges_s = r.edges_s - quiet.edges_s + np.arange(1, len(r.edges_s) + 1) / 800e6
    f, psd = mb.tie_psd(r, 8, 100e6)
    assert mb.band_rms(f, psd) == pytest.approx(sigma, rel=0.1)


def test_chain_lag_slows_the_ring_response():
    """With a tuning-chain lag the ring follows vctrl late: the first cycle after a step in vctrl moves the period by
    less than without it, and a lag of zero is the instantaneous model exactly."""
    p0 = params()
    assert np.array_equal(mdll.run_loop(p0, 20, 30e-12).e_s, mdll.run_loop(params(tau_chain_s=0.0), 20, 30e-12).e_s)
    r0 = mdll.run_loop(p0, 20, 30e-12)
    r1 = mdll.run_loop(params(tau_chain_s=20e-9), 20, 30e-12)
    assert abs(r1.e_s[1] - r1.e_s[0]) < 0.5 * abs(r0.e_s[1] - r0.e_s[0])
    with pytest.raises(ValueError):
        mdll.run_loop(params(tau_chain_s=-1e-9), 10, 0.0)


def _counts_of(f16_mhz, ratio=1.45):
    """Sampler counts at codes 16..112 of a band whose ring runs f16 at code 16 and ratio times that at 112."""
    import calibration
    return tuple(calibration.count_of(f16_mhz * 1e6 * (1 + (ratio - 1) * k / 3)) for k in range(4))


@pytest.mark.parametrize("scale", [0.8, 1.0, 1.25])
def test_calibration_walk_picks_what_all_bands_pick(scale):
    """The model bench's walk over the bands that decide N = 6, 7, 8 ends with the pick that the calibration makes
    on all eight bands, whatever the corner's speed (a ring a band ratio of 1.17 apart, scaled)."""
    import calibration
    import model_bench as mb
    every = {b: _counts_of(scale * 420 * 1.17 ** b) for b in range(8)}
    measured = {b: every[b] for b in (2, 4)}
    while True:
        need = [b for b in mb.walk_next(measured) if b not in measured]
        if not need:
            break
        measured.update({b: every[b] for b in need})
    assert len(measured) < 8
    assert calibration.calibrate(measured) == calibration.calibrate(every)


def test_refbuf_subcircuit_nodes():
    """The refbuf noise run finds the receiver's inner nodes in its subcircuit (instances, devices, R and C)."""
    import model_bench as mb
    sub = (".subckt rx a y VDD VSS\nXI1 a n1 VDD VSS inv wn=1\nXM1 y n1 cs VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
           "XR VDD y VSS sky130_fd_pr__res_xhigh_po_0p35 l=2\nCw n1 VSS 2f $ wire\n.ends rx")
    ports, inner = mb.subckt_nodes(sub)
    assert ports == ["a", "y", "VDD", "VSS"]
    assert inner == ["n1", "cs"]


def test_a_void_term_withholds_only_its_rows():
    """A failed refbuf run withholds rj_ps and nothing else that the bench prints; a failed calibration withholds
    every row."""
    import model_bench as mb
    assert "refn" in mb.ROWS["rj_ps"]
    assert all("refn" not in mb.ROWS[r] for r in ("bw_mhz", "relock_ns", "preset_err_pct", "coldstart_us"))
    assert all("cal" in terms for terms in mb.ROWS.values())
