# ------------------------------------------------------------------------------
# spacing.py  tap spacing and duty-cycle measurements
# ------------------------------------------------------------------------------
import numpy as np

TAPS = ("clk0", "clk90", "clk180", "clk270", "clk360")

# Lane intervals end on the next clk0 edge, which is what the lanes see, so the fourth one
# carries the loop's static error (R5). The tap interval clk270 to clk360 is judged as well.
INTERVALS = (("clk0", "clk90"), ("clk90", "clk180"), ("clk180", "clk270"),
             ("clk270", "clk0"), ("clk270", "clk360"))

MIN_CYCLES = 4


class MeasureError(ValueError):
    """Edges that a spacing or duty figure must not be made from."""


def _edges(times, name):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0:
        raise MeasureError(f"{name}: no edges")
    if not np.all(np.isfinite(times)):
        raise MeasureError(f"{name}: edge times not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{name}: edge times not increasing")
    return times


def check_period(times, T, name, tol=0.02):
    """Raise unless every period of the train lies within tol of T (no lost or added edge)."""
    p = np.diff(times)
    if p.size and np.max(np.abs(p - T)) > tol * T:
        k = int(np.argmax(np.abs(p - T)))
        raise MeasureError(f"{name}: period {p[k] * 1e12:.1f} ps at {times[k]:.6g} s, "
                           f"not {T * 1e12:.1f} ps: an edge was lost or added")


def paired(a, b):
    """Each edge of b against the latest edge of a before it (b edges ahead of a are dropped)."""
    j = np.searchsorted(a, b, side="right") - 1
    keep = j >= 0
    return b[keep] - a[j[keep]]


def intervals(rises, T, t_start):
    """Mean interval (s) of each pair in INTERVALS over the rising edges after t_start.

    rises maps each of TAPS to its rising-edge times. Each tap's edge is taken against the latest
    edge of the tap before it, so a period-long offset cannot pass for a delay."""
    if T <= 0:
        raise MeasureError("period must be positive")
    late = {}
    for name in TAPS:
        if name not in rises:
            raise MeasureError(f"{name}: missing")
        e = _edges(rises[name], name)
        late[name] = e[e > t_start]
        check_period(late[name], T, name)
        if late[name].size < MIN_CYCLES:
            raise MeasureError(f"{name}: {late[name].size} edges after {t_start:.6g} s, "
                               f"fewer than {MIN_CYCLES}")
    out = {}
    for a, b in INTERVALS:
        d = paired(late[a], late[b])
        if d.size < MIN_CYCLES - 1:
            raise MeasureError(f"{a} to {b}: only {d.size} pairs")
        if np.min(d) < 0.05 * T or np.max(d) > 0.95 * T:
            raise MeasureError(f"{a} to {b}: interval {np.max(d) * 1e12:.1f} ps is "
                               f"ambiguous against the period")
        out[f"{a}-{b}"] = float(np.mean(d))
    return out


def spacing_errors_deg(ivals, T):
    """Each interval's departure from a quarter period, in degrees (signed)."""
    return {k: (v - T / 4) / T * 360.0 for k, v in ivals.items()}


def worst_abs(values):
    """The value of largest magnitude, returned as a magnitude."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to take the worst of")
    if not all(np.isfinite(values)):
        raise MeasureError("a value is not finite")
    return float(max(abs(v) for v in values))


def duty_series(rises, falls, name="clock"):
    """Duty (fraction) of each whole cycle: rise to the fall after it, over rise to next rise."""
    r = _edges(rises, name + " rises")
    f = _edges(falls, name + " falls")
    if r.size < 2:
        raise MeasureError(f"{name}: fewer than two rising edges")
    out = []
    for r0, r1 in zip(r, r[1:]):
        inside = f[(f > r0) & (f < r1)]
        if inside.size != 1:
            raise MeasureError(f"{name}: {inside.size} falling edges in the cycle at {r0:.6g} s")
        out.append((inside[0] - r0) / (r1 - r0))
    return np.array(out), r[:-1]


def duty_error_pct(duties):
    """Worst distance of a duty (fraction) from 50 %, in percent."""
    return worst_abs((d - 0.5) * 100.0 for d in duties)
