# ---------------------------------------------------------------------------
# record_eye.py: eye of the model's OOK record
# ---------------------------------------------------------------------------
"""Eye of the model's OOK record.

Usage: python3 model/record_eye.py [RECORD] [--png PNG]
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


# the ook bench's eye: opening at the eye centre and errors at zero
def score(path):
    """(eye_pct, errors, sample_delay_bits) of a record file."""
    data = gb.read_wrdata(path, ncols=2)
    t, v = data[:, 0], data[:, 1]
    if t.size < 2 or t[-1] < stim.T_BURST + N_BITS * stim.T_BIT:
        raise gb.MeasureError("record %s ends at %g s, before the burst's %d bits end" % (path, t[-1], N_BITS))
    if np.any(np.diff(t) <= 0):
        raise gb.MeasureError("record %s: time does not increase" % path)
    return gb.eye(t, v, bits(), stim.T_BURST, stim.T_BIT)


def model_line(path):
    """The bench's "model: ..." line from run.log beside the record."""
    log = os.path.join(os.path.dirname(os.path.abspath(path)), "run.log")
    if not os.path.isfile(log):
        raise gb.MeasureError("no %s: the plot's title needs the model's parameters" % log)
    with open(log) as fh:
        for line in fh:
            if line.startswith("model: "):
                return line[len("model: "):].strip()
    raise gb.MeasureError("%s holds no \"model: \" line" % log)


# two bits' span around every bit, titled with the model's parameters from
# the run log beside the record
def plot(path, png):
    import time

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    params = model_line(path)
    data = gb.read_wrdata(path, ncols=2)
    t, v = data[:, 0], data[:, 1]
    b = bits()
    pct, errors, delay = gb.eye(t, v, b, stim.T_BURST, stim.T_BIT)
    fig, ax = plt.subplots(figsize=(5, 3.6), dpi=90)
    start = stim.T_BURST + delay * stim.T_BIT - stim.T_BIT
    for k in range(len(b) - 2):
        t0 = start + k * stim.T_BIT
        i0, i1 = np.searchsorted(t, [t0, t0 + 2 * stim.T_BIT])
        ax.plot((t[i0:i1] - t0) * 1e9, v[i0:i1] * 1e3, color="tab:green", lw=0.3, alpha=0.3)
    ax.axvline(stim.T_BIT * 1e9, color="k", lw=0.6, ls="--")
    ax.set_xlabel("time (ns), eye centre at 20 ns")
    ax.set_ylabel("outp - outn (mV)")
    date = time.strftime("%Y-%m-%d", time.gmtime(os.path.getmtime(path)))
    ax.set_title("Real-number model (make model, %s), %d bits of 50 Mb/s PRBS15,\n"
                 "20 uA over 100 uA: eye %.1f %%, %d errors\n%s"
                 % (date, len(b), pct, errors, params.replace(" fp1", "\nfp1")), fontsize=7)
    fig.tight_layout()
    fig.savefig(png)


def main():
    args = sys.argv[1:]
    png = None
    if "--png" in args:
        i = args.index("--png")
        if i + 1 >= len(args):
            raise gb.MeasureError("--png needs a file name")
        png = args[i + 1]
        del args[i:i + 2]
    if len(args) > 1:
        raise gb.MeasureError("usage: record_eye.py [RECORD] [--png PNG]")
    path = args[0] if args else os.path.join("build", "model", "record.txt")
    pct, errors, delay = score(path)
    gb.report("eye_pct", pct)
    print("errors = %d" % errors)
    gb.report("sample_delay_bits", delay)
    if png:
        plot(path, png)


if __name__ == "__main__":
    gb.main_guard(main)
