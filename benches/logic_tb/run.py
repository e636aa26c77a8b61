#!/usr/bin/env python3
#------------------------------------------------------------------------------
# run.py  builds rq_ctl in Icarus and runs the cocotb logic bench
#------------------------------------------------------------------------------
import argparse
import json
import os
import pathlib
import sys

sys.dont_write_bytecode = True

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
SOURCES = [ROOT / "rtl" / "rq_ctl.sv"]


class RunError(RuntimeError):
    """The simulation could not run or did not finish."""


def run(mode, work, fit=None, f_ref=None):
    """Build and run one mode ('suite' or 'cold_start') in work; return the bench's results."""
    from cocotb_tools.runner import get_results, get_runner

    work = pathlib.Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    result = work / "logic_results.json"
    if result.exists():
        result.unlink()
    env = {"RQ_MODE": mode, "RQ_RESULT": str(result), "PYTHONDONTWRITEBYTECODE": "1"}
    if fit is not None:
        env["RQ_FIT"] = str(pathlib.Path(fit).resolve())
        env["RQ_FREF"] = repr(float(f_ref))
    log = work / "cocotb.log"
    runner = get_runner("icarus")
    # the runner hands sys.path to the simulator's Python as PYTHONPATH
    saved_path = list(sys.path)
    sys.path[:0] = [str(HERE), str(ROOT)]
    sys.stdout.flush()
    sys.stderr.flush()
    with open(log, "w") as fh:
        saved = os.dup(1), os.dup(2)
        os.dup2(fh.fileno(), 1)
        os.dup2(fh.fileno(), 2)
        try:
            runner.build(sources=[str(s) for s in SOURCES], hdl_toplevel="rq_ctl",
                         build_dir=str(work / "sim_build"), timescale=("1ns", "1ps"),
                         always=True)
            xml = runner.test(hdl_toplevel="rq_ctl", test_module="test_logic",
                              build_dir=str(work / "sim_build"), test_dir=str(work),
                              extra_env=env, seed=1, results_xml=str(work / "results.xml"))
        except (SystemExit, Exception) as exc:  # the runner exits on a build failure
            raise RunError(f"cocotb run failed ({exc}); see {log}") from exc
        finally:
            sys.path[:] = saved_path
            sys.stdout.flush()
            sys.stderr.flush()
            os.dup2(saved[0], 1)
            os.dup2(saved[1], 2)
            os.close(saved[0])
            os.close(saved[1])
    tests, failed = get_results(xml)
    if tests != 1 or failed:
        raise RunError(f"cocotb: {failed} of {tests} tests failed; see {log}")
    try:
        out = json.loads(result.read_text())
    except (OSError, ValueError) as exc:
        raise RunError(f"no results from the bench: {exc}") from exc
    if not out.get("complete") or not out.get("checks"):
        raise RunError("the bench did not finish")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description="rq_ctl against the loop model in cocotb")
    ap.add_argument("mode", choices=["cold_start", "suite"])
    ap.add_argument("--fit", help="fitted corner (JSON), for cold_start")
    ap.add_argument("--fref", type=float, default=400e6)
    ap.add_argument("--work", required=True, help="run folder, outside the repository")
    args = ap.parse_args(argv)
    if args.mode == "cold_start" and not args.fit:
        ap.error("cold_start needs --fit")
    try:
        if args.fit:
            from model import Fit
            Fit.from_json(args.fit)
        out = run(args.mode, args.work, args.fit, args.fref)
    except Exception as exc:
        print(f"FAILED: {exc}", file=sys.stderr)
        return 1
    misses = [c for c in out["checks"] if not c[2]]
    for case, name, _, detail in misses:
        print(f"miss: {case}: {name} ({detail})")
    if args.mode == "cold_start":
        if "cold_start_us" not in out["figures"]:
            print("FAILED: no lock from cold start", file=sys.stderr)
            return 1
        print(f"cold_start_us = {out['figures']['cold_start_us']:.4g}")
        return 0
    print(f"checks: {len(out['checks'])}, misses: {len(misses)}")
    return 0


if __name__ == "__main__":
    sys.path.insert(0, str(ROOT))
    sys.exit(main())
