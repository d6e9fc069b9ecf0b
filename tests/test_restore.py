"""restore.rising_edges and restore.restore_time on known records."""

import numpy as np
import pytest

from gulltail.restore import restore_time, rising_edges
from signals import spice_time

TAU = 0.2e-3


def pulses(t, starts, width):
    """1.8 V pulses of `width` from each start, 20 ns edges."""
    y = np.zeros_like(t)
    for s in starts:
        y += 1.8 * np.clip((t - s) / 20e-9, 0, 1) * np.clip((s + width - t) / 20e-9 + 1, 0, 1)
    return y


def test_edges_counted_and_placed():
    t = spice_time(0.0, 10e-3, 1e-6)
    starts = [1e-3, 4.5e-3, 8e-3]
    edges = rising_edges(t, pulses(t, starts, 244e-6), 0.9)
    assert edges.size == 3
    assert edges == pytest.approx(np.array(starts) + 10e-9, abs=1e-6)


def test_no_edge():
    t = spice_time(0.0, 1e-3, 1e-6)
    assert rising_edges(t, np.zeros_like(t), 0.9).size == 0


def test_falling_edges_not_counted():
    t = spice_time(0.0, 2e-3, 1e-6)
    y = 1.8 - pulses(t, [1e-3], 0.5e-3)     # high, one low pulse: one fall, one rise
    assert rising_edges(t, y, 0.9).size == 1


def decay(t, t_step, start):
    """An error that jumps to `start` at t_step and decays with TAU."""
    return np.where(t < t_step, 0.0, start * np.exp(-np.clip(t - t_step, 0, None) / TAU))


def test_restore_time_of_exponential():
    t = spice_time(0.0, 10e-3, 2e-6)
    err = decay(t, 2e-3, 0.3)
    exact = TAU * np.log(0.3 / 10e-3)
    assert restore_time(t, err, 2e-3, 6e-3, 10e-3) == pytest.approx(exact, rel=0.01)


def test_negative_error_same_time():
    t = spice_time(0.0, 10e-3, 2e-6, seed=3)
    exact = TAU * np.log(0.3 / 10e-3)
    assert restore_time(t, decay(t, 2e-3, -0.3), 2e-3, 6e-3, 10e-3) == pytest.approx(exact, rel=0.01)


def test_later_excursion_counts_until_the_end_only():
    t = spice_time(0.0, 10e-3, 2e-6)
    err = decay(t, 2e-3, 0.3) + decay(t, 7e-3, 0.5)     # a second step after t_end
    exact = TAU * np.log(0.3 / 10e-3)
    assert restore_time(t, err, 2e-3, 6e-3, 10e-3) == pytest.approx(exact, rel=0.01)
    # with t_end after the second step, the second one sets the time (and unequal steps in the
    # other order: the larger first)
    err2 = decay(t, 2e-3, 0.5) + decay(t, 5e-3, 0.3)
    exact2 = 3e-3 + TAU * np.log(0.3 / 10e-3)
    assert restore_time(t, err2, 2e-3, 9e-3, 10e-3) == pytest.approx(exact2, rel=0.01)


def test_still_out_at_the_end_fails():
    t = spice_time(0.0, 10e-3, 2e-6)
    with pytest.raises(ValueError, match="never settles"):
        restore_time(t, decay(t, 2e-3, 0.3), 2e-3, 2.5e-3, 10e-3)


def test_record_too_short_fails():
    t = spice_time(0.0, 5e-3, 2e-6)
    with pytest.raises(ValueError, match="does not cover"):
        restore_time(t, decay(t, 2e-3, 0.3), 2e-3, 6e-3, 10e-3)
