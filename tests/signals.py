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
