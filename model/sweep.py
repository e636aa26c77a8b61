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
    v_lock = fit.vctl_for(band, 1.0 / f_ref)
    in_window = v_lock is not None and fit.v_lo <= v_lock <= fit.v_hi
    beta = fit.beta_f(band, v_lock) if v_lock is not None else math.nan
    return {"band": band, "v_lock": v_lock, "beta_f": beta, "in_window": in_window}


def frequencies(f_lo=400e6, f_hi=700e6, step=2e6):
    return np.arange(f_lo, f_hi + step / 2, step)


def fine_bandwidth(fit, freqs):
    """Largest beta_F f_ref / 2 pi (Hz) over the frequencies and every band that holds lock
    inside the control window there; returns (bandwidth, band, f_ref, vctl)."""
    worst = None
    for f in freqs:
        for b in range(BANDS):
            v = fit.vctl_for(b, 1.0 / f)
            if v is None or not fit.v_lo <= v <= fit.v_hi:
                continue
            bw = fit.beta_f(b, v) * f / (2 * math.pi)
            if worst is None or bw > worst[0]:
                worst = (bw, b, float(f), v)
    if worst is None:
        raise ValueError("no band holds lock inside the control window at any frequency")
    return worst
