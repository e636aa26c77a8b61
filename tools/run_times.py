#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_times.py  minutes by bench from a signoff run's folders
# ------------------------------------------------------------------------------
import argparse
import pathlib
import sys


def bench_of(rel):
    """(group, where) of a run folder relative to the run's root: the bench under spec/, or
    'fault NAME (bench)' under faults/NAME/."""
    parts = rel.parts
    if "spec" not in parts:
        raise ValueError(f"{rel}: not under a spec folder")
    k = parts.index("spec")
    if k + 1 >= len(parts):
        raise ValueError(f"{rel}: no bench folder")
    bench = parts[k + 1]
    where = "/".join(parts[k + 2:])
    if parts[0] == "faults":
        return f"fault {parts[1]} ({bench})", where
    return bench, where


def run_minutes(root):
    """{group: [(where, minutes)]}, each run timed from its command.log.cmd to its command.log's
    last write, so the folders must be those of a finished run."""
    root = pathlib.Path(root)
    cmds = sorted(root.rglob("command.log.cmd"))
    if not cmds:
        raise ValueError(f"{root}: no run folder")
    out = {}
    for cmd in cmds:
        log = cmd.with_name("command.log")
        if not log.exists():
            raise ValueError(f"{cmd.parent}: no command.log")
        minutes = (log.stat().st_mtime - cmd.stat().st_mtime) / 60
        if minutes < 0:
            raise ValueError(f"{cmd.parent}: command.log older than its command")
        group, where = bench_of(cmd.parent.relative_to(root))
        out.setdefault(group, []).append((where, minutes))
    return out


def table(groups):
    lines = ["| bench | runs | minutes a run | minutes in all |", "|---|---|---|---|"]
    total = 0.0
    for g in sorted(groups):
        m = [x for _, x in groups[g]]
        total += sum(m)
        span = f"{min(m):.1f}" if len(m) == 1 else f"{min(m):.1f} to {max(m):.1f}"
        lines.append(f"| {g} | {len(m)} | {span} | {sum(m):.1f} |")
    lines.append(f"| all | {sum(len(v) for v in groups.values())} | | {total:.1f} |")
    return "\n".join(lines)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("runs", nargs="+", type=pathlib.Path, help="signoff run folders (build/signoff/NAME)")
    a = ap.parse_args()
    try:
        for r in a.runs:
            print(f"{r}\n\n{table(run_minutes(r))}\n")
    except (OSError, ValueError) as exc:
        sys.exit(f"run_times: {exc}")


if __name__ == "__main__":
    main()
