# ---------------------------------------------------------------------------
# test_dsfigures.py: supply rejection, noise density, recovery, tables
# ---------------------------------------------------------------------------
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import dsfigures  # noqa: E402
import gerca_bench as gb  # noqa: E402
import recover_post  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "ds")


def post(script, case):
    """Run a bench's post script on a case folder: (exit status, output)."""
    env = dict(os.environ, SIGNOFF_DIR=os.path.join(CASES, case))
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", script)], env=env,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return p.returncode, p.stdout


def figures_of(text):
    return {k.strip(): float(v) for k, v in (l.split("=") for l in text.splitlines() if " = " in l)}


# ---------------------------------------------------------------------------
# Supply rejection
# ---------------------------------------------------------------------------

def test_supply_gain_known_answer():
    f = np.logspace(5, 8, 121)
    vs = np.full(f.size, 0.5 + 0j)                 # 0.5 V of ac on the supply
    vd = 1e-3 * (f / 1e6) * np.exp(1j * 1.0)      # 2 mV/V at 1 MHz, rising 20 dB/dec
    assert gb.supply_gain_db(f, vd, vs, 1e6) == pytest.approx(20 * math.log10(2e-3), abs=0.01)
    assert gb.supply_gain_db(f, vd, vs, 30e6) == pytest.approx(20 * math.log10(60e-3), abs=0.01)


def test_supply_gain_is_not_its_inverse():
    f = np.logspace(5, 8, 31)
    vd, vs = np.full(f.size, 1e-3 + 0j), np.ones(f.size) + 0j
    assert gb.supply_gain_db(f, vd, vs, 1e6) == pytest.approx(-60.0, abs=1e-6)
    assert gb.supply_gain_db(f, vs, vd, 1e6) == pytest.approx(60.0, abs=1e-6)


def test_supply_gain_fails_without_ac_on_the_supply_or_outside_the_sweep():
    f = np.logspace(5, 8, 31)
    with pytest.raises(gb.MeasureError):
        gb.supply_gain_db(f, np.full(f.size, 1e-3), np.zeros(f.size), 1e6)
    with pytest.raises(gb.MeasureError):
        gb.supply_gain_db(f, np.full(f.size, 1e-3), np.ones(f.size), 200e6)


def test_psrr_post_known_answer():
    rc, out = post("psrr_post.py", "psrr_ok")
    assert rc == 0, out
    got = figures_of(out)
    assert got["psrr_1mhz_db"] == pytest.approx(-60.0, abs=0.01)
    assert got["psrr_30mhz_db"] == pytest.approx(20 * math.log10(0.03), abs=0.01)
    assert got["in_1mhz_db"] == pytest.approx(20 * math.log10(0.02), abs=0.01)


@pytest.mark.parametrize("case", ["psrr_garbled", "no_such_case"])
def test_psrr_post_fails_on_bad_input(case):
    rc, out = post("psrr_post.py", case)
    assert rc != 0
    assert "psrr_1mhz_db" not in out


# ---------------------------------------------------------------------------
# Noise density
# ---------------------------------------------------------------------------

def test_noise_density_known_answer():
    f = np.logspace(5, 8, 121)
    d = 1e-12 * np.sqrt(1 + (f / 10e6) ** 2)       # 1 pA/rtHz white, rising above 10 MHz
    assert gb.noise_density(f, d, 1e6) == pytest.approx(1.005e-12, rel=0.01)
    assert gb.noise_density(f, d, 30e6) == pytest.approx(math.sqrt(10) * 1e-12, rel=0.01)


def test_integrated_noise_known_answer():
    f = np.logspace(5, 8, 121)
    got = gb.integrated_noise(f, np.full(f.size, 2e-12), 1e5, 30e6)
    assert got == pytest.approx(2e-12 * math.sqrt(30e6 - 1e5), rel=1e-3)
    # density rising as f (the input capacitance's en * w * C): p = a f^2,
    # integral a (f2^3 - f1^3) / 3
    d = 1e-12 * f / 1e6
    want = 1e-12 / 1e6 * math.sqrt((30e6 ** 3 - 1e5 ** 3) / 3)
    assert gb.integrated_noise(f, d, 1e5, 30e6) == pytest.approx(want, rel=1e-3)


def test_integrated_noise_fails_outside_the_sweep_or_on_bad_values():
    f = np.logspace(5, 8, 121)
    with pytest.raises(gb.MeasureError):
        gb.integrated_noise(f, np.full(f.size, 2e-12), 1e4, 30e6)       # below the sweep
    d = np.full(f.size, 2e-12)
    d[10] = -1e-12                                  # the kit's negative thermal noise
    with pytest.raises(gb.MeasureError):
        gb.integrated_noise(f, d, 1e5, 30e6)
    with pytest.raises(gb.MeasureError):
        gb.noise_density(f, d, 1.5e5)


def test_noise_density_post_known_answer():
    rc, out = post("noise_density_post.py", "noise_ok")
    assert rc == 0, out
    got = figures_of(out)
    for k in ("in_1mhz_pa", "in_10mhz_pa", "in_30mhz_pa"):
        assert got[k] == pytest.approx(2.0, rel=1e-3)
    assert got["in_rms_ua"] == pytest.approx(2e-6 * math.sqrt(30e6 - 1e5), rel=1e-3)


@pytest.mark.parametrize("case", ["noise_nan", "no_such_case"])
def test_noise_density_post_fails_on_bad_input(case):
    rc, out = post("noise_density_post.py", case)
    assert rc != 0
    assert "in_1mhz_pa" not in out


# ---------------------------------------------------------------------------
# Recovery
# ---------------------------------------------------------------------------

def overload_record(sign=1.0, tau=2e-6, kick=0.5, settled=0.01, t_stop=69e-6):
    """Settled output, clipped at settled + sign 1 V through the overload,
    then an exponential return from settled + sign kick."""
    t = np.linspace(0, t_stop, 69001)
    v = np.full(t.size, settled)
    during = (t >= 25e-6) & (t < 29e-6)
    v[during] = settled + sign * 1.0
    after = t >= 29e-6
    v[after] = settled + sign * kick * np.exp(-(t[after] - 29e-6) / tau)
    return t, v


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_recovery_known_answer_either_sign(sign):
    t, v = overload_record(sign)
    got = gb.recovery_time(t, v, 25e-6, 29e-6, 0.01, 0.02, 10e-6)
    assert got == pytest.approx(2e-6 * math.log(0.5 / 0.02), rel=0.01)   # 6.44 us


def test_recovery_takes_the_last_exit_in_both_orders():
    t, v = overload_record(tau=0.5e-6)             # back at 29 + 1.6 us
    late = (t >= 40e-6) & (t < 42e-6)              # a second excursion, 40-42 us
    v1 = v.copy()
    v1[late] += 0.05
    assert gb.recovery_time(t, v1, 25e-6, 29e-6, 0.01, 0.02, 10e-6) == pytest.approx(13e-6, rel=0.01)
    early = (t >= 31e-6) & (t < 33e-6)             # the same, early: the decay is then the last exit
    v2 = overload_record(tau=0.5e-6, kick=0.5)[1]
    v2[early] += 0.05
    assert gb.recovery_time(t, v2, 25e-6, 29e-6, 0.01, 0.02, 10e-6) == pytest.approx(4e-6, rel=0.01)


def test_recovery_fails_when_not_back_or_never_out():
    t, v = overload_record(tau=20e-6)              # back only at 29 + 64 us, after the record
    with pytest.raises(gb.MeasureError):
        gb.recovery_time(t, v, 25e-6, 29e-6, 0.01, 0.02, 10e-6)
    t, v = overload_record(tau=12e-6)              # back at 29 + 38.6 us, 1.4 us before its end
    with pytest.raises(gb.MeasureError):
        gb.recovery_time(t, v, 25e-6, 29e-6, 0.01, 0.02, 10e-6)
    flat = np.full(t.size, 0.01)
    with pytest.raises(gb.MeasureError):
        gb.recovery_time(t, flat, 25e-6, 29e-6, 0.01, 0.02, 10e-6)


def test_recover_post_measures_against_the_value_before_the_overload():
    t, v = overload_record(settled=-0.03)
    rec, settled, peak = recover_post.measure(t, v)
    assert settled == pytest.approx(-0.03, abs=1e-6)
    assert peak == pytest.approx(1.0, abs=1e-6)
    assert rec == pytest.approx(2e-6 * math.log(0.5 / 0.02), rel=0.01)


def test_recover_post_fails_without_a_record():
    rc, out = post("recover_post.py", "no_such_case")
    assert rc != 0
    assert "recovery_us" not in out


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def test_parse_where():
    assert dsfigures.parse_where("ss_cold temp=-40.0 vdd=3.0") == ("ss_cold", {"temp": -40.0, "vdd": 3.0})
    assert dsfigures.parse_where("tt") == ("tt", {})
    for bad in ("", "tt temp", "tt temp=cold"):
        with pytest.raises(dsfigures.FigureError):
            dsfigures.parse_where(bad)


def test_rin_table_keeps_the_runs_at_the_corner_supply():
    runs = {c: dsfigures.read_log(os.path.join(CASES, "runs_ok", "rin_%s.log" % c), "rin")[0]
            for c in dsfigures.CORNERS}
    table = dsfigures.rin_table(runs)
    assert table["tt"] == {-40.0: 0.5, 27.0: 0.7, 85.0: 0.8}
    assert table["ss_cold"][85.0] == 1.04          # not the vdd=3.0 run's 9.9


def test_extreme_in_both_orders():
    assert dsfigures.extreme({"a": 1.0, "b": 2.0}) == ("b", 2.0)
    assert dsfigures.extreme({"b": 2.0, "a": 1.0}) == ("b", 2.0)
    assert dsfigures.extreme({"a": 1.0, "b": 2.0}, largest=False) == ("a", 1.0)
    assert dsfigures.extreme({"b": 2.0, "a": 1.0}, largest=False) == ("a", 1.0)
    with pytest.raises(dsfigures.FigureError):
        dsfigures.extreme({})


def test_sections_from_good_runs():
    secs = dsfigures.sections(os.path.join(CASES, "runs_ok"))
    assert [s[2] for s in secs] == [False] * 5
    text = {s[0]: s[1] for s in secs}
    assert "Largest 1.04 ohm at ss_cold, 85 C" in text["Input resistance over temperature"]
    assert "| ss_cold | -60.1 | -40.3 | -35.1 |" in text["Differential supply rejection"]
    assert "Longest 4.8 us at ss_cold" in text["Recovery from overload"]
    assert "| tt | 110 | 180 | 390 | 1.44 |" in text["Input-referred noise density"]
    assert "extracted core" in text["Runs of the pictures"]


def test_sections_from_bad_runs_fail_each_for_its_reason():
    secs = {s[0]: s for s in dsfigures.sections(os.path.join(CASES, "runs_bad"))}
    assert secs["Input resistance over temperature"][2] and "ss_cold temp=85" in secs["Input resistance over temperature"][1]
    assert secs["Differential supply rejection"][2] and "exited 1" in secs["Differential supply rejection"][1]
    assert secs["Recovery from overload"][2] and "failed" in secs["Recovery from overload"][1]
    assert secs["Input-referred noise density"][2] and "does not say" in secs["Input-referred noise density"][1]
    assert not secs["Runs of the pictures"][2]


def test_read_log_fails_on_a_missing_or_unfinished_log(tmp_path):
    with pytest.raises(dsfigures.FigureError):
        dsfigures.read_log(os.path.join(CASES, "runs_ok", "no_such.log"), "rin")
    with pytest.raises(dsfigures.FigureError):
        dsfigures.read_log(os.path.join(CASES, "runs_ok", "psrr.log"), "rin")   # no rin figures in it


# ---------------------------------------------------------------------------
# Pictures
# ---------------------------------------------------------------------------

def test_plots_refuse_bad_arguments():
    import plots
    with pytest.raises(gb.MeasureError):
        plots.main(["--runs"])
    with pytest.raises(gb.MeasureError):
        plots.main(["--runs", "tests/cases/ds/no_such_runs", "zt"])
    with pytest.raises(gb.MeasureError):
        plots.main(["--runs", "tests/cases/ds/runs_ok", "bode"])


def test_rin_temp_plot_needs_the_runs_and_every_temperature():
    import plots
    plots.RUNS_DIR = None
    with pytest.raises(gb.MeasureError):
        plots.plot_rin_temp()
    plots.RUNS_DIR = os.path.join(CASES, "runs_bad")
    try:
        with pytest.raises(gb.MeasureError):
            plots.plot_rin_temp()
    finally:
        plots.RUNS_DIR = None


def test_read_log_takes_the_figures_of_a_missed_row():
    figs, _ = dsfigures.read_log(os.path.join(CASES, "logs", "psrr_missed.log"), "psrr")
    assert dsfigures.figure(figs, "ss_cold", "psrr_30mhz_db") == 32.5
    assert dsfigures.figure(figs, "ff_hot", "psrr_1mhz_db") == 0.7


def test_read_log_fails_on_a_row_not_measured():
    with pytest.raises(dsfigures.FigureError):
        dsfigures.read_log(os.path.join(CASES, "logs", "psrr_not_measured.log"), "psrr")
