# ------------------------------------------------------------------------------
# loop.py  whole-loop figures from edge times and supply current
# ------------------------------------------------------------------------------
import numpy as np

from meas.integral import cumulative

FINAL_WINDOW = 48


class NotSettled(ValueError):
    """The phase error never stays within the tolerance of its final value."""


def phase_error(t0_rises, t360_rises, T):
    """Phase error (s) at each clk360 rising edge: e_k = t360_k - (nearest clk0 rising edge).

    Positive e: the line's delay is longer than T (feedback late). Values lie in (-T/2, T/2] (a
    tie goes to the earlier clk0 edge; beyond T/2 only by the clk0 edges' own departure from T);
    a run preset 90 degrees short starts at about -T/4. clk360 edges more than T/2 outside the
    span of the clk0 edges have no reference and are left out; a clk360 edge with no clk0 edge
    within 0.6 T (a gap in clk0) raises ValueError.
    """
    t0 = np.asarray(t0_rises, dtype=float)
    t360 = np.asarray(t360_rises, dtype=float)
    if t0.size < 2 or np.any(np.diff(t0) <= 0):
        raise ValueError("clk0 edges: need at least two, increasing")
    t360 = t360[(t360 > t0[0] - T / 2) & (t360 <= t0[-1] + T / 2)]
    after = np.clip(np.searchsorted(t0, t360), 1, t0.size - 1)
    e_before = t360 - t0[after - 1]
    e_after = t360 - t0[after]
    e = np.where(np.abs(e_after) < np.abs(e_before), e_after, e_before)
    bad = np.abs(e) > 0.6 * T
    if bad.any():
        raise ValueError(f"no clk0 edge within 0.6 T of the clk360 edge at {t360[bad][0]:.6g} s")
    return e


def _final(e, final_window):
    e = np.asarray(e, dtype=float)
    if e.size < final_window:
        raise ValueError(f"{e.size} cycles of error, fewer than the final window of {final_window}")
    return e, float(e[-final_window:].mean())


def settle_cycles(e, tol=10e-12, final_window=FINAL_WINDOW):
    """Cycles until the error stays within tol (s) of its final value (mean of the last
    final_window cycles): the least k such that every e[j], j >= k, is within tol.

    Raises NotSettled if that k falls inside the final window (or the run never settles).
    """
    e, final = _final(e, final_window)
    out = np.flatnonzero(np.abs(e - final) > tol)
    k = int(out[-1]) + 1 if out.size else 0
    if k > e.size - final_window:
        raise NotSettled(f"error not within {tol * 1e12:g} ps of its final value "
                         f"{final * 1e12:.3g} ps over the last {final_window} cycles")
    return k


def overshoot_pct(e, final_window=FINAL_WINDOW):
    """Largest excursion past the final value, away from the start e[0], in % of |e[0] - final|.

    0 when the error never passes its final value.
    """
    e, final = _final(e, final_window)
    step = final - e[0]
    if step == 0:
        raise ValueError("no initial error to measure an overshoot against")
    past = np.max((e - final) * np.sign(step))
    return float(max(past, 0.0) / abs(step) * 100)


def static_error(e, final_window=FINAL_WINDOW):
    """Static phase error (s, signed): mean of the last final_window errors."""
    return _final(e, final_window)[1]


def tie(edges, T):
    """Time interval error (s) of consecutive same-type edges against the reference period T,
    with only their mean offset removed. A drift is jitter here, never fitted away."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise ValueError("a time interval error needs at least three edges")
    if not T > 0:
        raise ValueError("the reference period must be positive")
    gaps = np.diff(edges)
    if np.any(gaps < 0.5 * T) or np.any(gaps > 1.5 * T):
        raise ValueError("edges are not one a reference period: an edge is missing or extra")
    err = edges - edges[0] - T * np.arange(edges.size)
    return err - err.mean()


def tie_pp(edges, T):
    """Peak-to-peak (s) of tie(edges, T)."""
    return float(np.ptp(tie(edges, T)))


def dj_pp(rises, falls, T):
    """Deterministic jitter (s, p-p): the larger of the rising and the falling edges' TIE, each
    with its own offset, so that a duty error is not counted as jitter."""
    return max(tie_pp(rises, T), tie_pp(falls, T))


def _check_window(t, t_start, t_stop):
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(f"window {t_start:.6g} to {t_stop:.6g} s is empty or outside the data "
                         f"{t[0]:.6g} to {t[-1]:.6g} s")


def power(t, v, i, t_start, t_stop):
    """Mean supply power (W) from t_start to t_stop: mean of -v * i (ngspice's supply current is
    negative when the source delivers power). v may be an array or a number."""
    t = np.asarray(t, dtype=float)
    p = -np.broadcast_to(np.asarray(v, dtype=float), t.shape) * np.asarray(i, dtype=float)
    _check_window(t, t_start, t_stop)
    q = cumulative(t, p, np.array([t_start, t_stop]))
    return float((q[1] - q[0]) / (t_stop - t_start))


def coarse_charge(t, i_coarse, T, t_start, t_stop=None):
    """Charge (C) the coarse pump delivers in each whole reference cycle from t_start on (to
    t_stop, default the end of the data), signed as i_coarse. Zero in lock (design review R1)."""
    t = np.asarray(t, dtype=float)
    i_coarse = np.asarray(i_coarse, dtype=float)
    t_stop = t[-1] if t_stop is None else t_stop
    _check_window(t, t_start, t_stop)
    n = int(np.floor((t_stop - t_start) / T + 1e-9))
    if n < 1:
        raise ValueError("the window holds no whole reference cycle")
    bounds = np.minimum(t_start + np.arange(n + 1) * T, t_stop)
    return np.diff(cumulative(t, i_coarse, bounds))
