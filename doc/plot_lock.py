#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_lock.py  lock transient of a loop run, small PNG
# ------------------------------------------------------------------------------
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from benches.loop import T  # noqa: E402
from meas import edges, loop as lm, wave  # noqa: E402


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_lock.py RUN_FOLDER OUT.png 'caption: bench, corner, commit'")
    run, out, caption = pathlib.Path(sys.argv[1]), sys.argv[2], sys.argv[3]
    w = wave.load(run / "loop.txt", ["v(clk0)", "v(xcore.clk360)", "v(xcore.vctl)",
                                     "v(xcore.pfd_en)", "v(locked)"])
    t = w["time"]
    vdd = max(w["v(clk0)"])
    start = edges.crossings(t, w["v(xcore.pfd_en)"], vdd / 2)[0]
    r0 = edges.crossings(t, w["v(clk0)"], vdd / 2)
    r360 = edges.crossings(t, w["v(xcore.clk360)"], vdd / 2)
    r360 = r360[r360 > start]
    e = lm.phase_error(r0, r360, T) * 1e12
    lock = edges.crossings(t, w["v(locked)"], vdd / 2)
    fig, ax = plt.subplots(2, 1, figsize=(6, 4), sharex=True, dpi=100)
    ax[0].plot(range(len(e)), e, lw=1)
    ax[0].axhline(0, color="k", lw=0.5)
    ax[0].set_ylabel("phase error, ps")
    ax[1].plot((t[t > start] - start) / T, w["v(xcore.vctl)"][t > start], lw=1)
    ax[1].set_ylabel("vctl, V")
    ax[1].set_xlabel("reference cycles after the PFDs are released")
    if len(lock):
        for a in ax:
            a.axvline((lock[0] - start) / T, color="g", lw=0.8, ls="--")
    ax[0].set_title(caption, fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main()
