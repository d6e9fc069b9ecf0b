"""Harmonic amplitudes and total harmonic distortion of a transient record."""

import numpy as np

from . import fourier, record


def harmonics(t, y, f0, t_start, n_harm=9):
    """Peak amplitudes A_1 .. A_n_harm of y at k*f0 (element k-1 holds A_k).

    The fit (DC plus cos and sin at each k*f0, least squares) runs over the
    largest whole number of periods of f0 between t_start and the end of the
    record, placed to end at the record's end, its most settled part.
    Fails if fewer than 2 whole periods are available.
    """
    t, y = record.arrays(t, y)
    record.check_span(t, t_start, t[-1])
    n_per = fourier.whole_periods(t_start, t[-1], f0)
    if n_per < 2:
        raise ValueError(f"only {n_per} whole period(s) of {f0:g} Hz after "
                         f"t_start = {t_start:g}; need at least 2")
    if n_harm < 1:
        raise ValueError("n_harm must be at least 1")
    w0 = t[-1] - n_per / f0
    _, c = fourier.fit(t, y, f0, w0, n_per, n_harm)
    return np.abs(c)


def thd_db(t, y, f0, t_start, n_harm=9):
    """THD = 20 log10( sqrt(A_2^2 + ... + A_n_harm^2) / A_1 ) in dB.

    Amplitudes from harmonics(); fails if A_1 is zero.
    """
    if n_harm < 2:
        raise ValueError("THD needs n_harm of at least 2")
    amp = harmonics(t, y, f0, t_start, n_harm)
    if fourier.is_zero(amp[0], y):
        raise ValueError(f"no fundamental at {f0:g} Hz (A_1 = {amp[0]:g})")
    distortion = np.sqrt(np.sum(amp[1:] ** 2))
    if distortion == 0:
        return float("-inf")
    return float(20 * np.log10(distortion / amp[0]))
