"""frozen.efold_time and frozen.frozen_rms on signals with known answers."""

import numpy as np
import pytest

from gulltail.frozen import K_B, Q_E, efold_time, frozen_rms


def test_efold_time_of_linear_ramp():
    t = np.linspace(0, 400e-6, 4001)
    g = np.clip((t - 20e-6) * 6.5e3, 0, 1.8)          # 6.5 mV/us from 20 us
    vt = K_B * 300.15 / Q_E
    assert efold_time(t, g, 1.0, 1.3, n=1.3, temp_c=27) == pytest.approx(1.3 * vt / 6.5e3, rel=1e-3)


def test_efold_time_scales_with_temperature_and_n():
    t = np.linspace(0, 1e-3, 1001)
    g = t * 2e3
    a = efold_time(t, g, 0.5, 1.0, n=1.0, temp_c=0)
    b = efold_time(t, g, 0.5, 1.0, n=2.0, temp_c=70)
    assert b / a == pytest.approx(2 * 343.15 / 273.15, rel=1e-6)


def test_efold_time_needs_a_rising_gate():
    t = np.linspace(0, 1e-3, 101)
    with pytest.raises(ValueError, match="never rises"):
        efold_time(t, 1.8 - t * 1e3, 1.0, 1.3)          # a falling gate
    with pytest.raises(ValueError, match="never rises"):
        efold_time(t, t * 1e3, 1.0, 1.3)                # stops at 1.0 V
    with pytest.raises(ValueError, match="empty gate window"):
        efold_time(t, t * 2e3, 1.3, 1.0)                # levels in the wrong order


def test_white_noise_through_the_release_pole():
    # flat 100 nV/rtHz to 1 GHz through a pole at 1/(2 pi t_e): noise bandwidth 1/(4 t_e)
    f = np.logspace(0, 9, 20001)
    t_e, c = 5e-6, 20e-12
    got = frozen_rms(f, np.full_like(f, 100e-9), t_e, c, temp_c=27, switches=1)
    want = np.sqrt((100e-9) ** 2 / (4 * t_e) + K_B * 300.15 / c)
    assert got == pytest.approx(want, rel=2e-3)


def test_slower_release_freezes_less():
    f = np.logspace(0, 9, 2001)
    s = np.full_like(f, 50e-9)
    assert frozen_rms(f, s, 5e-6, 20e-12) < frozen_rms(f, s, 0.1e-6, 20e-12)


def test_quiet_switches_leave_kt_over_c_each():
    f = np.logspace(0, 8, 101)
    one = frozen_rms(f, np.zeros_like(f), 1e-6, 20e-12, temp_c=27, switches=1)
    two = frozen_rms(f, np.zeros_like(f), 1e-6, 20e-12, temp_c=27, switches=2)
    assert one == pytest.approx(np.sqrt(K_B * 300.15 / 20e-12), rel=1e-9)   # 14.4 uV
    assert two == pytest.approx(np.sqrt(2) * one, rel=1e-9)


def test_window_removes_slow_noise_only():
    # 1/f noise of 1 uV/rtHz at 1 Hz, 1 Hz to 1 MHz: slower than the window it cancels
    f = np.logspace(0, 6, 60001)
    s = 1e-6 / np.sqrt(f)
    t_e, t_w = 1e-9, 3.5e-3
    whole = frozen_rms(f, s, t_e, 1.0, switches=0)
    windowed = frozen_rms(f, s, t_e, 1.0, switches=0, t_w=t_w)
    # integral of (1e-12/f) x^2/(1+x^2), x = 2 pi f t_w: 1e-12 (ln(1 + x^2) / 2) between the ends
    x0, x1 = 2 * np.pi * t_w, 2 * np.pi * 1e6 * t_w
    want = np.sqrt(1e-12 * (np.log(1 + x1 ** 2) - np.log(1 + x0 ** 2)) / 2)
    assert windowed == pytest.approx(want, rel=2e-3)
    assert whole == pytest.approx(np.sqrt(1e-12 * np.log(1e6)), rel=2e-3)
    assert windowed < whole


def test_bad_spectra_fail():
    f = np.logspace(0, 8, 11)
    with pytest.raises(ValueError, match="finite"):
        frozen_rms(f, np.full_like(f, np.nan), 1e-6, 20e-12)
    with pytest.raises(ValueError, match="finite"):
        frozen_rms(f, -np.ones_like(f), 1e-6, 20e-12)
    with pytest.raises(ValueError, match="strictly increase"):
        frozen_rms(f[::-1], np.ones_like(f), 1e-6, 20e-12)
    with pytest.raises(ValueError, match="length"):
        frozen_rms(f, np.ones(5), 1e-6, 20e-12)
    with pytest.raises(ValueError, match="positive"):
        frozen_rms(f, np.ones_like(f), 1e-6, 20e-12, t_w=0)
