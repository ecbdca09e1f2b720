"""Post-processing of the psrr bench: reads psrr.txt from $SIGNOFF_DIR.

Prints psrr_1mhz_db and psrr_30mhz_db: |outp - outn| per volt of vcc in dB
(20 log10 of the ratio; -60 dB is 1 mV of differential output per volt of
supply ripple, and lower is better)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gerca_bench as gb  # noqa: E402

FREQS = [(1e6, "psrr_1mhz_db"), (30e6, "psrr_30mhz_db")]


def main():
    data = gb.read_wrdata(os.path.join(gb.env("SIGNOFF_DIR"), "psrr.txt"), ncols=6)
    if not (data[:, 0] == data[:, 3]).all():
        raise gb.MeasureError("psrr.txt: the two vectors have different frequencies")
    vdiff, vsup = gb.complex_columns(data, 1), gb.complex_columns(data, 4)
    for f, name in FREQS:
        gb.report(name, gb.supply_gain_db(data[:, 0], vdiff, vsup, f))


if __name__ == "__main__":
    gb.main_guard(main)
