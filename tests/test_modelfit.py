"""Model fits (gulltail.modelfit) on transfers, spectra and sines with known answers."""

import math

import numpy as np
import pytest

from gulltail import fourier, modelfit

F = np.geomspace(0.1, 30e3, 110)
BAND = {"a0": 101.0, "fh": 1.1, "flp": 250e3, "qlp": 0.04}


def test_band_recovers_known_transfer():
    got = modelfit.band(F, modelfit.band_h(BAND, F))
    for key, value in BAND.items():
        assert got[key] == pytest.approx(value, rel=1e-6), key


def test_band_tells_the_poles_apart():
    other = dict(BAND, fh=2.2, flp=125e3)
    got = modelfit.band(F, modelfit.band_h(other, F))
    assert got["fh"] == pytest.approx(2.2, rel=1e-6)
    assert got["flp"] == pytest.approx(125e3, rel=1e-6)


def test_band_order_of_points_does_not_matter():
    h = modelfit.band_h(BAND, F)
    got = modelfit.band(F[::-1], h[::-1])
    assert got["a0"] == pytest.approx(101.0, rel=1e-6)


@pytest.mark.parametrize("bad", ["nan", "short", "shape", "negative_f"])
def test_band_refuses_damaged_input(bad):
    f, h = F.copy(), modelfit.band_h(BAND, F)
    if bad == "nan":
        h[5] = np.nan
    elif bad == "short":
        f, h = f[:3], h[:3]
    elif bad == "shape":
        h = h[:-1]
    else:
        f[0] = -1
    with pytest.raises(ValueError):
        modelfit.band(f, h)


def test_band_refuses_a_transfer_without_high_pass():
    h = 100 / (1 + 1j * F / 250e3)
    with pytest.raises(ValueError):
        modelfit.band(F, h)


FS = np.geomspace(100, 100e3, 61)


@pytest.mark.parametrize("k0,khf,fp", [(2e-4, -1.4e-3, 17e3), (-1.4e-3, 2e-4, 5e3)])
def test_supply_recovers_gain_and_pole(k0, khf, fp):
    params = {"k0": k0, "khf": khf, "fp": fp}
    got = modelfit.supply(FS, modelfit.supply_h(params, FS))
    assert got["fp"] == pytest.approx(fp, rel=0.04)
    assert got["k0"] == pytest.approx(k0, rel=0.05)
    assert got["khf"] == pytest.approx(khf, rel=0.05)


def test_supply_refuses_zero_point():
    h = modelfit.supply_h({"k0": 1e-3, "khf": 1e-3, "fp": 1e4}, FS)
    h[3] = 0
    with pytest.raises(ValueError):
        modelfit.supply(FS, h)


FN = np.geomspace(10, 2e3, 50)


def test_noise_recovers_white_and_flicker():
    density = np.sqrt(2.4e-15 + 2.7e-12 / FN)
    got = modelfit.noise(FN, density)
    assert got["sw"] == pytest.approx(2.4e-15, rel=1e-6)
    assert got["kf"] == pytest.approx(2.7e-12, rel=1e-6)


def test_noise_rms_integral():
    params = {"sw": 1e-14, "kf": 1e-12}
    want = math.sqrt(1e-14 * 999 + 1e-12 * math.log(1000))
    assert modelfit.noise_rms(params, 1, 1e3) == pytest.approx(want, rel=1e-12)
    with pytest.raises(ValueError):
        modelfit.noise_rms(params, 1e3, 1)


def test_noise_refuses_nonpositive_density():
    with pytest.raises(ValueError):
        modelfit.noise(FN, np.zeros_like(FN))


def _phasors(a2, a3, y_peak, phase):
    n = 4096
    t = np.arange(n) / n * 0.04                       # four periods of 100 Hz
    y = y_peak * np.cos(2 * np.pi * 100 * t + phase)
    out = y + a2 * y ** 2 + a3 * y ** 3
    _, c = fourier.fit(t, out, 100.0, 0.0, 4, 3)
    return c[0], c[1], c[2]


@pytest.mark.parametrize("a2,a3", [(-1e-3, 2e-3), (5e-2, -0.3)])
def test_polynomial_recovers_coefficients_and_signs(a2, a3):
    runs = [_phasors(a2, a3, 0.25, 0.7), _phasors(a2, a3, 0.5, -1.9)]
    got = modelfit.polynomial(runs)
    assert got["a2"] == pytest.approx(a2, rel=2e-3)
    assert got["a3"] == pytest.approx(a3, rel=2e-2)


def test_polynomial_needs_two_runs():
    with pytest.raises(ValueError):
        modelfit.polynomial([_phasors(0, 0.1, 0.25, 0)])


def test_crossing_interpolates_in_log():
    x = np.array([1.0, 10.0, 100.0])
    y = np.array([-60.0, -40.0, -20.0])
    assert modelfit.crossing(x, y, -50) == pytest.approx(math.sqrt(10), rel=1e-12)
    assert modelfit.crossing(x, y, -30) == pytest.approx(10 * math.sqrt(10), rel=1e-12)


@pytest.mark.parametrize("x,y", [([10.0, 1.0, 100.0], [-60, -40, -20]),
                                 ([1.0, 10.0], [-60, -50]),
                                 ([1.0, 10.0], [-30, -20]),
                                 ([1.0, 10.0], [-60, np.nan])])
def test_crossing_refuses(x, y):
    with pytest.raises(ValueError):
        modelfit.crossing(x, y, -40)


def test_settled_after_decay():
    t = np.linspace(0, 1, 100001)
    e = 0.25 * np.exp(-t / 0.1)
    assert modelfit.settled_after(t, e, 0.01) == pytest.approx(0.1 * math.log(25), abs=2e-5)
    assert modelfit.settled_after(t, -e, 0.01) == pytest.approx(0.1 * math.log(25), abs=2e-5)


def test_settled_after_refuses_unsettled_end():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        modelfit.settled_after(t, 0.05 * np.ones(11), 0.01)


def test_knee_and_shift_recovered():
    u = np.linspace(0, 1, 2000, endpoint=False)
    y = 0.75 * np.cos(2 * np.pi * u)
    out = modelfit.clamp(y - 0.05, -0.69, 1.09, 0.015)
    knee, shift = modelfit.knee(y, out, -0.69, 1.09)
    assert knee == pytest.approx(0.015, rel=0.15)
    assert shift == pytest.approx(-0.05, abs=3e-4)


def test_clamp_is_linear_inside_its_range():
    y = np.linspace(-0.3, 0.3, 7)
    assert np.allclose(modelfit.clamp(y, -0.69, 1.09, 0.015), y, atol=1e-9)
    assert modelfit.clamp(np.array([5.0]), -0.69, 1.09, 0.015)[0] == pytest.approx(1.09, abs=1e-9)
