"""cocotb bench of mdll_ctrl on Icarus, closed around the plant (tb/plant.py: the loop model's ring curve and loop).

Each case says which ring curve it uses (tests/cases/ring_curve_*.json, written by tests/cases/ring_curve_make.py, and
ring_curve_ss_171_m40_high.json, a transistor ring measured by benches/ring_bench.py curve).
Every case checks itself. The monitors below run in every case and fail it on a broken rule:
- PRESET order (second review, case 2): inj_en rises only with start_n high and before the next reference rising
  edge after start_n rose; loop_en rises only with inj_en high.
Every calibration that a case checks (check_calibration): the RTL's counts lie within one of the plant's
(f / 6 x 2.56 us, 1023 when saturated), and the codes that the RTL stores equal model/calibration.py's calibrate()
on the RTL's own counts.
The reference (tb/plant.py) keeps DR-3 in every case: no rising edge while en is low, back 200 ns after en rises;
the sleep case checks both.
Run by tb/run_logic.py (make logic; signoff's bench logic), which counts the failed cases.
"""
import json
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import Edge, FallingEdge, First, ReadOnly, RisingEdge, Timer

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plant import Plant, RefClock, now_ps  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import calibration  # noqa: E402

CASES = ROOT / "tests" / "cases"
STATES = {0: "RESET", 1: "WAIT", 2: "CAL", 3: "FIT", 4: "PRESET", 5: "CLOSE", 6: "LOCKED", 7: "SLEEP", 8: "FAILED"}
ST = {v: k for k, v in STATES.items()}
NSEL = {6: 0, 7: 1, 8: 2}
CAL_LIMIT_US = 100           # 8 bands x 4 codes x (16 + 256 + handshake) cycles: about 89 us
RELOCK_US = 1.0              # the relock row: sleep pin low to within 10 ps of the settled phase error
SETTLED_PS = 10.0


def load_curve(name, scale=1.0):
    """A ring curve of tests/cases/; scale multiplies every frequency (a ring that has drifted since calibration)."""
    curve = json.loads((CASES / f"ring_curve_{name}.json").read_text())
    curve["f_hz"] = {b: [f * scale for f in fs] for b, fs in curve["f_hz"].items()}
    return curve


class Bench:
    """The DUT, its reference, its plant and the monitors."""

    def __init__(self, dut, curve="tt", seed=1, force_injection=False):
        self.dut = dut
        self.curve_name = curve
        self.ref = RefClock(dut)
        self.plant = Plant(dut, self.ref, load_curve(curve), seed=seed, force_injection=force_injection)
        self.errors = []
        self.states = []                 # (time, state name)
        self.cal_samples = []            # (band, code, rtl count, exact plant count) of the current calibration
        self.all_cal_samples = []        # every calibration: lists of the above
        self.lock_counts = []            # sampler counts while CLOSE or LOCKED

    async def start(self, n=None):
        d = self.dut
        d.rst_n.value = 0
        d.sleep.value = 0
        d.reg_we.value = 0
        d.reg_addr.value = 0
        d.reg_wdata.value = 0
        d.pd_wide.value = 0
        d.div_clk.value = 0
        d.clk_ref.value = 0
        await Timer(1, "ns")
        cocotb.start_soon(self.ref.run())
        cocotb.start_soon(self.plant.run())
        cocotb.start_soon(self._watch_states())
        cocotb.start_soon(self._watch_order())
        cocotb.start_soon(self._watch_inj())
        cocotb.start_soon(self._watch_samples())
        await self.reset(n)

    async def reset(self, n=None):
        d = self.dut
        d.rst_n.value = 0
        await Timer(50, "ns")
        d.rst_n.value = 1
        if n is not None:
            await self.wait_state("WAIT", 2)
            await self.write(0, NSEL[n])

    # ---------------------------------------------------------------- monitors
    def fail(self, msg):
        self.errors.append(f"{now_ps() / 1e6:.3f} us: {msg}")

    async def _watch_states(self):
        d = self.dut
        while True:
            s = self.state()
            if s == "CAL" and (not self.states or self.states[-1][1] != "FIT"):
                self.cal_samples = []                # a calibration starts
                self.all_cal_samples.append(self.cal_samples)
            self.states.append((now_ps(), s))
            await Edge(d.state)

    async def _watch_order(self):
        """start_n, then inj_en before the next reference rising edge (second review, case 2)."""
        d = self.dut
        while True:
            await RisingEdge(d.start_n)
            rises = self.ref.rises
            while True:
                await First(RisingEdge(d.inj_en), FallingEdge(d.start_n))
                if int(d.start_n.value) != 1:
                    break
                if int(d.inj_en.value) == 1:
                    if self.ref.rises != rises:
                        self.fail("inj_en released after the reference edge that starts the ring")
                    break

    async def _watch_inj(self):
        d = self.dut
        while True:
            await First(RisingEdge(d.inj_en), RisingEdge(d.loop_en))
            if int(d.inj_en.value) == 1 and int(d.start_n.value) != 1:
                self.fail("inj_en high with start_n low")
            if int(d.loop_en.value) == 1 and int(d.inj_en.value) != 1:
                self.fail("loop_en high with inj_en low")

    async def _watch_samples(self):
        d = self.dut
        while True:
            await RisingEdge(d.u_smp.done)
            await ReadOnly()
            s = self.state()
            count = int(d.u_smp.count.value)
            if s == "CAL":
                f = self.plant.f_ring_hz(self.plant.p.vmid_v)
                exact = f / 6 * 256 / 100e6
                self.cal_samples.append((int(d.band.value), int(d.code.value), count, exact))
            elif s in ("CLOSE", "LOCKED"):
                self.lock_counts.append(count)

    # ---------------------------------------------------------------- helpers
    def state(self):
        return STATES.get(int(self.dut.state.value), "?")

    async def write(self, addr, data):
        d = self.dut
        await FallingEdge(d.clk_ref)
        d.reg_we.value, d.reg_addr.value, d.reg_wdata.value = 1, addr, data
        await RisingEdge(d.clk_ref)
        await FallingEdge(d.clk_ref)
        d.reg_we.value = 0

    async def read(self, addr):
        d = self.dut
        d.reg_addr.value = addr
        await Timer(1, "ns")
        return int(d.reg_rdata.value)

    async def stored_codes(self):
        out = {}
        for n, a in ((6, 2), (7, 4), (8, 6)):
            out[n] = (await self.read(a + 1), await self.read(a))
        return out

    async def wait_state(self, name, limit_us, poll_ns=20):
        """Wait for a state (or any of a tuple of states)."""
        names = (name,) if isinstance(name, str) else tuple(name)
        t_end = now_ps() + limit_us * 1e6
        while self.state() not in names:
            if now_ps() > t_end:
                raise AssertionError(f"no {name} within {limit_us} us (state {self.state()})")
            await Timer(poll_ns, "ns")

    async def hold_for(self, us, state, poll_ns=100):
        """The state stays `state` for `us`."""
        t_end = now_ps() + us * 1e6
        while now_ps() < t_end:
            if self.state() != state:
                raise AssertionError(f"left {state} for {self.state()}")
            await Timer(poll_ns, "ns")

    def visited(self, name, since_ps):
        return any(s == name for t, s in self.states if t >= since_ps)

    def check_calibration(self, samples, rtl_codes):
        """Problems of one calibration: counts off the plant's by more than one, codes unlike the model's."""
        problems = []
        if len(samples) != 32:
            problems.append(f"{len(samples)} calibration counts, not 32")
        counts = {}
        for band, code, count, exact in samples:
            want = 1023 if exact >= 1023 else exact
            if abs(count - want) > 1:
                problems.append(f"band {band} code {code}: count {count}, plant {exact:.2f}")
            counts.setdefault(band, []).append(count)
        if len(samples) == 32:
            model = calibration.calibrate(counts)
            for n in (6, 7, 8):
                if model[n] is not None and rtl_codes[n] != model[n]:
                    problems.append(f"N = {n}: RTL band/code {rtl_codes[n]}, model {model[n]}")
        return problems, counts

    def settled_after(self, t_ps):
        """Every comparison after t_ps within 10 ps of the settled error (0 in this plant: no offset, equal pump
        currents), and at least one."""
        after = [(t, e) for t, e, inj in self.plant.comparisons if t >= t_ps]
        return bool(after) and all(abs(e) <= SETTLED_PS for t, e in after), after

    def settle_time_ps(self, t0_ps):
        """Time from t0 to the first comparison after which every comparison stays within 10 ps (None if never)."""
        cs = [(t, e) for t, e, inj in self.plant.comparisons if t >= t0_ps]
        for i, (t, e) in enumerate(cs):
            if all(abs(x) <= SETTLED_PS for _, x in cs[i:]):
                return t - t0_ps
        return None

    def report(self):
        assert not self.errors, "; ".join(self.errors[:5])


async def cold_start(dut, n, curve="tt"):
    b = Bench(dut, curve)
    t0 = now_ps()
    await b.start(n)
    await b.wait_state("LOCKED", CAL_LIMIT_US + 10)
    dut._log.info(f"cold start: reset to lock {(now_ps() - t0) / 1e6:.1f} us")
    return b


async def check_locked(b, n):
    d = b.dut
    assert int(d.lock.value) == 1 and int(d.lol.value) == 0
    assert int(d.cal_done.value) == 1 and int(d.cal_fail.value) == 0
    assert int(d.nsel.value) == NSEL[n]
    assert int(d.loop_en.value) == 1 and int(d.inj_en.value) == 1 and int(d.hold_mid.value) == 0
    codes = await b.stored_codes()
    assert (int(d.band.value), int(d.code.value)) == codes[n], "preset codes are not the stored ones"
    problems, counts = b.check_calibration(b.all_cal_samples[-1], codes)
    assert not problems, "; ".join(problems)
    f_preset = b.plant.f_ring_hz(b.plant.p.vmid_v)
    b.dut._log.info(f"N = {n}: band {codes[n][0]} code {codes[n][1]}, preset {f_preset / 1e6:.2f} MHz "
                    f"({(f_preset / (n * 100e6) - 1) * 100:+.2f} %), curve {b.curve_name}")
    assert abs(f_preset / (n * 100e6) - 1) < 0.02, f"preset at {f_preset / 1e6:.1f} MHz"
    ok, after = b.settled_after(now_ps() - 1e6)
    assert ok, f"loop error not settled at lock: {[round(e, 1) for t, e in after[-5:]]}"
    return codes


# ==================================================================================================== cases

@cocotb.test()
async def cold_start_n6(dut):
    """Curve tt: reset, N = 6 written in WAIT, calibration, preset, lock."""
    b = await cold_start(dut, 6)
    await check_locked(b, 6)
    b.report()


@cocotb.test()
async def cold_start_n7(dut):
    """Curve tt: reset, N = 7, calibration, preset, lock."""
    b = await cold_start(dut, 7)
    await check_locked(b, 7)
    b.report()


@cocotb.test()
async def cold_start_n8(dut):
    """Curve tt: reset (N = 8 by default), calibration, preset, lock."""
    b = await cold_start(dut, None)
    await check_locked(b, 8)
    b.report()


@cocotb.test()
async def slow_cold_stores_every_n(dut):
    """Curve ss_171_m40_high (the transistor ring at ss, 1.71 V, -40 C, high passives: benches/ring_bench.py curve):
    reset, calibration stores a band and code for N = 6, 7 and 8 (no cal_fail), each preset within 2 %, and the
    loop locks at N = 8, then at N = 6 and N = 7 written in turn."""
    b = await cold_start(dut, 8, curve="ss_171_m40_high")
    await check_locked(b, 8)
    for n in (6, 7):
        await b.write(0, NSEL[n])
        await b.wait_state("PRESET", 1)
        await b.wait_state("LOCKED", 10)
        await check_locked(b, n)
    b.report()


@cocotb.test()
async def n_written_while_locked(dut):
    """Curve tt: locked at N = 8, then N = 6 and N = 7 written: each goes to PRESET with its stored codes and locks
    again, with no calibration and no loss of lock; then N = 8's code is overridden by a register write and N = 8
    written: the override is preset and locks."""
    b = await cold_start(dut, 8)
    for n in (6, 7):
        t0 = now_ps()
        await b.write(0, NSEL[n])
        assert await b.read(0) == NSEL[n]
        await b.wait_state("PRESET", 1)
        await b.wait_state("LOCKED", 10)
        assert not b.visited("CAL", t0), "an N write recalibrated"
        await check_locked(b, n)
    # an override of N = 8's code (two codes up, still within the injection's reach) is preset at the next PRESET
    band8, code8 = (await b.stored_codes())[8]
    await b.write(6, code8 + 2)
    assert (await b.stored_codes())[8] == (band8, code8 + 2)
    assert (int(dut.band.value), int(dut.code.value)) != (band8, code8 + 2)
    await b.write(0, NSEL[8])
    await b.wait_state("PRESET", 1)
    await b.wait_state("LOCKED", 10)
    assert (int(dut.band.value), int(dut.code.value)) == (band8, code8 + 2)
    assert int(dut.lol.value) == 0
    b.report()


@cocotb.test()
async def sleep_and_wake_keep_codes(dut):
    """Curve tt: locked at N = 8; sleep: en falls, the reference stops; 5 us asleep; sleep low: en rises with no
    clock, the reference returns 200 ns later, the same codes are preset, and the loop is within 10 ps of its settled
    error 1 us after sleep fell (the relock row), with no calibration; lock follows on the next full count."""
    b = await cold_start(dut, 8)
    d = dut
    codes = await b.stored_codes()
    await b.hold_for(1, "LOCKED")
    d.sleep.value = 1
    await b.wait_state("SLEEP", 0.1, poll_ns=1)
    t_sleep = now_ps()
    while int(d.en.value) == 1:
        if now_ps() - t_sleep > 50e3:
            raise AssertionError("en still high 50 ns after SLEEP")
        await Timer(1, "ns")
    rises = b.ref.rises
    await Timer(5, "us")
    assert b.ref.rises == rises, "the reference ran while en was low"
    assert int(d.loop_en.value) == 0 and int(d.inj_en.value) == 0 and int(d.start_n.value) == 0
    d.sleep.value = 0
    t_wake = now_ps()
    await Timer(1, "ns")
    assert int(d.en.value) == 1, "en did not rise with sleep low and no clock"
    await Timer(int(RELOCK_US * 1e6) - 1000, "ps")
    assert int(d.loop_en.value) == 1, f"loop not closed 1 us after wake (state {b.state()})"
    await b.wait_state("LOCKED", 8)
    ok, after = b.settled_after(t_wake + RELOCK_US * 1e6)
    ts = b.settle_time_ps(t_wake)
    first_cmp = [(t, e) for t, e, inj in b.plant.comparisons if t >= t_wake][0]
    t_lock = [t for t, s in b.states if s == "LOCKED" and t >= t_wake][0]
    dut._log.info(f"relock: loop within {SETTLED_PS:.0f} ps {ts / 1e3 if ts else float('nan'):.0f} ns after sleep "
                  f"fell (first comparison {(first_cmp[0] - t_wake) / 1e3:.0f} ns, error {first_cmp[1]:.1f} ps); "
                  f"lock flag at {(t_lock - t_wake) / 1e6:.2f} us")
    assert ok, f"not within {SETTLED_PS} ps 1 us after wake: {[round(e, 1) for t, e in after[:5]]}"
    assert not b.visited("CAL", t_wake), "wake recalibrated"
    assert await b.stored_codes() == codes, "codes changed across standby"
    first = [r for r in b.ref.restarts if r[0] >= t_wake - 1]
    assert first and abs(first[0][1] - first[0][0] - 200e3) < 1, f"reference restart {first}"
    await check_locked(b, 8)
    b.report()


@cocotb.test()
async def sleep_during_calibration(dut):
    """Curve tt: sleep in the middle of calibration aborts it (cal_done 0, en low); wake calibrates again, then
    locks."""
    b = Bench(dut, "tt")
    await b.start(8)
    await b.wait_state("CAL", 2)
    await Timer(40, "us")
    assert b.state() in ("CAL", "FIT")
    dut.sleep.value = 1
    await b.wait_state("SLEEP", 0.1, poll_ns=1)
    await Timer(100, "ns")
    assert int(dut.en.value) == 0 and int(dut.cal_done.value) == 0
    await Timer(3, "us")
    dut.sleep.value = 0
    t_wake = now_ps()
    await b.wait_state("CAL", 2)
    await b.wait_state("LOCKED", CAL_LIMIT_US + 10)
    assert b.visited("CAL", t_wake)
    await check_locked(b, 8)
    b.report()


@cocotb.test()
async def reference_step_keeps_lock(dut):
    """Curve tt: locked at N = 8; a 100 ps reference step (later), then one back: pd_wide for a few cycles only; lock
    holds through three counts each and lol stays 0."""
    b = await cold_start(dut, 8)
    await b.hold_for(1, "LOCKED")
    for step in (100.0, -100.0):
        t0 = now_ps()
        b.ref.step(step)
        await b.hold_for(8, "LOCKED")
        es = [e for t, e, inj in b.plant.comparisons if t >= t0]
        assert max(abs(e) for e in es) > 50, "the step did not reach the PFD"
        assert int(dut.lol.value) == 0 and int(dut.lock.value) == 1
        ok, after = b.settled_after(t0 + 1e6)
        assert ok, "loop did not settle after the step"
    b.report()


@cocotb.test()
async def reference_lost_then_back(dut):
    """Curve tt: locked at N = 8; the reference stops for 2 us and comes back: loss of lock (sticky lol), PRESET,
    lock again, held for 6 us with lol still set; lol stays set until written 1, then lock holds with lol 0."""
    b = await cold_start(dut, 8)
    await b.hold_for(1, "LOCKED")
    t0 = now_ps()
    b.ref.hold()
    await Timer(2, "us")
    b.ref.release()
    await b.wait_state("PRESET", 10)
    assert int(dut.lol.value) == 1
    await b.wait_state("LOCKED", 20)
    assert int(dut.lol.value) == 1, "lol is not sticky"
    await b.hold_for(6, "LOCKED")                   # the sticky bit is a flag, not a loss of lock
    assert int(dut.lol.value) == 1
    await b.write(1, 0x02)
    await Timer(20, "ns")
    assert int(dut.lol.value) == 0
    await b.hold_for(8, "LOCKED")
    assert not b.visited("CAL", t0)
    await check_locked(b, 8)
    b.report()


@cocotb.test()
async def window_edges_moved(dut):
    """Curve tt: locked at N = 8; each window edge lands one divout cycle late at random (seed 7) for 10 counts: the
    counts read 255, 256 and 257, and the lock holds."""
    b = Bench(dut, "tt", seed=7)
    await b.start(8)
    await b.wait_state("LOCKED", CAL_LIMIT_US + 10)
    n0 = len(b.lock_counts)
    b.plant.dither = True
    await b.hold_for(40, "LOCKED")
    b.plant.dither = False
    seen = set(b.lock_counts[n0:])
    assert len(b.lock_counts) - n0 >= 9
    assert seen <= {255, 256, 257} and {255, 257} <= seen, f"counts {sorted(seen)}"
    assert int(dut.lol.value) == 0
    b.report()


@cocotb.test()
async def saturating_band(dut):
    """Curve saturate: band 7 runs at 2.4 to 3.1 GHz, so its counts saturate at 1023; the band is discarded, the
    codes match the model's, and N = 8 locks."""
    b = await cold_start(dut, 8, "saturate")
    samples = b.all_cal_samples[-1]
    assert [c for band, code, c, e in samples if band == 7] == [1023] * 4
    codes = await check_locked(b, 8)
    assert all(codes[n][0] != 7 for n in (6, 7, 8))
    b.report()


@cocotb.test()
async def no_band_reaches_target(dut):
    """Curve noband: no band reaches N x 100 MHz: FAILED with cal_fail, loop open; sleep is honoured there; wake
    calibrates again and fails again."""
    b = Bench(dut, "noband")
    await b.start(8)
    await b.wait_state("FAILED", CAL_LIMIT_US + 10)
    d = dut
    assert int(d.cal_fail.value) == 1 and int(d.cal_done.value) == 0 and int(d.lock.value) == 0
    assert int(d.loop_en.value) == 0 and int(d.inj_en.value) == 0 and int(d.hold_mid.value) == 1
    problems, counts = b.check_calibration(b.all_cal_samples[-1], await b.stored_codes())
    assert not problems, "; ".join(problems)
    assert calibration.calibrate(counts) == {6: None, 7: None, 8: None}
    await b.hold_for(5, "FAILED")
    d.sleep.value = 1
    await b.wait_state("SLEEP", 0.1, poll_ns=1)
    await Timer(200, "ns")
    assert int(d.en.value) == 0
    await Timer(2, "us")
    d.sleep.value = 0
    t_wake = now_ps()
    await b.wait_state("CAL", 2)
    await b.wait_state("FAILED", CAL_LIMIT_US + 10)
    assert b.visited("CAL", t_wake) and int(d.cal_fail.value) == 1
    b.report()


@cocotb.test()
async def calibration_with_injection_on(dut):
    """Curve tt, plant with injection forced on during calibration (DR-1, a selcnt that ignores inj_en): a count near
    600 MHz is pulled to exactly 256 (others move where a stray reference edge falls in the window), so the
    calibration check must fail: this case passes only if it does."""
    b = Bench(dut, "tt", force_injection=True)
    await b.start(6)
    await b.wait_state(("PRESET", "FAILED"), CAL_LIMIT_US + 10)
    samples = b.all_cal_samples[-1]
    problems, counts = b.check_calibration(samples, await b.stored_codes())
    pulled = [(band, code, c, round(e, 1)) for band, code, c, e in samples if c == 256 and abs(e - 256) > 1]
    dut._log.info(f"injection on: counts pulled to 256 (band, code, count, plant): {pulled}; calibration check: "
                  f"{problems}; ended in {b.state()}")
    assert pulled, "no count was pulled to 256"
    assert problems, "the calibration check passed with injection on"
    b.report()


@cocotb.test()
async def presets_without_lock_recalibrate(dut):
    """Curve tt, then the same curve 6 % faster (a ring drifted since calibration): locked at N = 8, the drift loses
    lock; the preset no longer settles within 2 us, twice, so the part calibrates again on the drifted ring and
    locks with new codes."""
    b = await cold_start(dut, 8)
    old = await b.stored_codes()
    await b.hold_for(1, "LOCKED")
    t0 = now_ps()
    b.plant.set_curve(load_curve("tt", scale=1.06))
    b.curve_name = "tt x 1.06"
    await b.wait_state("CAL", 20)
    presets = [t for t, s in b.states if s == "PRESET" and t >= t0]
    assert len(presets) == 2, f"{len(presets)} presets before calibration"
    assert presets[1] - presets[0] < 4e6, "the second preset came late"
    assert int(dut.lol.value) == 1
    await b.wait_state("LOCKED", CAL_LIMIT_US + 10)
    assert int(dut.lol.value) == 1
    await b.write(1, 0x02)
    new = await check_locked(b, 8)
    assert new != old
    b.report()


@cocotb.test()
async def failed_recalibration_keeps_codes(dut):
    """Curve tt, then noband: locked at N = 8, a recalibration asked by CTRL (bit 2) finds no band: FAILED with
    cal_fail, loop open, the stored codes kept; with the ring back on curve tt, an N write leaves FAILED for PRESET
    with those codes, and the loop locks."""
    b = await cold_start(dut, 8)
    old = await b.stored_codes()
    b.plant.set_curve(load_curve("noband"))
    t0 = now_ps()
    await b.write(0, 0x04 | NSEL[8])
    await b.wait_state("CAL", 1)
    await b.wait_state("FAILED", CAL_LIMIT_US + 10)
    d = dut
    assert int(d.cal_fail.value) == 1 and int(d.cal_done.value) == 0 and int(d.lock.value) == 0
    assert int(d.loop_en.value) == 0 and int(d.inj_en.value) == 0 and int(d.hold_mid.value) == 1
    assert await b.stored_codes() == old, "a failed calibration changed the stored codes"
    assert (await b.read(1)) >> 4 == ST["FAILED"]
    b.plant.set_curve(load_curve("tt"))
    await b.hold_for(2, "FAILED")
    await b.write(0, NSEL[8])
    await b.wait_state("PRESET", 1)
    await b.wait_state("LOCKED", 10)
    assert int(d.cal_fail.value) == 0 and int(d.lock.value) == 1
    assert (int(d.band.value), int(d.code.value)) == old[8]
    assert b.visited("CAL", t0)
    b.report()


@cocotb.test()
async def reset_in_every_state(dut):
    """Curves tt and noband: rst_n in each state (RESET, WAIT, CAL, FIT, PRESET, CLOSE, LOCKED, SLEEP, FAILED):
    every output and register goes to its reset value at once, with or without a clock, and the part starts again
    (WAIT, then CAL)."""
    b = Bench(dut, "tt")
    await b.start(8)
    d = dut

    async def reset_here(where, wake=False):
        d.rst_n.value = 0
        await Timer(1, "ns")
        got = {s: int(getattr(d, s).value) for s in
               ("en", "inj_en", "start_n", "loop_en", "hold_mid", "lock", "lol", "cal_done", "cal_fail")}
        want = {"en": 1, "inj_en": 0, "start_n": 0, "loop_en": 0, "hold_mid": 1, "lock": 0, "lol": 0,
                "cal_done": 0, "cal_fail": 0}
        assert got == want, f"reset in {where}: {got}"
        assert b.state() == "RESET", f"reset in {where}: state {b.state()}"
        assert (int(d.nsel.value), int(d.band.value), int(d.code.value)) == (2, 0, 0), f"reset in {where}: codes"
        assert all(v == (0, 0) for v in (await b.stored_codes()).values()), f"reset in {where}: stored codes"
        await Timer(100, "ns")
        if wake:
            d.sleep.value = 0
        d.rst_n.value = 1
        await b.wait_state("WAIT", 1, poll_ns=5)
        await b.wait_state("CAL", 2)

    await b.wait_state("CAL", 2)
    await reset_here("CAL")
    d.sleep.value = 1                               # asleep, reference stopped
    await b.wait_state("SLEEP", 0.1, poll_ns=1)
    await Timer(500, "ns")
    assert int(d.en.value) == 0
    await reset_here("SLEEP", wake=True)            # rst_n with sleep still high and no clock
    for name in ("WAIT", "FIT", "PRESET", "CLOSE", "LOCKED"):
        await b.reset()
        await b.wait_state(name, CAL_LIMIT_US + 10, poll_ns=5)
        await reset_here(name)
    d.rst_n.value = 0
    await Timer(1, "ns")
    await reset_here("RESET")
    b.plant.set_curve(load_curve("noband"))
    await b.reset()
    await b.wait_state("FAILED", CAL_LIMIT_US + 10)
    await reset_here("FAILED")
    b.report()


def curve_codes(curve_name):
    """The codes that calibration picks on a ring curve (model/calibration.py on the exact counts at vmid): what a
    part stores elsewhere after its calibration and writes back at a fast boot."""
    sys.path.insert(0, str(ROOT / "model"))
    import mdll
    curve = load_curve(curve_name)
    vmid = float(curve["vmid_v"])
    counts = {b: [calibration.count_of(mdll.ring_freq_hz(curve, b, c, vmid)) for c in (16, 48, 80, 112)]
              for b in range(8)}
    return calibration.calibrate(counts)


@cocotb.test()
async def wake_preset_from_written_codes(dut):
    """Curve tt: after reset, N = 8's codes (calibration's pick on the curve) and CTRL with the preset-at-wake bit
    (bit 3) are written in WAIT: WAIT goes to PRESET with those codes, no calibration runs, cal_done stays 0, CTRL
    reads the bit back, and the loop locks. Then reset again and only the bit written (no valid codes, as reset
    clears them): WAIT goes to CAL."""
    b = Bench(dut, "tt")
    await b.start(None)
    await b.wait_state("WAIT", 1, poll_ns=5)
    t0 = now_ps()
    band, code = curve_codes("tt")[8]
    await b.write(7, band)
    await b.write(6, code)
    await b.write(0, 0x08 | NSEL[8])
    assert await b.read(0) == 0x08 | NSEL[8], "CTRL does not read back the preset-at-wake bit"
    assert b.state() == "WAIT", f"the writes took WAIT's 32 edges (state {b.state()})"
    await b.wait_state("PRESET", 1, poll_ns=5)
    assert (int(dut.band.value), int(dut.code.value), int(dut.nsel.value)) == (band, code, NSEL[8])
    await b.wait_state("LOCKED", 10)
    assert not b.visited("CAL", t0), "a preset from written codes calibrated"
    assert int(dut.lock.value) == 1 and int(dut.cal_done.value) == 0 and int(dut.cal_fail.value) == 0
    assert int(dut.loop_en.value) == 1 and int(dut.inj_en.value) == 1 and int(dut.hold_mid.value) == 0
    ok, after = b.settled_after(now_ps() - 1e6)
    assert ok, f"loop error not settled at lock: {[round(e, 1) for t, e in after[-5:]]}"
    await b.reset()
    await b.wait_state("WAIT", 1, poll_ns=5)
    t1 = now_ps()
    await b.write(0, 0x08 | NSEL[8])
    await b.wait_state(("CAL", "PRESET"), 1, poll_ns=5)
    assert b.state() == "CAL", "the preset-at-wake bit preset codes that reset had cleared"
    assert not b.visited("PRESET", t1)
    b.report()
