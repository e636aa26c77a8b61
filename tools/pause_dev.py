#!/usr/bin/env python3
"""Design-time run for the second review's case S1: the lane clock pauses for 20 ns.

The whole loop on transistors (cells from spice/, logic through d_cosim) starts at the lock
point at 600 MHz, typical; 60 ns after the PFDs are released the clock stops for 20 ns and then
returns. Prints the lowest vctl in the pause, whether clk_ctl kept running, whether clk0 came
back, and the phase error after the pause. Not a sign-off bench; schematic.

    python3 tools/pause_dev.py [--dir /tmp/pause]
"""
import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import loop, rqbench as rb  # noqa: E402
from meas import edges, loop as lm, wave  # noqa: E402
from tools.corner_header import corners, header  # noqa: E402

PAUSE = (130e-9, 150e-9)
CYCLES = 170


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--dir", default="/tmp/pause_dev")
    a = ap.parse_args()
    run = pathlib.Path(a.dir)
    run.mkdir(parents=True, exist_ok=True)
    (run / "header.spice").write_text(header("tt"))
    (run / "cells.spice").write_text("\n".join((ROOT / "spice" / f"{b}.spice").read_text()
                                               for b in rb.BLOCKS))
    c = corners()["tt"]
    env = rb.Env(dict(os.environ, SIGNOFF_HEADER=str(run / "header.spice"),
                      SIGNOFF_NETLIST=str(run / "cells.spice"), SIGNOFF_DIR=str(run),
                      SIGNOFF_CORNER="tt", SIGNOFF_VDD=str(c["vdd"]),
                      SIGNOFF_TEMP=str(c["temp"])))
    deck = run / "line.cir"
    deck.write_text(loop.line_deck(env, None))
    band, v_lock, _ = loop.choose_band(loop.parse_points(
        rb.run_ngspice(deck, run / "line.log", check_measures=False)))
    vvp = loop.compile_rtl(run)
    clock = rb.clock_pwl("clk", "clk_in", loop.F_REF, 0.5, env.vdd, CYCLES * loop.T, gap=PAUSE)
    deck = run / "loop.cir"
    deck.write_text(loop.loop_deck(env, band, v_lock, vvp, clock=clock, cycles=CYCLES))
    rb.run_ngspice(deck, run / "loop.log", timeout=3600)
    w = wave.load(run / "loop.txt", ["v(clk0)", "v(xcore.clk360)", "v(xcore.vctl)", "v(clk_ctl)"])
    t, h = w["time"], env.vdd / 2
    inside = (t > PAUSE[0]) & (t < PAUSE[1] + 5e-9)
    r0 = edges.crossings(t, w["v(clk0)"], h)
    ctl = edges.crossings(t, w["v(clk_ctl)"], h)
    r360 = edges.crossings(t, w["v(xcore.clk360)"], h)
    after = r360[r360 > PAUSE[1] + 5 * loop.T]
    e = lm.phase_error(r0, after, loop.T) * 1e12 if len(after) else np.array([np.nan])
    print(f"band {band}, start vctl {v_lock:.3f} V")
    print(f"vctl_min_in_pause_v = {w['v(xcore.vctl)'][inside].min():.4f}")
    print(f"clk0_edges_after_pause = {int((r0 > PAUSE[1]).sum())}")
    print(f"clk_ctl_edges_after_pause = {int((ctl > PAUSE[1]).sum())}")
    print(f"error_after_pause_first_ps = {e[0]:.1f}")
    print(f"error_after_pause_last_ps = {e[-1]:.1f}")


if __name__ == "__main__":
    main()
