"""The match bench's arithmetic (benches/match_bench.py): known answers and garbled inputs."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import match_bench as mb  # noqa: E402

HEADER = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.include x.spice\n.option seed=1\n.temp 27\n"


def test_mismatch_header_seeds():
    h = mb.mismatch_header(HEADER, 7)
    assert ".param MC_MM_SWITCH=1" in h and "MC_MM_SWITCH=0" not in h
    assert h.count("seed=") == 1 and h.rstrip().endswith(".option seed=7")
    h0 = mb.mismatch_header(HEADER, 0)
    assert ".param MC_MM_SWITCH=0" in h0 and "seed=" not in h0 and ".option" not in h0
    h2 = mb.mismatch_header(HEADER.replace(".option seed=1", ".option seed=1 reltol=1e-4"), 3)
    assert ".option reltol=1e-4" in h2 and h2.count("seed=") == 1


@pytest.mark.parametrize("bad", ["* no switch\n.temp 27\n",
                                 ".param MC_MM_SWITCH=0\n.param MC_MM_SWITCH=0\n"])
def test_mismatch_header_garbled(bad):
    with pytest.raises(ValueError):
        mb.mismatch_header(bad, 3)


@pytest.mark.parametrize("seed", [-1, 2.5, "3"])
def test_mismatch_header_bad_seed(seed):
    with pytest.raises(ValueError):
        mb.mismatch_header(HEADER, seed)


def test_pump_worst_point_in_window():
    v = np.round(np.arange(0.8, 1.0001, 0.01), 4)
    iup = np.full_like(v, 200e-6)
    idn = np.full_like(v, 200e-6)
    idn[3] = 196e-6                                  # 2.02 % at 0.83 V
    idn[15] = 205e-6                                 # -2.47 % at 0.95 V: the worst
    f = mb.pump_figures(v, iup, idn, 0.9)
    assert f["mismatch_max_pct"] == pytest.approx(100 * 5 / 202.5)
    assert f["mismatch_worst_pct"] == pytest.approx(-100 * 5 / 202.5)
    assert f["v_worst_v"] == pytest.approx(0.95)
    assert f["icp_a"] == pytest.approx(200e-6)
    assert (f["iup_w_a"], f["idn_w_a"]) == (200e-6, 205e-6)


def test_pump_ignores_points_outside_window():
    v = np.round(np.arange(0.7, 1.1001, 0.01), 4)
    iup = np.full_like(v, 100e-6)
    idn = iup.copy()
    idn[0] = 50e-6                                   # 0.7 V: outside 0.9 +-0.1
    idn[20] = 101e-6                                 # 0.9 V
    f = mb.pump_figures(v, iup, idn, 0.9)
    assert f["mismatch_max_pct"] == pytest.approx(100 * 1 / 100.5)
    assert f["icp_a"] == pytest.approx(100.5e-6)


@pytest.mark.parametrize("case", ["nan", "short", "backwards", "negative", "narrow", "shape"])
def test_pump_garbled(case):
    v = np.round(np.arange(0.8, 1.0001, 0.01), 4)
    iup, idn = np.full_like(v, 1e-4), np.full_like(v, 1e-4)
    if case == "nan":
        idn[4] = np.nan
    elif case == "short":
        v, iup, idn = v[:2], iup[:2], idn[:2]
    elif case == "backwards":
        v = v[::-1]
    elif case == "negative":
        idn = -idn
    elif case == "narrow":
        v = np.round(np.arange(0.85, 0.95001, 0.01), 4)
        iup, idn = iup[:len(v)], idn[:len(v)]
    elif case == "shape":
        idn = idn[:-1]
    with pytest.raises(ValueError):
        mb.pump_figures(v, iup, idn, 0.9)


def test_sigma_known():
    assert mb.sigma_pct([90, 110]) == pytest.approx(100 * math.sqrt(200) / 100)
    assert mb.sigma_pct([5, 5, 5]) == 0.0


@pytest.mark.parametrize("bad", [[1.0], [], [1.0, float("nan")], [-1.0, -2.0], [[1.0, 2.0], [3.0, 4.0]]])
def test_sigma_garbled(bad):
    with pytest.raises(ValueError):
        mb.sigma_pct(bad)


def test_line_and_spe_at_verdict():
    x = np.array([-60.0, 0.0, 60.0])
    assert mb.line_at(x, 2 * x + 3, 10)[0] == pytest.approx(23.0)
    devs = np.zeros((3, 8))
    devs[:, 7] = 7.0 + 0.5 * x                       # the injected period: 7 ps at a zero verdict, +0.5 ps a ps
    devs[:, 0] = -1.0
    assert mb.spe_at(x, devs, 0.0) == pytest.approx(7.0 * 8 / 7)
    assert mb.spe_at(x, devs, -20.0) == pytest.approx(3.0 * 8 / 7)


@pytest.mark.parametrize("case", ["narrow", "one", "nan", "columns"])
def test_spe_garbled(case):
    x = np.array([-60.0, 0.0, 60.0])
    devs = np.zeros((3, 8))
    if case == "narrow":
        x = np.array([0.0, 5.0, 10.0])
    elif case == "one":
        x, devs = x[:1], devs[:1]
    elif case == "nan":
        devs[1, 2] = np.nan
    elif case == "columns":
        devs = devs[:, :7]
    with pytest.raises(ValueError):
        mb.spe_at(x, devs, 0.0)


def test_spe_sum():
    # nominal 20 ps; the seed's pump shifts the lock by +3 ps against the nominal's +1, its path by -6 against -2:
    # the shift is (3 - 1) + (-6 + 2) = -2 ps, so 22 ps
    assert mb.spe_sum_ps(20.0, 3.0, 1.0, -6.0, -2.0) == pytest.approx(22.0)
    assert mb.spe_sum_ps(20.0, 1.0, 1.0, -2.0, -2.0) == pytest.approx(20.0)


@pytest.mark.parametrize("args", [(-1.0, 0, 0, 0, 0), (20.0, float("nan"), 0, 0, 0), (20.0, 0, 0, "1", 0),
                                  (float("inf"), 0, 0, 0, 0)])
def test_spe_sum_garbled(args):
    with pytest.raises(ValueError):
        mb.spe_sum_ps(*args)


def test_detector_figures_known():
    rows = []
    for v in (-60.0, 0.0, 60.0):
        rows.append(dict(pfd_ps=v, ph_ps=2.0 + 0.8 * v, w_up_ps=300.0 + max(v, 0), w_dn_ps=300.0 + max(-v, 0),
                         dev_out_r=np.zeros(8), dev_out_f=np.zeros(8)))
    f = mb.detector_figures(rows)
    assert f["offset_ps"] == pytest.approx(2.0)
    assert f["pfd_gain"] == pytest.approx(1.25)
    assert f["t_ov_ps"] == pytest.approx(300.0)


def test_detector_figures_garbled():
    row = dict(pfd_ps=0.0, ph_ps=0.0, w_up_ps=300.0, w_dn_ps=300.0, dev_out_r=np.zeros(8), dev_out_f=np.zeros(8))
    with pytest.raises(ValueError):
        mb.detector_figures([row, row])                   # too few injections
    rows = [dict(row, pfd_ps=v, ph_ps=-v) for v in (-60.0, 0.0, 60.0)]
    with pytest.raises(ValueError):
        mb.detector_figures(rows)                         # the verdict against the error's sign


def test_seed_meas_is_the_shared_builders(tmp_path):
    """On the shared case (tests/cases/params_case.json, N = 8), the nominal seed's measurements through the match
    bench's seed_meas equal params.measured's, and give the same loop parameters (CR-2: one builder)."""
    import json
    import params
    case = json.loads((Path(__file__).resolve().parent / "cases" / "params_case.json").read_text())
    vdd, det = case["vdd_v"], case["det"]["8"]
    iup, idn = case["cp"]["icp_a"]
    pump = dict(icp_a=(iup + idn) / 2, iup_a=iup, idn_a=idn, leak_a=case["cp"]["leak_a"])
    d = dict(f_free_mhz=case["pick"]["f_hz"]["8"] / 1e6, t_ov_ps=case["pfd"]["t_ov_s"] * 1e12,
             offset_ps=case["pfd"]["offset_s"] * 1e12, pfd_gain=1.1)
    nominal = dict(det=det, kt_rel_per_v=case["pick"]["kt_rel_per_v"]["8"], icp_a=pump["icp_a"], pfd_gain_match=1.1)
    got = mb.seed_meas(pump, d, nominal, vdd)
    want = params.measured(f0_hz=case["pick"]["f_hz"]["8"], kt_rel_per_v=case["pick"]["kt_rel_per_v"]["8"],
                           vmid_v=vdd / 2, icp_up_a=iup, icp_dn_a=idn, leak_a=case["cp"]["leak_a"],
                           c_loop_f=det["c_loop_f"], t_ov_s=case["pfd"]["t_ov_s"], offset_s=case["pfd"]["offset_s"],
                           det=det)
    assert set(got) == set(want)
    for k in want:
        if k == "chain_step":
            assert all(np.array_equal(a, b) for a, b in zip(got[k], want[k]))
        else:
            assert got[k] == pytest.approx(want[k], rel=1e-12)
    assert vars(params.loop_params(8, got, vdd)).keys() == vars(params.loop_params(8, want, vdd)).keys()
    # a seed with 10 % more current and a 5 % larger verdict gain: G scales by 1.05, the currents are the seed's
    seed = dict(pump, icp_a=1.1 * pump["icp_a"], iup_a=1.1 * iup, idn_a=1.1 * idn)
    g = mb.seed_meas(seed, dict(d, pfd_gain=1.155), nominal, vdd)
    assert g["pfd_gain"] == pytest.approx(1.05 * want["pfd_gain"])
    assert g["icp_up_a"] == pytest.approx(1.1 * iup)


_OP_LOG = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                       1.71
xcore.ref_p                            {refp}
xcore.ref_n                            1.28415
vdd#branch                            -5.3e-11

 Reference value :  0.00000e+00
"""


def test_false_op_flags_a_node_off_the_rails():
    good = _OP_LOG.format(refp="0.374")
    bad = _OP_LOG.format(refp="-6.37767")
    assert mb.false_op(good * 2, 1.71, 2) is None
    assert "xcore.ref_p" in mb.false_op(good + bad, 1.71, 2)


def test_false_op_fails_when_it_cannot_check():
    with pytest.raises(ValueError):
        mb.false_op(_OP_LOG.format(refp="0.374"), 1.71, 2)      # one operating point printed, two expected
    with pytest.raises(ValueError):
        mb.false_op("no table here", 1.71, 1)


def test_watched_run_stops_on_a_false_first_operating_point(tmp_path, monkeypatch):
    """spice's watched run: a log whose first operating point has a node at -6.4 V stops the run at once (Stopped),
    and a true one lets it finish."""
    import spice
    import subprocess
    import time
    monkeypatch.setattr(spice, "WATCH_POLL_S", 0.05)
    table = ("Initial Transient Solution\n--------------------------\n\nNode                                   Voltage\n"
             "----                                   -------\nvdd                                       1.8\n"
             "ref_p                                  {v}\nv1#branch                            -0.001\n\n")
    c = mb.Corner.__new__(mb.Corner)
    c.vdd = 1.8

    def go(v, name):
        script = f"import sys, time\nsys.stdout.write({table.format(v=v)!r})\nsys.stdout.flush()\ntime.sleep(0.5)\n"
        log = tmp_path / f"{name}.log"
        t0 = time.monotonic()
        with open(log, "w") as fh:
            try:
                return spice._run_watched([sys.executable, "-c", script], tmp_path, fh, None, log, name,
                                          c._first_op_watch), time.monotonic() - t0
            except subprocess.TimeoutExpired:
                raise AssertionError("the poll must not end the run")
    assert go(0.37, "true")[0] == 0
    with pytest.raises(spice.Stopped, match="ref_p at -6.4"):
        go(-6.4, "false")
