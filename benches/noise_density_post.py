# ---------------------------------------------------------------------------
# noise_density_post.py: noise density at 1, 10 and 30 MHz
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gerca_bench as gb  # noqa: E402

FREQS = [(1e6, "in_1mhz_pa"), (10e6, "in_10mhz_pa"), (30e6, "in_30mhz_pa")]


def main():
    data = gb.read_wrdata(os.path.join(gb.env("SIGNOFF_DIR"), "noise_density.txt"), ncols=2)
    f, d = data[:, 0], data[:, 1]
    for fx, name in FREQS:
        gb.report(name, 1e12 * gb.noise_density(f, d, fx))
    # rms from 100 kHz to 30 MHz, to match the noise bench's own integral
    gb.report("in_rms_ua", 1e6 * gb.integrated_noise(f, d, 1e5, 30e6))


if __name__ == "__main__":
    gb.main_guard(main)
