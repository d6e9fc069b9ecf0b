"""Stability margins on loop gains with known answers."""
import numpy as np
import pytest

from gulltail import loop

F = np.logspace(0, 9, 2000)


def two_pole(a0, p1, p2):
    s = 2j * np.pi * F
    return a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def exact_pm(a0, p1, p2):
    # |T| = 1 solved numerically on a fine grid, then PM = 180 - atan(f/p1) - atan(f/p2)
    f = np.logspace(0, 9, 2_000_001)
    mag = a0 / np.sqrt((1 + (f / p1) ** 2) * (1 + (f / p2) ** 2))
    fc = f[np.argmin(np.abs(mag - 1))]
    return 180 - np.degrees(np.arctan(fc / p1) + np.arctan(fc / p2))


def test_two_pole_phase_margin():
    t = two_pole(1e4, 100, 1e6)
    assert loop.least_phase_margin(F, t) == pytest.approx(exact_pm(1e4, 100, 1e6), abs=0.2)


def test_second_pole_halved_lowers_margin():
    # a factor of 2 in the second pole must show: PM 52 deg -> 38 deg
    pm1 = loop.least_phase_margin(F, two_pole(1e4, 100, 1e6))
    pm2 = loop.least_phase_margin(F, two_pole(1e4, 100, 0.5e6))
    assert pm1 - pm2 > 10


def test_least_over_every_crossing():
    # a resonance lifts |T| back above 1 after the first crossing: three crossings, the worst counts
    s = 2j * np.pi * F
    w0 = 2 * np.pi * 3e6
    peak = (s ** 2 + s * w0 / 0.1 + w0 ** 2) / (s ** 2 + s * w0 / 10 + w0 ** 2)  # +40 dB at 3 MHz
    t = two_pole(1e3, 100, 1e8) * peak  # crosses at 100 kHz, back above 1 near 3 MHz
    pms, _ = loop.margins(F, t)
    assert len(pms) >= 3
    assert loop.least_phase_margin(F, t) == pytest.approx(min(pm for _, pm in pms))
    assert loop.least_phase_margin(F, t) < pms[0][1]


def test_gain_margin_three_poles():
    # three equal poles at 1 MHz: phase -180 at sqrt(3) MHz where |T| = a0/8
    s = 2j * np.pi * F
    t = 4 / (1 + s / (2 * np.pi * 1e6)) ** 3
    _, gms = loop.margins(F, t)
    assert gms[0][0] == pytest.approx(np.sqrt(3) * 1e6, rel=0.01)
    assert gms[0][1] == pytest.approx(-20 * np.log10(4 / 8), abs=0.05)


def test_middlebrook_recovers_t():
    # an ideal break (zero source impedance on one side) makes Ti infinite: T = Tv
    tv = two_pole(1e4, 100, 1e6)
    assert np.allclose(loop.middlebrook(tv, np.full_like(tv, 1e15)), tv, rtol=1e-6)


def test_no_crossing_fails():
    with pytest.raises(ValueError, match="never crosses"):
        loop.margins(F, np.full(F.shape, 10 + 0j))


def test_starting_below_unity_fails():
    with pytest.raises(ValueError, match="must start"):
        loop.margins(F, np.full(F.shape, 0.5 + 0j))
