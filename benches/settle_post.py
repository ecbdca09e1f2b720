# ---------------------------------------------------------------------------
# settle_post.py: settling error 20 us after enable
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gerca_bench as gb  # noqa: E402

T_EN = 1.0e-6  # EN rising edge in benches/settle.sp


def main():
    data = gb.read_wrdata(os.path.join(gb.env("SIGNOFF_DIR"), "settle.txt"), ncols=4)
    t, vdiff = data[:, 0], data[:, 1]
    err = gb.settling_error(t, vdiff, T_EN + 20e-6, T_EN + 35e-6, T_EN + 40e-6)
    gb.report("error_mv", 1e3 * err)
    gb.report("settled_mv", 1e3 * gb.window_mean(t, vdiff, T_EN + 35e-6, T_EN + 40e-6))


if __name__ == "__main__":
    gb.main_guard(main)
