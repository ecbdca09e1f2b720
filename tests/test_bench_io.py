# ---------------------------------------------------------------------------
# test_bench_io.py: the command benches' fixture, HBT list and records
# ---------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import gerca_bench as gb  # noqa: E402


def circuit_lines(text):
    """Element and control lines of a netlist: comments and blanks left out."""
    return [l for l in text.splitlines() if l.strip() and not l.lstrip().startswith("*")]


# ---------------------------------------------------------------------------
# Sections of the fixture
# ---------------------------------------------------------------------------
BASE = """Vcc vcc 0 {vdd}
* --- begin a
Ra1 x 0 1
* --- end a
Rmid y 0 2
* --- begin b
Rb1 z 0 3
Rb2 z 0 4
* --- end b
Xdut vcc gerca
"""

PARTS = """* header
* --- begin b
Rb9 z 0 9
* --- end b
* --- begin a
Ra8 x 0 8
Ra9 x 0 9
* --- end a
"""


def test_swap_sections_known_answer():
    out = gb.swap_sections(BASE, PARTS)
    assert circuit_lines(out) == ["Vcc vcc 0 {vdd}", "Ra8 x 0 8", "Ra9 x 0 9", "Rmid y 0 2",
                                  "Rb9 z 0 9", "Xdut vcc gerca"]
    assert out.endswith("\n")


def test_swap_sections_with_itself_changes_nothing():
    assert gb.swap_sections(BASE, BASE) == BASE


@pytest.mark.parametrize("parts", [
    PARTS.replace("begin b", "begin c").replace("end b", "end c"),     # other names
    "* --- begin a\nRa8 x 0 8\n* --- end a\n",                         # one missing
    PARTS + "* --- begin a\nRa7 x 0 7\n* --- end a\n",                 # one twice
    PARTS.replace("* --- end a\n", ""),                                # never ended
    PARTS.replace("* --- begin b\n", ""),                              # end without begin
    "Rb9 z 0 9\n",                                                     # no section
])
def test_swap_sections_garbled_replacement_fails(parts):
    with pytest.raises(gb.MeasureError):
        gb.swap_sections(BASE, parts)


def test_swap_sections_needs_sections_in_the_base():
    with pytest.raises(gb.MeasureError):
        gb.swap_sections("Vcc vcc 0 {vdd}\n", "")


# ---------------------------------------------------------------------------
# The two fixtures
# ---------------------------------------------------------------------------
def test_settled_fixture_is_the_file_with_its_ideal_sources():
    text = gb.read_text(os.path.join(ROOT, "benches", "fixture.spice"))
    assert gb.fixture_text(2e-4) == text.replace("{iamb}", "0.0002")
    assert gb.fixture_text("0") == text.replace("{iamb}", "0")
    lines = circuit_lines(gb.fixture_text(0.0))
    assert "Iamb    0      pd     dc 0.0" in lines
    assert "Biref   vcc    iref   I = 10u*(temper+273.15)/300.15" in lines
    assert "XQLp    vnext  outp   ltail  0      npn13G2 Nx=2" in lines
    assert "XQLn    vnext  outn   ltail  0      npn13G2 Nx=2" in lines
    assert "Iltail  ltail  0      200u" in lines
    assert not any(l.startswith(("Bltail", "Rltail", ".func")) for l in lines)


def test_ramp_fixture_changes_only_the_chip_sources():
    settled = circuit_lines(gb.fixture_text(1e-3))
    ramp = circuit_lines(gb.fixture_text(1e-3, "ramp"))
    names = lambda lines: [l.split()[0] for l in lines]  # noqa: E731
    # the same elements in the same order, the load's tail as Bltail and Rltail
    assert [n for n in names(ramp) if n not in (".func", "Bltail", "Rltail")] == \
        [n for n in names(settled) if n != "Iltail"]
    elements = [n for n in names(ramp) if n != ".func"]
    assert elements.index("Bltail") == names(settled).index("Iltail")
    assert elements.index("Rltail") == elements.index("Bltail") + 1
    same = [l for l in settled if l.split()[0] not in ("Biref", "Bnext", "XQLp", "XQLn", "Iltail")]
    assert [l for l in ramp if l in same] == same
    assert "Iamb    0      pd     dc 0.001" in ramp
    # every source of the chip follows vcc; the load pair runs without self-heating
    for name in ("Biref", "Bltail"):
        assert "fsup(v(vcc))" in [l for l in ramp if l.startswith(name)][0]
    assert all(l.endswith("selft=0") for l in ramp if l.startswith("XQL"))
    assert sum(l.startswith(".func") for l in ramp) == 4


def test_missing_file_fails(tmp_path):
    with pytest.raises(gb.MeasureError):
        gb.read_text(str(tmp_path / "fixture.spice"))


def test_unknown_fixture_fails():
    with pytest.raises(gb.MeasureError):
        gb.fixture_text(0.0, "ramped")


# ---------------------------------------------------------------------------
# One line of the fixture replaced
# ---------------------------------------------------------------------------
def test_supply_fixture_in_the_ramp_fixture():
    text = gb.fixture_text(0.0, "ramp")
    out = gb.supply_fixture(text, "Vcc vcc 0 PWL(0 0 1u {vdd})")
    diff = [(a, b) for a, b in zip(text.splitlines(), out.splitlines()) if a != b]
    assert diff == [("Vcc     vcc    0      {vdd}", "Vcc vcc 0 PWL(0 0 1u {vdd})")]


@pytest.mark.parametrize("case", ["step_fixture_doubled.spice", "step_fixture_missing.spice"])
def test_supply_fixture_needs_the_line_once(case):
    with pytest.raises(gb.MeasureError):
        gb.supply_fixture(gb.read_text(os.path.join(CASES, case)), "Vcc vcc 0 0")


# ---------------------------------------------------------------------------
# Every HBT of the IP and the nodes to save
# ---------------------------------------------------------------------------
CELLS = """.subckt leaf c b e
XQa c b e 0 npn13G2 Nx=1
XQb b b e 0 npn13G2 Nx=1
.ends
"""

CHANNEL = """.subckt gerca vcc gnd in out
xl1 vcc in gnd leaf
xl2 out in vcc leaf
.ends
"""

FIXTURE = "Vcc vcc 0 {vdd}\nXdut vcc 0 pd outp gerca\n"


def test_dut_hbts_on_the_fixtures_nets():
    hbts = gb.dut_hbts(CELLS, CHANNEL, FIXTURE, least=4)
    assert hbts == [("xdut.xl1.XQa", "vcc", "0"), ("xdut.xl1.XQb", "pd", "0"),
                    ("xdut.xl2.XQa", "outp", "vcc"), ("xdut.xl2.XQb", "pd", "vcc")]
    hbtb = gb.dut_hbts(CELLS, CHANNEL, FIXTURE, base=True, least=4)
    assert hbtb[2] == ("xdut.xl2.XQa", "outp", "pd", "vcc")


@pytest.mark.parametrize("fixture", ["Vcc vcc 0 {vdd}\n", FIXTURE + FIXTURE.splitlines()[1] + "\n",
                                     "Xdut vcc 0 pd gerca\n"])
def test_dut_hbts_without_one_good_xdut_fails(fixture):
    with pytest.raises(gb.MeasureError):
        gb.dut_hbts(CELLS, CHANNEL, fixture, least=4)


def test_dut_hbts_with_too_few_fails():
    with pytest.raises(gb.MeasureError):
        gb.dut_hbts(CELLS, CHANNEL, FIXTURE, least=5)


def test_saved_nodes_leave_out_ground():
    devices = [("q1", "c1", "b1", "0"), ("q2", "c2", "gnd", "c1")]
    assert gb.saved_nodes(devices) == ["b1", "c1", "c2"]
    assert gb.saved_nodes(devices, ["in", "c2", "0"]) == ["b1", "c1", "c2", "in"]
    assert gb.save_list(["a", "x.b"]) == "v(a) v(x.b)"


# ---------------------------------------------------------------------------
# Records of a transient
# ---------------------------------------------------------------------------
T = np.linspace(0, 1e-6, 11)


def write_wrdata(path, t, columns, times=None):
    rows = []
    for i in range(t.size):
        row = []
        for k, c in enumerate(columns):
            row += [(times[k] if times is not None else t)[i], c[i]]
        rows.append(" ".join("%.9e" % x for x in row))
    with open(path, "w") as fh:
        fh.write("\n".join(rows) + "\n")


def test_read_waves_maps_each_vector_and_ground(tmp_path):
    path = str(tmp_path / "w.txt")
    write_wrdata(path, T, [T * 1e6, -2 * T * 1e6, np.full(T.size, 3.0)])
    t, w = gb.read_waves(path, ["vdiff", "a", "b"])
    assert np.allclose(t, T)
    assert w["vdiff"][-1] == pytest.approx(1.0)
    assert w["a"][-1] == pytest.approx(-2.0)
    assert w["b"] == pytest.approx(np.full(T.size, 3.0))
    assert not w["0"].any() and not w["gnd"].any() and w["0"].size == T.size


def test_read_waves_garbled_fails(tmp_path):
    path = str(tmp_path / "w.txt")
    write_wrdata(path, T, [T, T])
    with pytest.raises(gb.MeasureError):
        gb.read_waves(path, ["a", "b", "c"])            # one vector too many
    with pytest.raises(gb.MeasureError):
        gb.read_waves(path, ["a", "a"])                 # a name twice
    with pytest.raises(gb.MeasureError):
        gb.read_waves(path, ["a", "0"])                 # ground is no vector
    with pytest.raises(gb.MeasureError):
        gb.read_waves(os.path.join(CASES, "wrdata_garbled.txt"), ["a"])
    with pytest.raises(gb.MeasureError):
        gb.read_waves(str(tmp_path / "none.txt"), ["a"])
    write_wrdata(path, T, [T, T], times=[T, T[::-1]])   # time columns disagree
    with pytest.raises(gb.MeasureError):
        gb.read_waves(path, ["a", "b"])


def test_terminal_records_in_device_order():
    waves = {"c1": np.array([3.0, 3.1]), "c2": np.array([2.0, 2.2]), "e": np.array([1.0, 1.0]),
             "0": np.zeros(2)}
    names, vc, ve = gb.terminal_records([("q2", "c2", "0"), ("q1", "c1", "e")], waves)
    assert names == ["q2", "q1"]
    assert vc.tolist() == [[2.0, 2.2], [3.0, 3.1]]
    assert ve.tolist() == [[0.0, 0.0], [1.0, 1.0]]
    with pytest.raises(gb.MeasureError):
        gb.terminal_records([("q1", "c1", "nowhere")], waves)
    with pytest.raises(gb.MeasureError):
        gb.terminal_records([("q1", "c1", "e"), ("q2", "c2", "c1", "e")], waves)
    with pytest.raises(gb.MeasureError):
        gb.terminal_records([], waves)


def test_peak_vce_known_answer_in_both_orders():
    t = np.array([0.0, 1e-6, 2e-6, 3e-6])
    # qa peaks at 1.4 V at 2 us; qb's emitter 3 V above its collector must
    # not count as a VCE of 3 V
    a = ("qa", np.array([1.0, 1.2, 1.4, 1.1]), np.zeros(4))
    b = ("qb", np.array([0.5, 0.6, 0.7, 0.6]), np.array([0.0, 3.6, 0.0, 0.0]))
    for devs in ([a, b], [b, a]):
        names = [d[0] for d in devs]
        vmax, name, when = gb.peak_vce(names, [d[1] for d in devs], [d[2] for d in devs], t)
        assert (vmax, name, when) == (pytest.approx(1.4), "qa", pytest.approx(2e-6))


def test_peak_vce_mismatched_records_fail():
    t = np.array([0.0, 1e-6, 2e-6])
    with pytest.raises(gb.MeasureError):
        gb.peak_vce(["qa"], [[1.0, 1.2, 1.4]], [[0.0, 0.0, 0.0]], t[:2])
    with pytest.raises(gb.MeasureError):
        gb.peak_vce(["qa", "qb"], [[1.0, 1.2, 1.4]], [[0.0, 0.0, 0.0]], t)


# ---------------------------------------------------------------------------
# Tian's double injection, one injection per analysis
# ---------------------------------------------------------------------------
def test_tian_control_one_point():
    text = gb.tian_control("dec 10 1k 1meg", [("", "ret", "inj", "v.vinj")], "out.txt")
    assert text.splitlines() == [
        "op",
        "alterparam vac=1", "reset", "ac dec 10 1k 1meg", "let tv = -v(ret)/v(inj)",
        "alterparam vac=0",
        "alterparam iac=1", "reset", "ac dec 10 1k 1meg", "let ti = (1+i(v.vinj))/(-1*i(v.vinj))",
        "let tv2 = ac1.tv",
        "wrdata out.txt tv2 ti"]


def test_tian_control_two_points_in_order():
    text = gb.tian_control("dec 10 1k 1meg", [("b", "rb", "ib", "v.sb"), ("a", "ra", "ia", "v.sa")], "o.txt")
    lines = text.splitlines()
    state, driven = {}, []
    for line in lines:
        if line.startswith("alterparam "):
            k, v = line.split()[1].split("=")
            state[k] = int(v)
        elif line.startswith("ac "):
            driven.append(tuple(k for k, v in sorted(state.items()) if v))
    assert driven == [("vacb",), ("iacb",), ("vaca",), ("iaca",)]
    assert "let tva = -v(ra)/v(ia)" in lines
    assert lines[-4:] == ["let tvb2 = ac1.tvb", "let tib2 = ac2.tib", "let tva2 = ac3.tva",
                          "wrdata o.txt tvb2 tib2 tva2 tia"]


@pytest.mark.parametrize("points", [[], [("m", "r", "i", "v.s"), ("m", "r2", "i2", "v.s2")]])
def test_tian_control_needs_distinct_points(points):
    with pytest.raises(gb.MeasureError):
        gb.tian_control("dec 10 1k 1meg", points, "o.txt")
