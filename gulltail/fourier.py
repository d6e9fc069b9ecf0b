"""Least-squares fit of DC and harmonics of f0 over whole periods.

Shared by thd and sine. The record is first resampled by linear interpolation
onto a uniform grid over the whole periods, so that a SPICE transient with
uneven time steps weighs every part of the period alike.
"""

import math

import numpy as np

POINTS_PER_PERIOD = 64  # grid points per period of the highest fitted harmonic
REL_PERIODS = 1e-7      # slack when counting periods in print-rounded spans


def whole_periods(t0, t1, f0):
    """Largest whole number of periods of f0 inside [t0, t1]."""
    if not f0 > 0:
        raise ValueError(f"f0 must be positive, not {f0:g}")
    return max(0, math.floor((t1 - t0) * f0 * (1 + REL_PERIODS)))


def fit(t, y, f0, w0, n_per, n_harm):
    """Fit y over the window [w0, w0 + n_per/f0] by least squares as

        y(t) ~ dc + sum_k (a_k cos(k w u) + b_k sin(k w u)),  u = t - w0,
        w = 2 pi f0,  k = 1 .. n_harm,

    and return (dc, c) with c[k-1] = a_k - j b_k, so that harmonic k is
    |c_k| cos(k w u + angle(c_k)).
    """
    inside = np.count_nonzero((t >= w0) & (t <= w0 + n_per / f0))
    n = max(POINTS_PER_PERIOD * n_harm * n_per, inside)
    u = np.arange(n) / n * (n_per / f0)          # uniform, whole periods
    yu = np.interp(w0 + u, t, y)
    k = np.arange(1, n_harm + 1)
    phase = 2 * np.pi * f0 * np.outer(u, k)
    basis = np.column_stack([np.ones(n), np.cos(phase), np.sin(phase)])
    coef = np.linalg.lstsq(basis, yu, rcond=None)[0]
    a, b = coef[1:n_harm + 1], coef[n_harm + 1:]
    return coef[0], a - 1j * b


def is_zero(amplitude, y):
    """True if amplitude is nil for signal y: at most 1e-6 of its peak-to-peak
    swing (the resolution of interpolation and fit) plus 1e-12 of its peak
    (float rounding when y is a bare DC level)."""
    y = np.asarray(y, dtype=float)
    return amplitude <= 1e-6 * np.ptp(y) + 1e-12 * np.max(np.abs(y))
