#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossings.py: channel benches at the corner crossings, one table
# ---------------------------------------------------------------------------
"""Channel benches at the crossings that the corners leave out.

Usage: tools/crossings.py [-j 2] [--table-only] [--only CROSSING ...]
"""
import argparse
import csv
import datetime
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "benches/crossings.toml"
OUT = "build/crossings"         # one run folder a bench, crossing and ambient
DOC = "doc/crossings.md"

# name, corner of CONFIG, --at settings, words for the table
CROSSINGS = [
    ("ss_85C_3.0V", "ss_cold", {"temp": 85, "vdd": 3.0}, "ss, 85 C, 3.0 V, passives and HBT wcs"),
    ("ss_85C_3.6V", "ss_cold", {"temp": 85, "vdd": 3.6}, "ss, 85 C, 3.6 V, passives and HBT wcs"),
    ("ff_-40C_3.0V", "ff_hot", {"temp": -40, "vdd": 3.0}, "ff, -40 C, 3.0 V, passives and HBT bcs"),
    ("ff_-40C_3.6V", "ff_hot", {"temp": -40, "vdd": 3.6}, "ff, -40 C, 3.6 V, passives and HBT bcs"),
    ("tt_rc_wcs", "tt_rc_wcs", {}, "tt, 27 C, 3.3 V, resistors and capacitors wcs"),
    ("tt_rc_bcs", "tt_rc_bcs", {}, "tt, 27 C, 3.3 V, resistors and capacitors bcs"),
]

# bench, ambient photocurrents (A) as its rows take them; None: no iamb.
# vce also runs at 500 uA, 2.5 times the range, as an overload case: the
# bench switches it off to none after settling; its row still holds it
BENCHES = [("ac", [None]), ("loop_rgc", [None]), ("vce", [0, 2e-4, 5e-4]), ("settle", [0, 2e-4])]


class CrossingError(RuntimeError):
    """signoff's output could not be read."""


# ---------------------------------------------------------------------------
# Reading signoff's output
# ---------------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_RE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(%s)$" % NUMBER)
ROW_RE = re.compile(r"^row ([A-Za-z0-9_]+), ([^:]+):")


def parse_bench_lines(text, bench):
    """The lines `BENCH WHERE: a=1, b=2` of signoff sim's output.

    Returns a list of (where, figures, error): figures a dict of name to
    float when every item of the line is NAME=NUMBER, else None with the
    line's text as the error (a run that failed)."""
    out = []
    prefix = bench + " "
    for line in text.splitlines():
        if not line.startswith(prefix) or ": " not in line:
            continue
        where, rest = line[len(prefix):].split(": ", 1)
        items = [s.strip() for s in rest.split(",")]
        matches = [FIGURE_RE.match(s) for s in items]
        if items and all(matches):
            out.append((where, {m.group(1): float(m.group(2)) for m in matches}, None))
        else:
            out.append((where, None, rest.strip()))
    return out


def parse_row_lines(text):
    """{row: signoff's status words} from its `row NAME, STATUS: ...` lines."""
    rows = {}
    for line in text.splitlines():
        m = ROW_RE.match(line)
        if m:
            rows[m.group(1)] = m.group(2).strip()
    return rows


def read_values(path):
    """spec/values.csv of a run: a list of (row, where, value, unit, netlist).

    A missing file, a wrong header or a value that is not a number raises
    CrossingError; an empty value (a row not measured) is left out."""
    if not os.path.isfile(path):
        raise CrossingError("no values file %s" % path)
    with open(path, newline="") as fh:
        reader = csv.reader(fh)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise CrossingError("%s: unexpected header %r" % (path, header))
        out = []
        for n, rec in enumerate(reader, 2):
            if len(rec) != 5:
                raise CrossingError("%s line %d has %d fields" % (path, n, len(rec)))
            if rec[2] == "":
                continue
            try:
                value = float(rec[2])
            except ValueError:
                raise CrossingError("%s line %d: value %r is not a number" % (path, n, rec[2]))
            out.append((rec[0], rec[1], value, rec[3], rec[4]))
    return out


# {row: (min, max)} of the configuration last read by read_rows
LIMITS = {}
WORDS = {}


def read_rows(config):
    """{row: (figure, limit words, stretch)} from a configuration and its
    includes."""
    rows = {}
    seen = set()

    def load(path):
        if path in seen:
            return
        seen.add(path)
        with open(os.path.join(ROOT, path), "rb") as fh:
            data = tomllib.load(fh)
        inc = data.get("include", [])
        for p in [inc] if isinstance(inc, str) else inc:
            load(p)
        for spec in data.get("spec", []):
            rows[spec["name"]] = (spec["figure"], limit_words(spec), bool(spec.get("stretch")))
            LIMITS[spec["name"]] = (spec.get("min"), spec.get("max"))
            WORDS[spec["name"]] = limit_words(spec)

    load(config)
    return rows


def limit_words(spec):
    words = []
    if "min" in spec:
        words.append("at least %g" % spec["min"])
    if "max" in spec:
        words.append("at most %g" % spec["max"])
    if spec.get("stretch"):
        words.append("(stretch)")
    return " ".join(words)


# top of the ambient range, A; a run above it is an overload case
IAMB_RANGE = 2e-4
IAMB_RE = re.compile(r"\biamb=(%s)" % NUMBER)


def overload(where):
    """True when the run's ambient lies above the specified range: its
    figures are printed and judged, and gate nothing."""
    m = IAMB_RE.search(where)
    return bool(m) and float(m.group(1)) > IAMB_RANGE * (1 + 1e-9)


def failing(status, stretch):
    """True unless signoff found the row met; a stretch row gates nothing."""
    return not (stretch or status.startswith("met"))


def lines_of_run(bench, crossing, log, rc, values, rows):
    """Table lines of one run: (bench, crossing, where, figure, value, unit,
    row, limit, status, netlist, failed)."""
    out = []
    judged = parse_row_lines(log)
    printed = parse_bench_lines(log, bench)
    netlists = sorted({v[4] for v in values})
    netlist = ", ".join(netlists) if netlists else "not given"
    if not printed:
        out.append((bench, crossing, "", "", None, "", "", "", "failed to run: no figure printed (exit %d)" % rc, netlist, True))
        return out
    for where, figures, error in printed:
        if figures is None:
            out.append((bench, crossing, where, "", None, "", "", "", "failed to run: " + error, netlist, True))
            continue
        for fig, value in figures.items():
            mine = [r for r, (f, _, _) in rows.items() if f == "%s.%s" % (bench, fig) and r in judged]
            if not mine:
                out.append((bench, crossing, where, fig, value, "", "", "", "no row", netlist, False))
            for r in mine:
                exact = [v for v in values if v[0] == r and v[1] == where]
                if not exact and any(v[0] == r for v in values):
                    continue        # the row was measured at another setting of this run
                unit = exact[0][3] if exact else ""
                val = exact[0][2] if exact else value
                net = exact[0][4] if exact else netlist
                status = judged[r] + (" (stretch: gates nothing)" if rows[r][2] else "")
                gates = not overload(where)
                if not gates:
                    status += " (overload above the 200 uA range: gates nothing)"
                out.append((bench, crossing, where, fig, val, unit, r, rows[r][1], status, net,
                            gates and failing(judged[r], rows[r][2])))
    # signoff exits 1 on a missed row; a missed overload line explains that
    explained = any(l[-1] or (overload(l[2]) and l[6] and not l[8].startswith("met")) for l in out)
    if rc != 0 and not explained:
        out.append((bench, crossing, "", "", None, "", "", "", "failed: signoff sim exited %d" % rc, netlist, True))
    return out


def margin(value, lo, hi):
    """Distance of a value inside its limits, in the row's unit: the least
    of value - min and max - value; negative when missed."""
    if lo is None and hi is None:
        raise CrossingError("a row with neither min nor max has no margin")
    out = []
    if lo is not None:
        out.append(value - lo)
    if hi is not None:
        out.append(hi - value)
    return min(out)


def worst(lines, row, limits, overloads=False):
    """The table line of a row with the least margin, or None if no line of
    it holds a value: among the runs in the specified ambient range, or
    among the overload runs alone. A row that failed to run in some line is
    not hidden: the caller counts failures apart."""
    lo, hi = limits
    best = None
    for l in lines:
        if l[6] != row or l[4] is None or overload(l[2]) != overloads:
            continue
        m = margin(l[4], lo, hi)
        if best is None or m < best[0]:
            best = (m, l)
    return None if best is None else best[1]


# ---------------------------------------------------------------------------
# Running
# ---------------------------------------------------------------------------
def run_folder(crossing, bench, iamb):
    tag = "%s_%s" % (crossing, bench) + ("" if iamb is None else "_iamb_%g" % iamb)
    return os.path.join(OUT, tag)


def command(corner, at, bench, iamb, folder, jobs):
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", folder, "-j", str(jobs)]
    for k, v in sorted(at.items()):
        cmd += ["--at", "%s=%g" % (k, v)]
    if iamb is not None:
        cmd += ["--at", "iamb=%g" % iamb]
    return cmd


def run_one(job):
    crossing, corner, at, bench, iamb, jobs = job
    folder = run_folder(crossing, bench, iamb)
    cmd = command(corner, at, bench, iamb, folder, jobs)
    os.makedirs(os.path.join(ROOT, folder), exist_ok=True)
    proc = subprocess.run(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(ROOT, folder, "sim.log"), "w") as fh:
        fh.write("$ %s\n%s" % (" ".join(cmd), proc.stdout))
        fh.write("\nexit %d\n" % proc.returncode)
    print("%s %s%s: exit %d" % (crossing, bench, "" if iamb is None else " iamb=%g" % iamb, proc.returncode), flush=True)
    return proc.returncode


def collect(crossing, bench, iamb, rows):
    """Table lines of one run folder; a folder with no log is a failure."""
    folder = os.path.join(ROOT, run_folder(crossing, bench, iamb))
    log_path = os.path.join(folder, "sim.log")
    if not os.path.isfile(log_path):
        return [(bench, crossing, "", "", None, "", "", "", "failed to run: no run in %s" % folder, "not given", True)], ""
    with open(log_path) as fh:
        log = fh.read()
    m = re.search(r"^exit (-?\d+)$", log, re.M)
    rc = int(m.group(1)) if m else 1
    try:
        values = read_values(os.path.join(folder, "spec", "values.csv"))
    except CrossingError as err:
        return [(bench, crossing, "", "", None, "", "", "", "failed to run: %s" % err, "not given", True)], log
    summary = re.search(r"^Not a sign-off\. (.*?); runs in", log, re.M)
    return lines_of_run(bench, crossing, log, rc, values, rows), summary.group(1) if summary else ""


def core_netlist(folder):
    """How a run simulated the core, from its netlists/ folder: 'extracted'
    where netlists/core.spice opens with signoff's 'extracted by' line,
    'schematic' where netlists/core.schematic.spice stands, else 'not given'."""
    extracted = os.path.join(folder, "netlists", "core.spice")
    if os.path.isfile(extracted):
        with open(extracted) as fh:
            head = [l for l in fh.read(2000).splitlines() if l.strip()][:2]
        if any(re.match(r"^\*\s*core, extracted by ", l) for l in head):
            return "extracted"
        return "not given"
    if os.path.isfile(os.path.join(folder, "netlists", "core.schematic.spice")):
        return "schematic"
    return "not given"


def fmt(v):
    return "" if v is None else "%.5g" % v


def write_doc(lines, summaries, path, how, cores=None):
    bad = sum(1 for l in lines if l[-1])
    with open(path, "w") as fh:
        fh.write("# GERCA crossings\n\n")
        fh.write("Generated by tools/crossings.py (`make crossings`); do not edit. "
                 "ngspice through `signoff sim %s`; %s.\n\n" % (CONFIG, how))
        fh.write("Each crossing is a corner of %s with the settings given; "
                 "status is signoff's word for the row at that crossing; "
                 "netlist is the word that signoff's values.csv gives the row. "
                 "How each run simulated the core is read from its netlists folder "
                 "and counted below the tables.\n\n" % CONFIG)
        fh.write("| crossing | corner and settings |\n|---|---|\n")
        for name, corner, at, words in CROSSINGS:
            fh.write("| %s | %s: `--corner %s%s` |\n" % (name, words, corner,
                     "".join(" --at %s=%g" % kv for kv in sorted(at.items()))))
        fh.write("\n%d line(s) failed or missed.\n\n" % bad)
        fh.write("| bench | crossing | where | figure | value | unit | row | limit | status | netlist |\n")
        fh.write("|---|---|---|---|---|---|---|---|---|---|\n")
        for l in lines:
            bench, crossing, where, fig, val, unit, row, limit, status, net, failed = l
            fh.write("| %s | %s | %s | %s | %s | %s | %s | %s | %s | %s |\n" % (
                bench, crossing, where, fig, fmt(val), unit, row, limit,
                "**" + status + "**" if failed else status, net))
        fh.write("\n## Worst crossing of each row\n\n")
        fh.write("Over the runs in the specified ambient range, then over the overload runs alone. "
                 "signoff judges every row at the settings given with --at, so a row written "
                 "for one crossing is judged at the others too.\n\n")
        fh.write("| row | limit | worst value | unit | crossing | where | status |\n|---|---|---|---|---|---|---|\n")
        for row, over in sorted({(l[6], overload(l[2])) for l in lines if l[6]}):
            w = worst(lines, row, LIMITS[row], over) if row in LIMITS else None
            if w is None:
                fh.write("| %s | | no value | | | | **failed** |\n" % row)
                continue
            words = WORDS.get(row, "")
            fh.write("| %s | %s | %s | %s | %s | %s | %s |\n" % (row, words, fmt(w[4]), w[5], w[1], w[2],
                     "**" + w[8] + "**" if w[-1] else w[8]))
        if summaries:
            fh.write("\nNetlists, as signoff named them: %s.\n" % "; ".join(sorted(set(s for s in summaries if s))))
        if cores:
            fh.write("\nThe core, from each run's netlists folder: %s.\n" % ", ".join(
                "%s in %d of %d runs" % (k, cores.count(k), len(cores)) for k in sorted(set(cores))))


# A failed run, a figure with no value and a row not met are failures: they
# stand in the table and the exit status is 1.
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-j", "--jobs", type=int, default=2, help="signoff sim runs at once")
    ap.add_argument("--table-only", action="store_true", help="write the table from the run folders")
    ap.add_argument("--only", nargs="*", help="crossings to run (the table lists all)")
    args = ap.parse_args(argv)

    # jobs to run
    rows = read_rows(CONFIG)
    jobs = []
    for name, corner, at, _ in CROSSINGS:
        if args.only and name not in args.only:
            continue
        for bench, iambs in BENCHES:
            for iamb in iambs:
                jobs.append((name, corner, at, bench, iamb, 1))

    # runs, or the record of the last
    start = time.time()
    if not args.table_only:
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            list(pool.map(run_one, jobs))
        rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, stdout=subprocess.PIPE,
                             stderr=subprocess.DEVNULL, text=True).stdout.strip() or "unknown"
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               stdout=subprocess.PIPE, stderr=subprocess.DEVNULL, text=True).stdout.strip()
        how = "run of %s from commit %s%s, command `tools/crossings.py -j %d%s`, %d runs in %.1f minutes" % (
            datetime.date.today().isoformat(), rev, " with uncommitted changes" if dirty else "", args.jobs, "" if not args.only else " --only " + " ".join(args.only), len(jobs), (time.time() - start) / 60)
        with open(os.path.join(ROOT, OUT, "how.txt"), "w") as fh:
            fh.write(how)
    else:
        try:
            with open(os.path.join(ROOT, OUT, "how.txt")) as fh:
                ran = fh.read().strip()
        except OSError:
            ran = "a run whose command was not recorded"
        how = "table rewritten by `tools/crossings.py --table-only` from the run folders of %s" % ran

    # table from the run folders
    lines, summaries, cores = [], [], []
    for name, _, _, _ in CROSSINGS:
        for bench, iambs in BENCHES:
            for iamb in iambs:
                got, summary = collect(name, bench, iamb, rows)
                lines += got
                summaries.append(summary)
                cores.append(core_netlist(os.path.join(ROOT, run_folder(name, bench, iamb))))
    write_doc(lines, summaries, os.path.join(ROOT, DOC), how, cores)

    # failures
    bad = [l for l in lines if l[-1]]
    for l in bad:
        print("FAILED %s %s %s %s: %s" % (l[0], l[1], l[2], l[3], l[8]))
    print("%d lines, %d failed or missed; table in %s" % (len(lines), len(bad), DOC))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
