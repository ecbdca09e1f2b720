#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dsfigures.py: datasheet measurements from signoff sim runs
# ---------------------------------------------------------------------------
"""The datasheet's measurements that no row limits, from signoff sim runs.

Usage: tools/dsfigures.py [-j 1] [--table-only] [--only RUN ...]
"""
import argparse
import datetime
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import crossings  # noqa: E402

OUT = "build/ds"                # one run folder a run name
DOC = "doc/measurements.md"
CORNERS = ["tt", "ss_cold", "ff_hot"]
TEMPS = [-40.0, 27.0, 85.0]

# name (run folder under OUT), configuration, bench, corners, --at settings
RUNS = [
    ("rin_tt", "signoff/core.toml", "rin", ["tt"], "temp=-40,27,85"),
    ("rin_ss_cold", "signoff/core.toml", "rin", ["ss_cold"], "temp=-40,27,85"),
    ("rin_ff_hot", "signoff/core.toml", "rin", ["ff_hot"], "temp=-40,27,85"),
    ("psrr", "signoff/gerca.toml", "psrr", CORNERS, None),
    ("recover", "signoff/gerca.toml", "recover", CORNERS, None),
    ("noise_density", "signoff/gerca.toml", "noise_density", ["tt"], None),
    ("ac", "signoff/gerca.toml", "ac", CORNERS, None),
    ("ook", "signoff/gerca.toml", "ook", ["tt"], None),
]


class FigureError(RuntimeError):
    """A figure that a table needs is missing or unreadable."""


def command(run, jobs):
    name, config, bench, corners, at = run
    cmd = ["signoff", "sim", config, bench, "--corner", ",".join(corners),
           "--out", os.path.join(OUT, name), "-j", str(jobs)]
    if at:
        cmd += ["--at", at]
    return cmd


def run_one(run, jobs):
    """One signoff sim; its output and exit status go to OUT/NAME.log."""
    cmd = command(run, jobs)
    os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
    start = time.time()
    proc = subprocess.run(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(ROOT, OUT, run[0] + ".log"), "w") as fh:
        fh.write("$ %s\n# %s, %.1f minutes\n%s" % (" ".join(cmd), datetime.datetime.now(datetime.timezone.utc)
                                                  .strftime("%Y-%m-%d %H:%M UTC"), (time.time() - start) / 60,
                                                  proc.stdout))
        fh.write("\nexit %d\n" % proc.returncode)
    print("%s: exit %d" % (run[0], proc.returncode), flush=True)
    return proc.returncode


# ---------------------------------------------------------------------------
# Reading the runs
# ---------------------------------------------------------------------------
def parse_where(where):
    """'ss_cold temp=-40.0 vdd=3.0' -> ('ss_cold', {'temp': -40.0, 'vdd': 3.0})."""
    words = where.split()
    if not words:
        raise FigureError("empty place in signoff's output")
    settings = {}
    for w in words[1:]:
        k, sep, v = w.partition("=")
        if not sep:
            raise FigureError("setting %r of %r is not NAME=VALUE" % (w, where))
        try:
            settings[k] = float(v)
        except ValueError:
            raise FigureError("setting %r of %r is not a number" % (w, where))
    return words[0], settings


def read_log(path, bench):
    """(figures, header) of one run's log: figures maps (corner, settings as
    a sorted tuple) to {figure: value}; header holds the command and date.
    A missing log, a non-zero exit or a failed run raises FigureError."""
    if not os.path.isfile(path):
        raise FigureError("no run log %s" % path)
    with open(path) as fh:
        text = fh.read()
    m = re.search(r"^exit (-?\d+)$", text, re.M)
    if not m:
        raise FigureError("%s has no exit status: the run did not finish" % path)
    if int(m.group(1)) != 0:
        # signoff sim exits 1 when a row is missed; the figures then still
        # stand. Anything else (a row not measured, no row line) fails.
        rows = re.findall(r"^row (\S+), ([a-z ]+)", text, re.M)
        if not rows or any(not st.startswith("missed") and not st.startswith("met") for _, st in rows):
            raise FigureError("%s: signoff sim exited %s" % (path, m.group(1)))
    figures = {}
    for where, figs, err in crossings.parse_bench_lines(text, bench):
        if figs is None:
            raise FigureError("%s: run %s failed: %s" % (path, where, err))
        corner, settings = parse_where(where)
        figures[(corner, tuple(sorted(settings.items())))] = figs
    if not figures:
        raise FigureError("%s holds no figure of bench %s" % (path, bench))
    lines = text.splitlines()
    header = {"command": lines[0][2:] if lines and lines[0].startswith("$ ") else "",
              "when": lines[1][2:] if len(lines) > 1 and lines[1].startswith("# ") else ""}
    return figures, header


def figure(figures, corner, name, **settings):
    """One figure of a run at a corner and exactly the settings given."""
    key = (corner, tuple(sorted((k, float(v)) for k, v in settings.items())))
    if key not in figures:
        raise FigureError("no run at %s %s" % (corner, " ".join("%s=%g" % kv for kv in key[1])))
    if name not in figures[key]:
        raise FigureError("the run at %s printed no %s" % (corner, name))
    return figures[key][name]


def extreme(values, largest=True):
    """(key, value) of the largest (or smallest) value of a dict."""
    if not values:
        raise FigureError("no values to pick from")
    pick = max if largest else min
    key = pick(values, key=lambda k: values[k])
    return key, values[key]


def rin_table(runs):
    """{corner: {temp: rin_ohm}} from the three rin runs' figures."""
    out = {}
    for corner in CORNERS:
        out[corner] = {t: figure(runs[corner], corner, "rin_ohm", temp=t) for t in TEMPS}
    return out


def netlist_word(folder):
    """'extracted core' or 'schematic' from a run folder, else FigureError."""
    word = crossings.core_netlist(folder)
    if word == "extracted":
        return "extracted core"
    if word == "schematic":
        return "schematic"
    raise FigureError("%s does not say how it simulated the core" % folder)


# ---------------------------------------------------------------------------
# The document
# ---------------------------------------------------------------------------
def fmt(v, digits=3):
    return "%.*g" % (digits, v)


def sections(out_dir):
    """The document's sections as (title, text, failed) from the run logs
    under out_dir; a section whose figures cannot be read says why."""
    out = []

    def section(title, fn):
        try:
            out.append((title, fn(), False))
        except FigureError as err:
            out.append((title, "**failed**: %s\n" % err, True))

    def load(name):
        bench = [r for r in RUNS if r[0] == name][0][2]
        figs, head = read_log(os.path.join(out_dir, name + ".log"), bench)
        return figs, head, netlist_word(os.path.join(out_dir, name))

    def ran(head, net):
        return "Run: `%s` (%s), %s.\n" % (head["command"], head["when"], net)

    def rin():
        runs, text = {}, ""
        for c in CORNERS:
            figs, head, net = load("rin_" + c)
            runs[c] = figs
            text += ran(head, net)
        table = rin_table(runs)
        rows = ["| corner | %s |" % " | ".join("%g C" % t for t in TEMPS), "|---|" + "---|" * len(TEMPS)]
        for c in CORNERS:
            rows.append("| %s | %s |" % (c, " | ".join(fmt(table[c][t]) for t in TEMPS)))
        (wc, wt), wv = extreme({(c, t): table[c][t] for c in CORNERS for t in TEMPS})
        return ("Input resistance of the core at 1 MHz (ohm), bench rin, at each corner's process, "
                "passives and supply with the temperature set (picture doc/img/rin_temp.png, `make ds-plots`):"
                "\n\n%s\n\nLargest %s ohm at %s, %g C.\n\n%s"
                % ("\n".join(rows), fmt(wv), wc, wt, text))

    def psrr():
        figs, head, net = load("psrr")
        rows = ["| corner | 1 MHz | 30 MHz | v(in) per volt of vcc, 1 MHz |", "|---|---|---|---|"]
        for c in CORNERS:
            rows.append("| %s | %s | %s | %s |" % (c, fmt(figure(figs, c, "psrr_1mhz_db")),
                                                   fmt(figure(figs, c, "psrr_30mhz_db")),
                                                   fmt(figure(figs, c, "in_1mhz_db"))))
        return ("Differential output per volt of vcc, 20 log10(|outp - outn| / |vcc|) in dB (lower is better), "
                "bench psrr: enabled, loop settled, photodiode present, no signal; and the input's ripple, "
                "20 log10(|v(in)| / |vcc|) in dB, which the 4 nF turns into a current (picture doc/img/psrr.png, "
                "`make ds-plots`):\n\n%s\n\n%s"
                % ("\n".join(rows), ran(head, net)))

    def recover():
        figs, head, net = load("recover")
        rows = ["| corner | recovery (us) | largest excursion (mV) | settled output (mV) |", "|---|---|---|---|"]
        vals = {}
        for c in CORNERS:
            vals[c] = figure(figs, c, "recovery_us")
            rows.append("| %s | %s | %s | %s |" % (c, fmt(vals[c]), fmt(figure(figs, c, "peak_mv")),
                                                   fmt(figure(figs, c, "settled_mv"))))
        wc, wv = extreme(vals)
        return ("Time from the end of 4 us of 400 uA peak-to-peak overload (0 / 400 uA at 25 MHz) over 100 uA "
                "of ambient until outp - outn is back, and stays, within 20 mV of its settled value, "
                "bench recover:\n\n%s\n\nLongest %s us at %s.\n\n%s" % ("\n".join(rows), fmt(wv), wc, ran(head, net)))

    def noise():
        figs, head, net = load("noise_density")
        names = [("1 MHz", "in_1mhz_pa"), ("10 MHz", "in_10mhz_pa"), ("30 MHz", "in_30mhz_pa")]
        rows = ["| corner | %s | rms 100 kHz-30 MHz (uA) |" % " | ".join(n for n, _ in names), "|---|---|---|---|---|",
                "| tt | %s | %s |" % (" | ".join(fmt(figure(figs, "tt", k)) for _, k in names),
                                      fmt(figure(figs, "tt", "in_rms_ua")))]
        return ("Input-referred noise density (pA/sqrt(Hz)), bench noise_density (.noise, to the photocurrent "
                "source across the 4 nF; picture doc/img/noise.png, `make ds-plots`):\n\n%s\n\n%s" % ("\n".join(rows), ran(head, net)))

    def pictures():
        text = ""
        for name, words in (("ac", "doc/img/zt.png, the transimpedance at the three corners"),
                            ("ook", "doc/img/eye.png and doc/img/wander.png, the eye of the 1,600-bit PRBS15 ook burst at tt "
                                    "and its eye-centre samples")):
            bench = [r for r in RUNS if r[0] == name][0][2]
            figs, head, net = load(name)
            shown = "; ".join("%s: %s" % (" ".join([k[0]] + ["%s=%g" % kv for kv in k[1]]),
                                          ", ".join("%s=%s" % (f, fmt(v, 4)) for f, v in sorted(figs[k].items())))
                              for k in sorted(figs))
            text += "- %s (`make ds-plots`): run `%s` (%s), %s; bench %s printed %s.\n" % (
                words, head["command"], head["when"], net, bench, shown)
        return text

    section("Input resistance over temperature", rin)
    section("Differential supply rejection", psrr)
    section("Recovery from overload", recover)
    section("Input-referred noise density", noise)
    section("Runs of the pictures", pictures)
    return out


def write_doc(secs, path, how):
    bad = sum(1 for s in secs if s[2])
    with open(path, "w") as fh:
        fh.write("# GERCA measurements for the datasheet\n\n")
        fh.write("Generated by tools/dsfigures.py (`make ds-figures`); do not edit. %s. "
                 "No row of the specification limits these figures; each bench is a [[bench]] "
                 "of signoff/gerca.toml or signoff/core.toml run with `signoff sim`, and each "
                 "section names its runs and whether they simulated the extracted core.\n\n" % how)
        fh.write("%d section(s) failed.\n\n" % bad)
        for title, text, _ in secs:
            fh.write("## %s\n\n%s\n" % (title, text))


# A failed run, or a figure that a table needs and no run printed, is a
# failure: it stands in the table and the exit status is 1.
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-j", "--jobs", type=int, default=1, help="cores for each signoff sim")
    ap.add_argument("--table-only", action="store_true", help="write the document from the run logs")
    ap.add_argument("--only", nargs="*", help="runs to make (the document reads all)")
    args = ap.parse_args(argv)

    # runs to make
    names = [r[0] for r in RUNS]
    unknown = [n for n in (args.only or []) if n not in names]
    if unknown:
        ap.error("no run named %s (runs: %s)" % (", ".join(unknown), ", ".join(names)))
    if not args.table_only:
        for run in RUNS:
            if not args.only or run[0] in args.only:
                run_one(run, args.jobs)

    # commit of the runs
    rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, stdout=subprocess.PIPE,
                         stderr=subprocess.DEVNULL, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "benches", "signoff", "channel",
                            "blocks", "layout"], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.DEVNULL,
                           text=True).stdout.strip()
    how = "Written %s at commit %s%s from the run logs in %s" % (
        datetime.date.today().isoformat(), rev, " with uncommitted changes to the design or benches" if dirty else "", OUT)

    # document
    secs = sections(os.path.join(ROOT, OUT))
    write_doc(secs, os.path.join(ROOT, DOC), how)

    # report and failures
    for title, text, failed in secs:
        print("%s%s" % ("FAILED " if failed else "", title))
        print(text)
    bad = sum(1 for s in secs if s[2])
    print("%d sections, %d failed; document in %s" % (len(secs), bad, DOC))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
