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


def _second_order(g, a, u0, cycles):
    """The loop with a lag that settles within a cycle: u[k+1] = u[k] - g e[k], e[k] = a u[k] + (1 - a) u[k-1]."""
    u_prev, u, e = u0, u0, []
    for _ in range(cycles):
        e.append(a * u + (1 - a) * u_prev)
        u_prev, u = u, u - g * e[-1]
    return np.array(e)


def _delay(d_s):
    """A measured step response that is a pure delay d: 0 until d, then 1."""
    if d_s == 0:
        return (np.array([0.0, 1e-15, 1e-9]), np.array([0.0, 1.0, 1.0]))
    return (np.array([0.0, d_s, d_s + 1e-15, d_s + 1e-9]), np.array([0.0, 0.0, 1.0, 1.0]))


@pytest.mark.parametrize("d_s, t_charge_s, a", [(5e-9, 0.0, 0.5), (2.5e-9, 0.0, 0.75), (2.5e-9, 2.5e-9, 0.5),
                                                 (0.0, 0.0, 1.0)])
def test_chain_step_delay_is_the_second_order_loop(d_s, t_charge_s, a):
    """A step response that is a delay d, with the charge landing t_charge after the reference edge: of the 8
    periods of 1.25 ns (middles at 0.625, 1.875, ... ns) the part a = (8 - (d + t_charge) / 1.25) / 8 sees a
    charge within its cycle, the rest in the next; the errors follow the second-order recursion with g = 0.24
    (small errors: the periods stay within 0.2 % of 1.25 ns)."""
    p = params(chain_step=_delay(d_s), t_charge_s=t_charge_s)
    r = mdll.run_loop(p, 30, 2e-12)
    want = _second_order(mdll.loop_gain(p), a, r.e_s[0], 30)
    assert np.allclose(r.e_s, want, rtol=0, atol=0.01 * abs(r.e_s[0]))


def test_chain_step_one_pole_table_is_the_one_pole_lag():
    """The one pole given as a table (1 - exp(-t / tau), finely sampled) and as tau_chain_s agree within 2 % of the
    first error (the table evaluates each period at its middle, tau_chain_s at its end: a small difference)."""
    tau = 3e-9
    t = np.linspace(0, 40e-9, 4001)
    r1 = mdll.run_loop(params(chain_step=(t, 1 - np.exp(-t / tau))), 30, 20e-12)
    r0 = mdll.run_loop(params(tau_chain_s=tau), 30, 20e-12)
    assert np.allclose(r1.e_s, r0.e_s, rtol=0, atol=0.06 * 20e-12)
    assert not np.allclose(r1.e_s, mdll.run_loop(params(), 30, 20e-12).e_s, rtol=0, atol=0.06 * 20e-12)


def test_pfd_gain_scales_the_loop_gain():
    """G multiplies g: the noiseless decay ratio is 1 - G g, and the settled error is divided by G."""
    p = params(pfd_gain=1.25)
    assert mdll.loop_gain(p) == pytest.approx(0.30, rel=1e-12)
    r = mdll.run_loop(p, 30, 5e-12)
    assert np.allclose(r.e_s[1:12] / r.e_s[:11], 0.70, rtol=0.02)
    q = params(icp_dn_a=170e-6, pfd_gain=2.0)
    assert mdll.static_error_s(q) == pytest.approx(10e-6 * 0.3e-9 / (160e-6 * 2.0), rel=1e-12)


def test_ref_kick_feeds_part_of_the_error_back():
    """With the mux's pull kappa (no lag) the errors follow e[k+1] = (u[k+1] - kappa e[k]) / (1 - kappa),
    u[k+1] = u[k] - g e[k] (u: N T - Tref of the cycle), g = 0.24, from e[0] = u[0] / (1 - kappa)."""
    kappa = 0.06
    p = params(ref_kick=kappa)
    r = mdll.run_loop(p, 30, 5e-12)
    g = mdll.loop_gain(p)
    u = 5e-12
    e = [u / (1 - kappa)]
    for _ in range(29):
        u = u - g * e[-1]
        e.append((u - kappa * e[-1]) / (1 - kappa))
    assert np.allclose(r.e_s, e, rtol=0, atol=0.02 * 5e-12)


@pytest.mark.parametrize("bad", [dict(pfd_gain=0.0), dict(pfd_gain=-1.0), dict(pfd_gain=math.nan),
                                 dict(ref_kick=0.5), dict(ref_kick=math.nan),
                                 dict(t_charge_s=math.inf), dict(chain_step=([0.0], [0.0])),
                                 dict(chain_step=([0.0, 1e-9, 1e-9], [0.0, 0.5, 1.0])),
                                 dict(chain_step=([-1e-9, 1e-9], [0.0, 1.0])),
                                 dict(chain_step=([0.0, 1e-9], [0.0, math.nan])), dict(chain_step="step")])
def test_garbled_chain_parameters_raise(bad):
    with pytest.raises(ValueError):
        mdll.run_loop(params(**bad), 10, 0.0)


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


def test_pfd_deck_runs_on_klu(tmp_path):
    """The model bench runs the loop bench's PFD deck on KLU: its one solver line is rewritten, and the deck holds no
    .noise (KLU breaks .noise); a deck without that line stops the run rather than running on the other solver."""
    import model_bench as mb
    text = (mb.ROOT / "benches" / "loop_pfd.sp").read_text()
    assert text.count(mb.PFD_SPARSE) == 1 and not any(l.strip().lower().startswith(("noise", ".noise"))
                                                      for l in text.splitlines())
    seen = {}

    class Fake:
        def block_deck(self, name):
            return "title\n" + (mb.ROOT / "benches" / name).read_text()

        def run(self, deck, name):
            seen["deck"] = deck
            return dict(t_ov_ns=0.13, pfd_offset_ps=-27.0)

    out = mb.block_pfd(Fake())
    assert mb.PFD_KLU in seen["deck"] and mb.PFD_SPARSE not in seen["deck"] and out["t_ov_ns"] == 0.13

    class NoLine(Fake):
        def block_deck(self, name):
            return "title\n.option method=gear\n.end\n"

    with pytest.raises(RuntimeError):
        mb.block_pfd(NoLine())


def test_a_void_term_withholds_only_its_rows():
    """A failed refbuf run withholds rj_ps and nothing else that the bench prints; a failed calibration withholds
    every row."""
    import model_bench as mb
    assert "refn" in mb.ROWS["rj_ps"]
    assert all("refn" not in mb.ROWS[r] for r in ("bw_mhz", "relock_ns", "preset_err_pct", "coldstart_us"))
    assert all("cal" in terms for terms in mb.ROWS.values())


# --- the detector bench's reading of its two runs (benches/detector.py: figures) ------------------------------------

def _write_pairs(path, t, cols):
    """A wrdata file: an (x, y) pair of columns for each vector."""
    rows = np.column_stack([c for col in cols for c in (t, col)])
    np.savetxt(path, rows, fmt="%.12e")


def _signal_with_rises(t, rises):
    """A signal that rises through 0 at the given times and nowhere else (phase linear between them)."""
    return np.sin(2 * np.pi * np.interp(t, rises, np.arange(len(rises)), left=-0.5, right=len(rises) - 0.75) + 1e-9)


def _free_run(path, tau, t_free=None, f0=790e6, df=8e6):
    """A free ring whose frequency steps by df through one pole tau at the middle of the step (t_free + 50 ps)."""
    import detector
    t_free = detector.T_FREE if t_free is None else t_free
    t = np.arange(0, t_free + detector.FREE_AFTER, 2e-12)
    ts = t_free + 0.5e-10
    f = f0 + df * np.where(t > ts, 1 - np.exp(-np.maximum(t - ts, 0) / tau), 0.0)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
    _write_pairs(path, t, [np.sin(2 * np.pi * phase - 0.3)])


def _injected_run(path, errs, q0, i_eff, t_c, n=8, t_first=2e-9, tref=10e-9, kappa=0.0):
    """Reference edges at the mux at t_first + k Tref - kappa errs[k]; the ring's n edges of cycle k end at the next
    reference edge + errs[k+1];
    the forcing source takes at each comparison a pulse of q0 + i_eff e (50 ps rms, centred t_c after the edge)
    and a switching spike of no net charge (Gaussian pulses)."""
    def gauss(x, sigma):
        return np.exp(-0.5 * (x / sigma) ** 2) / (sigma * np.sqrt(2 * np.pi))
    k_all = np.arange(len(errs))
    t_ref = t_first + k_all * tref - kappa * np.asarray(errs)
    t = np.arange(0, t_ref[-1] + 4.5e-9, 2e-12)
    fb = [t_ref[0]]
    for k in range(len(errs) - 1):
        span = t_ref[k + 1] + errs[k + 1] - t_ref[k]
        fb += list(t_ref[k] + span * np.arange(1, n + 1) / n)
    ivf = np.zeros_like(t)
    for k in range(1, len(errs)):
        q = q0 + i_eff * errs[k]
        ivf += q * gauss(t - t_ref[k] - t_c, 50e-12)
        ivf += 2e-3 * 20e-12 * (gauss(t - t_ref[k] - 0.15e-9, 10e-12) - gauss(t - t_ref[k] - 0.3e-9, 10e-12))
    refs = np.append(t_ref, t_ref[-1] + tref)              # one more rise past the end of each: the last stays sharp
    fbs = np.append(fb, fb[-1] + tref / n)
    _write_pairs(path, t, [_signal_with_rises(t, refs), _signal_with_rises(t, fbs), ivf])


ERRS = [0.0, 20e-12, 20e-12, 20e-12, 20e-12, 20e-12, 0.0, -60e-12, -60e-12, -60e-12]


def test_detector_figures_known_answers(tmp_path):
    """The measured response of a one-pole ring has that pole's area (its delay) and rises 0 -> 1; the charge per
    unit of error and the landing time come back from pulses of known size and place, the switching spike that the
    two levels share cancelling."""
    import detector
    tau = 3e-9
    _free_run(tmp_path / "free.txt", tau)
    _injected_run(tmp_path / "step.txt", ERRS, q0=2e-15, i_eff=230e-6, t_c=0.9e-9, kappa=0.05)
    d = detector.figures(tmp_path / "free.txt", tmp_path / "step.txt")
    t, s = d["chain_step"]
    assert d["chain_delay_ns"] == pytest.approx(tau * 1e9, rel=0.08)
    assert d["ref_kick"] == pytest.approx(0.05, abs=1e-4)
    assert t[0] == 0 and s[0] == 0
    assert np.all(np.abs(s[t > 6 * tau] - 1) < 0.01)
    assert d["i_eff_a"] == pytest.approx(230e-6, rel=1e-3)
    assert d["t_charge_s"] == pytest.approx(0.9e-9, abs=5e-12)
    assert d["free_step_ps"] == pytest.approx(8 * (1 / 798e6 - 1 / 790e6) * 1e12, rel=2e-3)   # the free step, N dT
    assert (d["e_a_ps"], d["e_b_ps"]) == pytest.approx((20.0, -60.0), abs=0.1)


def test_detector_refuses_a_charge_against_the_error(tmp_path):
    import detector
    _free_run(tmp_path / "free.txt", 3e-9)
    _injected_run(tmp_path / "step.txt", ERRS, q0=2e-15, i_eff=-230e-6, t_c=0.9e-9)
    with pytest.raises(detector.spice.SimError):
        detector.figures(tmp_path / "free.txt", tmp_path / "step.txt")


@pytest.mark.parametrize("garble", ["missing", "short", "nan"])
def test_detector_refuses_a_garbled_file(tmp_path, garble):
    import detector
    _free_run(tmp_path / "free.txt", 3e-9)
    _injected_run(tmp_path / "step.txt", ERRS, q0=2e-15, i_eff=230e-6, t_c=0.9e-9)
    if garble == "missing":
        (tmp_path / "step.txt").unlink()
    elif garble == "short":
        (tmp_path / "step.txt").write_text("\n".join((tmp_path / "step.txt").read_text().splitlines()[:2]))
    else:
        lines = (tmp_path / "free.txt").read_text().splitlines()
        lines[100] = "1e-9 nan"
        (tmp_path / "free.txt").write_text("\n".join(lines))
    with pytest.raises(detector.spice.SimError):
        detector.figures(tmp_path / "free.txt", tmp_path / "step.txt")


def test_detector_step_levels():
    """v_a and v_b put the free ring's N T - Tref at +45 and -45 ps on the line through the forced points."""
    import detector
    pts = ((0.85, 780e6), (0.95, 820e6))
    va, vb = detector.step_levels(8, pts)
    f = lambda v: 780e6 + (v - 0.85) * 400e6  # noqa: E731
    assert 8 / f(va) - 10e-9 == pytest.approx(45e-12, rel=1e-6)
    assert 8 / f(vb) - 10e-9 == pytest.approx(-45e-12, rel=1e-6)
    for bad in (((0.95, 820e6), (0.85, 780e6)), ((0.85, 820e6), (0.95, 780e6)), ((0.85, math.nan), (0.95, 8e8)),
                "points"):
        with pytest.raises(ValueError):
            detector.step_levels(8, bad)


def _ring_figs(vdd=1.8, slope=400e6, falling=False):
    """The ring curve session's printed figures (detector.ring_curve) for a ring on the line 780 MHz at 0.85 V plus
    slope a volt (falling: a ring slower with vctrl, which the driver refuses)."""
    import detector
    out = {}
    for i, dv in enumerate(detector.RING_DV):
        v = round(vdd / 2, 4) + dv
        out.update({f"vctrl_{i}": v, f"f_{i}": (780e6 + (v - 0.85) * slope * (-1 if falling else 1)) / 1e6 * 1e6,
                    f"vmid0_{i}": vdd / 2})
    return out


def _fake_run(figs, **kw):
    return lambda deck, folder, name, f=figs: _ring_figs(**kw) if name.endswith("_ring") else dict(f)


def test_detector_ring_curve_and_levels(tmp_path, monkeypatch):
    """RR-3: the ring's curve merges the session's four points with the caller's two, vctrl rising; the levels of
    N T - Tref come from it; a ring that does not speed up with vctrl, or a false operating point, is refused."""
    import detector
    b = _FakeBench(tmp_path)
    pts = ((0.85, 780e6), (0.95, 820e6))
    monkeypatch.setattr(detector.spice, "run", _fake_run({}))
    v, f = detector.ring_curve(b, 3, 60, 8, pts)
    assert len(v) == len(detector.RING_DV) + 2 and np.all(np.diff(v) > 0) and f[list(v).index(0.85)] == 780e6
    for e, lv in zip((270e-12, -110e-12), detector.curve_levels((v, f), 8, (270e-12, -110e-12))):
        assert 8 / (780e6 + (lv - 0.85) * 400e6) - 10e-9 == pytest.approx(e, rel=1e-6)
    monkeypatch.setattr(detector.spice, "run", _fake_run({}, falling=True))
    with pytest.raises(detector.spice.SimError):
        detector.ring_curve(b, 3, 60, 8, pts)
    monkeypatch.setattr(detector.spice, "run", lambda deck, folder, name: {**_ring_figs(), "vmid0_2": 0.2})
    with pytest.raises(detector.spice.SimError):
        detector.ring_curve(b, 3, 60, 8, pts)


def test_detector_staircase_and_its_garbled_file(tmp_path):
    """Run 3's staircase holds each level LEVEL_CYCLES cycles, steps in the middle of a cycle and holds its last
    level (a B source's pwl would extend its last ramp); a missing or short curve file is refused."""
    import detector
    levels = (0.70, 0.75, 0.80)
    nums = [float(x) for x in detector.staircase(levels).split(",")]
    t, v = nums[0::2], nums[1::2]
    assert np.all(np.diff(t) > 0) and v[0] == 0 and v[-1] == pytest.approx(0.10) and v[-2] == pytest.approx(0.10)
    assert t[1] == pytest.approx(detector.T_FIRST + (0.5 + detector.LEVEL_CYCLES) * detector.TREF)
    with pytest.raises(detector.spice.SimError):
        detector.curve_figures(tmp_path / "none.txt")
    _injected_run(tmp_path / "c.txt", ERRS[:2], q0=2e-15, i_eff=230e-6, t_c=0.9e-9)
    (tmp_path / "c.txt").write_text("\n".join((tmp_path / "c.txt").read_text().splitlines()[:50]))
    with pytest.raises(detector.spice.SimError):
        detector.curve_figures(tmp_path / "c.txt")


class _FakeBench:
    """A corner object for the detector's driver: fill returns the template's name, no kit needed."""
    vdd = 1.8

    def __init__(self, folder):
        self.folder = folder

    def fill(self, template, **fields):
        assert template == "detector.sp" and {"VA", "VB", "T_FREE", "RUNS", "P2", "C0", "N1"} <= set(fields)
        return f"* {template}\n.end\n"


def test_detector_fails_a_false_or_missing_operating_point(tmp_path, monkeypatch):
    """A session whose vmid is missing or off 0.4..0.6 VDD fails (LR-7), as does one with no capacitance printed;
    the waveforms are never read then."""
    import detector
    b = _FakeBench(tmp_path)
    pts = ((0.85, 780e6), (0.95, 820e6))
    for figs in ({"vmid_step": 0.9, "c_loop_f": 2e-12}, {"vmid_free": 0.3, "vmid_step": 0.9, "c_loop_f": 2e-12},
                 {"vmid_free": 0.9, "vmid_step": 0.9}):
        monkeypatch.setattr(detector.spice, "run", _fake_run(figs))
        with pytest.raises(detector.spice.SimError):
            detector.measure_detector(b, 3, 60, 8, points=pts)


def test_detector_reads_its_session(tmp_path, monkeypatch):
    """With a good session the driver returns the figures of its two waveform files and the printed C."""
    import detector
    b = _FakeBench(tmp_path)
    folder = tmp_path / "detector"
    folder.mkdir()
    _free_run(folder / "detector_free.txt", 3e-9)
    _injected_run(folder / "detector_step.txt", ERRS, q0=2e-15, i_eff=230e-6, t_c=0.9e-9, kappa=0.05)
    monkeypatch.setattr(detector.spice, "run", _fake_run({"vmid_free": 0.9, "vmid_step": 0.9, "c_loop_f": 2.1e-12}))
    d = detector.measure_detector(b, 3, 60, 8, points=((0.85, 780e6), (0.95, 820e6)))
    assert d["c_loop_f"] == 2.1e-12 and d["i_eff_a"] == pytest.approx(230e-6, rel=1e-3)
    assert d["v_a_v"] < d["v_b_v"]


def test_walk_counts_after_s2():
    """The calibration walk's frequency comes from fb's crossings after selcnt's S2 (the start's handover), as the
    ring bench counts: both crossings are measured from S2's rise, which is printed (t_s2) with the point."""
    import model_bench as mb
    lines = mb.sweep_lines([(4, 80, None), (4, 112, None)], [("600", 0.8, 1.25), ("1.1 * $fv_0", 0.85, 1.2)])
    assert "v(xcore.xsel.s2)" in lines[0]
    s2 = [line for line in lines if line.startswith("meas tran ts2 ")]
    assert len(s2) == 2 and all("v(xcore.xsel.s2)=$&vh rise=1" in line for line in s2)
    counts = [line for line in lines if line.startswith(("meas tran ta ", "meas tran tb "))]
    assert len(counts) == 4 and all(line.endswith("from=$&ts2") for line in counts)
    # each point's S2 is measured before its crossings, after its own transient
    for i in range(2):
        tr = [k for k, line in enumerate(lines) if line.startswith("tran ")][i]
        k2 = [k for k, line in enumerate(lines) if line.startswith("meas tran ts2 ")][i]
        ka = [k for k, line in enumerate(lines) if line.startswith("meas tran ta ")][i]
        assert tr < k2 < ka
    assert any(line.startswith("print f_1 ") and "t_s2_1" in line for line in lines)


def _good_point_figs(mb, vdd=1.8):
    import corebench
    figs = {"f_0": 800.0, "vmid0_0": 0.9, "vmid_0": 0.9, "vc_0": 0.6}
    for j, k in enumerate(sorted(corebench.RESET_STATE)):
        figs[f"lg{j}_0"] = corebench.RESET_STATE[k] * vdd
    return figs


def test_false_points_logic_nodes():
    """LR-7 in the model bench's ring sessions: a point whose logic storage node is off its reset state at the
    operating point, or whose node was not printed (a garbled session), is false; a true point passes."""
    import corebench
    import model_bench as mb
    figs = _good_point_figs(mb)
    assert mb.false_points(figs, 1, 1.8) == []
    names = sorted(corebench.RESET_STATE)
    j = names.index("xcore.xsel.s2")
    off = dict(figs, **{f"lg{j}_0": 1.7})
    assert mb.false_points(off, 1, 1.8) == [0]
    missing = {k: v for k, v in figs.items() if k != f"lg{j}_0"}
    assert mb.false_points(missing, 1, 1.8) == [0]
    lines = mb.sweep_lines([(4, 80, None)], [("600", 0.8, 1.25)])
    assert all(f"v({k})" in lines[0] for k in names)
    assert any(line.startswith("print f_0 ") and f"lg{len(names) - 1}_0" in line for line in lines)


def test_ring_session_fails_on_false_point(monkeypatch):
    """No retry (design review of the calibrated loop, CR-5): a false operating point fails the session."""
    import model_bench as mb
    import spice

    class C:
        vdd = 1.8

        def fill(self, *a, **kw):
            return ""

        def run(self, deck, name):
            return dict(_good_point_figs(mb), vmid0_0=0.2)

    with pytest.raises(spice.SimError, match="false operating point"):
        mb.ring_session(C(), "cal_b4", [(4, 80, None)], [("600", 0.8, 1.25)])
    C.run = lambda self, deck, name: _good_point_figs(mb)
    assert mb.ring_session(C(), "cal_b4", [(4, 80, None)], [("600", 0.8, 1.25)]) == [(800e6, 0.9, 0.6)]

def test_the_detector_curve_at_n8_falls_back_without_run_3(monkeypatch):
    """The model bench's detector session at CURVE_N runs run 3 too; when that session fails, the session runs again
    without it (the model's terms), and the failure is returned for the bench to void det_curve (exit non-zero)."""
    import model_bench as mb
    import spice
    calls = []

    def fake(c, band, code, n, points=None, name="detector", curve=False):
        calls.append((name, curve))
        if curve:
            raise spice.SimError("run 3: Timestep too small")
        return dict(i_eff_a=2e-4, ref_kick=0.01, t_charge_s=0.8e-9, chain_delay_ns=6.0, c_loop_f=1.9e-12,
                    e_a_ps=-25.0, e_b_ps=-95.0)
    monkeypatch.setattr(mb.detector, "measure_detector", fake)
    chosen, pick = {8: (5, 57)}, {"_points": {8: ((0.9, 7.8e8), (1.0, 8.2e8))}}
    out = mb.block_det(None, chosen, pick, 8, curve=True)
    assert calls == [("det8", True), ("det8_nocurve", False)]
    assert out["det8_i_eff_ua"] == pytest.approx(200.0) and "Timestep too small" in out["_curve_failed"]
    calls.clear()
    out = mb.block_det(None, chosen, pick, 8)
    assert calls == [("det8", False)] and out["_curve_failed"] is None


def test_a_failed_detector_session_without_the_curve_fails_its_term(monkeypatch):
    import model_bench as mb
    import spice

    def fails(*a, **kw):
        raise spice.SimError("det7: vmid off")
    monkeypatch.setattr(mb.detector, "measure_detector", fails)
    with pytest.raises(spice.SimError, match="vmid off"):
        mb.block_det(None, {7: (5, 40)}, {"_points": {7: ((0.9, 7e8), (1.0, 7.4e8))}}, 7)


@pytest.mark.parametrize("what", ["bench", "bandwidth"])
def test_the_model_benchs_printing_of_notes_and_figures(what, monkeypatch, capsys, tmp_path):
    """main prints the bench's figures, then its notes (the detector's curve) as `note:` lines; the bandwidth check
    (the model fault's own test) prints its figures and verdict, with no notes."""
    import model_bench as mb

    def fake(corner, folder, noise_out=None, short=False, notes=None, det_curve=False):
        if notes is not None:
            notes.append("detector curve at N = 8 (error ps: charge fC, injected period ps): -110.0: -9.00, 1190.0")
        return {"bw6_mhz": 5.0, "bw7_mhz": 5.5, "bw8_mhz": 6.0, "bw_mhz": 6.0}, {}
    monkeypatch.setattr(mb, "bench", fake)
    rc = mb.main([what, "--corner", "tt", "--dir", str(tmp_path)])
    out = capsys.readouterr().out.splitlines()
    assert rc == 0 and "bw_mhz = 6" in out
    notes = [line for line in out if line.startswith("note: ")]
    assert notes == (["note: detector curve at N = 8 (error ps: charge fC, injected period ps): -110.0: -9.00, "
                      "1190.0"] if what == "bench" else [])
