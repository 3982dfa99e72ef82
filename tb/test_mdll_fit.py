"""cocotb cases of mdll_fit (the calibration's arithmetic) against model/calibration.py on the same counts.

Counts of eight bands are fed as the sequencer feeds them (a sum clear, four counts, the fit), then the kept codes
for N = 6, 7, 8 are compared with calibrate(). Sets (fixed seed): lines near the targets (the plant's kind), lines
anywhere, garbled counts (falling, flat, saturated, zero, random), and ties.
"""
import random
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import calibration  # noqa: E402


async def setup(dut):
    cocotb.start_soon(Clock(dut.clk, 10, "ns").start())
    for s in ("cal_clear", "acc_clear", "acc_en", "fit_go"):
        getattr(dut, s).value = 0
    dut.acc_idx.value, dut.acc_count.value, dut.fit_band.value = 0, 0, 0
    dut.rst_n.value = 0
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def pulse(dut, name):
    getattr(dut, name).value = 1
    await FallingEdge(dut.clk)
    getattr(dut, name).value = 0


async def rtl_calibrate(dut, counts):
    await pulse(dut, "cal_clear")
    for band in range(8):
        await pulse(dut, "acc_clear")
        for i, c in enumerate(counts[band]):
            dut.acc_idx.value, dut.acc_count.value = i, c
            await pulse(dut, "acc_en")
        dut.fit_band.value = band
        await pulse(dut, "fit_go")
        while int(dut.fit_busy.value):
            await FallingEdge(dut.clk)
    found, bb, bc = int(dut.found.value), int(dut.best_band.value), int(dut.best_code.value)
    return {6 + i: ((bb >> 3 * i) & 7, (bc >> 7 * i) & 127) if (found >> i) & 1 else None for i in range(3)}


def count_sets(rng, n):
    sets = []
    for k in range(n):
        kind = k % 5
        counts = {}
        for band in range(8):
            if kind == 0:       # the plant's kind: rising lines through the band plan
                y64 = rng.uniform(150, 600) * (1.15 ** band) / 2
                slope = y64 * rng.uniform(0.0015, 0.003)
                cs = [int(y64 + slope * (c - 64) + rng.uniform(-1, 1)) for c in calibration.CODES]
            elif kind == 1:     # lines anywhere, steep or shallow
                y64, slope = rng.uniform(0, 1100), rng.uniform(0.05, 8)
                cs = [int(y64 + slope * (c - 64)) for c in calibration.CODES]
            elif kind == 2:     # garbled: random counts
                cs = [rng.randrange(0, 1024) for _ in calibration.CODES]
            elif kind == 3:     # near the targets, with flat, falling and saturated bands
                t = rng.choice([256, 299, 341])
                slope = rng.uniform(0.3, 2.5)
                cs = [int(t + rng.uniform(-40, 40) + slope * (c - 64)) for c in calibration.CODES]
                r = rng.random()
                if r < 0.2:
                    cs[2] = cs[1]
                elif r < 0.3:
                    cs = cs[::-1]
                elif r < 0.4:
                    cs[3] = 1023
            else:               # ties: two bands with the same counts
                t = rng.choice([256, 299, 341])
                cs = [int(t + rng.uniform(-20, 20) + (c - 64)) for c in calibration.CODES]
            counts[band] = [min(1023, max(0, c)) for c in cs]
        if kind == 4:
            counts[5] = list(counts[2])
        sets.append(counts)
    return sets


@cocotb.test()
async def fit_matches_model(dut):
    """150 count sets (seed 11): the RTL's codes for N = 6, 7, 8 equal calibrate() on each."""
    await setup(dut)
    rng = random.Random(11)
    bad = []
    found = 0
    for counts in count_sets(rng, 150):
        rtl = await rtl_calibrate(dut, counts)
        model = calibration.calibrate(counts)
        found += sum(v is not None for v in model.values())
        if rtl != model:
            bad.append((counts, rtl, model))
    assert not bad, f"{len(bad)} sets differ, first: {bad[0]}"
    assert found > 100, f"only {found} codes found: the sets don't exercise the fit"
