"""thd.harmonics and thd.thd_db on sines with known harmonics."""

import numpy as np
import pytest

from gulltail.thd import harmonics, thd_db
from signals import spice_time

F0 = 1e3
W = 2 * np.pi * F0
A = np.array([1.0, 10 ** (-40 / 20), 10 ** (-50 / 20)])  # A1, HD2, HD3
EXACT_DB = 20 * np.log10(np.hypot(A[1], A[2]) / A[0])    # -39.586 dB


def tone(t, a=A):
    """DC plus three harmonics of F0 with unrelated phases and signs."""
    return (0.3 + a[0] * np.cos(W * t + 0.3) - a[1] * np.cos(2 * W * t - 1.1)
            + a[2] * np.sin(3 * W * t + 2.0))


def test_uniform_record():
    t = np.linspace(0, 5e-3, 5001)
    amp = harmonics(t, tone(t), F0, 0.0)
    assert amp[:3] == pytest.approx(A, rel=1e-4)
    assert np.all(amp[3:] < 1e-7)
    assert thd_db(t, tone(t), F0, 0.0) == pytest.approx(EXACT_DB, abs=0.1)


def test_uneven_steps_off_period_start():
    """SPICE-like steps; record and t_start off the period grid; a start-up
    transient before t_start must not enter the result."""
    t = spice_time(0.37e-3, 10.61e-3, 1e-6)
    y = tone(t) + np.where(t < 1.23e-3, 0.5 * np.exp(-(t - 0.37e-3) / 1e-4), 0)
    amp = harmonics(t, y, F0, 1.23e-3)
    assert amp[:3] == pytest.approx(A, rel=1e-3)
    assert thd_db(t, y, F0, 1.23e-3) == pytest.approx(EXACT_DB, abs=0.1)


@pytest.mark.parametrize("k", [0, 1, 2])
def test_tolerance_catches_a_factor_of_two(k):
    t = spice_time(0.0, 6e-3, 1e-6, seed=2)
    wrong = A.copy()
    wrong[k] *= 2
    assert abs(thd_db(t, tone(t, wrong), F0, 0.0) - EXACT_DB) > 0.5


def test_harmonic_index():
    """HD2 and HD3 differ by 10 dB, so swapping indices shows."""
    t = np.linspace(0, 4e-3, 4001)
    amp = harmonics(t, tone(t), F0, 0.0, n_harm=4)
    assert amp.size == 4
    assert 20 * np.log10(amp[1] / amp[0]) == pytest.approx(-40, abs=0.01)
    assert 20 * np.log10(amp[2] / amp[0]) == pytest.approx(-50, abs=0.01)


def test_fewer_than_two_periods():
    t = np.linspace(0, 5e-3, 5001)
    with pytest.raises(ValueError, match="need at least 2"):
        harmonics(t, tone(t), F0, 3.1e-3)


def test_exactly_two_periods_accepted():
    t = np.linspace(0, 3e-3, 3001)
    assert thd_db(t, tone(t), F0, 1e-3) == pytest.approx(EXACT_DB, abs=0.1)


def test_no_fundamental():
    t = np.linspace(0, 5e-3, 5001)
    with pytest.raises(ValueError, match="no fundamental"):
        thd_db(t, 0.9 + 0.01 * np.cos(2 * W * t), F0, 0.0)
    with pytest.raises(ValueError, match="no fundamental"):
        thd_db(t, np.zeros_like(t), F0, 0.0)


def test_t_start_before_record():
    t = np.linspace(1e-3, 5e-3, 4001)
    with pytest.raises(ValueError, match="does not cover"):
        harmonics(t, tone(t), F0, 0.0)
