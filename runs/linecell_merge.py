#!/usr/bin/env python3
#------------------------------------------------------------------------------
# linecell_merge.py  linecell on Magic's and the merged netlist
#------------------------------------------------------------------------------
"""linecell at tt, at every temperature of its rows, on Magic's netlist and on the merged one,
side by side. Fails where f_high or f_low differ by more than 0.5 %."""
import argparse
import csv
import os
import pathlib
import subprocess
import sys
import threading
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLISTS = {"magic": "build/magic/rq_line.spice", "merged": "build/merged/rq_line.spice"}
FIGURES = {"line_alone_high": "f_high_mhz", "line_alone_low": "f_low_mhz"}
TOLERANCE = 0.005


class CompareError(Exception):
    pass


def read_values(path):
    """{(figure, where): value} from a spec/values.csv of signoff."""
    if not path.is_file():
        raise CompareError(f"missing {path}")
    out = {}
    with path.open() as f:
        rows = list(csv.DictReader(f))
    if not rows:
        raise CompareError(f"{path} holds no rows")
    for row in rows:
        try:
            name, where, value = row["row"], row["where"], float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise CompareError(f"{path}: unreadable row {row}") from None
        if name in FIGURES:
            out[(FIGURES[name], where)] = value
    return out


def compare(magic, merged, tolerance=TOLERANCE):
    """Rows (figure, where, magic, merged, difference) and the rows over the tolerance."""
    if set(magic) != set(merged):
        raise CompareError("the runs differ in their points: "
                           f"{sorted(set(magic) ^ set(merged))}")
    if not magic:
        raise CompareError("no f_high or f_low in either run")
    rows, over = [], []
    for key in sorted(magic):
        a, b = magic[key], merged[key]
        if a <= 0:
            raise CompareError(f"{key}: {a} MHz on Magic's netlist")
        d = (b - a) / a
        rows.append((key[0], key[1], a, b, d))
        if abs(d) > tolerance:
            over.append(rows[-1])
    return rows, over


def run(netlist, out):
    cmd = ["signoff", "sim", "signoff/rq_line.toml", "linecell", "--corner", "tt", "-j", "1",
           "--out", str(out), "-D", f"line_netlist={netlist}"]
    log = open(out.with_suffix(".log"), "w")
    start = time.time()
    proc = subprocess.Popen(cmd, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    return proc, log, start


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", type=pathlib.Path, default=pathlib.Path("/tmp/rq_linecell_merge"))
    ap.add_argument("--out", type=pathlib.Path, help="file for the table")
    a = ap.parse_args(argv)
    a.dir.mkdir(parents=True, exist_ok=True)

    for name, netlist in NETLISTS.items():
        if not (ROOT / netlist).is_file():
            print(f"FAILED: missing {netlist} (make layout)", file=sys.stderr)
            return 1
    procs = {name: run(netlist, a.dir / name) for name, netlist in NETLISTS.items()}
    cpu, wall, failed = {}, {}, []

    def reap(name):
        proc, log, start = procs[name]
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
        log.close()
        wall[name] = time.time() - start
        cpu[name] = usage.ru_utime + usage.ru_stime
        if proc.returncode != 0:
            failed.append(f"{name} run exited {proc.returncode} ({a.dir / name}.log)")

    waiters = [threading.Thread(target=reap, args=(name,)) for name in procs]
    for t in waiters:
        t.start()
    for t in waiters:
        t.join()
    if failed:
        print("FAILED: " + "; ".join(failed), file=sys.stderr)
        return 1

    try:
        values = {n: read_values(a.dir / n / "spec" / "values.csv") for n in NETLISTS}
        rows, over = compare(values["magic"], values["merged"])
    except CompareError as e:
        print(f"FAILED: {e}", file=sys.stderr)
        return 1

    lines = ["linecell at tt, Magic's netlist against the merged one (extracted, "
             f"{NETLISTS['magic']} and {NETLISTS['merged']})", "",
             "| figure | where | Magic (MHz) | merged (MHz) | difference |",
             "|---|---|---|---|---|"]
    lines += [f"| {f} | {w} | {x:.1f} | {y:.1f} | {d * 100:+.2f} % |" for f, w, x, y, d in rows]
    lines += ["", "| netlist | CPU (s) | wall (s) |", "|---|---|---|"]
    lines += [f"| {n} | {cpu[n]:.1f} | {wall[n]:.1f} |" for n in NETLISTS]
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if a.out:
        a.out.parent.mkdir(parents=True, exist_ok=True)
        a.out.write_text(text)
    if over:
        print("FAILED: over 0.5 %: " + ", ".join(f"{f} {w}" for f, w, *_ in over), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
