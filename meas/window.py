# ------------------------------------------------------------------------------
# window.py  the lock-window samplers' output, read once a cycle
# ------------------------------------------------------------------------------
import numpy as np


def reads(t, inwin, clk0_rises, vdd, low=0.2, high=0.8):
    """inwin at each time of clk0_rises as 1 (above high * vdd) or 0 (below low * vdd).

    rq_retime's flop sets inwin on a delayed clk0 edge, so a read at a clk0 rising edge holds
    the decision of the cycle before, away from the flop's own update.

    Raises ValueError where a read falls between the two levels (a flop caught switching, or an
    output that never reached a level), where a read lies outside the waveform's time span, or
    where there is no read at all."""
    t, inwin, at = (np.asarray(x, dtype=float) for x in (t, inwin, clk0_rises))
    if at.size == 0:
        raise ValueError("no clk0 edge to read inwin at")
    if t.size < 2 or t.size != inwin.size:
        raise ValueError("inwin has no waveform to read")
    if at[0] < t[0] or at[-1] > t[-1]:
        raise ValueError(f"a read at {at[0]:.6g} to {at[-1]:.6g} s lies outside the waveform "
                         f"({t[0]:.6g} to {t[-1]:.6g} s)")
    v = np.interp(at, t, inwin) / vdd
    mid = (v > low) & (v < high)
    if mid.any():
        k = int(np.argmax(mid))
        raise ValueError(f"inwin reads {v[k] * vdd:.3f} V at {at[k]:.6g} s, between logic levels "
                         f"({low * vdd:.3f} to {high * vdd:.3f} V)")
    return (v >= high).astype(int)


def in_window(read_sets):
    """1 where every read of every set is 1, else 0; raises ValueError on an empty set."""
    read_sets = [np.asarray(r) for r in read_sets]
    if not read_sets or any(r.size == 0 for r in read_sets):
        raise ValueError("no inwin reads")
    return int(all(bool(np.all(r == 1)) for r in read_sets))
