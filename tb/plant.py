"""The plant around mdll_ctrl in the cocotb bench: the reference clock, and the ring, select counter and loop.

Everything is driven from Python (cocotb on Icarus):
- RefClock: clk_ref at 100 MHz. It stops before its next rising edge once en is low and restarts 200 ns after en
  rises (DR-3: the bench can't keep the logic clocked while the part sleeps); a case may also stop it (a lost
  reference) or step its phase.
- Plant: the ring's frequency is the loop model's ring_freq_hz(curve, band, code, vctrl) (model/mdll.py) on a ring
  curve of tests/cases/; the select counter divides by N (nsel), held while start_n or en is low and released on the
  next reference rising edge, where the ring starts. With inj_en high, a reference edge within +-T/4 of the ring's
  N-th edge replaces it, and the PFD (loop_en high) compares the two: error e = t_fb - t_ref (ring late positive),
  pump pulses and the charge on the loop capacitor by the model's pfd_pulses_s and charge_v; pd_wide = |e| > 50 ps,
  held until the next comparison. Outside the window the ring runs on from its own edge, the PFD sees one edge (the
  model's wrong-sign pulse) and pd_wide is high. hold_mid holds vctrl at vmid. divout rises on each N-th edge.
- Dithering (window-edge case): each edge of the sampler's window crosses into the divout domain one divout cycle
  late, or on time, at random: a late opening drops the first divout edge seen after the window opened (one count
  fewer), a late closing adds a divout edge in the window's last two reference cycles (one count more). The count
  then lies within one of 256, as the synchroniser allows.
Times are in ps; each edge is scheduled at its exact time from the plant's own float clock (no rounding build-up).
"""
import random
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import First, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import mdll  # noqa: E402

TREF_PS = 10000.0                 # 100 MHz
RESTART_PS = 200000.0             # clk_ref comes back 200 ns after en rises (DR-3)
PD_WIDE_PS = 50.0                 # the PFD's pd_wide threshold (interfaces: pfd)
NDIV = {0: 6, 1: 7, 2: 8, 3: 8}


def now_ps():
    return float(get_sim_time("ps"))


def rd(h):
    """A signal's value as an integer, read straight through the GPI (the plant's hot loop; x reads as 0)."""
    return h._handle.get_signal_val_long()


def wr(h, v):
    """Deposit a value at once (the clocks and pd_wide)."""
    h.setimmediatevalue(v)


async def wait_until(t_ps):
    """Wait until the absolute time t_ps (rounded to the simulator's 1 ps)."""
    dt = int(round(t_ps)) - int(get_sim_time("ps"))
    if dt > 0:
        await Timer(dt, "ps")


class RefClock:
    def __init__(self, dut):
        self.dut = dut
        self.origin = 0.0          # time of rising edge 0 of this run
        self.shift = 0.0           # phase step applied so far
        self.k = 0
        self.running = False
        self.held = False          # a case has stopped the reference
        self.rises = 0             # rising edges so far
        self.last_rise = -1.0
        self.restarts = []         # (time en rose, time of the first rising edge after it)
        self.stops = []            # (time en fell or the case stopped it, time of the last rising edge)
        self._en_rose_at = None

    def edge(self, k):
        return self.origin + k * TREF_PS + self.shift

    def nearest_rise(self, t):
        """The rising edge nearest t, if the clock is running (None when stopped)."""
        if not self.running:
            return None
        k = max(self.k, round((t - self.origin - self.shift) / TREF_PS))
        return self.edge(k)

    def step(self, dt_ps):
        """A reference phase step: every later edge moves by dt_ps (positive: reference later)."""
        self.shift += dt_ps

    def hold(self):
        self.held = True

    def release(self):
        self.held = False

    async def _watch_en(self):
        while True:
            await RisingEdge(self.dut.en)
            self._en_rose_at = now_ps()

    async def run(self):
        dut = self.dut
        clk, en = dut.clk_ref, dut.en
        wr(clk, 0)
        cocotb.start_soon(self._watch_en())
        while True:
            # stopped: wait for en high (then 200 ns) and for the case to release it
            while rd(en) != 1 or self.held:
                if rd(en) != 1:
                    await RisingEdge(dut.en)
                    await Timer(int(RESTART_PS), "ps")
                else:
                    await Timer(10, "ns")
            self.origin, self.shift, self.k, self.running = now_ps(), 0.0, 0, True
            if self._en_rose_at is not None:
                self.restarts.append((self._en_rose_at, self.origin))
                self._en_rose_at = None
            while True:
                t = self.edge(self.k)
                await wait_until(t)
                if rd(en) != 1 or self.held:                  # no rising edge once en is low (DR-3)
                    self.running = False
                    self.stops.append((now_ps(), self.last_rise))
                    break
                wr(clk, 1)
                self.rises += 1
                self.last_rise = t
                await wait_until(t + TREF_PS / 2)
                wr(clk, 0)
                self.k += 1


class Plant:
    def __init__(self, dut, ref, curve, seed=1, force_injection=False):
        self.dut, self.ref, self.curve = dut, ref, curve
        kt = curve["kt_rel_per_v"]          # one gain, or one a band (a measured curve): the ring's frequency reads
        kt = max(kt.values()) if isinstance(kt, dict) else kt   # the curve's own by band; here it only fills the params
        self.p = mdll.LoopParams(n=8, f0_hz=800e6, kt_rel_per_v=float(kt), icp_up_a=160e-6,
                                 icp_dn_a=160e-6, c_loop_f=2e-12, t_ov_s=0.3e-9, vmid_v=float(curve["vmid_v"]),
                                 vctrl_lo_v=0.5, vctrl_hi_v=1.3).validate()
        self.vctrl = self.p.vmid_v
        self.force_injection = force_injection   # DR-1 case: injection on whatever inj_en says
        self.dither = False
        self.rng = random.Random(seed)
        self.comparisons = []       # (time, e_ps, injected) of each PFD comparison with loop_en high
        self.divout_edges = 0
        self._win = dut.u_smp.win
        self._wcnt = dut.u_smp.wcnt
        self._end_done = True
        self._win_last = 0
        self._f_cache = {}

    def f_ring_hz(self, vctrl=None):
        """The ring's frequency at the DUT's band and code (vctrl: the plant's, or the one given); cached."""
        d = self.dut
        key = (rd(d.band), rd(d.code), self.vctrl if vctrl is None else vctrl)
        f = self._f_cache.get(key)
        if f is None:
            f = mdll.ring_freq_hz(self.curve, key[0], key[1], key[2])
            if len(self._f_cache) > 100000:
                self._f_cache.clear()
            self._f_cache[key] = f
        return f

    def set_curve(self, curve):
        self.curve = curve
        self._f_cache = {}

    def _running(self):
        return rd(self.dut.en) == 1 and rd(self.dut.start_n) == 1

    def _compare(self, t_fb, t_edge, injected, period_ps):
        """The PFD's comparison at this N-th edge, the pump's charge and pd_wide."""
        d, p = self.dut, self.p
        if rd(d.loop_en) != 1:
            return
        e_ps = t_fb - t_edge
        if injected:
            up_s, dn_s = mdll.pfd_pulses_s(p, e_ps * 1e-12)
            wide = abs(e_ps) > PD_WIDE_PS
        else:
            width = p.window_frac * period_ps * 1e-12 + p.t_ov_s
            up_s, dn_s = (0.0, width) if e_ps > 0 else (width, 0.0)
            wide = True
        if rd(d.hold_mid) != 1:
            self.vctrl = min(p.vdd_v, max(0.0, self.vctrl + mdll.charge_v(p, self.vctrl, up_s, dn_s)))
        wr(d.pd_wide, int(wide))
        self.comparisons.append((now_ps(), e_ps, injected))

    async def run(self):
        d = self.dut
        wr(d.div_clk, 0)
        wr(d.pd_wide, 0)
        while True:
            if rd(d.hold_mid) == 1:
                self.vctrl = self.p.vmid_v
            if not self._running():
                await First(RisingEdge(d.start_n), RisingEdge(d.en), Timer(1, "us"))
                continue
            # the counter is released by a flop at the next reference rising edge; the ring starts on it
            await RisingEdge(d.clk_ref)
            t_start = now_ps()
            while self._running():
                if rd(d.hold_mid) == 1:
                    self.vctrl = self.p.vmid_v
                n = NDIV[rd(d.nsel)]
                period = 1e12 / self.f_ring_hz()
                t_fb = t_start + n * period
                t_edge, injected = t_fb, False
                if self.force_injection or rd(d.inj_en) == 1:
                    t_ref = self.ref.nearest_rise(t_fb)
                    if t_ref is not None and abs(t_fb - t_ref) <= self.p.window_frac * period:
                        t_edge, injected = t_ref, True
                await wait_until(t_edge)
                if not self._running():
                    break
                self._compare(t_fb, t_edge, injected, period)
                t_start = t_edge
                self.divout_edges += 1
                await self._divout_pulse(t_edge, n * period)

    async def _divout_pulse(self, t_edge, div_period):
        """divout high for half a division (dithered near the sampler's window edges)."""
        d = self.dut
        action = "plain"
        win = rd(self._win)
        if self.dither:
            if win == 1 and self._win_last == 0:
                # the window's opening edge lands one divout cycle late, or on time: one edge fewer, or none
                self._end_done = False
                if self.rng.random() < 0.5:
                    action = "drop"
            elif win == 1 and not self._end_done and rd(self._wcnt) >= 254:
                # its closing edge (two reference cycles on) lands one divout cycle late, or on time: one more
                self._end_done = True
                if self.rng.random() < 0.5:
                    action = "extra"
        self._win_last = win
        if action == "drop":
            return
        wr(d.div_clk, 1)
        if action == "extra":
            await wait_until(t_edge + div_period / 8)
            wr(d.div_clk, 0)
            await wait_until(t_edge + 2 * div_period / 8)
            wr(d.div_clk, 1)
            await wait_until(t_edge + 3 * div_period / 8)
        else:
            await wait_until(t_edge + div_period / 2)
        wr(d.div_clk, 0)
