# ---------------------------------------------------------------------------
# extract.py: main MRGC's small-signal parameters at one corner
# ---------------------------------------------------------------------------
import json
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import gerca_bench as gb  # noqa: E402

MeasureError = gb.MeasureError

# what model/mrgc.py takes, SI units; printed as JSON and written to
# SIGNOFF_DIR/extract.json
KEYS = ["gm1", "rpi1", "cpi1", "cmu1", "re1",
        "gm2", "rpi2", "cpi2", "cmu2", "re2",
        "gm3", "rpi3", "cpi3", "cmu3", "re3",
        "cmu4", "r1", "r2", "ccm", "rcm", "rd", "cd",
        "rs", "lpd", "cpd", "cpad", "rv"]

HBT = "npn13g2"
RES = "rppd"
CAP = "cap_cmim"
INNER = "qnpn13g2"
VBIC_MODEL = "npn13g2_nx_vbic"
OP_PARAMS = ["gm", "gpi", "cbe", "cbex", "cbc", "cbcx", "cbep", "ic", "vbe", "vbc", "gx", "go", "gmu"]
MODEL_PARAMS = ["re", "xre", "tnom"]
F_METER = 1e6

# ---------------------------------------------------------------------------
# Finding the devices by their nets
# ---------------------------------------------------------------------------
# Find the devices by their terminal nets in cell core, not by name: the
# extractor renames the drawn core's instances.
#
#   Q1   npn13G2 whose emitter is `in` (the main input; the dummy's is `ind`)
#   Q2   npn13G2 whose base is `in` (the two Nx = 10 halves, taken in parallel)
#   Q3   npn13G2 whose collector is `outm`; its emitter must be Q1's collector
#   Q4   npn13G2 whose collector is Q1's base (B1); its emitter Q2's collector
#   r1   rppd between vcca and outm            r2   rppd between vcca and B1
#   Ccm  cap_cmim from B1 to a node other than gnd;  Rcm rppd from there to gnd
#   Rd   rppd from `in` to a node X (not gnd);        Cd  cap_cmim from X to gnd
#
# Where a role has several instances (parallel units) they are summed.
def _parse_instance(line):
    """(name, nodes, model, line) of an X line; None for other lines."""
    if line[0] not in "xX":
        return None
    words = [w for w in line.split() if "=" not in w]
    return words[0], [n.lower() for n in words[1:-1]], words[-1].lower(), line


def find_core_devices(cells_text, cell="core"):
    """Map each role (q1 q2 q3 q4 r1 r2 ccm rcm rd cd) to the instances of
    cell `cell` that fill it, found by their nets. Raises MeasureError when
    a role is empty or the nets do not form an MRGC."""
    cells = gb.read_subckts(cells_text)
    if cell not in cells:
        raise MeasureError("cell %s is not in the netlist" % cell)
    insts = [i for i in (_parse_instance(l) for l in gb.joined_lines(cells[cell][1])) if i]
    hbts = [i for i in insts if i[2] == HBT]
    ress = [i for i in insts if i[2] == RES]
    caps = [i for i in insts if i[2] == CAP]
    for name, nodes, model, _ in hbts:
        if len(nodes) != 4:
            raise MeasureError("HBT %s has %d nodes, not 4" % (name, len(nodes)))
    for name, nodes, model, _ in ress:
        if len(nodes) != 3:
            raise MeasureError("resistor %s has %d nodes, not 3" % (name, len(nodes)))
    for name, nodes, model, _ in caps:
        if len(nodes) != 2:
            raise MeasureError("capacitor %s has %d nodes, not 2" % (name, len(nodes)))

    def need(role, found):
        if not found:
            raise MeasureError("no device of role %s in cell %s" % (role, cell))
        return found

    def one_net(role, found, index, what):
        nets = {f[1][index] for f in found}
        if len(nets) != 1:
            raise MeasureError("the pieces of %s have different %s nets: %s" % (role, what, sorted(nets)))
        return nets.pop()

    roles = {}
    roles["q1"] = need("q1", [h for h in hbts if h[1][2] == "in"])
    roles["q2"] = need("q2", [h for h in hbts if h[1][1] == "in"])
    roles["q3"] = need("q3", [h for h in hbts if h[1][0] == "outm"])
    b1 = one_net("q1", roles["q1"], 1, "base")
    c1 = one_net("q1", roles["q1"], 0, "collector")
    if one_net("q3", roles["q3"], 2, "emitter") != c1:
        raise MeasureError("Q3's emitter is not Q1's collector %s" % c1)
    c2 = one_net("q2", roles["q2"], 0, "collector")
    roles["q4"] = need("q4", [h for h in hbts if h[1][0] == b1])
    if one_net("q4", roles["q4"], 2, "emitter") != c2:
        raise MeasureError("Q4's emitter is not Q2's collector %s" % c2)
    pair = lambda inst: set(inst[1][:2])  # noqa: E731
    roles["r1"] = need("r1", [r for r in ress if pair(r) == {"vcca", "outm"}])
    roles["r2"] = need("r2", [r for r in ress if pair(r) == {"vcca", b1}])
    roles["ccm"] = need("ccm", [c for c in caps if b1 in c[1] and "gnd" not in c[1]])
    ccm_nets = {n for c in roles["ccm"] for n in c[1]} - {b1}
    if len(ccm_nets) != 1:
        raise MeasureError("the B1 compensation capacitors end on %s" % sorted(ccm_nets))
    xcm = ccm_nets.pop()
    roles["rcm"] = need("rcm", [r for r in ress if pair(r) == {xcm, "gnd"}])
    roles["rd"] = need("rd", [r for r in ress if "in" in r[1][:2] and pair(r) != {"in"}
                              and "gnd" not in r[1][:2]])
    rd_nets = {n for r in roles["rd"] for n in r[1][:2]} - {"in"}
    if len(rd_nets) != 1:
        raise MeasureError("the pad damping resistors end on %s" % sorted(rd_nets))
    xd = rd_nets.pop()
    roles["cd"] = need("cd", [c for c in caps if set(c[1]) == {xd, "gnd"}])
    return roles


# ---------------------------------------------------------------------------
# The deck
# ---------------------------------------------------------------------------
DECK = """* extract: operating point of the core in the channel, enabled, no light
.include {header}
{cells}
{channel}
{fixture}
Ven enx 0 {{vdd}}
* meters: each passive role alone on a 1 V source, at the same temperature
{meters}
* meter of vcca's source: a second bias cell from its own supply, its vcca
* loaded by the channel's header current (set after the first op), in held
* at the channel's level; an ac ampere drawn from its vcca
Vccm vccm 0 {{vdd}}
Birefm vccm irefm I = 10u*(temper+273.15)/300.15
Renm vccm enm 1k
Vinm inm 0 dc 0.8
Ildm vccam 0 dc 1m ac 1
{bias_meter}
.control
set num_threads=1
op
{op_lines}
let eqih = i(v.xdut.{probe})
let eqvin = v(in)
alter ildm dc = $&eqih
alter vinm dc = $&eqvin
op
let eqv = v(vccm) - v(vccam) - (v(vcc) - v(xdut.vcca))
echo "eq rv 0 dropdiff = $&eqv"
ac lin 1 {fmeter} {fmeter}
{ac_lines}
let eqv = -real(v(vccam))
echo "eq rv 0 ohm = $&eqv"
.endc
.end
"""

# rv, the small-signal resistance of vcca's source: r1 and r2 return to
# vcca, and the bias cell's header (about 4.5 ohm) makes Q1's signal current
# move it. A second bias cell in the same deck, from its own supply, has its
# vcca loaded by the channel's header current (read through a 0 V probe in
# the channel, then set by `alter` before a second op; the two drops must
# agree within 1 mV) and its `in` held at the channel's; rv is the real part
# of its vcca's impedance at 1 MHz (flat within 1 % to 1 GHz at tt).
PROBE = "veqhdr"
PROBE_NET = "vcca_eqhdr"


def probe_header(channel, cells_text):
    """The channel with a 0 V source between the bias cell's vcca port and
    the vcca net (the header's current), and the meter's bias instance.
    The bias cell is found as the instance of subcircuit `bias`, its vcca
    port by name."""
    cells = gb.read_subckts(cells_text)
    if "bias" not in cells:
        raise MeasureError("cell bias is not in the netlist")
    ports = [q.lower() for q in cells["bias"][0]]
    if "vcca" not in ports:
        raise MeasureError("cell bias has no port vcca")
    k = ports.index("vcca")
    out, found, meter, placed = [], 0, None, False
    for raw in channel.splitlines():
        words = raw.split()
        if words and words[0][0] in "xX" and words[-1].lower() == "bias":
            if len(words) != len(ports) + 2:
                raise MeasureError("the bias instance has %d nodes for %d ports" % (len(words) - 2, len(ports)))
            vnet = words[1 + k]
            words[1 + k] = PROBE_NET
            raw = " ".join(words)
            found += 1
            names = {"vcc": "vccm", "gnd": "0", "iref": "irefm", "en": "enm", "in": "inm", "vcca": "vccam"}
            meter = "xeqbm " + " ".join(names.get(q, q + "_eqm") for q in ports) + " bias"
        if words and words[0].lower() == ".ends" and found == 1 and not placed:
            out.append("%s %s %s 0" % (PROBE, PROBE_NET, vnet))
            placed = True
        out.append(raw)
    if found != 1 or not placed:
        raise MeasureError("the channel has %d instances of bias" % found)
    return "\n".join(out) + "\n", meter


# Resistors and capacitors are measured, not read from their names or sizes:
# the deck copies each role's instance lines onto a 1 V test source of their
# own (body to ground) at the same temperature; a resistor is 1 V over its op
# current, a capacitor the imaginary part of its current at 1 MHz over
# 2 pi f. The extraction's wiring capacitance is left out of these (it adds
# 1-2 % to Ccm, and 0.2 pF to the pad's 1 pF).
def _meter_lines(role, insts):
    """The role's instance lines moved onto node m_<role> and ground."""
    out = ["Vm_%s m_%s 0 dc 1 ac 1" % (role, role)]
    for k, (name, nodes, model, line) in enumerate(insts):
        words = line.split()
        nn = len(nodes)
        new_nodes = ["m_%s" % role, "0"] + ["0"] * (nn - 2)
        out.append(" ".join(["%s_m%s%d" % (words[0], role, k)] + new_nodes + words[1 + nn:]))
    return out


def build_deck(header, cells_text, channel, fixture, roles, inst_prefix="xdut.xcore"):
    """The extraction deck's text."""
    channel, bias_meter = probe_header(channel, cells_text)
    meters = []
    for role in ("r1", "r2", "rcm", "rd", "ccm", "cd"):
        meters += _meter_lines(role, roles[role])
    op_lines = []
    for role in ("q1", "q2", "q3", "q4"):
        for k, (name, nodes, model, line) in enumerate(roles[role]):
            dev = "q.%s.%s.%s" % (inst_prefix, name.lower(), INNER)
            mod = "%s.%s:%s" % (inst_prefix, name.lower(), VBIC_MODEL)
            for p in OP_PARAMS:
                op_lines.append("let eqv = @%s[%s]" % (dev, p))
                op_lines.append('echo "eq %s %d %s = $&eqv"' % (role, k, p))
            for p in MODEL_PARAMS:
                op_lines.append("let eqv = @%s[%s]" % (mod, p))
                op_lines.append('echo "eq %s %d %s = $&eqv"' % (role, k, p))
    for role in ("r1", "r2", "rcm", "rd"):
        op_lines.append("let eqv = -1/i(vm_%s)" % role)
        op_lines.append('echo "eq %s 0 ohm = $&eqv"' % role)
    ac_lines = []
    for role in ("ccm", "cd"):
        ac_lines.append("let eqv = -imag(i(vm_%s))/(2*pi*%g)" % (role, F_METER))
        ac_lines.append('echo "eq %s 0 farad = $&eqv"' % role)
    return DECK.format(header=header, cells=cells_text, channel=channel, fixture=fixture,
                       meters="\n".join(meters), op_lines="\n".join(op_lines),
                       fmeter="%g" % F_METER, ac_lines="\n".join(ac_lines),
                       bias_meter=bias_meter, probe=PROBE)


# ---------------------------------------------------------------------------
# Reading the log
# ---------------------------------------------------------------------------
EQ_LINE = re.compile(r"^\s*eq\s+(\w+)\s+(\d+)\s+(\w+)\s*=\s*(.*?)\s*$")


def parse_log(text):
    """{(role, index, param): value} from the 'eq' lines of the log. A line
    that starts 'eq ' but is not 'eq ROLE N PARAM = NUMBER', a value that
    is not a finite number, or a repeated key raises MeasureError."""
    vals = {}
    for n, raw in enumerate(text.splitlines(), 1):
        if not raw.strip().startswith("eq "):
            continue
        m = EQ_LINE.match(raw)
        if not m:
            raise MeasureError("log line %d is garbled: %r" % (n, raw[:80]))
        role, idx, param, value = m.group(1), int(m.group(2)), m.group(3), m.group(4)
        try:
            v = float(value)
        except ValueError:
            raise MeasureError("log line %d: %s of %s is not a number: %r" % (n, param, role, value))
        if not math.isfinite(v):
            raise MeasureError("log line %d: %s of %s is not finite" % (n, param, role))
        key = (role, idx, param)
        if key in vals:
            raise MeasureError("log line %d repeats %s %d %s" % (n, role, idx, param))
        vals[key] = v
    if not vals:
        raise MeasureError("the log holds no extracted values")
    return vals


def _pieces(vals, role):
    idx = sorted({k[1] for k in vals if k[0] == role})
    if not idx or idx != list(range(len(idx))):
        raise MeasureError("the log has no complete set of pieces for %s" % role)
    return idx


def _get(vals, role, k, param):
    key = (role, k, param)
    if key not in vals:
        raise MeasureError("the log has no %s for %s piece %d" % (param, role, k))
    return vals[key]


# Small-signal quantities of the HBT, read from ngspice's VBIC (level 9)
# operating-point parameters of the kit's inner instance Qnpn13G2:
#   gm    @q[gm], the internal junction's transconductance (dIc/dVbe')
#   rpi   1/@q[gpi]
#   cpi   @q[cbe] + @q[cbex]
#   cmu   @q[cbc] + @q[cbcx] + @q[cbep]: the intrinsic and extrinsic
#         base-collector charges and the parasitic pnp's emitter junction,
#         which lies from the extrinsic base to the collector
#   re    the model's re, scaled to the corner's temperature as VBIC does,
#         re (T/Tnom)^xre (the device's own rise by self-heating, about 1 K,
#         left out: 0.15 % of re)
# gm is intrinsic; mrgc.py takes the terminal gm/(1 + (gm + gpi) re). Checked
# on one Nx = 10 device at 0.8 mA, emitter grounded for ac: its collector
# current over base voltage at 1 GHz is 26.93 mS, the terminal form 26.87 mS.
# Below the HBT's thermal pole (rth cth = 5.4 ns, 30 MHz) self-heating lowers
# the terminal gm by a few per cent more (25.2 mS at 1 MHz there, at 1.8 V
# VCE); no op parameter gives that, and the model leaves it out.
# The base and collector resistances (rbx, rbi, rcx, rci) are not carried:
# in series with B1's 1.5 kohm, or in the collector, they move the input pair
# by well under 1 %.
def hbt_values(vals, role, temp_c):
    """(gm, rpi, cpi, cmu, re) of a role, its pieces in parallel."""
    gm = gpi = cpi = cmu = gre = 0.0
    for k in _pieces(vals, role):
        g = _get(vals, role, k, "gm")
        p = _get(vals, role, k, "gpi")
        if g <= 0 or p <= 0:
            raise MeasureError("%s piece %d has gm %g, gpi %g: not a forward-active HBT" % (role, k, g, p))
        gm += g
        gpi += p
        cpi += _get(vals, role, k, "cbe") + _get(vals, role, k, "cbex")
        cmu += _get(vals, role, k, "cbc") + _get(vals, role, k, "cbcx") + _get(vals, role, k, "cbep")
        re0 = _get(vals, role, k, "re")
        xre = _get(vals, role, k, "xre")
        tnom = _get(vals, role, k, "tnom")
        if re0 <= 0:
            raise MeasureError("%s piece %d has re %g" % (role, k, re0))
        re_t = re0 * ((temp_c + 273.15) / (tnom + 273.15)) ** xre
        gre += 1.0 / re_t
    if cpi <= 0 or cmu <= 0:
        raise MeasureError("%s has c-pi %g and c-mu %g" % (role, cpi, cmu))
    return gm, 1.0 / gpi, cpi, cmu, 1.0 / gre


def passive_value(vals, role, param):
    v = _get(vals, role, 0, param)
    if v <= 0:
        raise MeasureError("%s measures %g %s: not a resistor or capacitor to ground" % (role, v, param))
    return v


# the photodiode, read from benches/fixture.spice
FIXTURE = {"rs": ("rpd", "r"), "lpd": ("lpd", "l"), "cpd": ("cpd", "c"), "cpad": ("cpad", "c")}
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
               "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with its scale suffix (1n, 0.25, 4meg)."""
    m = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", text.strip().lower())
    if not m:
        raise MeasureError("%r is not a SPICE number" % text)
    return float(m.group(1)) * SPICE_SCALE.get(m.group(2) or "", 1.0)


def read_fixture(text):
    """rs, lpd, cpd, cpad of the bench photodiode (benches/fixture.spice)."""
    out = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 4 or line.lstrip().startswith("*"):
            continue
        for key, (name, kind) in FIXTURE.items():
            if words[0].lower() == name:
                if key in out:
                    raise MeasureError("the fixture has two elements %s" % name)
                out[key] = spice_number(words[3])
    missing = [k for k in FIXTURE if k not in out]
    if missing:
        raise MeasureError("the fixture has no %s" % ", ".join(FIXTURE[k][0] for k in missing))
    return out


def temperature(header_text):
    """The corner's temperature from the header's .temp line."""
    hits = re.findall(r"^\s*\.temp\s+(\S+)", header_text, re.M | re.I)
    if len(hits) != 1:
        raise MeasureError("the header has %d .temp lines" % len(hits))
    return spice_number(hits[0])


def extracted(log_text, temp_c, fixture_text):
    """The JSON dict of KEYS from the deck's log."""
    vals = parse_log(log_text)
    out = {}
    for n, role in ((1, "q1"), (2, "q2"), (3, "q3")):
        gm, rpi, cpi, cmu, re_ = hbt_values(vals, role, temp_c)
        out.update({"gm%d" % n: gm, "rpi%d" % n: rpi, "cpi%d" % n: cpi,
                    "cmu%d" % n: cmu, "re%d" % n: re_})
    out["cmu4"] = hbt_values(vals, "q4", temp_c)[3]
    for role in ("r1", "r2", "rcm", "rd"):
        out[role] = passive_value(vals, role, "ohm")
    for role in ("ccm", "cd"):
        out[role] = passive_value(vals, role, "farad")
    drift = _get(vals, "rv", 0, "dropdiff")
    if abs(drift) > 1e-3:
        raise MeasureError("the header meter's drop differs from the channel's by %.3g V" % drift)
    out["rv"] = passive_value(vals, "rv", "ohm")
    out.update(read_fixture(fixture_text))
    return {k: out[k] for k in KEYS}


def header_text(header):
    """The model lines: $SIGNOFF_HEADER names a file (or holds the text)."""
    if os.path.isfile(header):
        with open(header) as fh:
            return fh.read()
    return header


def run(header, cells_text, workdir):
    """Run the deck in workdir and return the extracted dict."""
    roles = find_core_devices(cells_text)
    with open(os.path.join(ROOT, "channel", "gerca.spice")) as fh:
        channel = fh.read()
    with open(os.path.join(ROOT, "benches", "fixture.spice")) as fh:
        fixture = fh.read()
    htext = header_text(header)
    inc = header if os.path.isfile(header) else None
    if inc is None:
        inc = os.path.join(workdir, "extract_header.spice")
        with open(inc, "w") as fh:
            fh.write(htext)
    deck = build_deck(inc, cells_text, channel, fixture.replace("{iamb}", "0"), roles)
    log = gb.run_ngspice(deck, workdir, "extract")
    return extracted(log, temperature(htext), fixture)


def header_from_run(run_sp):
    """The corner's model lines of a signoff run deck: every line before
    its '.include cells.spice'."""
    with open(run_sp) as fh:
        lines = fh.read().splitlines()
    for n, line in enumerate(lines):
        if re.match(r"^\s*\.include\s+cells\.spice\s*$", line, re.I):
            return "\n".join(lines[:n]) + "\n"
    raise MeasureError("%s has no '.include cells.spice'" % run_sp)


def main():
    """Through signoff: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST. By hand:
    extract.py RUNDIR WORKDIR, RUNDIR being the folder of one bench run of
    `signoff sim` (its run.sp and cells.spice)."""
    if len(sys.argv) == 3:
        rundir, work = sys.argv[1], sys.argv[2]
        os.makedirs(work, exist_ok=True)
        header = os.path.join(os.path.abspath(work), "extract_header.spice")
        with open(header, "w") as fh:
            fh.write(header_from_run(os.path.join(rundir, "run.sp")))
        with open(os.path.join(rundir, "cells.spice")) as fh:
            cells_text = fh.read()
    elif len(sys.argv) == 1:
        work = gb.env("SIGNOFF_DIR")
        header = gb.env("SIGNOFF_HEADER")
        with open(gb.env("SIGNOFF_NETLIST")) as fh:
            cells_text = fh.read()
    else:
        raise MeasureError("usage: extract.py [RUNDIR WORKDIR]")
    out = run(header, cells_text, work)
    text = json.dumps(out, indent=1, sort_keys=False)
    with open(os.path.join(work, "extract.json"), "w") as fh:
        fh.write(text + "\n")
    print(text)


if __name__ == "__main__":
    gb.main_guard(main)
