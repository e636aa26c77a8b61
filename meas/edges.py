"""Threshold crossings of sampled waveforms, and the period of a train of edges."""
import numpy as np


def crossings(t, v, level, rising=True, hyst=0.1):
    """Times (s) at which v crosses level in the given direction, by linear interpolation.

    Hysteresis against glitches: a rising crossing counts only after v has been below
    level - hyst, and only once v has then gone above level + hyst (a falling one likewise,
    mirrored). Of several crossings of level on the way, the last one is taken. An edge whose
    start precedes the data (v never beyond the far threshold before it) is not counted.
    hyst is in the units of v (volts for a clock; 0.1 V suits 1.8 V swings).
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("t and v must be 1-D arrays of the same length")
    if hyst < 0:
        raise ValueError("hyst must not be negative")
    if not rising:
        v, level = -v, -level
    # Schmitt state at each sample: +1 above level + hyst, -1 below level - hyst,
    # samples in the band between keep the last state (0 before any).
    code = np.where(v > level + hyst, 1, np.where(v < level - hyst, -1, 0))
    last = np.maximum.accumulate(np.where(code != 0, np.arange(v.size), -1))
    state = np.where(last >= 0, code[np.maximum(last, 0)], 0)
    confirmed = np.flatnonzero((state[1:] == 1) & (state[:-1] == -1)) + 1
    # Upward crossings of level between samples i and i + 1; for each confirmed edge the last
    # one before it (there is one after the last low sample, since v went from below to above).
    up = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    i = up[np.searchsorted(up, confirmed) - 1]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def period(times):
    """Period (s) of a train of same-type edges: least-squares slope of time over edge index."""
    times = np.asarray(times, dtype=float)
    if times.size < 2:
        raise ValueError("a period needs at least two edges")
    k = np.arange(times.size) - (times.size - 1) / 2
    return float(np.dot(k, times - times.mean()) / np.dot(k, k))
