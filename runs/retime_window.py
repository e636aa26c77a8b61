#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# retime_window.py  lock-window samplers of rq_retime at fixed offsets
# ------------------------------------------------------------------------------
import argparse
import os
import pathlib
import subprocess
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from runs import r3r6_retime as rt  # noqa: E402

OFFSETS_PS = (0, 15, -15, 40, -40)


def delta_w(hdr, vdd, T, sign, workdir, steps):
    """Largest offset of the given sign that still reads in-window, by bisection over 0..60 ps."""
    count = iter(range(10 ** 6))

    def inwin_at(x):
        name = f"bisect_{'p' if sign > 0 else 'm'}{next(count)}"
        return rt.window_case(hdr, vdd, T, sign * x, workdir, name, edges=(5,))[0]
    return rt.bisect(inwin_at, 0.0, 60e-12, 1, steps=steps)


def main(argv=None):
    ap = argparse.ArgumentParser(description="rq_retime lock-window samplers at fixed offsets")
    ap.add_argument("corner")
    ap.add_argument("--header", help="model header file instead of runs/corner_header.py CORNER")
    ap.add_argument("--block", help="rq_retime netlist instead of spice/rq_retime.spice")
    ap.add_argument("--freq", type=float, default=600e6)
    ap.add_argument("--bisect", type=int, default=8, metavar="STEPS",
                    help="bisection steps for delta_w on each side (0: none)")
    ap.add_argument("--keep", help="directory for decks and logs (default: a temporary one)")
    a = ap.parse_args(argv)
    if a.block:
        rt.BLOCK = pathlib.Path(a.block).resolve()
    res = {}
    try:
        hdr = rt.header_text(a.corner, a.header)
        vdd = rt.vdd_of(hdr)
        T = 1 / a.freq
        with tempfile.TemporaryDirectory(prefix="retime_window_") as tmp:
            wd = a.keep or tmp
            os.makedirs(wd, exist_ok=True)
            for e in OFFSETS_PS:
                res.update(rt.case_window(hdr, vdd, T, e, wd))
            if a.bisect:
                res["delta_w_pos_ps"] = delta_w(hdr, vdd, T, +1, wd, a.bisect) * 1e12
                res["delta_w_neg_ps"] = delta_w(hdr, vdd, T, -1, wd, a.bisect) * 1e12
    except (rt.BenchError, subprocess.TimeoutExpired) as err:
        print("FAILED: " + str(err).replace("=", ":"), file=sys.stderr)
        return 1
    print(f"corner {a.corner}, vdd {vdd} V, f {a.freq / 1e6:g} MHz")
    for k, v in res.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
