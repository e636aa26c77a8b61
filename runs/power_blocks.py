#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# power_blocks.py  supply power in lock, block by block
# ------------------------------------------------------------------------------
import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import loop, rqbench as rb  # noqa: E402
from benches.rqbench import BLOCKS  # noqa: E402
from meas import edges, loop as lm, wave  # noqa: E402
from runs.corner_header import corners, header  # noqa: E402

# rq_core instances by the block that they belong to; matching dummies count with the block
# whose input they copy
GROUPS = {
    "Xbias": "rq_bias", "Xinb": "rq_inbuf", "Xline": "rq_line",
    "Xpf": "rq_pfd_f", "Xpf_d1": "rq_pfd_f", "Xpf_d2": "rq_pfd_f",
    "Xcf": "rq_cp_f",
    "Xpc": "rq_pfd_c", "Xpc_d1": "rq_pfd_c", "Xpc_d2": "rq_pfd_c",
    "Xlc": "rq_lockctl", "Xcc": "rq_cp_c", "Xlf": "rq_lf",
    "Xdcd": "rq_dcd", "XDd_n": "rq_dcd", "XDd_p": "rq_dcd",
    "Xdiv": "rq_div8", "Xrt": "rq_retime", "Xsmp_d": "clk360 lane dummy",
}


def rail(group):
    return "vdd_" + re.sub(r"\W", "_", group)


def core_by_block(text):
    """rq_core with each block on its own rail: a 0 V source from vdd to vdd_BLOCK, and the
    instance's vdd node on that rail. Every instance must belong to a block."""
    head = next((x for x in rb.logical_lines(text) if x.lower().startswith(".subckt rq_core")),
                None)
    if head is None:
        raise ValueError("no .subckt rq_core")
    lines = {x.split()[0]: x for x in rb.subckt_lines(text)["rq_core"]}
    missing = sorted(n for n in lines if n[0] in "xX" and n not in GROUPS)
    if missing:
        raise ValueError("rq_core instances in no block: " + ", ".join(missing))
    absent = sorted(set(GROUPS) - set(lines))
    if absent:
        raise ValueError("blocks with no rq_core instance: " + ", ".join(absent))
    out = [head]
    for group in dict.fromkeys(GROUPS.values()):
        out.append(f"Vp_{rail(group)[4:]} vdd {rail(group)} 0")
    for name, line in lines.items():
        words = line.split()
        if name not in GROUPS:
            out.append(line)
            continue
        out.append(" ".join([words[0]] + [rail(GROUPS[name]) if w == "vdd" else w
                                          for w in words[1:]]))
    out.append(".ends rq_core")

    # the subcircuits after rq_core (sampler load) stay as they are
    tail = text[text.lower().index(".ends rq_core") + len(".ends rq_core"):]
    return "\n".join(out) + "\n" + tail


def probe(group):
    return f"i(v.xcore.vp_{rail(group)[4:]})"


def block_power(w, vdd, t_start, t_stop):
    """{block: mW} over the window, and the total from the deck's own supply."""
    t = w["time"]
    out = {g: -lm.power(t, vdd, w[probe(g)], t_start, t_stop) * 1e3
           for g in dict.fromkeys(GROUPS.values())}
    total = lm.power(t, vdd, w["i(vdd)"], t_start, t_stop) * 1e3
    return out, total


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt", choices=list(corners()))
    ap.add_argument("--line", type=pathlib.Path, default=ROOT / "build/merged/rq_line.spice")
    ap.add_argument("--cycles", type=int, default=loop.N_CYCLES)
    ap.add_argument("--dir", default="/tmp/rq_power")
    a = ap.parse_args()

    run = pathlib.Path(a.dir).resolve()
    run.mkdir(parents=True, exist_ok=True)
    parts = [a.line.read_text()] + [(ROOT / "spice" / f"{b}.spice").read_text()
                                    for b in BLOCKS if b != "rq_line"]
    (run / "cells.spice").write_text("\n".join(parts) + "\n")
    (run / "header.spice").write_text(header(a.corner))
    core = run / "rq_core_by_block.spice"
    core.write_text(core_by_block(rb.CORE.read_text()))
    c = corners()[a.corner]
    os.environ.update(SIGNOFF_HEADER=str(run / "header.spice"),
                      SIGNOFF_NETLIST=str(run / "cells.spice"), SIGNOFF_DIR=str(run),
                      SIGNOFF_CORNER=a.corner, SIGNOFF_VDD=str(c["vdd"]),
                      SIGNOFF_TEMP=str(c["temp"]), SIGNOFF_SEED="")
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip()
    print(f"commit {head}; {a.corner}; rq_line from {a.line}; run folder {run}", flush=True)

    try:
        env = rb.Env()
        rb.check_transistor_cells((run / "cells.spice").read_text())
        band, _, v_start = loop.line_run(env)
        rb.CORE = core
        loop.LOOP_WAVES += [probe(g) for g in dict.fromkeys(GROUPS.values())]
        vvp = loop.compile_rtl(env.dir)
        deck = env.dir / "loop.cir"
        deck.write_text(loop.loop_deck(env, band, v_start, vvp, cycles=a.cycles))
        rb.run_ngspice(deck, env.dir / "loop.log", timeout=3600)
        w = wave.load(env.dir / "loop.txt", ["v(clk0)", "v(locked)", "i(vdd)"]
                      + [probe(g) for g in dict.fromkeys(GROUPS.values())])
        r0 = edges.crossings(w["time"], w["v(clk0)"], env.vdd / 2, rising=True)
        if len(r0) < loop.WINDOW + 1 or w["v(locked)"][-1] < env.vdd / 2:
            raise rb.BenchError("the loop was not in lock over the last window")
        blocks, total = block_power(w, env.vdd, r0[-loop.WINDOW - 1], r0[-1])
    except (rb.BenchError, ValueError) as exc:
        rb.fail(str(exc))

    print(f"power in lock over the last {loop.WINDOW} cycles, band {band}, {a.corner}:")
    for g, p in sorted(blocks.items(), key=lambda x: -x[1]):
        print(f"  {g:18s} {p:7.3f} mW")
    print(f"  {'sum of blocks':18s} {sum(blocks.values()):7.3f} mW")
    print(f"  {'supply':18s} {total:7.3f} mW")
    if not np.isclose(sum(blocks.values()), total, rtol=1e-3):
        sys.exit("the blocks do not add up to the supply's power")


if __name__ == "__main__":
    main()
