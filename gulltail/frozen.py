"""Noise frozen on the input capacitors when the fast-settle switches open: an estimate from .noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so the charge
that a release leaves on the two Cin is estimated from the spectrum S(f) (V^2/Hz) of their
differential voltage, (INP - ELP) - (INN - ELN), with the switches closed:

    v_frozen^2 = integral S(f) |H_off(f)|^2 |H_win(f)|^2 df  +  sum over switches of k T / C_in

H_off = 1 / (1 + j 2 pi f t_e): a switch whose gate ramps slowly stops following once R_on C_in
exceeds the time t_e its resistance takes to grow one e-fold, so the record is band-limited by one
pole at 1/(2 pi t_e); each switch's own thermal noise at that point adds k T / C_in. In weak
inversion the resistance grows one e-fold per n kT/q of gate voltage: t_e = n kT/q / ramp slope.
H_win = j 2 pi f t_w / (1 + j 2 pi f t_w): what is frozen is the difference between the noise at
the release and the noise still present at a later time within the window t_w (the OTA's own
noise stays at its input after release); parts slower than the window cancel. One pole
approximates the difference 1 - exp(-j 2 pi f t_w). t_w = None leaves it out (an upper bound).
"""

import numpy as np

from gulltail.record import arrays

K_B = 1.380649e-23
Q_E = 1.602176634e-19


def efold_time(t, g, v_lo, v_hi, n=1.3, temp_c=27.0):
    """t_e = n kT/q / (dV/dt of the gate g between v_lo and v_hi, first rising pass).

    Fails when g does not rise through both levels, or does not rise between them."""
    t, g = arrays(t, g)
    if not v_lo < v_hi:
        raise ValueError(f"empty gate window [{v_lo:g}, {v_hi:g}] V")
    times = []
    for level in (v_lo, v_hi):
        above = np.nonzero(g >= level)[0]
        above = above[above > 0]
        if above.size == 0 or g[above[0] - 1] >= level:
            raise ValueError(f"the gate never rises through {level:g} V")
        i = above[0]
        w = (level - g[i - 1]) / (g[i] - g[i - 1])
        times.append(t[i - 1] + w * (t[i] - t[i - 1]))
    if not times[1] > times[0]:
        raise ValueError("the gate does not rise between the two levels")
    slope = (v_hi - v_lo) / (times[1] - times[0])
    return n * K_B * (temp_c + 273.15) / Q_E / slope


def frozen_rms(freq, spectrum, t_e, c_in, temp_c=27.0, switches=2, t_w=None):
    """RMS differential voltage frozen on the input capacitors c_in: the spectrum (V/sqrt(Hz), as
    ngspice's onoise_spectrum) through H_off (and H_win when t_w is given), integrated by the
    trapezoidal rule, plus k T / c_in for each of `switches` switches."""
    freq, spectrum = arrays(freq, spectrum)
    if np.any(spectrum < 0) or not np.all(np.isfinite(spectrum)):
        raise ValueError("a noise density must be finite and not negative")
    if not (t_e > 0 and c_in > 0) or (t_w is not None and not t_w > 0):
        raise ValueError("t_e, c_in and t_w must be positive")
    if switches < 0:
        raise ValueError("the number of switches cannot be negative")
    weight = 1 / (1 + (2 * np.pi * freq * t_e) ** 2)
    if t_w is not None:
        x = (2 * np.pi * freq * t_w) ** 2
        weight = weight * x / (1 + x)
    weighted = spectrum ** 2 * weight
    band = float(np.sum((weighted[1:] + weighted[:-1]) * np.diff(freq)) / 2)
    return float(np.sqrt(band + switches * K_B * (temp_c + 273.15) / c_in))
