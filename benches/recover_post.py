# ---------------------------------------------------------------------------
# recover_post.py: overload recovery time of the recover run
# ---------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gerca_bench as gb  # noqa: E402

T_EN = 1.0e-6        # EN rising edge in benches/recover.sp
T_OV = 25.0e-6       # overload start
T_OV_LEN = 4.0e-6    # overload length (200 periods of 20 ns)
BAND = 20e-3         # back within 20 mV of the settled value
HOLD = 10e-6         # the record must end at least 10 us after the output is back


def measure(t, vdiff):
    """(recovery_s, settled_v, peak_v) of a recover bench record: the time
    from the overload's end until the output is back and stays within BAND,
    the output before the overload, and its largest distance from that."""
    settled = gb.window_mean(t, vdiff, T_OV - 4e-6, T_OV)
    rec = gb.recovery_time(t, vdiff, T_OV, T_OV + T_OV_LEN, settled, BAND, HOLD)
    sel = t >= T_OV
    return rec, settled, float(np.max(np.abs(vdiff[sel] - settled)))


def main():
    data = gb.read_wrdata(os.path.join(gb.env("SIGNOFF_DIR"), "recover.txt"), ncols=4)
    rec, settled, peak = measure(data[:, 0], data[:, 1])
    gb.report("recovery_us", 1e6 * rec)
    gb.report("settled_mv", 1e3 * settled)
    gb.report("peak_mv", 1e3 * peak)


if __name__ == "__main__":
    gb.main_guard(main)
