# ---------------------------------------------------------------------------
# plots.py: datasheet plots from signoff sim runs
# ---------------------------------------------------------------------------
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

sys.path.insert(0, os.path.join(ROOT, "tools"))
import dsfigures  # noqa: E402

# Run `signoff sim signoff/gerca.toml ac` (and ook, settle with --corner tt)
# before `make plots`. Every picture's title names its bench, corner, netlist
# (schematic or extracted core), command and date.
RUNS = os.path.join(ROOT, "build", "signoff")
OUT = os.path.join(ROOT, "doc", "img")


# None: the default folders of signoff sim, build/signoff/gerca.sim.BENCH;
# else a folder holding tools/dsfigures.py's runs, one folder a run name
RUNS_DIR = None


def run_folder(sim):
    if RUNS_DIR is None:
        return os.path.join(RUNS, "gerca.sim." + sim)
    return os.path.join(RUNS_DIR, sim)


def run_file(sim, bench, folder, name):
    path = os.path.join(run_folder(sim), "spec", bench, folder, name)
    if not os.path.isfile(path):
        raise gb.MeasureError("no %s: run `signoff sim signoff/gerca.toml %s` first" % (path, bench))
    return path


def run_words(sim, path):
    """'extracted core, 2026-12-23' or 'schematic, ...': how the run
    simulated the core (from its netlists folder) and the data's date."""
    try:
        net = dsfigures.netlist_word(run_folder(sim))
    except dsfigures.FigureError as err:
        raise gb.MeasureError(str(err))
    date = time.strftime("%Y-%m-%d", time.gmtime(os.path.getmtime(path)))
    return net, date


def save(fig, name):
    path = os.path.join(OUT, name)
    fig.savefig(path)
    plt.close(fig)
    if os.path.getsize(path) > 100_000:
        raise gb.MeasureError("%s is %d bytes, over 100 kB" % (path, os.path.getsize(path)))


def plot_ac():
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=90)
    for corner in ("tt", "ss_cold", "ff_hot"):
        path = run_file("ac", "ac", corner, "ac_zt.txt")
        net, date = run_words("ac", path)
        d = gb.read_wrdata(path, ncols=3)
        z = np.abs(gb.complex_columns(d, 1))
        ax.semilogx(d[:, 0], 20 * np.log10(z), label=corner)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|Zt| (dBohm)")
    ax.set_ylim(40, 75)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend()
    ax.set_title("Differential transimpedance, 4 nF photodiode, bench ac, %s\n"
                 "(signoff sim signoff/gerca.toml ac, %s)" % (net, date), fontsize=9)
    fig.tight_layout()
    save(fig, "zt.png")


def plot_eye():
    path = run_file("ook", "ook", "tt", "ook.txt")
    net, date = run_words("ook", path)
    d = gb.read_wrdata(path, ncols=2)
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
    ax.set_title("50 Mb/s PRBS15, %d bits with its runs of 15 and 14, 20 uA over 100 uA\n"
                 "tt, %s (signoff sim ... ook --corner tt, %s)\neye %.1f %%, %d errors"
                 % (len(bits), net, date, pct, errors), fontsize=8)
    fig.tight_layout()
    save(fig, "eye.png")


def plot_wander():
    """Each bit's sample at the eye centre over the burst: the baseline
    wander of the ALC high-pass under the PRBS15 runs."""
    path = run_file("ook", "ook", "tt", "ook.txt")
    net, date = run_words("ook", path)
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
    ax.set_title("Samples at the eye centre, PRBS15 burst, tt, %s\n"
                 "(signoff sim ... ook --corner tt, %s): eye %.1f %%, %d errors" % (net, date, pct, errors), fontsize=8)
    fig.tight_layout()
    save(fig, "wander.png")


def plot_enable():
    path = run_file("settle", "settle", "tt_iamb_0.0002", "settle.txt")
    net, date = run_words("settle", path)
    d = gb.read_wrdata(path, ncols=4)
    t = d[:, 0] * 1e6
    fig, ax = plt.subplots(2, 1, figsize=(6, 4.2), dpi=90, sharex=True)
    ax[0].plot(t, d[:, 1] * 1e3)
    ax[0].set_ylabel("outp - outn (mV)")
    ax[0].grid(True, alpha=0.3)
    ax[1].plot(t, d[:, 3])
    ax[1].set_ylabel("vctl (V)")
    ax[1].set_xlabel("time (us); EN rises at 1 us")
    ax[1].grid(True, alpha=0.3)
    ax[0].set_title("Enable with 200 uA of ambient, tt (bench settle, %s, %s)" % (net, date), fontsize=9)
    fig.tight_layout()
    save(fig, "enable.png")


def plot_rin_temp():
    """Input resistance against temperature at the three corners, from the
    rin runs of tools/dsfigures.py (needs --runs)."""
    if RUNS_DIR is None:
        raise gb.MeasureError("rin_temp reads tools/dsfigures.py's runs: give --runs build/ds")
    runs, nets, dates = {}, set(), set()
    try:
        for c in dsfigures.CORNERS:
            log = os.path.join(RUNS_DIR, "rin_%s.log" % c)
            runs[c], head = dsfigures.read_log(log, "rin")
            nets.add(dsfigures.netlist_word(os.path.join(RUNS_DIR, "rin_" + c)))
            dates.add(head["when"][:10])
        table = dsfigures.rin_table(runs)
    except dsfigures.FigureError as err:
        raise gb.MeasureError(str(err))
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=90)
    for c in dsfigures.CORNERS:
        ax.plot(dsfigures.TEMPS, [table[c][t] for t in dsfigures.TEMPS], "o-", label=c)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("Rin at 1 MHz (ohm)")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    ax.set_title("Input resistance of the core, bench rin, %s\n(signoff sim signoff/core.toml rin "
                 "--corner C --at temp=-40,27,85, %s)" % (", ".join(sorted(nets)), ", ".join(sorted(dates))), fontsize=8)
    fig.tight_layout()
    save(fig, "rin_temp.png")


def plot_noise():
    """Input-referred noise density at tt, 100 kHz to 100 MHz."""
    path = run_file("noise_density", "noise_density", "tt", "noise_density.txt")
    net, date = run_words("noise_density", path)
    d = gb.read_wrdata(path, ncols=2)
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=90)
    ax.loglog(d[:, 0], d[:, 1] * 1e12)
    for f in (1e6, 10e6, 30e6):
        ax.plot(f, 1e12 * gb.noise_density(d[:, 0], d[:, 1], f), "o", color="tab:red", ms=4)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input-referred noise (pA/sqrt(Hz))")
    ax.grid(True, which="both", alpha=0.3)
    ax.set_title("Input-referred noise density, tt, bench noise_density, %s\n"
                 "(signoff sim signoff/gerca.toml noise_density --corner tt, %s)" % (net, date), fontsize=8)
    fig.tight_layout()
    save(fig, "noise.png")


def plot_psrr():
    """Differential output per volt of vcc at the three corners, from the
    psrr runs, with the input's own ripple at tt."""
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=90)
    for corner in ("tt", "ss_cold", "ff_hot"):
        path = run_file("psrr", "psrr", corner, "psrr.txt")
        net, date = run_words("psrr", path)
        d = gb.read_wrdata(path, ncols=9)
        ratio = np.abs(gb.complex_columns(d, 1)) / np.abs(gb.complex_columns(d, 4))
        ax.semilogx(d[:, 0], 20 * np.log10(ratio), label="outp - outn, " + corner)
        if corner == "tt":
            vin = np.abs(gb.complex_columns(d, 7)) / np.abs(gb.complex_columns(d, 4))
            ax.semilogx(d[:, 0], 20 * np.log10(vin), "k--", lw=0.8, label="v(in), tt")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("per volt of vcc (dB)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    ax.set_title("Supply to differential output, bench psrr, %s\n"
                 "(signoff sim signoff/gerca.toml psrr, %s)" % (net, date), fontsize=8)
    fig.tight_layout()
    save(fig, "psrr.png")


PLOTS = {"zt": plot_ac, "eye": plot_eye, "wander": plot_wander, "enable": plot_enable,
         "rin_temp": plot_rin_temp, "noise": plot_noise, "psrr": plot_psrr}


def main(argv=None):
    """All plots, or those named: python3 tools/plots.py [--runs DIR] eye"""
    global RUNS_DIR
    args = list(sys.argv[1:] if argv is None else argv)
    if args[:1] == ["--runs"]:
        if len(args) < 2:
            raise gb.MeasureError("--runs needs a folder")
        RUNS_DIR = os.path.join(ROOT, args[1])
        if not os.path.isdir(RUNS_DIR):
            raise gb.MeasureError("no run folder %s" % RUNS_DIR)
        args = args[2:]
    names = args or [n for n in PLOTS if RUNS_DIR is not None or n not in ("rin_temp", "noise", "psrr")]
    unknown = [n for n in names if n not in PLOTS]
    if unknown:
        raise gb.MeasureError("no plot named %s (plots: %s)" % (", ".join(unknown), ", ".join(PLOTS)))
    os.makedirs(OUT, exist_ok=True)
    for n in names:
        PLOTS[n]()


if __name__ == "__main__":
    gb.main_guard(main)
