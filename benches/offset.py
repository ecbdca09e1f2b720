# ---------------------------------------------------------------------------
# offset.py: output offset and ALC sink current, loop settled
# ---------------------------------------------------------------------------
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gerca_bench as gb  # noqa: E402

# Read the sink's current through a 0 V source in the drain of every core MOS
# whose gate is vctl: device terminals and port nets survive extraction,
# instance names do not.
PROBE = "Visink"
PROBE_NODE = "isink_d"

# one mismatch sample per run; signoff sets its seed in the header
DECK = """* offset: output offset and ALC sink current, loop settled, no light
.include {header}
{cells}
{channel}
{fixture}
Ven enx 0 {{vdd}}
.control
set num_threads=1
op
let vos = 1000*(v(outp)-v(outn))
let isink = 1e6*i(v.xdut.xcore.{probe})
echo "vos_mv = $&vos"
echo "isink_ua = $&isink"
.endc
.end
"""

GATE = "vctl"


def _join_continuations(lines):
    """Lines with each '+' continuation joined to the line it continues
    (an extracted netlist may break an instance over several lines)."""
    out = []
    for raw in lines:
        line = raw.strip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(raw)
    return out


def probe_sink(cells_text, cell="core", probe=PROBE, node=PROBE_NODE):
    """Return the cells with a 0 V source in series with the drain of every
    MOS of `cell` whose gate is vctl. Fails if there is none, if their
    drains differ, or if the probe's names are already taken."""
    lines = _join_continuations(cells_text.splitlines())
    out = []
    inside = False
    found = []
    for raw in lines:
        line = raw.strip()
        m = gb.SUBCKT_RE.match(line)
        if m:
            inside = m.group(1).lower() == cell
            out.append(raw)
            continue
        if inside and line.lower().startswith(".ends"):
            if found:
                drains = {d for _, d in found}
                if len(drains) != 1:
                    raise gb.MeasureError("the ALC sink's pieces have different drains: %s" % sorted(drains))
                out.append("%s %s %s 0" % (probe, drains.pop(), node))
            inside = False
            out.append(raw)
            continue
        if inside and line and not line.startswith(("*", "+")):
            words = line.split()
            if words[0].lower() in (probe.lower(),) or node.lower() in [w.lower() for w in words[1:]]:
                raise gb.MeasureError("the name %s or node %s is already used in %s" % (probe, node, cell))
            if words[0][0].lower() in "xm" and len(words) >= 6 and "mos" in words[5].lower() \
                    and words[2].lower() == GATE:
                found.append((words[0], words[1]))
                words[1] = node
                raw = " ".join(words)
        out.append(raw)
    if not found:
        raise gb.MeasureError("no MOS gated by %s in cell %s" % (GATE, cell))
    return "\n".join(out) + "\n"


def parse_log(text):
    """vos_mv and isink_ua from the log of the offset deck."""
    vals = {}
    for name in ("vos_mv", "isink_ua"):
        hits = re.findall(r"^\s*%s\s*=\s*(\S+)\s*$" % name, text, re.M)
        if len(hits) != 1:
            raise gb.MeasureError("the log holds %d values of %s" % (len(hits), name))
        try:
            vals[name] = float(hits[0])
        except ValueError:
            raise gb.MeasureError("%s is not a number: %r" % (name, hits[0]))
        if not math.isfinite(vals[name]):
            raise gb.MeasureError("%s is not finite: %r" % (name, hits[0]))
    return vals


def main():
    work, header, cells = gb.signoff_inputs()
    cells = probe_sink(cells)

    # channel and fixture
    channel = gb.channel_text()
    fixture = gb.fixture_text("0")

    # run and figures
    log = gb.run_ngspice(DECK.format(header=header, cells=cells, channel=channel,
                                     fixture=fixture, probe=PROBE), work, "offset")
    vals = parse_log(log)
    gb.report("vos_mv", vals["vos_mv"])
    gb.report("isink_ua", vals["isink_ua"])


if __name__ == "__main__":
    gb.main_guard(main)
