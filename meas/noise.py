# ------------------------------------------------------------------------------
# noise.py  ISF, loop shaping and jitter from device noise
# ------------------------------------------------------------------------------
import math

import numpy as np


class NoiseError(ValueError):
    """An input that the estimate cannot use."""


def _finite(name, x):
    a = np.asarray(x, dtype=float)
    if a.size == 0 or not np.all(np.isfinite(a)):
        raise NoiseError(f"{name}: missing or not finite")
    return a


# ------------------------------------------------------------------------------
# impulse sensitivity
# ------------------------------------------------------------------------------
def edge_shifts(kicked, base):
    """Shift (s) of each edge of a kicked run against the same edge of a run without kicks."""
    k, b = _finite("kicked edges", kicked), _finite("base edges", base)
    if k.shape != b.shape:
        raise NoiseError(f"{k.size} kicked edges against {b.size} base edges")
    return k - b


def isf(shift, charge):
    """Edge shift per coulomb (s/C) of a kick of `charge` into a node: positive when charge into
    the node delays the edge."""
    s = _finite("shift", shift)
    q = float(_finite("charge", charge))
    if q == 0:
        raise NoiseError("a kick of zero charge")
    return s / q


def linearity(shift_single, shift_double, tol=0.15):
    """Ratio of the shift of a doubled kick to that of a single one; NoiseError unless it lies
    within tol of 2."""
    a = float(_finite("single shift", shift_single))
    b = float(_finite("double shift", shift_double))
    if a == 0:
        raise NoiseError("the single kick moved no edge")
    r = b / a
    if abs(r - 2) > 2 * tol:
        raise NoiseError(f"doubling the kick scaled the shift by {r:.3f}, not 2")
    return r


def ramp_isf(c_node, slew):
    """ISF (s/C) of a node that ramps at `slew` (V/s) on `c_node` (F): charge q moves the node by
    q/C, so its crossing comes (q/C)/slew earlier on a rising ramp, later on a falling one."""
    c = float(_finite("capacitance", c_node))
    s = float(_finite("slew", slew))
    if c <= 0 or s == 0:
        raise NoiseError("a node needs positive capacitance and a moving voltage")
    return -1.0 / (c * s)


# ------------------------------------------------------------------------------
# loop shaping
# ------------------------------------------------------------------------------
def z_of(f, T):
    return np.exp(2j * np.pi * np.asarray(f, dtype=float) * T)


def fir(h, f, T):
    """Response of an edge-shift sequence h[j] (shift j cycles after the kick) at offset f."""
    h = _finite("response", h)
    z = z_of(f, T)
    return sum(hj * z ** (-j) for j, hj in enumerate(h))


def loop_error_path(beta, tap_share, f, T):
    """L(z) = a beta / (z - 1 + beta): how an error that the fine loop sees moves the tap.

    The loop removes beta of the error each cycle (x[k+1] = x[k] - beta e[k]), and the tap moves
    by tap_share (a) of the line's delay change, so a tap shift n90 and an error shift e from the
    same source give n90 - L(z) e at the tap."""
    if not 0 < beta < 1:
        raise NoiseError(f"fine loop gain beta {beta} outside (0, 1)")
    _finite("tap share", tap_share)
    z = z_of(f, T)
    return tap_share * beta / (z - 1 + beta)


def loop_vctl_path(beta, k_tap, f, T):
    """K90 / (z - 1 + beta): charge on vctl per cycle to the tap's shift (s/C), with the loop."""
    if not 0 < beta < 1:
        raise NoiseError(f"fine loop gain beta {beta} outside (0, 1)")
    _finite("vctl sensitivity", k_tap)
    return k_tap / (z_of(f, T) - 1 + beta)


def bandwidth(beta, f_ref):
    """-3 dB bandwidth (Hz) of the first-order loop that removes beta of the error each cycle."""
    if not 0 < beta < 1:
        raise NoiseError(f"fine loop gain beta {beta} outside (0, 1)")
    # |beta / (z - 1 + beta)|^2 = 1/2
    c = 1 - (beta ** 2) / (2 * (1 - beta))
    return math.acos(max(-1.0, min(1.0, c))) * f_ref / (2 * math.pi)


# ------------------------------------------------------------------------------
# device noise to jitter
# ------------------------------------------------------------------------------
def white_psd(density, width, transfer, T):
    """One-sided PSD (s^2/Hz) of the edge shifts from white current noise.

    `density` (A^2/Hz, one-sided) flows into the node for `width` seconds of each cycle, and
    `transfer` (s/C, complex, per offset) takes a cycle's charge to the tap. The charge of one
    cycle has variance density/2 * width and is independent from cycle to cycle, so its sequence
    spreads that variance evenly over 0 to f_ref/2."""
    s = float(_finite("white density", density))
    w = float(_finite("width", width))
    if s < 0 or w < 0:
        raise NoiseError("negative noise density or width")
    return T * s * w * np.abs(np.asarray(transfer)) ** 2


def flicker_psd(amplitudes, transfers):
    """One-sided PSD (s^2/Hz) of the edge shifts from one device's flicker noise.

    amplitudes[i] (C/sqrt(Hz) per offset) is sqrt(S_i(f)) times the width of the i-th phase it
    flows in; the noise is slow against the cycle, so the phases add coherently."""
    total = 0
    for a, h in zip(amplitudes, transfers, strict=True):
        total = total + np.asarray(a) * np.asarray(h)
    return np.abs(total) ** 2


def integrate_rms(f, psd, f_lo, f_hi):
    """rms (s) of one-sided psd (s^2/Hz) from f_lo to f_hi, trapezoids in log-log."""
    f = _finite("frequency", f)
    p = _finite("psd", psd)
    if f.shape != p.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise NoiseError("frequencies must rise and match the psd")
    if not f[0] <= f_lo < f_hi <= f[-1] * (1 + 1e-9):
        raise NoiseError(f"band {f_lo:g} to {f_hi:g} Hz outside {f[0]:g} to {f[-1]:g} Hz")
    if np.any(p < 0):
        raise NoiseError("negative psd")
    grid = np.geomspace(f_lo, min(f_hi, f[-1]), 400)
    lp = np.interp(np.log(grid), np.log(f), np.log(np.maximum(p, 1e-300)))
    y = np.exp(lp)
    return math.sqrt(float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(grid))))


def phase_noise_dbc(psd, f0):
    """L(f) in dBc/Hz of edge-shift psd (s^2/Hz) on a carrier f0: S_phi / 2."""
    p = _finite("psd", psd)
    return 10 * np.log10(np.maximum((2 * np.pi * f0) ** 2 * p / 2, 1e-300))


def rms_from_phase_noise(f, l_dbc, f0, f_lo, f_hi):
    """rms jitter (s) of phase noise L(f) (dBc/Hz) from f_lo to f_hi."""
    l = _finite("phase noise", l_dbc)
    psd = 2 * 10 ** (l / 10) / (2 * np.pi * f0) ** 2
    return integrate_rms(f, psd, f_lo, f_hi)


def shares(parts):
    """{name: share of the total variance} of {name: variance}."""
    total = sum(parts.values())
    if not total > 0:
        raise NoiseError("no noise in any source")
    return {k: v / total for k, v in parts.items()}

