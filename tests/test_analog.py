"""Netlist rules over analog/ (design review of the first loop, LR-6): every kit fet line sets its junction areas
and perimeters (ad, as, pd, ps), since the kit's device subcircuits default them to zero (no junction at all)."""
import re
from pathlib import Path

ANALOG = Path(__file__).resolve().parent.parent / "analog"
FET = re.compile(r"^\s*x\S*\s.*\bsky130_fd_pr__[np]fet_\w+", re.I)


def fet_lines(text):
    """(line number, code) of each kit fet instance; '+' continuation lines are joined to their instance."""
    return device_lines(text, FET)


def device_lines(text, pattern):
    """(line number, code) of each instance line that matches pattern; '+' continuation lines are joined to their
    instance."""
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        code = line.split("$")[0]
        if code.lstrip().startswith("+") and out and out[-1][2]:
            out[-1] = (out[-1][0], out[-1][1] + " " + code.lstrip()[1:], True)
        elif not code.lstrip().startswith("*"):
            out.append((n, code, bool(pattern.match(code))))
    return [(n, c) for n, c, hit in out if hit]


def missing_junctions(text):
    """Line numbers of kit fet lines that lack any of ad, as, pd, ps."""
    return [n for n, code in fet_lines(text)
            if not all(re.search(rf"\b{k}\s*=", code, re.I) for k in ("ad", "as", "pd", "ps"))]


def test_every_fet_sets_junctions():
    files = sorted(ANALOG.glob("*.spice"))
    assert files, "no netlists in analog/"
    bad = {p.name: missing_junctions(p.read_text()) for p in files}
    bad = {k: v for k, v in bad.items() if v}
    assert not bad, f"kit fet lines without ad/as/pd/ps: {bad}"


def test_rule_catches_a_bare_fet():
    text = "XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58\n"
    assert missing_junctions(text) == [1]
    text += "XM2 d g s b sky130_fd_pr__pfet_01v8 w=1 l=0.15\n+ ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
    assert missing_junctions(text) == [1]
    assert missing_junctions("* XM3 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n") == []


# --- mismatch scaling (review of the calibrated loop, CR-1) ------------------------------------------------------
# The kit's device subcircuits scale their mismatch by 1/sqrt(l w mult), and ngspice's m on an X line multiplies the
# device without setting mult: a K-unit device written with m = K alone gets one unit's sigma under MC_MM_SWITCH.
# Every kit device line that sets m sets mult to the same value (as xschem's sky130 symbols write both).
KIT = re.compile(r"^\s*x\S*\s.*\bsky130_fd_pr__\w+", re.I)


def unscaled_multipliers(text):
    """Line numbers of kit device lines whose m = K has no mult = K beside it."""
    bad = []
    for n, code in device_lines(text, KIT):
        m = re.search(r"\bm\s*=\s*([^\s]+)", code, re.I)
        mult = re.search(r"\bmult\s*=\s*([^\s]+)", code, re.I)
        if m and (not mult or mult.group(1) != m.group(1)):
            bad.append(n)
    return bad


def test_every_multiplied_device_sets_mult():
    files = sorted(ANALOG.glob("*.spice")) + sorted((ANALOG.parent / "benches").glob("*.sp"))
    assert files
    bad = {p.name: unscaled_multipliers(p.read_text()) for p in files}
    bad = {k: v for k, v in bad.items() if v}
    assert not bad, f"kit device lines with m = K and no mult = K (mismatch would be one unit's): {bad}"


def test_rule_catches_m_without_mult():
    text = "XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
    assert unscaled_multipliers(text) == [1]
    assert unscaled_multipliers(text.replace("m=4", "m=4 mult=2")) == [1]
    assert unscaled_multipliers(text.replace("m=4", "m=4 mult=4")) == []
    text2 = "XM2 d g s b sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=3\n+ mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
    assert unscaled_multipliers(text2) == []
    assert unscaled_multipliers("XM3 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.5 $ m=4 in a comment\n") == []
    assert unscaled_multipliers("* XM4 d g s b sky130_fd_pr__nfet_01v8 m=4\n") == []


# --- xhigh_po's second DC solution (design review of the drawn ring, RR-1) ----------------------------------------
# In the kit's model (libs.tech/combined/continuous/models_resistors.spice, sky130_fd_pr__res_xhigh_po) the body is
# R0 (1 - bp2 + bp2 sqrt(1 + (bq2 V Efac)^2)) with bp2 = -0.1228, bq2 = 1.304 and
# Efac = (1 + bp22 / w + bp23 min(0.2, leff - 0.5) ln(leff / w)) / leff, leff = l - 0.0592 (um); it reaches zero at
# V0 = sqrt(((1 - bp2) / bp2)^2 - 1) / (bq2 Efac) and is negative beyond, where gmin stepping can land on a false
# root. A strip is kept on xhigh_po only when V0 lies far past any voltage of the circuit (XHIGH_V0_MIN); the strips
# that set a level or a ratio are on res_high_po, whose model is linear.
XHIGH = re.compile(r"^\s*x\S*\s.*\bsky130_fd_pr__res_xhigh_po_(\d+p\d+)\b", re.I)
XHIGH_V0_MIN = 100.0    # V: over 50 times the 1.89 V supply of ff


def xhigh_zero_v(l, w):
    """The voltage across an xhigh_po strip (l, w in um) at which the kit model's body resistance reaches zero."""
    import math
    bp2, bq2, bp22, bp23 = -0.1228, 1.304, -0.2874, 0.5252
    leff = l - 0.0592
    efac = (1 + bp22 / w + bp23 * min(0.2, leff - 0.5) * math.log(leff / w)) / leff
    return math.sqrt(((1 - bp2) / bp2) ** 2 - 1) / (bq2 * efac)


def short_xhigh_strips(text):
    """(line number, V0) of xhigh_po strips whose model zero lies under XHIGH_V0_MIN; a line without l is one too."""
    bad = []
    for n, code in device_lines(text, XHIGH):
        w = float(XHIGH.match(code).group(1).replace("p", "."))
        m = re.search(r"\bl\s*=\s*([0-9.]+)", code, re.I)
        v0 = xhigh_zero_v(float(m.group(1)), w) if m else 0.0
        if v0 < XHIGH_V0_MIN:
            bad.append((n, round(v0, 1)))
    return bad


def test_xhigh_zero_known_answers():
    # the review's figures: 44 V for refbuf's old 0.35 x 2.5 um loads, 93 V for vi's old 6.5 um strips
    assert abs(xhigh_zero_v(2.5, 0.35) - 44.4) < 0.5
    assert abs(xhigh_zero_v(6.5, 0.35) - 92.6) < 0.5
    assert xhigh_zero_v(300, 0.35) > 2000


def test_no_short_xhigh_strip():
    files = sorted(ANALOG.glob("*.spice"))
    assert files
    bad = {p.name: short_xhigh_strips(p.read_text()) for p in files}
    bad = {k: v for k, v in bad.items() if v}
    assert not bad, f"xhigh_po strips whose model reaches zero resistance under {XHIGH_V0_MIN} V: {bad}"


def test_rule_catches_a_short_xhigh_strip():
    assert short_xhigh_strips("XR a b VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.5 $ x\n") == [(1, 44.4)]
    assert short_xhigh_strips("XR a b VSS sky130_fd_pr__res_xhigh_po_0p35 l=300\n") == []
    assert short_xhigh_strips("XR a b VSS sky130_fd_pr__res_xhigh_po_0p35\n") == [(1, 0.0)]
    assert short_xhigh_strips("XR a b VSS sky130_fd_pr__res_high_po_0p35 l=2.5\n") == []
    assert short_xhigh_strips("* XR a b VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.5\n") == []
