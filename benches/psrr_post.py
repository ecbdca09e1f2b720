# ---------------------------------------------------------------------------
# psrr_post.py: supply rejection at 1 and 30 MHz and the worst in band
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gerca_bench as gb  # noqa: E402
import numpy as np  # noqa: E402

# |outp - outn| per volt of vcc, in dB; lower is better
FREQS = [(1e6, "psrr_1mhz_db"), (30e6, "psrr_30mhz_db")]
# band of the psrr row: the worst point in it, with its frequency
BAND = (100e3, 30e6)


def worst_in_band(freq, vdiff, vsup, f1, f2):
    """Largest differential output per volt of supply (dB) over [f1, f2] and
    its frequency: the sweep's points inside the band plus both band edges
    (interpolated). A sweep that does not cover the band raises MeasureError."""
    freq = np.asarray(freq, dtype=float)
    if freq.size < 2 or freq.min() > f1 * (1 + 1e-9) or freq.max() < f2 * (1 - 1e-9):
        raise gb.MeasureError("the sweep does not cover %g-%g Hz" % (f1, f2))
    spots = [f1, f2] + [f for f in freq if f1 < f < f2]
    gains = [(gb.supply_gain_db(freq, vdiff, vsup, f), f) for f in spots]
    return max(gains)


def main():
    data = gb.read_wrdata(os.path.join(gb.env("SIGNOFF_DIR"), "psrr.txt"), ncols=9)
    if not ((data[:, 0] == data[:, 3]).all() and (data[:, 0] == data[:, 6]).all()):
        raise gb.MeasureError("psrr.txt: the vectors have different frequencies")
    vdiff, vsup = gb.complex_columns(data, 1), gb.complex_columns(data, 4)
    for f, name in FREQS:
        gb.report(name, gb.supply_gain_db(data[:, 0], vdiff, vsup, f))
    worst, fworst = worst_in_band(data[:, 0], vdiff, vsup, *BAND)
    gb.report("psrr_worst_db", worst)
    gb.report("psrr_worst_mhz", fworst / 1e6)
    # ripple at the input, which the photodiode turns into a current
    gb.report("in_1mhz_db", gb.supply_gain_db(data[:, 0], gb.complex_columns(data, 7), vsup, 1e6))


if __name__ == "__main__":
    gb.main_guard(main)
