"""Match bench `match` (design review of the calibrated loop, CR-1): the pump and the detector's two paths under the
kit's fixed-seed device mismatch, and through the loop model each seed's static phase error and bandwidth.

    python3 benches/match_bench.py [--corner tt] [--seeds 1 2 ...] [--jobs 2] [--dir DIR]

Inside `signoff run` (a command bench, once a corner) the corner, header, netlist and folder come from signoff's
SIGNOFF_* variables. Mismatch: the corner's models with the kit's switch MC_MM_SWITCH = 1 (as the kit's tt_mm, ss_mm
and ff_mm sections set it: every device subcircuit draws its parameters from AGAUSS, sigma scaled by
1/sqrt(l w mult)), and `.option seed = N` for seeds N = 1 to 20, as signoff draws a row's mismatch samples; seed 0
is the nominal devices (the switch left at 0). Per seed, in its own run folders:
1. the pump (benches/match_cp.sp, analog/cp.spice alone, vctrl forced, bias's 10 uA ideal): up and down currents
   over vmid +-0.1 V (vmid = vdd/2): Icp at vmid, the up/dn mismatch 100 (Iup - Idn) / Icp and its worst point over
   that window, the leakage out of vctrl with both off;
2. the detector's two paths (benches/match_det.sp, mux_match's circuit: mdll_core from refbuf's 50 ohm input, the
   ring's own edges, selcnt's window, the replica mux and dcell, the PFD; vctrl held at vmid): the ring's free
   period at this seed, then a short injected run whose reference periods are N T plus OFFSETS_PS (the start's
   window and three read injections; a closing edge CLOSE_T ring periods after the last read one ends the run), read as
   benches/mux_match.py reads them (analyse): per injection the PFD's verdict (up width minus dn width), the
   injected edge against the ring's own at dcell1's output (ph) and clkout's N period deviations; lines through the
   injections against the verdict give the path offset (ph at a zero verdict, ring late positive), t_ov (up and dn
   both on at a zero verdict), the PFD's gain G (verdict per ps at ph) and clkout's period deviations at any verdict.
Per corner, on nominal devices: the band whose code-64 frequency lies nearest N x 100 MHz (mux_match's shortcut for
calibration) at code 64, the ring's relative gain kt there (vctrl forced to vdd/2 -+ 50 mV, as the model bench), and
the detector block bench there (benches/detector.py: the capacitance at vctrl, the charge per unit of error, the
mux's pull on the reference, the charge's landing time, the tuning chain's step response).
Through the loop model (model/mdll.py, its parameters from the shared builder model/params.py; seed_meas): each
seed's settled error e = ((Idn - Iup) t_ov + I_leak Tref) / (Iup G) (static_error_s, the pump's currents at the
window's worst point), its static phase error spe = spe_nom + |(e - e_nom) + (offset - offset_nom)| (nominal plus
the seed's offsets: t_ov x mismatch and the path offset, each against the nominal run's; spe_nom read on the nominal
run's clkout at its own settled verdict), and its bandwidth as the model bench takes it (a 100 ps reference step from
the settled error, g fitted to the decay of the corrections) with the seed's Icp, t_ov and G (G scaled from the
detector bench's by the seed's verdict gain over the nominal run's); kt and the chain from the nominal devices.
Each detector session's two operating points are checked (false_op: every node within -0.3 V .. vdd + 0.3 V); a
false one (LR-7; CI's ss run of commit 8d616b3 met it at seed 9: refbuf's load resistor XRL1 with ref_p at -6.4 V,
so the reference never switched and the bench failed on a missing ref edge) is run once more with source stepping.
Runs and their time (design runs of 22 Dec, one ngspice process each, tt): a seed's detector session about 2 minutes
(free run 23 s, injected run 89 s before the closing edge was brought in; estimate 10 % less after), the pump's DC
sweep 6 s, the band session 1 to 2 minutes, gain 1.2 and the detector bench 3.7 minutes (CI of 8d616b3); the band
session runs first, then the nominal chain and the 21 detector sessions share the workers (--jobs, default 3).
Prints per corner: icp_sigma_pct (sample sigma over mean of Icp at vmid), mismatch_max_pct (the worst seed's worst
mismatch over the window), spe_worst_ps, bw_min_mhz, bw_max_mhz, and beside them the nominal figures and, as a
cross-check, spe_direct_worst_ps (each seed's clkout deviations read at its own settled verdict). Exits 1 when a
run fails or a figure can't be made.
"""
import argparse
import concurrent.futures as cf
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import detector  # noqa: E402
import mdll  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402
import mux_match  # noqa: E402
import params  # noqa: E402
import corebench  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
N = 8
FREF = 100e6
SEEDS = tuple(range(1, 21))        # ngspice's .option seed = N, N = 1 to 20 (signoff's samples 1 to 20 at seed 0)
OFFSETS_PS = [0, 60, -60, 0]       # reference period minus N T per cycle: the start's window, three read; then the
                                   # closing edge CLOSE_T ring periods after the last read injection
TE1_S = 6e-9                       # the injected run's first reference edge (start_n 1 ns, inj_en 4 ns, loop_en 5 ns)
WINDOW_V = 0.1                     # the pump's mismatch window: vmid +-0.1 V
CODE = 64
STEPS = 50                         # time steps a ring period in the injected run (the rule for frequency: 50)
BANDS_FIRST = (4, 5, 6)         # the first band session: on the drawn ring 800 MHz lies between bands 4 and 5 at tt
                                # and between 5 and 6 at ss (code 64: 759.0 / 822.6 MHz at tt, 763.9 / 811.4 at ss,
                                # clean-clone CI run of commit 8d616b3, bench match), so one session finds the band
CLOSE_T = 4                     # the closing reference edge: ring periods after the last read edge, whose pulse
                                # falls one period before it (every other pulse is high tper / 2 = N T / 2); the
                                # last read injection's figures are read within about 2 T of its edge
FREE_SLOW = 0.8                 # the free run is sized for a seed this slow against the nominal code-64 frequency
                                # (seeds span 0.886 to 1.071 of it at tt, the same CI run)
# the nodes that the detector session reads (its `save` list: the same time points as saving every node, about 7 %
# less processor time; design run build/run/C/exp/v_sav against v_orig, seed 0 at tt, its data file identical)
SAVED = [f"v(xcore.{n}_{pn})" for n in ('ref', 'fb', 'mx', 'rep', 'ph', 'repd') for pn in 'pn'] + [
    'v(xcore.xpfd.refc)', 'v(xcore.xpfd.fbc)', 'v(xcore.up)', 'v(xcore.dn)', 'v(clkout)']
OP_MARGIN_V = 0.3               # a node of the operating point outside -0.3 V .. vdd + 0.3 V: a false solution (LR-7)


# --- arithmetic (tests/test_match.py) --------------------------------------------------------------------------

def _finite(x, what):
    a = np.asarray(x, dtype=float)
    if a.size == 0 or not np.all(np.isfinite(a)):
        raise ValueError(f"{what}: empty or not finite: {x!r}")
    return a


_OP_TABLE = re.compile(r"Initial Transient Solution\s*\n-+\s*\n\s*Node\s+Voltage\s*\n-+[ \t]+-+[ \t]*\n(.*?)\n[ \t]*\n",
                       re.S)


def op_extremes(log_text):
    """Per operating point that ngspice printed in a log ('Initial Transient Solution' tables): (lowest node,
    its voltage, highest node, its voltage), branch currents left out. Raises ValueError when a table has no node."""
    out = []
    for m in _OP_TABLE.finditer(log_text):
        vals = {}
        for line in m.group(1).splitlines():
            parts = line.split()
            if len(parts) == 2 and "#branch" not in parts[0]:
                try:
                    vals[parts[0]] = float(parts[1])
                except ValueError:
                    raise ValueError(f"operating point: unreadable line {line!r}") from None
        if not vals:
            raise ValueError("an operating-point table with no node voltage")
        lo, hi = min(vals, key=vals.get), max(vals, key=vals.get)
        out.append((lo, vals[lo], hi, vals[hi]))
    return out


def false_op(log_text, vdd, count, margin=OP_MARGIN_V):
    """The first node found outside -margin .. vdd + margin in the log's operating points, as 'node at V', or None
    when every node of all count operating points lies inside (LR-7: a false DC solution, such as refbuf's load
    resistor with ref_p at -6.4 V in CI's ss run of seed 9). Raises ValueError when the log does not hold count
    operating points: a check that can't be made fails."""
    ext = op_extremes(log_text)
    if len(ext) != count:
        raise ValueError(f"{len(ext)} operating points printed in the log, {count} expected")
    for lo, vlo, hi, vhi in ext:
        if vlo < -margin:
            return f"{lo} at {vlo:.4g} V"
        if vhi > vdd + margin:
            return f"{hi} at {vhi:.4g} V"
    return None


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch on and ngspice's seed set; seed 0: nominal devices (the header
    as it is, its switch checked to be 0). Raises ValueError when the header has no MC_MM_SWITCH line."""
    pat = re.compile(r"(?im)^\s*\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$")
    found = pat.findall(header)
    if len(found) != 1:
        raise ValueError(f"the corner's header sets MC_MM_SWITCH {len(found)} times, once expected")
    if not isinstance(seed, int) or seed < 0:
        raise ValueError(f"seed must be an integer >= 0, not {seed!r}")
    text = re.sub(r"(?im)^(\s*\.option[s]?\b.*?)\bseed\s*=\s*\S+[ \t]*", r"\1", header)
    text = re.sub(r"(?im)^\s*\.option[s]?\s*$\n?", "", text)        # an option line left empty
    if seed == 0:
        return pat.sub(".param MC_MM_SWITCH=0", text)
    return pat.sub(".param MC_MM_SWITCH=1", text).rstrip("\n") + f"\n.option seed={seed}\n"


def pump_figures(v, iup, idn, vmid, window=WINDOW_V):
    """From the up and down currents against vctrl: Icp, Iup, Idn at vmid (interpolated), the mismatch
    100 (Iup - Idn) / ((Iup + Idn) / 2) at every point within vmid +-window, and its worst point (largest magnitude):
    mismatch_max_pct (magnitude), and the currents there (iup_w_a, idn_w_a)."""
    v, iup, idn = (_finite(x, n) for x, n in ((v, "vctrl"), (iup, "iup"), (idn, "idn")))
    if not (v.ndim == 1 and v.shape == iup.shape == idn.shape and len(v) >= 3):
        raise ValueError("vctrl, iup and idn must be 1-D arrays of one length, at least 3")
    if np.any(np.diff(v) <= 0):
        raise ValueError("vctrl must rise")
    if np.any(iup <= 0) or np.any(idn <= 0):
        raise ValueError("the pump's currents must be positive (up sourced, down sunk)")
    if not (v[0] <= vmid - window + 1e-6 and v[-1] >= vmid + window - 1e-6):
        raise ValueError(f"the sweep {v[0]:.3f}-{v[-1]:.3f} V does not cover vmid {vmid:.3f} +-{window} V")
    inside = np.abs(v - vmid) <= window + 1e-6
    icp = (iup + idn) / 2
    mm = 100 * (iup - idn) / icp
    k = np.flatnonzero(inside)[np.argmax(np.abs(mm[inside]))]
    iu0, id0 = float(np.interp(vmid, v, iup)), float(np.interp(vmid, v, idn))
    return dict(icp_a=(iu0 + id0) / 2, iup_a=iu0, idn_a=id0, mismatch_max_pct=float(abs(mm[k])),
                mismatch_worst_pct=float(mm[k]), v_worst_v=float(v[k]), iup_w_a=float(iup[k]),
                idn_w_a=float(idn[k]))


def sigma_pct(values):
    """Sample standard deviation over the mean, in percent (at least two values, positive mean)."""
    a = _finite(values, "values")
    if a.ndim != 1 or len(a) < 2:
        raise ValueError("sigma needs at least two values")
    if a.mean() <= 0:
        raise ValueError("sigma over the mean needs a positive mean")
    return float(100 * a.std(ddof=1) / a.mean())


def line_at(x, y, at):
    """y read at x = at on the least-squares line through (x, y); x must span at least 20 (ps)."""
    x, y = _finite(x, "x"), _finite(y, "y")
    if x.shape != y.shape or len(x) < 2:
        raise ValueError("a line needs two or more (x, y) pairs of one length")
    if np.ptp(x) < 20:
        raise ValueError(f"the verdicts span only {np.ptp(x):.1f} ps")
    slope, icpt = np.polyfit(x, y, 1)
    return float(icpt + slope * at), float(slope)


def spe_at(verdict_ps, devs_ps, at_ps, n=N):
    """Static phase error read at a verdict: each of the N period deviations (columns of devs_ps, one row an
    injection) on its line against the verdict, read at at_ps; N / (N - 1) times the largest magnitude
    (architecture: loop equations, as mux_match's spe_at_zero)."""
    d = _finite(devs_ps, "deviations")
    if d.ndim != 2 or d.shape[0] != len(verdict_ps) or d.shape[1] != n:
        raise ValueError(f"deviations must be (injections, {n})")
    dev = [line_at(verdict_ps, d[:, j], at_ps)[0] for j in range(n)]
    return float(np.max(np.abs(dev))) * n / (n - 1)


def spe_sum_ps(spe_nom_ps, e_ps, e_nom_ps, offset_ps, offset_nom_ps):
    """A seed's static phase error: the nominal one plus the magnitude of the seed's shift of the lock point,
    the pump's (settled error, t_ov x mismatch) and the path offset's, each against the nominal run's."""
    for name, val in (("spe_nom_ps", spe_nom_ps), ("e_ps", e_ps), ("e_nom_ps", e_nom_ps),
                      ("offset_ps", offset_ps), ("offset_nom_ps", offset_nom_ps)):
        if not (isinstance(val, (int, float)) and math.isfinite(val)):
            raise ValueError(f"{name} must be a finite number, not {val!r}")
    if spe_nom_ps < 0:
        raise ValueError("a static phase error is a magnitude (>= 0)")
    return spe_nom_ps + abs((e_ps - e_nom_ps) + (offset_ps - offset_nom_ps))


def detector_figures(rows):
    """From mux_match's rows of one run: the path offset (ph at a zero verdict), t_ov (the lesser width at a zero
    verdict), G (d verdict / d error at ph, ring late positive) and the lines of clkout's deviations."""
    if len(rows) < 3:
        raise ValueError(f"{len(rows)} injections read, at least 3 needed")
    x = [r["pfd_ps"] for r in rows]
    offset_ps, slope = line_at(x, [r["ph_ps"] for r in rows], 0.0)
    t_ov_ps = line_at(x, [min(r["w_up_ps"], r["w_dn_ps"]) for r in rows], 0.0)[0]
    if slope <= 0:
        raise ValueError(f"the verdict does not rise as the ring's own edge comes later (slope {slope:.3f})")
    return dict(offset_ps=offset_ps, t_ov_ps=t_ov_ps, pfd_gain=1.0 / slope, verdict_ps=np.array(x),
                dev_r=np.array([r["dev_out_r"] for r in rows]), dev_f=np.array([r["dev_out_f"] for r in rows]))


# --- the loop model ---------------------------------------------------------------------------------------------

def seed_meas(pump, det, nominal, vdd):
    """The loop model's measured quantities (model/params.py, the shared builder) for one seed: the seed's pump
    (currents at vmid, leakage), its detector figures (t_ov, path offset, and G through the detector bench's
    effective current, scaled by the seed's Icp and by its verdict gain against the nominal run's), the ring at the
    seed's free frequency; kt, the capacitance at vctrl, the mux's pull, the charge's landing time and the chain's
    step response from the nominal devices (nominal['det'], benches/detector.py)."""
    d0 = nominal["det"]
    scale = (pump["icp_a"] / nominal["icp_a"]) * (det["pfd_gain"] / nominal["pfd_gain_match"])
    return params.measured(f0_hz=det["f_free_mhz"] * 1e6, kt_rel_per_v=nominal["kt_rel_per_v"], vmid_v=vdd / 2,
                           icp_up_a=pump["iup_a"], icp_dn_a=pump["idn_a"], leak_a=pump["leak_a"],
                           c_loop_f=d0["c_loop_f"], t_ov_s=det["t_ov_ps"] * 1e-12,
                           offset_s=det["offset_ps"] * 1e-12, det=dict(d0, i_eff_a=d0["i_eff_a"] * scale))


def loop_figures(meas, vdd, iup_w_a, idn_w_a):
    """Through the loop model: the settled error at the PFD (ps; static_error_s with the pump's currents at the
    window's worst point) and the bandwidth (MHz) as the model bench takes it: from the settled error a 100 ps
    reference step, g fitted to the decay of up minus dn, f_bw = -ln(1 - g) fref / (2 pi)."""
    p = params.loop_params(N, meas, vdd)
    pw = params.loop_params(N, dict(meas, icp_up_a=iup_w_a, icp_dn_a=idn_w_a), vdd)
    e_ps = mdll.static_error_s(pw) * 1e12
    r = mdll.run_loop(p, model_bench.STEP_CYCLES, mdll.static_error_s(p), step_at=model_bench.STEP_AT,
                      step_s=model_bench.STEP_S)
    g = mdll.fit_loop_gain(r.correction_s[model_bench.STEP_AT:], skip_first=1)
    return e_ps, mdll.bandwidth_hz(g, p.fref_hz) / 1e6, g


# --- runs ----------------------------------------------------------------------------------------------------------

class Corner:
    def __init__(self, corner, folder):
        self.corner, self.folder = corner, Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = spice.header(corner)
        self.vdd = spice.vdd(corner)
        self.cp_netlist = spice.netlist(cells=["cp"], levels=())
        self.netlist = spice.netlist()

    def pump(self, seed):
        name = f"cp_s{seed}"
        text = (ROOT / "benches" / "match_cp.sp").read_text()
        vlo, vhi = round(self.vdd / 2 - WINDOW_V, 4), round(self.vdd / 2 + WINDOW_V, 4)
        for k, val in (("HEADER", mismatch_header(self.header, seed)), ("NETLIST", self.cp_netlist),
                       ("VLO", vlo), ("VHI", vhi)):
            text = text.replace(f"@{k}@", str(val))
        figs = spice.run(text, self.folder / name, "match_cp")
        if "leak_na" not in figs:
            raise spice.SimError(f"{name}: leak_na not printed")
        t, d = measure.read_wrdata(self.folder / name / "match_cp.txt")
        out = pump_figures(t, d["iupv"], d["idn"], self.vdd / 2)
        out["leak_a"] = figs["leak_na"] * 1e-9
        return out

    def band(self):
        """On nominal devices: the band whose code-64 frequency lies nearest N x 100 MHz, the first session over
        BANDS_FIRST, then one band a session until the target lies between two measured neighbours (or band 0 or
        7 is reached). Returns (band, {band: MHz})."""
        self.bench = corebench.Bench(self.corner, self.folder / "nominal")
        b, target = self.bench, N * FREF / 1e6
        f64 = dict(zip(BANDS_FIRST, b.sweep("bands_c64", [(bd, CODE, None) for bd in BANDS_FIRST],
                                              f_first_mhz=0.75 * target, rising=True)))
        # frequency rises with band at each code (the ring bench's band_overlap row): walk on until the target lies
        # between two measured neighbours, or band 0 or 7 is reached
        while True:
            lo, hi = min(f64), max(f64)
            if f64[lo] > target and lo > 0:
                bd = lo - 1
            elif f64[hi] < target and hi < 7:
                bd = hi + 1
            else:
                break
            f64[bd], = b.sweep(f"bands_c64_b{bd}", [(bd, CODE, None)], f_first_mhz=f64[lo if bd < lo else hi])
        return min(f64, key=lambda bd: abs(f64[bd] - target)), f64

    def setup(self, band, f64):
        """On nominal devices at the band (self.band's) and code 64: the ring's gain kt (vctrl forced to
        vdd/2 -+ 50 mV), then the detector bench (benches/detector.py) there."""
        b = self.bench
        vm, dv = round(self.vdd / 2, 4), model_bench.DV_GAIN
        flo, fhi = b.sweep("gain", [(band, CODE, round(vm - dv, 4)), (band, CODE, round(vm + dv, 4))],
                           f_first_mhz=0.9 * f64[band])
        kt = (fhi - flo) / (2 * dv) / ((fhi + flo) / 2)
        det = detector.measure_detector(b, band, CODE, n=N, points=((vm - dv, flo * 1e6), (vm + dv, fhi * 1e6)))
        return dict(band=band, f64_mhz=f64, kt_rel_per_v=kt, det=det)

    def _det_session(self, seed, band, f_guess_mhz, name, options, watch=None):
        """One session of benches/match_det.sp (the free run, then the injected run); returns its figures.
        watch: spice.run's (the first operating point judged while the session runs)."""
        fields = mux_match.controls(band, CODE)
        # the read edges k = 0 .. len(OFFSETS_PS) at te1 + k tper + the offsets before them, then the closing edge
        cums = [sum(OFFSETS_PS[:k]) for k in range(len(OFFSETS_PS) + 1)]
        edges = [f"te1+{k}*tper+{c:g}e-12" for k, c in enumerate(cums)]
        edges.append(f"{edges[-1]}+{CLOSE_T}*tper/{N}")
        pts = ["0 0"]
        for k, t0 in enumerate(edges):
            high = f"{CLOSE_T - 1}*tper/{N}" if k == len(edges) - 2 else "tper/2"
            pts += [f"{{{t0}}} 0", f"{{{t0}+0.375n}} {{vdd}}", f"{{{t0}+{high}}} {{vdd}}",
                    f"{{{t0}+{high}+0.375n}} 0"]
        cum = cums[-1]
        fields.update(HEADER=mismatch_header(self.header, seed), NETLIST=self.netlist, REFPWL=" ".join(pts),
                      OFFSETS=" ".join(str(o) for o in OFFSETS_PS), FGUESS=f"{f_guess_mhz:.4g}", TE1=f"{TE1_S:g}",
                      STEPS=STEPS, NPER=len(OFFSETS_PS), OFFSUM=f"{cum:g}e-12", CLOSE=CLOSE_T, N=N,
                      SLOW=FREE_SLOW, OPTIONS=options, SAVED=" ".join(SAVED))
        text = spice.fill((ROOT / "benches" / "match_det.sp").read_text(), fields, "match_det.sp")
        figs = spice.run(text, self.folder / name, name, watch=watch)
        if "f_free_mhz" not in figs:
            raise spice.SimError(f"{name}: f_free_mhz not printed")
        return figs

    def _first_op_watch(self, log_text):
        """spice.run's watch: the session's first operating point judged as soon as ngspice has printed it whole
        (false_op's test); a false one stops the session there, so its free and injected runs are not spent on it."""
        ext = op_extremes(log_text)
        if not ext:
            return None
        lo, vlo, hi, vhi = ext[0]
        if vlo < -OP_MARGIN_V:
            return f"{lo} at {vlo:.4g} V"
        if vhi > self.vdd + OP_MARGIN_V:
            return f"{hi} at {vhi:.4g} V"
        return ""

    def detector(self, seed, band, f_guess_mhz):
        """The detector's two paths at one seed. Each of the session's two operating points (the free run's and
        the injected run's) is checked (false_op; the first while the session runs, which stops it when false, and
        the session failing on a false first one counts as that); on a false one the seed runs once more with source
        stepping alone (`.option gminsteps=0`, as the model bench's ring sessions, LR-7), checked the same way, and
        a false operating point there too fails the bench."""
        name = f"det_s{seed}"
        try:
            figs = self._det_session(seed, band, f_guess_mhz, name, "", watch=self._first_op_watch)
            bad = false_op((self.folder / name / f"{name}.log").read_text(errors="replace"), self.vdd, 2)
        except spice.Stopped as e:           # the first operating point false: the session stopped there
            bad = str(e).split("stopped: ", 1)[1]
        except spice.SimError:               # a session that failed on a false first operating point runs again
            bad = self._first_op_watch((self.folder / name / f"{name}.log").read_text(errors="replace"))
            if not bad:
                raise
        if bad:
            print(f"note: {name}: a false operating point with gmin stepping ({bad}); run again with source "
                  f"stepping", file=sys.stderr)
            name += "_src"
            figs = self._det_session(seed, band, f_guess_mhz, name, ".option gminsteps=0")
            bad2 = false_op((self.folder / name / f"{name}.log").read_text(errors="replace"), self.vdd, 2)
            if bad2:
                raise spice.SimError(f"{name}: a false operating point with gmin and with source stepping "
                                     f"({bad}; {bad2}; LR-7)")
        t_ring = 1e-6 / figs["f_free_mhz"]
        times, tt = [TE1_S], TE1_S
        for off in OFFSETS_PS:
            tt += N * t_ring + off * 1e-12
            times.append(tt)
        times.append(tt + CLOSE_T * t_ring)
        rows = mux_match.analyse(self.folder / name / "match_det.dat", times, t_ring, self.vdd, OFFSETS_PS)
        out = detector_figures(rows)
        out["f_free_mhz"] = figs["f_free_mhz"]
        out["rows"] = rows
        out["op_retry"] = name.endswith("_src")
        return out


def seed_result(pump, det, nominal, vdd):
    """One seed through the loop model: settled error, bandwidth, g, and the spe read directly at its verdict."""
    meas = seed_meas(pump, det, nominal, vdd)
    e_ps, bw, g = loop_figures(meas, vdd, pump["iup_w_a"], pump["idn_w_a"])
    v_lock = det["pfd_gain"] * e_ps
    direct = max(spe_at(det["verdict_ps"], det["dev_r"], v_lock), spe_at(det["verdict_ps"], det["dev_f"], v_lock))
    return dict(e_ps=e_ps, bw_mhz=bw, g=g, spe_direct_ps=direct, pfd_gain_model=meas["pfd_gain"])


MISMATCH_CORNERS = ("tt", "ss")   # the review's mismatch bench runs at tt and ss (design review of the calibrated loop,
                                  # CR-1: 20 seeds, tt and ss); at ff the bandwidth sits farthest from its 2 MHz floor
                                  # and the seeds' 38 minutes of ngspice there (build/run/C/new_ff, one run at a time)
                                  # would take CI's budget (CR-3); the pump's DC part runs at every corner


def pump_spread(pumps, sd):
    """The pump's figures over the mismatch seeds sd (pumps[0] the nominal devices): Icp's sample sigma over its
    mean, the worst seed's worst mismatch over the window, and beside them the nominal, least, greatest and mean."""
    icp = [pumps[s]["icp_a"] for s in sd]
    return dict(icp_sigma_pct=sigma_pct(icp), mismatch_max_pct=max(pumps[s]["mismatch_max_pct"] for s in sd),
                icp_nom_ua=pumps[0]["icp_a"] * 1e6, icp_min_ua=min(icp) * 1e6, icp_max_ua=max(icp) * 1e6,
                mismatch_mean_pct=float(np.mean([pumps[s]["mismatch_max_pct"] for s in sd])),
                mismatch_nom_pct=pumps[0]["mismatch_max_pct"])


def pump_only(a):
    """At a corner outside MISMATCH_CORNERS: the pump's part alone (its DC sweeps, every seed), so icp_sigma_pct and
    mismatch_max_pct are printed there too; the detector's transients, and with them spe_worst_ps and the
    bandwidths, are not run there, and a note says so."""
    folder = Path(a.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / f"match_{a.corner}")
    c = Corner(a.corner, folder)
    seeds = [0] + [s for s in a.seeds if s != 0]
    print(f"note: at {a.corner} the match bench runs the pump's part only (seeds {' '.join(map(str, seeds))}): the "
          f"detector's transients, spe_worst_ps, bw_min_mhz and bw_max_mhz are run at {' and '.join(MISMATCH_CORNERS)}")
    try:
        with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as pool:
            pumps = dict(zip(seeds, pool.map(c.pump, seeds)))
    except (spice.SimError, measure.MeasureError, ValueError, OSError) as e:
        print(f"FAIL: {type(e).__name__}: {e}")
        return 1
    sd = [s for s in seeds if s != 0]
    if len(sd) < 2:
        print("FAIL: at least two mismatch seeds are needed for a sigma")
        return 1
    figs = pump_spread(pumps, sd)
    for k, v in figs.items():
        print(f"{k} = {v:.4f}")
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), type=spice.corner_name,
                    help="a corner or a crossing (benches/spice.py)")
    ap.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS))
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("MATCH_JOBS", "3")),
                    help="ngspice processes at once (one thread each; default 3, or the environment's MATCH_JOBS)")
    ap.add_argument("--dir")
    ap.add_argument("--any-corner", action="store_true",
                    help=f"run at a corner outside {', '.join(MISMATCH_CORNERS)} too (a design run)")
    a = ap.parse_args(argv)
    if a.corner not in MISMATCH_CORNERS and not a.any_corner:
        return pump_only(a)
    folder = Path(a.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / f"match_{a.corner}")
    c = Corner(a.corner, folder)
    print(f"corner = {a.corner}  (run folder {folder}; seeds {' '.join(map(str, a.seeds))}; nominal seed 0)")
    seeds = [0] + [s for s in a.seeds if s != 0]
    try:
        with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as pool:
            # the band session first (every later run needs its band), the pump's short DC runs beside it; then the
            # nominal chain (gain, then the detector bench: the longest run) and the seeds' detector runs together
            f_band = pool.submit(c.band)
            f_pump = {s: pool.submit(c.pump, s) for s in seeds}
            band, f64 = f_band.result()
            f_setup = pool.submit(c.setup, band, f64)
            f_det = {s: pool.submit(c.detector, s, band, f64[band]) for s in seeds}
            try:
                pumps = {s: f.result() for s, f in f_pump.items()}
                nominal = f_setup.result()
                dets = {s: f.result() for s, f in f_det.items()}
            except BaseException:
                for f in f_det.values():        # a failed run fails the bench: the runs not started are dropped
                    f.cancel()
                raise
        nominal.update(icp_a=pumps[0]["icp_a"], pfd_gain_match=dets[0]["pfd_gain"])
        print(f"# band {nominal['band']} code {CODE}; code-64 frequencies: "
              + " ".join(f"band {bd} {f:.1f} MHz" for bd, f in sorted(nominal["f64_mhz"].items())))
        res = {s: seed_result(pumps[s], dets[s], nominal, c.vdd) for s in seeds}
        n0, d0 = res[0], dets[0]
        spe_nom = max(spe_at(d0["verdict_ps"], d0["dev_r"], d0["pfd_gain"] * n0["e_ps"]),
                      spe_at(d0["verdict_ps"], d0["dev_f"], d0["pfd_gain"] * n0["e_ps"]))
        for s in seeds:
            res[s]["spe_ps"] = spe_sum_ps(spe_nom, res[s]["e_ps"], n0["e_ps"], dets[s]["offset_ps"],
                                          d0["offset_ps"])
    except (spice.SimError, measure.MeasureError, ValueError, RuntimeError, OSError) as e:
        print(f"FAIL: {type(e).__name__}: {e}")
        return 1
    print("# seed  icp_ua  iup_ua  idn_ua  mm_max_pct  mm_at_v  t_ov_ps  offset_ps  G  f_free_mhz  e_ps  spe_ps  "
          "spe_direct_ps  bw_mhz  g")
    for s in seeds:
        p, d, r = pumps[s], dets[s], res[s]
        print(f"# {s:4d} {p['icp_a'] * 1e6:7.1f} {p['iup_a'] * 1e6:7.1f} {p['idn_a'] * 1e6:7.1f} "
              f"{p['mismatch_worst_pct']:+7.2f} {p['v_worst_v']:6.3f} {d['t_ov_ps']:7.1f} {d['offset_ps']:+7.2f} "
              f"{d['pfd_gain']:5.3f} {d['f_free_mhz']:8.2f} {r['e_ps']:+6.2f} {r['spe_ps']:6.2f} "
              f"{r['spe_direct_ps']:6.2f} {r['bw_mhz']:6.3f} {r['g']:.4f}")
    retried = [s for s in seeds if dets[s]["op_retry"]]
    print(f"# seeds run again with source stepping after a false operating point: {retried or 'none'}")
    sd = [s for s in seeds if s != 0]
    if len(sd) < 2:
        print("FAIL: at least two mismatch seeds are needed for a sigma")
        return 1
    spread = pump_spread(pumps, sd)
    figs = dict(icp_sigma_pct=spread.pop("icp_sigma_pct"), mismatch_max_pct=spread.pop("mismatch_max_pct"),
                spe_worst_ps=max(res[s]["spe_ps"] for s in sd), bw_min_mhz=min(res[s]["bw_mhz"] for s in sd),
                bw_max_mhz=max(res[s]["bw_mhz"] for s in sd), **spread, t_ov_nom_ns=d0["t_ov_ps"] / 1e3,
                offset_nom_ps=d0["offset_ps"], offset_sigma_ps=float(np.std([dets[s]["offset_ps"] for s in sd],
                                                                             ddof=1)),
                pfd_gain_nom=d0["pfd_gain"], spe_nom_ps=spe_nom, bw_nom_mhz=n0["bw_mhz"],
                spe_direct_worst_ps=max(res[s]["spe_direct_ps"] for s in sd),
                kt_rel_per_v=nominal["kt_rel_per_v"], c_loop_pf=nominal["det"]["c_loop_f"] * 1e12,
                pfd_gain_model_nom=n0["pfd_gain_model"], ref_kick=nominal["det"]["ref_kick"],
                t_charge_ns=nominal["det"]["t_charge_s"] * 1e9, g_nom=n0["g"])
    for k, v in figs.items():
        print(f"{k} = {v:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
