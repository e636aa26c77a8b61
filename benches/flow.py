#!/usr/bin/env python3
#------------------------------------------------------------------------------
# flow.py  command bench: rq_ctl through the stock flow
#------------------------------------------------------------------------------
import argparse
import os
import pathlib
import re
import subprocess
import sys

sys.dont_write_bytecode = True
ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import orfs  # noqa: E402

DESIGN = ROOT / "flow" / "rq_ctl"
THREADS = 2
KIT_HD = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" \
    / "sky130_fd_sc_hd"
TT_LIB = KIT_HD / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_MODELS = [KIT_HD / "verilog" / "primitives.v", KIT_HD / "verilog" / "sky130_fd_sc_hd.v"]
LOCK_RESULT = re.compile(r"^RESULT locked_cycles (\d+) of (\d+) band (\d+)$", re.M)


class FlowError(RuntimeError):
    """A step of the flow or of the power run failed."""


def run(cmd, log, cwd, env=None, timeout=600):
    with open(log, "w") as fh:
        try:
            p = subprocess.run(cmd, cwd=cwd, env=env, stdout=fh, stderr=subprocess.STDOUT,
                               timeout=timeout)
        except (OSError, subprocess.TimeoutExpired) as exc:
            raise FlowError(f"{cmd[0]}: {exc}; see {log}") from exc
    if p.returncode != 0:
        raise FlowError(f"{cmd[0]} exit {p.returncode}; see {log}")


def folders(work):
    base = work / "orfs"
    tail = pathlib.Path("sky130hd") / "rq_ctl" / "base"
    return {"WORK_HOME": base, "RESULTS_DIR": base / "results" / tail,
            "LOG_DIR": base / "logs" / tail, "REPORTS_DIR": base / "reports" / tail,
            "OBJECTS_DIR": base / "objects" / tail}


# ---- stock flow ----
def place_and_route(work, dirs):
    env = dict(os.environ, TMPDIR="/tmp")
    cmd = ["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
           f"DESIGN_CONFIG={DESIGN / 'config.mk'}", f"NUM_CORES={THREADS}"]
    cmd += [f"{k}={v}" for k, v in dirs.items()]
    run(cmd, work / "flow.log", work, env, timeout=1800)


# ---- switching activity in lock ----
def lock_activity(work, dirs):
    vvp = work / "lock_tb.vvp"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "lock_tb", "-o",
         str(vvp), str(DESIGN / "lock_tb.sv"), str(dirs["RESULTS_DIR"] / "6_final.v")]
        + [str(f) for f in CELL_MODELS], work / "lock_build.log", work)
    run(["vvp", "-n", str(vvp)], work / "lock_run.log", work)
    m = LOCK_RESULT.findall((work / "lock_run.log").read_text())
    if len(m) != 1:
        raise FlowError("the lock run printed no result")
    held, cycles, band = (int(v) for v in m[0])
    if held != cycles:
        raise FlowError(f"the routed logic held lock {held} of {cycles} cycles")
    print(f"lock run: locked in band {band} for all {cycles} dumped cycles")
    return work / "lock.vcd"


def typical_power(work, dirs, vcd):
    env = dict(os.environ, TT_LIB=str(TT_LIB), RESULTS_DIR=str(dirs["RESULTS_DIR"]),
               LOCK_VCD=str(vcd), REPORT_DIR=str(work))
    for name in ("activity.rpt", "power_tt.rpt"):
        (work / name).unlink(missing_ok=True)
    run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit",
         str(DESIGN / "power.tcl")], work / "power.log", work, env)
    annotated, left = orfs.annotation(orfs.read(work / "activity.rpt"))
    if annotated == 0 or left != 0:
        raise FlowError(f"activity on {annotated} pins, {left} pins without")
    return orfs.power_total(orfs.read(work / "power_tt.rpt"))


# ---- figures from the flow's reports ----
def figures(dirs):
    logs, reports = dirs["LOG_DIR"], dirs["REPORTS_DIR"]
    route = orfs.read(logs / "5_2_route.log")
    drc = orfs.route_drc(route)
    nets, pins = orfs.antenna(route)
    placed = orfs.placement(orfs.read(logs / "3_5_place_dp.log"))
    finish = orfs.read(reports / "6_finish.rpt")
    setup, setup_paths = orfs.worst_slack(finish, "setup")
    hold, hold_paths = orfs.worst_slack(finish, "hold")
    print(f"route DRC {drc}, antenna nets {nets} pins {pins}, placement {placed}")
    for kind, paths in (("setup", setup_paths), ("hold", hold_paths)):
        print(f"{kind} paths: " + ", ".join(f"{c} {s:.2f}" for c, s in paths))
    return drc + nets + placed, setup, hold


def main(argv=None):
    ap = argparse.ArgumentParser(description="rq_ctl through the stock flow")
    ap.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"),
                    help="run folder (signoff's own by default)")
    args = ap.parse_args(argv)
    try:
        if not args.work:
            raise FlowError("no run folder: give --work or run under signoff")
        if "FLOW_HOME" not in os.environ:
            raise FlowError("FLOW_HOME is not set")
        work = pathlib.Path(args.work).resolve()
        if work == ROOT or ROOT in work.parents and "build" not in work.relative_to(ROOT).parts:
            raise FlowError(f"run folder {work} is in the source tree")
        work.mkdir(parents=True, exist_ok=True)
        dirs = folders(work)
        place_and_route(work, dirs)
        violations, setup, hold = figures(dirs)
        power = typical_power(work, dirs, lock_activity(work, dirs))
    except (FlowError, orfs.ReportError) as exc:
        # a quoted report line may hold "name = number", which signoff would read as a figure
        print(f"FAILED: {exc}".replace("=", " "), file=sys.stderr)
        sys.exit(1)
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"logic_power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    main()
