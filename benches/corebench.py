"""One corner's decks and the rules that every bench of mdll_core shares.

Bench holds one corner's models and cells (benches/spice.py) and runs decks in run folders of its own: a block's plain
deck, free-running points of the ring (sweep: band, code and vctrl forced or held at vmid, the frequency from four
periods of fb) and the tuning chain's .noise. Beside it: the controls' bits as deck fields, the instance lines of
mdll_core's blocks, and the operating-point check of the design review of the first transistor loop (LR-7), which
the loop, ring, model and match benches apply alike. The loop bench itself is benches/run.py.
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
FREF = 100e6                   # reference, Hz
TREF = 1.0 / FREF
N_LOOP = 8                     # the loop bench runs at N = 8 (800 MHz)
CAL_CODES = (16, 48, 80, 112)  # the calibration's sample codes (architecture: Calibration)
CODE_MIN, CODE_MAX = 8, 119    # codes that calibration may choose
VCTRL_LO, VCTRL_HI = 0.5, 1.3  # the pump's compliance range (cp: mismatch 3 % over 0.5-1.3 V; ring bench's ends)
OP_RAIL_V = 0.3                # LR-7: an operating-point node more than this outside the rails fails the run
VMID_FRAC = (0.4, 0.6)         # LR-7: vmid inside 0.4 to 0.6 VDD at the operating point
NSEL = {6: (0, 0), 7: (0, 1), 8: (1, 0)}
# LR-7 for the logic: every storage node of selcnt and the PFD has one state at an operating point taken with start_n
# and loop_en low (every bench's): selcnt's latches and counter held by start_n (analog/selcnt.spice, Reset), the
# PFD's flops by loop_en (analog/pfd.spice), outbuf's enable flop (master mb high, slave s low) by clk_oe low through
# its slow clear (analog/outbuf.spice). 0 = VSS, 1 = VDD; off by more than LOGIC_TOL of VDD fails.
RESET_STATE = {"xcore.xsel.s2": 0, "xcore.xsel.li": 0, "xcore.xsel.l": 0, "xcore.xsel.m": 0, "xcore.xsel.stq": 0,
               "xcore.xsel.q0": 0, "xcore.xsel.q1": 0, "xcore.xsel.q2": 0, "xcore.xsel.q3": 0, "pd_wide": 0,
               "xcore.xout.mb": 1, "xcore.xout.s": 0}
LOGIC_TOL = 0.1


def bits(value, width):
    """MSB first."""
    return [(value >> i) & 1 for i in reversed(range(width))]


def controls(n, band, code):
    """Deck fields N1 N0, P2..P0, C6..C0 of mdll_core's static controls: {vdd} for a 1, 0 for a 0."""
    v = lambda b: "{vdd}" if b else "0"  # noqa: E731
    n1, n0 = NSEL[n]
    f = {"N1": v(n1), "N0": v(n0)}
    f.update({f"P{2 - i}": v(b) for i, b in enumerate(bits(band, 3))})
    f.update({f"C{6 - i}": v(b) for i, b in enumerate(bits(code, 7))})
    return f


class Bench:
    """One corner's decks, each run in its own folder under the bench's folder."""

    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = spice.header(corner)
        self.netlist = spice.netlist()
        self.vdd = spice.vdd(corner)

    def fill(self, template, netlist=None, **fields):
        fields = {"HEADER": self.header, "NETLIST": netlist or self.netlist, **fields}
        return spice.fill((ROOT / "benches" / template).read_text(), fields, template)

    def block_deck(self, template):
        """A block's own plain deck (title, cells by name, sources from {vdd}) with this corner's models and cells."""
        lines = (ROOT / "benches" / template).read_text().splitlines(keepends=True)
        return lines[0] + self.header + self.netlist + "".join(lines[1:])

    def controls(self, n, band, code):
        return controls(n, band, code)

    # --- loop inputs ---------------------------------------------------------------------------------------
    @staticmethod
    def _point_lines(i, band, code, vctrl, slower=0.7):
        """One free-running point: band and code sources altered, vctrl held at vmid (None) or forced; the
        transient runs 2.3 ns (the start on the reference edge) and 8 periods of `slower` times the previous
        point's frequency (the point may be that much slower than the previous one) at 50 steps a period of that
        frequency (the rule for frequency), and the frequency comes from rising crossings 3 to 7 of fb (4 periods:
        a crossing's time to about 0.1 ps, the frequency to 1e-4, against a count's 0.4 %)."""
        lines = [f"alter vp{2 - j} dc = {bit}*vdd_v" for j, bit in enumerate(bits(band, 3))]
        lines += [f"alter vc{6 - j} dc = {bit}*vdd_v" for j, bit in enumerate(bits(code, 7))]
        return lines + [f"alter vhold dc = {'vdd_v' if vctrl is None else '0'}",
                        f"alter rforce r = {'1e12' if vctrl is None else '1'}",
                        f"alter vforce dc = {0.9 if vctrl is None else vctrl}",
                        f"let tst = 2.3e-9 + 8 / ({slower} * fprev * 1e6)",
                        "let tmx = 1 / (50 * fprev * 1e6)",
                        "tran $&tmx $&tst 0 $&tmx",
                        "let vd = v(xcore.fb_p) - v(xcore.fb_n)",
                        "meas tran ta when vd=0 rise=3",
                        "meas tran tb when vd=0 rise=7",
                        f"let f_{i} = 4 / (tb - ta) / 1e6",
                        f"let vmid0_{i} = v(xcore.vmid)[0]",
                        f"let vctrl0_{i} = v(vctrl)[0]",
                        f"print f_{i} vmid0_{i} vctrl0_{i}",
                        f"let fprev = f_{i}"]

    def session(self, name, lines, n=N_LOOP):
        """One ngspice session of loop_freq.sp (the netlist read once) running the given control lines."""
        fields = self.controls(n, 0, 0)
        fields.update(SWEEP="\n".join(lines))
        return spice.run(self.fill("loop_freq.sp", **fields), self.folder / name, name)

    def sweep(self, name, points, f_first_mhz=350.0, n=N_LOOP, rising=False):
        """Free-running ring frequency (MHz) at each point (band, code, vctrl or None for vmid), in one ngspice
        session; f_first_mhz stands in for the previous point's frequency before the first point (which may be
        30 % slower than it). n sets the counter's division (the ring runs free: injection and loop are off).
        rising: each point after the first is known to be faster than the one before (codes rising in a band), so
        its transient is sized for 0.95 of the previous frequency, not 0.7."""
        lines = [f"let fprev = {f_first_mhz}"]
        for i, (band, code, vctrl) in enumerate(points):
            lines += self._point_lines(i, band, code, vctrl, 0.95 if rising and i else 0.7)
        figs = self.session(name, lines, n)
        self.check_points(name, figs, len(points))
        return [figs[f"f_{i}"] for i in range(len(points))]

    def check_points(self, name, figs, count):
        """Every point printed its frequency, and its operating point has vmid inside 0.4 to 0.6 VDD and vctrl
        inside the pump's compliance range (LR-7); else the session fails."""
        missing = [i for i in range(count) if any(f"{k}_{i}" not in figs for k in ("f", "vmid0", "vctrl0"))]
        if missing:
            raise spice.SimError(f"{name}: no frequency or operating point printed for points {missing}")
        for i in range(count):
            vm, vc = figs[f"vmid0_{i}"], figs[f"vctrl0_{i}"]
            if not (VMID_FRAC[0] * self.vdd <= vm <= VMID_FRAC[1] * self.vdd and VCTRL_LO <= vc <= VCTRL_HI):
                raise spice.SimError(f"{name}: point {i}: false operating point (vmid {vm:.4g} V, vctrl {vc:.4g} V; "
                                     f"vmid must lie within {VMID_FRAC[0]}-{VMID_FRAC[1]} VDD, vctrl within "
                                     f"{VCTRL_LO}-{VCTRL_HI} V: LR-7)")

    def chain_run(self, band, code, name="chain"):
        """The tuning chain (bias, dac and vi as mdll_core wires them, vc loaded by the tail units of the band) at
        the code, .noise from vctrl to vc (benches/model_chain_noise.sp). Returns (f, noise at vc, the same noise
        referred to vctrl), one-sided V/rtHz; their ratio is the chain's gain from vctrl to vc."""
        units = 24 * (2 + band)
        codes = {k: v for k, v in self.controls(N_LOOP, band, code).items() if k.startswith("C")}
        spice.run(self.fill("model_chain_noise.sp", UNITS=units, CHAIN=core_instances(self.netlist, CHAIN_BLOCKS),
                            **codes), self.folder / name, name)
        f, (son, sin) = read_columns(self.folder / name / "chain_noise.txt", 2)
        return f, son, sin


# --- the tuning chain's deck and lag (shared with benches/model_bench.py) ------------------------------------------

CHAIN_BLOCKS = ("bias", "dac", "vi")


def core_instances(netlist, blocks):
    """The instance lines of mdll_core's subcircuit whose subcircuit is one of blocks, as mdll_core wires them (its
    port names become nets of the deck); a block not found stops the bench."""
    m = re.search(r"^\.subckt\s+mdll_core\b.*?^\.ends", netlist, re.S | re.M | re.I)
    if not m:
        raise RuntimeError("no mdll_core subcircuit in the netlist")
    text = re.sub(r"\n\+", " ", m.group(0))
    found = {}
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0][0] in "xX":
            names = [t for t in tok[1:] if "=" not in t]
            if names and names[-1] in blocks:
                found[names[-1]] = line.split("$")[0].strip()
    missing = [b for b in blocks if b not in found]
    if missing:
        raise RuntimeError(f"mdll_core instantiates no {missing}")
    return "\n".join(found[b] for b in blocks)


read_columns = spice.read_columns     # shared with the model bench (wrdata columns)


def import_model(name):
    """A module of model/ (the loop model, the calibration)."""
    sys.path.insert(0, str(ROOT / "model"))
    import importlib
    return importlib.import_module(name)


# --- the operating point at the start (LR-7) ---------------------------------------------------------------------

def check_op(volts, vdd, vctrl_range=(VCTRL_LO, VCTRL_HI), vmid="xcore.vmid", vctrl="vctrl", logic=RESET_STATE):
    """Figures and failures of an operating point (LR-7): the one that the closed-loop run starts from, and each of
    the ring bench's runs (benches/ring_bench.py, with vctrl_range 1 mV wider where it forces vctrl onto the range's
    ends): its extreme node voltages, vmid and vctrl. A node more than 0.3 V outside the rails, vmid outside 0.4 to
    0.6 VDD, vctrl outside vctrl_range (the pump's compliance range), or a storage node of the logic off its reset
    state (logic: node -> 0 or 1; a node missing from volts can't be checked and fails too) fails. Returns (figures,
    notes, failures)."""
    if vmid not in volts or vctrl not in volts:
        raise measure.MeasureError(f"operating point: {vmid} or {vctrl} missing")
    hi = max(volts, key=volts.get)
    lo = min(volts, key=volts.get)
    figs = dict(op_vmax_v=volts[hi], op_vmin_v=volts[lo], op_vmid_v=volts[vmid], op_vctrl_v=volts[vctrl])
    notes = [f"operating point: highest node {hi} at {volts[hi]:.4g} V, lowest {lo} at {volts[lo]:.4g} V, "
             f"{len(volts)} nodes"]
    fails = []
    out = {k: v for k, v in volts.items() if v > vdd + OP_RAIL_V or v < -OP_RAIL_V}
    if out:
        worst = max(out, key=lambda k: max(out[k] - vdd, -out[k]))
        fails.append(f"operating point: {len(out)} nodes more than {OP_RAIL_V} V outside the rails "
                     f"(worst {worst} at {out[worst]:.4g} V)")
    if not VMID_FRAC[0] * vdd <= volts[vmid] <= VMID_FRAC[1] * vdd:
        fails.append(f"operating point: vmid {volts[vmid]:.4g} V outside {VMID_FRAC[0]} to {VMID_FRAC[1]} VDD "
                     f"({VMID_FRAC[0] * vdd:.3g} to {VMID_FRAC[1] * vdd:.3g} V)")
    if not vctrl_range[0] <= volts[vctrl] <= vctrl_range[1]:
        fails.append(f"operating point: vctrl {volts[vctrl]:.4g} V outside the pump's compliance range "
                     f"{vctrl_range[0]} to {vctrl_range[1]} V")
    missing = sorted(k for k in logic if k not in volts)
    if missing:
        fails.append(f"operating point: logic storage nodes not in the operating point, so not checked: "
                     f"{', '.join(missing)}")
    wrong = [k for k in sorted(logic) if k in volts and abs(volts[k] - logic[k] * vdd) > LOGIC_TOL * vdd]
    if wrong:
        fails.append("operating point: logic storage nodes off their reset state (LR-7): "
                     + ", ".join(f"{k} at {volts[k]:.3g} V (reset {logic[k]})" for k in wrong))
    figs["op_logic_ok"] = int(not missing and not wrong)
    return figs, notes, fails
