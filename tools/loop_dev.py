#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop_dev.py  design-time loop runs, mixed or at another frequency
# ------------------------------------------------------------------------------
import argparse
import math
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import loop, rqbench as rb  # noqa: E402
from benches.rqbench import BLOCKS  # noqa: E402
from meas import edges, wave  # noqa: E402
from tools.corner_header import corners, header  # noqa: E402

# a cold start with the band search: duty settle, preset, search, acquisition, lock and window
AUTO_RUN_NS = 1250.0
AUTO_START_V = 1.2


def split_subckts(text):
    blocks, outside, cur, name = {}, [], [], None
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            name, cur = low.split()[1], [line]
        elif name is not None:
            cur.append(line)
            if low.startswith(".ends"):
                blocks[name] = "\n".join(cur)
                name = None
        else:
            outside.append(line)
    return blocks, "\n".join(outside)


def auto_band_run(env, freq, ns):
    """The whole loop from reset with the logic's own band search, at freq."""
    period = 1.0 / freq
    cycles = math.ceil(ns * 1e-9 / loop.T)
    vvp = loop.compile_rtl(env.dir)
    clock = rb.clock_source("clk", "clk_in", freq, 0.5, env.vdd)
    deck = env.dir / "loop.cir"
    deck.write_text(loop.loop_deck(env, 0, AUTO_START_V, vvp, clock=clock, cycles=cycles,
                                   overrides={"auto_band": 1, "warm": 0}))
    rb.run_ngspice(deck, env.dir / "loop.log", timeout=4 * 3600)
    names = ["v(clk0)", "v(xcore.clk360)", "v(clk90)", "v(xcore.vctl)", "i(vdd)", "v(locked)",
             "v(lol)", "v(xcore.pfd_en)", "v(xcore.upc)", "v(xcore.dnc)", "v(coarse_en)",
             "v(band1)", "v(band0)", "v(cal_fail)", "v(preset)"]
    w = wave.load(env.dir / "loop.txt", names)
    t, h = w["time"], env.vdd / 2
    release = edges.crossings(t, w["v(xcore.pfd_en)"], h)
    if len(release) == 0:
        raise rb.BenchError("the PFDs were never released")
    t_rel = release[-1]
    band = int(w["v(band1)"][-1] > h) * 2 + int(w["v(band0)"][-1] > h)
    print(f"{freq / 1e6:.0f} MHz, band search picked band {band}; PFDs released "
          f"{len(release)} time(s), last at {t_rel * 1e9:.1f} ns")
    figs = loop.figures(w, env.vdd, t_rel, T=period)
    figs["band"] = band
    figs["vctl_at_release_v"] = float(w["v(xcore.vctl)"][t.searchsorted(t_rel)])
    figs["vctl_final_v"] = float(w["v(xcore.vctl)"][-1])
    figs["cal_fail"] = int(w["v(cal_fail)"][-1] > h)
    for k, val in figs.items():
        print(f"{k} = {val:.6g}")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt", choices=list(corners()))
    ap.add_argument("--transistors", nargs="*", default=[])
    ap.add_argument("--all-transistors", action="store_true")
    ap.add_argument("--cycles", type=int, default=None)
    ap.add_argument("--freq", type=float, default=loop.F_REF)
    ap.add_argument("--auto-band", action="store_true",
                    help="cold start with the logic's band search instead of the bench's band")
    ap.add_argument("--ns", type=float, default=AUTO_RUN_NS, help="run length with --auto-band")
    ap.add_argument("--dir", default=None)
    a = ap.parse_args()
    tr = set(BLOCKS if a.all_transistors else a.transistors)
    unknown = tr - set(BLOCKS)
    if unknown:
        sys.exit(f"unknown blocks: {sorted(unknown)}")

    # cells: transistor netlists where asked, behavioural stand-ins elsewhere
    behav, glue = split_subckts((ROOT / "sim/behav/rq_behav.spice").read_text())
    parts = [glue, behav["bh_half"], behav["bh_stage"]]
    for b in BLOCKS:
        parts.append((ROOT / "spice" / f"{b}.spice").read_text() if b in tr else behav[b])
    run = pathlib.Path(a.dir or f"/tmp/rq_loop/dev_{a.corner}_{len(tr)}")
    run.mkdir(parents=True, exist_ok=True)
    (run / "cells.spice").write_text("\n".join(parts) + "\n")
    (run / "header.spice").write_text(header(a.corner))
    c = corners()[a.corner]
    env = dict(os.environ, SIGNOFF_HEADER=str(run / "header.spice"),
               SIGNOFF_NETLIST=str(run / "cells.spice"), SIGNOFF_DIR=str(run),
               SIGNOFF_CORNER=a.corner, SIGNOFF_VDD=str(c["vdd"]), SIGNOFF_TEMP=str(c["temp"]),
               SIGNOFF_SEED="")
    print(f"transistor blocks: {sorted(tr) or 'none'}; run folder {run}", flush=True)

    if a.auto_band or a.freq != loop.F_REF:
        if not a.auto_band:
            sys.exit("another frequency needs --auto-band: the bench's own band choice is at 600 MHz")
        try:
            e = rb.Env(env)
            if tr == set(BLOCKS):
                rb.check_transistor_cells((run / "cells.spice").read_text())
            auto_band_run(e, a.freq, a.ns)
        except (rb.BenchError, ValueError) as exc:
            rb.fail(str(exc))
        return

    if tr != set(BLOCKS):
        env["RQ_DEV_BEHAV"] = "1"
    if a.cycles:
        env["RQ_LOOP_CYCLES"] = str(a.cycles)
    sys.exit(subprocess.call([sys.executable, str(ROOT / "benches/loop.py")], env=env, cwd=ROOT))


if __name__ == "__main__":
    main()
