# ---------------------------------------------------------------------------
# ac_post.py: transimpedance, bandwidth and peaking of the ac run
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gerca_bench as gb  # noqa: E402


def main():
    data = gb.read_wrdata(os.path.join(gb.env("SIGNOFF_DIR"), "ac_zt.txt"), ncols=3)
    zmid, bw, peak = gb.transimpedance(data[:, 0], gb.complex_columns(data, 1), f_mid=1e6)
    gb.report("zt_dbohm", zmid)
    gb.report("bw_mhz", bw / 1e6)
    gb.report("peaking_db", peak)


if __name__ == "__main__":
    gb.main_guard(main)
