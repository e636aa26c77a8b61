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
from runs.corner_header import corners, header  # noqa: E402

# a cold start with the band search: duty settle, preset, search, acquisition, lock and window
AUTO_RUN_NS = 1250.0
AUTO_START_V = 1.2

# summary of frequency runs: column, figure and format
SUMMARY = [("MHz", "freq_mhz", "{:.0f}"), ("band", "band", "{:.0f}"), ("lock", "locked", "{:.0f}"),
           ("settle", "settle_cycles", "{:.0f}"), ("overshoot %", "overshoot_pct", "{:.2f}"),
           ("static ps", "static_error_signed_ps", "{:+.2f}"), ("DJ ps", "dj_pp_ps", "{:.2f}"),
           ("power mW", "power_mw", "{:.2f}"), ("cal_fail", "cal_fail", "{:.0f}")]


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


def auto_band_run(env, freq, cycles):
    """The whole loop from reset with the logic's own band search, cycles reference cycles
    at freq."""
    period = 1.0 / freq
    vvp = loop.compile_rtl(env.dir)
    deck = env.dir / "loop.cir"
    deck.write_text(loop.loop_deck(env, 0, AUTO_START_V, vvp, cycles=cycles, freq=freq,
                                   overrides={"auto_band": 1, "warm": 0}))
    print(f"{freq / 1e6:.0f} MHz, {cycles} cycles ({cycles * period * 1e9:.0f} ns)", flush=True)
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
    figs["freq_mhz"] = freq / 1e6
    figs["band"] = band
    figs["vctl_at_release_v"] = float(w["v(xcore.vctl)"][t.searchsorted(t_rel)])
    figs["vctl_final_v"] = float(w["v(xcore.vctl)"][-1])
    figs["cal_fail"] = int(w["v(cal_fail)"][-1] > h)
    for k, val in figs.items():
        print(f"{k} = {val:.6g}")


def revision():
    """Short hash of HEAD, marked dirty where tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True)
    if head.returncode != 0:
        return "unknown"
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD"], cwd=ROOT).returncode != 0
    return head.stdout.strip() + ("-dirty" if dirty else "")


def read_run(text):
    """Figures, commit and failure of one run's printed output."""
    figs, commit, failure = {}, None, None
    for line in text.splitlines():
        w = line.split()
        if len(w) == 3 and w[1] == "=":
            try:
                figs[w[0]] = float(w[2])
            except ValueError as exc:
                raise ValueError(f"garbled figure line: {line!r}") from exc
        elif line.startswith("commit "):
            commit = line.split()[1]
        elif line.startswith("FAILED: "):
            failure = line[len("FAILED: "):].strip()
    if commit is None:
        raise ValueError("no commit line")
    if not figs and failure is None:
        failure = "no figures and no failure line"
    return figs, commit, failure


def summary(paths):
    """A table of the runs, one row a file, and the count of failed runs; a failed run keeps
    its row with its reason."""
    head = [c for c, _, _ in SUMMARY] + ["commit"]
    rows, failed = [], 0
    for path in paths:
        figs, commit, failure = read_run(pathlib.Path(path).read_text())
        if failure is not None:
            rows.append([pathlib.Path(path).stem, f"failed: {failure}", commit])
            failed += 1
            continue
        missing = [k for _, k, _ in SUMMARY if k not in figs]
        if missing:
            raise ValueError(f"{path}: no {', '.join(missing)}")
        rows.append([fmt.format(figs[k]) for _, k, fmt in SUMMARY] + [commit])
    full = [head] + [r for r in rows if len(r) == len(head)]
    width = [max(len(r[i]) for r in full) for i in range(len(head))]
    lines = []
    for r in [head] + rows:
        if len(r) == len(head):
            lines.append("  ".join(x.rjust(width[i]) for i, x in enumerate(r)))
        else:
            lines.append("  ".join(r))
    return "\n".join(lines), failed


def main():
    if sys.argv[1:2] == ["--summary"]:
        try:
            text, failed = summary(sys.argv[2:])
        except (OSError, ValueError) as exc:
            sys.exit(f"summary: {exc}")
        print(text)
        sys.exit(1 if failed else 0)
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt", choices=list(corners()))
    ap.add_argument("--transistors", nargs="*", default=[])
    ap.add_argument("--all-transistors", action="store_true")
    ap.add_argument("--cycles", type=int, default=None,
                    help="run length in reference cycles; with --auto-band it replaces --ns")
    ap.add_argument("--freq", type=float, default=loop.F_REF)
    ap.add_argument("--auto-band", action="store_true",
                    help="cold start with the logic's band search instead of the bench's band")
    ap.add_argument("--ns", type=float, default=AUTO_RUN_NS, help="run length with --auto-band")
    ap.add_argument("--dir", default=None)
    ap.add_argument("--line", type=pathlib.Path, default=None,
                    help="rq_line netlist in place of the schematic, such as the merged "
                         "extraction build/merged/rq_line.spice")
    a = ap.parse_args()
    tr = set(BLOCKS if a.all_transistors else a.transistors)
    unknown = tr - set(BLOCKS)
    if unknown:
        sys.exit(f"unknown blocks: {sorted(unknown)}")
    if a.line and "rq_line" not in tr:
        sys.exit("--line needs rq_line among the transistor blocks")

    # cells: transistor netlists where asked, behavioural stand-ins elsewhere
    behav, glue = split_subckts((ROOT / "runs/rq_behav.spice").read_text())
    parts = [glue, behav["bh_half"], behav["bh_stage"]]
    for b in BLOCKS:
        if b == "rq_line" and a.line:
            parts.append(a.line.read_text())
        else:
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
    if a.line:
        print(f"rq_line from {a.line}", flush=True)
    print(f"commit {revision()}", flush=True)

    if a.auto_band or a.freq != loop.F_REF:
        if not a.auto_band:
            sys.exit("another frequency needs --auto-band: the bench's own band choice is at 600 MHz")
        try:
            e = rb.Env(env)
            if tr == set(BLOCKS):
                rb.check_transistor_cells((run / "cells.spice").read_text())
            cycles = a.cycles or math.ceil(a.ns * 1e-9 * a.freq)
            auto_band_run(e, a.freq, cycles)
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
