"""Draws the datasheet's plots (docs/img/*.png) from the schematic runs.

Reads the data that the benches wrote in their run folders, so run first:
    signoff sim signoff/gerca.toml ac
    signoff sim signoff/gerca.toml ook --corner tt
    signoff sim signoff/gerca.toml settle --corner tt
then `make plots` (or `python3 tools/plots.py eye wander` for some). Every PNG it writes says in its title which bench, corner
and netlist (schematic) it comes from.
"""
import os
import sys
import time

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import gerca_bench as gb  # noqa: E402
import make_ook_stimulus as stim  # noqa: E402

RUNS = os.path.join(ROOT, "build", "signoff")
OUT = os.path.join(ROOT, "docs", "img")


def run_file(sim, bench, folder, name):
    path = os.path.join(RUNS, "gerca.sim." + sim, "spec", bench, folder, name)
    if not os.path.isfile(path):
        raise gb.MeasureError("no %s: run `signoff sim signoff/gerca.toml %s` first" % (path, bench))
    return path


def plot_ac():
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=90)
    for corner in ("tt", "ss_cold", "ff_hot"):
        d = gb.read_wrdata(run_file("ac", "ac", corner, "ac_zt.txt"), ncols=3)
        z = np.abs(gb.complex_columns(d, 1))
        ax.semilogx(d[:, 0], 20 * np.log10(z), label=corner)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|Zt| (dBohm)")
    ax.set_ylim(40, 75)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend()
    ax.set_title("Differential transimpedance, 4 nF photodiode (bench ac, schematic)", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "zt.png"))


def plot_eye():
    d = gb.read_wrdata(run_file("ook", "ook", "tt", "ook.txt"), ncols=2)
    t, v = d[:, 0], d[:, 1]
    bits = stim.bits()
    pct, errors, delay = gb.eye(t, v, bits, stim.T_BURST, stim.T_BIT)
    fig, ax = plt.subplots(figsize=(5, 3.6), dpi=90)
    start = stim.T_BURST + delay * stim.T_BIT - stim.T_BIT
    for k in range(len(bits) - 2):
        t0 = start + k * stim.T_BIT
        sel = (t >= t0) & (t <= t0 + 2 * stim.T_BIT)
        ax.plot((t[sel] - t0) * 1e9, v[sel] * 1e3, color="tab:blue", lw=0.4, alpha=0.5)
    ax.axvline(stim.T_BIT * 1e9, color="k", lw=0.6, ls="--")
    ax.set_xlabel("time (ns), eye centre at 20 ns")
    ax.set_ylabel("outp - outn (mV)")
    date = time.strftime("%Y-%m-%d", time.gmtime(os.path.getmtime(run_file("ook", "ook", "tt", "ook.txt"))))
    ax.set_title("50 Mb/s PRBS15, %d bits with its runs of 15 and 14, 20 uA over 100 uA,\n"
                 "tt, schematic (signoff sim ... ook --corner tt, %s): eye %.1f %%, %d errors"
                 % (len(bits), date, pct, errors), fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "eye.png"))


def plot_wander():
    """Each bit's sample at the eye centre over the burst: the baseline
    wander of the ALC high-pass under the PRBS15 runs."""
    path = run_file("ook", "ook", "tt", "ook.txt")
    d = gb.read_wrdata(path, ncols=2)
    t, v = d[:, 0], d[:, 1]
    bits = np.asarray(stim.bits())
    pct, errors, delay = gb.eye(t, v, bits, stim.T_BURST, stim.T_BIT)
    s = np.interp(stim.T_BURST + (np.arange(bits.size) + delay) * stim.T_BIT, t, v) * 1e3
    k = np.arange(bits.size)
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=90)
    ax.plot(k[bits == 1], s[bits == 1], ".", ms=1.5, color="tab:red", label="ones")
    ax.plot(k[bits == 0], s[bits == 0], ".", ms=1.5, color="tab:blue", label="zeros")
    ax.axvspan(stim.LEAD, stim.LEAD + 29, color="0.85", label="runs of 15 ones, 14 zeros")
    ax.axhline(0, color="k", lw=0.6)
    ax.set_xlabel("bit of the burst")
    ax.set_ylabel("outp - outn at eye centre (mV)")
    ax.legend(fontsize=7, loc="lower left", markerscale=4)
    date = time.strftime("%Y-%m-%d", time.gmtime(os.path.getmtime(path)))
    ax.set_title("Samples at the eye centre, PRBS15 burst, tt, schematic\n"
                 "(signoff sim ... ook --corner tt, %s): eye %.1f %%, %d errors" % (date, pct, errors), fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "wander.png"))


def plot_enable():
    d = gb.read_wrdata(run_file("settle", "settle", "tt_iamb_0.0002", "settle.txt"), ncols=4)
    t = d[:, 0] * 1e6
    fig, ax = plt.subplots(2, 1, figsize=(6, 4.2), dpi=90, sharex=True)
    ax[0].plot(t, d[:, 1] * 1e3)
    ax[0].set_ylabel("outp - outn (mV)")
    ax[0].grid(True, alpha=0.3)
    ax[1].plot(t, d[:, 3])
    ax[1].set_ylabel("vctl (V)")
    ax[1].set_xlabel("time (us); EN rises at 1 us")
    ax[1].grid(True, alpha=0.3)
    ax[0].set_title("Enable with 200 uA of ambient, tt (bench settle, schematic)", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "enable.png"))


PLOTS = {"zt": plot_ac, "eye": plot_eye, "wander": plot_wander, "enable": plot_enable}


def main():
    """All plots, or those named: python3 tools/plots.py eye"""
    names = sys.argv[1:] or list(PLOTS)
    unknown = [n for n in names if n not in PLOTS]
    if unknown:
        raise gb.MeasureError("no plot named %s (plots: %s)" % (", ".join(unknown), ", ".join(PLOTS)))
    os.makedirs(OUT, exist_ok=True)
    for n in names:
        PLOTS[n]()


if __name__ == "__main__":
    gb.main_guard(main)
