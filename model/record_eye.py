"""Eye of the model's OOK record (build/model/record.txt by default).

The record is "t vdiff" at every step of the model bench (model/tb_gerca.sv):
4,000 bits of the PRBS15 from the ook bench's start, the burst from the ook
bench's T_BURST at its T_BIT. The eye is the ook bench's (gerca_bench.eye):
eye_pct, the vertical opening at the eye centre as a share of the settled
swing, and errors, the bits on the wrong side of zero there. A missing,
garbled or short record exits non-zero.

    python3 model/record_eye.py [RECORD]
"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import gerca_bench as gb  # noqa: E402
import make_ook_stimulus as stim  # noqa: E402

N_BITS = 4000   # the model bench's burst length (tb_gerca.sv N_BITS)


def bits():
    """The record's bits: the ook bench's PRBS15 from its start, 4,000 long."""
    return gb.prbs15(N_BITS, stim.START)


def score(path):
    """(eye_pct, errors, sample_delay_bits) of a record file."""
    data = gb.read_wrdata(path, ncols=2)
    t, v = data[:, 0], data[:, 1]
    if t.size < 2 or t[-1] < stim.T_BURST + N_BITS * stim.T_BIT:
        raise gb.MeasureError("record %s ends at %g s, before the burst's %d bits end" % (path, t[-1], N_BITS))
    if np.any(np.diff(t) <= 0):
        raise gb.MeasureError("record %s: time does not increase" % path)
    return gb.eye(t, v, bits(), stim.T_BURST, stim.T_BIT)


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "model", "record.txt")
    pct, errors, delay = score(path)
    gb.report("eye_pct", pct)
    print("errors = %d" % errors)
    gb.report("sample_delay_bits", delay)


if __name__ == "__main__":
    gb.main_guard(main)
