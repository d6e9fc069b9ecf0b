"""Checks shared by the measurements on a sampled record y(t)."""

import numpy as np

REL_SPAN = 1e-7  # slack, relative to the record span, for print-rounded times
#                  (wrdata prints 9 digits: rounding up to 5e-9 of a value)


def arrays(t, *ys):
    """Return t and each y as 1-D float arrays of one length.

    Fails unless there are at least 2 points and t strictly increases.
    """
    t = np.asarray(t, dtype=float)
    ys = [np.asarray(y, dtype=float) for y in ys]
    if t.ndim != 1 or t.size < 2:
        raise ValueError("the scale must be a 1-D array of at least 2 points")
    if any(y.shape != t.shape for y in ys):
        raise ValueError(f"signal and scale differ in length ({t.size} points)")
    if np.any(np.diff(t) <= 0):
        raise ValueError("the scale must strictly increase")
    return (t, *ys)


def check_span(t, t0, t1):
    """Fail unless t0 < t1 and the record t covers [t0, t1]."""
    slack = REL_SPAN * (t[-1] - t[0])
    if not t0 < t1:
        raise ValueError(f"empty interval [{t0:g}, {t1:g}]")
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise ValueError(f"record [{t[0]:g}, {t[-1]:g}] does not cover "
                         f"[{t0:g}, {t1:g}]")
