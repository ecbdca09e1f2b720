# ---------------------------------------------------------------------------
# mrgc.py: MRGC transimpedance, input impedance and input pole pair
# ---------------------------------------------------------------------------
import math

import numpy as np
from numpy.polynomial import Polynomial

# The equations of "A High Bandwidth Modified Regulated Cascode TIA for High
# Capacitance Photodiodes in VLC" (Kassem and Darwazeh), section II.B,
# derived again from the small-signal circuit of its Fig. 3, with what this
# core adds: the photodiode's series resistance Rs, lead inductance L and
# pad capacitance Cpad; Q1's base current; Q4's and the compensation's
# capacitance at B1; and each HBT's emitter resistance RE.

# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------
# keys of model/extract.py, SI units
#   gm1 rpi1 cpi1 cmu1 re1   Q1, common base, emitter on `in`, base on B1
#   gm2 rpi2 cpi2 cmu2 re2   Q2, common emitter, base on `in` (both halves)
#   gm3 rpi3 cpi3 cmu3 re3   Q3, common-base cascode on Q1's collector C1
#   cmu4                     Q4, Q2's cascode: its c-mu loads B1
#   r1 r2                    loads of outm and of B1, to vcca
#   ccm rcm                  B1 compensation, Ccm in series with Rcm to ground
#   rd cd                    pad damping at `in`, Rd in series with Cd
#   rs lpd cpd cpad          photodiode: Cpd -- Rs -- L -- `in`, Cpad at `in`
# optional: rv, the small-signal resistance of vcca's source (the bias
# cell's header), and cout, further load on outm; both default to 0
KEYS = ["gm1", "rpi1", "cpi1", "cmu1", "re1",
        "gm2", "rpi2", "cpi2", "cmu2", "re2",
        "gm3", "rpi3", "cpi3", "cmu3", "re3",
        "cmu4", "r1", "r2", "ccm", "rcm", "rd", "cd",
        "rs", "lpd", "cpd", "cpad"]
OPTIONAL = ["cout", "rv"]
POSITIVE = ["gm1", "gm2", "gm3", "rpi1", "rpi2", "rpi3", "r1", "r2", "cpd"]


class ModelError(ValueError):
    """The parameters cannot describe an MRGC."""


def check(p):
    """The parameters as floats: every key present, finite and not
    negative; transconductances, r-pi, r1, r2 and Cpd above zero."""
    missing = [k for k in KEYS if k not in p]
    if missing:
        raise ModelError("parameters missing: %s" % ", ".join(missing))
    q = {}
    for k in KEYS + [k for k in OPTIONAL if k in p]:
        try:
            v = float(p[k])
        except (TypeError, ValueError):
            raise ModelError("parameter %s is not a number: %r" % (k, p[k]))
        if not math.isfinite(v):
            raise ModelError("parameter %s is not finite" % k)
        if v < 0 or (v == 0 and k in POSITIVE):
            raise ModelError("parameter %s = %g must be positive" % (k, v))
        q[k] = v
    q.setdefault("cout", 0.0)
    q.setdefault("rv", 0.0)
    return q


# ---------------------------------------------------------------------------
# 1. Terminal quantities
# ---------------------------------------------------------------------------
# gm is VBIC's internal junction's. With RE in the emitter, and
# k = 1 + (gm + 1/rpi) RE:
#     G = gm / k,   g'pi = 1 / (rpi k),   c'pi = cpi / k
# (exact for the admittances seen at the terminals while
# 2 pi f cpi RE << 1, i.e. to some 50 GHz here).
def terminal(gm, rpi, cpi, re_):
    """(G, g'pi, c'pi) of an HBT with RE in its emitter (section 1)."""
    k = 1.0 + (gm + 1.0 / rpi) * re_
    return gm / k, 1.0 / (rpi * k), cpi / k


# ---------------------------------------------------------------------------
# 2. The small-signal circuit
# ---------------------------------------------------------------------------
# Paper's Fig. 3, with the nodes
#     in (v), B1 (b), C1 (c), outm (o)
# Q1: y1 = g'pi1 + s c'pi1 from B1 to in, G1 (b - v) from C1 to in,
#     cmu1 from B1 to C1.
# Q2: G2 v from B1 to ground (through its cascode Q4, taken as an ideal
#     current buffer); g'pi2, c'pi2 and cmu2 from in to ground.
# Q3: base at AC ground; C1 is its emitter, 1/(G3 + g'pi3) ohm, and Q3
#     passes the current gain
#         alpha3 = G3 r'pi3 / (1 + G3 r'pi3),   r'pi3 = 1/g'pi3,
#     to outm, with cmu3 (+ cout) and r1 there. C1 is low in impedance but
#     not quiet: Q1's signal current moves it by
#         c = -k13 (b - v),   k13 = G1 / (G3 + g'pi3),
#     about as much as B1, in antiphase, so cmu1 carries
#     s cmu1 (b - c) = s cmu1 b + s cmu1 k13 (b - v): cmu1 to ground, and
#     cmu1 k13 between B1 and in in B1's equation alone (its current goes
#     on through Q3, not into `in`). The MRGC thus moves Q1's c-mu off the
#     input, as the paper says, but leaves it doubled at B1.
# B1: r2, cmu4, and Ccm (Rcm is left out below 1/(2 pi Rcm Ccm), 1.6 GHz).
# vcca: r1 and r2 return to vcca, whose source has resistance rv (the
# header, about 4.5 ohm). Q1's signal current, drawn through Q3 and r1,
# moves vcca, and r2 carries that to B1 (10 % of A at typical). The
# current drawn from vcca is alpha3 G1 (b - v) + g2 (vcca - b), so
#     vcca = kv (g2 b - alpha3 G1 (b - v)),   kv = rv / (1 + rv / r2)
# and the current leaving B1 through r2 is
#     g2 (b - vcca) = g2' b + gv (b - v),
#     g2' = g2 (1 - kv g2),   gv = kv alpha3 G1 g2,   g2 = 1/r2
# (gv acts between B1 and in in B1's equation alone). The dummy side and
# the post-amplifier see vcca in common mode; outm below is outm - vcca.
# Lead: Cpd -- Rs -- L -- in; Cpad at in (the Rd-Cd damping is a short
# only near its 5 GHz tank and is left out of the closed form).
#
# With Cg = cmu1 + cmu4 + Ccm, Cin = c'pi2 + cmu2 + Cpad:
#
# KCL at B1:   b (g2' + s Cg) + (y1 + gv + s cmu1 k13)(b - v) + G2 v = 0
#     =>  v - b = v NB / DB,
#         NB = (g2' + G2) + s Cg                               = n0 + n1 s
#         DB = (g2' + g'pi1 + gv) + s (Cg + c'pi1 + cmu1 k13)  = d0 + d1 s
# KCL at in:   iL = v (g'pi2 + s Cin) + (G1 + y1)(v - b)
#     =>  Yrgc = iL / v = [ (g'pi2 + s Cin) DB + (G1 + y1) NB ] / DB
#              = P(s) / DB,   P = p0 + p1 s + p2 s^2
#         p0 = g'pi2 d0 + (G1 + g'pi1) n0
#         p1 = g'pi2 d1 + Cin d0 + (G1 + g'pi1) n1 + c'pi1 n0
#         p2 = Cin d1 + c'pi1 n1
# Lead:  Iph = s Cpd vpd + iL,  vpd = v + (Rs + s L) iL
#     =>  v / Iph = DB / Den,
#         Den = P (1 + s Cpd Rs + s^2 Cpd L) + s Cpd DB
# Output: outm = alpha3 G1 r1 (v - b) / (1 + s r1 Co),  Co = cmu3 + cout
#
# So the transimpedance to outm (light into `in` raises outm):
#
#     Zt(s) = alpha3 G1 r1 NB(s) / [ Den(s) (1 + s r1 Co) ]            (A)
#
#     Den = a0 + a1 s + a2 s^2 + a3 s^3 + a4 s^4
#         a0 = p0
#         a1 = p1 + p0 Cpd Rs + Cpd d0
#         a2 = p2 + p1 Cpd Rs + p0 Cpd L + Cpd d1
#         a3 = p2 Cpd Rs + p1 Cpd L
#         a4 = p2 Cpd L
# and with the output pole, b_k = a_k + r1 Co a_(k-1) (five poles in all).
def coefficients(params):
    """The quantities of section 2: terminal values, p, a, b (the
    denominator with the output pole), numerator (alpha3 G1 r1) NB."""
    p = check(params)
    G1, gp1, cp1 = terminal(p["gm1"], p["rpi1"], p["cpi1"], p["re1"])
    G2, gp2, cp2 = terminal(p["gm2"], p["rpi2"], p["cpi2"], p["re2"])
    G3, gp3, _ = terminal(p["gm3"], p["rpi3"], p["cpi3"], p["re3"])
    alpha3 = G3 / (G3 + gp3)
    kv = p["rv"] / (1.0 + p["rv"] / p["r2"])
    g2 = (1.0 - kv / p["r2"]) / p["r2"]
    gv = kv * alpha3 * G1 / p["r2"]
    cg = p["cmu1"] + p["cmu4"] + p["ccm"]
    cin = cp2 + p["cmu2"] + p["cpad"]
    cpd, rs, L = p["cpd"], p["rs"], p["lpd"]
    n0, n1 = g2 + G2, cg
    k13 = G1 / (G3 + gp3)
    d0, d1 = g2 + gp1 + gv, cg + cp1 + p["cmu1"] * k13
    p0 = gp2 * d0 + (G1 + gp1) * n0
    p1 = gp2 * d1 + cin * d0 + (G1 + gp1) * n1 + cp1 * n0
    p2 = cin * d1 + cp1 * n1
    a = [p0,
         p1 + p0 * cpd * rs + cpd * d0,
         p2 + p1 * cpd * rs + p0 * cpd * L + cpd * d1,
         p2 * cpd * rs + p1 * cpd * L,
         p2 * cpd * L]
    tau_o = p["r1"] * (p["cmu3"] + p["cout"])
    b = [a[k] + (tau_o * a[k - 1] if k > 0 else 0.0) for k in range(5)] + [tau_o * a[4]]
    gain = alpha3 * G1 * p["r1"]
    return {"G1": G1, "G2": G2, "G3": G3, "gpi1": gp1, "gpi2": gp2, "cpi1": cp1, "cpi2": cp2,
            "alpha3": alpha3, "gv": gv, "k13": k13, "g2": g2, "cg": cg, "cin": cin, "n": [n0, n1], "d": [d0, d1],
            "p": [p0, p1, p2], "a": a, "b": b, "gain": gain, "tau_o": tau_o}


def transfer_function(params):
    """(numerator, denominator) of (A), numpy Polynomials in s (ohm)."""
    c = coefficients(params)
    return Polynomial([c["gain"] * c["n"][0], c["gain"] * c["n"][1]]), Polynomial(c["b"])


# ---------------------------------------------------------------------------
# 3. Midband
# ---------------------------------------------------------------------------
#     Rin    = d0 / p0
#            -> 1 / (G1 (1 + G2 r2))        (paper's (1), g'pi = 0, rv = 0)
#     A      = G2 / d0,  the regulating gain with its loads
#     Zt(0)  = alpha3 G1 r1 n0 / p0   -> r1          (paper's (4))
def midband(params):
    """Rin (ohm), current gain outm-current / photocurrent, and Zt(0) to
    outm (ohm) (section 3)."""
    c = coefficients(params)
    rin = c["d"][0] / c["p"][0]
    zt = c["gain"] * c["n"][0] / c["p"][0]
    return {"rin_ohm": rin, "ai": zt / float(params["r1"]), "zt_outm_ohm": zt,
            "a_loop": c["G2"] / c["d"][0]}


# ---------------------------------------------------------------------------
# 4. The input pole pair
# ---------------------------------------------------------------------------
# The second-order form of (A), as the paper takes
# its (7)-(8), keeps b0, b1, b2:
#     wn^2 = b0 / b2,     Q = sqrt(b0 b2) / b1
# and its -3 dB frequency, with u = 1 - 1/(2 Q^2):
#     f3 = wn / (2 pi) * sqrt(u + sqrt(u^2 + 1))
def second_order(params):
    """wn (rad/s), Q and the -3 dB frequency (Hz) of the input pole pair
    (section 4)."""
    b = coefficients(params)["b"]
    wn = math.sqrt(b[0] / b[2])
    q = math.sqrt(b[0] * b[2]) / b[1]
    return {"wn": wn, "q": q, "f3_hz": f3_biquad(wn / (2 * math.pi), q)}


def f3_biquad(fn, q):
    """-3 dB frequency of 1 / (1 + s/(wn Q) + s^2/wn^2)."""
    u = 1.0 - 1.0 / (2.0 * q * q)
    return fn * math.sqrt(u + math.sqrt(u * u + 1.0))


def f3_of(h, f_lo=1e5, f_hi=1e11):
    """-3 dB frequency of a callable response h(f) (complex), against its
    value at f_lo: the last fall through -3 dB, by bisection on a log grid."""
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), 4001)
    mag = np.abs(np.array([h(x) for x in f]))
    ref = mag[0]
    below = mag < ref / math.sqrt(2.0)
    idx = [i for i in range(1, f.size) if below[i] and not below[i - 1]]
    if not idx:
        raise ModelError("the response does not fall 3 dB within %g Hz" % f_hi)
    lo, hi = f[idx[-1] - 1], f[idx[-1]]
    for _ in range(60):
        mid = math.sqrt(lo * hi)
        if abs(h(mid)) < ref / math.sqrt(2.0):
            hi = mid
        else:
            lo = mid
    return math.sqrt(lo * hi)


def response(params, f, poles_hz=()):
    """(A) at frequencies f (Hz), times the real poles poles_hz (the
    post-amplifier's, normalised to 1 at DC)."""
    num, den = transfer_function(params)
    s = 2j * math.pi * np.asarray(f, float)
    h = num(s) / den(s)
    for fp in poles_hz:
        h = h / (1 + s / (2 * math.pi * fp))
    return h


# ---------------------------------------------------------------------------
# The whole small-signal circuit, by nodes: the check on (A)
# ---------------------------------------------------------------------------
_NODES = ["pd", "in", "dmp", "e1", "b1", "cm", "c1", "e3", "out", "e2", "vcca", "iL"]


def nodal_response(params, f, node="outm"):
    """Transimpedance to outm of the whole small-signal circuit (modified
    nodal analysis): RE as resistors to internal emitters, C1 loaded by Q3's
    emitter (g_pi3, c_pi3, RE3), Rcm in series with Ccm, Rd-Cd at `in`,
    Q1's c-mu current through Q3, Q4 an ideal current buffer. node: the
    node whose voltage per ampere of photocurrent is returned: outm (the
    default) is outm - vcca, the part the post-amplifier's pair sees against
    the dummy's outd, which moves with vcca too; or any node of _NODES."""
    p = check(params)
    n = len(_NODES)
    ix = {k: i for i, k in enumerate(_NODES)}
    out = []
    for fr in np.atleast_1d(np.asarray(f, float)):
        s = 2j * math.pi * fr
        Y = np.zeros((n, n), complex)
        rhs = np.zeros(n, complex)

        def adm(a, b, y):
            for u, w, sgn in ((a, b, 1), (b, a, 1)):
                if u is not None:
                    Y[ix[u], ix[u]] += y
                    if w is not None:
                        Y[ix[u], ix[w]] -= y

        def vccs(frm, to, cp, cn, g):
            """current g (v(cp) - v(cn)) leaving node frm, entering node to"""
            for node, sgn in ((frm, 1), (to, -1)):
                if node is None:
                    continue
                for ctl, cs in ((cp, 1), (cn, -1)):
                    if ctl is not None:
                        Y[ix[node], ix[ctl]] += sgn * cs * g

        def res(a, b, r):
            adm(a, b, 1.0 / r if r > 0 else 1e12)

        def series_rc(a, b, r, c):
            if c > 0:
                adm(a, b, 1.0 / (r + 1.0 / (s * c)))

        # photodiode and lead: Cpd at pd, branch current iL from pd to in
        adm("pd", None, s * p["cpd"])
        k = ix["iL"]
        Y[ix["pd"], k] += 1
        Y[ix["in"], k] -= 1
        Y[k, ix["pd"]] += 1
        Y[k, ix["in"]] -= 1
        Y[k, k] -= p["rs"] + s * p["lpd"]
        rhs[ix["pd"]] = 1.0
        # pad and damping at in; cmu2 to Q2's collector, held by Q4
        adm("in", None, s * (p["cpad"] + p["cmu2"]))
        Y[ix["dmp"], ix["dmp"]] += 1.0  # placeholder node, tied below
        series_rc("in", None, p["rd"], p["cd"])
        # Q1: emitter in -- RE1 -- e1; base b1; collector c1
        res("in", "e1", p["re1"])
        adm("b1", "e1", 1.0 / p["rpi1"] + s * p["cpi1"])
        vccs("c1", "e1", "b1", "e1", p["gm1"])
        adm("b1", "c1", s * p["cmu1"])
        # Q2: base in, emitter e2 -- RE2 -- ground; collector current from b1
        res("e2", None, p["re2"])
        adm("in", "e2", 1.0 / p["rpi2"] + s * p["cpi2"])
        vccs("b1", "e2", "in", "e2", p["gm2"])
        # B1: r2, cmu4, Ccm -- Rcm
        res("b1", "vcca", p["r2"])
        res("vcca", None, p["rv"])
        adm("b1", None, s * p["cmu4"])
        series_rc("b1", None, p["rcm"], p["ccm"])
        Y[ix["cm"], ix["cm"]] += 1.0  # placeholder node
        # Q3: base AC ground, emitter c1 -- RE3 -- e3, collector out
        res("c1", "e3", p["re3"])
        adm(None, "e3", 1.0 / p["rpi3"] + s * p["cpi3"])
        vccs("out", "e3", None, "e3", p["gm3"])
        adm("out", None, s * (p["cmu3"] + p["cout"]))
        res("out", "vcca", p["r1"])
        x = np.linalg.solve(Y, rhs)
        if node == "outm":
            out.append(x[ix["out"]] - x[ix["vcca"]])
        else:
            out.append(x[ix[node]])
    return np.array(out)


# ---------------------------------------------------------------------------
# 5. The paper's forms
# ---------------------------------------------------------------------------
# The limit Rs = L = Cpad = 0, g'pi = 0, RE = 0,
# rv = 0, cmu4 = Ccm = 0, gm3 = gm1 (so k13 = 1), r'pi3 large: there
# (Cpd -> cin)
#     b0 r2 = gm1 (1 + A)                                  A = gm2 r2
#     b2 r2 = cin (cpi1 r2 + 2 cmu1 r2 + cmu3 r1) + cpi1 cmu1 r2
#             + cpi1 cmu3 r1 (1 + A) + cmu1 cmu3 gm1 r1 r2
#     b1 r2 = cin + cpi1 (1 + A) + cmu1 gm1 r2 + cmu3 gm1 r1 (1 + A)
# which are the paper's (7) and (8) divided through by gm1 rpi3 as rpi3
# grows, less their terms in 1/gm1 (cin cmu1/gm1 in b, cmu1 (1 + A) in d
# and the like: C1's own impedance in the second order, under 1 % of wn
# and Q for a 4 nF photodiode), and with the slip in d mended: the
# paper's bracket
# cpi1 (1 + A + cpi1 gm1 rpi3 + A gm1 rpi3) holds a capacitance in a
# dimensionless sum; derived again, it is cpi1 (1 + A + gm1 rpi3 +
# A gm1 rpi3). The term cmu1 gm1 r2 rpi3 that (7) lists twice is right:
# once from gm1, once from gm3 = gm1. (paper_wn_q() codes (7)-(8) so
# mended, with gm3 = gm1 as the paper takes it, for the tests.)
def paper_wn_q(gm1, gm2, r1, r2, rpi3, cin, cpi1, cmu1, cmu3):
    """wn and Q of the paper's (7)-(8), its slip in d mended, gm3 = gm1."""
    A = gm2 * r2
    x = r2 + rpi3 + gm1 * r2 * rpi3 + A * rpi3
    num = gm1 * (1 + A + gm1 * rpi3 + gm2 * gm1 * r2 * rpi3)
    b = (cin * (cpi1 * r2 + cmu1 * r2 + cmu3 * r1 + cmu1 * rpi3 + cpi1 * gm1 * r2 * rpi3
                + cmu1 * gm1 * r2 * rpi3 + cmu3 * gm1 * r1 * rpi3 + cmu1 * gm1 * r2 * rpi3)
         + cpi1 * cmu1 * x + cpi1 * cmu3 * r1 * (1 + A + A * gm1 * rpi3 + gm1 * rpi3)
         + cmu1 * cmu3 * gm1 * r1 * x)
    wn = math.sqrt(num / b)
    d = (cin * (1 + gm1 * rpi3) + cpi1 * (1 + A + gm1 * rpi3 + A * gm1 * rpi3)
         + cmu1 * gm1 * (r2 + rpi3 + gm1 * r2 * rpi3 + A * rpi3)
         + cmu3 * gm1 * r1 * (1 + gm1 * rpi3 + A * gm1 * rpi3 + A))
    return wn, num / (d * wn)


def paper_rin(gm1, gm2, r2):
    """The paper's (1)."""
    return 1.0 / (gm1 * (1 + gm2 * r2))


# ---------------------------------------------------------------------------
# What the real-number model takes
# ---------------------------------------------------------------------------
# The model runs the second-order form of section 4 (fn_hz and Q): within
# 2.0 % of the transistors' -3 dB bandwidth at the three corners and at their
# 85 C, 3.0 V crossings (model/check.py). transfer_function() (all of (A))
# and nodal_response() (the whole circuit) are the checks on it.
#
# Left out, and what it is worth: the HBTs' self-heating (VBIC's thermal
# network, rth cth = 5.4 ns for Nx = 10: a gm doublet near 30 MHz; below
# it the transistors' terminal gm is about 4 % lower for Q1 and 1.5 % for Q2
# at typical, from the ac bench at 1 MHz; carried with those droops it would
# move f3 by -1 to -3 %, no nearer the transistors on the whole); base and
# collector resistances; Q4's own poles (near fT); the dummy's response to
# vcca; the extraction's wiring capacitance (0.3 pF at in, 20 fF at B1).
def model_params(extracted, postamp=None):
    """Plusargs of the real-number model from an extracted dict.

    postamp: optional dict with gain (differential, outp-outn over
    inp-inn) and poles_hz (its real poles); without it zt_ohm is to outm
    alone and zt_to says so.
    Returns fn_hz, q, zt_ohm, zt_to, rin_ohm, f3_pair_hz, out_pole_hz and
    poles_hz (the poles carried besides the pair: outm's, the post-amp's).
    """
    so = second_order(extracted)
    mb = midband(extracted)
    c = coefficients(extracted)
    out = {"fn_hz": so["wn"] / (2 * math.pi), "q": so["q"], "rin_ohm": mb["rin_ohm"],
           "f3_pair_hz": so["f3_hz"], "zt_outm_ohm": mb["zt_outm_ohm"]}
    poles = []
    if postamp:
        out["zt_ohm"] = mb["zt_outm_ohm"] * float(postamp["gain"])
        out["zt_to"] = "outp-outn"
        poles += [float(x) for x in postamp.get("poles_hz", ())]
    else:
        out["zt_ohm"] = mb["zt_outm_ohm"]
        out["zt_to"] = "outm"
    out["poles_hz"] = poles
    out["out_pole_hz"] = 1.0 / (2 * math.pi * c["tau_o"]) if c["tau_o"] > 0 else float("inf")
    return out


def main(argv):
    """mrgc.py EXTRACT.json [POSTAMP_GAIN POSTAMP_POLE_HZ]: the real-number
    model's plusargs, one line: +fn_hz=... +q=... +zt_ohm=... +pole1_hz=..."""
    import json
    if len(argv) not in (2, 4):
        raise SystemExit("usage: mrgc.py EXTRACT.json [POSTAMP_GAIN POSTAMP_POLE_HZ]")
    try:
        with open(argv[1]) as fh:
            ext = json.load(fh)
        pa = {"gain": float(argv[2]), "poles_hz": [float(argv[3])]} if len(argv) == 4 else None
        mp = model_params(ext, pa)
    except (OSError, ValueError, ModelError) as err:
        raise SystemExit("mrgc: %s" % err)
    words = ["+fn_hz=%.6g" % mp["fn_hz"], "+q=%.6g" % mp["q"], "+zt_ohm=%.6g" % mp["zt_ohm"]]
    words += ["+pole%d_hz=%.6g" % (k + 1, f) for k, f in enumerate(mp["poles_hz"])]
    print(" ".join(words) + "   # zt to %s" % mp["zt_to"])


if __name__ == "__main__":
    import sys
    main(sys.argv)
