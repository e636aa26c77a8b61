#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_noise.py  clk90 phase noise by source, small PNG
# ------------------------------------------------------------------------------
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def load(path):
    """freq and {column: dBc/Hz} of the noise bench's phase_noise_by_source.txt."""
    lines = [l for l in pathlib.Path(path).read_text().splitlines() if l and not l.startswith("#")]
    head = lines[0].split()
    if head[0] != "freq_hz" or head[-1] != "total":
        raise SystemExit(f"{path}: not the noise bench's spectra")
    data = np.array([l.split() for l in lines[1:]], dtype=float)
    if data.shape[1] != len(head) or data.shape[0] < 2:
        raise SystemExit(f"{path}: garbled rows")
    return data[:, 0], {h: data[:, k] for k, h in enumerate(head) if k}


def by_group(cols):
    """Each source's white and coloured parts added, in dBc/Hz."""
    groups = {}
    for name, l_dbc in cols.items():
        if name == "total":
            continue
        g = name.split(":")[0].replace("_", " ")
        groups[g] = groups.get(g, 0) + 10 ** (l_dbc / 10)
    return {g: 10 * np.log10(p) for g, p in groups.items()}


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_noise.py RUN_FOLDER OUT.png 'caption: bench, corner, commit'")
    run, out, caption = pathlib.Path(sys.argv[1]), sys.argv[2], sys.argv[3]
    f, cols = load(run / "phase_noise_by_source.txt")
    groups = by_group(cols)
    top = sorted(groups, key=lambda g: -np.max(groups[g]))[:6]

    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=90)
    ax.semilogx(f, cols["total"], "k", lw=2, label="total")
    for g in top:
        ax.semilogx(f, groups[g], lw=1.2, label=g)
    ax.set_xlim(f[0], f[-1])
    lo = max(min(np.min(groups[g]) for g in top), np.max(cols["total"]) - 45)
    ax.set_ylim(lo, np.max(cols["total"]) + 5)
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) at clk90 (dBc/Hz)")
    ax.set_title("clk90 phase noise by source, 600 MHz: an estimate", fontsize=10)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.text(0.01, 0.01, caption + "; ISF from charge kicks, .noise at bias points", fontsize=6.5)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    main()
