# ---------------------------------------------------------------------------
# mismatch_split.py: ALC sink spread from each device group alone
# ---------------------------------------------------------------------------
import concurrent.futures as cf
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import gerca_bench as gb  # noqa: E402
import offset  # noqa: E402

KIT = ("npn13g2", "rppd", "rsil", "rhigh", "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim")
# group: (cell, instance-name pattern)
# mismatch is left on one group at a time, mm_ok=0 on every other kit device
GROUPS = {
    "all": [(".*", ".*")],
    "core Q1 sinks Ms1m/Ms1d": [("core", "xms1[md]")],
    "core r1 (R1m/R1d)": [("core", "xr1[md]")],
    "core Q1/Q3": [("core", "xq[13][md]")],
    "core Q2/Q4, r2": [("core", "xq2|xq4|xr2")],
    "core ALC sink and pedestal": [("core", "xmalc|xralc|xmped|xrped")],
    "postamp": [("postamp", ".*")],
    "alc OTA": [("alc", ".*")],
    "bias": [("bias", ".*")],
}


def keep_only(cells_text, group):
    """mm_ok=0 on every kit instance outside the group. Fails if the group
    holds no kit instance (a pattern that matches nothing would read as a
    group without spread)."""
    out = []
    cell = None
    kept = 0
    for raw in cells_text.splitlines():
        m = gb.SUBCKT_RE.match(raw.strip())
        if m:
            cell = m.group(1).lower()
        words = raw.split()
        if cell and words and words[0][0] in "xX" and any(w.lower() in KIT for w in words):
            hit = any(re.fullmatch(c, cell) and re.match(p, words[0].lower()) for c, p in group)
            if hit:
                kept += 1
            else:
                raw = raw + " mm_ok=0"
        out.append(raw)
    if not kept:
        raise gb.MeasureError("no kit instance in the group %s" % (group,))
    return "\n".join(out) + "\n"


def run_one(args):
    group, seed, header_text, cells, work = args
    os.makedirs(work, exist_ok=True)
    header = os.path.join(work, "header.spice")
    with open(header, "w") as fh:
        fh.write(re.sub(r"seed=\d+", "seed=%d" % seed, header_text))
    with open(os.path.join(ROOT, "channel", "gerca.spice")) as fh:
        channel = fh.read()
    with open(os.path.join(ROOT, "benches", "fixture.spice")) as fh:
        fixture = fh.read().replace("{iamb}", "0")
    try:
        log = gb.run_ngspice(offset.DECK.format(header=header, cells=cells, channel=channel,
                                                fixture=fixture, probe=offset.PROBE), work, "offset")
        return group, seed, offset.parse_log(log)
    except gb.MeasureError as err:
        return group, seed, str(err)


# Usage: python3 tools/mismatch_split.py CORNER [SAMPLES], after `make mismatch`,
# whose run of the corner gives the header and signoff's seeds.
def main():
    corner = sys.argv[1]
    n = int(sys.argv[2]) if len(sys.argv) > 2 else 30
    src = os.path.join(ROOT, "build", "mismatch", corner, "spec", "offset", "%s_sample_1" % corner, "header.spice")
    with open(src) as fh:
        header_text = fh.read()

    # leaf cells with the sink probe
    base = ""
    for c in ("core", "postamp", "alc", "bias"):
        with open(os.path.join(ROOT, "build", "%s.spice" % c)) as fh:
            base += fh.read() + "\n"
    base = offset.probe_sink(base)

    # one run a group and seed
    jobs = []
    for g, spec in GROUPS.items():
        cells = keep_only(base, spec)
        slug = re.sub(r"[^a-z0-9]+", "_", g.lower())
        for s in range(1, n + 1):
            jobs.append((g, s, header_text, cells,
                         os.path.join(ROOT, "build", "mismatch_split", corner, slug, str(s))))
    res = {g: [] for g in GROUPS}
    failed = {g: [] for g in GROUPS}
    with cf.ThreadPoolExecutor(max_workers=2) as ex:
        for g, seed, v in ex.map(run_one, jobs):
            if isinstance(v, dict):
                res[g].append(v)
            else:
                failed[g].append((seed, v))

    # table and failures
    print("| group with mismatch (%s, %d samples) | failed | sigma isink_ua | sigma vos_mv |" % (corner, n))
    print("|---|---|---|---|")
    for g, vals in res.items():
        i = np.array([v["isink_ua"] for v in vals])
        vo = np.array([v["vos_mv"] for v in vals])
        sd = lambda x: "%.3f" % x.std(ddof=1) if x.size > 1 else "-"  # noqa: E731
        print("| %s | %d | %s | %s |" % (g, len(failed[g]), sd(i), sd(vo)))
    for g, f in failed.items():
        for seed, why in f:
            print("- %s, sample %d failed: %s" % (g, seed, why[:200]))
    if any(failed.values()):
        raise gb.MeasureError("%d runs failed" % sum(len(f) for f in failed.values()))


if __name__ == "__main__":
    gb.main_guard(main)
