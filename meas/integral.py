# ------------------------------------------------------------------------------
# integral.py  exact integrals of sampled waveforms over windows
# ------------------------------------------------------------------------------
import numpy as np


def cumulative(t, y, x):
    """Integral of the piecewise-linear y(t) from t[0] to each x (trapezoids, exact for it)."""
    cum = np.concatenate(([0.0], np.cumsum(np.diff(t) * (y[1:] + y[:-1]) / 2)))
    j = np.clip(np.searchsorted(t, x, side="right") - 1, 0, t.size - 2)
    return cum[j] + (x - t[j]) * (y[j] + np.interp(x, t, y)) / 2


def window_integrals(t, y, bounds):
    """Integral of y over each window [bounds[k], bounds[k+1]]."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    bounds = np.asarray(bounds, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise ValueError("time and signal must be 1-D arrays of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("time and signal must be finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase")
    if bounds.ndim != 1 or bounds.size < 2 or not np.all(np.isfinite(bounds)):
        raise ValueError("a window needs two finite bounds")
    if np.any(np.diff(bounds) <= 0):
        raise ValueError("window bounds must increase")
    if bounds[0] < t[0] or bounds[-1] > t[-1]:
        raise ValueError(f"windows {bounds[0]:.6g} to {bounds[-1]:.6g} s run outside the data "
                         f"{t[0]:.6g} to {t[-1]:.6g} s")
    return np.diff(cumulative(t, y, bounds))
