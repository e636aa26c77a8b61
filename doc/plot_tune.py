#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_tune.py  tuning curves of the line by band, small PNG
# ------------------------------------------------------------------------------
import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from benches.loop import VCTL_POINTS  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold"]
LINE = re.compile(r"^line delay band (\d), ps stage by stage at vctl [\d.]+ to [\d.]+ V:(.*)$")


def curves(log):
    """{band: [(vctl, lock MHz)]} from the loop bench's printed line run; a lost point is
    left out. Every band must be there, with one entry a vctl point."""
    vctl = sorted(VCTL_POINTS)
    out = {}
    for line in log.splitlines():
        m = LINE.match(line.strip())
        if not m:
            continue
        cells = m.group(2).split()
        if len(cells) != len(vctl):
            raise ValueError(f"band {m.group(1)}: {len(cells)} points, not {len(vctl)}")
        points = []
        for v, c in zip(vctl, cells):
            if c == "lost":
                continue
            delay = float(c)
            if not delay > 0:
                raise ValueError(f"band {m.group(1)}: delay {c} ps")
            points.append((v, 1e6 / delay))
        out[int(m.group(1))] = points
    if sorted(out) != [0, 1, 2, 3]:
        raise ValueError(f"bands {sorted(out)} in the log, not 0 to 3")
    return out


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_tune.py LOOP_RUNS OUT.png 'caption: bench, commit'")
    runs, out, caption = pathlib.Path(sys.argv[1]), sys.argv[2], sys.argv[3]
    fig, axes = plt.subplots(1, 3, figsize=(8, 3), sharey=True, dpi=100)
    for ax, corner in zip(axes, CORNERS):
        for band, points in curves((runs / corner / "command.log").read_text()).items():
            ax.plot([p[0] for p in points], [p[1] for p in points], marker=".", lw=1,
                    label=f"band {band}")
        ax.axhspan(400, 700, color="0.9", zorder=0)
        ax.set_title(corner, fontsize=9)
        ax.set_xlabel("vctl, V")
    axes[0].set_ylabel("lock frequency, MHz")
    axes[0].legend(fontsize=7)
    fig.suptitle(caption, fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main()
