"""Model bench (signoff bench `model`): the loop's blocks measured on transistors at one corner, the loop model
(model/mdll.py) fitted to them and run.

    python3 benches/model_bench.py [--corner tt] [--dir DIR] [--noise-out FILE]

Transistor runs at the corner (each in its own folder, one thread, the models and cells from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST inside `signoff run`, else from benches/spice.py):
  cp        benches/cp_mismatch.sp: pump current up and down against vctrl, leakage (the pump's own block bench)
  pfd       benches/loop_pfd.sp: the PFD's reset overlap t_ov and its offset
  cpn       benches/model_cp.sp: the pump's current noise while it conducts, and the loop capacitor C
  cal       benches/model_ring.sp: mdll_core's free-running ring at the calibration's 32 points (8 bands, codes 16,
            48, 80, 112, vctrl at vmid), counted as the sampler counts them (model/calibration.py's count_of)
  pick      the same deck at the band and code that the calibration (model/calibration.py) chose for each N, at
            vmid and at VDD/2 +-50 mV (the ring's gain), then the ISF run at N = 8: charge kicks into fb_p
  ringn     benches/model_dcell_noise.sp: the noise current into fb_p at 16 bias points of the ISF run's cycle
  chain     benches/model_chain_noise.sp: bias + dac + vi noise referred to vctrl, and the chain's lag (its -3 dB
            point from vctrl to vc, as one pole)
  refn      benches/model_refbuf_noise.sp: the reference receiver's timing noise per edge
  wake      benches/model_wake.sp: mdll_core from standby with vctrl at 0 V and at VDD (DR-4)
Then the model, for N = 6, 7 and 8: the 100 ps reference step (g fitted from the decay of up minus dn, the step's
cycle left out, f_bw = -ln(1 - g) fref / 2 pi), relock from the wake run, jitter by source (N = 8), cold start.

Figures (name = value): bw_mhz (the N farthest from the 2..10 MHz band's centre) and bw6_mhz, bw7_mhz, bw8_mhz;
rj_ps (estimate) and rj_<source>_ps; relock_ns; preset_err_pct; coldstart_us (estimate); and the measured inputs.
Any failed simulation, missing figure or unparsed file exits non-zero.
"""
import argparse
import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))
import spice  # noqa: E402
import run  # noqa: E402
import mdll  # noqa: E402
import calibration  # noqa: E402
from run import chain_lag_s, read_columns  # noqa: E402

ROOT = spice.ROOT
FREF = 100e6
TREF = 1.0 / FREF
DV_GAIN = 0.05                 # the ring's gain from vctrl = VDD/2 -+ 50 mV
STEP_S = 100e-12               # the reference phase step of the bandwidth run
STEP_AT = 40                   # its cycle; the run starts at the settled error
STEP_CYCLES = 100
RELOCK_CYCLES = 400            # the model's relock run (4 us)
SETTLE_TOL_S = 10e-12          # relock: within 10 ps of the settled phase error
VCTRL_LO, VCTRL_HI = 0.5, 1.3  # the pump's compliance range (architecture: cp; the ring bench's ends)
WAKE_TOL_V = 0.005             # DR-4: vctrl within 5 mV of vmid
T_WAKE_S = 20e-9               # en rises here in benches/model_wake.sp
# The logic's sequence is read from the RTL (rtl/mdll_ctrl.sv): after refclk starts (bias_ok) a reset synchroniser
# of two flops sees clean edges, WAIT counts WAKE_EDGES more, PRESET holds PRESET_HOLD cycles, start_n is released
# on the next rising edge; calibration counts SETTLE + the sampler's WINDOW cycles a code.
RTL_CTRL = ROOT / "rtl" / "mdll_ctrl.sv"
SYNC_EDGES = 2


def rtl_param(name, path=RTL_CTRL):
    """An integer localparam of the RTL; a missing one stops the bench."""
    m = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", Path(path).read_text())
    if not m:
        raise RuntimeError(f"{path}: no localparam int {name}: the model can't follow the logic's sequence")
    return int(m.group(1))
# Noise: the ISF run's kicks and the phase-noise integration
KICKS = 24                     # charge kicks in the ISF run (20 to 50)
KICK_EVERY = 4                 # ring cycles between kicks, plus GOLDEN_STEP
GOLDEN_STEP = (3 - 5 ** 0.5) / 2
KICK_Q_C = 1e-15               # charge of a kick: a 20 ps pulse of 50 uA
KICK_W_S = 20e-12
WARM_CYCLES = 10               # ring cycles before the first kick
BIAS_POINTS = 16               # bias points along the ring's cycle for .noise
JIT_F_LO, JIT_F_HI = 100e3, 50e6
XO_FLOOR_DBC = -150.0          # the stated reference: a crystal oscillator with a -150 dBc/Hz floor at 100 MHz
NOISE_CYCLES = 1 << 14         # reference cycles of each noise run (164 us: 6 kHz bins)
NOISE_SEED = 20261220
SOURCES = {                    # jitter by source: the model's Noise fields of each
    "ring": ("ring_period_s", "ring_flicker_h"),
    "chain": ("vctrl_psd",),
    "pump": ("pump_i2hz",),
    "refbuf": ("ref_edge_s",),
    "xo": ("xo_edge_s",),
}


class Corner(run.Bench):
    """One corner's models, cells and run folders: the loop bench's (benches/run.py), with a run by name."""

    def run(self, deck, name):
        return spice.run(deck, self.folder / name, name)

    def codes(self, band, code, n=8):
        return self.controls(n, band, code)


# --- the ring: frequency points and the ISF run --------------------------------------------------------------------

def sweep_lines(points, fexp):
    """Control lines: per point (band, code, vctrl or None for vmid) alter the sources, run a transient and measure
    the frequency over fb cycles 3 to 6; vmid and vc at the point's end are printed (LR-7: the operating point).
    fexp[i] = (expression in MHz, slow, fast): the point's expected frequency (an ngspice expression: it may use the
    frequencies measured before it as the variables $fv_j, which outlive each transient's plot) and how far off it
    may be; the run covers 7.5 periods at slow x fexp after
    the 0.9 ns start (the reference edge that starts the ring) and steps at 50 a period of fast x fexp (50 steps a
    cycle)."""
    lines = ["save v(xcore.fb_p) v(xcore.fb_n) v(xcore.vmid) v(xcore.vc)"]
    for i, (band, code, vctrl) in enumerate(points):
        expr, slow, fast = fexp[i]
        for j, bit in enumerate(run.bits(band, 3)):
            lines.append(f"alter vp{2 - j} dc = {bit}*vdd_v")
        for j, bit in enumerate(run.bits(code, 7)):
            lines.append(f"alter vc{6 - j} dc = {bit}*vdd_v")
        lines += [f"alter vhold dc = {'vdd_v' if vctrl is None else '0'}",
                  f"alter rforce r = {'1e12' if vctrl is None else '1'}",
                  f"alter vforce dc = {'vdd_v/2' if vctrl is None else vctrl}",
                  f"let fexp = {expr}",
                  f"let tst = 0.9e-9 + 7.5 / ({slow} * fexp * 1e6)",
                  f"let tmx = 1 / (50 * {fast} * fexp * 1e6)",
                  "tran $&tmx $&tst 0 $&tmx",
                  "let vd = v(xcore.fb_p) - v(xcore.fb_n)",
                  "meas tran ta when vd=0 rise=3",
                  "meas tran tb when vd=0 rise=6",
                  "let tv = tst - 0.1n",
                  "meas tran vm find v(xcore.vmid) at=$&tv",
                  "meas tran vcx find v(xcore.vc) at=$&tv",
                  f"let f_{i} = 3 / (tb - ta) / 1e6",
                  f"let vmid_{i} = vm",
                  f"let vc_{i} = vcx",
                  f"print f_{i} vmid_{i} vc_{i}",
                  f"set fv_{i} = \"$&f_{i}\""]
    return lines


def check_vmid(figs, count, vdd):
    """LR-7: vmid inside 0.4..0.6 VDD at every point, else the run failed (a false operating point)."""
    for i in range(count):
        vm = figs[f"vmid_{i}"]
        if not 0.4 * vdd <= vm <= 0.6 * vdd:
            raise spice.SimError(f"vmid = {vm:.3f} V at point {i}: outside 0.4..0.6 VDD (a false operating point)")


def kick_times(t_per_s):
    """Kick j KICK_EVERY + 0.382 periods after kick j - 1: the golden-ratio step spreads the phases evenly over the
    cycle even when the ring runs a little off t_per_s."""
    t0 = WARM_CYCLES * t_per_s
    return np.array([t0 + j * (KICK_EVERY + GOLDEN_STEP) * t_per_s for j in range(KICKS)])


def kick_source(times):
    """A current source into fb_p (from VSS) with one KICK_Q_C pulse at each time, for the ring's subcircuit."""
    amp = KICK_Q_C / KICK_W_S
    pts = ["0 0"]
    for t in times:
        pts += [f"{t:.6e} 0", f"{t + 1e-12:.6e} {amp:.4e}", f"{t + KICK_W_S:.6e} {amp:.4e}",
                f"{t + KICK_W_S + 1e-12:.6e} 0"]
    return "Ikick VSS fb_p pwl(" + " ".join(pts) + ")"


def with_kicks(netlist, times):
    """The netlist with the kick source inside the ring's subcircuit (the ring node fb_p is the ring's port)."""
    marker = re.search(r"^\.ends\s+ring\b", netlist, re.M | re.I)
    if not marker:
        raise RuntimeError("no '.ends ring' in the netlist: the ISF kicks need the ring's subcircuit")
    return netlist[:marker.start()] + kick_source(times) + "\n" + netlist[marker.start():]


def rising_crossings(t, v):
    i = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def analyse_isf(path, kicks):
    """h(tau) (s per C) at each kick's phase tau after the fb_p rising crossing, and one clean cycle's bias points.

    Each kick's phase shift is the edge 3 cycles after the kick against the edge before the kick plus 3 clean
    periods (the run is noiseless: its period before the first kick is the ring's)."""
    t, (fp, fn, d2p, d2n, vc, vm) = read_columns(path, 6)
    edges = rising_crossings(t, fp - fn)
    clean = edges[2:][edges[2:] < kicks[0]]
    if len(clean) < 4:
        raise spice.SimError("ISF run: too few ring edges before the first kick")
    t_per = float(np.median(np.diff(clean)))
    tau, h = [], []
    for j, tk in enumerate(kicks):
        i0 = np.searchsorted(edges, tk) - 1
        if i0 < 2 or i0 + 3 >= len(edges):
            raise spice.SimError(f"ISF run: kick at {tk:.4g} s has too few ring edges around it")
        if j + 1 < len(kicks) and edges[i0 + 3] > kicks[j + 1]:
            raise spice.SimError("ISF run: the ring runs too slow for the kicks' spacing (next kick before the edge "
                                 "that measures this one)")
        shift = edges[i0 + 3] - (edges[i0] + 3 * t_per)
        tau.append((tk + KICK_W_S / 2 - edges[i0]) % t_per)
        h.append(shift / KICK_Q_C)
    # bias points along one clean cycle before the first kick
    e0 = clean[-3]
    taus = np.arange(BIAS_POINTS) * t_per / BIAS_POINTS
    pts = [dict(tau=float(x), in_p=float(np.interp(e0 + x, t, d2p)), in_n=float(np.interp(e0 + x, t, d2n)),
                out_p=float(np.interp(e0 + x, t, fn)), out_n=float(np.interp(e0 + x, t, fp))) for x in taus]
    order = np.argsort(tau)
    return dict(t_per=t_per, tau=np.array(tau)[order], h=np.array(h)[order], bias=pts,
                vc=float(np.interp(e0, t, vc)), vmid=float(np.interp(e0, t, vm)))


def ring_noise_lines(points):
    """.noise at each bias point: alter the four terminals, then the spectrum of the current in Von."""
    lines = []
    for j, bp in enumerate(points):
        lines += [f"alter vip dc = {bp['in_p']:.5f}", f"alter vin dc = {bp['in_n']:.5f}",
                  f"alter vop dc = {bp['out_p']:.5f}", f"alter von dc = {bp['out_n']:.5f}",
                  "noise v(isense) vip dec 10 1k 1G", f"setplot noise{2 * j + 1}",
                  f"wrdata ringn_{j}.txt onoise_spectrum"]
    return lines


def psd_at(f, s, f0):
    """A spectrum's value at f0 (log-log interpolation)."""
    return float(np.exp(np.interp(np.log(f0), np.log(f), np.log(s))))


def ring_noise(isf, folder):
    """White jitter per ring period and flicker of the ring's fractional frequency, from h(tau) and the noise
    current at fb_p at each bias point: sigma_T^2 = 8 int h^2 S_w / 2 dtau (8 ring nodes alike: four stages, two
    wires), S_y(f) = 8 (int h sqrt(K) dtau / T)^2 / f where S_i = S_w + K / f at each bias point. The injmux stage is
    taken as a delay cell (estimate)."""
    t_per = isf["t_per"]
    sw, kf = [], []
    for j in range(BIAS_POINTS):
        f, (s,) = read_columns(folder / f"ringn_{j}.txt", 1)
        s2 = s ** 2                                     # A^2/Hz, one-sided
        white = psd_at(f, s2, 100e6)
        flick = max(0.0, (psd_at(f, s2, 10e3) - white) * 10e3)
        sw.append(white)
        kf.append(flick)
    taus = np.array([bp["tau"] for bp in isf["bias"]])
    # noise at the kicks' phases (periodic interpolation)
    tt = np.concatenate([taus, taus + t_per])
    s_w = np.interp(isf["tau"], tt, np.tile(sw, 2))
    k_f = np.interp(isf["tau"], tt, np.tile(kf, 2))
    h = isf["h"]
    var_t = 8 * t_per * np.mean(h ** 2 * s_w / 2)
    h_y = 8 * (t_per * np.mean(h * np.sqrt(k_f)) / t_per) ** 2
    return dict(ring_period_s=math.sqrt(var_t), ring_flicker_h=h_y, isf_h_rms=float(np.sqrt(np.mean(h ** 2))),
                isf_h_mean=float(np.mean(h)), s_white_mean=float(np.mean(sw)))


# --- the pump's measured current -----------------------------------------------------------------------------------

def pump_at_vmid(folder, vmid):
    """Up and down current at vmid from cp_mismatch.sp's table (vctrl, iup, idn, mismatch)."""
    path = folder / "cp_mismatch.txt"
    t, (iup, idn, _) = read_columns(path, 3)
    return float(np.interp(vmid, t, iup)), float(np.interp(vmid, t, idn))


# --- jitter by source ----------------------------------------------------------------------------------------------

def tie_psd(run, n, fref):
    """One-sided PSD (s^2/Hz) of the output's time interval error over the ring's rising edges, against the ideal
    grid; Hann-windowed periodogram."""
    edges = run.edges_s
    k = np.arange(len(edges))
    tout = 1.0 / (n * fref)
    x = edges - (k + 1) * tout
    x = x - np.polyval(np.polyfit(k, x, 1), k)
    w = np.hanning(len(x))
    fs = n * fref
    spec = np.fft.rfft(x * w)
    psd = 2 * np.abs(spec) ** 2 / (fs * np.sum(w ** 2))
    f = np.fft.rfftfreq(len(x), 1 / fs)
    return f, psd


def band_rms(f, psd, lo=JIT_F_LO, hi=JIT_F_HI):
    sel = (f >= lo) & (f <= hi)
    return float(math.sqrt(np.trapezoid(psd[sel], f[sel])))


def jitter_by_source(p, seed=NOISE_SEED):
    """rms jitter 100 kHz to 50 MHz of each source alone and of all together, and each one's PSD: the TIE of a
    noisy run less that of the same run noiseless (same start, the deterministic sawtooth cancels)."""
    quiet = mdll.LoopParams(**{**vars(p), "noise": mdll.Noise()})
    base = mdll.run_loop(quiet, NOISE_CYCLES, None)
    out, spectra = {}, {}
    names = list(SOURCES) + ["total"]
    for name in names:
        nz = p.noise if name == "total" else p.noise.only(*SOURCES[name])
        r = mdll.run_loop(mdll.LoopParams(**{**vars(p), "noise": nz}), NOISE_CYCLES, None, seed=seed)
        r.edges_s = r.edges_s - base.edges_s + np.arange(1, len(r.edges_s) + 1) / (p.n * p.fref_hz)
        f, psd = tie_psd(r, p.n, p.fref_hz)
        out[name] = band_rms(f, psd)
        spectra[name] = (f, psd)
    return out, spectra


# --- the bench -----------------------------------------------------------------------------------------------------

def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    ap.add_argument("--dir", help="run folder (default build/run/model_CORNER)")
    ap.add_argument("--noise-out", help="write the phase noise by source (JSON) here, for docs/plots (default: "
                                        "noise.json in the run folder)")
    args = ap.parse_args(argv)
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR", args.dir or ROOT / "build" / "run" / f"model_{corner}"))
    try:
        figs = bench(corner, folder, args.noise_out or folder / "noise.json")
    except (spice.SimError, KeyError, ValueError, RuntimeError) as e:
        print(f"model bench failed: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    print("estimates: rj_ps (the model's jitter from the ring's ISF and .noise of the blocks, a stated reference "
          "oscillator) and coldstart_us (the logic's sequence read from rtl/mdll_ctrl.sv, FIT not counted)")
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


def bench(corner, folder, noise_out=None):
    t_begin = time.time()
    c = Corner(corner, folder)
    vdd = c.vdd
    out = {}
    # --- pump, PFD, loop capacitor, pump noise
    cp = c.run(c.block_deck("cp_mismatch.sp"), "cp")
    iup, idn = pump_at_vmid(folder / "cp", vdd / 2)
    out.update(icp_up_ua=iup * 1e6, icp_dn_ua=idn * 1e6, leak_na=cp["leak_na"])
    pfd = c.run(c.block_deck("loop_pfd.sp"), "pfd")
    out.update(t_ov_ns=pfd["t_ov_ns"], pfd_offset_ps=pfd["pfd_offset_ps"])
    cpn = c.run(c.block_deck("model_cp.sp"), "cpn")
    out["c_loop_pf"] = cpn["c_loop_pf"]
    f, (s,) = read_columns(folder / "cpn" / "cp_noise.txt", 1)
    pump_i2hz = psd_at(f, s ** 2, 10e6)
    out["pump_noise_pa_rthz"] = math.sqrt(pump_i2hz) * 1e12

    # --- calibration on the transistor ring, counted as the sampler counts (model/calibration.py's count_of).
    # Run 1: codes 16 and 112 of every band. Run 2: codes 48 and 80 of every band whose line could reach a target
    # (N x 100 MHz within a tenth of its 16..112 span beyond either end: codes 8..119 lie 8/96 and 7/96 of it beyond);
    # a band that can't is left out of the calibration's input, which then can't choose it.
    # points (b, 16), (b, 112) band by band; each one's expected frequency from those before it: code 112 at the
    # ratio of the band before (the first band: 1.5 with a wide margin), code 16 of a band at the ratio of the two
    # bands before (the second band: 1.3 with a wide margin)
    ends, fexp = [], []
    for b in range(8):
        ends += [(b, 16, None), (b, 112, None)]
        if b == 0:
            fexp.append(("300", 0.6, 1.8))
        elif b == 1:
            fexp.append(("1.3 * $fv_0", 0.7, 1.5))
        else:
            fexp.append((f"$fv_{2 * b - 2} * $fv_{2 * b - 2} / $fv_{2 * b - 4}", 0.75, 1.3))
        fexp.append(("1.5 * $fv_0", 0.7, 1.5) if b == 0 else
                    (f"$fv_{2 * b} * $fv_{2 * b - 1} / $fv_{2 * b - 2}", 0.8, 1.25))
    figs = c.run(c.fill("model_ring.sp", SWEEP="\n".join(sweep_lines(ends, fexp)), N1="0", N0="0"), "cal1")
    check_vmid(figs, len(ends), vdd)
    f16 = {b: figs[f"f_{2 * b}"] * 1e6 for b in range(8)}
    f112 = {b: figs[f"f_{2 * b + 1}"] * 1e6 for b in range(8)}
    targets = [n * FREF for n in mdll.NS]
    cand = [b for b in range(8) if f112[b] > f16[b] and any(
        f16[b] - 0.1 * (f112[b] - f16[b]) <= t <= f112[b] + 0.1 * (f112[b] - f16[b]) for t in targets)]
    if not cand:
        raise RuntimeError(f"no band's codes 16..112 come near {[t / 1e6 for t in targets]} MHz: {f16} {f112}")
    mids = [(b, code, None) for b in cand for code in (48, 80)]
    fexp = [(f"{(f16[b] + (f112[b] - f16[b]) * (code - 16) / 96) / 1e6:.2f}", 0.85, 1.2) for b, code, _ in mids]
    figs = c.run(c.fill("model_ring.sp", SWEEP="\n".join(sweep_lines(mids, fexp)), N1="0", N0="0"), "cal2")
    check_vmid(figs, len(mids), vdd)
    f_cal = {b: [f16[b], figs[f"f_{2 * i}"] * 1e6, figs[f"f_{2 * i + 1}"] * 1e6, f112[b]]
             for i, b in enumerate(cand)}
    counts = {b: tuple(calibration.count_of(f, FREF) for f in f_cal[b]) for b in cand}
    chosen = calibration.calibrate(counts)
    for n in mdll.NS:
        if chosen[n] is None:
            raise RuntimeError(f"calibration found no band for N = {n}: counts {counts}")
        out[f"band{n}"], out[f"code{n}"] = chosen[n]
    curve = dict(vmid_v=vdd / 2, codes=list(calibration.CODES), f_hz={str(b): f_cal[b] for b in cand},
                 kt_rel_per_v=0.0)

    # --- the chosen points: frequency with vctrl held at vmid (hold_mid), and forced to VDD/2 -+ 50 mV (the gain)
    pick, fexp = [], []
    for n in mdll.NS:
        b, code = chosen[n]
        f_line = mdll.ring_freq_hz(curve, b, code, vdd / 2) / 1e6
        pick += [(b, code, None), (b, code, round(vdd / 2 - DV_GAIN, 4)), (b, code, round(vdd / 2 + DV_GAIN, 4))]
        fexp += [(f"{f_line:.2f}", 0.9, 1.1)] * 3
    figs = c.run(c.fill("model_ring.sp", SWEEP="\n".join(sweep_lines(pick, fexp)), N1="0", N0="0"), "pick")
    check_vmid(figs, len(pick), vdd)
    f_pick, kt = {}, {}
    for i, n in enumerate(mdll.NS):
        f0, flo, fhi = (figs[f"f_{3 * i + k}"] * 1e6 for k in range(3))
        f_pick[n] = f0
        kt[n] = (fhi - flo) / (2 * DV_GAIN) / ((fhi + flo) / 2)
        out[f"f{n}_mhz"] = f0 / 1e6
        out[f"kt{n}_rel_per_v"] = kt[n]
        out[f"preset_err{n}_pct"] = 100 * (f0 - n * FREF) / (n * FREF)
    out["preset_err_pct"] = max(abs(out[f"preset_err{n}_pct"]) for n in mdll.NS)
    out["vmid_v"] = figs["vmid_6"]
    vc8 = figs["vc_6"]
    curve["kt_rel_per_v"] = {str(chosen[n][0]): kt[n] for n in mdll.NS}
    (folder / "ring_curve.json").write_text(json.dumps(curve, indent=1))

    # --- the ISF: the ring alone at the N = 8 band, its tail gate at mdll_core's vc, charge kicks into fb_p
    b8, c8 = chosen[8]
    t_per8 = 1.0 / f_pick[8]
    kicks = kick_times(t_per8)
    t_stop = kicks[-1] + 5 * t_per8
    fields = dict(VC=f"{vc8:.5f}", TSTEP=f"{t_per8 / 200:.4e}", TSTOP=f"{t_stop:.6e}",
                  **{k: v for k, v in c.codes(b8, c8).items() if k.startswith("P")})
    c.run(c.fill("model_isf.sp", netlist=with_kicks(c.netlist, kicks), **fields), "isf")
    isf = analyse_isf(folder / "isf" / "isf.txt", kicks)
    out["isf_period_ps"] = isf["t_per"] * 1e12
    out["core_period_ps"] = t_per8 * 1e12

    # --- ring noise at the ISF run's bias points, the tuning chain, refbuf
    bias = isf["bias"]
    fields = dict(POINTS="\n".join(ring_noise_lines(bias)), VC=f"{isf['vc']:.5f}",
                  **{k: v for k, v in c.codes(b8, c8).items() if k.startswith("P")})
    c.run(c.fill("model_dcell_noise.sp", **fields), "ringn")
    rn = ring_noise(isf, folder / "ringn")
    out.update(ring_jitter_per_period_fs=rn["ring_period_s"] * 1e15,
               ring_flicker_1mhz_ppb_rthz=math.sqrt(rn["ring_flicker_h"] / 1e6) * 1e9,
               isf_h_rms_ps_per_fc=rn["isf_h_rms"] * 1e12 * 1e-15)
    fch, son, sin = c.chain_run(b8, c8)
    sch = son / (son[0] / sin[0])          # the noise at vc over the DC gain from vctrl to vc
    tau_chain = chain_lag_s(fch, son / sin)
    out["chain_pole_mhz"] = 1e-6 / (2 * math.pi * tau_chain)
    out["chain_vn_1mhz_nv_rthz"] = psd_at(fch, sch ** 2, 1e6) ** 0.5 * 1e9
    rb = c.run(c.block_deck("model_refbuf_noise.sp"), "refn")
    if not rb["vin_noise_uv"] < 0.01 * vdd * 1e6:
        # at ff (model bench run main_ff2, 20 Dec) the receiver's gain at the DC crossing point was so small that the
        # noise referred to refin came out at kilovolts: not a figure to build jitter on
        raise spice.SimError(f"refbuf noise run: {rb['vin_noise_uv']:.3g} uV referred to refin, over 1 % of VDD: the "
                             "receiver's gain at its DC crossing point is too small to refer its noise to the input")
    refbuf_s = rb["vin_noise_uv"] * 1e-6 / (rb["slope_v_per_ns"] * 1e9)
    out["refbuf_jitter_fs"] = refbuf_s * 1e15

    # --- wake from standby, vctrl at 0 V and at VDD
    runs = []
    for tag, v0 in (("lo", "0"), ("hi", "vdd_v")):
        runs += [f"alter vforce dc = {v0}", "tran 0.1n 320n 0 0.5n",
                 "let dv = abs(v(vctrl) - v(xcore.vmid))",
                 "meas tran tok when v(bias_ok)=$&vok rise=1",
                 "meas tran tv when dv=0.005 fall=last",
                 "meas tran dvend find dv at=319n",
                 f"let bias_ok_ns_{tag} = (tok - {T_WAKE_S}) * 1e9",
                 f"let vctrl_ok_ns_{tag} = (tv - {T_WAKE_S}) * 1e9",
                 f"let dv_end_mv_{tag} = dvend * 1e3",
                 f"print bias_ok_ns_{tag} vctrl_ok_ns_{tag} dv_end_mv_{tag}", "destroy all"]
    wk = c.run(c.fill("model_wake.sp", RUNS="\n".join(runs), **c.codes(b8, c8, 8)), "wake")
    for tag in ("lo", "hi"):
        if wk[f"dv_end_mv_{tag}"] > 1e3 * WAKE_TOL_V:
            raise spice.SimError(f"wake from vctrl {tag}: vctrl still {wk[f'dv_end_mv_{tag}']:.1f} mV from vmid")
        out[f"wake_bias_ok_{tag}_ns"] = wk[f"bias_ok_ns_{tag}"]
        out[f"wake_vctrl_{tag}_ns"] = wk[f"vctrl_ok_ns_{tag}"]
    t_bias_ok = max(wk["bias_ok_ns_lo"], wk["bias_ok_ns_hi"]) * 1e-9
    t_vctrl = max(wk["vctrl_ok_ns_lo"], wk["vctrl_ok_ns_hi"]) * 1e-9
    t_wake = max(t_bias_ok, t_vctrl)
    out["wake_ns"] = t_wake * 1e9

    # --- the model
    m = dict(vdd=vdd, f_pick=f_pick, kt=kt, iup=iup, idn=idn, c_loop_f=cpn["c_loop_pf"] * 1e-12,
             t_ov_s=pfd["t_ov_ns"] * 1e-9, offset_s=pfd["pfd_offset_ps"] * 1e-12, leak_a=cp["leak_na"] * 1e-9,
             ring_period_s=rn["ring_period_s"], ring_flicker_h=rn["ring_flicker_h"], chain_psd=(fch, sch ** 2),
             pump_i2hz=pump_i2hz, refbuf_s=refbuf_s, t_bias_ok=t_bias_ok, t_vctrl=t_vctrl, tau_chain_s=tau_chain)
    out.update(model_figures(m, corner, noise_out))
    out["bench_s"] = time.time() - t_begin
    return out


def model_figures(m, corner, noise_out=None):
    """The model's figures from the measured inputs m (bandwidth, relock, cold start, jitter by source)."""
    out = {}
    f_pick, kt, vdd = m["f_pick"], m["kt"], m["vdd"]
    t_bias_ok, t_vctrl = m["t_bias_ok"], m["t_vctrl"]
    noise = mdll.Noise(ring_period_s=m["ring_period_s"], ring_flicker_h=m["ring_flicker_h"],
                       vctrl_psd=m["chain_psd"], pump_i2hz=m["pump_i2hz"], ref_edge_s=m["refbuf_s"],
                       xo_edge_s=xo_edge_s(XO_FLOOR_DBC, FREF))
    bws, relock = {}, {}
    for n in mdll.NS:
        p = mdll.LoopParams(n=n, fref_hz=FREF, f0_hz=f_pick[n], kt_rel_per_v=kt[n], icp_up_a=m["iup"],
                            icp_dn_a=m["idn"], c_loop_f=m["c_loop_f"], t_ov_s=m["t_ov_s"], offset_s=m["offset_s"],
                            leak_a=m["leak_a"], vmid_v=vdd / 2, vctrl_lo_v=VCTRL_LO, vctrl_hi_v=VCTRL_HI, vdd_v=vdd,
                            tau_chain_s=m.get("tau_chain_s", 0.0))
        p.validate()
        out[f"g{n}_formula"] = mdll.loop_gain(p)
        # bandwidth: start at the settled error, a 100 ps reference step, g from the decay of up minus dn
        e_set = mdll.static_error_s(p)
        r = mdll.run_loop(p, STEP_CYCLES, e_set, step_at=STEP_AT, step_s=STEP_S)
        g = mdll.fit_loop_gain(r.correction_s[STEP_AT:], skip_first=1)
        out[f"g{n}"] = g
        bws[n] = mdll.bandwidth_hz(g, FREF) / 1e6
        out[f"bw{n}_mhz"] = bws[n]
        # relock: the ring starts on a reference edge at the preset (vctrl within 5 mV of vmid, either side)
        worst = 0.0
        for dv in (-WAKE_TOL_V, WAKE_TOL_V):
            pr = mdll.LoopParams(**{**vars(p), "vctrl0_v": p.vmid_v + dv})
            rr = mdll.run_loop(pr, RELOCK_CYCLES, None)
            ts = settle_time_s(rr, p)
            if ts is None:
                # not settled: the figure is the run's length, a lower bound, and it says so
                print(f"relock N = {n}: the model's loop has not settled in {RELOCK_CYCLES} reference cycles; "
                      f"relock_loop{n}_ns is the run's length (a lower bound)", file=sys.stderr)
                ts = RELOCK_CYCLES / p.fref_hz
            worst = max(worst, ts)
        relock[n] = worst
        out[f"relock_loop{n}_ns"] = worst * 1e9
        if n == 8:
            p8 = mdll.LoopParams(**{**vars(p), "noise": noise})
    # bandwidth: the N farthest from the band's centre
    centre = 6.0
    out["bw_mhz"] = max(bws.values(), key=lambda b: abs(b - centre))
    # relock: sleep pin low -> bias_ok and vctrl restored (the transistor wake run) -> the logic's synchroniser and
    # WAIT from bias_ok (refclk starts there) and PRESET -> the ring starts on the next reference edge -> the model's
    # loop settles. relock_analog_ns leaves the logic's wait out (the wake run's time, then the loop).
    wake_edges, preset_hold = rtl_param("WAKE_EDGES"), rtl_param("PRESET_HOLD")
    t_start = max(t_bias_ok + (SYNC_EDGES + wake_edges) * TREF, t_vctrl) + preset_hold * TREF
    t_start = math.ceil(t_start / TREF) * TREF + TREF
    out["relock_start_ns"] = t_start * 1e9
    out["relock_ns"] = (t_start + max(relock.values())) * 1e9
    out["relock_analog_ns"] = (max(t_bias_ok, t_vctrl) + max(relock.values())) * 1e9
    # cold start (estimate): reset with the part awake, the synchroniser and WAIT, the logic's calibration (8 bands x
    # 4 codes x (SETTLE + WINDOW) reference cycles), PRESET, the slowest N's lock; FIT's few cycles are not counted
    t_cal = 8 * len(calibration.CODES) * (rtl_param("SETTLE") + calibration.WINDOW) * TREF
    t_cold = (SYNC_EDGES + wake_edges) * TREF + t_cal + (preset_hold + 1) * TREF
    out["coldstart_us"] = (max(t_bias_ok, t_vctrl) + t_cold + max(relock.values())) * 1e6
    # jitter by source at N = 8
    rj, spectra = jitter_by_source(p8)
    for name, val in rj.items():
        out[f"rj_{name}_ps"] = val * 1e12
    out["rj_ps"] = rj["total"] * 1e12
    print(f"jitter by source (N = 8, 100 kHz to 50 MHz, estimate): dominant source {max(SOURCES, key=rj.get)}")
    if noise_out:
        write_noise(noise_out, spectra, corner, p8)
    return out


def settle_time_s(run, p):
    """Time from the ring's start until the error stays within 10 ps of its settled value (the last 20 cycles'
    mean), or None when the run has not settled (its last 20 cycles spread over more than 10 ps)."""
    e = run.e_s
    final = float(np.mean(e[-20:]))
    if np.ptp(e[-20:]) > SETTLE_TOL_S:
        return None
    out = np.flatnonzero(np.abs(e - final) > SETTLE_TOL_S)
    k = 0 if len(out) == 0 else out[-1] + 1
    return (k + 1) / p.fref_hz


def xo_edge_s(floor_dbc, fref):
    """White timing noise of each reference edge of an oscillator with a flat phase-noise floor L (dBc/Hz):
    S_phi = 2 L (one-sided, rad^2/Hz) over 0 to fref/2, sigma_t = sqrt(S_phi fref / 2) / (2 pi fref)."""
    s_phi = 2 * 10 ** (floor_dbc / 10)
    return math.sqrt(s_phi * fref / 2) / (2 * math.pi * fref)


def write_noise(path, spectra, corner, p):
    """Phase noise L(f) = (2 pi fout)^2 S_x(f) / 2 by source, log-binned, as JSON for the plot script."""
    fout = p.n * p.fref_hz
    data = dict(corner=corner, n=p.n, fout_hz=fout, sources={})
    bins = np.logspace(4, math.log10(fout / 2), 60)
    for name, (f, psd) in spectra.items():
        l_dbc = []
        for lo, hi in zip(bins[:-1], bins[1:]):
            sel = (f >= lo) & (f < hi)
            l_dbc.append(float(10 * np.log10((2 * math.pi * fout) ** 2 * np.mean(psd[sel]) / 2))
                         if np.any(sel) else None)
        data["sources"][name] = dict(f_hz=list(np.sqrt(bins[:-1] * bins[1:])), l_dbc=l_dbc)
    Path(path).write_text(json.dumps(data))


if __name__ == "__main__":
    sys.exit(main())
