# ---------------------------------------------------------------------------
# test_model_check.py: reading signoff sim and response bandwidth
# ---------------------------------------------------------------------------
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import check  # noqa: E402
import mrgc  # noqa: E402

SIM = """building core
ac ss_cold: op_vdiff_mv=0.01688, zt_dbohm=69.959, bw_mhz=56.496, peaking_db=0.15829
ac ss_cold temp=85 vdd=3.0: op_vdiff_mv=0.18522, zt_dbohm=70.072, bw_mhz=41.329, peaking_db=0.033358
row bandwidth, met on the schematic: 56.496 MHz (at least 30) at ss_cold
"""


def test_parse_sim_known_values():
    runs = check.parse_sim(SIM, "ss_cold")
    assert sorted(runs) == ["ss_cold", "ss_cold_temp_85_vdd_3.0"]
    assert runs["ss_cold"]["figs"]["bw_mhz"] == 56.496
    assert runs["ss_cold_temp_85_vdd_3.0"]["figs"]["bw_mhz"] == 41.329
    assert runs["ss_cold_temp_85_vdd_3.0"]["at"] == {"temp": "85", "vdd": "3.0"}


def test_parse_sim_missing_corner_fails():
    with pytest.raises(check.MeasureError):
        check.parse_sim(SIM, "tt")
    with pytest.raises(check.MeasureError):
        check.parse_sim("", "ss_cold")


def test_parse_sim_garbled_value_fails():
    with pytest.raises(check.MeasureError):
        check.parse_sim(SIM.replace("bw_mhz=56.496", "bw_mhz=5x.496"), "ss_cold")


def test_f3_of_a_biquad_is_the_closed_form():
    # fn = 50 MHz, Q = 0.7071: f3 = fn exactly; Q = 0.5: f3 = 0.6436 fn
    for q, ratio in ((1 / math.sqrt(2), 1.0), (0.5, 0.6436)):
        wn = 2 * math.pi * 50e6
        h = lambda f: 1 / (1 + 2j * math.pi * f / (wn * q) - (2 * math.pi * f / wn) ** 2)  # noqa: E731
        assert mrgc.f3_of(h, 1e5) == pytest.approx(50e6 * ratio, rel=1e-3)
        assert mrgc.f3_biquad(50e6, q) == pytest.approx(50e6 * ratio, rel=1e-3)


def test_error_sign_and_order():
    # a model 10 % fast reads +10, 10 % slow -10, in either order of cases
    cases = [(66e6, 60e6, 10.0), (54e6, 60e6, -10.0)]
    for model, trans, want in cases + cases[::-1]:
        assert check.error_pct(model, trans) == pytest.approx(want)
    assert check.error_pct(60e6, 66e6) != pytest.approx(check.error_pct(66e6, 60e6))


@pytest.mark.parametrize("bad", [0.0, -5e7, float("nan"), None])
def test_error_of_a_missing_bandwidth_fails(bad):
    with pytest.raises(check.MeasureError):
        check.error_pct(bad, 60e6)
    with pytest.raises(check.MeasureError):
        check.error_pct(60e6, bad)
