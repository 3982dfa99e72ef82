"""The one builder of the loop model's parameters (design review of the calibrated loop, CR-2).

The model bench (bandwidth, relock and jitter rows), the loop bench (step_match) and the mismatch bench build the
model they run with loop_params(n, meas, vdd_v): the same measured quantities give the same mdll.LoopParams, so the
rows come from the model that step_match compares with the transistors.

`meas` is a plain dict of measured quantities in SI units, with exactly these keys:
    f0_hz, kt_rel_per_v, vmid_v   the ring at the band and code of this N: frequency at vmid, (1/f) df/dvctrl there,
                                  and vmid at the operating point
    icp_up_a, icp_dn_a, leak_a    the pump at vmid (its own block bench), and the leakage out of vctrl
    c_loop_f                      the capacitance at vctrl (loopcap, the pump's output, vi's input)
    t_ov_s, offset_s              the PFD's reset overlap and its static offset (ring late positive)
    pfd_gain                      G, the charge per unit of error over the pump's mean current (detector bench)
    ref_kick                      kappa, the mux's pull on the reference edge (detector bench)
    t_charge_s                    when the charge lands on vctrl after the reference edge (detector bench)
    chain_step or tau_chain_s     the tuning chain: its measured step response (t_s array, s array) from the
                                  detector bench, or one pole (s); exactly one of the two
    inj_curve (optional)          the injected period against the error (e_s array at the mux, p_s array) from
                                  a measurement (none passes it yet): the model's first period from an injected edge then
                                  comes from its fit (inj_table) and not from the tuning; without it T(vctrl)
    pfd_curve (optional)          the detector's curve (e_s array at the mux, q_c array: each comparison's charge)
                                  (the detector bench's run 3 measures it; not passed yet): the model's PFD then
                                  gives up - dn from its fit
                                  (pfd_table) in place of G e; without it G e
    kt_curve (optional)           the ring's measured frequency against the forced control voltage (vctrl_v array,
                                  f_hz array; the detector bench measures one, not passed): the model's ring on its shape
                                  (f over the curve's own f at vmid_v, linear between points, the end segments
                                  extended) times f0_hz, so that its gain is the one where the loop settles; without it the
                                  ring is the line 1 + kt (vctrl - vmid)
A missing, unknown or garbled key raises ValueError: nothing defaults.

detector_terms(det, icp_up_a, icp_dn_a) turns the detector bench's figures (benches/detector.py) into the four
detector keys; measured(...) gathers every key from the block figures by name, so that each bench builds meas the
same way.
"""
from __future__ import annotations

import math

import numpy as np

try:
    import mdll
except ImportError:                      # imported as model.params
    from . import mdll

FREF_HZ = 100e6                # the reference (specification)
VCTRL_LO_V, VCTRL_HI_V = 0.5, 1.3   # the pump's compliance range (architecture: cp; the ring bench's ends)

SCALARS = ("f0_hz", "kt_rel_per_v", "vmid_v", "icp_up_a", "icp_dn_a", "leak_a", "c_loop_f", "t_ov_s", "offset_s",
           "pfd_gain", "ref_kick", "t_charge_s")
CHAIN = ("chain_step", "tau_chain_s")
OPTIONAL = ("kt_curve", "inj_curve", "pfd_curve")
PFD_FIT_DEG = 2                # the detector's curve: its charge against the error fitted by a quadratic (a gain that
                               # changes along the errors the loop visits), read on PFD_GRID points over the measured span
PFD_GRID = 9
DETECTOR_KEYS = ("chain_step", "t_charge_s", "i_eff_a", "ref_kick")


def _number(key, val):
    if isinstance(val, bool) or not isinstance(val, (int, float, np.floating, np.integer)):
        raise ValueError(f"meas[{key!r}] must be a number, not {val!r}")
    val = float(val)
    if not math.isfinite(val):
        raise ValueError(f"meas[{key!r}] must be finite, not {val!r}")
    return val


def _chain_step(val):
    try:
        t, s = val
        t, s = np.asarray(t, dtype=float), np.asarray(s, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"meas['chain_step'] must be (t_s, s) arrays, not {val!r}") from exc
    if t.ndim != 1 or t.shape != s.shape or len(t) < 2 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(s))):
        raise ValueError("meas['chain_step'] must be two finite arrays of one length >= 2")
    return t, s


def _kt_curve(val):
    try:
        v, f = val
        v, f = np.asarray(v, dtype=float), np.asarray(f, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"meas['kt_curve'] must be (vctrl_v, f_hz) arrays, not {val!r}") from exc
    if v.ndim != 1 or v.shape != f.shape or len(v) < 2 or not (np.all(np.isfinite(v)) and np.all(np.isfinite(f))) \
            or np.any(np.diff(v) <= 0) or np.any(f <= 0):
        raise ValueError("meas['kt_curve'] must be rising vctrl and positive frequencies, finite, of one length >= 2")
    return v, f


def check_meas(meas):
    """The dict's keys and values checked (ValueError on a missing, unknown or garbled one); returns a clean copy:
    floats, and chain_step as two float arrays."""
    if not isinstance(meas, dict):
        raise ValueError(f"meas must be a dict, not {type(meas).__name__}")
    missing = [k for k in SCALARS if k not in meas]
    chain = [k for k in CHAIN if k in meas]
    unknown = sorted(set(meas) - set(SCALARS) - set(CHAIN) - set(OPTIONAL))
    if missing or unknown or len(chain) != 1:
        raise ValueError(f"meas: missing {missing}, unknown {unknown}, tuning chain {chain} (need exactly one of "
                         f"{list(CHAIN)})")
    out = {k: _number(k, meas[k]) for k in SCALARS}
    if chain == ["chain_step"]:
        out["chain_step"] = _chain_step(meas["chain_step"])
    else:
        out["tau_chain_s"] = _number("tau_chain_s", meas["tau_chain_s"])
    if "kt_curve" in meas:
        out["kt_curve"] = _kt_curve(meas["kt_curve"])
    if "inj_curve" in meas:
        out["inj_curve"] = _pfd_points(meas["inj_curve"], "inj_curve")
    if "pfd_curve" in meas:
        out["pfd_curve"] = _pfd_points(meas["pfd_curve"])
    return out


def _pfd_points(val, key="pfd_curve"):
    try:
        e, q = val
        e, q = np.asarray(e, dtype=float), np.asarray(q, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"meas[{key!r}] must be (e_s, values) arrays, not {val!r}") from exc
    if e.ndim != 1 or e.shape != q.shape or len(e) < PFD_FIT_DEG + 2 or not (np.all(np.isfinite(e))
                                                                           and np.all(np.isfinite(q))):
        raise ValueError(f"meas[{key!r}] must be finite arrays of one length >= {PFD_FIT_DEG + 2}")
    return e, q


def inj_table(points):
    """The model's inj_curve from the detector's curve (each comparison's error at the mux and the injected period
    after it): a polynomial of degree PFD_FIT_DEG in the error on PFD_GRID errors over the measured span; a period
    that is not positive raises ValueError."""
    e, pinj = points
    c = np.polyfit(e, pinj, PFD_FIT_DEG)
    grid = np.linspace(np.min(e), np.max(e), PFD_GRID)
    per = np.polyval(c, grid)
    if np.any(per <= 0):
        raise ValueError("the injected period's fit is not positive over its span")
    return grid, per


def pfd_table(points, icp_a, offset_s):
    """The model's pfd_curve from the detector's curve (each comparison's error at the mux and its charge): the
    charge fitted by a polynomial of degree PFD_FIT_DEG in the error, over the pump's mean current and less its value
    at -offset (so that the verdict is zero where the linear model's is), on PFD_GRID errors over the measured span.
    A fit that does not rise over that span raises ValueError."""
    e, q = points
    c = np.polyfit(e, q, PFD_FIT_DEG)
    grid = np.linspace(np.min(e), np.max(e), PFD_GRID)
    w = (np.polyval(c, grid) - np.polyval(c, -offset_s)) / icp_a
    if np.any(np.diff(w) <= 0):
        raise ValueError("the detector's curve does not rise with the error over its span")
    return grid, w


CHAIN_TD_S = (0.0, 12e-9)       # the chain's fitted delay t_d, searched over this span, and its pole tau over the next
CHAIN_TAU_S = (0.2e-9, 30e-9)
CHAIN_GRID = (241, 299)         # points of each search (0.05 and 0.1 ns apart), then once more about the best, 10x finer
CHAIN_TABLE = 201               # points of the fitted response handed to the model, from 0 to the table's last time


def chain_fit(chain_step):
    """The tuning chain's measured step response (t_s, s) fitted by a delay and one pole,

        s(t) = 0 for t < t_d,    s(t) = 1 - exp(-(t - t_d) / tau) after,

    by least squares over every sample (t_d on CHAIN_TD_S, tau on CHAIN_TAU_S, a grid and then a finer one about
    its best). The detector bench reads s from single ring periods, each of which carries the free ring's own period
    pattern (+-2 to 4 ps against a step of about 8 ps a period: s scatters by +-0.3, build/run/lr100_* of the model's
    work), so the model takes the fit, not the samples. Returns (t_d, tau, (t_s, s) on CHAIN_TABLE points)."""
    t, s = (np.asarray(x, dtype=float) for x in chain_step)
    if t.ndim != 1 or t.shape != s.shape or len(t) < 3 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(s))):
        raise ValueError("the tuning chain's step response must be finite (t_s, s) arrays of one length >= 3")

    def best(tds, taus):
        x = np.maximum(t[None, None, :] - tds[:, None, None], 0.0)
        f = 1.0 - np.exp(-x / taus[None, :, None])
        r = np.sum((f - s[None, None, :]) ** 2, axis=2)
        i, j = np.unravel_index(int(np.argmin(r)), r.shape)
        return tds[i], taus[j]
    td, tau = best(np.linspace(*CHAIN_TD_S, CHAIN_GRID[0]), np.linspace(*CHAIN_TAU_S, CHAIN_GRID[1]))
    dtd = (CHAIN_TD_S[1] - CHAIN_TD_S[0]) / (CHAIN_GRID[0] - 1)
    dtau = (CHAIN_TAU_S[1] - CHAIN_TAU_S[0]) / (CHAIN_GRID[1] - 1)
    td, tau = best(np.linspace(max(td - dtd, CHAIN_TD_S[0]), td + dtd, 21),
                   np.linspace(max(tau - dtau, CHAIN_TAU_S[0]), tau + dtau, 21))
    if not (np.isfinite(td) and np.isfinite(tau) and tau > 0):
        raise ValueError("the tuning chain's step response can't be fitted by a delay and a pole")
    tt = np.linspace(0.0, max(float(t[-1]), td + 5 * tau), CHAIN_TABLE)
    return float(td), float(tau), (tt, np.where(tt < td, 0.0, 1.0 - np.exp(-np.maximum(tt - td, 0.0) / tau)))


def loop_params(n, meas, vdd_v, noise=None):
    """mdll.LoopParams for division ratio n from the measured quantities `meas` (keys above) at supply vdd_v, with
    the reference at 100 MHz, the pump's compliance range 0.5 to 1.3 V, the select window T/4 and `noise` (an
    mdll.Noise; None: noiseless). Validated: a garbled parameter raises ValueError."""
    m = check_meas(meas)
    vdd_v = _number("vdd_v", vdd_v)
    chain = dict(chain_step=chain_fit(m["chain_step"])[2]) if "chain_step" in m else dict(tau_chain_s=m["tau_chain_s"])
    if "kt_curve" in m:                      # the ring's measured curve, relative to its own frequency at vmid (its
        v, f = m["kt_curve"]                 # points are read from the ring's start, f0_hz settled: the shape only)
        i = int(np.clip(np.searchsorted(v, m["vmid_v"]) - 1, 0, len(v) - 2))
        f_mid = f[i] + (m["vmid_v"] - v[i]) * (f[i + 1] - f[i]) / (v[i + 1] - v[i])
        chain["kt_curve"] = (v, f / f_mid)
    p = mdll.LoopParams(n=n, fref_hz=FREF_HZ, f0_hz=m["f0_hz"], kt_rel_per_v=m["kt_rel_per_v"],
                        icp_up_a=m["icp_up_a"], icp_dn_a=m["icp_dn_a"], c_loop_f=m["c_loop_f"], t_ov_s=m["t_ov_s"],
                        offset_s=m["offset_s"], leak_a=m["leak_a"], vmid_v=m["vmid_v"], vctrl_lo_v=VCTRL_LO_V,
                        vctrl_hi_v=VCTRL_HI_V, vdd_v=vdd_v, t_charge_s=m["t_charge_s"], pfd_gain=m["pfd_gain"],
                        ref_kick=m["ref_kick"],
                        inj_curve=inj_table(m["inj_curve"]) if "inj_curve" in m else None,
                        pfd_curve=(pfd_table(m["pfd_curve"], 0.5 * (m["icp_up_a"] + m["icp_dn_a"]), m["offset_s"])
                                   if "pfd_curve" in m else None),
                        noise=mdll.Noise() if noise is None else noise, **chain)
    return p.validate()


def detector_terms(det, icp_up_a, icp_dn_a):
    """The detector bench's figures (benches/detector.py: chain_step, t_charge_s, i_eff_a, ref_kick) as meas keys:
    G = i_eff / Icp, Icp the mean of the pump's up and down currents at vmid. Its ring curve and run 3 curve are not
    passed (below)."""
    try:
        vals = {k: det[k] for k in DETECTOR_KEYS}
    except (KeyError, TypeError) as exc:
        raise ValueError(f"detector figures lack {exc}") from exc
    icp = 0.5 * (_number("icp_up_a", icp_up_a) + _number("icp_dn_a", icp_dn_a))
    if not icp > 0:
        raise ValueError(f"the pump's mean current {icp!r} A is not positive")
    out = dict(pfd_gain=_number("i_eff_a", vals["i_eff_a"]) / icp, ref_kick=_number("ref_kick", vals["ref_kick"]),
               t_charge_s=_number("t_charge_s", vals["t_charge_s"]), chain_step=_chain_step(vals["chain_step"]))
    # the detector bench's ring curve (vctrl_v, f_hz) places its levels and is not passed as kt_curve: with it
    # step_match read 22.0 / 17.9 / 72.4 % at tt / ff / ss, without it 11.6 / 5.9 / 74.6 % (design runs
    # build/run/gain/n2_tt, n2_ff, n2_ss; Design failures: the model's gain)
    # the detector's curve (run 3: each comparison's error, charge and injected period at steady levels) is printed,
    # not passed: at ss its charges did not rise with the error and its injected periods scattered by +-7 ps with no
    # trend, while the closed loop's injected period lengthened only after a change of the error (design runs
    # build/run/gain/det2_ss, n2_ss); pfd_curve and inj_curve stay for a measurement that shows them
    return out


def measured(*, f0_hz, kt_rel_per_v, vmid_v, icp_up_a, icp_dn_a, leak_a, c_loop_f, t_ov_s, offset_s, det):
    """meas from the block figures by name (SI units) and the detector bench's dict `det`."""
    meas = dict(f0_hz=f0_hz, kt_rel_per_v=kt_rel_per_v, vmid_v=vmid_v, icp_up_a=icp_up_a, icp_dn_a=icp_dn_a,
                leak_a=leak_a, c_loop_f=c_loop_f, t_ov_s=t_ov_s, offset_s=offset_s)
    meas.update(detector_terms(det, icp_up_a, icp_dn_a))
    return check_meas(meas)
