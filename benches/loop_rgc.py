# ---------------------------------------------------------------------------
# loop_rgc.py: phase margin of the main and dummy MRGC loops
# ---------------------------------------------------------------------------
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gerca_bench as gb  # noqa: E402


def break_core(netlist_text):
    """Insert the injection points at B1 of main and dummy in the core cell.

    The base node of instance Q1m (Q1d) becomes b1?_inj; the injection
    sources join it to the original base net. Returns the new netlist text
    and the original base nets of Q1m and Q1d (the loop's return side).
    Fails if the core or either Q1 is not found exactly once.
    """
    lines = netlist_text.splitlines()
    out = []
    in_core = False
    done = {"m": False, "d": False}
    for line in lines:
        if re.match(r"^\s*\.subckt\s+core\s", line, re.I):
            in_core = True
        elif in_core and re.match(r"^\s*\.ends", line, re.I):
            for side in "md":
                if not done[side]:
                    raise gb.MeasureError("Q1%s not found in the core netlist" % side)
                base = done[side]
                out.append("Vinj%s b1%s_inj %s dc 0 ac {vac%s}" % (side, side, base, side))
                out.append("Iinj%s 0 %s dc 0 ac {iac%s}" % (side, base, side))
            in_core = False
        m = re.match(r"^(\s*X\S*Q1(m|d))\s+(\S+)\s+(\S+)\s+(.*)$", line, re.I) if in_core else None
        if m and m.group(1).strip().lower().endswith("q1" + m.group(2).lower()):
            side = m.group(2).lower()
            if done[side]:
                raise gb.MeasureError("Q1%s appears twice in the core netlist" % side)
            done[side] = m.group(4)
            line = "%s %s b1%s_inj %s" % (m.group(1), m.group(3), side, m.group(5))
        out.append(line)
    if not all(done.values()):
        raise gb.MeasureError("no core cell with Q1m and Q1d in the netlist")
    return "\n".join(out) + "\n", done["m"], done["d"]


# Tian's double injection at B1, one loop at a time (main, then dummy), so
# that the other loop runs undisturbed; swept to 20 GHz
DECK_AC = """* loop_rgc: Tian double injection at B1 of main, then of dummy
.include {header}
.include cells_broken.spice
{nodesets}
.param vacm=0 iacm=0 vacd=0 iacd=0
{channel}
{fixture}
Ven enx 0 {{vdd}}
.option method=gear reltol=1e-4
.control
set num_threads=1
""" + gb.tian_control("dec 40 100k 20G",
                      [("m", "xdut.xcore.{retm}", "xdut.xcore.b1m_inj", "v.xdut.xcore.vinjm"),
                       ("d", "xdut.xcore.{retd}", "xdut.xcore.b1d_inj", "v.xdut.xcore.vinjd")],
                      "loop_rgc_ac.txt") + """.endc
.end
"""

# 1 ns, 100 uA current kick into in; its ringing must decay
DECK_KICK = """* loop_rgc: current kick into in
.include {header}
{cells}
{channel}
{fixture}
Ven enx 0 {{vdd}}
Ikick 0 in PULSE(0 100u 5n 0.1n 0.1n 1n 1)
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(in)
tran 2p 110n 0 5p
wrdata loop_rgc_kick.txt v(in)
.endc
.end
"""


def worst_of_loops(freq, loops):
    """The worst (frequency, margin) of each loop gain in `loops` (a dict
    of name to complex T over freq), printing every crossing. A loop with
    no falling 0 dB crossing raises MeasureError."""
    worst = {}
    for name, loop in loops.items():
        margins = gb.phase_margins(freq, loop)
        for fc, pm in margins:
            print("crossing_%s: %.4g Hz, %.1f deg" % (name, fc, pm))
        worst[name] = gb.worst_margin(margins)
    return worst


def main():
    work, header, cells = gb.signoff_inputs()

    # injection points and nodesets
    broken, retm, retd = break_core(cells)
    with open(os.path.join(work, "cells_broken.spice"), "w") as fh:
        fh.write(broken)
    channel = gb.channel_text()
    fixture = gb.fixture_text("0")
    ns = gb.op_nodesets(header, cells, channel, fixture, "Ven enx 0 {vdd}", work)

    # loop gains and margins
    gb.run_ngspice(DECK_AC.format(header=header, channel=channel, fixture=fixture, retm=retm, retd=retd,
                                  nodesets=ns), work, "loop_rgc_ac")
    data = gb.read_wrdata(os.path.join(work, "loop_rgc_ac.txt"), ncols=12)
    freq = data[:, 0]
    if not all((data[:, k] == freq).all() for k in (3, 6, 9)):
        raise gb.MeasureError("loop_rgc_ac.txt: the four injections have different frequencies")
    tmain = gb.tian_loop_gain(gb.complex_columns(data, 1), gb.complex_columns(data, 4))
    tdummy = gb.tian_loop_gain(gb.complex_columns(data, 7), gb.complex_columns(data, 10))
    worst = worst_of_loops(freq, {"main": tmain, "dummy": tdummy})
    for name in ("main", "dummy"):
        gb.report("pm_%s_deg" % name, worst[name][1])
        gb.report("f_%s_mhz" % name, worst[name][0] / 1e6)
    gb.report("pm_deg", min(worst["main"][1], worst["dummy"][1]))

    # current kick
    gb.run_ngspice(DECK_KICK.format(header=header, cells=cells, channel=channel, fixture=fixture), work, "loop_rgc_kick")
    kick = gb.read_wrdata(os.path.join(work, "loop_rgc_kick.txt"), ncols=2)
    t, vin = kick[:, 0], kick[:, 1]

    # ringing 60-100 ns after the kick over the first 20 ns
    before = gb.window_mean(t, vin, 0.5e-9, 4.5e-9)
    dev = np.abs(vin - before)
    early = dev[(t >= 5e-9) & (t <= 25e-9)].max()
    late = dev[(t >= 65e-9) & (t <= 105e-9)].max()
    if early <= 0:
        raise gb.MeasureError("the kick did not move in")
    gb.report("kick_decay", late / early)


if __name__ == "__main__":
    gb.main_guard(main)
