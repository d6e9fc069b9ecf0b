"""Stability margins of a loop gain T(f) from a frequency sweep (Middlebrook injection).

T is the loop gain of a negative-feedback loop: large and near 0 deg at low frequency. Its phase
is unwrapped from the first point. At every unity crossing (|T| = 1) the phase margin is
PM = 180 + phase(T); at every crossing of -180 deg (mod 360) the gain margin is GM = -20 log10 |T|.
The least of each counts: a loop is only as stable as its worst crossing.
"""

import numpy as np

from gulltail.record import arrays


def middlebrook(tv, ti):
    """Loop gain from the voltage and current injection ratios: T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    tv, ti = np.asarray(tv, dtype=complex), np.asarray(ti, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def _crossings(x, y, level):
    """Interpolated x where y crosses level (either direction), and the index before each."""
    s = np.sign(y - level)
    idx = np.nonzero(s[:-1] * s[1:] < 0)[0]
    out = []
    for i in idx:
        w = (level - y[i]) / (y[i + 1] - y[i])
        out.append((x[i] + w * (x[i + 1] - x[i]), i, w))
    return out


def margins(freq, t):
    """(phase margins, gain margins): lists of (frequency, margin) at every unity crossing and
    every -180 deg crossing. Fails if |T| never crosses 1, or starts below 1."""
    t = np.asarray(t, dtype=complex)
    freq, _ = arrays(freq, np.abs(t))
    mag_db = 20 * np.log10(np.abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))
    if mag_db[0] <= 0:
        raise ValueError(f"|T| is {mag_db[0]:.1f} dB at {freq[0]:g} Hz: the sweep must start where the loop gain is above 1")
    logf = np.log10(freq)
    pms = []
    for lf, i, w in _crossings(logf, mag_db, 0.0):
        pms.append((10 ** lf, 180 + phase[i] + w * (phase[i + 1] - phase[i])))
    if not pms:
        raise ValueError("|T| never crosses 0 dB in the sweep")
    gms = []
    for k in range(-5, 5):
        for lf, i, w in _crossings(logf, phase, -180 + 360 * k):
            gms.append((10 ** lf, -(mag_db[i] + w * (mag_db[i + 1] - mag_db[i]))))
    return pms, sorted(gms)


def least_phase_margin(freq, t):
    """The smallest phase margin over every unity crossing, in degrees."""
    return min(pm for _, pm in margins(freq, t)[0])
