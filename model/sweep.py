#------------------------------------------------------------------------------
# sweep.py  band search and fine bandwidth over frequency
#------------------------------------------------------------------------------
import math

import numpy as np

from model.dll import BANDS, Loop


def band_search(fit, f_ref):
    """The band the logic's search takes at f_ref, its lock vctl and beta_F there.

    The search presets vctl to v_g and reads `late` in band 0, 1, 2, 3; the band below the
    first late one is taken, band 3 if none is late, and none (cal_fail) if band 0 is late.
    """
    loop = Loop(fit, f_ref, vctl=fit.v_g)
    band = BANDS - 1
    for b in range(BANDS):
        if loop.retime(b)["late"]:
            band = b - 1
            break
    if band < 0:
        return {"band": None, "v_lock": None, "beta_f": math.nan, "in_window": False}
    v_lock = fit.vctl_for(band, 1.0 / f_ref, f_ref)
    in_window = v_lock is not None and fit.v_lo <= v_lock <= fit.v_hi
    beta = fit.beta_f(band, v_lock, f_ref) if v_lock is not None else math.nan
    return {"band": band, "v_lock": v_lock, "beta_f": beta, "in_window": in_window}


def frequencies(f_lo=400e6, f_hi=700e6, step=2e6):
    return np.arange(f_lo, f_hi + step / 2, step)


def fine_bandwidth(fit, freqs):
    """Largest beta_F f_ref / 2 pi (Hz) over the frequencies and every band that holds lock
    inside the control window there, with the line's slope at that clock; returns (bandwidth,
    band, f_ref, vctl)."""
    worst = None
    for f in freqs:
        for b in range(BANDS):
            v = fit.vctl_for(b, 1.0 / f, f)
            if v is None or not fit.v_lo <= v <= fit.v_hi:
                continue
            bw = fit.beta_f(b, v, f) * f / (2 * math.pi)
            if worst is None or bw > worst[0]:
                worst = (bw, b, float(f), v)
    if worst is None:
        raise ValueError("no band holds lock inside the control window at any frequency")
    return worst


def main(argv=None):
    import argparse
    import sys

    from model.dll import Fit, FitError

    ap = argparse.ArgumentParser(description="band search from 400 to 700 MHz on a fitted corner")
    ap.add_argument("fit")
    ap.add_argument("--step", type=float, default=2e6)
    args = ap.parse_args(argv)
    try:
        fit = Fit.from_json(args.fit)
    except FitError as exc:
        sys.exit(f"FAILED: {exc}")
    print(f"fit: {fit.corner}, {fit.source}")
    print(f"window {fit.v_lo:.3f} .. {fit.v_hi:.3f} V, search at v_g {fit.v_g:.3f} V")
    print(f"{'f_MHz':>6} {'band':>4} {'v_lock':>7} {'beta_F':>7}  verdict")
    misses = 0
    betas = []
    for f in frequencies(step=args.step):
        r = band_search(fit, f)
        v = "  none " if r["v_lock"] is None else f"{r['v_lock']:7.3f}"
        band = "  -" if r["band"] is None else f"{r['band']:4d}"
        faults = []
        if r["band"] is None:
            faults.append("cal_fail")
        elif not r["in_window"]:
            faults.append("lock outside the window")
        if not 0.1 <= r["beta_f"] <= 0.22:
            faults.append("beta_F outside 0.1 .. 0.22")
        else:
            betas.append(r["beta_f"])
        misses += bool(faults)
        print(f"{f / 1e6:6.0f} {band} {v} {r['beta_f']:7.3f}  {', '.join(faults) or 'ok'}")
    print(f"points outside 0.1 <= beta_F <= 0.22 or the window: {misses}")
    sys.exit(1 if misses else 0)


if __name__ == "__main__":
    main()
