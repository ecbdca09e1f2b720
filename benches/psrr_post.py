# ---------------------------------------------------------------------------
# psrr_post.py: supply rejection at 1 and 30 MHz
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gerca_bench as gb  # noqa: E402

# |outp - outn| per volt of vcc, in dB; lower is better
FREQS = [(1e6, "psrr_1mhz_db"), (30e6, "psrr_30mhz_db")]


def main():
    data = gb.read_wrdata(os.path.join(gb.env("SIGNOFF_DIR"), "psrr.txt"), ncols=9)
    if not ((data[:, 0] == data[:, 3]).all() and (data[:, 0] == data[:, 6]).all()):
        raise gb.MeasureError("psrr.txt: the vectors have different frequencies")
    vdiff, vsup = gb.complex_columns(data, 1), gb.complex_columns(data, 4)
    for f, name in FREQS:
        gb.report(name, gb.supply_gain_db(data[:, 0], vdiff, vsup, f))
    # ripple at the input, which the photodiode turns into a current
    gb.report("in_1mhz_db", gb.supply_gain_db(data[:, 0], gb.complex_columns(data, 7), vsup, 1e6))


if __name__ == "__main__":
    gb.main_guard(main)
