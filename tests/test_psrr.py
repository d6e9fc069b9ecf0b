"""psrr.at, psrr.psrr_in_db and psrr.sor_db on known magnitude sweeps."""

import numpy as np
import pytest

from gulltail.psrr import at, psrr_in_db, sor_db

FREQ = np.logspace(0, 5, 51)            # 1 Hz .. 100 kHz, 10 points a decade
A_DIFF = np.full_like(FREQ, 100.0)      # 40 dB
FLAT = np.full_like(FREQ, 1e-3)         # -60 dB
RISING = 1e-4 * FREQ / 100              # +20 dB/decade, -80 dB at 100 Hz


def test_interpolation_is_linear_in_log_f_and_db():
    assert at([10, 1000], [1, 0.01], 100) == pytest.approx(0.1, rel=1e-12)


def test_power_law_is_exact_between_points():
    for f in (1.0, 3.7, 1234.5, 1e5):
        assert at(FREQ, 7 / FREQ, f) == pytest.approx(7 / f, rel=1e-9)


@pytest.mark.parametrize("f", [0.999, 1.001e5])
def test_outside_sweep_fails(f):
    with pytest.raises(ValueError, match="outside the sweep"):
        at(FREQ, FLAT, f)


@pytest.mark.parametrize("f, worst", [(100, 1e-3), (1e4, 1e-2)])
def test_worst_supply_gain_wins_in_either_order(f, worst):
    exact = 20 * np.log10(100 / worst)
    assert psrr_in_db(FREQ, A_DIFF, [FLAT, RISING], f) == pytest.approx(exact, abs=1e-9)
    assert psrr_in_db(FREQ, A_DIFF, [RISING, FLAT], f) == pytest.approx(exact, abs=1e-9)
    assert sor_db(FREQ, [FLAT, RISING], f) == pytest.approx(-20 * np.log10(worst), abs=1e-9)
    assert sor_db(FREQ, [RISING, FLAT], f) == pytest.approx(-20 * np.log10(worst), abs=1e-9)


def test_known_value():
    assert psrr_in_db(FREQ, A_DIFF, [FLAT], 1e3) == pytest.approx(100.0, abs=1e-9)
    assert sor_db(FREQ, [FLAT], 1e3) == pytest.approx(60.0, abs=1e-9)


def test_factor_two_in_a_diff_is_6_02_db():
    base = psrr_in_db(FREQ, A_DIFF, [FLAT, RISING], 470)
    double = psrr_in_db(FREQ, 2 * A_DIFF, [FLAT, RISING], 470)
    assert double - base == pytest.approx(6.0206, abs=1e-4)


def test_signed_values_are_magnitudes():
    assert psrr_in_db(FREQ, -A_DIFF, [-FLAT], 1e3) == pytest.approx(100.0, abs=1e-9)


def test_bare_array_instead_of_list_fails():
    with pytest.raises(ValueError):
        sor_db(FREQ, FLAT, 1e3)
