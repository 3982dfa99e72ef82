"""Measurements on simulated clock edges: frequency, duty, static phase error, reference spur, loop gain, settling.

The ring, outbuf and loop benches write waveforms with ngspice's `wrdata`; these functions turn them into the
figures of the specification. Times are in seconds unless a name ends in its unit (spe_ps, spur_dbc, bw_mhz).
Every function raises MeasureError with a plain message on garbled input (too few edges, NaN, backwards time, an
empty or cut file): it never returns a number for it.

    t, v = read_wrdata("loop.dat")                    # wrdata loop.dat v(clkout) v(ref)
    rise = crossings(t, v[0], vdd / 2)
    spe_ps = static_phase_error(rise, 8, crossings(t, v[1], vdd / 2), last=20)
    spur_dbc = ref_spur_dbc(rise[-161:], 8, 800e6)    # the last 20 reference cycles
"""
import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """Input that can't be measured: the message says what is wrong with it."""


# ---------------------------------------------------------------------------------------------- input checks

def _array(x, name, min_len=1):
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a sequence of numbers")
    if a.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D sequence, got shape {a.shape}")
    if len(a) < min_len:
        raise MeasureError(f"{name}: {len(a)} values, at least {min_len} needed")
    if not np.all(np.isfinite(a)):
        i = int(np.flatnonzero(~np.isfinite(a))[0])
        raise MeasureError(f"{name}: value {i} is {a[i]} (NaN or infinite)")
    return a


def _times(x, name, min_len=1, strict=True):
    """Times that never go backwards (strictly increasing for edges)."""
    a = _array(x, name, min_len)
    d = np.diff(a)
    bad = np.flatnonzero(d <= 0 if strict else d < 0)
    if len(bad):
        i = int(bad[0])
        raise MeasureError(f"{name}: time goes backwards at index {i + 1} ({a[i]:.6g} then {a[i + 1]:.6g} s)")
    return a


# ---------------------------------------------------------------------------------------------- waveforms

def read_wrdata(path, singlescale=None):
    """Columns of an ngspice `wrdata` file: (t, cols).

    wrdata writes a (time, value) pair of columns for each vector; with `set wr_singlescale` one time column then
    the values. With `set wr_vecnames` the first line holds the names, which tell the two layouts apart, and cols
    is keyed by them; else cols is keyed by position (0, 1, ...) and the layout is pairs unless singlescale=True.
    Lines starting with '#' or '*' are comments. The time columns of all pairs must agree."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise MeasureError(f"{path}: can't read ({e.strerror})")
    rows, names = [], None
    for no, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s[0] in "#*":
            continue
        fields = s.split()
        if not rows and names is None and not _is_number(fields[0]):
            names = fields
            continue
        try:
            row = [float(f) for f in fields]
        except ValueError:
            bad = next(f for f in fields if not _is_number(f))
            raise MeasureError(f"{path}:{no}: '{bad}' is not a number")
        if rows and len(row) != len(rows[0]):
            raise MeasureError(f"{path}:{no}: {len(row)} columns where line 1 of data has {len(rows[0])} (cut line?)")
        if not all(math.isfinite(v) for v in row):
            raise MeasureError(f"{path}:{no}: NaN or infinite value")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no data (empty file)")
    data = np.array(rows)
    ncol = data.shape[1]
    if singlescale is None:
        singlescale = bool(names) and (len(names) < 3 or names[2] != names[0])
    if singlescale:
        if ncol < 2:
            raise MeasureError(f"{path}: one column only, no vector")
        t, values = data[:, 0], [data[:, i] for i in range(1, ncol)]
        vnames = names[1:] if names else None
    else:
        if ncol % 2:
            raise MeasureError(f"{path}: {ncol} columns, not (time, value) pairs (cut file or single scale?)")
        t, values = data[:, 0], [data[:, i + 1] for i in range(0, ncol, 2)]
        for i in range(2, ncol, 2):
            if not np.array_equal(data[:, i], t):
                raise MeasureError(f"{path}: time column {i + 1} differs from column 1")
        vnames = names[1::2] if names else None
    if names is not None and len(names) != ncol:
        raise MeasureError(f"{path}: {len(names)} names for {ncol} columns")
    t = _times(t, f"{path}: time", min_len=2, strict=False)
    keys = vnames if vnames else range(len(values))
    return t, dict(zip(keys, values))


def _is_number(s):
    try:
        float(s)
        return True
    except ValueError:
        return False


def read_op_raw(path):
    """Node voltages of an operating point that ngspice wrote as an ASCII raw file (`set filetype=ascii`, `op`,
    `write FILE`): {node: volts}, lower-case node names without v() (xcore.vmid, vctrl). Currents are left out.
    A file with no voltage, a value missing, not a number or not finite raises MeasureError."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as e:
        raise MeasureError(f"{path}: can't read ({e.strerror})")
    nvar, names, kinds, values = None, [], [], []
    i = 0
    while i < len(lines):
        s = lines[i].strip()
        if s.lower().startswith("no. variables:"):
            nvar = int(s.split(":", 1)[1])
        elif s.lower().startswith("variables:"):
            if nvar is None:
                raise MeasureError(f"{path}: 'Variables:' before 'No. Variables:'")
            for j in range(nvar):
                f = lines[i + 1 + j].split()
                if len(f) < 3:
                    raise MeasureError(f"{path}:{i + 2 + j}: variable line '{lines[i + 1 + j].strip()}' cut")
                name = f[1].lower()
                names.append(name[2:-1] if name.startswith("v(") and name.endswith(")") else name)
                kinds.append(f[2].lower())
            i += nvar
        elif s.lower().startswith("values:"):
            words = " ".join(lines[i + 1:]).split()
            if not words:
                raise MeasureError(f"{path}: no values")
            words = words[1:]                                  # the point's index
            if len(words) < nvar:
                raise MeasureError(f"{path}: {len(words)} values for {nvar} variables (cut file?)")
            for w in words[:nvar]:
                if not _is_number(w.split(",")[0]):
                    raise MeasureError(f"{path}: value '{w}' is not a number")
                values.append(float(w.split(",")[0]))
            break
        i += 1
    if not values:
        raise MeasureError(f"{path}: no operating point (no 'Values:' section)")
    out = {n: v for n, k, v in zip(names, kinds, values) if k == "voltage"}
    if not out:
        raise MeasureError(f"{path}: no node voltage")
    bad = [n for n, v in out.items() if not math.isfinite(v)]
    if bad:
        raise MeasureError(f"{path}: {bad[0]} is not finite")
    return out


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level going up ("rise") or down ("fall"), linearly interpolated."""
    t = _times(t, "t", min_len=2, strict=False)
    v = _array(v, "v", min_len=2)
    if len(t) != len(v):
        raise MeasureError(f"t and v differ in length ({len(t)} and {len(v)})")
    if edge == "rise":
        i = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    elif edge == "fall":
        i = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


# ---------------------------------------------------------------------------------------------- clock figures

def frequency(edges, t0, t1):
    """Frequency in Hz from the rising edges inside [t0, t1]: (count - 1) periods over the first-to-last span."""
    e = _times(edges, "edges", min_len=0)
    e = e[(e >= t0) & (e <= t1)]
    if len(e) < 2:
        raise MeasureError(f"frequency: {len(e)} edges between {t0:.6g} and {t1:.6g} s, at least 2 needed")
    return (len(e) - 1) / (e[-1] - e[0])


def duty(rise, fall):
    """Duty cycle in % from matched edges: high time (rise to the next fall) over the period, whole cycles only."""
    r = _times(rise, "rise", min_len=2)
    f = _times(fall, "fall", min_len=1)
    k = np.searchsorted(f, r, side="right")           # index of the first fall after each rise
    if np.any(np.diff(k) != 1):
        raise MeasureError("duty: not one falling edge between each two rising edges (a missing edge?)")
    high = f[k[:-1]] - r[:-1]
    return 100.0 * high.sum() / (r[-1] - r[0])


def min_phase(rise, fall, t_from, t_to=None, t_lost=None):
    """The shortest high or low phase (s) of a clock from its rising and falling edges, over the edges from the first
    one at or after t_from (the output's enable) to t_to (default: the record's last edge): each phase between two
    neighbouring edges, so a pulse cut short anywhere in that span sets it. A pulse lost whole leaves a phase longer
    than the clock's period instead: with t_lost given (the period), each phase longer than t_lost counts as a pulse
    lost, whose high and low phases are 0 s long, so the shortest phase is then 0 at that phase's start. The edges
    must alternate, rise and fall; two of one kind in a row (a crossing lost or doubled), fewer than two edges in the
    span, or a time that goes backwards raises MeasureError. Returns (phase, time of the edge that starts it, the
    number of phases longer than t_lost)."""
    r = _times(rise, "rise", min_len=0)
    f = _times(fall, "fall", min_len=0)
    if not np.isfinite(t_from) or (t_to is not None and not np.isfinite(t_to)):
        raise MeasureError(f"min_phase: span {t_from!r} to {t_to!r} s is not finite")
    t = np.concatenate([r, f])
    kind = np.concatenate([np.ones(len(r)), np.zeros(len(f))])
    keep = (t >= t_from) & (t <= (np.inf if t_to is None else t_to))
    t, kind = t[keep], kind[keep]
    order = np.argsort(t, kind="stable")
    t, kind = t[order], kind[order]
    if len(t) < 2:
        raise MeasureError(f"min_phase: {len(t)} edges from {t_from:.6g} s, at least 2 needed")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("min_phase: a rising and a falling edge at the same time")
    if np.any(np.diff(kind) == 0):
        i = int(np.flatnonzero(np.diff(kind) == 0)[0])
        raise MeasureError(f"min_phase: two {'rising' if kind[i] else 'falling'} edges in a row at {t[i]:.6g} and "
                           f"{t[i + 1]:.6g} s (an edge lost or doubled)")
    ph = np.diff(t)
    lost = np.flatnonzero(ph > t_lost) if t_lost is not None else np.array([], dtype=int)
    if len(lost):
        return 0.0, float(t[lost[0]]), len(lost)
    i = int(np.argmin(ph))
    return float(ph[i]), float(t[i]), 0


# ---------------------------------------------------------------------------------------------- MDLL figures

def _groups(edges, n, ref_edges, last):
    """The output edges cut into groups of N periods, one group per reference cycle, the last `last` of them.

    A group starts at the first output edge after the reference edge plus the output's typical lag less half a
    period, so jitter can't move the cut. For a periodic (locked) pattern, which edge starts the group doesn't
    change the set of N periods. Each group must hold exactly N periods (the locked count)."""
    e = _times(edges, "edges", min_len=n + 1)
    ref = _times(ref_edges, "ref_edges", min_len=2)
    if last is not None and not (isinstance(last, (int, np.integer)) and last >= 1):
        raise MeasureError(f"last must be a count of reference cycles, not {last!r}")
    period = float(np.median(np.diff(e)))
    inside = ref[(ref >= e[0]) & (ref < e[-1])]
    if len(inside) == 0:
        raise MeasureError("no reference edge inside the output record")
    lag = e[np.searchsorted(e, inside)] - inside
    lag = np.angle(np.mean(np.exp(2j * np.pi * lag / period))) * period / (2 * np.pi)
    cut = ref + lag - period / 2
    cut = cut[(cut >= e[0]) & (cut < e[-1])]
    if len(cut) < 2:
        raise MeasureError(f"{len(cut)} reference edges inside the output record: at least 2 needed")
    starts = np.searchsorted(e, cut)
    counts = np.diff(starts)
    if last is not None:
        if last > len(counts):
            raise MeasureError(f"{len(counts)} whole reference cycles in the record, {last} asked for")
        starts, counts = starts[-last - 1:], counts[-last:]
    bad = np.flatnonzero(counts != n)
    if len(bad):
        k = int(bad[0])
        raise MeasureError(f"the reference cycle from {e[starts[k]]:.6g} s holds {counts[k]} output periods, "
                           f"not N = {n}: not locked")
    return [np.diff(e[i:i + n + 1]) for i in starts[:-1]]


def _spe_ps(groups, n):
    """spe = N/(N-1) x the largest deviation of any of the N periods from their mean, averaged over the cycles."""
    dev = [np.max(np.abs(p - p.mean())) for p in groups]
    return float(np.mean(dev)) * n / (n - 1) * 1e12


def static_phase_error(edges, n, ref_edges, last=None):
    """Static phase error in ps from rising output edges, over the last `last` reference cycles (all if None).

    If the injected edge is e early against the ring's own, one period of the N is short by e and the others share
    the mean: its deviation from the mean is e (N-1)/N, so N/(N-1) x the largest deviation gives back e."""
    if not isinstance(n, (int, np.integer)) or n < 2:
        raise MeasureError(f"N must be an integer of at least 2, not {n!r}")
    return _spe_ps(_groups(edges, n, ref_edges, last), n)


def static_phase_error_both(rise, fall, n, ref_edges, last=None):
    """Static phase error in ps on both edges: the larger of the figure on rising and on falling edges.

    A falling edge that the select window delays (DR-2) shows here even when the rising edges stay in place."""
    return max(static_phase_error(rise, n, ref_edges, last), static_phase_error(fall, n, ref_edges, last))


def tie(edges, n):
    """Time-interval error of the edges over a whole number K of reference cycles (K N periods), in s.

    The mean period is taken from the end points, which sit at the same phase of a periodic error, so the line
    removed is exact for a periodic TIE. Returns (tie, K)."""
    e = _times(edges, "edges", min_len=2 * n + 1)
    k = (len(e) - 1) // n
    e = e[-(k * n + 1):]
    i = np.arange(k * n)
    return e[:-1] - e[0] - i * (e[-1] - e[0]) / (k * n), k


def ref_spur_dbc(edges, n, fout):
    """Reference spur in dBc from the periodic TIE of the rising output edges.

    The TIE's component at f_ref = f_out / N has peak amplitude a (s); as phase that is beta = 2 pi f_out a (rad).
    Narrowband phase modulation puts J1(beta) / J0(beta) ~ beta / 2 in each sideband, so
    spur = 20 log10(beta / 2) = 20 log10(pi f_out a). The small-angle approximation reads low by beta^2 / 8
    relative: 0.01 dB at beta = 0.1 rad, a -26 dBc spur; far less at the -32 dBc row.
    A sawtooth of peak-to-peak e_s has a = e_s / pi (e_s / (N sin(pi/N)) sampled at N edges): about
    20 log10(f_out e_s), the plan's figure."""
    if not isinstance(n, (int, np.integer)) or n < 2:
        raise MeasureError(f"N must be an integer of at least 2, not {n!r}")
    if not (np.isfinite(fout) and fout > 0):
        raise MeasureError(f"fout must be a positive frequency, not {fout!r}")
    x, k = tie(edges, n)
    m = len(x)
    a = 2.0 / m * abs(np.sum(x * np.exp(-2j * np.pi * k * np.arange(m) / m)))
    if a == 0.0:
        return -math.inf
    return 20 * math.log10(math.pi * fout * a)


# ---------------------------------------------------------------------------------------------- loop figures

def _pulses(rise, fall, name):
    r = _times(rise, f"{name}_rise", min_len=1)
    f = _times(fall, f"{name}_fall", min_len=1)
    f = f[f > r[0]]                                   # the record may open inside a pulse
    if len(r) == len(f) + 1:
        r = r[:-1]                                    # ... or close inside one
    if len(r) != len(f) or len(r) == 0 or np.any(f <= r) or np.any(r[1:] <= f[:-1]):
        raise MeasureError(f"{name}: rising and falling edges don't pair into pulses")
    return r, f - r


def pulse_widths(rise, fall, name="pulse"):
    """(start, width) of each whole pulse of a signal from its rising and falling edges; a pulse cut by the record's
    start or end is left out."""
    return _pulses(rise, fall, name)


def pfd_pulses(up_rise, up_fall, dn_rise, dn_fall):
    """The PFD's pulses paired by cycle: (start, up width, dn width) as arrays, one row a comparison.

    A tri-state PFD gives one up and one dn pulse a comparison (the shorter one is the reset overlap t_ov); an up
    pulse and a dn pulse pair up when their rises are within half a cycle; the start is the earlier rise."""
    ur, uw = _pulses(up_rise, up_fall, "up")
    dr, dw = _pulses(dn_rise, dn_fall, "dn")
    if len(ur) != len(dr):
        raise MeasureError(f"{len(ur)} up pulses and {len(dr)} dn pulses: not one of each a cycle")
    if len(ur) > 1:
        half = np.median(np.diff(ur)) / 2
        if np.any(np.abs(ur - dr) >= half):
            raise MeasureError("an up pulse and its dn pulse are more than half a cycle apart")
    return np.minimum(ur, dr), uw, dw


def pfd_corrections(up_rise, up_fall, dn_rise, dn_fall):
    """Per reference cycle: up width minus dn width (s). A tri-state PFD gives one up and one dn pulse a cycle
    (the shorter one is the reset overlap t_ov); pulses pair up when their rises are within half a cycle."""
    _, uw, dw = pfd_pulses(up_rise, up_fall, dn_rise, dn_fall)
    return uw - dw


def fit_loop_gain(corrections, skip_first=1):
    """g from the geometric decay e[k+1] = (1 - g) e[k] of the per-cycle correction, by least squares.

    The line e[k+1] = (1 - g) e[k] + b is fitted; b takes up a settled offset (g times the final error)."""
    e = _array(corrections, "corrections", min_len=skip_first + 3)[skip_first:]
    x, y = e[:-1], e[1:]
    sxx = np.sum((x - x.mean()) ** 2)
    if sxx <= (1e-6 * np.max(np.abs(e))) ** 2 * len(x) or sxx == 0:
        raise MeasureError("corrections don't decay: nothing to fit a loop gain to")
    slope = np.sum((x - x.mean()) * (y - y.mean())) / sxx
    return float(1.0 - slope)


def bandwidth_mhz(g, fref):
    """f_bw = -ln(1 - g) f_ref / (2 pi), in MHz (architecture: loop equations); g in (0, 1)."""
    if not (np.isfinite(g) and 0 < g < 1):
        raise MeasureError(f"loop gain g = {g!r} is outside (0, 1): the loop doesn't decay monotonically")
    if not (np.isfinite(fref) and fref > 0):
        raise MeasureError(f"fref must be a positive frequency, not {fref!r}")
    return -math.log(1 - g) * fref / (2 * math.pi) / 1e6


def settle_time(times, errors, tol, final):
    """First time after which |error - final| stays within tol; raises if the last sample is still outside."""
    t = _times(times, "times", min_len=2)
    e = _array(errors, "errors", min_len=2)
    if len(t) != len(e):
        raise MeasureError(f"times and errors differ in length ({len(t)} and {len(e)})")
    if not (np.isfinite(tol) and tol > 0 and np.isfinite(final)):
        raise MeasureError(f"tol must be positive and final finite (tol {tol!r}, final {final!r})")
    out = np.flatnonzero(np.abs(e - final) > tol)
    if len(out) == 0:
        return float(t[0])
    if out[-1] == len(e) - 1:
        raise MeasureError(f"the error is still {e[-1]:.4g} at the end, outside {final:.4g} +- {tol:.4g}: not settled")
    return float(t[out[-1] + 1])
