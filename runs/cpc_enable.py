#!/usr/bin/env python3
#------------------------------------------------------------------------------
# cpc_enable.py  coarse pump charge from en's first cycle
#------------------------------------------------------------------------------
"""The coarse pump's charge per pulse from the first cycle after en rises, and the charge that
en's edges alone put on vctl.

The bias block feeds CP_C, whose vctl is held by a source. en rises, and from the next cycle
200 ps DN pulses arrive at 600 MHz (100 ohm, 40 ps edges). After the train, en falls and rises
again with no pulse. A pulse's charge is what the vctl source gives over its cycle; it is held
against I_C (the sink device's mean current over the same cycle) times the pulse's width at
half supply. An edge of en is held to the charge it moves onto vctl, as phase through the
line's gain G (delay per unit of charge on vctl).

    python3 runs/cpc_enable.py CORNER [--bands 0,1,2,3] [--vctl 0.9] [--run-dir DIR]

Design-time bench, schematic. Exits non-zero when ngspice fails, a waveform is garbled, or a
budget is missed (a pulse below 90 % of I_C x width, an edge over 1 ps).
"""
import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from runs import pumpdeck  # noqa: E402
from meas import edges, integral, wave  # noqa: E402

F_REF = 600e6
T = 1.0 / F_REF
WIDTH = 200e-12
EDGE = 40e-12
T_EN_RISE = 10e-9
N_PULSES = 12
EN_GAP = 6e-9              # from the last pulse to en's fall, and between en's edges
EDGE_WINDOW = (-0.3e-9, 3e-9)
MIN_SHARE = 0.90
MAX_STEP_PS = 1.0

# Delay change per unit of charge on vctl at the lock points from 400 to 700 MHz, the largest over
# bands and corners (`make pump-gain`, doc/pump_runs.md, schematic).
G_PS_PER_FC = {0: 2.5, 1: 2.5, 2: 2.5, 3: 2.5}

NFET = "msky130_fd_pr__nfet_01v8"


# ---- measurement --------------------------------------------------------------

def charge(t, i, t0, t1):
    """Integral of i over [t0, t1]."""
    return float(integral.window_integrals(t, i, [t0, t1])[0])


def pulse_widths(t, v, level, starts):
    """Width at `level` of the pulse that rises after each time in `starts` (before the next)."""
    up = edges.crossings(t, v, level, rising=True)
    down = edges.crossings(t, v, level, rising=False)
    out = []
    bounds = list(starts[1:]) + [t[-1]]
    for a, b in zip(starts, bounds):
        r = [x for x in up if a <= x < b]
        if len(r) != 1:
            raise ValueError(f"{len(r)} rising edges between {a:.4g} s and {b:.4g} s")
        f = [x for x in down if r[0] < x < b]
        if not f:
            raise ValueError(f"the pulse after {a:.4g} s does not fall")
        out.append(f[0] - r[0])
    return np.array(out)


# ---- deck ---------------------------------------------------------------------

def timing():
    first = T_EN_RISE + 0.5e-9
    starts = first + T * np.arange(N_PULSES)
    t_fall = starts[-1] + T + EN_GAP
    t_rise = t_fall + EN_GAP
    return first, starts, t_fall, t_rise, t_rise + EN_GAP


def deck(corner, band, vctl, wrfile):
    lines, vdd = pumpdeck.head("cpc_enable", corner, band, ("rq_bias", "rq_cp_c"))
    first, starts, t_fall, t_rise, t_stop = timing()
    pw = WIDTH - EDGE
    lines += [pumpdeck.bias("0", {"vdd": "vdd", "vss": "0", "ibp_cpc": "ibc"}),
              f"Vdn dn_src 0 PULSE(0 {vdd} {first - EDGE / 2:.6g} {EDGE:.3g} {EDGE:.3g} {pw:.6g} "
              f"{T:.6g} {N_PULSES})",
              "Rdn dn_src dnc 100",
              "Vup upc 0 0",
              f"Ven en_src 0 PWL(0 0 {T_EN_RISE:.6g} 0 {T_EN_RISE + EDGE:.6g} {vdd} "
              f"{t_fall:.6g} {vdd} {t_fall + EDGE:.6g} 0 {t_rise:.6g} 0 {t_rise + EDGE:.6g} {vdd})",
              "Ren en_src en 100",
              f"Vctl vctl 0 {vctl}",
              "Xc vdd 0 upc dnc vctl band0 band1 ibc en rq_cp_c"]
    saves = ["i(vctl)", f"@m.xc.xmns.{NFET}[id]", "v(dnc)", "v(xc.dmy)"]
    names = " ".join(saves)
    lines += [".control", "set num_threads=1", f"save {names}",
              f"tran 2p {t_stop:.6g}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {wrfile} {names}", "echo cpc_enable done", ".endc", ".end"]
    return "\n".join(lines) + "\n", saves, vdd


def run(corner, band, vctl, rundir):
    rundir.mkdir(parents=True, exist_ok=True)
    wr = rundir / f"cpc_{corner}_b{band}.txt"
    if wr.exists():
        wr.unlink()
    text, saves, vdd = deck(corner, band, vctl, wr)
    pumpdeck.run_deck("cpc_enable", f"cpc_{corner}_b{band}", text, rundir, wr, marker="cpc_enable done",
                      where=f" at {corner} band {band}")
    return wave.load(wr, saves), saves, vdd


def judge(w, saves, vdd, vctl, g_ps_per_fc):
    t = w["time"]
    first, starts, t_fall, t_rise, _ = timing()
    cycle0 = starts - T / 4
    widths = pulse_widths(t, w["v(dnc)"], vdd / 2, cycle0)
    q, i_c = [], []
    for a in cycle0:
        q.append(-charge(t, w["i(vctl)"], a, a + T))          # the source gives what DN takes
        i_c.append(abs(charge(t, w[saves[1]], a, a + T)) / T)
    q, i_c = np.array(q), np.array(i_c)
    share = q / (i_c * widths)
    steps = {}
    for name, edge in (("en_fall", t_fall), ("en_rise", t_rise)):
        q_edge = charge(t, w["i(vctl)"], edge + EDGE_WINDOW[0], edge + EDGE_WINDOW[1])
        steps[name] = (q_edge, q_edge * 1e15 * g_ps_per_fc)
    rest = t > t[-1] - 2e-9
    dmy_mv = 1e3 * (float(np.mean(w["v(xc.dmy)"][rest])) - vctl)
    return dict(q=q, i_c=i_c, widths=widths, share=share, steps=steps, dmy_mv=dmy_mv)


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("corner")
    ap.add_argument("--bands", default="0,1,2,3")
    ap.add_argument("--vctl", type=float, default=0.9)
    ap.add_argument("--run-dir", default=None)
    a = ap.parse_args(argv)
    rundir = pathlib.Path(a.run_dir or f"/tmp/cpc_enable_{a.corner}")
    print(f"cpc_enable corner {a.corner} (schematic): vctl held at {a.vctl} V, en rises, then "
          f"{N_PULSES} DN pulses of {WIDTH * 1e12:.0f} ps at 600 MHz; charge per pulse against "
          f"I_C x width (limit {MIN_SHARE:.0%} from the first); en edges with no pulse")
    ok = True
    worst_share, worst_step = 1e9, 0.0
    for band in [int(b) for b in a.bands.split(",")]:
        w, saves, vdd = run(a.corner, band, a.vctl, rundir)
        r = judge(w, saves, vdd, a.vctl, G_PS_PER_FC[band])
        shares = " ".join(f"{100 * s:.1f}" for s in r["share"])
        print(f"band {band} I_C {r['i_c'][0] * 1e6:.1f} uA, width {r['widths'][0] * 1e12:.0f} ps, "
              f"dummy node {r['dmy_mv']:+.0f} mV at rest, first pulse {r['q'][0] * 1e15:.1f} fC; share of I_C x width per pulse, %: {shares}")
        for name, (q_edge, ps) in r["steps"].items():
            print(f"band {band} {name}: {q_edge * 1e15:+.3f} fC onto vctl, {ps:+.3f} ps "
                  f"(G {G_PS_PER_FC[band]} ps/fC)")
            worst_step = max(worst_step, abs(ps))
        worst_share = min(worst_share, float(r["share"].min()))
    if worst_share < MIN_SHARE or worst_step > MAX_STEP_PS:
        ok = False
    print(f"cpc_first_share_pct = {100 * worst_share:.2f}")
    print(f"cpc_en_step_ps = {worst_step:.4f}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
