"""snoozelock loop model: the MDLL edge by edge, in the words of the architecture's loop equations.

Per reference cycle k the ring starts from the injected reference edge, runs N periods T = 1 / f(band, code, vctrl)
(plus noise per edge), and the PFD compares its N-th rising edge with the next reference edge:

    e[k] = t_fb[k] - t_ref[k] + offset             ring late positive, offset = static path offset

The pump then drives up for max(e, 0) + t_ov and down for max(-e, 0) + t_ov (t_ov: the PFD's reset overlap), and the
charge lands on the loop capacitor:

    vctrl[k+1] = vctrl[k] + (Iup(vctrl) * up - Idn(vctrl) * dn - I_leak * Tref) / C

The pulses are the PFD's verdict on e: up - dn = G e (G = pfd_gain, the charge per unit of error over Icp, as
measured on mdll_core; 1 for an ideal PFD). The mux pulls on the reference: its reference edge moves by -kappa e
(kappa = ref_kick: the ring's edge early, the reference edge at the mux late), so with the reference source's edge
t_ref the error there is e = (t_fb - t_ref) / (1 - kappa) (+ offset), and the mux injects the moved edge
t_ref - kappa e: a part kappa of each error comes back, of the other sign, in the next cycle.

The ring does not follow vctrl at once: the charge of comparison k lands at t_c[k] = t_ref[k] + t_charge, and the
tuning chain (vctrl -> vi -> vc -> the tails -> the ring's delay) passes it on with its measured step response s(t)
(0 before the charge, 1 once settled). Each ring period runs at the control it sees at its middle, t_mid:

    v_eff(t_mid) = vctrl[0] + sum_j dvctrl[j] s(t_mid - t_c[j])

Where only one pole is known (tau_chain_s) s(t) = 1 - exp(-t / tau), applied edge by edge from the cycle's start.
A lag that settles within a cycle leaves a part a of the correction in the next cycle and the rest in the one after,
so the loop is second order: u[k+1] = u[k] - g e[k], e[k] = a u[k] + (1 - a) u[k-1] (u: the error that vctrl alone
would give). The decay of its corrections is then not geometric, and g fitted to it depends on a.

If the reference edge falls inside the select window (+-T/4 around the ring's N-th edge) the mux takes it in place of
the ring's own edge, and the next cycle starts from it; if not, the ring runs on from its own edge. The first period
from an injected edge runs through the mux's reference path, not the ring's own stage, and the tuning does not set it
(design review of the drawn ring, RR-3): where a measurement gives it (inj_curve) the cycle after an
injected edge runs

    N T[k+1] = P_inj(e_mux[k]) + (N - 1) T(v_eff)

P_inj the injected period against the error the injection removed, so that only N - 1 periods follow vctrl (the
loop's gain (N - 1) / N of the free ring's) and a large error lengthens the next cycle (at ss by 11 ps after the
step's -118 ps, design run build/run/gain/base_ss). No bench feeds it yet: the detector bench's run 3 reads the
injected period at steady levels, where it does not lengthen (Design failures: the model's gain). Linearised, with
K_T = dT/dvctrl = -T kt (kt = (1/f) df/dvctrl) and N T = Tref:

    e[k+1] = (1 - g) e[k],      g = N |K_T| G Icp / C = Tref kt G Icp / C,      f_bw = -ln(1 - g) fref / (2 pi)

Every parameter comes from block benches at the corner (chain_step, t_charge_s, pfd_gain and ref_kick from the
detector bench, benches/detector.py), gathered by the one builder, model/params.py loop_params, which the model and
loop benches both call; none is typed in here. Noise is
added per edge (Noise below): white and flicker frequency noise of the ring, the tuning chain's noise referred to
vctrl, the pump's current noise while it conducts, and white timing noise of the reference edge (source and refbuf).

API shared with the loop and logic benches (keep it stable; new fields only with defaults):
    LoopParams, Noise, run_loop(p, cycles, first_err_s, step_at=None, step_s=0.0, seed=None) -> LoopRun,
    ring_freq_hz(curve, band, code, vctrl_v), loop_gain(p), bandwidth_hz(g, fref_hz), fit_loop_gain(corrections).
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass, field

import numpy as np

NS = (6, 7, 8)


@dataclass(kw_only=True)
class Noise:
    """Noise sources of the loop, each measured on transistors (benches/model_bench.py). Zero: that source is off.

    ref_edge_s          white timing noise that refbuf adds to each reference edge, s rms
    xo_edge_s           white timing noise of the reference source's edges (a stated oscillator), s rms
    ring_period_s       white jitter added to each ring period (the ring's devices, from the ISF), s rms
    ring_flicker_h      flicker of the ring's fractional frequency y = df/f: S_y(f) = h / f (one-sided), 1
    vctrl_white_v2hz    tuning chain (vi, dac) noise referred to vctrl, white part, one-sided V^2/Hz
    vctrl_flicker_v2    tuning chain flicker referred to vctrl: S_v(f) = k / f, V^2
    pump_i2hz           pump output current noise while it conducts, one-sided A^2/Hz
    vctrl_psd           tuning chain noise referred to vctrl as a measured spectrum (f_hz array, V^2/Hz array,
                        one-sided), interpolated log-log; adds to vctrl_white_v2hz and vctrl_flicker_v2
    """
    ref_edge_s: float = 0.0
    xo_edge_s: float = 0.0
    ring_period_s: float = 0.0
    ring_flicker_h: float = 0.0
    vctrl_white_v2hz: float = 0.0
    vctrl_flicker_v2: float = 0.0
    pump_i2hz: float = 0.0
    vctrl_psd: tuple | None = None

    def validate(self):
        for name, val in vars(self).items():
            if name == "vctrl_psd":
                continue
            if not (isinstance(val, (int, float)) and math.isfinite(val) and val >= 0):
                raise ValueError(f"noise {name} must be a finite number >= 0, not {val!r}")
        if self.vctrl_psd is not None:
            try:
                f, s = (np.asarray(x, dtype=float) for x in self.vctrl_psd)
            except (TypeError, ValueError) as exc:
                raise ValueError("vctrl_psd must be (f_hz, V^2/Hz) arrays") from exc
            if f.ndim != 1 or f.shape != s.shape or len(f) < 2 or np.any(f <= 0) or np.any(np.diff(f) <= 0) \
                    or np.any(s < 0) or not np.all(np.isfinite(s)):
                raise ValueError("vctrl_psd must be rising positive frequencies and finite PSD >= 0 of one length")

    def on(self):
        """Is any source on?"""
        scalars = [v for k, v in vars(self).items() if k != "vctrl_psd"]
        return any(v > 0 for v in scalars) or self.vctrl_psd is not None

    def only(self, *names):
        """A copy with every source but `names` off (jitter by source)."""
        for name in names:
            if name not in vars(self):
                raise ValueError(f"no noise source {name!r}: {sorted(vars(self))}")
        return Noise(**{k: (v if k in names else (None if k == "vctrl_psd" else 0.0)) for k, v in vars(self).items()})


@dataclass(kw_only=True)
class LoopParams:
    """The loop's parameters at one corner and one N, as block benches measured them.

    n             division ratio, 6, 7 or 8
    fref_hz       reference frequency
    f0_hz         ring frequency at vctrl = vmid at the preset band and code
    kt_rel_per_v  (1/f) df/dvctrl at vmid, 1/V, positive (vctrl up: ring faster)
    icp_up_a, icp_dn_a   pump currents up and down near vmid
    c_loop_f      loop capacitor
    t_ov_s        PFD reset overlap (up and dn both on, every comparison)
    offset_s      static path offset at the PFD, ring late positive
    leak_a        leakage out of vctrl (positive: vctrl falls)
    vmid_v        mid-supply (the ring's preset point)
    vctrl_lo_v, vctrl_hi_v   the pump's compliance range: its currents roll off linearly to zero at VSS and VDD
    vdd_v         supply (the end of the up current's roll-off)
    vctrl0_v      vctrl at the first cycle when run_loop gets no first error (None: vmid)
    window_frac   half-width of the select window in ring periods (T/4)
    kt_curve      optional (vctrl_v array, f/f0 array): the ring's measured relative frequency against vctrl, in place
                  of the line 1 + kt (vctrl - vmid)
    noise         Noise (default: noiseless)
    tau_chain_s   first-order lag of the tuning chain (vctrl -> vi -> vc -> the tails): the ring follows v_eff,
                  dv_eff/dt = (vctrl - v_eff) / tau; 0: the ring follows vctrl at once. Not used with chain_step
    chain_step    optional (t_s array, s array): the ring's measured response to a step of vctrl, s from 0 (t = 0, the
                  step) rising to 1, interpolated linearly, 1 beyond the table; in place of tau_chain_s
    t_charge_s    when the pump's charge lands on vctrl, after the comparison's reference edge (with chain_step)
    pfd_gain      G = d(up - dn) / de, the PFD's pulses against the error at the mux inputs (1: ideal)
    ref_kick      kappa: the reference edge at the mux moves by -kappa e with the error e there (0: no pull)
    inj_curve     optional (e_s array, p_s array): the injected period, from the reference edge at the mux to the
                  ring's next edge, against the error e_mux there (a measured table), linear between points, the
                  end segments extended; None: the injected period is T(vctrl) as every other
    pfd_curve     optional (e_s array, w_s array): the PFD's correction up - dn (its charge over the pump's mean
                  current) against the error e - offset over the errors the loop visits (the detector bench's run 3
                  measures one, not passed yet), linear between points, the end segments extended; in place of G e
    """
    n: int
    fref_hz: float = 100e6
    f0_hz: float
    kt_rel_per_v: float
    icp_up_a: float
    icp_dn_a: float
    c_loop_f: float
    t_ov_s: float
    offset_s: float = 0.0
    leak_a: float = 0.0
    vmid_v: float
    vctrl_lo_v: float
    vctrl_hi_v: float
    vdd_v: float = 1.8
    vctrl0_v: float | None = None
    window_frac: float = 0.25
    kt_curve: tuple | None = None
    noise: Noise = field(default_factory=Noise)
    tau_chain_s: float = 0.0
    chain_step: tuple | None = None
    t_charge_s: float = 0.0
    pfd_gain: float = 1.0
    ref_kick: float = 0.0
    inj_curve: tuple | None = None
    pfd_curve: tuple | None = None

    def validate(self):
        """Raise ValueError on a garbled parameter: a model fed nonsense must not run."""
        if self.n not in NS:
            raise ValueError(f"n must be 6, 7 or 8, not {self.n!r}")
        pos = ["fref_hz", "f0_hz", "kt_rel_per_v", "icp_up_a", "icp_dn_a", "c_loop_f", "vdd_v", "window_frac",
               "pfd_gain"]
        for name in pos:
            val = getattr(self, name)
            if not (isinstance(val, (int, float)) and math.isfinite(val) and val > 0):
                raise ValueError(f"{name} must be a finite positive number, not {val!r}")
        for name in ["t_ov_s", "offset_s", "leak_a", "vmid_v", "vctrl_lo_v", "vctrl_hi_v", "t_charge_s"]:
            val = getattr(self, name)
            if not (isinstance(val, (int, float)) and math.isfinite(val)):
                raise ValueError(f"{name} must be a finite number, not {val!r}")
        if not (isinstance(self.tau_chain_s, (int, float)) and math.isfinite(self.tau_chain_s)
                and self.tau_chain_s >= 0):
            raise ValueError(f"tau_chain_s must be a finite number >= 0, not {self.tau_chain_s!r}")
        if self.t_ov_s < 0:
            raise ValueError(f"t_ov_s must be >= 0, not {self.t_ov_s!r}")
        if not (isinstance(self.ref_kick, (int, float)) and math.isfinite(self.ref_kick) and abs(self.ref_kick) < 0.5):
            raise ValueError(f"ref_kick must be a finite number within +-0.5, not {self.ref_kick!r}")
        if self.inj_curve is not None:
            try:
                e, q = (np.asarray(x, dtype=float) for x in self.inj_curve)
            except (TypeError, ValueError) as exc:
                raise ValueError("inj_curve must be (e_s, p_s) arrays") from exc
            if e.ndim != 1 or e.shape != q.shape or len(e) < 2 or np.any(np.diff(e) <= 0) \
                    or not np.all(np.isfinite(q)) or np.any(q <= 0):
                raise ValueError("inj_curve must be rising errors and positive periods, finite, of one length >= 2")
        if not (0 < self.vctrl_lo_v < self.vmid_v < self.vctrl_hi_v < self.vdd_v):
            raise ValueError(f"need 0 < vctrl_lo {self.vctrl_lo_v} < vmid {self.vmid_v} < vctrl_hi "
                             f"{self.vctrl_hi_v} < vdd {self.vdd_v}")
        if self.window_frac >= 0.5:
            raise ValueError(f"window_frac must be under 0.5 of a period, not {self.window_frac!r}")
        if self.vctrl0_v is not None and not (math.isfinite(self.vctrl0_v) and 0 <= self.vctrl0_v <= self.vdd_v):
            raise ValueError(f"vctrl0_v must lie within the rails, not {self.vctrl0_v!r}")
        if self.kt_curve is not None:
            v, r = (np.asarray(x, dtype=float) for x in self.kt_curve)
            if v.ndim != 1 or v.shape != r.shape or len(v) < 2 or np.any(np.diff(v) <= 0) or np.any(r <= 0) \
                    or not np.all(np.isfinite(r)):
                raise ValueError("kt_curve must be (rising vctrl, positive f/f0) arrays of one length >= 2")
        if self.chain_step is not None:
            try:
                t, s = (np.asarray(x, dtype=float) for x in self.chain_step)
            except (TypeError, ValueError) as exc:
                raise ValueError("chain_step must be (t_s, s) arrays") from exc
            if t.ndim != 1 or t.shape != s.shape or len(t) < 2 or t[0] < 0 or np.any(np.diff(t) <= 0) \
                    or not np.all(np.isfinite(s)):
                raise ValueError("chain_step must be rising times from 0 and finite s, of one length >= 2")
        if self.pfd_curve is not None:
            try:
                e, w = (np.asarray(x, dtype=float) for x in self.pfd_curve)
            except (TypeError, ValueError) as exc:
                raise ValueError("pfd_curve must be (e_s, w_s) arrays") from exc
            if e.ndim != 1 or e.shape != w.shape or len(e) < 2 or np.any(np.diff(e) <= 0) \
                    or not np.all(np.isfinite(w)) or np.any(np.diff(w) <= 0):
                raise ValueError("pfd_curve must be rising errors and rising corrections, finite, of one length >= 2")
        if not isinstance(self.noise, Noise):
            raise ValueError("noise must be a Noise")
        self.noise.validate()
        return self


@dataclass
class LoopRun:
    """Per reference cycle k (arrays of length cycles), and every ring rising edge.

    e_s        error at the PFD, t_fb - t_ref + offset, ring late positive
    up_s, dn_s pump pulse widths
    vctrl_v    vctrl after the cycle's charge
    injected   the reference edge fell inside the select window and replaced the ring's edge
    t_ref_s    the reference edges
    edges_s    every ring rising edge (N a cycle, the N-th is the injected one where injected)
    """
    e_s: np.ndarray
    up_s: np.ndarray
    dn_s: np.ndarray
    vctrl_v: np.ndarray
    injected: np.ndarray
    t_ref_s: np.ndarray
    edges_s: np.ndarray

    @property
    def correction_s(self):
        """The per-cycle correction: up minus dn width."""
        return self.up_s - self.dn_s


# --- the loop's equations ------------------------------------------------------------------------------------------

def ring_freq_rel(p, vctrl_v):
    """f / f0 at vctrl: the measured curve where given (linear between its points, its end segments extended),
    else 1 + kt (vctrl - vmid); never below 1 % (a stopped ring is not modelled)."""
    if p.kt_curve is not None:
        v, r = (np.asarray(x, dtype=float) for x in p.kt_curve)
        x = np.asarray(vctrl_v, dtype=float)
        i = np.clip(np.searchsorted(v, x) - 1, 0, len(v) - 2)
        r = r[i] + (x - v[i]) * (r[i + 1] - r[i]) / (v[i + 1] - v[i])
    else:
        r = 1.0 + p.kt_rel_per_v * (np.asarray(vctrl_v, dtype=float) - p.vmid_v)
    return np.maximum(r, 0.01)


def ring_period_s(p, vctrl_v):
    """T = 1 / f(vctrl)."""
    return 1.0 / (p.f0_hz * ring_freq_rel(p, vctrl_v))


def pump_currents_a(p, vctrl_v):
    """(Iup, Idn) at vctrl: the measured currents inside the compliance range, rolling off linearly to zero at the
    rails outside it (up at VDD, down at VSS)."""
    up = p.icp_up_a * min(1.0, max(0.0, (p.vdd_v - vctrl_v) / (p.vdd_v - p.vctrl_hi_v)))
    dn = p.icp_dn_a * min(1.0, max(0.0, vctrl_v / p.vctrl_lo_v))
    return up, dn


def table_at(table, x):
    """A measured table (x array rising, y array) at x: linear between its points, its end segments extended."""
    xs, ys = (np.asarray(a, dtype=float) for a in table)
    i = int(np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2))
    return float(ys[i] + (x - xs[i]) * (ys[i + 1] - ys[i]) / (xs[i + 1] - xs[i]))


def pfd_correction_s(p, e_s):
    """The PFD's verdict up - dn on the error e at the PFD (offset included): G e, or where the detector's curve is
    measured w(e - offset) on it (pfd_curve: w(-offset) = 0 there, so the settled error is the same equation's)."""
    if p.pfd_curve is None:
        return p.pfd_gain * e_s
    return table_at(p.pfd_curve, e_s - p.offset_s)


def pfd_pulses_s(p, e_s):
    """Tri-state PFD with reset overlap: up = max(v, 0) + t_ov, dn = max(-v, 0) + t_ov, v = pfd_correction_s(e)."""
    v = pfd_correction_s(p, e_s)
    return max(v, 0.0) + p.t_ov_s, max(-v, 0.0) + p.t_ov_s


def charge_v(p, vctrl_v, up_s, dn_s, q_noise_c=0.0):
    """dvctrl = (Iup up - Idn dn - I_leak Tref + q_noise) / C."""
    iup, idn = pump_currents_a(p, vctrl_v)
    return (iup * up_s - idn * dn_s - p.leak_a / p.fref_hz + q_noise_c) / p.c_loop_f


def chain_response(p, t_s):
    """s(t): the ring's measured response to a step of vctrl at t = 0 (chain_step), 0 before it, 1 after the table;
    one pole, 1 - exp(-t / tau), where only tau_chain_s is known; a step where neither is."""
    t = np.asarray(t_s, dtype=float)
    if p.chain_step is not None:
        ts, ss = (np.asarray(x, dtype=float) for x in p.chain_step)
        return np.where(t < ts[0], 0.0, np.interp(t, ts, ss, right=1.0))
    if p.tau_chain_s > 0:
        return np.where(t < 0, 0.0, 1.0 - np.exp(-np.maximum(t, 0.0) / p.tau_chain_s))
    return np.where(t < 0, 0.0, 1.0)


def loop_gain(p):
    """g = Tref kt G Icp / C (= N |K_T| G Icp / C with N T = Tref), Icp the mean of up and down."""
    return p.kt_rel_per_v * p.pfd_gain * 0.5 * (p.icp_up_a + p.icp_dn_a) / (p.c_loop_f * p.fref_hz)


def bandwidth_hz(g, fref_hz):
    """f_bw = -ln(1 - g) fref / (2 pi); g in (0, 1)."""
    if not (math.isfinite(g) and 0 < g < 1):
        raise ValueError(f"loop gain g = {g!r} is outside (0, 1)")
    return -math.log(1.0 - g) * fref_hz / (2 * math.pi)


def static_error_s(p):
    """Settled error at the PFD (linear): net charge zero, Iup (G e + t_ov) - Idn t_ov = I_leak Tref (e > 0)."""
    return ((p.icp_dn_a - p.icp_up_a) * p.t_ov_s + p.leak_a / p.fref_hz) / (p.icp_up_a * p.pfd_gain)


def fit_loop_gain(corrections, skip_first=1):
    """g from e[k+1] = (1 - g) e[k] + b fitted by least squares to the per-cycle corrections after a step,
    the first `skip_first` (the injected step's own cycle) left out (DR-7)."""
    c = np.asarray(corrections, dtype=float)[skip_first:]
    if len(c) < 3 or not np.all(np.isfinite(c)):
        raise ValueError("need at least 3 finite corrections after the step")
    x, y = c[:-1], c[1:]
    sxx = np.sum((x - x.mean()) ** 2)
    if sxx <= (1e-9 * np.max(np.abs(c))) ** 2 * len(x) or sxx == 0:
        raise ValueError("corrections don't decay: nothing to fit")
    return float(1.0 - np.sum((x - x.mean()) * (y - y.mean())) / sxx)


def vctrl_for_error(p, e_s):
    """vctrl at which the first comparison errs by e_s: N T(vctrl) - Tref = e_s (bisection on the curve)."""
    target = (1.0 / p.fref_hz + e_s) / p.n          # the period wanted
    lo, hi = 0.0, p.vdd_v
    f = lambda v: ring_period_s(p, v) - target    # noqa: E731, falls with v
    if f(lo) < 0 or f(hi) > 0:
        raise ValueError(f"no vctrl within the rails gives a first error of {e_s * 1e12:.1f} ps")
    for _ in range(80):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if f(mid) > 0 else (lo, mid)
    return 0.5 * (lo + hi)


# --- noise sequences -----------------------------------------------------------------------------------------------

def colored_noise(rng, n, fs_hz, white, flicker, table=None):
    """n samples at rate fs of Gaussian noise with one-sided PSD white + flicker / f (+ a table (f, S) interpolated
    log-log, its end values held beyond it), units^2/Hz, shaped in the frequency domain from a seeded generator;
    the bin at 0 Hz gets none."""
    if n == 0 or (white == 0 and flicker == 0 and table is None):
        return np.zeros(n)
    m = 1 << int(math.ceil(math.log2(max(n, 2))))
    f = np.fft.rfftfreq(m, 1.0 / fs_hz)
    psd = np.zeros_like(f)
    psd[1:] = white + flicker / f[1:]
    if table is not None:
        ft, st = (np.asarray(x, dtype=float) for x in table)
        psd[1:] += np.exp(np.interp(np.log(f[1:]), np.log(ft), np.log(np.maximum(st, 1e-300))))
    spec = (rng.standard_normal(len(f)) + 1j * rng.standard_normal(len(f))) * np.sqrt(psd * fs_hz * m / 4.0)
    spec[0] = 0.0
    if m % 2 == 0:
        spec[-1] = spec[-1].real * math.sqrt(2)
    return np.fft.irfft(spec, m)[:n]


# --- the edge-by-edge run ------------------------------------------------------------------------------------------

def run_loop(p, cycles, first_err_s, step_at=None, step_s=0.0, seed=None):
    """Run the loop for `cycles` reference cycles from a ring started on a reference edge.

    first_err_s: the first comparison's error (vctrl is set so that N T - Tref equals it); None starts at
    p.vctrl0_v (vmid if None), the error then following from f0. A reference phase step of step_s (positive:
    reference later): e[step_at] is the first comparison against the stepped reference. seed: the noise generator's
    seed (required when any noise is on)."""
    p.validate()
    if step_at is not None and not (isinstance(step_at, int) and 0 <= step_at < cycles):
        raise ValueError(f"step_at must be a cycle index within the run, not {step_at!r}")
    if not (isinstance(cycles, int) and cycles >= 1):
        raise ValueError(f"cycles must be a positive integer, not {cycles!r}")
    nz = p.noise
    noisy = nz.on()
    if noisy and seed is None:
        raise ValueError("a noisy run needs a fixed seed")
    rng = np.random.default_rng(seed)
    tref = 1.0 / p.fref_hz
    n = p.n
    if first_err_s is not None:
        v = vctrl_for_error(p, first_err_s)
    else:
        v = p.vmid_v if p.vctrl0_v is None else p.vctrl0_v
    fout = n * p.fref_hz
    # noise sequences, one sample a ring edge (rising edge of fb)
    edges_total = cycles * n
    y_ring = colored_noise(rng, edges_total, fout, 0.0, nz.ring_flicker_h)
    v_chain = colored_noise(rng, edges_total, fout, nz.vctrl_white_v2hz, nz.vctrl_flicker_v2, nz.vctrl_psd)
    w_ring = rng.standard_normal(edges_total) * nz.ring_period_s
    w_ref = rng.standard_normal(cycles + 1) * math.hypot(nz.ref_edge_s, nz.xo_edge_s)
    w_pump = rng.standard_normal(cycles)

    e = np.zeros(cycles)
    up = np.zeros(cycles)
    dn = np.zeros(cycles)
    vc = np.zeros(cycles)
    inj = np.zeros(cycles, dtype=bool)
    t_ref = np.zeros(cycles)
    edges = np.zeros(edges_total)
    t_start = w_ref[0]                      # the ring starts on the reference edge of cycle 0
    v_eff = v                               # the control the ring sees (the tuning chain's lag)
    steps = np.arange(1, n + 1)
    v_settled = v                           # chain_step: vctrl less the charges still passing the chain,
    passing = []                            # which are kept as (t_c, dvctrl)
    inj_e = None                            # e_mux of the last injected edge (inj_curve): the next cycle's first period
    for k in range(cycles):
        t_ref[k] = (k + 1) * tref + w_ref[k + 1] + (step_s if step_at is not None and k >= step_at else 0.0)
        sl = slice(k * n, (k + 1) * n)
        # N ring periods from the start edge, each at vctrl (plus the tuning chain's noise) with the ring's noise
        if p.chain_step is not None:
            # each period at the control it sees at its middle: every charge through the chain's step response
            while passing and t_start - passing[0][0] >= p.chain_step[0][-1]:
                v_settled += passing.pop(0)[1]
            t_mid = t_start + (steps - 0.5) * ring_period_s(p, v)
            v_edges = v_settled + sum(dv * chain_response(p, t_mid - tc) for tc, dv in passing)
        elif p.tau_chain_s > 0:
            # edge by edge the ring's control approaches vctrl: v_eff[i] = v + (v_eff - v) exp(-i T / tau)
            v_edges = v + (v_eff - v) * np.exp(-steps * ring_period_s(p, v) / p.tau_chain_s)
            v_eff = v_edges[-1]
        else:
            v_edges = np.full(n, v)
        periods = ring_period_s(p, v_edges + v_chain[sl]) * (1.0 - y_ring[sl]) + w_ring[sl]
        if inj_e is not None:               # the period from an injected edge: P_inj(e_mux), not the tuning's
            periods[0] = table_at(p.inj_curve, inj_e) + w_ring[sl][0]
        inj_e = None
        t_edges = t_start + np.cumsum(periods)
        t_fb = t_edges[-1]
        window = p.window_frac * periods[-1]
        e[k] = t_fb - t_ref[k] + p.offset_s
        if abs(t_fb - t_ref[k]) <= window:
            inj[k] = True
            e_mux = (t_fb - t_ref[k]) / (1.0 - p.ref_kick)   # the mux's reference edge moved by -kappa e_mux
            e[k] = e_mux + p.offset_s
            up[k], dn[k] = pfd_pulses_s(p, e[k])
            t_edges[-1] = t_ref[k] - p.ref_kick * e_mux     # the mux takes that edge in place of the ring's own
            inj_e = e_mux if p.inj_curve is not None else None
        else:
            # outside the window the PFD (enabled by pd_en, the same window) sees the ring's edge only: its dn flop
            # is set and held until the window closes (approximation: T/4 plus the reset overlap). That slows the
            # ring: the right way when the ring is early, the wrong way when it is late (DR-1). No injection: the
            # ring runs on from its own edge.
            up[k], dn[k] = 0.0, window + p.t_ov_s
        edges[sl] = t_edges
        t_start = t_edges[-1]
        q_noise = w_pump[k] * math.sqrt(0.5 * nz.pump_i2hz * (up[k] + dn[k])) if nz.pump_i2hz else 0.0
        v_new = min(p.vdd_v, max(0.0, v + charge_v(p, v, up[k], dn[k], q_noise)))
        if p.chain_step is not None:
            passing.append((t_ref[k] + p.t_charge_s, v_new - v))
        v = vc[k] = v_new
    return LoopRun(e_s=e, up_s=up, dn_s=dn, vctrl_v=vc, injected=inj, t_ref_s=t_ref, edges_s=edges)


# --- the ring's measured curve -------------------------------------------------------------------------------------

def curve_text(curve):
    """A ring curve as JSON text, one line a band (the form of tests/cases/ring_curve_*.json); read back by json."""
    bands = ",\n".join(f'  "{b}": {json.dumps(f)}' for b, f in curve["f_hz"].items())
    head = {k: v for k, v in curve.items() if k != "f_hz"}
    text = json.dumps(head, indent=1)[:-2] + ',\n "f_hz": {\n' + bands + "\n }\n}\n"
    json.loads(text)
    return text


def ring_freq_hz(curve, band, code, vctrl_v):
    """Ring frequency at (band, code, vctrl) from a measured curve (JSON):
        {"vmid_v": 0.9, "codes": [16, 48, 80, 112], "f_hz": {"0": [f at each code, vmid], ...},
         "kt_rel_per_v": 0.36 or {"0": ..., ...}}
    Frequency at vmid is piecewise linear in code through the measured codes (the end segments extended); the
    control moves it by (1 + kt (vctrl - vmid))."""
    try:
        codes = np.asarray(curve["codes"], dtype=float)
        f = np.asarray(curve["f_hz"][str(band)], dtype=float)
        vmid = float(curve["vmid_v"])
        kt = curve["kt_rel_per_v"]
        kt = float(kt[str(band)]) if isinstance(kt, dict) else float(kt)
    except (KeyError, TypeError) as exc:
        raise ValueError(f"ring curve lacks band {band!r} or a field: {exc}") from exc
    if len(codes) < 2 or codes.shape != f.shape or np.any(np.diff(codes) <= 0) or not np.all(np.isfinite(f)):
        raise ValueError("ring curve: codes must rise and match the frequencies")
    if not (0 <= code <= 127):
        raise ValueError(f"code {code!r} is outside 0..127")
    i = int(np.clip(np.searchsorted(codes, code) - 1, 0, len(codes) - 2))
    f_mid = f[i] + (f[i + 1] - f[i]) * (code - codes[i]) / (codes[i + 1] - codes[i])
    return float(f_mid * (1.0 + kt * (vctrl_v - vmid)))
