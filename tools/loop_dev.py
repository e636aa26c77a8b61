#!/usr/bin/env python3
"""Design-time runs of the loop bench with some blocks behavioural (sim/behav/rq_behav.spice).

The loop was closed first on behavioural blocks and then each block was swapped for its
transistor netlist, one at a time. This script makes the mixed cell file, a corner header and the
environment that signoff would give, and runs benches/loop.py in a run folder under /tmp.
Not a sign-off: the bench is told (RQ_DEV_BEHAV=1) that behavioural blocks are allowed.

    python3 tools/loop_dev.py --corner tt --transistors rq_line rq_inbuf rq_tapbuf
    python3 tools/loop_dev.py --corner tt --all-transistors
"""
import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches.rqbench import BLOCKS  # noqa: E402
from tools.corner_header import corners, header  # noqa: E402


def split_subckts(text):
    """{name: text} of each .subckt ... .ends, and the lines outside them."""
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


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt", choices=list(corners()))
    ap.add_argument("--transistors", nargs="*", default=[])
    ap.add_argument("--all-transistors", action="store_true")
    ap.add_argument("--cycles", type=int, default=None)
    ap.add_argument("--dir", default=None)
    a = ap.parse_args()
    tr = set(BLOCKS if a.all_transistors else a.transistors)
    unknown = tr - set(BLOCKS)
    if unknown:
        sys.exit(f"unknown blocks: {sorted(unknown)}")
    behav, glue = split_subckts((ROOT / "sim/behav/rq_behav.spice").read_text())
    parts = [glue, behav["bh_half"], behav["bh_stage"]]
    for b in BLOCKS:
        if b in tr:
            parts.append((ROOT / "spice" / f"{b}.spice").read_text())
        else:
            parts.append(behav[b])
    run = pathlib.Path(a.dir or f"/tmp/loop_dev/{a.corner}_{len(tr)}")
    run.mkdir(parents=True, exist_ok=True)
    (run / "cells.spice").write_text("\n".join(parts) + "\n")
    (run / "header.spice").write_text(header(a.corner))
    c = corners()[a.corner]
    env = dict(os.environ, SIGNOFF_HEADER=str(run / "header.spice"),
               SIGNOFF_NETLIST=str(run / "cells.spice"), SIGNOFF_DIR=str(run),
               SIGNOFF_CORNER=a.corner, SIGNOFF_VDD=str(c["vdd"]), SIGNOFF_TEMP=str(c["temp"]),
               SIGNOFF_SEED="")
    if tr != set(BLOCKS):
        env["RQ_DEV_BEHAV"] = "1"
    if a.cycles:
        env["RQ_LOOP_CYCLES"] = str(a.cycles)
    print(f"transistor blocks: {sorted(tr) or 'none'}; run folder {run}", flush=True)
    sys.exit(subprocess.call([sys.executable, str(ROOT / "benches/loop.py")], env=env, cwd=ROOT))


if __name__ == "__main__":
    main()
