"""Frozen noise at release: an estimate from .noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise that
the fast-settle switches freeze at OUT is estimated from .noise in run mode with each switch
replaced by a resistor (benches/noise.sp). This module integrates those output spectra, checks
each against ngspice's own total, and picks the worst.

    v_out^2 = integral S(f)^2 df        (S in V/sqrt(Hz), as ngspice's onoise_spectrum)

Between two points the power S^2 is taken as a power law, which is exact for white and 1/f noise
and follows a pole's slopes, as ngspice's own integration does."""

import math
import re
from pathlib import Path

import numpy as np

from gulltail.record import arrays


def integrate(freq, density):
    """Integral of density^2 over freq (V^2 for a density in V/sqrt(Hz)), a power law between
    points (trapezoidal where a point is zero). Fails on a negative or non-finite density, or a
    frequency that is not positive and strictly increasing."""
    freq, density = arrays(freq, density)
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("a noise density must be finite and not negative")
    if freq[0] <= 0:
        raise ValueError("frequencies must be positive")
    p1, p2 = density[:-1] ** 2, density[1:] ** 2
    f1, f2 = freq[:-1], freq[1:]
    log_r = np.log(f2 / f1)
    band = (p1 + p2) / 2 * (f2 - f1)
    law = (p1 > 0) & (p2 > 0)
    slope = np.log(p2[law] / p1[law]) / log_r[law]     # p ~ f^slope
    x = (slope + 1) * log_r[law]
    small = np.abs(x) < 1e-12
    growth = np.where(small, 1.0, np.expm1(x) / np.where(small, 1.0, x))
    band[law] = p1[law] * f1[law] * log_r[law] * growth
    return float(np.sum(band))


def rms(freq, density):
    """RMS value (V) of the spectrum density (V/sqrt(Hz)) over freq."""
    return math.sqrt(integrate(freq, density))


def worst(figures):
    """(name, value) of the largest of {name: value}. Fails when empty or a value is not finite."""
    if not figures:
        raise ValueError("no figures to pick the worst from")
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise ValueError(f"not a finite figure: {', '.join(bad)}")
    name = max(figures, key=figures.get)
    return name, figures[name]


_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")


def read_totals(path, names):
    """{name: value} of the lines 'name = number' that ngspice's print wrote to path. Fails when
    the file is missing, a line is anything else, a value is not a finite number, or one of
    `names` is absent."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise ValueError(f"{path}: cannot read ({err.strerror})") from err
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = _LINE.fullmatch(line)
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: not 'name = number': {line.strip()!r}")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return found


def checked_rms(freq, density, total, rel=0.02):
    """rms(freq, density), failing unless it lies within rel of ngspice's own total (V): the
    spectrum is the one its analysis integrated, whole."""
    value = rms(freq, density)
    if not math.isclose(value, total, rel_tol=rel):
        raise ValueError(f"the spectrum integrates to {value:.4g} V, ngspice's total is {total:.4g} V")
    return value
