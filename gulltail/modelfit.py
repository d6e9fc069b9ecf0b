"""Model fits: the amplifier's transfer, a supply gain, the noise spectrum and the polynomial.

Each fit is linear least squares on the simulated points, weighted so that every point counts by
its relative error. They fail on too few points, on a non-finite value and on a result that has
no meaning (a negative pole, a gain of zero).
"""

import math

import numpy as np


def _curve(name, x, y, least, dtype=float):
    """x (float) and y (of dtype) as arrays of one shape with at least `least` finite points."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=dtype)
    if x.shape != y.shape or x.ndim != 1 or x.size < least:
        raise ValueError(f"{name}: need {least} or more points of equal shape")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{name}: a point is not finite")
    return x, y


def _points(f, h, least, name):
    """A frequency response: _curve() with h real or complex, every frequency positive."""
    f, h = _curve(name, f, h, least, dtype=complex if np.iscomplexobj(h) else float)
    if np.any(f <= 0):
        raise ValueError(f"{name}: a frequency is not positive")
    return f, h


def _lstsq_complex(rows, rhs):
    """Real unknowns x of rows @ x ~ rhs, rows and rhs complex."""
    a = np.vstack([rows.real, rows.imag])
    b = np.concatenate([rhs.real, rhs.imag])
    return np.linalg.lstsq(a, b, rcond=None)[0]


def band(f, h):
    """Fit h(s) = a0 s/(s + wh) / (1 + s/(w0 q) + s^2/w0^2).

    From 1/h = c0 + c_1/s + c1 s + c2 s^2 (real c), weighted by |h| (relative error), then
    a0, wh, w0, q from the c's. Returns a dict: a0 (V/V), fh, flp (Hz), qlp.
    """
    f, h = _points(f, h, 5, "band")
    s = 2j * np.pi * f
    rows = np.column_stack([h, h / s, h * s, h * s * s])
    scale = np.linalg.norm(rows, axis=0)                 # columns of like size: conditioning
    c0, cm1, c1, c2 = _lstsq_complex(rows / scale, np.ones_like(h)) / scale
    a0 = 1 / c0
    for _ in range(50):                      # c0 a0 = 1 + wh b1, with wh b1 << 1
        wh, b2 = cm1 * a0, c2 * a0
        b1 = c1 * a0 - wh * b2
        a0 = (1 + wh * b1) / c0
    wh, b2 = cm1 * a0, c2 * a0
    b1 = c1 * a0 - wh * b2
    if not (a0 > 0 and wh > 0 and b1 > 0 and b2 > 0):
        raise ValueError(f"band: no high-pass and second-order low-pass fits "
                         f"(a0 {a0:g}, wh {wh:g}, b1 {b1:g}, b2 {b2:g})")
    w0 = 1 / math.sqrt(b2)
    return {"a0": a0, "fh": wh / (2 * math.pi), "flp": w0 / (2 * math.pi),
            "qlp": 1 / (w0 * b1)}


def band_h(params, f):
    """The transfer of band() at frequencies f."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    wh = 2 * np.pi * params["fh"]
    w0 = 2 * np.pi * params["flp"]
    return (params["a0"] * s / (s + wh)
            / (1 + s / (w0 * params["qlp"]) + (s / w0) ** 2))


def supply(f, h):
    """Fit h(s) = (k0 + khf s/wp) / (1 + s/wp): a gain k0 at low frequency, khf at high.

    For each pole on a log grid from a tenth of the lowest frequency to a hundred times the
    highest (400 points), k0 and khf by least squares on the complex points weighted by 1/|h|;
    the pole with the least residual wins. Returns a dict: k0, khf (V/V, signed), fp (Hz).
    """
    f, h = _points(f, h, 4, "supply")
    mag = np.abs(h)
    if np.any(mag == 0):
        raise ValueError("supply: a point is zero")
    best = None
    for fp in np.geomspace(f.min() / 10, f.max() * 100, 400):
        x = 1j * f / fp
        rows = np.column_stack([1 / (1 + x), x / (1 + x)]) / mag[:, None]
        k = _lstsq_complex(rows, h / mag)
        res = np.sum(np.abs(rows @ k - h / mag) ** 2)
        if best is None or res < best[0]:
            best = (res, k, fp)
    _, (k0, khf), fp = best
    return {"k0": float(k0), "khf": float(khf), "fp": float(fp)}


def supply_h(params, f):
    """The transfer of supply() at frequencies f."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    x = s / (2 * np.pi * params["fp"])
    return (params["k0"] + params["khf"] * x) / (1 + x)


def noise(f, density):
    """Fit the input-referred density (V/rtHz) as S(f) = sw + kf/f (V^2/Hz), weighted by 1/S.

    Returns a dict: sw (V^2/Hz), kf (V^2), both at least 0.
    """
    f, density = _points(f, density, 3, "noise")
    if np.any(density <= 0):
        raise ValueError("noise: a density is not positive")
    s = density ** 2
    rows = np.column_stack([np.ones_like(f), 1 / f]) / s[:, None]
    sw, kf = np.linalg.lstsq(rows, np.ones_like(f), rcond=None)[0]
    if sw < 0 or kf < 0:
        rows1 = (1 / f if sw < 0 else np.ones_like(f)) / s
        only = float(np.dot(rows1, np.ones_like(f)) / np.dot(rows1, rows1))
        sw, kf = (0.0, only) if sw < 0 else (only, 0.0)
    return {"sw": float(sw), "kf": float(kf)}


def noise_rms(params, f1, f2):
    """Integral of sw + kf/f from f1 to f2, as rms volts."""
    if not 0 < f1 < f2:
        raise ValueError(f"noise_rms: need 0 < f1 < f2, not {f1:g}, {f2:g}")
    return math.sqrt(params["sw"] * (f2 - f1) + params["kf"] * math.log(f2 / f1))


def polynomial(runs):
    """Fit out = y + a2 y^2 + a3 y^3 from harmonic phasors of sine runs.

    runs: (c1, c2, c3) complex phasors of harmonics 1 to 3 of the output (|c| peak, angle the
    phase of cos), one tuple a run, at two or more amplitudes. For y = Y cos(theta), harmonic 2 is
    a2 Y^2/2 at twice the fundamental's phase, harmonic 3 is a3 Y^3/4 at three times it; each
    coefficient is the least-squares fit over the runs of the in-phase parts.
    Returns a dict: a2 (1/V), a3 (1/V^2).
    """
    if len(runs) < 2:
        raise ValueError(f"polynomial: {len(runs)} run(s); need at least 2")
    for c1, c2, c3 in runs:
        if not (np.isfinite(c1) and abs(c1) > 0 and np.isfinite(c2) and np.isfinite(c3)):
            raise ValueError("polynomial: a run has no finite fundamental or harmonic")
    a3 = 0.0
    for _ in range(30):          # the fundamental holds 3/4 a3 Y^3 too: |c1| = Y (1 + 3/4 a3 Y^2)
        u2, r2, u3, r3 = [], [], [], []
        for c1, c2, c3 in runs:
            y = abs(c1)
            for _ in range(30):
                y = abs(c1) / (1 + 0.75 * a3 * y * y)
            rot = c1 / abs(c1)
            u2.append(y ** 2 / 2)
            r2.append((c2 / rot ** 2).real)
            u3.append(y ** 3 / 4)
            r3.append((c3 / rot ** 3).real)
        u2, r2, u3, r3 = map(np.array, (u2, r2, u3, r3))
        a3 = float(np.dot(u3, r3) / np.dot(u3, u3))
    return {"a2": float(np.dot(u2, r2) / np.dot(u2, u2)), "a3": a3}


def crossing(x, y, level):
    """The x where y first rises through level, interpolated in log x (x increasing, > 0)."""
    x, y = _curve("crossing", x, y, 2)
    if np.any(x <= 0) or np.any(np.diff(x) <= 0):
        raise ValueError("crossing: x must be positive and increasing")
    if y[0] >= level:
        raise ValueError(f"crossing: already at {y[0]:g} >= {level:g} at the first point")
    above = np.flatnonzero(y >= level)
    if above.size == 0:
        raise ValueError(f"crossing: never reaches {level:g} (largest {y.max():g})")
    i = above[0]
    lx0, lx1 = math.log(x[i - 1]), math.log(x[i])
    return math.exp(lx0 + (level - y[i - 1]) / (y[i] - y[i - 1]) * (lx1 - lx0))


def settled_after(t, e, limit):
    """The first time after which |e| stays within limit to the end of the record.

    Fails if the record ends outside the limit. Returns t[0] if e never leaves it.
    """
    t, e = _curve("settled_after", t, e, 2)
    out = np.flatnonzero(np.abs(e) > limit)
    if out.size == 0:
        return float(t[0])
    i = out[-1]
    if i == t.size - 1:
        raise ValueError(f"settled_after: still {abs(e[-1]):g} > {limit:g} at the end")
    a, b = abs(e[i]), abs(e[i + 1])
    return float(t[i] + (a - limit) / (a - b) * (t[i + 1] - t[i]))


def _softplus(z):
    return np.maximum(z, 0) + np.log1p(np.exp(-np.abs(z)))


def clamp(y, vl, vh, knee):
    """The output stage's range: y passes between vl and vh (vl < 0 < vh) and bends into them
    over about `knee` volts (smooth, as the model's equation)."""
    y = np.asarray(y, dtype=float)
    return y - knee * _softplus((y - vh) / knee) + knee * _softplus((vl - y) / knee)


def knee(y, out, vl, vh):
    """The knee of clamp() that best maps the linear output y onto the simulated out.

    Least squares over a log grid of 60 knees from 0.1 mV to a tenth of the nearer limit (so the
    clamp's slope at 0 stays within 1e-4 of 1), with a DC shift of y fitted alongside (a grid
    of 10 mV over +-0.5 V, then of 0.2 mV about the best): an AC-coupled amplifier that clips
    unevenly moves its own DC. Returns (knee, shift) in volts.
    """
    y, out = _curve("knee", y, out, 10)
    if not vl < 0 < vh:
        raise ValueError(f"knee: the range {vl:g} to {vh:g} V does not hold 0")
    knees = np.geomspace(1e-4, min(-vl, vh) / 10, 60)

    def best_shift(k, shifts):
        res = [np.sum((clamp(y + d, vl, vh, k) - out) ** 2) for d in shifts]
        j = int(np.argmin(res))
        return res[j], shifts[j]

    best = None
    for k in knees:
        res, d = best_shift(k, np.arange(-0.5, 0.5 + 1e-9, 1e-2))
        res, d = best_shift(k, d + np.arange(-1e-2, 1e-2 + 1e-9, 2e-4))
        if best is None or res < best[0]:
            best = (res, k, d)
    return float(best[1]), float(best[2])
