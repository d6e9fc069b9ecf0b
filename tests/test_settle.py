"""settle.max_error, settle.edge_time and settle.settling_time on known steps."""

import numpy as np
import pytest

from gulltail.settle import edge_time, max_error, settling_time
from signals import spice_time

TAU = 10e-6
T_STEP = 100e-6


def step(t, start=0.0, final=1.0):
    """Exponential step from start to final at T_STEP, time constant TAU."""
    rise = 1 - np.exp(-np.clip(t - T_STEP, 0, None) / TAU)
    return start + (final - start) * rise


def test_settling_time_of_exponential():
    t = spice_time(0.0, 300e-6, 0.2e-6)
    exact = TAU * np.log(1 / 1e-3)     # 69.08 us to 0.1 %
    assert settling_time(t, step(t), 1.0, 1e-3, T_STEP) == pytest.approx(exact, rel=0.01)


def test_settling_from_above():
    t = spice_time(0.0, 300e-6, 0.2e-6, seed=4)
    y = step(t, start=1.2)
    exact = TAU * np.log(0.2 / 1e-3)
    assert settling_time(t, y, 1.0, 1e-3, T_STEP) == pytest.approx(exact, rel=0.01)


def test_never_settles():
    t = spice_time(0.0, 150e-6, 0.2e-6)
    with pytest.raises(ValueError, match="never settles"):
        settling_time(t, step(t), 1.0, 1e-3, T_STEP)


def test_already_settled():
    t = np.linspace(0, 1e-3, 101)
    assert settling_time(t, np.full_like(t, 1.0005), 1.0, 1e-3, 0.5e-3) == 0.0


def pulse(t):
    """Rises at T_STEP, falls back from 300 us, both with TAU."""
    fall = 1 - np.exp(-np.clip(t - 300e-6, 0, None) / TAU)
    return step(t) * (1 - fall)


def test_edges_of_a_pulse():
    t = spice_time(0.0, 500e-6, 0.1e-6)
    rise = T_STEP + TAU * np.log(2)
    fall = 300e-6 + TAU * np.log(step(np.array([300e-6]))[0] / 0.5)
    assert edge_time(t, pulse(t), 0.5, rising=True) == pytest.approx(rise, rel=1e-4)
    assert edge_time(t, pulse(t), 0.5, rising=False) == pytest.approx(fall, rel=1e-4)


def test_swapped_edge_on_a_single_step_fails():
    t = spice_time(0.0, 300e-6, 0.1e-6)
    rise = T_STEP + TAU * np.log(2)
    assert edge_time(t, step(t), 0.5, rising=True) == pytest.approx(rise, rel=1e-4)
    with pytest.raises(ValueError, match="no falling crossing"):
        edge_time(t, step(t), 0.5, rising=False)
    with pytest.raises(ValueError, match="no rising crossing"):
        edge_time(t, step(t, 1.0, 0.0), 0.5, rising=True)


def test_max_error_includes_interpolated_ends():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 0.5, 1.0, 4.0, 0.0])
    assert max_error(t, y, 0.0, 0.0, 2.5) == pytest.approx(2.5)
    assert max_error(t, y, 0.0, 1.5, 4.0) == pytest.approx(4.0)
    assert max_error(t, y, np.full(5, 1.0), 0.0, 1.5) == pytest.approx(1.0)


def test_max_error_against_reference_array():
    t = spice_time(0.0, 1e-3, 1e-6)
    ref = np.sin(2e3 * np.pi * t)
    y = ref + 1e-3 * np.exp(-((t - 0.6e-3) / 20e-6) ** 2)
    assert max_error(t, y, ref, 0.5e-3, 0.7e-3) == pytest.approx(1e-3, rel=1e-3)
    assert max_error(t, y, ref, 0.0, 0.4e-3) < 1e-6


def test_max_error_outside_record():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError, match="does not cover"):
        max_error(t, t, 0.0, 0.5, 1.5)
