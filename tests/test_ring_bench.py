"""The ring bench's pure parts (benches/ring_bench.py): the bounds and times of a run, crossing counts, the
operating-point check (LR-7, the loop bench's check_op with each phase's vctrl range), the row figures (a stopped
ring withholds its rows), the band-order decision on known frequencies, and the scheduler with a stand-in worker
that answers from a table (no ngspice): a failed run withholds the rows that rest on it and fails the bench; a false
operating point withholds every row; a garbled or missing figure never passes.
"""
import json
import math
from pathlib import Path

import pytest

import ring_bench as rb
import corebench

VDD = 1.8
# A frequencies (MHz) at vmid of a design run of the band-order test (tt, build/run/hK/bands_tt): ordered bands
F8 = [314.17, 431.99, 533.67, 621.98, 700.0, 770.0, 830.0, 880.0]
F119 = [481.30, 668.37, 828.36, 965.67, 1080.0, 1180.0, 1260.0, 1330.0]
# a run's operating point as a worker returns it: every opnode at the transient's first point (a few of them here)
GOOD_OP = {"xcore.xbias.vb": 1.8, "xcore.xring.xd1.cs": 1e-9, "xcore.vmid": 0.8986, "vctrl": 0.8986,
           "xcore.vc": 0.80, **{k: v * 1.8 for k, v in corebench.RESET_STATE.items()}}
VC_STEP = {"B": -0.03, "A": 0.0, "C": 0.03}          # the chain's vc at a code: below A at 0.5 V, above at 1.3 V


def chain_op(code, phase):
    """GOOD_OP with the chain's vc of a code and phase (code 119 above code 8)."""
    return {**GOOD_OP, "xcore.vc": 0.75 + (0.05 if code > 64 else 0.0) + VC_STEP[phase],
            "vctrl": rb.FORCE_V.get(phase, GOOD_OP["vctrl"])}


def table(f8=F8, f119=F119, down=0.8, up=1.1):
    """f(band, code, phase) for every run: B at `down`, C at `up` times A."""
    t = {}
    for b in range(8):
        for k, fs in ((8, f8), (119, f119)):
            t[(b, k, "A")] = fs[b]
            t[(b, k, "B")] = None if fs[b] is None else fs[b] * down
            t[(b, k, "C")] = None if fs[b] is None else fs[b] * up
    return t


# --- bounds and times ----------------------------------------------------------------------------------------------

def test_bounds():
    assert rb.bounds("A", 0, 8) == (200.0, 500.0)
    assert rb.bounds("A", 0, 119, f8_band0=300.0) == pytest.approx((360.0, 660.0))
    assert rb.bounds("A", 3, 8, f_prev=600.0) == (600.0, 900.0)
    assert rb.bounds("B", 3, 8, f_a=600.0) == pytest.approx((360.0, 600.0))
    assert rb.bounds("C", 3, 8, f_a=600.0) == pytest.approx((600.0, 780.0))


def test_run_times():
    tst, tmx, tchk, dchk = rb.run_times(500.0, 1000.0)
    assert tst == pytest.approx(1.2e-9 + 24 / 500e6)
    assert tmx == pytest.approx(1 / (50 * 1000e6))       # 50 steps a period of fUB
    assert tchk == pytest.approx(1.2e-9 + 5 / 1000e6)    # the earliest 5th crossing
    assert dchk == pytest.approx(0.25 / 1000e6)
    # a run that ends at the 3rd crossing (the band-order test) pauses first at the earliest 3rd crossing; its stop
    # and step are the same
    tst3, tmx3, tchk3, dchk3 = rb.run_times(500.0, 1000.0, nrise=3)
    assert (tst3, tmx3, dchk3) == (tst, tmx, dchk)
    assert tchk3 == pytest.approx(1.2e-9 + 3 / 1000e6)


def test_rising_count_as_meas():
    assert rb.rising_count([-1, 1, -1, 1, 1, -1, 0.5]) == 3
    assert rb.rising_count([0, 1]) == 1                  # from 0 to above 0 counts
    assert rb.rising_count([-1, 0, -1]) == 0             # touching 0 does not
    assert rb.rising_count([1, 1, 1]) == 0


def test_crossings_counted_from_s2():
    # fb's crossings before S2's rise (the start's handover) are not counted; S2 never set: no index, so 0 crossings
    assert rb.rising_count([-1, 1, -1, 1, -1, 1], start=2) == 2
    assert rb.rising_count([-1, 1, -1, 1], start=0) == rb.rising_count([-1, 1, -1, 1])
    assert rb.s2_index([0.0, 0.1, 0.91, 1.8], VDD) == 2    # the first sample above VDD/2
    assert rb.s2_index([0.0, 0.9, 0.5], VDD) is None         # at VDD/2 exactly is not above it


def test_code_bits_and_commands():
    assert rb.code_bits(119, 7) == [1, 1, 1, 0, 1, 1, 1]
    cmds = rb.run_commands(5, 8, "B")
    assert "alter vp2 dc = vdd_v" in cmds and "alter vp1 dc = 0" in cmds and "alter vp0 dc = vdd_v" in cmds
    assert "alter vc3 dc = vdd_v" in cmds and "alter vc0 dc = 0" in cmds
    assert cmds[-3:] == ["alter vhold dc = 0", "alter rforce r = 1", "alter vforce dc = 0.5"]
    assert rb.run_commands(0, 8, "A")[-3] == "alter vhold dc = vdd_v"


# --- operating point (LR-7) ----------------------------------------------------------------------------------------

def fails(volts, phase="A"):
    return rb.op_check(volts, VDD, phase)[1]


def test_op_check():
    figs, f = rb.op_check(GOOD_OP, VDD, "A")
    assert f == []
    assert figs == dict(op_vmax_v=1.8, op_vmin_v=0.0, op_vmid_v=0.8986, op_vctrl_v=0.8986, op_logic_ok=1)
    assert fails({**GOOD_OP, "xcore.xsel.li": 1.8})                      # a latch in its other state (LR-7, logic)
    assert fails({**GOOD_OP, "xcore.vmid": -6.06})                       # the false point once met at ss
    assert fails({**GOOD_OP, "xcore.xbias.vb": VDD + 0.31})
    assert fails({**GOOD_OP, "xcore.xring.xd1.cs": -0.31})
    assert fails({**GOOD_OP, "vctrl": 0.4985}, "B")
    assert fails({**GOOD_OP, "vctrl": 0.4995}, "B") == []               # B forces 0.5 V: 1 mV of tolerance
    assert fails({**GOOD_OP, "vctrl": 1.3005}, "C") == []               # C forces 1.3 V
    assert fails({**GOOD_OP, "vctrl": 0.4995}, "A")                     # at vmid: the range itself
    assert fails({**GOOD_OP, "vctrl": 1.3015}, "C")


def test_op_check_is_the_loop_benchs_rule():
    # one rule (corebench.check_op): the messages name the node and the limits, less check_op's "operating point: "
    f = fails({**GOOD_OP, "xcore.xbias.vb": 57.4, "xcore.vmid": 1.2})
    assert len(f) == 2
    assert "outside the rails" in f[0] and "xcore.xbias.vb" in f[0]
    assert f[1].startswith("vmid 1.2 V outside 0.4 to 0.6 VDD")
    assert "outside the pump's compliance range 0.5 to 1.3 V" in fails({**GOOD_OP, "vctrl": 0.2})[0]


def result(volts, phase="A"):
    op, f = rb.op_check(volts, VDD, phase)
    return dict(op=op, op_fails=f, volts=volts)


def test_op_figures():
    res = {(0, 8, p): result(chain_op(8, p), p) for p in rb.PHASES}
    figs, f = rb.op_figures(res, VDD)
    assert figs["op_ok"] == 1 and not f
    assert figs["vctrl_min_v"] == 0.5 and figs["vctrl_max_v"] == 1.3
    assert figs["op_vmax_v"] == 1.8 and figs["vmid_min_frac"] == pytest.approx(0.8986 / VDD)
    figs, f = rb.op_figures({**res, (1, 8, "A"): result({**chain_op(8, "A"), "xcore.vmid": 1.2})}, VDD)
    assert figs["op_ok"] == 0 and f[0].startswith("band 1 code 8 run A: vmid 1.2 V")
    assert all("vmid" in x for x in f[1:])          # and vmid off the other band's: the chain's check (2 bands)
    assert figs["vmid_max_frac"] == pytest.approx(1.2 / VDD)
    assert rb.op_figures({}, VDD)[1]                                    # no run: no figure, a failure


# --- row figures ---------------------------------------------------------------------------------------------------

def test_row_figures_all_measured():
    t = table()
    rows = rb.row_figures(lambda b, k, p: t[(b, k, p)], 1)
    assert rows["fmin_mhz"] == F8[0] and rows["fmax_mhz"] == F119[7]
    assert rows["overlap_mhz"] == pytest.approx(min(h - l for h, l in zip(F119[:7], F8[1:])))
    assert rows["loop_range_pct"] == pytest.approx(10.0)                # up 10 %, down 20 %: the least


def test_stopped_ring_withholds_its_rows():
    t = table()
    t[(0, 8, "A")] = 0.0                                                  # band 0 code 8 stopped
    rows = rb.row_figures(lambda b, k, p: t[(b, k, p)], 1)
    assert "fmin_mhz" not in rows and "loop_range_pct" not in rows
    assert "fmax_mhz" in rows and "overlap_mhz" in rows                  # they rest on other points
    t = table()
    t[(7, 119, "B")] = 0.0                                                # stopped at 0.5 V
    rows = rb.row_figures(lambda b, k, p: t[(b, k, p)], 1)
    assert "loop_range_pct" not in rows and "fmax_mhz" in rows


def test_missing_or_garbled_point_withholds_rows():
    for bad in (None, math.nan, -1.0):
        t = table()
        t[(4, 8, "A")] = bad
        rows = rb.row_figures(lambda b, k, p: t[(b, k, p)], 1)
        assert "overlap_mhz" not in rows and "loop_range_pct" not in rows


def test_false_operating_point_withholds_every_row():
    t = table()
    assert rb.row_figures(lambda b, k, p: t[(b, k, p)], 0) == {}


# --- band order ----------------------------------------------------------------------------------------------------

def test_band_order_ordered():
    assert rb.band_order(list(enumerate(F8))) == []
    assert rb.band_order(list(enumerate(F119))) == []


def test_band_order_broken_by_the_band_bit_fault():
    # the fault ring_band_bit: bands 2 and 3 take the p2 leg, bands 4 and 5 lose it
    f = [314.0, 432.0, 717.0, 790.0, 450.0, 540.0, 830.0, 880.0]
    fails = rb.band_order(list(enumerate(f)))
    assert len(fails) == 1 and "band order broken" in fails[0]
    assert "band 4 450.00 MHz not above band 3 790.00 MHz" in fails[0]


def test_band_order_equal_or_stopped_or_missing_fails():
    f = list(F8)
    f[5] = f[4]                                                           # not strictly rising
    assert "band order broken" in rb.band_order(list(enumerate(f)))[0]
    f = list(F8)
    f[6] = 0.0                                                            # a stopped ring
    assert "band order broken" in rb.band_order(list(enumerate(f)))[0]
    f = list(F8)
    f[2] = math.nan                                                       # an unreadable figure
    assert "band order broken" in " ".join(rb.band_order(list(enumerate(f))))
    f = list(F8)
    f[7] = None                                                           # not measured
    assert rb.band_order(list(enumerate(f)))


def test_parse_figures_skips_garbled_lines():
    figs = rb.parse_figures("fmin_mhz = 3.141658e+02\nfmax_mhz = 1.2e3x\noverlap_mhz =\nnote: a = 1\n"
                            "loop_range_pct = nan\n")
    assert figs["fmin_mhz"] == pytest.approx(314.1658)
    assert "fmax_mhz" not in figs and "overlap_mhz" not in figs
    assert math.isnan(figs["loop_range_pct"])


# --- the scheduler, with a stand-in worker (no ngspice) -----------------------------------------------------------

def fake_worker(conn, folder, deck_path, nodes):
    """Answers each job from the table in the circuit file: {"b,k,p": MHz or "fail"}; checks the job's bounds."""
    t = json.loads(Path(deck_path).read_text())
    conn.send(("ready", VDD))
    while True:
        job = conn.recv()
        if job is None:
            return
        v = t[f"{job['band']},{job['code']},{job['phase']}"]
        if v == "fail":
            conn.send(("done", dict(ok=False, key=job["key"], error="SimError: Timestep too small", seconds=0.0)))
            continue
        volts = chain_op(job["code"], job["phase"])
        if (job["band"], job["code"], job["phase"]) == tuple(t.get("false_op", ())):
            volts["xcore.vmid"] = -6.06
        conn.send(("done", dict(ok=True, key=job["key"], f=float(v), volts=volts, nrise=job["nrise"], pauses=0,
                                tend=0.0, vdd=VDD, seconds=0.0, flb=job["flb"], fub=job["fub"])))


def run_fake(tmp_path, t, phases=rb.PHASES, false_op=None, **kw):
    """The runs from table t; false_op: the (band, code, phase) whose operating point has vmid at -6.06 V."""
    cells = {f"{b},{k},{p}": ("fail" if v == "fail" else (0.0 if v is None else v)) for (b, k, p), v in t.items()}
    text = json.dumps({**cells, "false_op": list(false_op or ())})
    make = kw.pop("make", rb.Ring)
    r = make("tt", tmp_path / "run", phases=phases, target=fake_worker, say=lambda s: None, **kw)
    return r.run(text=text, nodes=[])


def test_scheduler_good_run_prints_the_rows(tmp_path, capsys):
    r = run_fake(tmp_path, table())
    assert len(r.res) == 48 and not r.failed and not r.unrun
    assert {x["nrise"] for x in r.res.values()} == {rb.NRISE}            # every run of the bench: 3 periods
    # bounds: A of band 3 code 8 from band 2's A, A of band 0 code 119 from band 0 code 8
    assert (r.res[(3, 8, "A")]["flb"], r.res[(3, 8, "A")]["fub"]) == (F8[2], 1.5 * F8[2])
    assert r.res[(0, 119, "A")]["flb"] == pytest.approx(1.2 * F8[0])
    assert rb.ring_report(r, "tt") == 0
    figs = rb.parse_figures(capsys.readouterr().out)
    assert {"fmin_mhz", "fmax_mhz", "overlap_mhz", "loop_range_pct", "op_ok"} <= set(figs)


def test_scheduler_failed_run_withholds_and_fails(tmp_path, capsys):
    t = table()
    t[(5, 119, "A")] = "fail"
    r = run_fake(tmp_path, t)
    assert (5, 119, "A") in r.failed
    assert (6, 119, "A") in r.unrun and (5, 119, "B") in r.unrun       # their bounds rest on it
    assert rb.ring_report(r, "tt") == 1
    figs = rb.parse_figures(capsys.readouterr().out)
    assert "fmax_mhz" not in figs and "overlap_mhz" not in figs and "loop_range_pct" not in figs
    assert "fmin_mhz" in figs


def test_scheduler_stopped_ring_is_not_a_failed_simulation(tmp_path, capsys):
    t = table()
    t[(0, 8, "B")] = None                                                 # reads 0 MHz: stopped at 0.5 V
    r = run_fake(tmp_path, t)
    assert rb.ring_report(r, "tt") == 0
    figs = rb.parse_figures(capsys.readouterr().out)
    assert "loop_range_pct" not in figs and "fmin_mhz" in figs


def test_bands_pass_and_fail(tmp_path, capsys):
    r = run_fake(tmp_path / "good", table(), phases=("A",), workers=2, stop_on=rb.order_broken)
    assert rb.bands_report(r, "tt") == 0
    f = [314.0, 432.0, 717.0, 790.0, 450.0, 540.0, 830.0, 880.0]
    r = run_fake(tmp_path / "bad", table(f8=f), phases=("A",), workers=2, stop_on=rb.order_broken)
    assert rb.bands_report(r, "tt") == 1
    assert "band order broken" in capsys.readouterr().out
    t = table()
    t[(2, 8, "A")] = "fail"
    r = run_fake(tmp_path / "fail", t, phases=("A",), workers=2, stop_on=rb.order_broken)
    assert rb.bands_report(r, "tt") == 1
    assert "simulation failed" in capsys.readouterr().out


def test_scheduler_false_operating_point_withholds_every_row(tmp_path, capsys):
    r = run_fake(tmp_path, table(), false_op=(3, 119, "C"))
    assert rb.ring_report(r, "tt") == 0                                   # no failed simulation: the rows fail
    out = capsys.readouterr().out
    figs = rb.parse_figures(out)
    assert figs["op_ok"] == 0 and figs["vmid_min_frac"] == pytest.approx(-6.06 / VDD)
    assert not {"fmin_mhz", "fmax_mhz", "overlap_mhz", "loop_range_pct"} & set(figs)
    assert "note: false operating point: band 3 code 119 run C: vmid -6.06 V outside 0.4 to 0.6 VDD" in out


def test_bands_runs_as_the_command_makes_them(tmp_path, capsys):
    # bands_ring, as `bands` makes it: the 16 A runs only, two workers, each ended at the 3rd crossing
    r = run_fake(tmp_path, table(), phases=("A",), make=lambda c, f, **kw: rb.bands_ring(c, f, **{
        k: v for k, v in kw.items() if k != "phases"}))
    assert sorted(r.res) == sorted((b, k, "A") for b in range(8) for k in (8, 119))
    assert r.workers_n == 2 and {x["nrise"] for x in r.res.values()} == {rb.NRISE_BANDS} and rb.NRISE_BANDS == 3
    assert rb.bands_report(r, "tt") == 0
    f = [314.0, 432.0, 717.0, 790.0, 450.0, 540.0, 830.0, 880.0]
    r = run_fake(tmp_path / "bad", table(f8=f), phases=("A",), make=lambda c, f, **kw: rb.bands_ring(c, f, **{
        k: v for k, v in kw.items() if k != "phases"}))
    assert len(r.res) < 16                                                # it stops once the order is broken
    assert rb.bands_report(r, "tt") == 1 and "band order broken" in capsys.readouterr().out


def test_bands_false_operating_point_fails(tmp_path, capsys):
    r = run_fake(tmp_path, table(), phases=("A",), workers=2, stop_on=rb.order_broken, false_op=(2, 8, "A"))
    assert rb.bands_report(r, "tt") == 1
    assert "false operating point at band 2 code 8: vmid -6.06 V outside 0.4 to 0.6 VDD" in capsys.readouterr().out


def test_chain_fails():
    res = {(b, k, p): result(chain_op(k, p), p) for b in range(4) for k in rb.CODES for p in rb.PHASES}
    assert rb.chain_fails(res) == []
    # a band whose chain sits elsewhere inside the rails (as band 1 code 119 B's false state did in the CI run of
    # commit 8d616b3: vc 0.927 V against 0.818 V at the other bands): caught against the median of the bands
    bad = {**res, (1, 119, "B"): result({**chain_op(119, "B"), "xcore.vc": 0.9267}, "B")}
    f = rb.chain_fails(bad)
    assert any("band 1 code 119 run B: tuning chain off its state" in x and "xcore.vc" in x for x in f)
    assert any("band 1 code 119: vc 0.9267 V in run B not below" in x for x in f)      # and out of order
    assert rb.op_figures(bad, VDD)[0]["op_ok"] == 0
    # a chain node of vi off by more than 1 mV at one band
    res2 = {k: result({**r["volts"], "xcore.xvi.sb": 0.732}, k[2]) for k, r in res.items()}
    res2[(2, 8, "A")] = result({**res2[(2, 8, "A")]["volts"], "xcore.xvi.sb": 0.7345}, "A")
    assert [x for x in rb.chain_fails(res2) if "xcore.xvi.sb" in x][0].startswith("band 2 code 8 run A")
    # a run without its chain's nodes can't be checked: it fails
    res3 = {**res, (0, 8, "A"): dict(op={}, op_fails=[], volts={"vctrl": 0.9})}
    assert any("not read" in x for x in rb.chain_fails(res3))


def test_range_runs_the_vmid_points_and_prints_three_rows(tmp_path, capsys):
    """`range` (the crossings' bench): the 16 A runs, each to the 5th crossing, and fmin, fmax, overlap printed
    without loop_range (its B and C runs are not made)."""
    r = run_fake(tmp_path, table(), phases=("A",))
    assert len(r.res) == 16 and not r.failed and not r.unrun
    assert {x["nrise"] for x in r.res.values()} == {rb.NRISE}
    assert rb.ring_report(r, "tt") == 0
    out = capsys.readouterr().out
    figs = rb.parse_figures(out)
    assert {"fmin_mhz", "fmax_mhz", "overlap_mhz", "op_ok"} <= set(figs) and "loop_range_pct" not in figs
    assert "band 0 code 8: f at vmid: " in out and "0.5 V" not in out


def test_curve_runs_the_sample_codes_and_writes_the_model_form(tmp_path):
    """`curve`: the bench's 48 runs and the A runs at codes 16, 48, 80, 112; the curve holds every band at the six
    codes and kt from the reach runs, in the form that the loop model reads; a missing point gives no curve."""
    import mdll
    t = table()
    for b in range(8):
        for k in rb.CURVE_CODES:
            t[(b, k, "A")] = F8[b] + (F119[b] - F8[b]) * (k - 8) / 111
    r = run_fake(tmp_path / "good", t, extra_codes=rb.CURVE_CODES)
    assert len(r.res) == 48 + 32 and not r.failed
    c = rb.curve_json(r, "tt", "a test")
    assert c["codes"] == [8, 16, 48, 80, 112, 119] and set(c["f_hz"]) == {str(b) for b in range(8)}
    assert c["kt_rel_per_v"]["3"] == pytest.approx((1.1 - 0.8) / 0.8, abs=1e-4)
    assert mdll.ring_freq_hz(c, 2, 48, c["vmid_v"]) == pytest.approx(t[(2, 48, "A")] * 1e6, rel=1e-6)
    t[(5, 80, "A")] = None                                               # a stopped ring at one sample code
    r = run_fake(tmp_path / "stopped", t, extra_codes=rb.CURVE_CODES)
    assert rb.curve_json(r, "tt", "a test") is None
