# ---------------------------------------------------------------------------
# test_extract.py: operating-point extraction of the MRGC core
# ---------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import extract  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model")


def case(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read()


def fixture():
    with open(os.path.join(ROOT, "benches", "fixture.spice")) as fh:
        return fh.read()


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

def test_roles_in_the_extracted_core():
    roles = extract.find_core_devices(case("extract_core.spice"))
    names = {r: sorted(i[0] for i in insts) for r, insts in roles.items()}
    assert names["q1"] == ["XQ1m"]
    assert names["q3"] == ["XQ3m"]
    assert names["q4"] == ["XQ4m"]
    assert len(names["q2"]) == 2            # the two Nx = 10 halves
    assert len(names["r1"]) == 2            # two units vcca-outm (not the dummies)
    assert len(names["r2"]) == 2
    for r in ("ccm", "rcm", "rd", "cd"):
        assert len(names[r]) == 1
    assert roles["cd"][0][1] == ["dmp", "gnd"]


def drop_lines(text, pred):
    return "\n".join(l for l in text.splitlines() if not pred(l.split())) + "\n"


def test_missing_q3_fails():
    text = drop_lines(case("extract_core.spice"), lambda w: w[:2] == ["XQ3m", "outm"])
    with pytest.raises(extract.MeasureError, match="q3"):
        extract.find_core_devices(text)


def test_missing_damping_capacitor_fails():
    text = drop_lines(case("extract_core.spice"), lambda w: len(w) > 3 and w[1:4] == ["dmp", "gnd", "cap_cmim"])
    with pytest.raises(extract.MeasureError, match="cd"):
        extract.find_core_devices(text)


def test_q3_on_the_wrong_emitter_fails():
    text = case("extract_core.spice").replace("XQ3m outm vb3 c1m gnd", "XQ3m outm vb3 c1d gnd")
    with pytest.raises(extract.MeasureError, match="Q3's emitter"):
        extract.find_core_devices(text)


def test_no_core_fails():
    with pytest.raises(extract.MeasureError):
        extract.find_core_devices(".subckt other a b\n.ends other\n")


# ---------------------------------------------------------------------------
# Stored log
# ---------------------------------------------------------------------------

def test_known_values_of_the_stored_run():
    out = extract.extracted(case("extract_tt.log"), 27.0, fixture())
    assert list(out) == extract.KEYS
    assert out["gm1"] == pytest.approx(0.0307499, rel=1e-6)
    assert out["rpi1"] == pytest.approx(1 / 3.81006e-05, rel=1e-6)
    assert out["cpi1"] == pytest.approx(3.21152e-14, rel=1e-6)
    # c-mu: cbc + cbcx + cbep of the stored lines
    assert out["cmu1"] == pytest.approx(12.21325e-15, rel=1e-4)
    assert out["re1"] == pytest.approx(2.852, rel=1e-6)
    # Q2: the two halves in parallel, RE halved
    assert out["gm2"] == pytest.approx(2 * 0.0206219, rel=1e-6)
    assert out["re2"] == pytest.approx(1.426, rel=1e-6)
    assert out["r1"] == pytest.approx(627.449, rel=1e-6)
    assert out["r2"] == pytest.approx(1535.09, rel=1e-6)
    assert out["rcm"] == pytest.approx(95.2971, rel=1e-6)
    assert out["rd"] == pytest.approx(24.9913, rel=1e-6)
    assert out["ccm"] == pytest.approx(1.01816e-12, rel=1e-6)
    assert out["cd"] == pytest.approx(1.3548e-12, rel=1e-6)
    assert out["rv"] == pytest.approx(4.46219, rel=1e-6)
    assert (out["rs"], out["lpd"], out["cpd"], out["cpad"]) == (0.25, 1e-9, 4e-9, 1e-12)


def test_re_follows_temperature():
    # re (T/Tnom)^xre, xre = -0.42: at -40 C, 2.852 (233.15/300.15)^-0.42
    cold = extract.extracted(case("extract_tt.log"), -40.0, fixture())
    assert cold["re1"] == pytest.approx(2.852 * (233.15 / 300.15) ** -0.42, rel=1e-6)
    assert cold["re1"] > 2.852 * 1.1


def test_unequal_halves_are_summed_in_either_order():
    text = case("extract_tt.log")
    a = text.replace("eq q2 0 gm = 0.0206219", "eq q2 0 gm = 0.03")
    b = text.replace("eq q2 1 gm = 0.0206219", "eq q2 1 gm = 0.03")
    for t in (a, b):
        assert extract.extracted(t, 27.0, fixture())["gm2"] == pytest.approx(0.0506219, rel=1e-6)


def test_missing_device_in_log_fails():
    text = "\n".join(l for l in case("extract_tt.log").splitlines() if not l.startswith("eq q3 "))
    with pytest.raises(extract.MeasureError, match="q3"):
        extract.extracted(text, 27.0, fixture())


def test_missing_parameter_fails():
    text = "\n".join(l for l in case("extract_tt.log").splitlines() if not l.startswith("eq q1 0 cbep"))
    with pytest.raises(extract.MeasureError, match="cbep"):
        extract.extracted(text, 27.0, fixture())


@pytest.mark.parametrize("bad", ["eq q1 0 gm = 0.03x07", "eq q1 gm = 0.0307", "eq q1 0 gm = nan",
                                 "eq r1 0 ohm = -627.4"])
def test_garbled_line_fails(bad):
    text = case("extract_tt.log")
    key = " ".join(bad.split()[:4]) if bad.split()[2].isdigit() else None
    lines = [l for l in text.splitlines() if not (key and l.startswith(key + " "))]
    lines.append(bad)
    with pytest.raises(extract.MeasureError):
        extract.extracted("\n".join(lines), 27.0, fixture())


def test_repeated_line_fails():
    text = case("extract_tt.log") + "\neq q1 0 gm = 0.0307499\n"
    with pytest.raises(extract.MeasureError, match="repeats"):
        extract.extracted(text, 27.0, fixture())


def test_empty_log_fails():
    with pytest.raises(extract.MeasureError):
        extract.extracted("ngspice: no such file\n", 27.0, fixture())


def test_header_meter_drift_fails():
    text = case("extract_tt.log").replace("eq rv 0 dropdiff = -6.20751E-06", "eq rv 0 dropdiff = 0.02")
    with pytest.raises(extract.MeasureError, match="header meter"):
        extract.extracted(text, 27.0, fixture())


# ---------------------------------------------------------------------------
# Fixture, header
# ---------------------------------------------------------------------------

def test_fixture_values_and_missing_element():
    fx = extract.read_fixture(fixture())
    assert fx == {"rs": 0.25, "lpd": 1e-9, "cpd": 4e-9, "cpad": 1e-12}
    with pytest.raises(extract.MeasureError, match="cpd"):
        extract.read_fixture(drop_lines(fixture(), lambda w: w[:1] == ["Cpd"]))


def test_spice_numbers():
    assert extract.spice_number("4n") == pytest.approx(4e-9)
    assert extract.spice_number("2meg") == pytest.approx(2e6)
    assert extract.spice_number("0.25") == 0.25
    with pytest.raises(extract.MeasureError):
        extract.spice_number("four")


def test_temperature_from_header():
    assert extract.temperature(".lib x y\n.temp -40\n.param vdd=3.0\n") == -40.0
    with pytest.raises(extract.MeasureError):
        extract.temperature(".lib x y\n")


def test_header_from_run(tmp_path):
    run = tmp_path / "run.sp"
    run.write_text("* run at tt\n.lib a b\n.temp 27\n.include cells.spice\nVcc vcc 0 1\n")
    assert extract.header_from_run(str(run)) == "* run at tt\n.lib a b\n.temp 27\n"
    run.write_text("* run at tt\n.lib a b\n")
    with pytest.raises(extract.MeasureError):
        extract.header_from_run(str(run))


def test_deck_has_every_device_and_meter():
    cells = case("extract_core.spice") + (
        ".subckt bias vcc gnd iref en in vcca vb3m vb3d vb4 nb_in nb_pa nb_ota vped enq\n.ends bias\n")
    roles = extract.find_core_devices(cells)
    with open(os.path.join(ROOT, "channel", "gerca.spice")) as fh:
        channel = fh.read()
    deck = extract.build_deck("hdr.spice", cells, channel, fixture(), roles)
    assert "@q.xdut.xcore.xq1m.qnpn13g2[gm]" in deck
    assert "@xdut.xcore.xq3m:npn13g2_nx_vbic[re]" in deck
    assert "veqhdr vcca_eqhdr vcca 0" in deck
    assert "xeqbm vccm 0 irefm enm inm vccam" in deck
    for role in ("r1", "r2", "rcm", "rd", "ccm", "cd"):
        assert "Vm_%s m_%s 0 dc 1 ac 1" % (role, role) in deck
