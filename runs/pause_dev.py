#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pause_dev.py  whole loop from lock, lane clock paused 20 ns
# ------------------------------------------------------------------------------
import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import loop, rqbench as rb  # noqa: E402
from meas import edges, loop as lm, wave  # noqa: E402
from runs.corner_header import corners, header  # noqa: E402

PAUSE_NS = 20.0


def first(times, after, before=np.inf):
    sel = times[(times > after) & (times < before)]
    return sel[0] if len(sel) else None


def ns(x):
    return "none" if x is None else f"{x * 1e9:.1f}"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt", choices=list(corners()))
    ap.add_argument("--pause-at", type=int, default=200,
                    help="reference cycle at which the clock stops (after lock is declared)")
    ap.add_argument("--cycles", type=int, default=520)
    ap.add_argument("--dir", default=None)
    a = ap.parse_args()
    run = pathlib.Path(a.dir or f"/tmp/rq_loop/pause_{a.corner}")
    run.mkdir(parents=True, exist_ok=True)

    # transistor cells and the corner's header, as signoff hands them over
    (run / "header.spice").write_text(header(a.corner))
    (run / "cells.spice").write_text("\n".join((ROOT / "spice" / f"{b}.spice").read_text()
                                               for b in rb.BLOCKS))
    c = corners()[a.corner]
    env = rb.Env(dict(os.environ, SIGNOFF_HEADER=str(run / "header.spice"),
                      SIGNOFF_NETLIST=str(run / "cells.spice"), SIGNOFF_DIR=str(run),
                      SIGNOFF_CORNER=a.corner, SIGNOFF_VDD=str(c["vdd"]),
                      SIGNOFF_TEMP=str(c["temp"])))
    rb.check_transistor_cells((run / "cells.spice").read_text())

    # start at the lock point of the band the line run picks
    band, v_lock, _ = loop.line_run(env)
    T = loop.T
    pause = (a.pause_at * T, a.pause_at * T + PAUSE_NS * 1e-9)
    vvp = loop.compile_rtl(run)
    clock = rb.clock_pwl("clk", "clk_in", loop.F_REF, 0.5, env.vdd, a.cycles * T, gap=pause)
    deck = run / "loop.cir"
    deck.write_text(loop.loop_deck(env, band, v_lock, vvp, clock=clock, cycles=a.cycles))
    rb.run_ngspice(deck, run / "loop.log", timeout=4 * 3600)

    names = ["v(clk0)", "v(xcore.clk360)", "v(xcore.vctl)", "v(clk_ctl)", "v(locked)", "v(lol)",
             "v(preset)", "v(xcore.pfd_en)", "v(st3)", "v(st2)", "v(st1)", "v(st0)"]
    w = wave.load(run / "loop.txt", names)
    t, h = w["time"], env.vdd / 2
    vctl = w["v(xcore.vctl)"]
    r0 = edges.crossings(t, w["v(clk0)"], h)
    r360 = edges.crossings(t, w["v(xcore.clk360)"], h)
    ctl = edges.crossings(t, w["v(clk_ctl)"], h)
    lock_up = edges.crossings(t, w["v(locked)"], h)
    lock_dn = edges.crossings(t, w["v(locked)"], h, rising=False)
    lol_up = edges.crossings(t, w["v(lol)"], h)
    preset_up = edges.crossings(t, w["v(preset)"], h)
    pfd_up = edges.crossings(t, w["v(xcore.pfd_en)"], h)
    inside = (t > pause[0]) & (t < pause[1] + 5 * T)
    state = sum(int(w[f"v(st{k})"][-1] > h) << k for k in range(4))

    print(f"corner {a.corner}, band {band}, start vctl {v_lock:.3f} V, clock stopped "
          f"{pause[0] * 1e9:.1f} to {pause[1] * 1e9:.1f} ns, run {a.cycles} cycles")
    print(f"locked before the pause at ns {ns(first(lock_up, 0, pause[0]))}; "
          f"locked fell at ns {ns(first(lock_dn, pause[0]))}; lol rose at ns "
          f"{ns(first(lol_up, 0))}; preset after the pause at ns {ns(first(preset_up, pause[0]))}; "
          f"PFDs released again at ns {ns(first(pfd_up, pause[1]))}; locked again at ns "
          f"{ns(first(lock_up, pause[1]))}; final state code {state}")
    figs = {
        "vctl_at_pause_v": float(np.interp(pause[0], t, vctl)),
        "vctl_min_in_pause_v": float(vctl[inside].min()),
        "vctl_max_in_pause_v": float(vctl[inside].max()),
        "vctl_at_return_v": float(np.interp(pause[1], t, vctl)),
        "clk_ctl_edges_in_pause": int(((ctl > pause[0] + T) & (ctl < pause[1])).sum()),
        "clk_ctl_edges_after_pause": int((ctl > pause[1]).sum()),
        "clk0_edges_after_pause": int((r0 > pause[1]).sum()),
        "clk360_edges_after_pause": int((r360 > pause[1]).sum()),
        "locked_at_end": int(w["v(locked)"][-1] > h),
        "lol_at_end": int(w["v(lol)"][-1] > h),
        "vctl_final_v": float(vctl[-1]),
    }
    tail = r360[r360 > t[-1] - 20 * T]
    if len(tail) > 2:
        e = lm.phase_error(r0, tail, T) * 1e12
        figs["error_final_ps"] = float(e[-8:].mean())
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    main()
