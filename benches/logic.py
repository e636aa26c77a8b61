#!/usr/bin/env python3
#------------------------------------------------------------------------------
# logic.py  command bench: logic around the model, and reset test
#------------------------------------------------------------------------------
import pathlib
import re
import subprocess
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "logic_tb"))

from benches import rqbench as rb  # noqa: E402
import run as cocotb_run  # noqa: E402

RESET_TB = rb.ROOT / "benches" / "logic_tb" / "tb_reset.sv"
RTL = [rb.ROOT / "rtl" / "rq_ctl.sv", rb.ROOT / "rtl" / "rq_ctl_cosim.sv"]
RESULT = re.compile(r"^RESULT reset_unknowns (\d+) samples (\d+)$", re.M)


def reset_test(work):
    """Unknown output bits seen after reset in Icarus; raises when the test cannot run."""
    vvp = work / "tb_reset.vvp"
    p = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tb_reset", "-o", str(vvp),
                        str(RESET_TB)] + [str(f) for f in RTL],
                       capture_output=True, text=True, timeout=120)
    if p.returncode != 0 or (p.stdout + p.stderr).strip():
        raise rb.BenchError("iverilog on the reset test: " + (p.stdout + p.stderr).strip())
    p = subprocess.run(["vvp", "-n", str(vvp)], cwd=work, capture_output=True, text=True,
                       timeout=300)
    (work / "tb_reset.log").write_text(p.stdout + p.stderr)
    m = RESULT.findall(p.stdout)
    if p.returncode != 0 or len(m) != 1 or int(m[0][1]) == 0:
        raise rb.BenchError(f"the reset test did not finish (exit {p.returncode})")
    for line in p.stdout.splitlines():
        if line.startswith("unknown output bits"):
            print("reset test: " + line.replace("=", " "))
    return int(m[0][0])


def main():
    try:
        env = rb.Env()
        unknowns = reset_test(env.dir)
        out = cocotb_run.run("suite", env.dir / "cocotb")
    except (rb.BenchError, cocotb_run.RunError, OSError, subprocess.SubprocessError) as exc:
        rb.fail(str(exc))
    misses = [c for c in out["checks"] if not c[2]]
    for case, name, _, detail in misses:
        print(f"miss: {case}: {name} ({detail})".replace("=", " "))
    for name, value in sorted(out["figures"].items()):
        print(f"note: {name} {value:.3f}")
    print(f"logic bench: {len(out['checks'])} checks")
    print(f"failures = {len(misses)}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
