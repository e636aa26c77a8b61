#!/usr/bin/env python3
#------------------------------------------------------------------------------
# cpf_follower.py  fine pump dummy node against vctl
#------------------------------------------------------------------------------
"""How far the fine pump's dummy node strays from vctl while the pump switches at zero error.

Each vctl point has its own bias, PFD_F and CP_F, with vctl held by a source and CP_F on its own
supply source. The PFD's two inputs share one 600 MHz clock (100 ohm, 80 ps edges). After
WARMUP_CYCLES, dmy - vctl is read at each of the next ten clock edges, where every switch still
steers into the dummy node, and the worst of the ten is judged. That is the offset whose charge a
pulse moves onto vctl. The dip within a cycle, while the switches hand over, is printed as the
peak but not judged: it comes from the skew of the two switch pairs and lasts about 100 ps, too
short for a follower on the dummy node's 0.3 pF to act. CP_F's mean supply current over the ten
cycles is printed too.

    python3 runs/cpf_follower.py CORNER [--bands 0,3] [--vctl 0.4,0.6,0.8,1.2] [--run-dir DIR]

Design-time bench, schematic. Exits non-zero when ngspice fails, a waveform is garbled, or the
dummy node leaves vctl by more than 5 mV at any point.
"""
import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from runs import pumpdeck  # noqa: E402
from meas import integral, wave  # noqa: E402

F_REF = 600e6
T = 1.0 / F_REF
CLOCK_DELAY = 1e-9
WARMUP_CYCLES = 2
CYCLES = 10
LIMIT_MV = 5.0
VCTL_POINTS = (0.4, 0.6, 0.8, 1.2)


# ---- measurement --------------------------------------------------------------

def worst_offset(t, dmy, vctl, t0, t1):
    """The signed value of dmy - vctl where its magnitude is largest within [t0, t1]."""
    t = np.asarray(t, dtype=float)
    dmy = np.asarray(dmy, dtype=float)
    vctl = np.broadcast_to(np.asarray(vctl, dtype=float), dmy.shape)
    if t.ndim != 1 or t.shape != dmy.shape or t.size < 2:
        raise ValueError("time and dummy node must be 1-D arrays of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(dmy)) and np.all(np.isfinite(vctl))):
        raise ValueError("time and voltages must be finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError("the window runs outside the data")
    inside = (t > t0) & (t < t1)
    ends = np.array([t0, t1])
    diff = np.concatenate([dmy[inside] - vctl[inside], np.interp(ends, t, dmy) - np.interp(ends, t, vctl)])
    return float(diff[np.argmax(np.abs(diff))])


def edge_offsets(t, dmy, vctl, edges):
    """dmy - vctl at each time in `edges` (interpolated)."""
    t = np.asarray(t, dtype=float)
    dmy = np.asarray(dmy, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if t.ndim != 1 or t.shape != dmy.shape or t.size < 2 or edges.size < 1:
        raise ValueError("time and dummy node must be 1-D arrays of one length, with edges")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(dmy)) and np.isfinite(vctl)):
        raise ValueError("time and voltages must be finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase")
    if edges.min() < t[0] or edges.max() > t[-1]:
        raise ValueError("an edge lies outside the data")
    return np.interp(edges, t, dmy) - vctl


def worst_of(values):
    """The value of largest magnitude."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no values, or values not finite")
    return float(values[np.argmax(np.abs(values))])


def mean_current(t, i, t0, t1):
    """Mean of i over [t0, t1]."""
    return float(integral.window_integrals(t, i, [t0, t1])[0]) / (t1 - t0)


def worst_point(points):
    """The (key, offset) of largest |offset| in a {key: offset in mV} mapping."""
    if not points:
        raise ValueError("no points")
    key = max(points, key=lambda k: abs(points[k]))
    return key, points[key]


def point_name(corner, band, vctl):
    return f"{corner}_b{band}_{f'{vctl:.2f}'.rstrip('0').replace('.', 'p')}"


# ---- deck ---------------------------------------------------------------------

def window():
    t0 = CLOCK_DELAY + WARMUP_CYCLES * T
    return t0, t0 + CYCLES * T


def clock_edges():
    return CLOCK_DELAY + T * (WARMUP_CYCLES + np.arange(CYCLES))


def deck(corner, band, points, wrfile):
    lines, vdd = pumpdeck.head("cpf_follower", corner, band, ("rq_bias", "rq_pfd_f", "rq_cp_f"))
    lines += pumpdeck.clock(vdd, T, CLOCK_DELAY)
    t_stop = window()[1] + 0.1e-9
    saves = []
    for k, v in enumerate(points):
        lines += [f"* vctl {v} V",
                  pumpdeck.bias(k, {"vdd": "vdd", "vss": "0", "ibp_cpf": f"ibf{k}"}),
                  f"Xp{k} vdd 0 ck ck vdd up{k} upb{k} dn{k} dnb{k} rq_pfd_f",
                  f"Vddf{k} vddf{k} 0 {vdd}",
                  f"Xf{k} vddf{k} 0 up{k} upb{k} dn{k} dnb{k} vctl{k} band0 band1 ibf{k} rq_cp_f",
                  f"Vctl{k} vctl{k} 0 {v}"]
        saves += [f"v(xf{k}.dmy)", f"i(vddf{k})"]
    names = " ".join(saves)
    lines += [".control", "set num_threads=1", f"save {names}",
              f"tran 2p {t_stop:.6g}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {wrfile} {names}", "echo cpf_follower done", ".endc", ".end"]
    return "\n".join(lines) + "\n", saves


def run(corner, band, points, rundir):
    rundir.mkdir(parents=True, exist_ok=True)
    wr = rundir / f"cpf_{corner}_b{band}.txt"
    if wr.exists():
        wr.unlink()
    text, saves = deck(corner, band, points, wr)
    pumpdeck.run_deck("cpf_follower", f"cpf_{corner}_b{band}", text, rundir, wr,
                      marker="cpf_follower done", where=f" at {corner} band {band}")
    return wave.load(wr, saves), saves


def judge(w, saves, points):
    """Per vctl point: the worst dmy - vctl at the clock edges and within the cycles (mV), and
    CP_F's mean supply current (uA)."""
    t = w["time"]
    t0, t1 = window()
    out = []
    for k, v in enumerate(points):
        dmy = w[saves[2 * k]]
        rest = worst_of(edge_offsets(t, dmy, v, clock_edges()))
        peak = worst_offset(t, dmy, v, t0, t1)
        i_dd = -mean_current(t, w[saves[2 * k + 1]], t0, t1)
        out.append((v, 1e3 * rest, 1e3 * peak, 1e6 * i_dd))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("corner")
    ap.add_argument("--bands", default="0,3")
    ap.add_argument("--vctl", default=",".join(str(v) for v in VCTL_POINTS))
    ap.add_argument("--run-dir", default=None)
    a = ap.parse_args(argv)
    rundir = pathlib.Path(a.run_dir or f"/tmp/cpf_follower_{a.corner}")
    points = [float(v) for v in a.vctl.split(",")]
    print(f"cpf_follower corner {a.corner} (schematic): vctl held, PFD_F at zero error, 600 MHz; "
          f"worst dmy - vctl at {CYCLES} clock edges after {WARMUP_CYCLES}, limit {LIMIT_MV} mV; "
          f"peak within the cycles not judged")
    print("band  vctl (V)  at edges (mV)  peak (mV)  CP_F supply (uA)")
    offsets, failed = {}, []
    for band in [int(b) for b in a.bands.split(",")]:
        w, saves = run(a.corner, band, points, rundir)
        for v, off, peak, i_dd in judge(w, saves, points):
            name = point_name(a.corner, band, v)
            offsets[name] = off
            print(f"{band:4d}  {v:8.2f}  {off:+13.2f}  {peak:+9.2f}  {i_dd:16.1f}")
            if abs(off) > LIMIT_MV:
                failed.append(f"FAILED {a.corner} band {band} vctl {v} V: dmy {off:+.2f} mV from vctl")
    for name, off in offsets.items():
        print(f"dmy_offset_mv_{name} = {off:+.3f}")
    name, off = worst_point(offsets)
    print(f"dmy_offset_worst_mv = {abs(off):.3f}  ({name})")
    print(f"dmy_offset_limit_mv = {LIMIT_MV}")
    for line in failed:
        print(line)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
