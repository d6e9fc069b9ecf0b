"""Amplitude, phase and gain of a sine in a transient record."""

import numpy as np

from . import fourier, record


def amplitude(t, y, f0, t0, t1):
    """Peak amplitude A and phase phi (rad, in (-pi, pi]) of the f0 part of y.

    Fit, by least squares with DC, of y(t) ~ dc + A cos(2 pi f0 t + phi), t the
    record's own time, over the whole periods of f0 that fit in [t0, t1]
    counted from t0. Fails if not even one whole period fits.
    """
    t, y = record.arrays(t, y)
    record.check_span(t, t0, t1)
    n_per = fourier.whole_periods(t0, t1, f0)
    if n_per < 1:
        raise ValueError(f"no whole period of {f0:g} Hz in [{t0:g}, {t1:g}]")
    _, c = fourier.fit(t, y, f0, t0, n_per, 1)
    phi = np.angle(c[0] * np.exp(-2j * np.pi * f0 * t0))  # u = t - t0
    return float(np.abs(c[0])), float(phi)


def gain_db(t, vin, vout, f0, t0, t1):
    """Gain 20 log10(A_out / A_in) at f0, amplitudes from amplitude()."""
    a_in, _ = amplitude(t, vin, f0, t0, t1)
    a_out, _ = amplitude(t, vout, f0, t0, t1)
    if fourier.is_zero(a_in, vin):
        raise ValueError(f"no input sine at {f0:g} Hz (A_in = {a_in:g})")
    return float(20 * np.log10(a_out / a_in))
