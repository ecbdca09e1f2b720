# ---------------------------------------------------------------------------
# test_model_bench.py: the model bench's own figures
# ---------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import gerca_bench as gb  # noqa: E402
import model_agreement as mb  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read()


def test_error_known_answer_in_both_orders():
    # 10 % either side of the transistors' 50 MHz; a factor of 2 is 100 %
    assert mb.bw_error_pct(55.0, 50.0) == pytest.approx(10.0)
    assert mb.bw_error_pct(45.0, 50.0) == pytest.approx(10.0)
    assert mb.bw_error_pct(100.0, 50.0) == pytest.approx(100.0)
    # the transistors are the reference: swapping the two changes the figure
    assert mb.bw_error_pct(50.0, 55.0) == pytest.approx(100 * 5 / 55)


@pytest.mark.parametrize("m,t", [(50.0, 0.0), (0.0, 50.0), (-1.0, 50.0), (float("nan"), 50.0)])
def test_error_rejects_bad_bandwidths(m, t):
    with pytest.raises(gb.MeasureError):
        mb.bw_error_pct(m, t)


def test_model_log_known_answer():
    assert mb.parse_model_log(case("model_log_ok.txt")) == pytest.approx(37.2604)


@pytest.mark.parametrize("name", ["model_log_twice.txt", "model_log_garbled.txt"])
def test_model_log_bad(name):
    with pytest.raises(gb.MeasureError):
        mb.parse_model_log(case(name))


def test_model_log_empty_fails():
    with pytest.raises(gb.MeasureError):
        mb.parse_model_log("")


def test_plusargs_need_every_parameter():
    p = {"fn_hz": 45e6, "q": 0.6, "zt_ohm": 2600.0, "fp1_hz": 4e9, "fhp_hz": 80e3}
    assert mb.plusargs(p)[0] == "+fn_hz=45000000"
    del p["q"]
    with pytest.raises(gb.MeasureError):
        mb.plusargs(p)


def test_plusargs_need_the_alc_corner():
    p = {"fn_hz": 45e6, "q": 0.6, "zt_ohm": 2600.0, "fp1_hz": 4e9, "fhp_hz": 80e3}
    assert "+fhp_hz=80000" in mb.plusargs(p)
    del p["fhp_hz"]
    with pytest.raises(gb.MeasureError):
        mb.plusargs(p)


def test_alc_corner_is_the_lowest_crossing_in_both_orders():
    # the integrator's unity at 80 kHz; a second crossing far above it
    assert mb.alc_corner_hz([(80e3, 89.0), (3e6, 120.0)]) == pytest.approx(80e3)
    assert mb.alc_corner_hz([(3e6, 120.0), (80e3, 89.0)]) == pytest.approx(80e3)


@pytest.mark.parametrize("margins", [[], [(0.0, 90.0)], [(-5e3, 90.0)]])
def test_alc_corner_rejects_no_crossing(margins):
    with pytest.raises(gb.MeasureError):
        mb.alc_corner_hz(margins)


def test_plusargs_reject_a_negative_value():
    p = {"fn_hz": 45e6, "q": -0.6, "zt_ohm": 2600.0, "fp1_hz": 4e9, "fhp_hz": 80e3}
    with pytest.raises(gb.MeasureError):
        mb.plusargs(p)


def test_missing_binary_fails(tmp_path):
    p = {"fn_hz": 45e6, "q": 0.6, "zt_ohm": 2600.0, "fp1_hz": 4e9, "fhp_hz": 80e3}
    with pytest.raises(gb.MeasureError):
        mb.model_bw(p, str(tmp_path), binary=str(tmp_path / "nokit_tb"))


def _one_pole(gain, fp, sign=1.0):
    import numpy as np
    f = np.logspace(3, np.log10(2e9), 400)
    ratio = gain / (1 + sign * 1j * f / fp)
    zm = (1.0 + 0.5j) * np.ones_like(f)          # any outm - outd
    return f, ratio * zm, zm


def test_postamp_known_answer():
    f, zt, zm = _one_pole(4.6, 4e9)
    gain, pole = mb.postamp_from_ac(f, zt, zm)
    assert gain == pytest.approx(4.6, rel=1e-3)
    assert pole == pytest.approx(4e9, rel=0.01)
    # a pole at half the frequency is read as such
    f, zt, zm = _one_pole(4.6, 2e9)
    assert mb.postamp_from_ac(f, zt, zm)[1] == pytest.approx(2e9, rel=0.01)


def test_postamp_phase_lead_fails():
    f, zt, zm = _one_pole(4.6, 4e9, sign=-1.0)
    with pytest.raises(gb.MeasureError):
        mb.postamp_from_ac(f, zt, zm)


def test_postamp_inverted_gain_fails():
    f, zt, zm = _one_pole(-4.6, 4e9)
    with pytest.raises(gb.MeasureError):
        mb.postamp_from_ac(f, zt, zm)


def test_postamp_short_sweep_fails():
    f, zt, zm = _one_pole(4.6, 4e9)
    with pytest.raises(gb.MeasureError):
        mb.postamp_from_ac(f[:200], zt[:200], zm[:200])


def test_ac_deck_is_bench_ac_with_zm():
    with open(os.path.join(ROOT, "benches", "ac.sp")) as fh:
        ac = fh.read()
    deck = mb.ac_deck(ac, "HEADER.spice", "* cells", "* channel", "* fixture")
    lines = deck.splitlines()
    assert lines[1:3] == [".include HEADER.spice", "* cells"]
    assert "* channel" in lines and "* fixture" in lines
    assert not any(l.startswith(".include channel") or l.startswith(".include benches") for l in lines)
    assert "wrdata ac_zt.txt zt zm" in lines and "wrdata ac_zt.txt zt" not in lines
    # the sweep is bench ac's own
    assert "ac dec 40 1k 2G" in lines


def test_ac_deck_fails_when_ac_changes():
    with pytest.raises(gb.MeasureError):
        mb.ac_deck("* title\nac dec 40 1k 2G\n", "H", "", "", "")
