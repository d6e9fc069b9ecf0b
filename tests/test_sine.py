"""sine.amplitude and sine.gain_db on sines of known amplitude and gain."""

from pathlib import Path

import numpy as np
import pytest

from gulltail import wavefile
from gulltail.sine import amplitude, gain_db
from signals import spice_time

F0 = 1e3
W = 2 * np.pi * F0


def test_amplitude_and_phase():
    t = spice_time(0.0, 7.3e-3, 2e-6)
    y = 0.5 + 0.3 * np.cos(W * t + 0.7) + 0.01 * np.cos(2 * W * t)
    a, phi = amplitude(t, y, F0, 1.17e-3, 7.2e-3)
    assert a == pytest.approx(0.3, rel=1e-4)
    assert phi == pytest.approx(0.7, abs=1e-4)


def test_phase_of_a_sine_is_minus_half_pi():
    t = np.linspace(0, 3e-3, 3001)
    _, phi = amplitude(t, np.sin(W * t), F0, 0.25e-3, 2.9e-3)
    assert phi == pytest.approx(-np.pi / 2, abs=1e-6)


def amplifier(t):
    """Input 1 mV; differential output 100 mV with phase shift and HD2."""
    vin = 1e-3 * np.cos(W * t + 0.2)
    vp = 0.9 + 0.05 * np.cos(W * t + 0.5) + 1e-3 * np.cos(2 * W * t)
    vn = 0.9 - 0.05 * np.cos(W * t + 0.5)
    return vin, vp - vn


def test_gain_of_100_is_40_db():
    t = spice_time(0.0, 5e-3, 1e-6, seed=3)
    vin, vout = amplifier(t)
    assert gain_db(t, vin, vout, F0, 0.42e-3, 4.9e-3) == pytest.approx(40.0, abs=0.01)


def test_swapped_in_and_out_gives_minus_40_db():
    t = spice_time(0.0, 5e-3, 1e-6, seed=3)
    vin, vout = amplifier(t)
    assert gain_db(t, vout, vin, F0, 0.42e-3, 4.9e-3) == pytest.approx(-40.0, abs=0.01)


def test_gain_from_wrdata_file():
    path = Path(__file__).parent / "cases" / "amp_tran.dat"
    d = wavefile.read(path, columns=["v(in)", "v(out)", "v(vref)"], until=2e-3)
    vout = d["v(out)"] - d["v(vref)"]
    assert gain_db(d["time"], d["v(in)"], vout, F0, 0.0, 2e-3) == pytest.approx(40.0, abs=0.01)


def test_no_whole_period():
    t = np.linspace(0, 3e-3, 3001)
    with pytest.raises(ValueError, match="no whole period"):
        amplitude(t, np.sin(W * t), F0, 1e-3, 1.9e-3)


def test_no_input_sine():
    t = np.linspace(0, 3e-3, 3001)
    with pytest.raises(ValueError, match="no input sine"):
        gain_db(t, np.full_like(t, 0.9), np.sin(W * t), F0, 0.0, 3e-3)


def test_window_outside_record():
    t = np.linspace(0, 3e-3, 3001)
    with pytest.raises(ValueError, match="does not cover"):
        amplitude(t, np.sin(W * t), F0, 1e-3, 4e-3)
