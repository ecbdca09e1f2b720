# ---------------------------------------------------------------------------
# check.py: MRGC equations against the transistors, corner by corner
# ---------------------------------------------------------------------------
"""The MRGC equations against the transistors, corner by corner.

Usage: python3 model/check.py [--out DIR] [--corners C ...] [--png PNG]
"""
import argparse
import json
import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import extract  # noqa: E402
import mrgc  # noqa: E402

MeasureError = extract.MeasureError
LIMIT_PCT = 10.0       # largest error of the second-order model, %
AC_LINE = re.compile(r"^ac (\S+)(?: (.*?))?: (.*)$")


def parse_sim(text, corner):
    """{run folder name: {figure: value}} from the lines of `signoff sim`
    for the ac bench: 'ac CORNER[ k=v ...]: fig=value, ...'."""
    runs = {}
    for line in text.splitlines():
        m = AC_LINE.match(line.strip())
        if not m or m.group(1) != corner:
            continue
        at = m.group(2) or ""
        name = corner + "".join("_%s_%s" % tuple(kv.split("=")) for kv in at.split())
        figs = {}
        for item in m.group(3).split(","):
            k, _, v = item.strip().partition("=")
            try:
                figs[k] = float(v)
            except ValueError:
                raise MeasureError("signoff sim printed %r" % item)
        at_d = dict(kv.split("=") for kv in at.split())
        runs[name] = {"figs": figs, "at": at_d}
    if corner not in runs:
        raise MeasureError("signoff sim printed no ac figures at %s" % corner)
    return runs


def error_pct(model_hz, transistors_hz):
    """(model - transistors) / transistors in %: positive when the model is
    faster. Fails on a bandwidth that is not positive and finite."""
    for name, v in (("model", model_hz), ("transistors", transistors_hz)):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise MeasureError("the %s' bandwidth is %r" % (name, v))
    return 100.0 * (model_hz - transistors_hz) / transistors_hz


def postamp(corner, vdd=None, temp=None):
    """(gain, bw_hz) of the post-amplifier's block bench at a corner."""
    cmd = [os.path.join(ROOT, "tools", "runblock"), "benches/blocks/postamp_ac.sp", corner]
    if vdd is not None:
        cmd += [str(vdd), str(temp)]
    proc = subprocess.run(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if proc.returncode != 0:
        raise MeasureError("runblock postamp_ac at %s failed: %s" % (corner, proc.stdout[-300:]))
    vals = {}
    for name in ("gain_diff", "bw_mhz"):
        hits = re.findall(r"^\s*%s\s*=\s*(\S+)\s*$" % name, proc.stdout, re.M)
        if len(hits) != 1:
            raise MeasureError("postamp_ac at %s printed %d values of %s" % (corner, len(hits), name))
        vals[name] = float(hits[0])
    if not (vals["gain_diff"] > 0 and vals["bw_mhz"] > 0):
        raise MeasureError("postamp_ac at %s: gain %g, bandwidth %g MHz" % (corner, vals["gain_diff"], vals["bw_mhz"]))
    return vals["gain_diff"], vals["bw_mhz"] * 1e6


def model_figures(ext, gain, fp):
    """Bandwidths (Hz) and midband transimpedance (dBohm) of the model."""
    mp = mrgc.model_params(ext, {"gain": gain, "poles_hz": [fp]})
    wn, q = 2 * math.pi * mp["fn_hz"], mp["q"]

    def biquad(f):
        s = 2j * math.pi * f
        h = 1.0 / (1 + s / (wn * q) + (s / wn) ** 2)
        for p in mp["poles_hz"]:
            h = h / (1 + s / (2 * math.pi * p))
        return h

    return {
        "params": mp,
        "bw_model_hz": mrgc.f3_of(biquad, 1e6),
        "bw_reduced_hz": mrgc.f3_of(lambda f: mrgc.response(ext, [f], [fp])[0], 1e6),
        "bw_nodal_hz": mrgc.f3_of(lambda f: mrgc.nodal_response(ext, [f])[0] / (1 + 1j * f / fp), 1e6),
        "zt_dbohm": 20 * math.log10(mp["zt_ohm"]),
    }


def plot(results, corners, out_png, sim_root):
    """|Zt| of transistors and model at each corner (not the crossings)."""
    import time
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    import gerca_bench as gb
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=90)
    colors = ("C0", "C1", "C2", "C3", "C4")
    for r, color in zip([r for r in results if r["run"] in corners], colors):
        d = gb.read_wrdata(os.path.join(sim_root, "ac_" + r["run"], "spec", "ac", r["run"], "ac_zt.txt"), ncols=3)
        f = d[:, 0]
        ax.semilogx(f, 20 * np.log10(np.abs(gb.complex_columns(d, 1))), color=color,
                    label="%s transistors, %.1f MHz" % (r["run"], r["bw_transistors_hz"] / 1e6))
        p = r["params"]
        s = 2j * np.pi * f
        wn = 2 * np.pi * p["fn_hz"]
        h = p["zt_ohm"] / (1 + s / (wn * p["q"]) + (s / wn) ** 2)
        for fp in p["poles_hz"]:
            h = h / (1 + s / (2 * np.pi * fp))
        ax.semilogx(f, 20 * np.log10(np.abs(h)), "--", color=color,
                    label="%s model, %.1f MHz (%+.1f %%)" % (r["run"], r["bw_model_hz"] / 1e6, r["error_pct"]))
    ax.set_xlim(1e5, 1e9)
    ax.set_ylim(40, 75)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|Zt| (dBohm)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=6, loc="lower left")
    ax.set_title("Differential transimpedance, extracted core: ac bench vs MRGC model\n"
                 "make model-check, %s" % time.strftime("%Y-%m-%d"), fontsize=8)
    fig.tight_layout()
    fig.savefig(out_png)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=os.path.join("build", "model_check"))
    ap.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    ap.add_argument("--png", default=None)
    args = ap.parse_args()
    out = os.path.abspath(args.out)
    os.makedirs(out, exist_ok=True)
    results, failed = [], []
    # ac on the extracted core at each corner and its crossing rows, then the
    # operating-point extraction and the equations on every run folder
    for corner in args.corners:
        sim_out = os.path.join(out, "ac_" + corner)
        proc = subprocess.run(["signoff", "sim", "signoff/gerca.toml", "ac", "--corner", corner,
                               "--out", sim_out], cwd=ROOT, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
        with open(os.path.join(out, "ac_%s.log" % corner), "w") as fh:
            fh.write(proc.stdout)
        try:
            runs = parse_sim(proc.stdout, corner)
        except MeasureError as err:
            failed.append("%s: %s" % (corner, err))
            continue
        for name, run in sorted(runs.items()):
            try:
                rundir = os.path.join(sim_out, "spec", "ac", name)
                work = os.path.join(out, "extract_" + name)
                os.makedirs(work, exist_ok=True)
                header = os.path.join(work, "extract_header.spice")
                with open(header, "w") as fh:
                    fh.write(extract.header_from_run(os.path.join(rundir, "run.sp")))
                with open(os.path.join(rundir, "cells.spice")) as fh:
                    cells = fh.read()
                ext = extract.run(header, cells, work)
                gain, fp = postamp(corner, run["at"].get("vdd"), run["at"].get("temp"))
                mf = model_figures(ext, gain, fp)
                bw_t = run["figs"]["bw_mhz"] * 1e6
                row = {"run": name, "bw_transistors_hz": bw_t, "zt_transistors_dbohm": run["figs"]["zt_dbohm"],
                       "postamp_gain": gain, "postamp_bw_hz": fp, "extracted": ext}
                row.update(mf)
                row["error_pct"] = error_pct(mf["bw_model_hz"], bw_t)
                row["error_reduced_pct"] = error_pct(mf["bw_reduced_hz"], bw_t)
                row["error_nodal_pct"] = error_pct(mf["bw_nodal_hz"], bw_t)
                results.append(row)
                if abs(row["error_pct"]) > LIMIT_PCT:
                    failed.append("%s: model off by %.2f %%" % (name, row["error_pct"]))
            except (MeasureError, mrgc.ModelError, OSError, KeyError) as err:
                failed.append("%s: %s" % (name, err))

    # record and table
    with open(os.path.join(out, "model_check.json"), "w") as fh:
        json.dump({"results": results, "failed": failed}, fh, indent=1)
    print("| run | transistors MHz | model (biquad x post-amp pole) MHz | error % | (A) MHz | error % "
          "| nodal MHz | error % | fn MHz | Q | Rin ohm | Zt dBohm transistors / model |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for r in results:
        p = r["params"]
        print("| %s | %.2f | %.2f | %+.2f | %.2f | %+.2f | %.2f | %+.2f | %.2f | %.3f | %.3f | %.2f / %.2f |" % (
            r["run"], r["bw_transistors_hz"] / 1e6, r["bw_model_hz"] / 1e6, r["error_pct"],
            r["bw_reduced_hz"] / 1e6, r["error_reduced_pct"], r["bw_nodal_hz"] / 1e6, r["error_nodal_pct"],
            p["fn_hz"] / 1e6, p["q"], p["rin_ohm"], r["zt_transistors_dbohm"], r["zt_dbohm"]))

    # failures and plot
    for f in failed:
        print("FAILED %s" % f)
    # |Zt| of transistors and model at each corner, titled with the date
    if args.png and results:
        plot(results, args.corners, os.path.abspath(os.path.join(ROOT, args.png)), out)
    sys.exit(1 if failed or not results else 0)


if __name__ == "__main__":
    main()
