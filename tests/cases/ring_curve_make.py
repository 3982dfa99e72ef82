"""Writes the ring curves of the logic bench (tests/cases/ring_curve_*.json); run it from anywhere.

Each curve is in the form that the loop model's ring_freq_hz reads: the ring's frequency at vctrl = vmid for each
band at the codes listed (piecewise linear between them), and the relative gain (1/f) df/dvctrl. They are made here,
not measured:
- ring_curve_tt.json: the plan's frequency plan at tt: band 0 code 8 at 380 MHz, band 7 code 119 at 1.3 GHz, each
  band's codes 8..119 spanning 1.5 band steps (f ~ r^band (code + 55)^alpha, the DAC's base of 55 codes), gain 0.36 /V
  (the transistor ring's figure at tt, CI's loop bench).
- ring_curve_saturate.json: tt, but band 7 runs at 2.42 to 3.10 GHz over codes 16..112: counts of 1032 to 1322 at /6,
  which the 10-bit counter saturates at 1023 (DR-6). A wrapping counter would read 8, 85, 192, 298: a rising line
  through 600 MHz.
- ring_curve_noband.json: every band below 560 MHz, so no band reaches 600, 700 or 800 MHz (cal_fail).
"""
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1] / "model"))
import mdll  # noqa: E402
CODES = [8, 16, 48, 80, 112, 119]
F_LOW_HZ = 380e6                    # band 0, code 8
F_HIGH_HZ = 1300e6                  # band 7, code 119
K0 = 55                             # the DAC's base (codes)
SPAN = 1.5                          # band steps over codes 8..119
R = (F_HIGH_HZ / F_LOW_HZ) ** (1 / (7 + SPAN))             # one band step
ALPHA = SPAN * math.log(R) / math.log((119 + K0) / (8 + K0))


def f_plan(band, code, f_low=F_LOW_HZ):
    return f_low * R ** band * ((code + K0) / (8 + K0)) ** ALPHA


def curve(f_of, note):
    return {"_generated_by": "tests/cases/ring_curve_make.py", "_note": note, "vmid_v": 0.9, "codes": CODES,
            "kt_rel_per_v": 0.36,
            "f_hz": {str(b): [round(f_of(b, c)) for c in CODES] for b in range(8)}}


def texts():
    """{file name: JSON text} of every curve."""
    tt = curve(f_plan, "the plan's frequency plan at tt")
    sat = curve(f_plan, "tt, band 7 above the 10-bit counter's reach")
    sat["f_hz"]["7"] = [round(f) for f in (2.30e9, 2.42e9, 2.60e9, 2.85e9, 3.10e9, 3.16e9)]
    low = curve(lambda b, c: f_plan(b, c, f_low=160e6), "every band below 560 MHz: no band reaches N x 100 MHz")
    assert max(max(v) for v in low["f_hz"].values()) < 560e6
    return {f"ring_curve_{name}.json": mdll.curve_text(c) for name, c in [("tt", tt), ("saturate", sat), ("noband", low)]}


def main():
    for name, text in texts().items():
        (HERE / name).write_text(text)


if __name__ == "__main__":
    main()
