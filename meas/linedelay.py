#------------------------------------------------------------------------------
# linedelay.py  delay line measured stage by stage
#------------------------------------------------------------------------------
"""Delay of the line from its five taps, stage by stage over settled cycles.

Each rising edge of a tap is paired with the latest rising edge of the tap before it, so a stage
must be shorter than one period. The settled cycles are the rising edges of t0 from t_settle on,
each followed through the line by the edge that pairs with it at the next tap. A cycle still in
flight when the data end (its edge on some tap later than the end less one period, with no
partner yet) is left out of every count. An edge that some tap swallowed, or one that it added,
makes the result incomplete.
"""
from dataclasses import dataclass

import numpy as np

from meas.edges import crossings

TAPS = ("t0", "t90", "t180", "t270", "t360")


class LineDelayError(ValueError):
    """Taps missing, empty or garbled, or no settled input to measure."""


@dataclass(frozen=True)
class LineDelay:
    stages: tuple      # four stage delays (s), t0->t90 ... t270->t360
    total: float       # their sum, t0 -> t360 (s)
    counts: tuple      # settled cycles that reached each tap
    complete: bool     # every tap passed every settled edge, none added


def _check(t, taps, level, t_settle):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 3:
        raise LineDelayError("time must be a 1-D array of at least three points")
    if len(taps) != len(TAPS):
        raise LineDelayError(f"{len(taps)} taps given, the line has {len(TAPS)}")
    waves = []
    for name, v in zip(TAPS, taps):
        if v is None:
            raise LineDelayError(f"tap {name} is missing")
        v = np.asarray(v, dtype=float)
        if v.shape != t.shape:
            raise LineDelayError(f"tap {name} has {v.size} points, time has {t.size}")
        if not np.all(np.isfinite(v)):
            raise LineDelayError(f"tap {name} is not finite everywhere")
        waves.append(v)
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise LineDelayError("time must be finite and strictly increasing")
    if not (np.isfinite(level) and np.isfinite(t_settle)):
        raise LineDelayError("level and t_settle must be finite")
    if not t[0] <= t_settle < t[-1]:
        raise LineDelayError("t_settle lies outside the data")
    return t, waves


def line_delay(t, taps, level, t_settle, hyst=0.1):
    """LineDelay of the taps [t0, t90, t180, t270, t360] sampled at times t (s).

    level is the threshold (vdd/2), hyst the crossing hysteresis in volts. Raises LineDelayError
    for missing, empty or garbled taps and when t0 has fewer than two rising edges from t_settle.
    """
    t, waves = _check(t, taps, level, t_settle)
    edges = [crossings(t, v, level, rising=True, hyst=hyst) for v in waves]
    settled = np.flatnonzero(edges[0] >= t_settle)
    if settled.size < 2:
        raise LineDelayError("t0 has fewer than two rising edges after t_settle")
    period = float(np.median(np.diff(edges[0][settled])))
    t_end = t[-1]
    complete = True

    # one chain a settled t0 edge: its edge index at each tap reached
    chains = [[int(i)] for i in settled]
    in_flight = [False] * len(chains)
    stopped = [False] * len(chains)
    for k in range(1, len(TAPS)):
        prev, here = edges[k - 1], edges[k]
        partner = np.searchsorted(prev, here, side="left") - 1
        if np.any((here >= t_settle) & (partner < 0)):
            complete = False
        successors = {}
        for j, p in enumerate(partner):
            if p >= 0:
                successors.setdefault(int(p), []).append(j)
        for c, chain in enumerate(chains):
            if stopped[c] or in_flight[c]:
                continue
            i = chain[-1]
            nxt = successors.get(i, [])
            if len(nxt) > 1:
                complete = False
            if nxt:
                chain.append(nxt[0])
            elif prev[i] > t_end - period:
                in_flight[c] = True
            else:
                stopped[c] = True
                complete = False

    counted = [ch for ch, f in zip(chains, in_flight) if not f]
    counts = tuple(sum(1 for ch in counted if len(ch) > k) for k in range(len(TAPS)))
    stages = []
    for k in range(1, len(TAPS)):
        d = [edges[k][ch[k]] - edges[k - 1][ch[k - 1]] for ch in counted if len(ch) > k]
        stages.append(float(np.mean(d)) if d else float("nan"))
    if counts[0] == 0 or len(set(counts)) != 1:
        complete = False
    return LineDelay(stages=tuple(stages), total=float(sum(stages)), counts=counts,
                     complete=complete)
