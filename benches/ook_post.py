# ---------------------------------------------------------------------------
# ook_post.py: eye opening and errors of the ook run
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gerca_bench as gb  # noqa: E402
import make_ook_stimulus as stim  # noqa: E402


def main():
    data = gb.read_wrdata(os.path.join(gb.env("SIGNOFF_DIR"), "ook.txt"), ncols=2)
    pct, errors, delay = gb.eye(data[:, 0], data[:, 1], stim.bits(), stim.T_BURST, stim.T_BIT)
    gb.report("eye_pct", pct)
    print("errors = %d" % errors)
    gb.report("sample_delay_bits", delay)


if __name__ == "__main__":
    gb.main_guard(main)
