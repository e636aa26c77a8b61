#!/usr/bin/env python3
#------------------------------------------------------------------------------
# fine_charge.py  fine pump charge per cycle against phase error
#------------------------------------------------------------------------------
"""The fine pump's charge per reference cycle against phase error, and at zero error over vctl.

Bias, PFD_F and CP_F with vctl held by a source. ref and fb come from two tap buffers driven
through 100 ohm by set edges (80 ps, 600 MHz) into a lane load each, as in the model's chain
deck. The error sweep holds vctl at one point: a few warm cycles at zero error, then one cycle
per error from -30 to +30 ps in 2 ps steps and at +-100 and +-300 ps. The zero-error runs hold
vctl at 0.4 to 1.2 V. I_F is the mean of the up and down currents with the switches held on, in
a DC run of a second pump at the same vctl and band. Charge counts positive into vctl.

    python3 runs/fine_charge.py CORNER [--band 1] [--vctl 0.9] [--run-dir DIR]

Design-time bench, schematic. Exits non-zero, with a FAILED line, where the slope within
+-20 ps lies outside 0.8 to 1.3 I_F or the charge at zero error exceeds 0.25 fC, and when
ngspice fails or a waveform is garbled.
"""
import argparse
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from runs import pumpdeck  # noqa: E402
from meas import edges, integral, wave  # noqa: E402
from runs.corner_header import header, vdd_of  # noqa: E402

# ---- conditions ----
F_REF = 600e6
T = 1.0 / F_REF
T_FIRST = 1e-9
WARM = 4
ERRORS_PS = list(range(-30, 31, 2)) + [100, -100, 300, -300]
VCTL_POINTS = [round(0.4 + 0.1 * k, 2) for k in range(9)]
ZERO_CYCLES = 8
ZERO_MEAN = 3                      # last cycles averaged at zero error
MAX_STEP = 1e-12

# ---- limits ----
SLOPE_SPAN = 20e-12
SLOPE_LO, SLOPE_HI = 0.8, 1.3      # times I_F
Q_ZERO = 0.25e-15


# ---- measurement ---------------------------------------------------------------

def cycle_charge(t, i, edges_at, period):
    """Charge of current i over each window [edge - period/3, edge + 2 period/3)."""
    edges_at = np.asarray(edges_at, dtype=float)
    if edges_at.size < 1 or period <= 0:
        raise ValueError("no edges, or a period that is not positive")
    bounds = np.concatenate((edges_at - period / 3, [edges_at[-1] + 2 * period / 3]))
    return integral.window_integrals(t, i, bounds)


def slope(err, q, span=SLOPE_SPAN):
    """Least-squares slope (A) and intercept (C) of charge against error within +-span."""
    err = np.asarray(err, dtype=float)
    q = np.asarray(q, dtype=float)
    if err.shape != q.shape or err.ndim != 1:
        raise ValueError("error and charge must be 1-D arrays of one length")
    if not (np.all(np.isfinite(err)) and np.all(np.isfinite(q))):
        raise ValueError("error and charge must be finite")
    near = np.abs(err) <= span * (1 + 1e-6)
    if np.count_nonzero(near & (err > 0)) < 2 or np.count_nonzero(near & (err < 0)) < 2:
        raise ValueError("too few points on each side of zero error")
    a, b = np.polyfit(err[near], q[near], 1)
    return float(a), float(b)


def judge(ratio, q_zero):
    """Failures (a list of text) of the slope ratio and of the zero-error charges {vctl: C}."""
    if not np.isfinite(ratio):
        raise ValueError("slope ratio is not finite")
    if not q_zero:
        raise ValueError("no zero-error charge")
    bad = []
    if not SLOPE_LO <= ratio <= SLOPE_HI:
        bad.append(f"slope {ratio:.2f} I_F outside {SLOPE_LO} to {SLOPE_HI} I_F")
    for v, q in sorted(q_zero.items()):
        if not np.isfinite(q):
            raise ValueError(f"zero-error charge at {v} V is not finite")
        if abs(q) > Q_ZERO:
            bad.append(f"zero-error charge {q * 1e15:+.2f} fC at {v:.2f} V beyond "
                       f"{Q_ZERO * 1e15:.2f} fC")
    return bad


# ---- decks ---------------------------------------------------------------------

def _clock(rises, v):
    pts = [(0.0, 0.0)]
    for t in rises:
        pts += [(t, 0.0), (t + 80e-12, v), (t + T / 2, v), (t + T / 2 + 80e-12, 0.0)]
    return " ".join(f"{a:.6e} {b:.4f}" for a, b in pts)


def _head(corner, band, title):
    lines, v = pumpdeck.head(f"fine_charge {title}", corner, band,
                             ("rq_bias", "rq_pfd_f", "rq_cp_f", "rq_line"))
    lines += [".subckt fc_load vdd vss in",
              *[f"XN{k} o{k} in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
                f"XP{k} o{k} in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58"
                for k in range(4)],
              ".ends fc_load"]

    # pump under test, from tap buffers
    lines += [pumpdeck.bias("t", {"vdd": "vdd", "vss": "0", "ibp_cpf": "ibt"}),
              "Xtb0 vdd 0 t0 clk0 rq_line_tap", "Xtb4 vdd 0 t360 clk360 rq_line_tap",
              "Xld0 vdd 0 clk0 fc_load", "Cw0 clk0 0 60f",
              "Xld4 vdd 0 clk360 fc_load", "Cw4 clk360 0 60f",
              "Xp vdd 0 clk0 clk360 vdd up upb dn dnb rq_pfd_f",
              "Xf vdd 0 up upb dn dnb vctl band0 band1 ibt rq_cp_f"]

    # switches held on: up alone, dn alone
    lines += [pumpdeck.bias("u", {"vdd": "vdd", "vss": "0", "ibp_cpf": "ibu"}),
              "Xfu vdd 0 vdd 0 0 vdd vctlu band0 band1 ibu rq_cp_f",
              pumpdeck.bias("d", {"vdd": "vdd", "vss": "0", "ibp_cpf": "ibd"}),
              "Xfd vdd 0 0 vdd vdd 0 vctld band0 band1 ibd rq_cp_f"]
    return lines, v


def _dc(vctl):
    return [f"alter vf dc={vctl}", f"alter vu dc={vctl}", f"alter vd dc={vctl}", "op",
            "print v(vctl) i(vu) i(vd)"]


def sweep_deck(corner, band, vctl, wrfile):
    lines, v = _head(corner, band, "error sweep")
    errs = [0.0] * WARM + [e * 1e-12 for e in ERRORS_PS]
    ref = [T_FIRST + k * T for k in range(len(errs))]
    fb = [r + e for r, e in zip(ref, errs)]
    t_stop = ref[-1] + T
    lines += [f"Vref t0_src 0 PWL({_clock(ref, v)})", "Rref t0_src t0 100",
              f"Vfb t360_src 0 PWL({_clock(fb, v)})", "Rfb t360_src t360 100",
              f"Vf vctl 0 {vctl}", f"Vu vctlu 0 {vctl}", f"Vd vctld 0 {vctl}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              *_dc(vctl),
              f"tran {MAX_STEP:.3g} {t_stop:.6e} 0 {MAX_STEP:.3g}",
              f"wrdata {wrfile} v(clk0) v(clk360) i(vf)",
              "echo fine_charge done", ".endc", ".end"]
    return "\n".join(lines) + "\n", errs


def zero_deck(corner, band, wrstem):
    lines, v = _head(corner, band, "zero error")
    ref = [T_FIRST + k * T for k in range(ZERO_CYCLES)]
    t_stop = ref[-1] + T
    lines += [f"Vref t0_src 0 PWL({_clock(ref, v)})", "Rref t0_src t0 100",
              f"Vfb t360_src 0 PWL({_clock(ref, v)})", "Rfb t360_src t360 100",
              f"Vf vctl 0 {VCTL_POINTS[0]}", f"Vu vctlu 0 {VCTL_POINTS[0]}",
              f"Vd vctld 0 {VCTL_POINTS[0]}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for k, x in enumerate(VCTL_POINTS):
        lines += [*_dc(x),
                  f"tran {MAX_STEP:.3g} {t_stop:.6e} 0 {MAX_STEP:.3g}",
                  f"wrdata {wrstem}{k}.txt v(clk0) v(clk360) i(vf)", "destroy all"]
    lines += ["echo fine_charge done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---- runs ----------------------------------------------------------------------

def _log_dc(log, points):
    """DC currents of the held pumps, at the run's vctl points, in print order."""
    vals = re.findall(r"^i\(vu\)\s+=\s*(\S+)", log, re.M), re.findall(r"^i\(vd\)\s+=\s*(\S+)", log, re.M)
    if len(vals[0]) != len(points) or len(vals[1]) != len(points):
        raise SystemExit(f"fine_charge: {len(vals[0])} DC results for {len(points)} vctl points")
    # ngspice counts a source's current from its + node through it, so current into vctl is +
    return {x: (float(u), -float(d)) for x, u, d in zip(points, *vals)}


def _charge(wr, n_cycles, vdd):
    w = wave.load(wr, ["v(clk0)", "v(clk360)", "i(vf)"])
    t = w["time"]
    r0 = edges.crossings(t, w["v(clk0)"], vdd / 2, rising=True)
    r4 = edges.crossings(t, w["v(clk360)"], vdd / 2, rising=True)
    if len(r0) != n_cycles or len(r4) != n_cycles:
        raise SystemExit(f"fine_charge: {len(r0)} and {len(r4)} edges in {wr.name} for {n_cycles} cycles")
    ends = r0.copy()
    ends[-1] = min(ends[-1], t[-1] - 2 * T / 3)
    q = cycle_charge(t, w["i(vf)"], ends, T)
    return r4 - r0, q


def run(corner, band, vctl, rundir):
    rundir.mkdir(parents=True, exist_ok=True)
    vdd = vdd_of(header(corner))
    wr = rundir / "sweep.txt"
    text, errs = sweep_deck(corner, band, vctl, wr)
    log = pumpdeck.run_deck("fine_charge", "sweep", text, rundir, wr, marker="fine_charge done",
                            where=f" at {corner}")
    dc_sweep = _log_dc(log, [vctl])
    e, q = _charge(wr, len(errs), vdd)

    stem = rundir / "zero_"
    last = pathlib.Path(f"{stem}{len(VCTL_POINTS) - 1}.txt")
    for k in range(len(VCTL_POINTS)):
        pathlib.Path(f"{stem}{k}.txt").unlink(missing_ok=True)
    log = pumpdeck.run_deck("fine_charge", "zero", zero_deck(corner, band, stem), rundir, last,
                            marker="fine_charge done", where=f" at {corner}")
    dc_zero = _log_dc(log, VCTL_POINTS)
    q_zero = {}
    for k, x in enumerate(VCTL_POINTS):
        _, qz = _charge(pathlib.Path(f"{stem}{k}.txt"), ZERO_CYCLES, vdd)
        q_zero[x] = float(np.mean(qz[-ZERO_MEAN:]))
    return dict(e=e[WARM:], q=q[WARM:], set_ps=ERRORS_PS, dc=dc_sweep[vctl], q_zero=q_zero,
                dc_zero=dc_zero)


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("corner")
    ap.add_argument("--band", type=int, default=1)
    ap.add_argument("--vctl", type=float, default=0.9)
    ap.add_argument("--run-dir", default=None)
    a = ap.parse_args(argv)
    rundir = pathlib.Path(a.run_dir or f"/tmp/fine_charge_{a.corner}")
    r = run(a.corner, a.band, a.vctl, rundir)

    up, dn = r["dc"]
    i_f = (up + dn) / 2
    if not (up > 0 and dn > 0):
        raise SystemExit(f"fine_charge: held pump currents up {up:.3g} A, dn {dn:.3g} A: not both into and out of vctl")
    a_slope, icpt = slope(r["e"], r["q"])
    ratio = a_slope / i_f
    print(f"fine_charge corner {a.corner} band {a.band} (schematic): vctl {a.vctl} V, "
          f"I_F {i_f * 1e6:.1f} uA (up {up * 1e6:.1f}, dn {dn * 1e6:.1f})")
    print("error ps, charge fC, charge / I_F ps:")
    for s, e, q in zip(r["set_ps"], r["e"], r["q"]):
        print(f"  {s:+5d}  {e * 1e12:+8.2f}  {q * 1e15:+8.3f}  {q / i_f * 1e12:+8.2f}")
    print(f"slope within +-{SLOPE_SPAN * 1e12:.0f} ps: {a_slope * 1e6:.1f} uA = {ratio:.2f} I_F, "
          f"intercept {icpt * 1e15:+.3f} fC")
    print("zero error over vctl (V, fC, I_F uA):")
    for x, q in r["q_zero"].items():
        u, d = r["dc_zero"][x]
        print(f"  {x:.2f}  {q * 1e15:+7.3f}  {(u + d) / 2 * 1e6:6.1f}")
    print(f"fine_slope_ratio = {ratio:.3f}")
    print(f"fine_q_zero_fc = {max(abs(q) for q in r['q_zero'].values()) * 1e15:.3f}")
    bad = judge(ratio, r["q_zero"])
    for b in bad:
        print(f"FAILED {a.corner}: {b}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
