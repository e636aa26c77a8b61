#------------------------------------------------------------------------------
# harness.py  fits, catchers and expected answers for the logic bench
#------------------------------------------------------------------------------
import dataclasses
import glob
import pathlib

import numpy as np

from model import Fit, Loop

ROOT = pathlib.Path(__file__).resolve().parents[2]
REF_PER_CTL = 8
BANDS = 4
NOT_PER_POINT = {"vctl_points", "line_delay", "i_f", "i_c", "mismatch_f", "mismatch_c", "td"}


def expected_band(fit, f_ref):
    """The band the search must choose at f_ref, or None where band 0 is already late."""
    period = 1.0 / f_ref
    for band in range(BANDS):
        delay = fit.delay(band, fit.v_g)
        if period - fit.late_delta < delay < 2 * (period - fit.late_delta):
            return None if band == 0 else band - 1
    return BANDS - 1


class Catchers:
    """rq_retime's cact_up and cact_dn: set by a coarse pulse, held clear while clr is high."""

    def __init__(self):
        self.up = 0
        self.dn = 0

    def cycle(self, clr, up, dn):
        if clr:
            self.up = self.dn = 0
        else:
            self.up |= int(bool(up))
            self.dn |= int(bool(dn))
        return self.up, self.dn


def window_limited(fit):
    """The fit with its line flat beyond the control window, where the pumps lose their
    current: an acquisition that runs out of the window stays pinned there."""
    lo, hi = fit.v_lo, fit.v_hi
    inner = [v for v in fit.vctl_points if lo < v < hi]
    points = [0.0] + [lo] + inner + [hi] + [fit.vdd]
    line = []
    for band in range(BANDS):
        at = [fit.delay(band, v) for v in [lo] + inner + [hi]]
        line.append([at[0]] + at + [at[-1]])
    per_point = {}
    n = len(fit.vctl_points)
    for field in dataclasses.fields(fit):
        value = getattr(fit, field.name)
        if field.name in NOT_PER_POINT or not isinstance(value, list) or len(value) != n:
            continue
        per_point[field.name] = [float(np.interp(min(max(v, lo), hi), fit.vctl_points, value))
                                 for v in points]
    return dataclasses.replace(fit, vctl_points=points, line_delay=line, **per_point,
                               source=fit.source + "; flat beyond the control window")


def narrow_fit():
    """A test line on the nominal pumps whose search reaches only about 385 to 740 MHz: four
    straight bands of 1.26x each. At 800 MHz band 0 is late at v_g; at 350 MHz band 3 falls
    short of the period at the window's bottom."""
    base = Fit.nominal()
    fastest = [1200e-12, 1440e-12, 1720e-12, 2060e-12]
    line = []
    for d_min in fastest:
        d_max = 1.26 * d_min
        line.append([d_max + (d_min - d_max) * (v - base.v_lo) / (base.v_hi - base.v_lo)
                     for v in base.vctl_points])
    fit = dataclasses.replace(base, line_delay=line,
                              source="test line of about 385 to 740 MHz on the nominal pumps")
    return window_limited(fit)


def short_band_fit(scale):
    """The nominal fit with band 1 scaled by `scale`: at 515 MHz the search picks band 1,
    whose longest delay falls short of the period, so the acquisition is held at the window's
    bottom and must step to band 2. At 0.75 it falls short by more than every Td (coarse
    pump pinned), at 0.85 by less (fine pump alone, coarse quiet)."""
    base = Fit.nominal()
    line = [list(row) for row in base.line_delay]
    line[1] = [scale * d for d in line[1]]
    fit = dataclasses.replace(base, line_delay=line,
                              source=f"nominal with band 1 scaled by {scale}")
    return window_limited(fit)


def above_band0(fit):
    """An input above band 0's range: at the window's top band 0 is long of the period by the
    mean of Td at code 0 and the PFDs' release delay. A loop released there pairs each clk360
    edge with the next clk0 edge, and the coarse pump pushes UP with no faster band left."""
    excess = (fit.td[0] + Loop(fit, 1e9).release_s) / 2
    return 1.0 / (fit.delay(0, fit.v_hi) - excess)


def corner_fits():
    """The nominal fit and every fitted corner committed under tests/cases (fit_*.json)."""
    fits = [("nominal", Fit.nominal())]
    for path in sorted(glob.glob(str(ROOT / "tests" / "cases" / "fit_*.json"))):
        fits.append((pathlib.Path(path).stem, Fit.from_json(path)))
    return fits
