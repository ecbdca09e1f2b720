# ---------------------------------------------------------------------------
# test_psrr.py: worst supply gain in band (benches/psrr_post.py)
# ---------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import gerca_bench as gb  # noqa: E402
import psrr_post  # noqa: E402

F = np.logspace(5, 8, 121)


# known answer: |vdiff/vsup| = f / 10 MHz, so 30 MHz gives +9.54 dB at the band edge
def test_rising_response_worst_at_top_edge():
    db, f = psrr_post.worst_in_band(F, F / 1e7 + 0j, np.ones_like(F), 1e5, 3e7)
    assert db == pytest.approx(20 * np.log10(3.0), abs=0.01)
    assert f == pytest.approx(3e7)


# a peak inside the band, in both orders of the two bumps (unequal heights)
@pytest.mark.parametrize("fa,fb", [(2e6, 8e6), (8e6, 2e6)])
def test_peak_inside_band(fa, fb):
    g = 0.1 + 1.0 * np.exp(-np.log(F / fa) ** 2 / 0.01) + 0.5 * np.exp(-np.log(F / fb) ** 2 / 0.01)
    db, f = psrr_post.worst_in_band(F, g + 0j, np.ones_like(F), 1e5, 3e7)
    assert f == pytest.approx(fa, rel=0.03)
    assert db == pytest.approx(20 * np.log10(1.1), abs=0.1)


# sign: a quieter output gives a lower (more negative) figure, not its magnitude
def test_sign():
    db, _ = psrr_post.worst_in_band(F, 0.01 + 0j * F, np.ones_like(F), 1e5, 3e7)
    assert db == pytest.approx(-40.0, abs=0.01)


def test_sweep_short_of_band_raises():
    with pytest.raises(gb.MeasureError):
        psrr_post.worst_in_band(F[F < 1e7], np.ones(int((F < 1e7).sum())) + 0j,
                                np.ones(int((F < 1e7).sum())), 1e5, 3e7)


def test_no_supply_ac_raises():
    with pytest.raises(gb.MeasureError):
        psrr_post.worst_in_band(F, np.ones_like(F) + 0j, np.zeros_like(F), 1e5, 3e7)
