"""frozen: output noise spectra integrated to known answers, the worst of several figures, and
ngspice's totals read from tests/cases."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gulltail.frozen import checked_rms, integrate, read_totals, rms, worst

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
K_B = 1.380649e-23


def sweep(f0, f1, per_decade=20):
    """A .noise frequency sweep: per_decade points a decade from f0 to f1."""
    n = int(round(per_decade * math.log10(f1 / f0)))
    return np.logspace(math.log10(f0), math.log10(f1), n + 1)


def rc_noise(f, r, c, temp_c=27.0):
    """Thermal noise of r seen across c (V/sqrt(Hz)): sqrt(4 k T r) through the pole 1/(2 pi r c)."""
    return np.sqrt(4 * K_B * (temp_c + 273.15) * r) / np.sqrt(1 + (2 * np.pi * f * r * c) ** 2)


def test_resistor_across_cf_leaves_kt_over_c():
    # 1 Gohm across 200 fF, 1 mHz to 100 MHz as the bench sweeps: kT/C, 143.9 uV at 27 C
    f = sweep(1e-3, 1e8)
    got = rms(f, rc_noise(f, 1e9, 200e-15))
    assert got == pytest.approx(math.sqrt(K_B * 300.15 / 200e-15), rel=1e-3)
    assert got == pytest.approx(143.9e-6, rel=1e-3)


def test_white_through_one_pole():
    # 100 nV/rtHz through a pole at 1 kHz: noise bandwidth pi/2 x 1 kHz, 3.963 uV
    f = sweep(1e-3, 1e8)
    s = 100e-9 / np.sqrt(1 + (f / 1e3) ** 2)
    assert rms(f, s) == pytest.approx(100e-9 * math.sqrt(math.pi / 2 * 1e3), rel=1e-3)


def test_a_factor_of_two_shows():
    f = sweep(1e-3, 1e8)
    s = rc_noise(f, 1e9, 200e-15)
    assert rms(f, 2 * s) == pytest.approx(2 * rms(f, s), rel=1e-12)
    assert integrate(f, 2 * s) == pytest.approx(4 * integrate(f, s), rel=1e-12)
    # half the capacitance, twice the power
    assert integrate(f, rc_noise(f, 1e9, 100e-15)) == pytest.approx(2 * integrate(f, s), rel=2e-3)


def test_power_laws_are_exact_on_a_coarse_grid():
    f = np.logspace(0, 6, 7)                       # one point a decade
    assert integrate(f, np.full(7, 1e-6)) == pytest.approx(1e-12 * (1e6 - 1), rel=1e-12)
    assert integrate(f, 1e-6 / np.sqrt(f)) == pytest.approx(1e-12 * math.log(1e6), rel=1e-12)
    assert integrate(f, 1e-6 * f) == pytest.approx(1e-12 * (1e18 - 1) / 3, rel=1e-12)


def test_a_zero_point_falls_back_to_trapezoids():
    f = np.array([1.0, 2.0, 3.0])
    assert integrate(f, np.array([0.0, 2.0, 2.0])) == pytest.approx(2.0 + 4.0, rel=1e-12)
    assert integrate(f, np.zeros(3)) == 0.0


@pytest.mark.parametrize("order", [("eq", "rn10"), ("rn10", "eq")])
def test_worst_is_the_largest_in_either_order(order):
    values = {"eq": 0.79e-3, "rn10": 0.93e-3}
    figures = {name: values[name] for name in order}
    assert worst(figures) == ("rn10", 0.93e-3)


def test_worst_needs_finite_figures():
    with pytest.raises(ValueError, match="no figures"):
        worst({})
    with pytest.raises(ValueError, match="finite"):
        worst({"eq": 0.79e-3, "rn10": math.nan})


def test_bad_spectra_fail():
    f = sweep(1, 1e3)
    good = np.full_like(f, 1e-6)
    with pytest.raises(ValueError, match="finite"):
        integrate(f, np.where(f > 10, np.nan, good))
    with pytest.raises(ValueError, match="negative"):
        integrate(f, -good)
    with pytest.raises(ValueError, match="strictly increase"):
        integrate(f[::-1], good)
    with pytest.raises(ValueError, match="length"):
        integrate(f, good[:-1])
    with pytest.raises(ValueError, match="positive"):
        integrate(np.array([0.0, 1.0, 2.0]), np.ones(3))


def test_totals_read_from_print():
    t = read_totals(CASES / "frozen_total.txt", ["t_eq_ch1", "t_rn10_ch1"])
    assert t["t_eq_ch1"] == pytest.approx(7.8834287918e-04, rel=1e-12)
    assert t["t_rn10_ch1"] == pytest.approx(9.2650291501e-04, rel=1e-12)
    assert t["rn_eq_ch1"] == pytest.approx(1.4344537551e-04, rel=1e-12)


@pytest.mark.parametrize("name, names, match", [
    ("frozen_total_garbled.txt", ["t_eq_ch1"], r":2: not"),
    ("frozen_total_cut.txt", ["t_eq_ch1"], r":2: not"),
    ("frozen_total.txt", ["t_eq_ch1", "t_rp10_ch2"], "no t_rp10_ch2"),
    ("no_such_file.txt", [], "cannot read"),
])
def test_bad_totals_fail(name, names, match):
    with pytest.raises(ValueError, match=match):
        read_totals(CASES / name, names)


def test_spectrum_must_match_ngspice_total():
    f = sweep(1e-3, 1e8)
    s = rc_noise(f, 1e9, 200e-15)
    kt_c = math.sqrt(K_B * 300.15 / 200e-15)
    assert checked_rms(f, s, kt_c) == pytest.approx(kt_c, rel=1e-3)
    with pytest.raises(ValueError, match="ngspice's total"):
        checked_rms(f, s, 2 * kt_c)
    with pytest.raises(ValueError, match="ngspice's total"):
        checked_rms(f[:100], s[:100], kt_c)                  # a spectrum cut at 100 Hz


def test_post_fails_on_an_empty_run_folder(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "noise.py")], env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "frozen_out_mvrms" not in done.stdout
