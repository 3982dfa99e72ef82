"""Ring bench as a command (signoff bench `ring`), and the band-order test.

    python3 benches/ring_bench.py ring  [--corner tt] [--dir DIR]
    python3 benches/ring_bench.py bands [--corner tt] [--dir DIR]

The one source of the ring bench's runs, bounds, pauses, measures, operating-point check and rows. The circuit is
benches/ring.sp's (mdll_core with injection off and the loop open; every line before its .control, with its sources
and loads), and the nodes whose operating point is checked are its `set opnodes` list; ring.sp runs nothing.

Each run: band and code set by the sources (alter), then A (hold_mid high, vctrl at vmid through the pump's hold
switch), B or C (hold_mid low, vctrl forced to 0.5 V or 1.3 V through Rforce = 1 ohm); one transient from its own
operating point (no .nodeset), stepped at 1/50 of a period of fUB (a frequency above the one expected), paused at
1.2 ns + 5 periods of fUB (the earliest that fb's 5th rising crossing can come) and every quarter period of fUB after
it, ended at fb's 5th rising crossing or at 1.2 ns + 24 periods of fLB (a frequency below the one expected: long
enough for a ring 4 times slower); the frequency is 3 periods of fb, from its 2nd to its 5th rising crossing
(ngspice's meas); a ring with no 5th crossing reads 0 MHz (stopped). fb's crossings are counted from the rise of
selcnt's S2 (the start's handover, S2_NODE), so the frequency is the one that calibration counts and the loop runs;
a run whose S2 never rises reads 0 MHz. The bounds: A at code 8 of band k from A at code
8 of band k-1 (fLB = f, fUB = 1.5 f; band 0: 200 to 500 MHz), A at code 119 from A at code 119 of band k-1 (band 0:
1.2 to 2.2 times A at band 0 code 8), B from 0.6 to 1 times A, C from 1 to 1.3 times A. Each run's operating point is
the transient's first point, checked with the shared rule (benches/corebench.py check_op, LR-7) over ring.sp's
opnodes: no node more than 0.3 V outside the rails, vmid within 0.4 to 0.6 VDD, vctrl within the pump's compliance
range 0.5 to 1.3 V (1 mV of tolerance in B and C, which force vctrl onto its ends through 1 ohm). A run whose
operating point fails that rule is made once more with ngspice's gmin stepping from the start (RETRY_OPTION: the
direct solve can land on a false root of the kit's poly resistor model, LR-7) and checked again. Over the runs, the
tuning chain's nodes (bias, vi, dac, vc) must agree across the bands at each code and phase (the chain sees no band)
and vc must rise with vctrl and with the code (chain_fails): a chain off its state inside the rails is false too.

The runs are spread over at most three ngspice instances (workers), each a process of its own with ngspice's shared
library, one thread, the netlist read once; a run starts as soon as the run whose frequency sets its bounds is done.
Inside `signoff run` the corner, header, netlist and folder come from $SIGNOFF_*, else from benches/spice.py
(default tt) and build/run/ring_<corner> or ring_bands_<corner>.

`ring`: the 48 runs (8 bands x codes 8 and 119 x A, B, C). Prints per point `band b code k: ...` lines, the
operating-point figures (op_vmax_v, op_vmin_v, vmid_min_frac, vmid_max_frac, vctrl_min_v, vctrl_max_v, op_ok) and
the row figures as `name = value`: fmin_mhz (row range_low: band 0 code 8), fmax_mhz (range_high: band 7 code 119),
overlap_mhz (band_overlap: least of f(k, 119) - f(k+1, 8)), loop_range_pct (loop_range, LR-2: the least reach from
vmid to 0.5 V (down) or to 1.3 V (up) over all 16 points, signed: the wrong way reads negative), all at vmid but the
reach. A row figure is printed only when every point it rests on was measured with a ring running, and every
operating point is true (op_ok = 1); a stopped ring withholds those rows (they fail) and is not a failed simulation.
A failed simulation (an ngspice error, a run that did not reach its pause or its end, a measure that failed where fb
made five crossings, a worker that died) withholds the rows that rest on it, leaves the runs that take their bounds
from it unrun, and makes the bench exit 1. Only the runs that take their bounds from a stopped or failed run are left
out: a figure whose points were all measured is printed.

`bands` (design intent: the bands are ordered): only the A runs at codes 8 and 119 of every band, each ended at fb's
3rd rising crossing with its frequency over one period (from the 2nd crossing to the 3rd: the order needs no more);
exits 0 only if each run's operating point is true and the frequency rises strictly with the band at each code; else
it prints a line with `band order broken` (the bands and frequencies) and exits 1. A failed simulation exits 1 with
its reason; a false operating point exits 1. It makes its runs in two workers (the two codes' chains) and stops
making runs once the order is broken.
"""
import argparse
import ctypes
import heapq
import multiprocessing
import multiprocessing.connection
import os
import re
import resource
import sys
import time
import traceback
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from corebench import VCTRL_HI, VCTRL_LO, bits, check_op  # noqa: E402  (the LR-7 rule and the pump's range)

ROOT = spice.ROOT
DECK = "ring.sp"
BANDS = range(8)
CODES = (8, 119)
PHASES = ("A", "B", "C")        # vctrl at vmid (hold), forced to 0.5 V, forced to 1.3 V
PHASE_WORDS = {"A": "at vmid", "B": "at 0.5 V", "C": "at 1.3 V"}
FORCE_V = {"B": VCTRL_LO, "C": VCTRL_HI}  # B and C force vctrl onto the ends of the pump's compliance range
WORKERS = 3                     # ngspice instances at once: at most three runs of one bench (8 cores, shared)
FORCE_TOL_V = 0.001             # B and C force vctrl through Rforce = 1 ohm: 1 mV of tolerance on the range's ends
NRISE = 5                       # a run ends at fb's 5th rising crossing; f from the 2nd to the 5th (3 periods)
NRISE_BANDS = 3                 # the band-order test: f over one period, from the 2nd to the 3rd (see bands())
# The retry of a run whose operating point is false (LR-7): ngspice's dynamic gmin stepping from the start in place
# of its direct Newton solve. At tt band 1 code 119 with vctrl forced to 0.5 V the direct solve converges, from a
# fresh ngspice and after a `reset` alike, on a root of the equations that no circuit reaches: vi's Rdeg strips
# (xhigh_po) with 100 V across their bodies, where the kit model's voltage coefficient makes a body's resistance
# negative (1.1228 - 0.1228 sqrt(1 + (1.304 V Efac)^2) passes zero near 93 V for l = 6.5), sa at -1.11 V, sb at
# 93.85 V held by its clamp junction; gmin stepping from the start lands on the true state (sa 0.446 V, sb 0.732 V,
# vc 0.818 V), and a power-up transient (VDD ramped from 0 in 1 us, the point's codes and vctrl) rises towards it with
# sb never above 1.18 V (scratch runs of the tuning chain's false operating points, build/V).
RETRY_OPTION = "noopiter"
# The tuning chain (bias, vi, dac) sees neither the band nor the ring: its DC state at a code and a vctrl is one at
# every band. Each run's chain nodes (CHAIN_PREFIXES) are checked against the median over the bands run at the same
# code and phase (CHAIN_TOL_V), and vc against its order (B below A below C at each band and code; code 119 above
# code 8): a chain off its state that stays inside the rails fails too (LR-7). In the CI run of commit 8d616b3 every
# true point's chain nodes agreed across the bands to the printed digit (1e-6 V).
CHAIN_PREFIXES = ("xcore.xbias.", "xcore.xvi.", "xcore.xdac.")
CHAIN_NODES = ("xcore.vc", "xcore.iref", "xcore.ibias_cp", "xcore.ibias_dac", "xcore.vmid")
CHAIN_TOL_V = 0.001
# The frequency is read once selcnt's S2 is set (the start's handover: sel_n = !sel_p, the counter released), as
# calibration counts the ring and as the loop runs it. Before S2, sel_n follows the window (an.start_q), so the mux's
# tail sits on its 3 um fallback switch for part of each period and the ring runs at another frequency: at ff, band 6
# code 8, vctrl at vmid, S2 came 5 windows late (8.05 ns against about 2.2 ns at the other points) and fb's 2nd to 5th
# rising crossings read 862.7 MHz, against 735.0 MHz once S2 was set (the ring bench's run of the clean tree at ff
# read that point 865.5 MHz and loop_range 1.80 %; probes build/run/R/diag/p_ff_b6c8A of this change). Counted from
# S2's rise, a run's crossings are those counted from the start at every point where S2 is set before fb's 1st
# rising crossing; a run in which S2 never rises reads 0 MHz (no ring in operation), which withholds its rows.
S2_NODE = "xcore.xsel.s2"


class SimError(RuntimeError):
    """A run that failed as a simulation (not a ring that stopped)."""


# --- the runs and their bounds --------------------------------------------------------------------------------------

def bounds(phase, band, code, f_a=None, f_prev=None, f8_band0=None):
    """(fLB, fUB) in MHz of a run: A from the same code's A one band down (band 0: code 8 from 200 to 500 MHz, code
    119 from 1.2 to 2.2 times band 0's code 8), B and C from this point's A."""
    if phase == "A":
        if band > 0:
            return f_prev, 1.5 * f_prev
        if code < 64:
            return 200.0, 500.0
        return 1.2 * f8_band0, 2.2 * f8_band0
    if phase == "B":
        return 0.6 * f_a, f_a
    return f_a, 1.3 * f_a


def run_times(flb, fub, nrise=NRISE):
    """(tstop, tmax, first pause, pause interval) in seconds of a run that ends at fb's nrise-th rising crossing: 24
    periods of fLB after the 1.2 ns start, 50 steps a period of fUB, the first pause at the earliest that that crossing
    can come, then one every quarter period of fUB. A run resumed from its pauses steps slightly differently from an
    unpaused one: 0.06 % at most in any of the 48 frequencies at tt, against the step's own 0.12 % between 20 and 10
    ps at band 3 code 8 (design runs build/run/hR/ring_before_tt, ring_after1_tt, e_base, e_t10, made with the deck's
    own control section then)."""
    tst = 1.2e-9 + 24 / (flb * 1e6)
    tmx = 1 / (50 * fub * 1e6)
    tchk = 1.2e-9 + nrise / (fub * 1e6)
    dchk = 0.25 / (fub * 1e6)
    return tst, tmx, tchk, dchk


def rising_count(vd, start=0):
    """Rising crossings of vd through 0 (from at most 0 to above 0, as meas counts them) from sample `start` on."""
    n = 0
    for a, b in zip(vd[start:-1], vd[start + 1:]):
        if a <= 0 < b:
            n += 1
    return n


def s2_index(s2, vdd):
    """The first sample at which selcnt's S2 (the start's handover, xcore.xsel.s2) is above VDD/2, or None: the
    frequency is read from the fb crossings after it (S2_NODE)."""
    for i, v in enumerate(s2):
        if v > 0.5 * vdd:
            return i
    return None


code_bits = bits                # MSB first (the loop bench's)


def run_commands(band, code, phase):
    """The ngspice commands that set one run's sources (ring.sp's V lines by name)."""
    cmds = [f"alter vp{2 - j} dc = {'vdd_v' if b else '0'}" for j, b in enumerate(code_bits(band, 3))]
    cmds += [f"alter vc{6 - j} dc = {'vdd_v' if b else '0'}" for j, b in enumerate(code_bits(code, 7))]
    if phase == "A":
        # (Rforce 1e12: Vforce's value, 0.9 V as the deck's line, moves vctrl by under a picoampere)
        cmds += ["alter vhold dc = vdd_v", "alter rforce r = 1e12", "alter vforce dc = 0.9"]
    else:
        cmds += ["alter vhold dc = 0", "alter rforce r = 1", f"alter vforce dc = {FORCE_V[phase]}"]
    return cmds


def vctrl_range(phase):
    """The range of vctrl that a run's operating point must hold (LR-7): the pump's compliance range, 0.5 to 1.3 V,
    at vmid (A); B and C force vctrl onto its ends through 1 ohm, so 1 mV of tolerance there."""
    if phase == "A":
        return VCTRL_LO, VCTRL_HI
    return VCTRL_LO - FORCE_TOL_V, VCTRL_HI + FORCE_TOL_V


def op_check(volts, vdd, phase):
    """LR-7 on one run's operating point, by the shared rule (corebench.check_op) with the phase's vctrl range: volts
    holds every node of ring.sp's opnodes (among them xcore.vmid and vctrl) at the transient's first point. Returns
    (figures op_vmax_v, op_vmin_v, op_vmid_v, op_vctrl_v; failures, each without check_op's `operating point: `)."""
    figs, _, fails = check_op(volts, vdd, vctrl_range(phase))
    return figs, [f.removeprefix("operating point: ") for f in fails]


# --- one ngspice instance (shared library) ------------------------------------------------------------------------

class _VecInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


# lines of ngspice's output that mean a failed run (spice.run's list, less "doAnalyses:", which ngspice also prints
# at a requested pause); a run is also failed when it reached neither its pause nor its end
_BAD = re.compile(r"^\s*(Error|ERROR)\b|measure .* failed|meas.*: failed|no such vector|Timestep too small|"
                  r"simulation\(s\) aborted|singular matrix|[Ii]terations? limit reached|Transient op failed")


class Ngspice:
    """ngspice's shared library in this process: commands in, output lines to a log and to the current run."""

    def __init__(self, log):
        self.log = open(log, "w", buffering=1)
        self.lines = []
        self.lib = ctypes.CDLL("libngspice.so.0")
        proto = ctypes.CFUNCTYPE
        self._cb = [proto(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)(self._out),
                    proto(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)(lambda s, i, p: 0),
                    proto(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                          ctypes.c_void_p)(self._exit),
                    proto(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)(lambda r, i, p: 0)]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VecInfo)
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.exited = None
        if self.lib.ngSpice_Init(self._cb[0], self._cb[1], self._cb[2], None, None, self._cb[3], None) != 0:
            raise SimError("ngspice's shared library did not start")

    def _out(self, text, ident, user):
        s = text.decode(errors="replace")
        for pre in ("stdout ", "stderr "):
            if s.startswith(pre):
                s = s[len(pre):]
        self.log.write(s + "\n")
        self.lines.append(s)
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.exited = status
        self.log.write(f"(ngspice asked to exit with status {status})\n")
        return 0

    def cmd(self, line):
        self.log.write(f"> {line}\n")
        self.lib.ngSpice_Command(line.encode())
        if self.exited is not None:
            raise SimError(f"ngspice exited (status {self.exited}) at: {line}")

    def vec(self, name):
        """The real values of a vector of the current plot, or None."""
        p = self.lib.ngGet_Vec_Info(name.encode())
        if not p:
            return None
        v = p.contents
        if not v.v_realdata or v.v_length <= 0:
            return None
        return v.v_realdata[:v.v_length]

    def scalar(self, name):
        v = self.vec(name)
        if not v:
            raise SimError(f"vector {name} not available")
        return v[0]

    def errors(self, since):
        return [l for l in self.lines[since:] if _BAD.search(l)]


def opnodes(deck_text):
    """The nodes of ring.sp's `set opnodes = ( ... )`: every node whose operating point is checked."""
    m = re.search(r"^\s*set\s+opnodes\s*=\s*\((.*?)\)", deck_text, re.M)
    if not m:
        raise RuntimeError(f"{DECK}: no `set opnodes` line")
    return m.group(1).split()


def circuit(header, netlist):
    """ring.sp's circuit with the corner's models and cells: its title, then header and netlist, then every line of
    it before .control ($ROOT made the project's root), then .end."""
    text = (ROOT / "benches" / DECK).read_text()
    lines = text.splitlines(keepends=True)
    body = "".join(lines[1:])
    cut = re.search(r"^\.control\b", body, re.M)
    if not cut:
        raise RuntimeError(f"{DECK}: no .control")
    body = body[:cut.start()].replace("$ROOT", str(ROOT))
    return lines[0] + header + netlist + body + ".end\n", opnodes(text)


class Runner:
    """A worker's ngspice with ring.sp's circuit loaded; runs one run at a time."""

    def __init__(self, folder, deck_path, nodes):
        os.chdir(folder)
        (Path(folder) / ".spiceinit").write_text(spice.SPICEINIT)
        self.ng = Ngspice(Path(folder) / "ngspice.log")
        self.nodes = nodes
        for line in spice.SPICEINIT.splitlines() + ["set num_threads=1"]:
            self.ng.cmd(line)
        mark = len(self.ng.lines)
        self.ng.cmd(f"source {deck_path}")
        bad = self.ng.errors(mark)
        if bad:
            raise SimError(f"the circuit did not load: {'; '.join(bad[:3])}")
        self.ng.cmd("let vdd_v = @vdd[dc]")
        self.vdd = self.ng.scalar("vdd_v")

    def run(self, job):
        """One run: job holds band, code, phase, flb, fub (MHz). Returns f (MHz, 0 for a stopped ring), the
        operating point (volts: every opnode at the transient's first point) and the crossing count; raises SimError
        for a failed simulation. A run whose operating point fails LR-7's rule (op_check) is made once more with
        ngspice's gmin stepping from the start (option noopiter: no direct Newton solve from the initial guess, which
        at tt band 1 code 119, vctrl at 0.5 V, lands on the xhigh_po model's false root, vi's sb at 93.85 V: see
        RETRY_OPTION); the retry's result is the run's, checked again by the scheduler, with the first attempt's
        failures in `retried`."""
        res = self._run(job)
        first = op_check(res["volts"], res["vdd"], job["phase"])[1]
        if not first:
            return res
        self.ng.log.write(f"(false operating point: {'; '.join(first)}; the run again with {RETRY_OPTION})\n")
        self.ng.cmd(f"option {RETRY_OPTION}")
        try:
            res = self._run(job)
        finally:
            self.ng.cmd(f"option {RETRY_OPTION}=0")
        res["retried"] = first
        return res

    def _run(self, job):
        """One attempt of a run (see run)."""
        ng = self.ng
        band, code, phase = job["band"], job["code"], job["phase"]
        ng.log.write(f"\n*** run band {band} code {code} {phase}: fLB {job['flb']!r} MHz, fUB {job['fub']!r} MHz\n")
        ng.cmd("delete all")            # no pause left from a run that failed, no plot but const
        ng.cmd("destroy all")
        ng.cmd("let vdd_v = @vdd[dc]")
        for c in run_commands(band, code, phase):
            ng.cmd(c)
        nr = job.get("nrise", NRISE)     # the crossing that ends the run; f from the 2nd to it
        tst, tmx, tchk, dchk = run_times(job["flb"], job["fub"], nr)
        mark = len(ng.lines)
        ng.cmd(f"let tst = {tst!r}")
        ng.cmd(f"let tmx = {tmx!r}")
        ng.cmd(f"let tchk = {tchk!r}")
        ng.cmd("stop when time > $&tchk")
        ng.cmd("tran 10p $&tst 0 $&tmx")
        pauses = 0
        while True:
            t = ng.vec("time")
            fp, fn, s2 = ng.vec("xcore.fb_p"), ng.vec("xcore.fb_n"), ng.vec(S2_NODE)
            if not t or not fp or not fn or not s2:
                raise SimError(f"band {band} code {code} {phase}: no transient data ({'; '.join(ng.errors(mark)[:3])})")
            tend = t[-1]
            i2 = s2_index(s2, self.vdd)     # fb's crossings are counted from S2's rise (S2_NODE)
            nrise = 0 if i2 is None else rising_count([a - b for a, b in zip(fp, fn)], i2)
            if tend > 0.999999 * tst:
                break
            if tend < tchk * (1 - 1e-4):    # (the pause's time as ngspice expands it: a few digits)
                raise SimError(f"band {band} code {code} {phase}: the transient stopped at {tend:.4g} s, before its "
                               f"pause at {tchk:.4g} s ({'; '.join(ng.errors(mark)[:3]) or 'see ngspice.log'})")
            if nrise >= nr:
                break
            tchk = tchk + dchk
            pauses += 1
            ng.cmd("delete all")
            ng.cmd(f"let tchk = {tchk!r}")
            ng.cmd("stop when time > $&tchk")
            ng.cmd("resume")
        ng.cmd("delete all")
        bad = ng.errors(mark)
        if bad:
            raise SimError(f"band {band} code {code} {phase}: {'; '.join(bad[:3])}")
        # operating point: the transient's first point
        vals = {}
        for n in self.nodes:
            v = ng.vec(n)
            if not v:
                raise SimError(f"band {band} code {code} {phase}: operating point: no vector {n}")
            vals[n] = v[0]
        if "xcore.vmid" not in vals or "vctrl" not in vals:
            raise SimError("opnodes lack xcore.vmid or vctrl")
        f = 0.0
        if nrise >= nr:
            ng.cmd("let vd = v(xcore.fb_p) - v(xcore.fb_n)")
            m2 = len(ng.lines)
            ts2 = t[i2]                     # S2's rise: the crossings after it (S2_NODE)
            ng.cmd(f"meas tran ta when vd=0 rise=2 from={ts2!r}")
            ng.cmd(f"meas tran tz when vd=0 rise={nr} from={ts2!r}")
            failed = [l for l in ng.lines[m2:] if "fail" in l.lower()]
            if failed:
                raise SimError(f"band {band} code {code} {phase}: {nrise} rising crossings counted, yet "
                               f"{'; '.join(failed[:2])}")
            ta, tz = ng.scalar("ta"), ng.scalar("tz")
            if not tz > ta:
                raise SimError(f"band {band} code {code} {phase}: crossings out of order (ta {ta!r}, tz {tz!r})")
            f = (nr - 2) / (tz - ta) / 1e6
        ng.cmd("destroy all")
        return dict(f=f, volts=vals, nrise=nrise, pauses=pauses, tend=tend, vdd=self.vdd,
                    t_s2=None if i2 is None else t[i2])


def _worker(conn, folder, deck_path, nodes):
    """A worker process: loads the circuit, then runs jobs from conn until None."""
    log = open(Path(folder) / "worker.out", "w")
    os.dup2(log.fileno(), 1)
    os.dup2(log.fileno(), 2)
    try:
        r = Runner(folder, deck_path, nodes)
        conn.send(("ready", r.vdd))
    except Exception as e:  # noqa: BLE001 - every failure goes back to the scheduler as text
        conn.send(("dead", f"{type(e).__name__}: {e}"))
        return
    while True:
        job = conn.recv()
        if job is None:
            break
        t0 = time.time()
        try:
            res = r.run(job)
            res.update(ok=True)
        except Exception as e:  # noqa: BLE001
            res = dict(ok=False, error=f"{type(e).__name__}: {e}", trace=traceback.format_exc())
        res.update(key=job["key"], flb=job["flb"], fub=job["fub"], seconds=time.time() - t0,
                   alive=r.ng.exited is None)
        conn.send(("done", res))
        if not res["alive"]:
            break


# --- the scheduler --------------------------------------------------------------------------------------------------

class Ring:
    """The runs of one corner over at most WORKERS ngspice instances. phases: ("A",) for the band-order test."""

    def __init__(self, corner, folder, phases=PHASES, workers=WORKERS, stop_on=None, say=print, target=None,
                 nrise=NRISE, extra_codes=()):
        self.corner, self.folder, self.phases = corner, Path(folder).resolve(), phases
        self.extra_codes = tuple(extra_codes)  # A runs at more codes (the ring curve), beside CODES' runs
        if nrise < 3:
            raise ValueError(f"nrise {nrise}: f is read from fb's 2nd rising crossing to a later one")
        self.nrise = nrise              # each run ends at fb's nrise-th rising crossing, f from the 2nd to it
        self.target = target or _worker  # the worker process's function (tests give one without ngspice)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.workers_n = workers
        self.stop_on = stop_on          # called with the results after each run: True stops the runs early
        self.say = say
        self.res = {}                   # (band, code, phase) -> result dict
        self.failed = {}                # (band, code, phase) -> reason
        self.vdd = None

    def _deps_done(self, key):
        """The job for key, bounds filled, if the run its bounds rest on has a running ring; else None."""
        band, code, phase = key
        f = lambda k: self.res[k]["f"] if k in self.res else None  # noqa: E731
        if phase == "A":
            if band > 0:
                prev = f((band - 1, code, "A"))
                if not prev:
                    return None
                flb, fub = bounds("A", band, code, f_prev=prev)
            elif code < 64:
                flb, fub = bounds("A", 0, code)
            else:
                f8 = f((0, 8, "A"))
                if not f8:
                    return None
                flb, fub = bounds("A", 0, code, f8_band0=f8)
        else:
            fa = f((band, code, "A"))
            if not fa:
                return None
            flb, fub = bounds(phase, band, code, f_a=fa)
        return dict(key=key, band=band, code=code, phase=phase, flb=flb, fub=fub, nrise=self.nrise)

    def _priority(self, key):
        band, code, phase = key
        # A runs first (later runs take their bounds from them), the longer chain (code 119) first
        return (0 if phase == "A" else 1, band, -code, phase)

    def run(self, text=None, nodes=None):
        """Make the runs; text and nodes: the circuit and opnodes (default: ring.sp's at the corner)."""
        if text is None:
            text, nodes = circuit(spice.header(self.corner), spice.netlist())
        deck = self.folder / "ring_circuit.sp"
        deck.write_text(text)
        wanted = [(b, k, p) for b in BANDS for k in CODES for p in self.phases]
        wanted += [(b, k, "A") for b in BANDS for k in self.extra_codes]
        pending = set(wanted)
        queue = []
        ctx = multiprocessing.get_context("spawn")
        procs, conns, idle, busy = [], {}, [], {}
        t0 = time.time()
        for i in range(self.workers_n):
            wdir = self.folder / f"worker{i}"
            wdir.mkdir(exist_ok=True)
            a, b = ctx.Pipe()
            p = ctx.Process(target=self.target, args=(b, str(wdir), str(deck.resolve()), nodes), daemon=True)
            p.start()
            procs.append(p)
            conns[a] = i
        starting = set(conns)
        stop = False

        def refill():
            for key in sorted(pending, key=self._priority):
                job = self._deps_done(key)
                if job is not None:
                    pending.discard(key)
                    heapq.heappush(queue, (self._priority(key), key, job))

        refill()
        live = dict(conns)
        while live and (queue or busy or starting):
            while idle and queue and not stop:
                c = idle.pop()
                item = heapq.heappop(queue)
                try:
                    c.send(item[2])
                except (BrokenPipeError, OSError):        # the worker is gone: the job goes back
                    heapq.heappush(queue, item)
                    del live[c]
                    continue
                busy[c] = item[1]
            if not busy and not starting:
                break
            ready = multiprocessing.connection.wait(list(busy) + list(starting))
            for c in ready:
                try:
                    kind, msg = c.recv()
                except (EOFError, OSError):
                    kind, msg = "dead", f"worker {live.get(c)} ended without a word (exit {procs[live[c]].exitcode})"
                if c in starting:
                    starting.discard(c)
                    if kind == "ready":
                        self.vdd = msg
                        idle.append(c)
                        continue
                    self.say(f"note: worker {live[c]} did not start: {msg}")
                    del live[c]
                    continue
                key = busy.pop(c)
                if kind == "done" and msg["ok"]:
                    try:                                # LR-7 on the run's operating point (a missing node: failed)
                        msg["op"], msg["op_fails"] = op_check(msg["volts"], msg["vdd"], key[2])
                    except (KeyError, ValueError) as e:
                        msg.update(ok=False, error=f"operating point not read: {type(e).__name__}: {e}")
                if kind == "done" and msg["ok"]:
                    self.res[key] = msg
                    self._report(key, msg)
                    idle.append(c)
                else:
                    reason = msg.get("error") if kind == "done" else msg
                    self.failed[key] = reason
                    self.say(f"note: band {key[0]} code {key[1]} run {key[2]}: simulation failed: {reason}")
                    if kind == "done" and msg.get("alive", True):
                        idle.append(c)
                    else:
                        del live[c]
                if self.stop_on and self.stop_on(self):
                    stop = True
                if not stop:
                    refill()
            if stop and not busy:
                break
        for c in list(live):
            try:
                c.send(None)
            except (BrokenPipeError, OSError):
                pass
        for p in procs:
            p.join(timeout=60)
            if p.is_alive():
                p.terminate()
                p.join()
        if not live and (queue or (pending and not self.res and not self.failed)):
            self.failed[("all", "", "")] = "every ngspice worker ended before the runs were made"
        self.seconds = time.time() - t0
        ru = resource.getrusage(resource.RUSAGE_CHILDREN)      # the workers, joined above
        self.cpu_seconds = ru.ru_utime + ru.ru_stime
        # runs never made because a run their bounds rest on failed or stopped
        self.unrun = sorted(pending | {q[1] for q in queue})
        return self

    def _report(self, key, r):
        band, code, phase = key
        op = r["op"]
        self.say(f"op band {band} code {code} run {PHASES.index(phase)}: highest node {op['op_vmax_v']:.6g} V, "
                 f"lowest {op['op_vmin_v']:.6g} V, vmid {op['op_vmid_v']:.6g} V = {op['op_vmid_v'] / r['vdd']:.6g} "
                 f"VDD, vctrl {op['op_vctrl_v']:.6g} V; f {r['f']:.6f} MHz ({r['seconds']:.0f} s)")
        if r.get("retried"):
            self.say(f"note: band {band} code {code} run {phase}: the first operating point was false "
                     f"({'; '.join(r['retried'])}); made again with option {RETRY_OPTION} (gmin stepping from the "
                     f"start): " + ("true" if not r["op_fails"] else "still false"))
        for why in r["op_fails"]:
            self.say(f"note: false operating point at band {band} code {code} run {phase}: {why} (LR-7)")

    def f(self, band, code, phase="A"):
        """The measured frequency (MHz; 0 for a stopped ring), or None when the run failed or was not made."""
        r = self.res.get((band, code, phase))
        return None if r is None else r["f"]


# --- figures -------------------------------------------------------------------------------------------------------

def op_figures(res, vdd):
    """The bench's operating-point figures over every run made (res: (band, code, phase) -> result, each with the
    figures and failures of op_check), op_ok (1 when no run's operating point failed, LR-7), and the failures, one a
    false run."""
    if not res:
        return {}, ["no run was made"]
    ops = [r["op"] for r in res.values()]
    figs = dict(op_vmax_v=max(o["op_vmax_v"] for o in ops), op_vmin_v=min(o["op_vmin_v"] for o in ops),
                vmid_min_frac=min(o["op_vmid_v"] for o in ops) / vdd,
                vmid_max_frac=max(o["op_vmid_v"] for o in ops) / vdd,
                vctrl_min_v=min(o["op_vctrl_v"] for o in ops), vctrl_max_v=max(o["op_vctrl_v"] for o in ops))
    fails = [f"band {k[0]} code {k[1]} run {k[2]}: {why}" for k, r in sorted(res.items()) for why in r["op_fails"]]
    fails += chain_fails(res)
    figs["op_ok"] = 0 if fails else 1
    return figs, fails


def chain_node(name):
    return name.startswith(CHAIN_PREFIXES) or name in CHAIN_NODES


def chain_fails(res):
    """The tuning chain's state over the runs (res: (band, code, phase) -> result with volts): each run's chain nodes
    within CHAIN_TOL_V of their median over the bands at its code and phase, and vc in order (B < A < C at a band and
    code, code 119 above code 8 at a band and phase). Returns the failures, one a line (a run without volts or
    without vc fails: its chain can't be checked)."""
    fails = []
    groups = {}
    for key, r in sorted(res.items()):
        v = r.get("volts")
        if not v or "xcore.vc" not in v:
            fails.append(f"band {key[0]} code {key[1]} run {key[2]}: the tuning chain's nodes not read, so not checked")
            continue
        groups.setdefault((key[1], key[2]), []).append((key[0], v))
    for (code, phase), runs in sorted(groups.items()):
        nodes = sorted(n for n in runs[0][1] if chain_node(n))
        for n in nodes:
            xs = sorted(v[n] for _, v in runs if n in v)
            mid = len(xs) // 2
            med = xs[mid] if len(xs) % 2 else 0.5 * (xs[mid - 1] + xs[mid])
            for band, v in runs:
                if n not in v or abs(v[n] - med) > CHAIN_TOL_V:
                    fails.append(f"band {band} code {code} run {phase}: tuning chain off its state at the other "
                                 f"bands: {n} at {v.get(n, float('nan')):.4g} V against {med:.4g} V (median of "
                                 f"{len(xs)} bands, {CHAIN_TOL_V * 1000:g} mV allowed)")
    vc = {k: r["volts"]["xcore.vc"] for k, r in res.items() if r.get("volts") and "xcore.vc" in r["volts"]}
    for (band, code, phase), x in sorted(vc.items()):
        up = {"B": "A", "A": "C"}.get(phase)
        if up and (band, code, up) in vc and not vc[(band, code, up)] > x:
            fails.append(f"band {band} code {code}: vc {x:.4g} V in run {phase} not below {vc[(band, code, up)]:.4g} "
                         f"V in run {up} (the chain's current must rise with vctrl)")
        if code == min(CODES) and (band, max(CODES), phase) in vc and not vc[(band, max(CODES), phase)] > x:
            fails.append(f"band {band} run {phase}: vc {x:.4g} V at code {code} not below "
                         f"{vc[(band, max(CODES), phase)]:.4g} V at code {max(CODES)} (the chain's current must rise "
                         f"with the code)")
    return fails


def row_figures(f, op_ok):
    """The ring bench's four row figures from f(band, code, phase) (MHz, 0 for a stopped ring, None for a run not
    made or failed); a figure that rests on a point without a running ring, or any false operating point, is left
    out (its row fails)."""
    out = {}
    if not op_ok:
        return out
    ok = lambda x: x is not None and x > 0  # noqa: E731
    if ok(f(0, 8, "A")):
        out["fmin_mhz"] = f(0, 8, "A")
    if ok(f(7, 119, "A")):
        out["fmax_mhz"] = f(7, 119, "A")
    lo = [f(b, 8, "A") for b in range(1, 8)]
    hi = [f(b, 119, "A") for b in range(0, 7)]
    if all(ok(x) for x in lo + hi):
        out["overlap_mhz"] = min(h - l for h, l in zip(hi, lo))
    reach = []
    for b in BANDS:
        for k in CODES:
            fa, f05, f13 = f(b, k, "A"), f(b, k, "B"), f(b, k, "C")
            if not (ok(fa) and ok(f05) and ok(f13)):
                return out
            reach += [(fa - f05) / fa * 100, (f13 - fa) / fa * 100]
    out["loop_range_pct"] = min(reach)
    return out


def band_order(freqs):
    """Failures of the band order at one code: freqs lists (band, MHz) for bands 0..7 in order, a missing band as
    None. Every band measured and above the one under it, else a line with `band order broken`."""
    fails = []
    missing = [b for b, x in freqs if x is None]
    if missing:
        fails.append(f"bands {missing} not measured")
    pairs = [(b0, f0, b1, f1) for (b0, f0), (b1, f1) in zip(freqs[:-1], freqs[1:])
             if f0 is not None and f1 is not None and not f1 > f0]
    if pairs:
        fails.append("band order broken: " + ", ".join(f"band {b1} {f1:.2f} MHz not above band {b0} {f0:.2f} MHz"
                                                       for b0, f0, b1, f1 in pairs))
    return fails


def parse_figures(text):
    """`name = value` lines of a bench's output (the figures that signoff reads); a garbled value is not a figure."""
    figs = {}
    for line in text.splitlines():
        m = spice._FIGURE.match(line)
        if m:
            try:
                figs[m.group(1)] = float(m.group(2))
            except ValueError:
                continue
    return figs


# --- the two commands -----------------------------------------------------------------------------------------------

def _setup(args, name):
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR", args.dir or ROOT / "build" / "run" / f"{name}_{corner}"))
    return corner, folder


def ring(args):
    corner, folder = _setup(args, "ring")
    return ring_report(Ring(corner, folder).run(), corner)


def ring_report(r, corner):
    """The ring bench's output from the runs made; returns the exit status (1 when a simulation failed)."""
    for b in BANDS:
        for k in CODES:
            fs = [r.f(b, k, p) for p in r.phases]
            txt = ", ".join("not run" if x is None else f"{x:.6g} MHz" for x in fs)
            where = ", ".join(PHASE_WORDS[p] for p in r.phases)
            print(f"band {b} code {k}: f {where}: {txt}")
    figs, op_fails = op_figures(r.res, r.vdd or spice.vdd(corner))
    rows = row_figures(r.f, figs.get("op_ok", 0))
    for k, v in {**figs, **rows}.items():
        print(f"{k} = {v:.6e}")
    for line in op_fails:
        print(f"note: false operating point: {line}: every row withheld (LR-7)")
    stopped = [k for k, x in r.res.items() if x["f"] == 0]
    if stopped:
        print(f"note: stopped rings (0 MHz): {stopped}; the rows that rest on them are withheld")
    if r.unrun:
        print(f"note: {len(r.unrun)} runs not made (their bounds rest on a stopped or failed run)")
    print(f"note: {len(r.res)} runs in {r.seconds:.0f} s wall, {r.cpu_seconds:.0f} s of processor time in the "
          f"workers, over {r.workers_n} ngspice workers, corner {corner}")
    if r.failed:
        for key, why in r.failed.items():
            print(f"simulation failed: band {key[0]} code {key[1]} run {key[2]}: {why}", file=sys.stderr)
        return 1
    return 0


def range_(args):
    """`range` (the crossings' rows): the A runs only, codes 8 and 119 of every band at vmid, each to fb's 5th rising
    crossing as in `ring`, over three workers; prints the per-point lines, the operating-point figures and fmin_mhz,
    fmax_mhz and overlap_mhz (the reach's B and C runs are not made, so loop_range_pct is not printed)."""
    corner, folder = _setup(args, "ring_range")
    return ring_report(Ring(corner, folder, phases=("A",)).run(), corner)


CURVE_CODES = (16, 48, 80, 112)  # the calibration's sample codes, the curve's points beside 8 and 119


def curve_json(r, corner, source):
    """A ring curve (the loop model's ring_freq_hz form: tests/cases/ring_curve_*.json) from the runs of `curve`: the
    frequency at vmid of every band at codes 8, 16, 48, 80, 112, 119, and each band's relative gain kt =
    (f(1.3 V) - f(0.5 V)) / (0.8 V f(vmid)), the mean of codes 8 and 119. None when a point is missing or stopped."""
    codes = sorted(set(CODES) | set(CURVE_CODES))
    f_hz, kt = {}, {}
    for b in BANDS:
        fs = [r.f(b, k) for k in codes]
        ends = [(r.f(b, k, "A"), r.f(b, k, "B"), r.f(b, k, "C")) for k in CODES]
        if not all(x for x in fs) or not all(all(e) for e in ends):
            return None
        f_hz[str(b)] = [round(x * 1e6) for x in fs]
        kt[str(b)] = round(sum((c - bb) / (VCTRL_HI - VCTRL_LO) / a for a, bb, c in ends) / len(ends), 4)
    vmids = [x["op"]["op_vmid_v"] for x in r.res.values()]
    return {"_generated_by": "benches/ring_bench.py curve", "_note": f"the transistor ring at {corner}: {source}",
            "vmid_v": round(sum(vmids) / len(vmids), 4), "codes": codes, "kt_rel_per_v": kt, "f_hz": f_hz}


def curve(args):
    """`curve` (a design run, outside sign-off): the ring bench's 48 runs and the A runs at the calibration's sample
    codes; prints the bench's lines and writes the ring curve (curve_json) to --out."""
    corner, folder = _setup(args, "ring_curve")
    r = Ring(corner, folder, extra_codes=CURVE_CODES).run()
    rc = ring_report(r, corner)
    c = curve_json(r, corner, f"design run {folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder}")
    if c is None:
        print("curve: a point is missing or its ring stopped; no curve written")
        return 1
    sys.path.insert(0, str(ROOT / "model"))
    import mdll
    out = Path(args.out or folder / "ring_curve.json")
    out.write_text(mdll.curve_text(c))
    print(f"curve written: {out}")
    return rc


def order_broken(ring_):
    """True as soon as a code's chain shows a band not above the one under it, or a run failed: the band-order test
    then stops making runs."""
    for k in CODES:
        fs = [(b, ring_.f(b, k)) for b in BANDS]
        for (b0, f0), (b1, f1) in zip(fs[:-1], fs[1:]):
            if f0 is not None and f1 is not None and not f1 > f0:
                return True
    return bool(ring_.failed)


def bands_ring(corner, folder, **kw):
    """The band-order test's runs: the A runs only, in two workers (they form two chains, codes 8 and 119, each run's
    bounds from the band under it), stopped once the order is broken, each ended at fb's 3rd rising crossing with f
    over one period (NRISE_BANDS): the order needs far less than the rows' 1e-4, since adjacent bands differ by 6 % or
    more at codes 8 and 119 (6.4 % at tt between bands 6 and 7 at code 119, band-order design run
    build/run/E/base_bands_tt; 6.9 % at ff, ring bench design run build/run/E/base_ring_ff)."""
    return Ring(corner, folder, phases=("A",), workers=2, stop_on=order_broken, nrise=NRISE_BANDS, **kw)


def bands(args):
    corner, folder = _setup(args, "ring_bands")
    return bands_report(bands_ring(corner, folder).run(), corner)


def bands_report(r, corner):
    """The band-order test's verdict on the runs made; returns the exit status."""
    fails = []
    for key, why in r.failed.items():
        fails.append(f"simulation failed: band {key[0]} code {key[1]} run {key[2]}: {why}")
    for key, x in sorted(r.res.items()):
        for why in x["op_fails"]:
            fails.append(f"false operating point at band {key[0]} code {key[1]}: {why} (LR-7)")
    fails += [f"false operating point: {why} (LR-7)" for why in chain_fails(r.res)]
    order = []
    for k in CODES:
        fs = [(b, r.f(b, k)) for b in BANDS]
        print(f"code {k}: " + ", ".join(f"band {b} " + ("not run" if x is None else f"{x:.2f} MHz") for b, x in fs))
        order += [f"code {k}: {line}" for line in band_order(fs)]
    broken_lines = [l for l in order if "band order broken" in l]
    print(f"note: {len(r.res)} runs in {r.seconds:.0f} s wall, {r.cpu_seconds:.0f} s of processor time in the "
          f"workers, corner {corner}")
    for line in broken_lines:
        print(line)
    if fails:
        for line in fails:
            print(line)
            print(line, file=sys.stderr)
        return 1
    if broken_lines:
        return 1
    if order:                        # bands not measured without a failed run: can't pass
        for line in order:
            print(line)
        return 1
    print("bands ordered: the frequency rises with the band at codes 8 and 119")
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("what", choices=["ring", "range", "bands", "curve"])
    ap.add_argument("--corner", default="tt", type=spice.corner_name,
                    help="a corner or a crossing (benches/spice.py)")
    ap.add_argument("--dir", help="run folder (default build/run/ring_CORNER, ring_range_CORNER, ...)")
    ap.add_argument("--out", help="curve: the JSON file to write (default RUN FOLDER/ring_curve.json)")
    args = ap.parse_args(argv)
    try:
        return {"ring": ring, "range": range_, "bands": bands, "curve": curve}[args.what](args)
    except (SimError, spice.SimError, RuntimeError, OSError) as e:
        print(f"simulation failed: {e}", file=sys.stderr)
        print(f"simulation failed: {e}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
