# ---------------------------------------------------------------------------
# test_overload.py: the overload bench's ringing measure
# ---------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import gerca_bench as gb  # noqa: E402
import overload  # noqa: E402

T_EDGE = 20e-6


def step_record(overshoot, zeta_ring, level=0.15, base=2.86):
    """A step of `level` at T_EDGE on `base`; with zeta_ring > 0 a decaying
    90 MHz ring whose first undershoot below the final level is about
    `overshoot` x level deep."""
    t = np.linspace(19e-6, 22e-6, 30001)
    v = np.full(t.size, base)
    after = t >= T_EDGE
    x = t[after] - T_EDGE
    ring = overshoot * np.exp(-x / 10e-9) * np.sin(2 * np.pi * 90e6 * x) if zeta_ring else 0.0
    v[after] = base + level * (1 - np.exp(-x / 2e-9)) - level * ring
    return t, v


def test_ring_ratio_clean_step_is_zero():
    t, v = step_record(0.0, False)
    assert overload.ring_ratio(t, v, T_EDGE) == pytest.approx(0.0, abs=1e-3)


def test_ring_ratio_known_undershoot():
    # a ring of 0.5 x level, decaying over 10 ns: the peak is 3/4 of a
    # period after the edge, and the dip after it, 5/4 of a period (13.9 ns)
    # after the edge, is 0.5 exp(-13.9 ns / 10 ns) = 0.125 of the step,
    # less the 2 ns average's loss at 90 MHz (sinc: 0.947)
    t, v = step_record(0.5, True)
    r = overload.ring_ratio(t, v, T_EDGE)
    x = np.pi * 90e6 * 2e-9
    assert r == pytest.approx(0.5 * np.exp(-1.25 / 90e6 / 10e-9) * np.sin(x) / x, rel=0.05)
    t2, v2 = step_record(0.25, True)
    assert overload.ring_ratio(t2, v2, T_EDGE) == pytest.approx(r / 2, rel=0.1)


def test_ring_ratio_ignores_a_subnanosecond_glitch():
    # a step of 0.15 V with a 20 % peak from 2 to 4 ns and then flat, but
    # a 0.5 ns dip to the old level at 10 ns: the loop does not ring, the
    # edge's corner glitches
    t = np.linspace(19e-6, 22e-6, 300001)
    x = t - T_EDGE
    v = np.where(x < 0, 2.86, 2.86 + 0.15 * np.clip(x / 1e-9, 0, 1))
    v[(x > 2e-9) & (x < 4e-9)] += 0.03
    v[(x > 10e-9) & (x < 10.5e-9)] = 2.86
    assert overload.ring_ratio(t, v, T_EDGE) == pytest.approx(0.25, abs=0.03)
    assert overload.ring_ratio(t, v, T_EDGE, smooth=0.1e-9) == pytest.approx(1.0, abs=0.03)


def test_ring_ratio_falling_record_fails():
    t, v = step_record(0.0, False, level=-0.15)
    with pytest.raises(gb.MeasureError):
        overload.ring_ratio(t, v, T_EDGE)


def test_ring_ratio_short_record_fails():
    t, v = step_record(0.0, False)
    keep = t < 20.5e-6
    with pytest.raises(gb.MeasureError):
        overload.ring_ratio(t[keep], v[keep], T_EDGE)


def test_ring_ratio_garbled_fails():
    t, v = step_record(0.0, False)
    with pytest.raises(gb.MeasureError):
        overload.ring_ratio(t, v[:-5], T_EDGE)
