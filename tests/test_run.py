"""The loop bench's analysis (benches/run.py) on synthetic runs of known answer, and the runs it must reject (LR-5).

The edge lists are tests/cases/loop_*.edges, written by tests/cases/make_cases.py (loop_case): a 100 MHz reference
with a reference step, a ring restarted on each reference edge whose error at the PFD decays as
c[k+1] = (1 - g) c[k], clkout one fixed delay behind the ring, the PFD's up and dn pulses, vctrl, a constant core
current. One test turns the good run into waveforms in the loop deck's wrdata layout (in a temporary folder) to test
the reduction of waveforms to edges. Nothing is simulated.
"""
import math

import numpy as np
import pytest

import make_cases as mc
import measure
import corebench
import run
from conftest import load_edges

N = mc.N
VDD = 1.8
RAMP = 40e-12
DT = 10e-12
ICP = (mc.LOOP_ICP, mc.LOOP_ICP)


def analyse(edges, **kw):
    kw = {"n": N, "step_at": mc.LOOP_STEP_AT, "icp_a": ICP, "vdd": VDD, **kw}
    return run.analyse_edges(edges, mc.LOOP_T_EDGE1, **kw)


def pfd_sequence(e0=mc.LOOP_E0, step=mc.LOOP_STEP):
    """The correction c[k] at each comparison (index k = reference edge), as loop_case makes it."""
    c = np.zeros(mc.LOOP_CYCLES)
    c[1] = e0
    for i in range(2, mc.LOOP_CYCLES):
        c[i] = (1 - mc.LOOP_G) * c[i - 1] - (step if i == mc.LOOP_STEP_AT else 0.0)
    return c


@pytest.fixture(scope="module")
def good():
    return analyse(load_edges("loop_good.edges"))


# ------------------------------------------------------------------------------------------- a good run

def test_good_run_passes(good):
    figs, fails, _ = good
    assert fails == []
    assert "lock_ns" in figs
    assert figs["lock_fast_at_ns"] <= figs["spe_from_ns"]             # the static error is read after lock
    assert figs["spe_from_ns"] == pytest.approx(((mc.LOOP_CYCLES - 21) / mc.FREF + mc.LOOP_STEP) * 1e9)  # last 20


def test_first_settled_and_step_error(good):
    figs, _, _ = good
    c = pfd_sequence()
    settled = np.mean(c[-20:]) + mc.LOOP_SKEW                           # the window's 20 comparisons
    assert figs["first_err_raw_ps"] == pytest.approx((mc.LOOP_E0 + mc.LOOP_SKEW) * 1e12, abs=1e-3)
    assert figs["settled_err_ps"] == pytest.approx(settled * 1e12, abs=1e-3)
    dev = np.max(np.abs(c[-20:] + mc.LOOP_SKEW - settled))              # the window's widest comparison
    assert figs["settled_dev_ps"] == pytest.approx(dev * 1e12, abs=1e-3)
    assert figs["first_err_ps"] == pytest.approx((mc.LOOP_E0 + mc.LOOP_SKEW - settled) * 1e12, abs=1e-3)
    step_err = c[mc.LOOP_STEP_AT] + mc.LOOP_SKEW - settled
    assert figs["step_err_ps"] == pytest.approx(step_err * 1e12, abs=1e-3)
    assert figs["step_err_ps"] <= -100


def test_lock_times_count_from_the_cycle_that_shows_the_error(good):
    figs, _, _ = good
    c = pfd_sequence()
    js = mc.LOOP_STEP_AT
    settled = np.mean(c[-20:])                                          # one settled error for both locks
    k = next(i for i in range(1, js) if np.all(np.abs(c[i:js] - settled) <= 10e-12))
    assert figs["lock_slow_ns"] == pytest.approx(k / mc.FREF * 1e9, abs=1e-3)     # from the ring's start edge
    j = next(i for i in range(js, mc.LOOP_CYCLES) if np.all(np.abs(c[i:] - settled) <= 10e-12))
    # from the reference edge before the step's (the edges from the step's on are mc.LOOP_STEP later)
    assert figs["lock_fast_ns"] == pytest.approx(((j - js + 1) / mc.FREF + mc.LOOP_STEP) * 1e9, abs=1e-3)
    assert figs["lock_ns"] == max(figs["lock_slow_ns"], figs["lock_fast_ns"])


def test_g_comes_from_the_pump_pulses(good):
    figs, _, _ = good
    assert figs["step_g"] == pytest.approx(mc.LOOP_G, abs=1e-6)
    assert figs["step_g_decay"] == pytest.approx(mc.LOOP_G, abs=1e-5)      # the decay fit of a geometric decay
    assert figs["step_bw_mhz"] == pytest.approx(-math.log(1 - mc.LOOP_G) * 100 / (2 * math.pi), abs=1e-4)
    assert figs["t_ov_loop_ns"] == pytest.approx(mc.LOOP_T_OV * 1e9, abs=1e-6)
    assert abs(figs["q_net_fc"]) < figs["q_tol_fc"]
    assert figs["pfd_verdict_ps"] == pytest.approx(np.mean(pfd_sequence()[-20:]) * 1e12, abs=1e-6)
    assert figs["pfd_verdict_end_ps"] == pytest.approx(np.mean(pfd_sequence()[-10:]) * 1e12, abs=1e-6)
    assert figs["q_tol_fc"] == pytest.approx(mc.LOOP_ICP * 10e-12 * 1e15)


def test_count_power_vctrl_and_static_error(good):
    figs, _, _ = good
    assert figs["fout_mhz"] == pytest.approx(800.0, abs=1e-6)
    assert figs["power_mw"] == pytest.approx(mc.LOOP_I_CORE * VDD * 1e3, rel=1e-9)
    assert figs["vctrl_lo_v"] == run.VCTRL_LO and figs["vctrl_hi_v"] == run.VCTRL_HI
    assert run.VCTRL_LO <= figs["vctrl_min_v"] <= figs["vctrl_max_v"] <= run.VCTRL_HI
    # each cycle's injected period is short by the ring's error at the mux inputs, on both edges: the mean of
    # that error's size over the window's 20 comparisons (edges 26 to 45, the cycles from edges 25 to 44)
    want = np.mean(np.abs(mc.LOOP_SKEW + pfd_sequence()[-20:])) * 1e12
    assert figs["spe_rise_ps"] == pytest.approx(want, abs=1e-3)
    # falls: their groups are cut one comparison earlier (edges 24 to 43) and the period across a cycle boundary
    # carries half the change of period between the cycles
    assert figs["spe_fall_ps"] == pytest.approx(want, abs=0.5)
    assert figs["spe_ps"] == max(figs["spe_rise_ps"], figs["spe_fall_ps"])
    assert figs["spur_dbc"] == max(figs["spur_rise_dbc"], figs["spur_fall_dbc"])


# ------------------------------------------------------------------------------------------- runs to reject

def test_falling_edge_only_error_is_seen():
    figs, _, _ = analyse(load_edges("loop_fall_only.edges"))
    assert figs["spe_rise_ps"] < 25                              # rising edges alone would pass the row
    assert figs["spe_fall_ps"] > N / (N - 1) * mc.LOOP_FALL_D * 1e12 - 10
    assert figs["spe_ps"] == figs["spe_fall_ps"] > 25            # the row fails on it
    assert figs["spur_dbc"] == figs["spur_fall_dbc"] > -32


def test_a_28_ps_start_fails_the_run():
    figs, fails, _ = analyse(load_edges("loop_start28.edges"))
    c = pfd_sequence(e0=mc.LOOP_START_SMALL)
    assert figs["first_err_ps"] == pytest.approx((c[1] - np.mean(c[-20:])) * 1e12, abs=1e-3)
    assert figs["first_err_ps"] < 35
    assert any(f.startswith("start:") for f in fails)
    assert "lock_ns" not in figs


def test_a_railed_vctrl_fails_the_run():
    figs, fails, _ = analyse(load_edges("loop_vctrl_railed.edges"))
    assert figs["vctrl_min_v"] == pytest.approx(mc.LOOP_RAIL_V)
    assert any(f.startswith("vctrl:") for f in fails)
    assert "lock_ns" not in figs


def test_a_drifting_vctrl_fails_the_run():
    figs, fails, _ = analyse(load_edges("loop_vctrl_drift.edges"))
    # C dv a cycle, with the pump's charge of the step's tail in the window (edges 25 to 45)
    c = pfd_sequence()
    want = mc.LOOP_C * mc.LOOP_DRIFT_V + mc.LOOP_ICP * np.mean(c[mc.LOOP_CYCLES - 21:mc.LOOP_CYCLES - 1])
    assert figs["q_net_fc"] == pytest.approx(want * 1e15, abs=0.01)
    assert any(f.startswith("pump:") for f in fails)
    assert "lock_ns" not in figs


def test_a_lock_after_the_windows_start_withholds_the_static_error():
    """Static phase error and spur read on cycles still acquiring are not the static error (the ss run of commit
    088d6d6 read from 100 ns and locked at 210 ns): spe_ps and spur_dbc are withheld, so their rows fail; the
    per-edge figures stay for the record. Here the loop is slow after the step."""
    figs, fails, _ = analyse(load_edges("loop_slow_lock.edges"))
    assert figs["lock_fast_at_ns"] > figs["spe_from_ns"] == pytest.approx(((mc.LOOP_CYCLES - 21) / mc.FREF
                                                                           + mc.LOOP_STEP_WIDE) * 1e9)
    assert figs["lock_slow_ns"] < mc.LOOP_STEP_AT / mc.FREF * 1e9
    assert "spe_ps" not in figs and "spur_dbc" not in figs
    assert figs["spe_withheld"] == 1.0
    assert "spe_rise_ps" in figs and "spur_rise_dbc" in figs
    assert not any(f.startswith("static phase error and spur:") for f in fails)


def test_a_step_under_100_ps_fails_the_run():
    figs, fails, _ = analyse(load_edges("loop_step50.edges"))
    c = pfd_sequence(step=mc.LOOP_STEP_SMALL)
    assert figs["step_err_ps"] == pytest.approx((c[mc.LOOP_STEP_AT] - np.mean(c[-20:])) * 1e12, abs=1e-3)
    assert figs["step_err_ps"] > -mc.LOOP_STEP_SMALL * 1e12 - 5
    assert any(f.startswith("step:") for f in fails)
    assert "lock_ns" not in figs


def test_no_ring_is_an_error():
    e = load_edges("loop_good.edges")
    e["fb_rise"] = e["fb_rise"][:40]                             # the ring stops after 5 cycles
    with pytest.raises(measure.MeasureError, match="not running"):
        analyse(e)


def test_no_pfd_comparison_fails_the_run():
    e = load_edges("loop_good.edges")
    for k in ("up_rise", "up_fall", "dn_rise", "dn_fall"):
        e[k] = e[k][:20]                                          # the PFD stops comparing
    _, fails, _ = analyse(e)
    assert any(f.startswith("pump:") for f in fails)


def test_a_run_too_short_is_an_error():
    e = load_edges("loop_good.edges")
    e["ref_rise"] = e["ref_rise"][:mc.LOOP_STEP_AT + 20]             # the window would reach back to the step
    with pytest.raises(measure.MeasureError, match="reference edges"):
        analyse(e)


# ------------------------------------------------------------------------------------------- the operating point

def test_the_false_operating_point_of_lr7_fails():
    volts = {"vdd": 1.71, "xcore.vmid": -6.06, "vctrl": -1.58, "xcore.xbias.vb": 57.4, "clkout": 0.0}
    figs, _, fails = corebench.check_op(volts, 1.71)
    assert figs["op_vmax_v"] == 57.4 and figs["op_vmin_v"] == -6.06
    assert len(fails) == 4                                        # rails, vmid, vctrl, logic nodes missing


def reset_logic(vdd):
    return {k: v * vdd for k, v in corebench.RESET_STATE.items()}


def test_a_true_operating_point_passes():
    volts = {"vdd": 1.8, "xcore.vmid": 0.9, "vctrl": 0.9, "xcore.x": 1.95, "xcore.y": -0.2, **reset_logic(1.8)}
    figs, _, fails = corebench.check_op(volts, 1.8)
    assert fails == []
    assert figs["op_vmid_v"] == 0.9 and figs["op_vctrl_v"] == 0.9 and figs["op_logic_ok"] == 1


def test_a_latch_in_its_other_state_fails():
    """LR-7 for the logic: selcnt's S2 latch set at the operating point (the state that gmin stepping once chose)."""
    volts = {"xcore.vmid": 0.9, "vctrl": 0.9, **reset_logic(1.8), "xcore.xsel.s2": 1.79}
    figs, _, fails = corebench.check_op(volts, 1.8)
    assert figs["op_logic_ok"] == 0
    assert len(fails) == 1 and "xcore.xsel.s2" in fails[0] and "reset state" in fails[0]


def test_a_logic_node_between_the_rails_fails():
    volts = {"xcore.vmid": 0.9, "vctrl": 0.9, **reset_logic(1.8), "pd_wide": 0.9}
    _, _, fails = corebench.check_op(volts, 1.8)
    assert len(fails) == 1 and "pd_wide" in fails[0]


def test_a_logic_node_missing_fails():
    """A storage node that the operating point does not hold can't be checked: a failure, not a pass."""
    volts = {"xcore.vmid": 0.9, "vctrl": 0.9, **reset_logic(1.8)}
    del volts["xcore.xsel.m"]
    figs, _, fails = corebench.check_op(volts, 1.8)
    assert figs["op_logic_ok"] == 0
    assert len(fails) == 1 and "not checked" in fails[0] and "xcore.xsel.m" in fails[0]


def test_the_op_file_reader(tmp_path):
    raw = tmp_path / "op.raw"
    raw.write_text("Title: t\nPlotname: Operating Point\nFlags: real\nNo. Variables: 3\nNo. Points: 1\n"
                   "Variables:\n\t0\tv(vctrl)\tvoltage\n\t1\ti(vdd)\tcurrent\n\t2\tv(xcore.vmid)\tvoltage\n"
                   "Values:\n 0\t9.0e-01\n\t-1.0e-03\n\t8.9e-01\n")
    assert measure.read_op_raw(raw) == {"vctrl": 0.9, "xcore.vmid": 0.89}
    raw.write_text(raw.read_text().rsplit("\n", 2)[0] + "\n")      # the last value cut
    with pytest.raises(measure.MeasureError, match="cut"):
        measure.read_op_raw(raw)


# ------------------------------------------------------------------------------------------- waveforms to edges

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


def test_waveforms_reduce_to_the_same_figures(tmp_path):
    e = mc.loop_case()
    t_end = e["ref_rise"][-1] + 4e-9
    t = np.arange(0.0, t_end, DT)
    ref = square(t, e["ref_rise"], e["ref_rise"] + 5e-9, 0.4, 1.8)
    fb = square(t, e["fb_rise"], e["fb_rise"] + 0.625e-9, 0.4, 1.8)
    cols = {"v(xcore.ref_p)": ref, "v(xcore.ref_n)": 2.2 - ref, "v(xcore.fb_p)": fb, "v(xcore.fb_n)": 2.2 - fb,
            "v(clkout)": square(t, e["out_rise"], e["out_fall"], 0.0, VDD),
            "v(xcore.up)": square(t, e["up_rise"], e["up_fall"], 0.0, VDD),
            "v(xcore.dn)": square(t, e["dn_rise"], e["dn_fall"], 0.0, VDD),
            "v(xcore.pd_en)": np.zeros_like(t), "v(vctrl)": np.interp(t, e["vctrl_t"], e["vctrl_v"]),
            "i(vcore)": np.full_like(t, -mc.LOOP_I_CORE)}
    # the logic's controls: the start codes band 0 code 0 (the reset's, so N and codes never switch), start_n at 1 ns,
    # inj_en at 5 ns, loop_en and hold_mid 0.3 ns after the ring's start edge (the first reference edge, 10 ns)
    switch = {"start_n": (1e-9, 0.0, VDD), "inj_en": (5e-9, 0.0, VDD), "loop_en": (mc.LOOP_T_EDGE1 + 0.3e-9, 0.0, VDD),
              "hold_mid": (mc.LOOP_T_EDGE1 + 0.3e-9, VDD, 0.0)}
    for k, lvl in run.CTRL_RESET.items():
        if k in switch:
            at, v0, v1 = switch[k]
            cols[f"v({k})"] = np.interp(t, [at - 25e-12, at + 25e-12], [v0, v1])
        else:
            cols[f"v({k})"] = np.full_like(t, lvl * VDD)
    path = tmp_path / "loop.dat"
    with open(path, "w") as fh:
        fh.write("time " + " ".join(cols) + "\n")
        np.savetxt(fh, np.column_stack([t] + list(cols.values())), fmt="%.9e")
    figs, fails, _ = run.analyse_loop(path, mc.LOOP_T_EDGE1, VDD, (0, 0), n=N, step_at=mc.LOOP_STEP_AT, icp_a=ICP)
    want, _, _ = analyse(e)
    assert fails == []
    assert figs["release_start_n_ns"] == pytest.approx(1.0, abs=1e-3)
    assert figs["release_inj_en_ns"] == pytest.approx(5.0, abs=1e-3)
    assert figs["ring_start_shift"] == 0
    assert "preset_codes_ns" not in figs                # N and codes never switched
    for k in ("first_err_ps", "settled_err_ps", "step_err_ps", "spe_rise_ps", "spe_fall_ps", "q_net_fc"):
        assert figs[k] == pytest.approx(want[k], abs=0.05), k
    for k in ("lock_ns", "fout_mhz", "vctrl_min_v", "vctrl_max_v"):
        assert figs[k] == pytest.approx(want[k], abs=1e-3), k
    assert figs["step_g"] == pytest.approx(want["step_g"], abs=0.002)
    assert figs["power_mw"] == pytest.approx(want["power_mw"], rel=1e-3)


# ------------------------------------------------------------------------------------------- the model's step

def bench_meas(**kw):
    """meas for the shared builder (model/params.py) as the loop bench makes it, the tuning chain as one pole."""
    m = dict(f0_hz=800e6 / (1 + 150e-12 * mc.FREF), kt_rel_per_v=0.36, vmid_v=0.9, icp_up_a=160e-6, icp_dn_a=160e-6,
             leak_a=0.0, c_loop_f=2e-12, t_ov_s=0.3e-9, offset_s=0.0, pfd_gain=1.0, ref_kick=0.0, t_charge_s=0.0,
             tau_chain_s=0.0)
    m.update(kw)
    return m


def test_model_step_on_the_bench_inputs():
    """g of the loop model on the bench's start and step, fitted as on the transistors, against the linear
    g = Tref kt Icp / C (architecture: loop equations)."""
    m = bench_meas()
    g, p, *_ = run.model_step(m, 1.8, 150e-12)
    assert g == pytest.approx(m["kt_rel_per_v"] * m["icp_up_a"] / (m["c_loop_f"] * mc.FREF), rel=0.05)
    assert p.n == 8 and p.vctrl_lo_v == run.VCTRL_LO and p.vctrl_hi_v == run.VCTRL_HI


def test_the_chains_lag_slows_the_fitted_decay():
    """With the tuning chain's lag the model's correction decays more slowly than the linear g: the loop bench's
    model takes the lag so that it is compared with the transistors on the same terms."""
    base = dict(f0_hz=800e6, kt_rel_per_v=0.46, icp_up_a=158e-6, icp_dn_a=158e-6, c_loop_f=2.03e-12,
                t_ov_s=0.33e-9)
    g0, *_ = run.model_step(bench_meas(**base), 1.8, 150e-12)
    g1, p, *_ = run.model_step(bench_meas(**base, tau_chain_s=6.6e-9), 1.8, 150e-12)
    assert p.tau_chain_s == 6.6e-9
    assert g1 < 0.6 * g0


def test_the_decay_fit_of_known_decays():
    """fit_decay: g of A (1 - g)^k + b, whatever the level b; a settled pattern on the tail hardly moves it; a
    sequence that does not decay, or too short or with a NaN, is refused."""
    k = np.arange(31)
    for g in (0.12, 0.3, 0.45):
        assert run.fit_decay(np.r_[-120e-12, 40e-12 * (1 - g) ** k - 15e-12]) == pytest.approx(g, abs=1e-5)
    pattern = 2e-12 * np.sin(2 * np.pi * k / 10)
    assert run.fit_decay(np.r_[-120e-12, 40e-12 * 0.7 ** k + pattern]) == pytest.approx(0.3, abs=0.03)
    for bad in (np.full(20, 5e-12), np.r_[1e-12, 2e-12, 3e-12], np.r_[-1e-10, 4e-11, np.nan, 1e-11, 5e-12]):
        with pytest.raises(measure.MeasureError):
            run.fit_decay(bad)



def test_the_gain_split_of_a_known_loop():
    """RR-3: the loop model without lag (G, Icp, kt known) run from a slow start with a step; gain_split on its own
    comparisons gives back each part, and their product the linear g."""
    m = bench_meas(pfd_gain=1.3, icp_up_a=150e-6, icp_dn_a=150e-6, kt_rel_per_v=0.3)
    g, p, corr, split, notes = run.model_step(m, 1.8, 200e-12)
    assert split["split_step_det"] == pytest.approx(1.3, rel=1e-3)
    assert split["split_start_det"] == pytest.approx(1.3, rel=1e-3)
    for seg in ("start", "step"):
        assert split[f"split_{seg}_pump_ua"] == pytest.approx(150, rel=0.02)
        assert split[f"split_{seg}_ring_per_v"] == pytest.approx(0.3, rel=0.05)      # 1/f against a line
        assert split[f"split_{seg}_g"] == pytest.approx(0.3 * 1.3 * 150e-6 / (2e-12 * mc.FREF), rel=0.06)
    assert len(notes) == 2 and "G 1.300" in notes[1]


def test_the_injected_period_does_not_follow_vctrl():
    """RR-3: with the injected period measured (inj_curve, flat in the error) only N - 1 periods follow vctrl: the
    model's error after the step decays as 1 - g (N - 1) / N (no lag, no pull); with a period that grows as the error
    falls the cycle after a large negative error is that much longer."""
    import mdll
    m = bench_meas(pfd_gain=1.0, kt_rel_per_v=0.3, t_ov_s=0.0)
    p = import_params().loop_params(8, m, 1.8)
    g = mdll.loop_gain(p)
    t0 = 1.0 / m["f0_hz"]
    p.inj_curve = (np.array([-200e-12, 300e-12]), np.array([t0, t0]))
    r = mdll.run_loop(p, 40, 150e-12, step_at=13, step_s=110e-12)
    u = r.e_s[14:24] - r.e_s[-1]
    assert np.allclose(u[1:] / u[:-1], 1 - g * 7 / 8, atol=0.02)
    p.inj_curve = (np.array([-200e-12, 0.0, 300e-12]), np.array([t0 + 20e-12, t0, t0]))
    r2 = mdll.run_loop(p, 40, 150e-12, step_at=13, step_s=110e-12)
    e13 = r2.e_s[13]
    assert r2.e_s[14] - r.e_s[14] == pytest.approx(-e13 * 0.1, abs=1.5e-12)      # 20 ps at -200 ps: 0.1 a ps


def import_params():
    import params
    return params


def test_the_gain_split_refuses_garbled_inputs():
    """Lengths that don't match, or a step with no room after it, raise; a run with no change has nothing to split
    (a note, no figure); a window with no comparison gives no figure."""
    n = 30
    e = np.linspace(100e-12, 0, n)
    t = np.arange(n) * run.TREF
    with pytest.raises(measure.MeasureError):
        run.gain_split(e, e[:-1], t, np.zeros(n), 2e-12, 12, slice(10, n))
    with pytest.raises(measure.MeasureError):
        run.gain_split(e, e, t, np.zeros(n), 2e-12, n - 2, slice(10, n))
    figs, notes = run.gain_split(np.zeros(n), np.zeros(n), t, np.full(n, 0.9), 2e-12, 12, slice(10, n))
    assert figs == {} and all("nothing to split" in line for line in notes)
    figs, notes = run.gain_split(e, np.full(n, np.nan), t, np.zeros(n), 2e-12, 12, slice(10, n))
    assert figs == {} and "no PFD comparison" in notes[0]

def test_a_garbled_measurement_builds_no_model():
    with pytest.raises(ValueError):
        run.model_step(bench_meas(c_loop_f=float("nan")), 1.8, 150e-12)
    m = bench_meas()
    del m["leak_a"]
    with pytest.raises(ValueError):
        run.model_step(m, 1.8, 150e-12)


def test_the_loop_bench_builds_the_model_benchs_parameters():
    """CR-2: from the same measurements (tests/cases/params_case.json, N = 8) the loop bench's builder (loop_meas
    on its block figures by name) gives the parameters that the shared builder gives on the measurements written
    out key by key (tests/test_params.py's meas_of, the model bench's)."""
    import params
    import test_params as tp
    raw, _ = tp.case()
    d = dict(raw["det"]["8"], chain_step=tuple(np.asarray(x) for x in raw["det"]["8"]["chain_step"]))
    start = dict(f0_mhz=raw["pick"]["f_hz"]["8"] / 1e6, kt_rel_per_v=raw["pick"]["kt_rel_per_v"]["8"],
                 vmid_v=raw["pick"]["vmid_v"]["8"])
    pump = dict(icp_up_a=raw["cp"]["icp_a"][0], icp_dn_a=raw["cp"]["icp_a"][1], leak_na=raw["cp"]["leak_a"] * 1e9)
    pfd = dict(t_ov_ns=raw["pfd"]["t_ov_s"] * 1e9, pfd_offset_ps=raw["pfd"]["offset_s"] * 1e12)
    mine = params.loop_params(8, run.loop_meas(start, pump, pfd, d), raw["vdd_v"])
    want = params.loop_params(8, tp.meas_of(raw, 8), raw["vdd_v"])
    for k, v in vars(want).items():
        w = getattr(mine, k)
        if isinstance(v, tuple):
            assert all(np.array_equal(a, b) for a, b in zip(v, w)), k
        elif isinstance(v, float):
            assert w == pytest.approx(v, rel=1e-12, abs=1e-30), k       # the unit changes of the figures by name
        else:
            assert w == v, k


# ------------------------------------------------------------------------------------------- the start codes

F_B4_TT = [685.06, 822.85, 889.33, 924.97]     # band 4 at codes 16, 48, 80, 112 (design run, tt, MHz)


def test_the_start_is_slow_by_at_least_the_aim():
    band, code = run.choose_start(4, 52, {4: F_B4_TT})
    f = run.code_curve(F_B4_TT)
    assert band == 4
    assert (8 / (f(code) * 1e6) - 10e-9) * 1e12 >= run.FIRST_ERR_PS           # slow by the aim or more
    assert (8 / (f(code + 1) * 1e6) - 10e-9) * 1e12 < run.FIRST_ERR_PS        # the fastest such code


def test_a_start_below_code_0_goes_to_the_band_below():
    fast = [850.0, 950.0, 1000.0, 1030.0]                                      # code 0 is at 800 MHz
    assert run.choose_start(3, 8, {3: fast}) is None                          # band 2 not measured yet
    band, code = run.choose_start(3, 8, {3: fast, 2: F_B4_TT})
    assert band == 2 and 0 <= code <= 127


def test_the_ss_start_is_not_clamped():
    # the first CI run at ss: 800 MHz at band 2 code 8; the start was clamped at code 16 and came 28 ps off
    f = [810.0, 880.0, 930.0, 960.0]
    band, code = run.choose_start(2, 8, {2: f})
    assert band == 2 and code < 8
    assert (8 / (run.code_curve(f)(code) * 1e6) - 10e-9) * 1e12 >= run.FIRST_ERR_PS


def test_a_sweep_point_on_a_false_operating_point_fails():
    class Corner:
        vdd = 1.8
    good = {"f_0": 790.0, "vmid0_0": 0.9, "vctrl0_0": 0.9, "f_1": 800.0, "vmid0_1": 0.9, "vctrl0_1": 0.95}
    corebench.Bench.check_points(Corner(), "sweep", good, 2)
    bad = dict(good, vmid0_1=-6.06, vctrl0_1=-1.58)                # LR-7's ss solution
    with pytest.raises(run.spice.SimError, match="false operating point"):
        corebench.Bench.check_points(Corner(), "sweep", bad, 2)
    with pytest.raises(run.spice.SimError, match="not printed|no frequency"):
        corebench.Bench.check_points(Corner(), "sweep", {"f_0": 790.0}, 1)


def test_a_one_sided_comparison_counts_with_a_zero_width():
    """A wide first error: the window saw the reference edge only, so dn never rose in that cycle."""
    e = load_edges("loop_good.edges")
    e["dn_rise"], e["dn_fall"] = e["dn_rise"][1:], e["dn_fall"][1:]
    figs, fails, _ = analyse(e)
    assert figs["one_sided"] == 1
    assert fails == []
    assert figs["step_g"] == pytest.approx(mc.LOOP_G, abs=1e-6)


def test_the_count_window_may_not_start_at_the_steps_edge():
    """The count's 20 cycles bounded by the step's own reference edge start 110 ps off the phase where they end: an
    edge near the boundary is missed or counted twice, so the analysis refuses such a run."""
    e = load_edges("loop_good.edges")
    with pytest.raises(measure.MeasureError, match="reach back to the step"):
        analyse(e, step_at=mc.LOOP_CYCLES - 21)


# ------------------------------------------------------------------------------------------- band pick and start check

def ring_f(band, code, shift=0.0):
    """A synthetic ring (MHz): bands 60 MHz apart at every code, concave in code, shift added everywhere."""
    return 560.0 + 75.0 * band + 3.4 * code - 0.011 * code ** 2 + shift


class FakeBands:
    """Bench.pick_band's and find_start's view of a corner: sessions that return the synthetic ring, a record of
    the bands and codes measured."""

    def __init__(self, shift=0.0, check_shift=0.0, corner="tt"):
        self.shift, self.check_shift, self.bands, self.checks = shift, check_shift, [], []
        self.corner = corner

    def band_sessions(self, bands, pool):
        self.bands.append(tuple(bands))
        return {b: [ring_f(b, c, self.shift) for c in run.CAL_CODES] for b in bands}

    def pick_band(self, pool, n=run.N_LOOP, say=None):
        return run.LoopBench.pick_band(self, pool, n, say)

    def start_check(self, band, code, i):
        self.checks.append(code)
        return ring_f(band, code, self.shift + self.check_shift)


def all_bands_pick(shift):
    cal = run.import_model("calibration")
    counts = {b: tuple(cal.count_of(ring_f(b, c, shift) * 1e6) for c in run.CAL_CODES) for b in range(8)}
    return cal.calibrate(counts)[8]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff", "elsewhere"])
@pytest.mark.parametrize("shift", [-300.0, -150.0, 0.0, 40.0, 160.0])
def test_the_band_pick_is_the_calibrations_on_all_eight_bands(shift, corner):
    """The corner's first bands measured at once, then the walk towards the target, give the pick of the algorithm
    on all eight."""
    fake = FakeBands(shift, corner=corner)
    pick, f_meas, counts = fake.pick_band(None)
    assert pick == all_bands_pick(shift)
    assert fake.bands[0] == run.first_bands(corner)
    assert pick[0] in counts and set(counts) == set(f_meas)
    cal = run.import_model("calibration")
    sides = {b: cal.side_of_mid(counts[b], 8) for b in counts}
    # a pair on opposite sides of code 64, or the walk at band 0 or 7
    assert any(sides[b] > 0 and sides.get(b + 1, 1) < 0 for b in sides) or {0, 7} & set(sides)


def test_a_ring_slower_than_every_first_band_walks_up():
    fake = FakeBands(-430.0)                           # 800 MHz between bands 6 and 7 about code 64: above tt's pair
    fake.pick_band(None)
    assert fake.bands[1:] and all(len(b) == 1 and b[0] > max(run.first_bands("tt")) for b in fake.bands[1:])


def test_no_band_reaching_the_target_is_an_error():
    with pytest.raises(RuntimeError, match="cal_fail"):
        FakeBands(-600.0).pick_band(None)


@pytest.mark.parametrize("check_shift", [0.0, 3.0, -4.0])
def test_the_start_check_lands_inside_the_window(check_shift):
    """The ring at the start's code runs off the sample codes' curve by check_shift MHz: the curve shifted by the
    miss, then the secant, bring N T - Tref inside START_MIN_PS to START_MAX_PS (180 to 220 ps)."""
    fake = FakeBands(0.0, check_shift)
    notes = []
    preset, (band, code), f0, pred, _, _ = run.find_start(fake, None, notes)
    assert run.START_MIN_PS <= pred <= run.START_MAX_PS
    assert f0 == pytest.approx(ring_f(band, code, check_shift))
    assert pred == pytest.approx((8 / (f0 * 1e6) - 1e-8) * 1e12)
    assert len(fake.checks) <= 3 and fake.checks[-1] == code
    assert any(n.startswith("calibration band") for n in notes)


def test_a_start_that_never_lands_is_an_error():
    class Stuck(FakeBands):
        def start_check(self, band, code, i):
            self.checks.append(code)
            return 800.0                                             # the ring deaf to its code
    with pytest.raises(RuntimeError, match="start"):
        run.find_start(Stuck(), None, [])


class FakeSessions(run.LoopBench):
    """Bench.start_check and start_point on sessions that answer from the deck's lines: a point's frequency is
    700 MHz plus 100 MHz a volt of forced vctrl (vmid 0.9 V), and each session's lines are recorded."""

    def __init__(self):
        self.vdd, self.checked, self.sessions = 1.8, {}, []

    def session(self, name, lines, n=run.N_LOOP):
        self.sessions.append((name, list(lines)))
        figs = {}
        for line in lines:
            if line.startswith("alter vforce dc = "):
                v = float(line.split("=")[1])
            if line.startswith("alter vhold dc = "):
                held = line.endswith("vdd_v")
            if line.startswith("print f_"):
                i = int(line.split()[1].split("_")[1])
                figs.update({f"f_{i}": 700.0 + (0.0 if held else 100.0 * (v - 0.9)), f"vmid0_{i}": 0.9,
                             f"vctrl0_{i}": 0.9 if held else v})
        return figs


def test_the_start_point_takes_the_checks_point_at_vmid():
    """After a check of the same codes the start point's session runs the two forced points alone; the figures are
    those of the three-point session."""
    fresh = FakeSessions().start_point(4, 55)
    b = FakeSessions()
    assert b.start_check(4, 55, 0) == 700.0
    sp = b.start_point(4, 55)
    assert sp == fresh
    name, lines = b.sessions[-1]
    assert sum(line.startswith("tran ") for line in lines) == 2
    assert lines[0] == "let fprev = 700.0"
    # another code than the check's: the whole session
    b.start_point(4, 56)
    assert sum(line.startswith("tran ") for line in b.sessions[-1][1]) == 3


def test_the_closed_loop_steps_at_tper_over_100(monkeypatch, tmp_path):
    """The closed loop's largest step is tper / STEPS_PER_PERIOD, now tper / 100 (12.5 ps at N = 8: at tper / 50 the
    settled error wandered by up to 8 ps a cycle, and step_match's fit with it; docs/failures.md, the model against
    the transistors at ff). The deck is filled and caught before ngspice (the wrapper's compile left out); nothing is
    simulated."""
    decks = []
    monkeypatch.setattr(run.spice, "run", lambda deck, folder, name="run", watch=None: decks.append(deck) or {})
    monkeypatch.setattr(run, "compile_ctrl", lambda *a, **kw: None)
    b = FakeSessions()
    b.folder, b.header, b.netlist = tmp_path, "* header\n", "* netlist\n"
    b.loop_run(5, 49)
    tran = [line.split() for line in decks[0].splitlines() if line.startswith(".tran ")]
    assert len(tran) == 1 and run.STEPS_PER_PERIOD == 100
    assert float(tran[0][4]) == pytest.approx(run.TREF / run.N_LOOP / 100)


def test_the_loop_at_n6_runs_the_counter_and_step_at_600_mhz(monkeypatch, tmp_path):
    """`--n 6` (the bench loop6) sets the whole run's division: the deck's N and its largest step tper / 100 at
    600 MHz; the default stays 8. The deck is filled and caught before ngspice; nothing is simulated."""
    decks = []
    monkeypatch.setattr(run.spice, "run", lambda deck, folder, name="run", watch=None: decks.append(deck) or {})
    monkeypatch.setattr(run, "compile_ctrl", lambda *a, **kw: None)
    monkeypatch.setattr(run, "N_LOOP", 6)
    b = FakeSessions()
    b.folder, b.header, b.netlist = tmp_path, "* header\n", "* netlist\n"
    b.loop_run(1, 40)
    tran = [line.split() for line in decks[0].splitlines() if line.startswith(".tran ")]
    assert float(tran[0][4]) == pytest.approx(run.TREF / 6 / 100)
    with pytest.raises(SystemExit):                    # only 6, 7 and 8 are divisions of the part
        run.main(["loop", "--n", "5"])


# --- clkout's shortest phase after enable (design review of the drawn ring, RR-4) -----------------------------------

def clock_edges(t0, tper, count, cut_at=None, cut_to=None):
    """A clock's rising and falling edges from t0, period tper and 50 % duty; the high phase that starts at rising
    edge cut_at is cut to cut_to (s)."""
    rise = t0 + tper * np.arange(count)
    fall = rise + tper / 2
    if cut_at is not None:
        fall[cut_at] = rise[cut_at] + cut_to
    return rise, fall


def test_clkout_phase_known_answer():
    rise, fall = clock_edges(10e-9, 1.25e-9, 40, cut_at=5, cut_to=463e-12)
    figs, fails = {}, []
    run.clkout_phase({"out_rise": rise, "out_fall": fall}, 10e-9, figs, fails)
    assert fails == []
    assert figs["clkout_min_phase_ps"] == pytest.approx(463.0, abs=1e-6)
    assert figs["clkout_min_phase_at_ns"] == pytest.approx(5 * 1.25, abs=1e-9)
    # the low phase after the cut high one is the longer: 1250 - 463 ps; an enable after the cut leaves T/2
    figs, fails = {}, []
    run.clkout_phase({"out_rise": rise, "out_fall": fall}, 10e-9 + 6 * 1.25e-9, figs, fails)
    assert figs["clkout_min_phase_ps"] == pytest.approx(625.0, abs=1e-6)
    # a short low phase counts as a short high one does
    ph, at, lost = measure.min_phase(rise, rise + 1.25e-9 - 400e-12, 0.0)
    assert ph == pytest.approx(400e-12, abs=1e-18) and lost == 0
    # a pulse lost whole (the match bench's seed 6 at ss): one phase of 1.5 periods counts as a phase of 0 ps
    keep = np.ones(len(rise), bool)
    keep[7] = False
    r2, f2 = rise[keep], np.delete(fall, 6)
    figs, fails = {}, []
    run.clkout_phase({"out_rise": r2, "out_fall": f2}, 10e-9, figs, fails)
    assert fails == [] and figs["clkout_min_phase_ps"] == 0.0 and figs["clkout_lost_pulses"] == 1
    assert figs["clkout_min_phase_at_ns"] == pytest.approx(6 * 1.25, abs=1e-9)
    assert measure.min_phase(r2, f2, 10e-9)[0] == pytest.approx(463e-12)    # without a period: the cut phase


def test_clkout_phase_garbled():
    rise, fall = clock_edges(10e-9, 1.25e-9, 10)
    bad = {"out_rise": np.sort(np.append(rise, rise[3] + 100e-12)), "out_fall": fall}    # a doubled rising edge
    figs, fails = {}, []
    run.clkout_phase(bad, 0.0, figs, fails)
    assert "clkout_min_phase_ps" not in figs and fails and "two rising edges in a row" in fails[0]
    figs, fails = {}, []
    run.clkout_phase({"out_rise": rise, "out_fall": fall}, rise[-1] + 1e-9, figs, fails)   # no edge after enable
    assert "clkout_min_phase_ps" not in figs and "at least 2 needed" in fails[0]
    with pytest.raises(measure.MeasureError):
        measure.min_phase(rise[::-1], fall, 0.0)                                            # time backwards
    with pytest.raises(measure.MeasureError):
        measure.min_phase(rise, fall, float("nan"))
    with pytest.raises(measure.MeasureError):
        measure.min_phase(rise, np.array([]), 0.0)                                          # never falls


def test_loop_case_prints_clkout_phase():
    """On the synthetic good run (clkout one fixed delay behind a ring restarted on each reference edge) the phase is
    printed from the ring's start on."""
    figs, fails, _ = analyse(load_edges("loop_good.edges"))
    e = load_edges("loop_good.edges")
    t = np.sort(np.concatenate([e["out_rise"], e["out_fall"]]))
    t = t[t >= e["ref_rise"][0]]
    assert figs["clkout_min_phase_ps"] == pytest.approx(np.min(np.diff(t)) * 1e12, abs=1e-6)
    assert figs["clkout_lost_pulses"] == 0


def test_the_start_is_the_presets_worst_error_inside_t4():
    """The start aimed at is the preset's 2 % at N = 8 (200 ps), its check's window holds it, and the window's top
    plus the first trip's +79 ps at ss (design run build/run/S/loop_ss of the start's work) stays inside T/4."""
    assert run.FIRST_ERR_PS == pytest.approx(0.02 * run.TREF * 1e12)
    assert run.START_MIN_PS < run.FIRST_ERR_PS < run.START_MAX_PS
    assert run.START_MAX_PS + 79 < run.START_CEIL_PS + 79 <= run.TREF / run.N_LOOP / 4 * 1e12


def test_codes_that_straddle_the_window_take_the_slower():
    """A ring whose code step (90 ps, as ff's band 4) jumps over the window: the slower code of the two neighbours,
    under START_CEIL_PS, is the start; none when the slower one is over it or the codes are not neighbours."""
    f = lambda p: 8 / (10e-9 + p * 1e-12) / 1e6                                   # noqa: E731 (MHz at N T - Tref p)
    assert run.straddle([(56, f(231.8)), (57, f(141.9))]) == (56, pytest.approx(f(231.8)), pytest.approx(231.8))
    assert run.straddle([(56, f(231.8)), (58, f(141.9))]) is None                # not neighbours
    assert run.straddle([(56, f(250.0)), (57, f(200.0))]) is None                # the faster one lands in the window
    assert run.straddle([(56, f(240.0)), (57, f(150.0))])[2] > run.START_CEIL_PS  # found, but over the ceiling

    class Coarse(FakeBands):
        def start_check(self, band, code, i):                                  # 231.8 ps up to the first code
            self.checks.append(code)                                           # checked, 141.9 ps above it
            return f(231.8) if code <= self.checks[0] else f(141.9)
    fake = Coarse()
    notes = []
    _, (band, code), f0, pred, _, _ = run.find_start(fake, None, notes)
    assert fake.checks == [fake.checks[0], fake.checks[0] + 1]
    assert code == fake.checks[0] and pred == pytest.approx(231.8) and any("straddle" in n for n in notes)


# --- progress: the closed loop's simulated time from ngspice's log, the deck's stop time ----------------------------

def test_spice_numbers_known_answers_and_garbage():
    assert run.spice_number("4.55e-07") == pytest.approx(4.55e-7)
    assert run.spice_number("455n") == pytest.approx(455e-9)
    assert run.spice_number("455ns") == pytest.approx(455e-9)
    assert run.spice_number("2meg") == pytest.approx(2e6)
    assert run.spice_number("1m") == pytest.approx(1e-3)
    assert run.spice_number(".5") == pytest.approx(0.5)
    for bad in ("", "abc", "1.2.3", "e-9", "nan", "inf", "1e999", "--1", "{tstop}"):
        assert run.spice_number(bad) is None, bad


def test_tran_stop_of_a_deck():
    deck = "title\n* .tran 1 2\nR1 a 0 1k\n.TRAN 2.5e-11 4.55e-07 0 2.5e-11\n.control\nrun\n.endc\n.end\n"
    assert run.tran_stop_s(deck) == pytest.approx(4.55e-7)
    assert run.tran_stop_s(".tran 1p 460n\n") == pytest.approx(460e-9)
    for bad in ("title\n.end\n", ".tran 1p\n", ".tran 1p @TSTOP@ 0 1p\n", ".tran 1p -5n\n"):
        assert run.tran_stop_s(bad) is None, bad


def test_sim_time_from_ngspice_progress_lines():
    log = ("Circuit: loop bench\nInitial Transient Solution\nvdd 1.8\n"
           " Reference value :  0.00000e+00\r Reference value :  7.56079e-10\r Reference value :  1.12745e-08\r")
    assert run.sim_time_s(log) == pytest.approx(1.12745e-8)
    # a line still being written (no carriage return yet) is not read: the last whole one is
    assert run.sim_time_s(log + " Reference value :  2.4") == pytest.approx(1.12745e-8)
    # ended by a newline, as a cut log may be
    assert run.sim_time_s(" Reference value :  3.5e-09\n") == pytest.approx(3.5e-9)
    # garbled values are skipped back to the last good one; none at all is None
    assert run.sim_time_s(log + " Reference value :  1.2x-08\r Reference value :  -1e-9\r") == \
        pytest.approx(1.12745e-8)
    for bad in ("", "Initial Transient Solution\n", " Reference value : \r", " Reference value :  abc\r",
                "Reference value 1e-9\r"):
        assert run.sim_time_s(bad) is None, bad


def test_read_tail_skips_a_previous_runs_log(tmp_path):
    log = tmp_path / "loop.log"
    log.write_text("x" * 10000 + " Reference value :  1e-08\r")
    since = log.stat().st_mtime
    assert run.read_tail(log, since).endswith("1e-08\r") and len(run.read_tail(log, since)) == run.LOG_TAIL
    assert run.read_tail(log, since + 10) == ""          # written before the run started: a previous run's
    assert run.read_tail(tmp_path / "none.log", 0) == ""


def test_the_loop_watch_says_the_simulated_time(tmp_path):
    """watch_loop on a deck and a log that grows: a line every PROGRESS_CYCLES reference cycles of simulated time,
    none before the run reports its time, and it stops when told."""
    import threading
    import time
    (tmp_path / "loop.sp").write_text("t\n.tran 25p 455n 0 25p\n.end\n")
    log = tmp_path / "loop.log"
    log.write_text("Initial Transient Solution\n")
    said, done = [], threading.Event()
    th = threading.Thread(target=run.watch_loop, args=(tmp_path, 0, done, said.append), kwargs=dict(poll=0.01))
    th.start()

    def wait_for(count):                               # the watch's polls, by count (up to 10 s)
        for _ in range(1000):
            if len(said) >= count:
                return
            time.sleep(0.01)
    time.sleep(0.1)
    assert said == []
    with open(log, "a") as fh:
        fh.write(" Reference value :  3.0e-08\r Reference value :  5.3e-08\r")
    wait_for(1)
    with open(log, "a") as fh:
        fh.write(" Reference value :  5.9e-08\r Reference value :  1.01e-07\r")
    wait_for(2)
    done.set()
    th.join(2)
    assert not th.is_alive()
    assert len(said) == 2
    assert said[0].startswith("closed loop: 53 of 455 ns simulated (about 5 of 46 reference cycles)")
    assert said[1].startswith("closed loop: 101 of 455 ns simulated (about 10 of 46")
    assert all("estimate" in line for line in said)


def test_progress_goes_to_stderr_not_stdout(capsys):
    """Sign-off reads the bench's figures from stdout: progress lines never reach it."""
    say = run.Progress("ff")
    say("band pick: bands 4, 5")
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("loop bench ff [") and err.rstrip().endswith("band pick: bands 4, 5")


def test_every_corner_has_estimates_and_a_first_pair():
    for corner in ("tt", "ss", "ff"):
        e = run.EST_MIN[corner]
        assert all(e[k] > 0 for k in ("pick", "check", "loop")) and e["run"].startswith("build/")
        lo, hi = run.first_bands(corner)
        assert hi == lo + 1 and 0 <= lo < hi <= 7

# ------------------------------------------------------------------------------- the logic's PRESET (RTL in the loop)

REF_MUX_LAG = 0.5e-9               # the reference at the mux behind its source edge (refbuf), in these cases


def preset_edges(t_plan=70e-9, lead=6, codes=(5, 60), n=8, **moves):
    """A closed-loop run's controls and reference edges as preset_order reads them: the reference's rising edges at the
    mux from t_plan - lead cycles, the logic's PRESET as the RTL makes it (N and codes on the first edge, start_n on
    edge lead - 1, inj_en on the falling edge after it, loop_en and hold_mid on edge lead), each 0.35 ns after its
    reference edge. moves: NAME=time (s) moves one control's switching edge; NAME_v0=level sets its level at t = 0."""
    tref = run.TREF
    ref = t_plan - lead * tref + np.arange(lead + 20) * tref + REF_MUX_LAG
    after = 0.35e-9
    t = dict(codes=ref[0] + after, start_n=ref[lead - 1] + after, inj_en=ref[lead - 1] + tref / 2 + after,
             loop_en=ref[lead] + after, hold_mid=ref[lead] + after)
    t.update({k: v for k, v in moves.items() if not k.endswith("_v0")})
    e = {"ref_rise": ref}
    band, code = codes
    final = dict(zip(("n1", "n0"), corebench.NSEL[n]))
    final.update({f"p{2 - i}": b for i, b in enumerate(corebench.bits(band, 3))})
    final.update({f"c{6 - i}": b for i, b in enumerate(corebench.bits(code, 7))})
    for k, v0 in run.CTRL_RESET.items():
        rise, fall = [], []
        if k in final and final[k] != v0:
            (rise if final[k] else fall).append(t.get(k, t["codes"]))
        elif k in ("start_n", "inj_en", "loop_en"):
            rise.append(t[k])
        elif k == "hold_mid":
            fall.append(t[k])
        e[f"ctl_{k}_v0"] = float(moves.get(f"{k}_v0", v0))
        e[f"ctl_{k}_rise"], e[f"ctl_{k}_fall"] = np.array(rise), np.array(fall)
    return e


def test_the_rtls_preset_passes_with_its_times():
    e = preset_edges()
    figs, fails, t_edge1, notes = run.preset_order(e, 70e-9, (5, 60))
    assert fails == []
    assert t_edge1 == pytest.approx(70e-9)
    assert figs["ring_start_shift"] == 0
    assert figs["ring_start_ns"] == pytest.approx(70.5)
    assert figs["release_start_n_ns"] == pytest.approx(60.85)
    assert figs["release_inj_en_ns"] == pytest.approx(65.85)
    assert figs["release_loop_en_ns"] == pytest.approx(70.85)
    assert figs["release_hold_mid_ns"] == pytest.approx(70.85)
    assert figs["preset_codes_ns"] == pytest.approx(10.85)
    assert figs["preset_hold_ns"] == pytest.approx(50.0)
    assert "start_n rose at 60.850 ns" in notes[0]


@pytest.mark.parametrize("moves, words", [
    (dict(inj_en=71.2e-9), "inj_en rose at 71.200 ns"),                     # injection after the start edge
    (dict(inj_en=60.0e-9), "inj_en rose at 60.000 ns"),                     # injection before start_n
    (dict(loop_en=64.0e-9), "loop_en switched at 64.000 ns"),               # loop closed before injection
    (dict(hold_mid=90.0e-9), "hold_mid switched at 90.000 ns"),             # vctrl held past the start
    (dict(c2=20.0e-9), "last changed 40.85 ns before start_n"),             # a code bit late: a short PRESET
    (dict(hold_mid_v0=0), "at the operating point hold_mid 0"),             # reset level off at the operating point
    (dict(start_n_v0=-1), "start_n between the rails"),
])
def test_a_wrong_preset_order_fails(moves, words):
    figs, fails, _, _ = run.preset_order(preset_edges(**moves), 70e-9, (5, 60))
    assert any(words in f for f in fails), fails


def test_a_control_switching_twice_fails():
    e = preset_edges()
    e["ctl_loop_en_fall"] = np.array([80e-9])
    e["ctl_en_fall"] = np.array([30e-9])
    _, fails, _, _ = run.preset_order(e, 70e-9, (5, 60))
    assert any("loop_en 1 rises and 1 falls" in f for f in fails)
    assert any("en switched" in f for f in fails)


def test_codes_other_than_the_start_codes_fail():
    _, fails, _, _ = run.preset_order(preset_edges(codes=(5, 61)), 70e-9, (5, 60))
    assert any("not N = 8, band 5, code 60" in f for f in fails)


def test_a_start_a_cycle_late_is_counted_from_where_it_came():
    late = run.TREF + 0.35e-9 + REF_MUX_LAG            # every release a reference cycle later than the RTL's
    e = preset_edges(start_n=60e-9 + late, inj_en=65e-9 + late, loop_en=70e-9 + late, hold_mid=70e-9 + late)
    figs, fails, t_edge1, _ = run.preset_order(e, 70e-9, (5, 60))
    assert figs["ring_start_shift"] == 1
    assert t_edge1 == pytest.approx(80e-9)
    assert any("1 cycles off the planned one" in f for f in fails)


def test_garbled_controls_are_an_error():
    e = preset_edges()
    del e["ctl_inj_en_v0"]
    with pytest.raises(measure.MeasureError, match="controls missing"):
        run.preset_order(e, 70e-9, (5, 60))
    e = preset_edges()
    e["ctl_start_n_rise"] = np.array([])
    with pytest.raises(measure.MeasureError, match="never rises"):
        run.preset_order(e, 70e-9, (5, 60))
    e = preset_edges(start_n=300e-9)                   # after the last reference edge
    with pytest.raises(measure.MeasureError, match="no reference edge"):
        run.preset_order(e, 70e-9, (5, 60))
    with pytest.raises(measure.MeasureError, match="not codes"):
        run.preset_order(preset_edges(), 70e-9, (8, 60))


def test_the_reference_leads_the_start_by_the_presets_edges():
    b = run.LoopBench.__new__(run.LoopBench)
    pwl = b.ref_pwl(70e-9, 3, 2, 110e-12, lead=6)
    pts = pwl.split()
    times = [float(x) for x in pts[0::2]]
    rises = times[1::4]                                # (0, 0), then each cycle: rise start, top, fall start, bottom
    assert rises[0] == pytest.approx(10e-9)
    assert len(rises) == 6 + 4
    assert rises[6] == pytest.approx(70e-9)
    assert rises[8] - rises[7] == pytest.approx(run.TREF + 110e-12)      # the step at edge 2 from the start


def test_the_wrapper_presets_on_refclks_edges(tmp_path):
    """The wrapper (tb/loop_ctrl.sv) around the RTL with an ideal refclk from 10 ns (tests/cases/loop_ctrl_tb.sv):
    every output at its reset level (0 in the wrapper's senses) until refclk's first edge, which enters PRESET and
    sets N and the codes; start_n on refclk's edge PRESET_LEAD - 1 (60 ns), inj_en on the falling edge after it,
    loop_en and hold_mid on edge PRESET_LEAD (70 ns), where the loop bench plans the ring's start."""
    import subprocess
    vvp = run.compile_ctrl(tmp_path, 8, 5, 60)
    assert vvp.exists()
    exe = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "loop_ctrl_tb", "-o", str(exe),
                    str(run.ROOT / "tests" / "cases" / "loop_ctrl_tb.sv"), str(run.ROOT / "tb" / "loop_ctrl.sv")]
                   + [str(f) for f in sorted((run.ROOT / "rtl").glob("*.sv"))], check=True)
    out = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, check=True).stdout
    assert "Error" not in out
    changes = [(float(w[1]), w[2]) for w in (line.split() for line in out.splitlines()) if w and w[0] == "out"]
    final = [(t, b) for t, b in changes if "x" not in b]
    # en_n n1_n n0 p2 p1 p0 c6..c0 inj_en start_n loop_en hold_mid_n
    assert final[0] == (0.0, "0" * 17)
    t0 = run.REF_FIRST_S * 1e9
    tref = run.TREF * 1e9
    assert final[1] == (pytest.approx(t0), "00010101111000000")
    assert final[2] == (pytest.approx(t0 + (run.PRESET_LEAD - 1) * tref), "00010101111000100")
    assert final[3] == (pytest.approx(t0 + (run.PRESET_LEAD - 0.5) * tref), "00010101111001100")
    assert final[4] == (pytest.approx(t0 + run.PRESET_LEAD * tref), "00010101111001111")
    assert len(final) == 5


def test_a_wrapper_that_does_not_compile_is_a_simulation_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "ROOT", tmp_path)          # no tb/ or rtl/ there
    with pytest.raises(run.spice.SimError, match="iverilog failed"):
        run.compile_ctrl(tmp_path / "x", 8, 5, 60)
