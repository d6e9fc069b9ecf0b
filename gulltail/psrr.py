"""Supply rejection from AC sweeps of magnitudes.

supply_gains is a list of magnitude arrays over the sweep, one for each output
a supply reaches (e.g. OUT, and OUT - VREF); the worst (largest) one counts.
"""

import numpy as np

REL_FREQ = 1e-7  # slack at the sweep ends for print-rounded frequencies


def at(freq, values, f):
    """Magnitude |values| at frequency f, interpolated linearly in log10(f)
    and in dB between the two sweep points around f.

    Fails if f lies outside the sweep or a magnitude there is zero.
    """
    freq = np.asarray(freq, dtype=float)
    mag = np.abs(np.asarray(values, dtype=float))
    if freq.ndim != 1 or freq.size < 2 or mag.shape != freq.shape:
        raise ValueError("freq and values must be 1-D arrays of one length >= 2")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("freq must be positive and strictly increasing")
    if not freq[0] * (1 - REL_FREQ) <= f <= freq[-1] * (1 + REL_FREQ):
        raise ValueError(f"{f:g} Hz is outside the sweep "
                         f"[{freq[0]:g}, {freq[-1]:g}] Hz")
    i = int(np.clip(np.searchsorted(freq, f) - 1, 0, freq.size - 2))
    m0, m1 = mag[i], mag[i + 1]
    if m0 == 0 or m1 == 0:
        raise ValueError(f"zero magnitude next to {f:g} Hz; no dB interpolation")
    x = np.log10(f / freq[i]) / np.log10(freq[i + 1] / freq[i])
    db = (1 - x) * 20 * np.log10(m0) + x * 20 * np.log10(m1)
    return float(10 ** (db / 20))


def worst_supply_gain(freq, supply_gains, f):
    """max_i |supply_gains[i](f)|, the largest supply-to-output gain at f."""
    if len(supply_gains) == 0:
        raise ValueError("no supply gains given")
    return max(at(freq, g, f) for g in supply_gains)


def psrr_in_db(freq, a_diff, supply_gains, f):
    """Input-referred supply rejection at f:
    20 log10( |a_diff(f)| / max_i |supply_gains[i](f)| ) in dB.
    """
    return float(20 * np.log10(at(freq, a_diff, f)
                               / worst_supply_gain(freq, supply_gains, f)))


def sor_db(freq, supply_gains, f):
    """Supply-to-output rejection at f: -20 log10( max_i |supply_gains[i](f)| )."""
    return float(-20 * np.log10(worst_supply_gain(freq, supply_gains, f)))
