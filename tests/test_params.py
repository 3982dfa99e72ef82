"""The one builder of the loop model's parameters (model/params.py, design review of the calibrated loop, CR-2): known
answers, garbled measurements, and the benches' builders giving equal parameters from the same measurements
(tests/cases/params_case.json)."""
import json
import math

import numpy as np
import pytest

import mdll
import params
from conftest import CASES


def case():
    """The fixed measurements: the model bench's block figures (its `got` layout) for N = 6, 7, 8."""
    raw = json.loads((CASES / "params_case.json").read_text())
    det = {int(n): dict(d, chain_step=tuple(np.asarray(x) for x in d["chain_step"])) for n, d in raw["det"].items()}
    got = dict(pick=dict(_f_pick={int(n): v for n, v in raw["pick"]["f_hz"].items()},
                         _kt={int(n): v for n, v in raw["pick"]["kt_rel_per_v"].items()},
                         _vmid={int(n): v for n, v in raw["pick"]["vmid_v"].items()}),
               cp=dict(_icp_a=tuple(raw["cp"]["icp_a"]), _leak_a=raw["cp"]["leak_a"]),
               pfd=dict(_t_ov_s=raw["pfd"]["t_ov_s"], _offset_s=raw["pfd"]["offset_s"]),
               det=dict(_det=det))
    return raw, got


def meas_of(raw, n):
    """meas for N written out by hand from the case, key by key."""
    d = raw["det"][str(n)]
    icp = 0.5 * sum(raw["cp"]["icp_a"])
    return dict(f0_hz=raw["pick"]["f_hz"][str(n)], kt_rel_per_v=raw["pick"]["kt_rel_per_v"][str(n)],
                vmid_v=raw["pick"]["vmid_v"][str(n)], icp_up_a=raw["cp"]["icp_a"][0], icp_dn_a=raw["cp"]["icp_a"][1],
                leak_a=raw["cp"]["leak_a"], c_loop_f=d["c_loop_f"], t_ov_s=raw["pfd"]["t_ov_s"],
                offset_s=raw["pfd"]["offset_s"], pfd_gain=d["i_eff_a"] / icp, ref_kick=d["ref_kick"],
                t_charge_s=d["t_charge_s"], chain_step=tuple(np.asarray(x) for x in d["chain_step"]))


def same_params(p, q):
    """Two LoopParams equal field by field (arrays element by element)."""
    for k, v in vars(p).items():
        w = getattr(q, k)
        if isinstance(v, tuple):
            assert all(np.array_equal(a, b) for a, b in zip(v, w)), k
        else:
            assert v == w, k


@pytest.mark.parametrize("n", [6, 7, 8])
def test_builder_puts_each_measurement_in_its_place(n):
    raw, _ = case()
    m = meas_of(raw, n)
    p = params.loop_params(n, m, raw["vdd_v"])
    assert p.n == n and p.fref_hz == 100e6 and p.vdd_v == raw["vdd_v"]
    for k in ("f0_hz", "kt_rel_per_v", "vmid_v", "icp_up_a", "icp_dn_a", "leak_a", "c_loop_f", "t_ov_s", "offset_s",
              "pfd_gain", "ref_kick", "t_charge_s"):
        assert getattr(p, k) == m[k], k
    fit = params.chain_fit(m["chain_step"])[2]          # the chain's measured response goes in through its fit
    assert all(np.array_equal(a, b) for a, b in zip(p.chain_step, fit)) and p.tau_chain_s == 0.0
    assert (p.vctrl_lo_v, p.vctrl_hi_v, p.window_frac) == (0.5, 1.3, 0.25)
    assert not p.noise.on()
    # G times the pump's mean current is the detector's charge per unit of error
    assert p.pfd_gain * 0.5 * (p.icp_up_a + p.icp_dn_a) == pytest.approx(raw["det"][str(n)]["i_eff_a"], rel=1e-12)


@pytest.mark.parametrize("n", [6, 7, 8])
def test_model_bench_builds_what_the_builder_builds(n):
    """The model bench's builder (benches/model_bench.py loop_meas, then loop_params) gives the parameters that the
    same measurements give written out by hand."""
    import model_bench as mb
    raw, got = case()
    same_params(params.loop_params(n, mb.loop_meas(got, n), raw["vdd_v"]),
                params.loop_params(n, meas_of(raw, n), raw["vdd_v"]))


def test_measured_gathers_the_same_meas():
    """params.measured (what each bench calls with its block figures by name) gives meas_of's dict."""
    raw, got = case()
    det = got["det"]["_det"][8]
    m = params.measured(f0_hz=raw["pick"]["f_hz"]["8"], kt_rel_per_v=raw["pick"]["kt_rel_per_v"]["8"],
                        vmid_v=raw["pick"]["vmid_v"]["8"], icp_up_a=raw["cp"]["icp_a"][0],
                        icp_dn_a=raw["cp"]["icp_a"][1], leak_a=raw["cp"]["leak_a"], c_loop_f=det["c_loop_f"],
                        t_ov_s=raw["pfd"]["t_ov_s"], offset_s=raw["pfd"]["offset_s"], det=det)
    same_params(params.loop_params(8, m, raw["vdd_v"]), params.loop_params(8, meas_of(raw, 8), raw["vdd_v"]))


def test_the_model_runs_on_the_case():
    """The case's model steps and settles: g inside (0, 1) at every N (the model bench's step_gain)."""
    import model_bench as mb
    raw, got = case()
    for n in (6, 7, 8):
        g = mb.step_gain(params.loop_params(n, mb.loop_meas(got, n), raw["vdd_v"]))
        assert 0 < g < 1


def test_one_pole_in_place_of_the_step():
    raw, _ = case()
    m = meas_of(raw, 8)
    del m["chain_step"]
    p = params.loop_params(8, dict(m, tau_chain_s=2.7e-9), raw["vdd_v"])
    assert p.chain_step is None and p.tau_chain_s == 2.7e-9


def test_the_rings_curve_in_place_of_the_line():
    """RR-3: the detector bench's ring curve (vctrl, f) goes to the model as f / f0; the model's ring then runs on it,
    its end segments extended, and without it on the line 1 + kt (vctrl - vmid)."""
    import mdll
    raw, _ = case()
    m = meas_of(raw, 8)
    f0, vm = m["f0_hz"], m["vmid_v"]
    v = np.array([vm - 0.1, vm, vm + 0.1, vm + 0.2])
    f = f0 * np.array([0.97, 1.0, 1.04, 1.10])                       # the gain rising with vctrl, as at ss
    p = params.loop_params(8, dict(m, kt_curve=(v, f)), raw["vdd_v"])
    assert np.allclose(p.kt_curve[1], f / f0)                       # its own f at vmid is f0 here
    assert mdll.ring_freq_rel(p, vm + 0.15) == pytest.approx(1.07)
    assert mdll.ring_freq_rel(p, vm + 0.3) == pytest.approx(1.16)    # the last segment extended
    q = params.loop_params(8, m, raw["vdd_v"])
    assert q.kt_curve is None
    det = dict(ring_curve=(v, f), chain_step=m["chain_step"], t_charge_s=1e-9, i_eff_a=2e-4, ref_kick=0.05)
    assert "kt_curve" not in params.detector_terms(det, 1.6e-4, 1.6e-4)       # measured, not passed (RR-3)
    for bad in ((v[::-1], f), (v, -f), (v[:2], f), "curve", (v, f * np.nan)):
        with pytest.raises(ValueError):
            params.loop_params(8, dict(m, kt_curve=bad), raw["vdd_v"])


def test_the_detectors_curve_in_place_of_g():
    """RR-3: the detector's curve (each comparison's error and charge) becomes the model's PFD: the charge's quadratic
    fit over Icp, zero at -offset; the model's verdict follows it, and a curve that falls, or too few points, is
    refused."""
    import mdll
    raw, _ = case()
    m = meas_of(raw, 8)
    icp = 0.5 * (m["icp_up_a"] + m["icp_dn_a"])
    e = np.linspace(-110e-12, 220e-12, 12)
    q = 3e-15 + icp * (1.4 * e - 1.2e9 * e ** 2)                      # the gain falling at large errors
    p = params.loop_params(8, dict(m, pfd_curve=(e, q)), raw["vdd_v"])
    ec, wc = p.pfd_curve
    assert ec[0] == pytest.approx(-110e-12) and ec[-1] == pytest.approx(220e-12) and len(ec) == params.PFD_GRID
    x = 150e-12
    want = 1.4 * x - 1.2e9 * x ** 2 - (1.4 * -m["offset_s"] - 1.2e9 * m["offset_s"] ** 2)
    assert mdll.pfd_correction_s(p, x + m["offset_s"]) == pytest.approx(want, rel=0.02)
    assert mdll.pfd_correction_s(p, 0.0) == pytest.approx(0.0, abs=1e-12)     # linear between grid points
    for bad in ((e, -q), (e[:3], q[:3]), (e, q * np.nan), "curve"):
        with pytest.raises(ValueError):
            params.loop_params(8, dict(m, pfd_curve=bad), raw["vdd_v"])


@pytest.mark.parametrize("garble", ["missing", "unknown", "both_chains", "no_chain", "nan", "inf", "text", "bool",
                                    "none", "chain_short", "chain_ragged", "chain_nan", "chain_text", "not_a_dict",
                                    "negative_icp", "kick_too_big"])
def test_garbled_measurements_raise(garble):
    raw, _ = case()
    m = meas_of(raw, 8)
    if garble == "missing":
        del m["leak_a"]
    elif garble == "unknown":
        m["icp_a"] = 1e-4
    elif garble == "both_chains":
        m["tau_chain_s"] = 1e-9
    elif garble == "no_chain":
        del m["chain_step"]
    elif garble == "nan":
        m["kt_rel_per_v"] = math.nan
    elif garble == "inf":
        m["c_loop_f"] = math.inf
    elif garble == "text":
        m["t_ov_s"] = "0.3n"
    elif garble == "bool":
        m["offset_s"] = True
    elif garble == "none":
        m["pfd_gain"] = None
    elif garble == "chain_short":
        m["chain_step"] = ([0.0], [0.0])
    elif garble == "chain_ragged":
        m["chain_step"] = ([0.0, 1e-9, 2e-9], [0.0, 1.0])
    elif garble == "chain_nan":
        m["chain_step"] = ([0.0, 1e-9], [0.0, math.nan])
    elif garble == "chain_text":
        m["chain_step"] = "step"
    elif garble == "not_a_dict":
        m = list(m.items())
    elif garble == "negative_icp":
        m["icp_up_a"] = -1e-4
    elif garble == "kick_too_big":
        m["ref_kick"] = 0.7
    with pytest.raises(ValueError):
        params.loop_params(8, m, raw["vdd_v"])


@pytest.mark.parametrize("garble", ["missing", "zero_icp", "text"])
def test_garbled_detector_terms_raise(garble):
    raw, got = case()
    det = dict(got["det"]["_det"][8])
    icp = raw["cp"]["icp_a"]
    if garble == "missing":
        del det["t_charge_s"]
    elif garble == "zero_icp":
        icp = (0.0, 0.0)
    else:
        det["i_eff_a"] = "230u"
    with pytest.raises(ValueError):
        params.detector_terms(det, *icp)


def test_builder_rejects_a_garbled_supply_or_n():
    raw, _ = case()
    with pytest.raises(ValueError):
        params.loop_params(8, meas_of(raw, 8), math.nan)
    with pytest.raises(ValueError):
        params.loop_params(9, meas_of(raw, 8), raw["vdd_v"])
    assert isinstance(params.loop_params(8, meas_of(raw, 8), raw["vdd_v"]), mdll.LoopParams)


def test_bandwidth_check_reads_the_locked_row(tmp_path):
    """The model fault's own test judges by the specification's bandwidth row (2 to 10 MHz), and a limits file
    without that row stops it."""
    import model_bench as mb
    assert mb.bandwidth_limits() == (2.0, 10.0)
    bad = tmp_path / "limits.toml"
    bad.write_text('[[spec]]\nname = "jitter"\nmax = 8\n')
    with pytest.raises(RuntimeError):
        mb.bandwidth_limits(bad)
    assert mb.outside_band({6: 4.2, 7: 4.3, 8: 4.7}, 2.0, 10.0) == {}
    assert set(mb.outside_band({6: 1.2, 7: 4.3, 8: 10.5}, 2.0, 10.0)) == {6, 8}
    assert set(mb.outside_band({6: math.nan, 7: None, 8: 2.0}, 2.0, 10.0)) == {6, 7}


def test_chain_fit_finds_a_known_delay_and_pole():
    """A delay of 4.5 ns and a pole of 4 ns sampled at the ring's periods (1.25 ns): the fit finds both on its grid;
    with a pattern of +-0.3 repeating every 5 periods laid on it (as the free ring's own period pattern lies on the
    detector's samples) within 0.6 and 1 ns. Its table starts at 0 and ends settled."""
    t = np.arange(0, 28) * 1.25e-9
    s = np.where(t < 4.5e-9, 0.0, 1 - np.exp(-np.maximum(t - 4.5e-9, 0) / 4e-9))
    td, tau, (tt, ss) = params.chain_fit((t, s))
    assert td == pytest.approx(4.5e-9, abs=0.01e-9) and tau == pytest.approx(4e-9, abs=0.01e-9)
    assert tt[0] == 0 and ss[0] == 0 and ss[-1] == pytest.approx(1, abs=0.01) and np.all(np.diff(ss) >= 0)
    td, tau, _ = params.chain_fit((t, s + 0.3 * np.sin(2 * np.pi * np.arange(len(t)) / 5)))
    assert td == pytest.approx(4.5e-9, abs=0.6e-9) and tau == pytest.approx(4e-9, abs=1e-9)


def test_chain_fit_refuses_a_response_it_cannot_fit():
    with pytest.raises(ValueError):
        params.chain_fit((np.arange(5) * 1e-9, np.array([0, np.nan, 0.5, 0.8, 1.0])))
