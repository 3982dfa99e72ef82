"""The preset calibration as the RTL (rtl/mdll_ctrl.sv) runs it, in the same integer arithmetic.

The sampler counts divout at /6 over 256 reference cycles, so a ring at f counts f / 6 * 256 / fref (600 MHz: 256,
2.34 MHz a count), in a 10-bit counter that saturates at 1023. Each band is sampled at the codes 16, 48, 80, 112.

Per band, the least-squares line through the four points (code x_i, count y_i), with x_i - 64 = 16 (-3, -1, 1, 3):
    Y = y0 + y1 + y2 + y3                 (the line's count at code 64 is Y / 4)
    S = -3 y0 - y1 + y2 + 3 y3            (the slope is S / 320 counts a code)
The target count for N is T = N * 256 / 6 (N x 100 MHz at /6), so the line reaches it at
    x = 64 + 80 (512 N - 3 Y) / (3 S)
and the code is 64 + d, d = num / den rounded half away from zero, num = 80 (512 N - 3 Y), den = 3 S:
    q = floor((2 |num| + den) / (2 den)),  d = +q or -q by the sign of num.
A band is discarded when its counts don't rise strictly with code (a dead ring, a flat or falling line) or when any
count sits at 1023 (the counter saturated, DR-6). For each N the band whose code lies within 8..119 and nearest 64
(least q) wins, the lower band on a tie; where no band does, that N has no preset (None: cal_fail for that N).
"""
import math
import numbers

CODES = (16, 48, 80, 112)   # the four sample codes of each band
BANDS = range(8)
COUNT_MAX = 1023            # the sampler's 10-bit saturating counter
CODE_LO, CODE_HI = 8, 119   # codes that calibration may choose
CAL_DIV = 6                 # the counter's division during calibration
WINDOW = 256                # reference cycles of a sampler window
NS = (6, 7, 8)


def count_of(f_ring_hz, fref_hz=100e6):
    """The sampler's count of a ring at f_ring_hz: floor(f_ring / 6 * 256 / fref), saturating at 1023.

    (The RTL's count is this or one more or less: the window's edges cross into the divout domain.)"""
    if isinstance(f_ring_hz, bool) or not isinstance(f_ring_hz, numbers.Real):
        raise ValueError(f"ring frequency {f_ring_hz!r} is not a number")
    f = float(f_ring_hz)
    if not math.isfinite(f) or f < 0:
        raise ValueError(f"ring frequency {f_ring_hz!r} is not a frequency")
    return min(COUNT_MAX, math.floor(f * WINDOW / (CAL_DIV * fref_hz)))


def _check(counts):
    """Counts as {band: (4 ints)}; anything else raises ValueError."""
    if not isinstance(counts, dict) or not counts:
        raise ValueError("counts must map band (0..7) to four counts")
    out = {}
    for band, cs in counts.items():
        if isinstance(band, bool) or not isinstance(band, numbers.Integral) or band not in BANDS:
            raise ValueError(f"band {band!r} is not 0..7")
        cs = tuple(cs)
        if len(cs) != len(CODES):
            raise ValueError(f"band {band}: {len(cs)} counts, not {len(CODES)}")
        for c in cs:
            if isinstance(c, bool) or not isinstance(c, numbers.Integral) or not 0 <= c <= COUNT_MAX:
                raise ValueError(f"band {band}: count {c!r} is not an integer 0..{COUNT_MAX}")
        out[int(band)] = tuple(int(c) for c in cs)
    return out


def band_usable(cs):
    """Counts rise strictly with code and none is saturated."""
    return all(b > a for a, b in zip(cs, cs[1:])) and COUNT_MAX not in cs


def line_sums(cs):
    """(Y, S): the sum of the counts and the slope sum -3 y0 - y1 + y2 + 3 y3."""
    y0, y1, y2, y3 = cs
    return y0 + y1 + y2 + y3, -3 * y0 - y1 + y2 + 3 * y3


def side_of_mid(cs, n):
    """+1 where the band's line reaches N x 100 MHz above code 64 (the ring slow at 64), -1 at or below it: the sign
    of code_offset's numerator (the benches' calibration walks step bands by it)."""
    return 1 if 512 * n - 3 * line_sums(cs)[0] > 0 else -1


def code_offset(cs, n):
    """The rounded offset d from code 64 where the band's line reaches N x 100 MHz, or None past 64 codes."""
    y_sum, s_sum = line_sums(cs)
    num = 80 * (512 * n - 3 * y_sum)
    den = 3 * s_sum                       # > 0 for a usable band (S >= 10)
    q = (2 * abs(num) + den) // (2 * den)
    if q >= 64:                           # the RTL's 6-bit divider gives up here
        return None
    return q if num >= 0 else -q


def band_code(cs, n):
    """(code, q) of one band for N, or None when the band is unusable or its code is outside 8..119."""
    if not band_usable(cs):
        return None
    d = code_offset(cs, n)
    if d is None or not CODE_LO <= 64 + d <= CODE_HI:
        return None
    return 64 + d, abs(d)


def calibrate(counts):
    """{6: (band, code) or None, 7: ..., 8: ...} from {band: four counts at codes 16, 48, 80, 112}."""
    counts = _check(counts)
    result = {}
    for n in NS:
        best = None                       # (q, band, code)
        for band in sorted(counts):
            bc = band_code(counts[band], n)
            if bc is not None and (best is None or bc[1] < best[0]):
                best = (bc[1], band, bc[0])
        result[n] = None if best is None else (best[1], best[2])
    return result


def line_freq_hz(cs, code, fref_hz=100e6):
    """The ring frequency that the band's fitted line predicts at a code (for reports, not used by the RTL)."""
    y_sum, s_sum = line_sums(cs)
    count = y_sum / 4 + s_sum / 320 * (code - 64)
    return count * CAL_DIV * fref_hz / WINDOW
