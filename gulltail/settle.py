"""Step response measurements: error bound, edge time, settling time."""

import numpy as np

from . import record


def max_error(t, y, ref, t0, t1):
    """max |y - ref| over [t0, t1]: the samples inside plus the values at t0
    and t1 themselves, linearly interpolated. ref is an array on t or a number.
    Fails if the record does not cover [t0, t1].
    """
    t, err = record.arrays(t, np.asarray(y, dtype=float) - ref)
    record.check_span(t, t0, t1)
    inside = err[(t >= t0) & (t <= t1)]
    ends = np.interp([t0, t1], t, err)
    return float(np.max(np.abs(np.concatenate([inside, ends]))))


def edge_time(t, y, level, rising):
    """First time y crosses level, linearly interpolated between samples.

    Rising: from below level to at or above it; falling: from above to at or
    below. Fails if there is no such crossing.
    """
    t, y = record.arrays(t, y)
    y0, y1 = y[:-1], y[1:]
    if rising:
        hits = np.flatnonzero((y0 < level) & (y1 >= level))
    else:
        hits = np.flatnonzero((y0 > level) & (y1 <= level))
    if hits.size == 0:
        edge = "rising" if rising else "falling"
        raise ValueError(f"no {edge} crossing of {level:g}")
    i = hits[0]
    return float(t[i] + (level - y[i]) / (y[i + 1] - y[i]) * (t[i + 1] - t[i]))


def settling_time(t, y, final, tol, t_step):
    """Time from t_step until |y - final| <= tol holds to the end of the record
    (the last exit from the band, linearly interpolated). 0 if y is already in
    the band from t_step on. Fails if y is outside the band at the end.
    """
    t, y = record.arrays(t, y)
    record.check_span(t, t_step, t[-1])
    after = t > t_step
    tt = np.concatenate([[t_step], t[after]])
    err = np.concatenate([np.interp([t_step], t, y), y[after]]) - final
    out = np.flatnonzero(np.abs(err) > tol)
    if out.size == 0:
        return 0.0
    i = out[-1]
    if i == tt.size - 1:
        raise ValueError(f"never settles within {tol:g} of {final:g} "
                         f"(error {err[-1]:g} at the end, t = {tt[-1]:g})")
    edge = np.copysign(tol, err[i])   # the band edge y leaves through
    frac = (edge - err[i]) / (err[i + 1] - err[i])
    return float(tt[i] + frac * (tt[i + 1] - tt[i]) - t_step)
