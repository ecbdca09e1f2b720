# ---------------------------------------------------------------------------
# test_offset.py: sink probe and log of the offset bench
# ---------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import gerca_bench as gb  # noqa: E402
import offset  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "offset")


def case(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read()


def cell_lines(text, cell):
    """Instance lines of one subcircuit, split into words."""
    out, inside = [], False
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            inside = w[1].lower() == cell
        elif w[0].lower() == ".ends":
            inside = False
        elif inside and not w[0].startswith("*"):
            out.append(w)
    return out


# ---------------------------------------------------------------------------
# Probe
# ---------------------------------------------------------------------------

def test_probe_takes_the_drain_of_malc():
    lines = cell_lines(offset.probe_sink(case("core_one.spice")), "core")
    malc = [w for w in lines if w[0] == "XMalc"]
    probe = [w for w in lines if w[0] == offset.PROBE]
    assert malc[0][1:5] == [offset.PROBE_NODE, "vctl", "salc", "gnd"]
    # the source runs from the old drain net to Malc: + node "in", 0 V, so
    # that i() is the current into Malc's drain
    assert probe == [[offset.PROBE, "in", offset.PROBE_NODE, "0"]]
    # the rest of the cell is untouched
    assert ["XQ1m", "c1m", "b1m", "in", "gnd", "npn13G2", "Nx=10"] in lines


def test_probe_leaves_other_cells_alone():
    lines = cell_lines(offset.probe_sink(case("core_one.spice")), "other")
    assert lines == [["XMalc", "in", "vctl", "gnd", "gnd", "sg13_hv_nmos", "w=1u", "l=1u", "ng=1", "m=1"]]


def test_probe_takes_every_unit_of_an_extracted_sink_and_no_other_device():
    lines = cell_lines(offset.probe_sink(case("core_split.spice")), "core")
    by_name = {w[0]: w for w in lines}
    assert by_name["X2"][1] == offset.PROBE_NODE
    # the unit written over two lines is joined and probed too
    assert by_name["X41"][1:5] == [offset.PROBE_NODE, "vctl", "salc", "gnd"]
    # a Q1 sink on the same drain, the pedestal and a capacitor on vctl stay
    assert by_name["X0"][1:3] == ["in", "nb_in"]
    assert by_name["X3"][1:3] == ["ind", "vped"]
    assert by_name["Cw104"][1:3] == ["in", "vctl"]
    assert [w for w in lines if w[0] == offset.PROBE] == [[offset.PROBE, "in", offset.PROBE_NODE, "0"]]


@pytest.mark.parametrize("name", ["core_none.spice", "core_split_drains.spice", "core_taken.spice"])
def test_probe_fails_where_it_cannot_be_placed(name):
    with pytest.raises(gb.MeasureError):
        offset.probe_sink(case(name))


def test_probe_fails_on_a_missing_cell():
    with pytest.raises(gb.MeasureError):
        offset.probe_sink(case("core_one.spice"), cell="nokit_core")


# ---------------------------------------------------------------------------
# Log
# ---------------------------------------------------------------------------

def test_parse_log_known_answer():
    vals = offset.parse_log(case("log_good.txt"))
    assert vals == {"vos_mv": pytest.approx(-1.51134), "isink_ua": pytest.approx(36.7349)}


@pytest.mark.parametrize("name", ["log_missing.txt", "log_garbled.txt", "log_twice.txt"])
def test_parse_log_rejects_bad_logs(name):
    with pytest.raises(gb.MeasureError):
        offset.parse_log(case(name))


def test_parse_log_rejects_nan_and_empty():
    with pytest.raises(gb.MeasureError):
        offset.parse_log("vos_mv = nan\nisink_ua = 36.7\n")
    with pytest.raises(gb.MeasureError):
        offset.parse_log("")
