# ---------------------------------------------------------------------------
# test_supply.py: the power-up and supply-slew benches' stimuli and figures
# ---------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import gerca_bench as gb  # noqa: E402
import powerup  # noqa: E402
import supply_slew  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def test_stimulus_tied_ramp_known_answer():
    vcc, ven, t90, tstop = powerup.stimulus("ramp_1us_en_tied", 3.3)
    assert t90 == pytest.approx(0.5e-6 + 0.9e-6)
    assert tstop > t90 + 40e-6
    assert "PWL(0 0 5e-07 0 1.5e-06 3.3)" in vcc
    assert ven.split()[1:4] == ["enx", "vcc", "0"]


def test_stimulus_early_en_rises_one_us_before_vcc_settles():
    vcc, ven, t90, _ = powerup.stimulus("ramp_10us_en_early", 3.0)
    assert t90 == pytest.approx(0.5e-6 + 9e-6)
    # vcc settles at 10.5 us: EN rises at 9.5 us
    assert "PWL(0 0 9.5e-06 0 9.51e-06 3)" in ven


@pytest.mark.parametrize("case, vdd", [("no_such_case", 3.3), ("ramp_1us_en_tied", 0.0)])
def test_stimulus_rejects_bad_input(case, vdd):
    with pytest.raises(gb.MeasureError):
        powerup.stimulus(case, vdd)


def test_settle_error_known_answer():
    # output 30 mV off at t90 + 20 us, decaying to a settled -5 mV
    t90 = 1.4e-6
    t = np.linspace(0, t90 + 40.2e-6, 4001)
    v = -5e-3 + 30e-3 * np.exp(-(t - t90 - 20e-6) / 2e-6)
    assert powerup.settle_error(t, v, t90) == pytest.approx(30e-3, rel=2e-3)
    assert powerup.settle_error(t, -v, t90) == pytest.approx(30e-3, rel=2e-3)


def test_settle_error_fails_on_a_short_record():
    t = np.linspace(0, 30e-6, 100)
    with pytest.raises(gb.MeasureError):
        powerup.settle_error(t, np.zeros_like(t), 1.4e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_picks_each_figure_in_either_order(order):
    items = [("a", (1.2, "xq1", 2e-3)), ("b", (1.4, "xq3", 1e-3))]
    if order:
        items.reverse()
    vmax, where, err, ce = powerup.worst(dict(items))
    assert vmax == 1.4 and where == "b xq3"
    assert err == 2e-3 and ce == "a"


@pytest.mark.parametrize("results", [{}, {"a": (float("nan"), "xq1", 1e-3)}, {"a": (1.2, "xq1")}])
def test_worst_fails_on_missing_figures(results):
    with pytest.raises(gb.MeasureError):
        powerup.worst(results)


def test_supply_waveform_covers_the_events():
    pts = supply_slew.vcc_points(3.3)
    t = np.array([p[0] for p in pts])
    v = np.array([p[1] for p in pts])
    assert np.all(np.diff(t) >= 0)
    assert v.max() == pytest.approx(3.6) and v[-1] == 0.0
    levels = set(np.round(v, 3))
    for level in (3.0, 3.6, 3.4, 3.2, 2.8, 2.0):
        assert level in levels
    # the 2.0 V dips last 0.2 us and 3 us
    low = [(a, b) for (a, va), (b, vb) in zip(pts, pts[1:]) if va == 2.0 and vb == 2.0]
    assert sorted(round((b - a) * 1e6, 3) for a, b in low) == [0.2, 3.0]
    # power-down: vdd to 0 in 1 us
    assert pts[-2][0] - pts[-3][0] == pytest.approx(1e-6)


def test_supply_waveform_rejects_a_bad_vdd():
    with pytest.raises(gb.MeasureError):
        supply_slew.vcc_points(1.2)


class FakeNgspice:
    """Stands in for gb.run_ngspice: the step limits in `stall` stall, one
    in `broken` fails otherwise; writes the log as ngspice would."""

    def __init__(self, stall=(), broken=()):
        self.stall, self.broken, self.calls = set(stall), set(broken), []

    def __call__(self, deck, workdir, name):
        step = deck.split()[1]
        self.calls.append(step)
        log = os.path.join(workdir, name + ".log")
        if step in self.stall:
            open(log, "w").write("doAnalyses: TRAN:  Timestep too small; time = 1e-6\n")
            raise gb.MeasureError("ngspice failed")
        if step in self.broken:
            open(log, "w").write("Error: unknown subckt\n")
            raise gb.MeasureError("ngspice failed")
        open(log, "w").write("ok\n")
        return "ok"


def test_run_tran_reruns_after_a_stall(tmp_path, monkeypatch):
    fake = FakeNgspice(stall={"5n"})
    monkeypatch.setattr(gb, "run_ngspice", fake)
    log, step = gb.run_tran("tran {step} 1u 0 {step}", str(tmp_path), "d", ("5n", "2n", "1n"))
    assert (log, step) == ("ok", "2n") and fake.calls == ["5n", "2n"]
    assert (tmp_path / "d.stall_5n.log").exists()


def test_run_tran_fails_when_the_last_limit_stalls(tmp_path, monkeypatch):
    fake = FakeNgspice(stall={"5n", "2n"})
    monkeypatch.setattr(gb, "run_ngspice", fake)
    with pytest.raises(gb.MeasureError):
        gb.run_tran("tran {step} 1u 0 {step}", str(tmp_path), "d", ("5n", "2n"))
    assert fake.calls == ["5n", "2n"]


def test_run_tran_does_not_rerun_other_failures(tmp_path, monkeypatch):
    fake = FakeNgspice(broken={"5n"})
    monkeypatch.setattr(gb, "run_ngspice", fake)
    with pytest.raises(gb.MeasureError):
        gb.run_tran("tran {step} 1u 0 {step}", str(tmp_path), "d", ("5n", "2n"))
    assert fake.calls == ["5n"]


@pytest.mark.parametrize("deck, steps", [("tran 5n 1u 0 5n", ("5n",)), ("tran {step} 1u", ())])
def test_run_tran_fails_on_a_bad_deck_or_no_limit(tmp_path, deck, steps):
    with pytest.raises(gb.MeasureError):
        gb.run_tran(deck, str(tmp_path), "d", steps)
