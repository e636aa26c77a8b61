# ------------------------------------------------------------------------------
# edges.py  threshold crossings and periods of edge trains
# ------------------------------------------------------------------------------
import numpy as np


def crossings(t, v, level, rising=True, hyst=0.1):
    """Return the times (s) at which v crosses level in the given direction, interpolated.

    A rising edge counts only once v has gone from below level - hyst to above level + hyst, and
    its time is the last crossing of level on the way (falling edges likewise). An edge that
    starts before the data is not counted. Raises ValueError on mismatched arrays or hyst < 0.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("t and v must be 1-D arrays of the same length")
    if hyst < 0:
        raise ValueError("hyst must not be negative")
    if not rising:
        v, level = -v, -level
    # Schmitt state, held inside the band
    code = np.where(v > level + hyst, 1, np.where(v < level - hyst, -1, 0))
    last = np.maximum.accumulate(np.where(code != 0, np.arange(v.size), -1))
    state = np.where(last >= 0, code[np.maximum(last, 0)], 0)
    confirmed = np.flatnonzero((state[1:] == 1) & (state[:-1] == -1)) + 1
    # last crossing of level before each confirmed edge
    up = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    i = up[np.searchsorted(up, confirmed) - 1]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def period(times):
    """Return the period (s) of same-type edges, the least-squares slope of time over index."""
    times = np.asarray(times, dtype=float)
    if times.size < 2:
        raise ValueError("a period needs at least two edges")
    k = np.arange(times.size) - (times.size - 1) / 2
    return float(np.dot(k, times - times.mean()) / np.dot(k, k))
