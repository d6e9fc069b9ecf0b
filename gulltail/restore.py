"""Fast-restore measurements: edges of a logic record, and the time a channel takes to come back
within a band of its reference after an electrode step, up to the next one."""

import numpy as np

from . import record, settle


def rising_edges(t, y, level):
    """Times of every rising crossing of level by y (from below to at or above), interpolated."""
    t, y = record.arrays(t, y)
    y0, y1 = y[:-1], y[1:]
    hits = np.flatnonzero((y0 < level) & (y1 >= level))
    return t[hits] + (level - y0[hits]) / (y1[hits] - y0[hits]) * (t[hits + 1] - t[hits])


def restore_time(t, err, t_step, t_end, tol):
    """Time from t_step until |err| <= tol holds through t_end (the last exit from the band,
    interpolated); 0 if err stays in the band. Fails if the record does not cover
    [t_step, t_end] or err is outside the band at t_end."""
    t, err = record.arrays(t, err)
    record.check_span(t, t_step, t_end)
    keep = t <= t_end
    tt, ee = t[keep], err[keep]
    if tt[-1] < t_end:
        tt = np.append(tt, t_end)
        ee = np.append(ee, np.interp(t_end, t, err))
    return settle.settling_time(tt, ee, 0.0, tol, t_step)
