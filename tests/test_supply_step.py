# ---------------------------------------------------------------------------
# test_supply_step.py: the supply_step bench's deck and measures
# ---------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import gerca_bench as gb  # noqa: E402
import make_ook_stimulus as stim  # noqa: E402
import supply_step as ss  # noqa: E402


def read(path):
    with open(path) as fh:
        return fh.read()


# --- deck --------------------------------------------------------------------
def test_fixture_rewrite_replaces_the_one_supply():
    text = read(os.path.join(ROOT, "benches", "fixture.spice"))
    out = gb.supply_fixture(text, "Vcc vcc 0 PWL(0 {vdd})")
    assert "Vcc vcc 0 PWL(0 {vdd})" in out
    assert gb.VCC_LINE.search(out) is None
    # nothing else changes
    assert len(out.splitlines()) == len(text.splitlines())
    assert sum(a != b for a, b in zip(out.splitlines(), text.splitlines())) == 1


@pytest.mark.parametrize("case", ["step_fixture_doubled.spice", "step_fixture_missing.spice"])
def test_fixture_rewrite_needs_the_line_once(case):
    with pytest.raises(gb.MeasureError):
        gb.supply_fixture(read(os.path.join(CASES, case)), "Vcc vcc 0 0")


def test_edges_inside_the_burst_with_their_windows():
    times = ss.step_times()
    t_end = ss.T_BURST + ss.N_BITS * stim.T_BIT
    assert len(times) == 8
    # 1 us either side of every edge lies inside the burst and holds no
    # other edge
    assert times[0] - ss.WINDOW > ss.T_BURST and times[-1] + ss.WINDOW < t_end
    assert all(b - a > ss.WINDOW for a, b in zip(times[:-1], times[1:]))
    # each direction meets four phases of the bit, a quarter of a bit apart
    down = sorted(p for p in [e[1] for e in ss.EDGES[0::2]])
    up = sorted(p for p in [e[1] for e in ss.EDGES[1::2]])
    assert down == [0.0, 0.25, 0.5, 0.75] and up == [0.125, 0.375, 0.625, 0.875]
    assert times[2] == pytest.approx(ss.T_BURST + 380.25 * 20e-9)


def test_vcc_source_steps_down_then_up():
    line = ss.vcc_source([10e-6, 20e-6])
    assert line.split()[:3] == ["Vcc", "vcc", "0"]
    assert line.endswith("PWL(0 {vdd} 1e-05 {vdd} 1.0001e-05 {vdd-0.1} 2e-05 {vdd-0.1} 2.0001e-05 {vdd})")
    four = ss.vcc_source([1e-6, 2e-6, 3e-6, 4e-6])
    assert four.count("{vdd-0.1}") == 4 and four.endswith("4.001e-06 {vdd})")
    for bad in ([20e-6, 10e-6], [10e-6], [1e-6, 2e-6, 3e-6], [1e-6, 1.0005e-6]):
        with pytest.raises(gb.MeasureError):
            ss.vcc_source(bad)


def test_bits_hold_the_longest_runs():
    b = ss.bits()
    assert len(b) == ss.N_BITS >= 1000
    assert b == stim.bits()[:ss.N_BITS]
    assert b[500:515] == [1] * 15 and b[515:529] == [0] * 14


def test_shifted_stimulus_matches_the_ook_burst():
    b = ss.bits()
    pts = stim.pwl_points(b, ss.T_BURST)
    ref = stim.pwl_points()
    shift = stim.T_BURST - ss.T_BURST
    # same light, bit for bit, only earlier
    assert pts[0] == (0.0, pytest.approx(pts[1][1]))
    for (t, i), (tr, ir) in zip(pts[2:200], ref[2:200]):
        assert t == pytest.approx(tr - shift, abs=1e-15)
        assert i == pytest.approx(ir)


# --- measures ----------------------------------------------------------------
def ook_record(spike=0.0, t_spike=5e-6, swing=0.05):
    """A +/-swing square record of 20 ns bits, with a spike of height
    `spike` decaying over 20 ns at t_spike."""
    t = np.arange(0, 10e-6, 0.2e-9)
    v = np.where((np.floor(t / 20e-9) % 3) == 0, swing, -swing)
    x = t - t_spike
    v = v + np.where(x >= 0, spike * np.exp(-np.maximum(x, 0) / 20e-9), 0.0)
    return t, v


def test_excursion_known_answer():
    t, v = ook_record(spike=1.0)
    exc, low, high = ss.excursion(t, v, 5e-6)
    assert (low, high) == pytest.approx((-0.05, 0.05))
    # the spike lands on a low bit (-0.05 V): 0.95 V, 0.9 V above the band
    assert exc == pytest.approx(0.9, abs=1e-9)


def test_excursion_downward_spike_and_sign():
    t, v = ook_record(spike=-0.3)
    exc, _, _ = ss.excursion(t, v, 5e-6)
    # on a low bit: -0.35 V, 0.3 V below the band
    assert exc == pytest.approx(0.3, abs=1e-9)


def test_excursion_clean_is_zero():
    t, v = ook_record()
    exc, _, _ = ss.excursion(t, v, 5e-6)
    assert exc == pytest.approx(0.0, abs=1e-12)


def test_excursion_raises_on_short_or_flat_record():
    t, v = ook_record(spike=1.0)
    with pytest.raises(gb.MeasureError):
        ss.excursion(t, v, 9.5e-6)
    with pytest.raises(gb.MeasureError):
        ss.excursion(t, v, 0.5e-6)
    with pytest.raises(gb.MeasureError):
        ss.excursion(t, np.zeros_like(v), 5e-6)
    with pytest.raises(gb.MeasureError):
        ss.excursion(t[::-1], v, 5e-6)


def test_wrong_bits_known_answer():
    t = np.arange(0, 2e-6, 1e-9)
    sent = [1, 0] * 40
    level = np.where(np.floor(t / 20e-9) % 2 == 0, 0.05, -0.05)
    # bits 7 (a zero) and 12 (a one) are flipped at their centre
    for k in (7, 12):
        level[(t >= k * 20e-9) & (t < (k + 1) * 20e-9)] *= -1
    assert ss.wrong_bits(t, level, sent, 0.0, 20e-9, 0.5) == [7, 12]
    # inverted output: every bit wrong but those two
    assert len(ss.wrong_bits(t, -level, sent, 0.0, 20e-9, 0.5)) == 78


def test_wrong_bits_raises_beyond_record():
    t = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(gb.MeasureError):
        ss.wrong_bits(t, np.ones_like(t), [1] * 60, 0.0, 20e-9, 0.5)
    with pytest.raises(gb.MeasureError):
        ss.wrong_bits(t, np.ones_like(t), [], 0.0, 20e-9, 0.5)


def test_check_supply():
    t = np.arange(0, 50e-6, 1e-9)
    vcc = np.where(((t >= 10e-6) & (t < 20e-6)) | ((t >= 30e-6) & (t < 40e-6)), 3.2, 3.3)
    times = [10e-6, 20e-6, 30e-6, 40e-6]
    assert ss.check_supply(t, vcc, times) == pytest.approx((3.3, 3.2))
    with pytest.raises(gb.MeasureError):
        ss.check_supply(t, np.full_like(t, 3.3), times)
    # a step the wrong way
    with pytest.raises(gb.MeasureError):
        ss.check_supply(t, 6.5 - vcc, times)
    with pytest.raises(gb.MeasureError):
        ss.check_supply(t, vcc, [10e-6, 20e-6, 30e-6, 55e-6])


def test_undisturbed_mask_leaves_out_the_bits_after_each_edge():
    mask = ss.undisturbed(400, [(100, 0.0), (250, 0.5)])
    # 1 us is 50 bits, and the sample may lie 2 bits late
    assert mask[:100].all() and not mask[100:153].any() and mask[153:250].all()
    assert not mask[250:303].any() and mask[303:].all()
    assert mask.sum() == 400 - 2 * 53
    with pytest.raises(gb.MeasureError):
        ss.undisturbed(400, [(400, 0.0)])
