# ---------------------------------------------------------------------------
# test_mismatch_split.py: per-group mismatch switch
# ---------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import gerca_bench as gb  # noqa: E402
import mismatch_split  # noqa: E402

CELLS = """.subckt core in gnd vctl
XMs1m in nb gnd gnd sg13_hv_nmos w=20u l=2u ng=1 m=40
XR1m vcc outm rppd w=4e-6 l=9.44e-6 b=0 m=1
XMalc in vctl salc gnd sg13_hv_nmos w=20u l=1u ng=1 m=3
.ends
.subckt postamp inp inn
XQA1 cn inp ea gnd npn13G2 Nx=1
.ends
"""


def flags(text):
    return {w[0]: w[-1] == "mm_ok=0" for w in (l.split() for l in text.splitlines()) if w and w[0][0] == "X"}


def test_keep_only_switches_off_every_other_device():
    f = flags(mismatch_split.keep_only(CELLS, mismatch_split.GROUPS["core Q1 sinks Ms1m/Ms1d"]))
    assert f == {"XMs1m": False, "XR1m": True, "XMalc": True, "XQA1": True}


def test_keep_only_of_a_whole_cell():
    f = flags(mismatch_split.keep_only(CELLS, mismatch_split.GROUPS["postamp"]))
    assert f == {"XMs1m": True, "XR1m": True, "XMalc": True, "XQA1": False}


def test_keep_only_all_leaves_every_device():
    assert mismatch_split.keep_only(CELLS, mismatch_split.GROUPS["all"]) == CELLS


def test_keep_only_of_an_empty_group_fails():
    with pytest.raises(gb.MeasureError):
        mismatch_split.keep_only(CELLS, [("core", "xnokit")])
    with pytest.raises(gb.MeasureError):
        mismatch_split.keep_only("", mismatch_split.GROUPS["all"])
