# ---------------------------------------------------------------------------
# loop_alc.py: phase margin of the ambient-light cancellation loop
# ---------------------------------------------------------------------------
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gerca_bench as gb  # noqa: E402


def break_vctl(channel_text):
    """Move the core instance's vctl port to node vctl_inj and join it to
    vctl through the injection sources. The core's ports are taken from the
    instance line (xcore ... core); vctl must be its ninth node."""
    out = []
    found = 0
    for line in channel_text.splitlines():
        m = re.match(r"^(\s*xcore)\s+(.*)\s+(core)\s*$", line, re.I)
        if m:
            nodes = m.group(2).split()
            if len(nodes) != 10 or nodes[8] != "vctl":
                raise gb.MeasureError("core instance does not have vctl as its ninth of ten ports: %r" % line)
            nodes[8] = "vctl_inj"
            line = "%s %s %s" % (m.group(1), " ".join(nodes), m.group(3))
            found += 1
        elif re.match(r"^\s*\.ends", line, re.I) and found == 1:
            out.append("Vinj vctl_inj vctl dc 0 ac {vac}")
            out.append("Iinj 0 vctl dc 0 ac {iac}")
        out.append(line)
    if found != 1:
        raise gb.MeasureError("found %d core instances in the channel, expected 1" % found)
    return "\n".join(out) + "\n"


# Tian's double injection at vctl: the core's vctl input is moved to vctl_inj,
# joined to the ALC's output by a 0 V source.
DECK = """* loop_alc: Tian double injection at vctl
.include {header}
{cells}
{nodesets}
.param vac=0 iac=0
{channel}
{fixture}
Ven enx 0 {{vdd}}
.option method=gear reltol=1e-4
.control
set num_threads=1
""" + gb.tian_control("dec 40 100 200meg", [("", "xdut.vctl", "xdut.vctl_inj", "v.xdut.vinj")],
                      "loop_alc_ac.txt") + """.endc
.end
"""


def measure(header, cells, iamb, work):
    """The ALC loop's 0 dB crossings [(Hz, margin deg), ...] at ambient iamb
    (A), by Tian's double injection at vctl, in folder work."""
    intact = gb.channel_text()
    channel = break_vctl(intact)
    fixture = gb.fixture_text(iamb)

    # nodesets from the intact channel
    ns = gb.op_nodesets(header, cells, intact, fixture, "Ven enx 0 {vdd}", work)
    gb.run_ngspice(DECK.format(header=header, cells=cells, channel=channel, fixture=fixture, nodesets=ns),
                   work, "loop_alc_ac")

    # loop gain and margins
    data = gb.read_wrdata(os.path.join(work, "loop_alc_ac.txt"), ncols=6)
    loop = gb.tian_loop_gain(gb.complex_columns(data, 1), gb.complex_columns(data, 4))
    return gb.phase_margins(data[:, 0], loop)


def main():
    work, header, cells = gb.signoff_inputs()
    iamb = float(gb.env("SIGNOFF_IAMB"))
    margins = measure(header, cells, iamb, work)
    for fc, pm in margins:
        print("crossing: %.4g Hz, %.1f deg" % (fc, pm))
    fc, pm = gb.worst_margin(margins)
    gb.report("pm_deg", pm)
    gb.report("fu_khz", margins[0][0] / 1e3)
    gb.report("crossings", len(margins))


if __name__ == "__main__":
    gb.main_guard(main)
