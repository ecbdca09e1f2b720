# ---------------------------------------------------------------------------
# test_vce_loops.py: least VCE of conducting HBTs; one RGC loop at a time
# ---------------------------------------------------------------------------
import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import gerca_bench as gb  # noqa: E402
import loop_rgc  # noqa: E402


# ---------------------------------------------------------------------------
# Least VCE over the HBTs that conduct
# ---------------------------------------------------------------------------
# a conducts (Vbe 0.8 V) with VCE down to 0.62 V; clamp is off (Vbe 0.2 V)
# with VCE 0.2 V, the least of all but not a conducting device's
VC = np.array([[1.50, 1.42, 1.55],
               [0.20, 0.20, 0.20]])
VB = np.array([[1.60, 1.60, 1.60],
               [0.20, 0.20, 0.20]])
VE = np.array([[0.80, 0.80, 0.80],
               [0.00, 0.00, 0.00]])


def test_vce_min_conducting_leaves_out_an_off_clamp():
    vmin, name = gb.vce_min_conducting(["a", "clamp"], VC, VB, VE)
    assert name == "a"
    assert vmin == pytest.approx(0.62, abs=1e-9)
    # the plain extremes would name the clamp: the old figure's fault
    assert gb.vce_extremes(["a", "clamp"], VC, VE)[3] == "clamp"


def test_vce_min_conducting_in_both_orders():
    # two conducting devices, unequal least VCE (0.62 V and 0.45 V)
    vc = np.array([[1.50, 1.42, 1.55], [1.30, 1.25, 1.40]])
    vb = np.array([[1.60, 1.60, 1.60], [1.60, 1.60, 1.60]])
    ve = np.array([[0.80, 0.80, 0.80], [0.80, 0.80, 0.80]])
    assert gb.vce_min_conducting(["a", "b"], vc, vb, ve) == (pytest.approx(0.45), "b")
    assert gb.vce_min_conducting(["b", "a"], vc[::-1], vb[::-1], ve[::-1]) == (pytest.approx(0.45), "b")


def test_vce_min_conducting_counts_only_samples_that_conduct():
    # one device, off at its lowest VCE (0.1 V, Vbe 0.3 V), on at 0.9 V
    vc = np.array([[0.1, 0.9, 1.2]])
    vb = np.array([[0.3, 0.7, 0.7]])
    ve = np.zeros((1, 3))
    assert gb.vce_min_conducting(["q"], vc, vb, ve) == (pytest.approx(0.9), "q")


def test_vce_min_conducting_nothing_on_fails():
    with pytest.raises(gb.MeasureError):
        gb.vce_min_conducting(["clamp"], VC[1:], VB[1:], VE[1:])


@pytest.mark.parametrize("vb", [VB[:, :2], VB[:1], np.full_like(VB, np.nan)])
def test_vce_min_conducting_garbled_fails(vb):
    with pytest.raises(gb.MeasureError):
        gb.vce_min_conducting(["a", "clamp"], VC, vb, VE)


NETLIST = """
.subckt leaf vcca gnd in out
XQ1 c1 b in gnd npn13G2 Nx=10
XQCL cl cl gnd gnd npn13G2 Nx=10
.ends
.subckt top vcc gnd a y
xl vcc gnd a y leaf
.ends
"""


def test_hbt_nodes_with_base():
    cells = gb.read_subckts(NETLIST)
    found = gb.hbt_nodes(cells, "top", "xdut", ["vcc", "0", "in", "out"], base=True)
    assert ("xdut.xl.XQ1", "xdut.xl.c1", "xdut.xl.b", "in") in found
    assert ("xdut.xl.XQCL", "xdut.xl.cl", "xdut.xl.cl", "0") in found
    # the three-node form is unchanged for its other users
    assert ("xdut.xl.XQ1", "xdut.xl.c1", "in") in gb.hbt_nodes(cells, "top", "xdut", ["vcc", "0", "in", "out"])


# ---------------------------------------------------------------------------
# loop_rgc: one loop at a time
# ---------------------------------------------------------------------------
def test_loop_rgc_deck_injects_one_loop_per_analysis():
    ctl = loop_rgc.DECK_AC.split(".control", 1)[1]
    state = {"vacm": 0, "iacm": 0, "vacd": 0, "iacd": 0}
    driven = []
    for line in ctl.splitlines():
        m = re.match(r"\s*alterparam\s+(\w+)=(\d)", line)
        if m:
            state[m.group(1)] = int(m.group(2))
        elif line.strip().startswith("ac "):
            driven.append(tuple(sorted(k for k, v in state.items() if v)))
    assert driven == [("vacm",), ("iacm",), ("vacd",), ("iacd",)]


def two_pole_loop(freq, a0, fu, fp2):
    """A loop gain a0 / ((1 + s/p1)(1 + s/p2)) with unity near fu."""
    s = 2j * np.pi * freq
    p1 = 2 * np.pi * fu / a0
    return a0 / ((1 + s / p1) * (1 + s / (2 * np.pi * fp2)))


def test_worst_of_loops_in_both_orders():
    f = np.logspace(5, 10, 801)
    good = two_pole_loop(f, 100.0, 1e8, 1e9)     # ~84 deg
    poor = two_pole_loop(f, 100.0, 1e8, 1.5e8)   # ~56 deg
    w1 = loop_rgc.worst_of_loops(f, {"main": good, "dummy": poor})
    w2 = loop_rgc.worst_of_loops(f, {"main": poor, "dummy": good})
    assert w1["main"][1] == pytest.approx(w2["dummy"][1])
    assert w1["dummy"][1] == pytest.approx(w2["main"][1])
    assert 80 < w1["main"][1] < 88
    assert 50 < w1["dummy"][1] < 62
    assert min(w1["main"][1], w1["dummy"][1]) == pytest.approx(w1["dummy"][1])


def test_worst_of_loops_without_crossing_fails():
    f = np.logspace(5, 10, 201)
    with pytest.raises(gb.MeasureError):
        loop_rgc.worst_of_loops(f, {"main": two_pole_loop(f, 100.0, 1e8, 1e9), "dummy": np.full(f.size, 0.1 + 0j)})
