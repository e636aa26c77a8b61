#!/usr/bin/env python3
#------------------------------------------------------------------------------
# vctlp_pole.py  vctl to vctlp pole of the line, design time
#------------------------------------------------------------------------------
"""vctl -> vctlp pole and peaking of rq_line held at DC, one corner (schematic, design time)."""
import argparse
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "runs"))
import corner_header  # noqa: E402
sys.path.insert(0, str(ROOT))
from benches import rqbench as rb  # noqa: E402
from benches.model import pole  # noqa: E402

POINTS = [round(0.3 + 0.1 * i, 2) for i in range(12)]


def deck(corner, spice, points, temp=None):
    c = corner_header.corners()[corner]
    hdr = corner_header.header(corner)
    if temp is not None:
        hdr = "\n".join(f".temp {temp}" if line.startswith(".temp ") else line
                        for line in hdr.splitlines()) + "\n"
    lines = [f"* vctlp_pole: corner {corner}", hdr, f".include {spice}",
             f"Vdd vdd 0 {c['vdd']}", "Vctl vctl 0 0.9 ac 1", "Vpre pre 0 0", "Vb0 b0 0 0",
             "Vb1 b1 0 0", "Xln vdd 0 pre vctl b0 b1 c0 c90 c180 c270 c360 rq_line",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for i, x in enumerate(points):
        lines += [f"alter vctl dc={x}", "op", f"wrdata op_{i}.txt v(xln.vctlp) i(vdd)",
                  "ac dec 40 1meg 10g", f"wrdata ac_{i}.txt vm(xln.vctlp)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def peaking(path):
    """Largest |vctlp / vctl| over its DC value: 1 for a clean pole, above it where the loop rings."""
    w = np.loadtxt(path, skiprows=1)
    if w.ndim != 2 or w.shape[0] < 10 or not np.all(np.isfinite(w)) or w[0, 1] <= 0:
        raise rb.BenchError(f"{path.name}: no usable ac response")
    return float(np.max(w[:, 1]) / w[0, 1])


def operating_point(path):
    """vctlp (V) and the supply current (A, drawn as positive)."""
    w = np.loadtxt(path, skiprows=1, ndmin=2)
    if w.shape[0] != 1 or w.shape[1] != 3 or not np.all(np.isfinite(w)):
        raise rb.BenchError(f"{path.name}: no operating point")
    return float(w[0, 1]), float(-w[0, 2])


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", default="tt", choices=list(corner_header.corners()))
    ap.add_argument("--temp", type=float, default=None, help="in place of the corner's own")
    ap.add_argument("--spice", default=str(ROOT / "spice/rq_line.spice"))
    ap.add_argument("--run", required=True, help="run folder")
    a = ap.parse_args()
    run = pathlib.Path(a.run)
    run.mkdir(parents=True, exist_ok=True)
    path = run / "pole.cir"
    path.write_text(deck(a.corner, pathlib.Path(a.spice).resolve(), POINTS, a.temp))
    rb.run_ngspice(path, run / "pole.log", timeout=600)

    print("vctl (V)  vctlp (V)  supply (uA)  pole (MHz)  peaking")
    for i, x in enumerate(POINTS):
        vp, current = operating_point(run / f"op_{i}.txt")
        tau = pole(run / f"ac_{i}.txt")
        peak = peaking(run / f"ac_{i}.txt")

        # where vctlp does not follow, feed-through dominates and neither figure means anything
        f3 = f"{1 / (2 * math.pi * tau) / 1e6:10.0f}" if tau else "         -"
        pk = f"{peak:7.2f}" if tau else "      -"
        print(f"{x:8.2f}  {vp:9.3f}  {current * 1e6:11.0f}  {f3}  {pk}")


if __name__ == "__main__":
    main()
