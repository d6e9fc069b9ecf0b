"""Synthetic records for the tests."""

import numpy as np


def spice_time(t0, t1, mean_step, seed=1):
    """Uneven time points from t0 to exactly t1, like a SPICE transient:
    steps from 0.2x to 1.8x of mean_step, smoothly and randomly varied."""
    rng = np.random.default_rng(seed)
    n = int(np.ceil((t1 - t0) / mean_step))
    smooth = 0.5 * np.sin(np.linspace(0, 17, n))
    steps = np.clip(1 + smooth + 0.3 * rng.standard_normal(n), 0.2, 1.8)
    return t0 + np.concatenate([[0.0], np.cumsum(steps)]) / np.sum(steps) * (t1 - t0)


def pwl(t, points):
    """A piecewise-linear signal through points [(time, value), ...] on the scale t."""
    return np.interp(t, [p[0] for p in points], [p[1] for p in points])


def logic(rises, falls=(), high=False, end=1.0, edge=20e-9):
    """Points of a 1.8 V logic signal to `end`: low (or high) from 0, rising at each of rises and
    falling at each of falls, edges of `edge`."""
    level = 1.8 if high else 0.0
    edges = sorted([(r, 1.8) for r in rises] + [(f, 0.0) for f in falls])
    points = [(0.0, level)]
    for at, to in edges:
        points += [(at, level), (at + edge, to)]
        level = to
    return points + [(end, level)]


def write_record(path, data, names, damage=None):
    """A record {name: array} written as ngspice's wrdata writes it (a header of names, then rows),
    or damaged: None (whole), "missing" (no file), "short" (the last 50 rows cut) or "garbled"
    (row 100 cut in the middle)."""
    if damage == "missing":
        return
    table = np.column_stack([data[n] for n in names])
    if damage == "short":
        table = table[:-50]
    lines = [" ".join(names)] + [" ".join(f"{v:.9e}" for v in row) for row in table]
    if damage == "garbled":
        lines[100] = lines[100][:40]
    path.write_text("\n".join(lines) + "\n")
