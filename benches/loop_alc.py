# ---------------------------------------------------------------------------
# loop_alc.py: phase margin of the ambient-light cancellation loop
# ---------------------------------------------------------------------------
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gerca_bench as gb  # noqa: E402


def core_ports(cells_text):
    """The port names of subcircuit core in cells_text (its .subckt line and
    any + continuation lines), lower case."""
    lines = cells_text.splitlines()
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == "core":
            ports = words[2:]
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [p.lower() for p in ports if "=" not in p]
    raise gb.MeasureError("no .subckt core in the cells' netlist")


def break_vctl(channel_text, cells_text):
    """Move the core instance's vctl port to node vctl_inj and join it to
    vctl through the injection sources. The core's ports are read from its
    .subckt line in cells_text; the instance line (xcore ... core) must have
    as many nodes, with vctl at the core's vctl port."""
    ports = core_ports(cells_text)
    k = ports.index("vctl")
    out = []
    found = 0
    for line in channel_text.splitlines():
        m = re.match(r"^(\s*xcore)\s+(.*)\s+(core)\s*$", line, re.I)
        if m:
            nodes = m.group(2).split()
            if len(nodes) != len(ports) or nodes[k] != "vctl":
                raise gb.MeasureError("core instance does not match the core's %d ports with vctl at port %d: %r"
                                      % (len(ports), k + 1, line))
            nodes[k] = "vctl_inj"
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
    channel = break_vctl(intact, cells)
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
