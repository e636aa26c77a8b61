#------------------------------------------------------------------------------
# test_rtl.py  rq_ctl testbench, lint, synthesis and d_cosim smoke run
#------------------------------------------------------------------------------
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORE = ROOT / "rtl" / "rq_ctl.sv"
COSIM = ROOT / "rtl" / "rq_ctl_cosim.sv"
TB = ROOT / "tests" / "rtl" / "tb_rq_ctl.sv"
SMOKE = ROOT / "tests" / "cases" / "cosim_smoke.cir"

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")


def _run(cmd, cwd, timeout):
    return subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout)


def _iverilog(out, top, sources, cwd):
    r = _run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(out)] + [str(s) for s in sources],
             cwd, 120)
    msgs = (r.stdout + r.stderr).strip()
    assert r.returncode == 0, f"iverilog failed:\n{msgs}"
    assert msgs == "", f"iverilog printed messages:\n{msgs}"


def test_tb_rq_ctl(tmp_path):
    vvp = tmp_path / "tb_rq_ctl.vvp"
    _iverilog(vvp, "tb_rq_ctl", [TB, CORE], tmp_path)
    r = _run(["vvp", "-n", str(vvp)], tmp_path, 300)
    out = r.stdout + r.stderr
    assert r.returncode == 0, f"vvp exit {r.returncode}:\n{out}"
    bad = [l for l in out.splitlines()
           if l.startswith("FAIL") or "X/Z" in l or "ERROR" in l.upper().split(":")[0]]
    assert not bad, "bench reported:\n" + "\n".join(bad)
    summ = [SUMMARY.match(l.strip()) for l in out.splitlines()]
    summ = [m for m in summ if m]
    assert len(summ) == 1, f"no single summary line:\n{out}"
    passed, failed = int(summ[0].group(1)), int(summ[0].group(2))
    assert failed == 0 and passed > 0, f"{passed} passed, {failed} failed:\n{out}"


def test_cosim_wrapper_builds(tmp_path):
    _iverilog(tmp_path / "rq_ctl_cosim.vvp", "rq_ctl_cosim", [CORE, COSIM], tmp_path)


def test_rq_ctl_lint(tmp_path):
    r = _run(["verilator", "--lint-only", "-Wall", str(CORE)], tmp_path, 120)
    assert r.returncode == 0, f"verilator lint failed:\n{r.stdout}{r.stderr}"
    warn = [l for l in (r.stdout + r.stderr).splitlines() if l.startswith("%")]
    assert not warn, "verilator:\n" + "\n".join(warn)


def test_rq_ctl_synth(tmp_path):
    r = _run(["yosys", "-p", f"read_slang {CORE}; synth -top rq_ctl; stat"], tmp_path, 120)
    out = r.stdout + r.stderr
    assert r.returncode == 0, f"yosys failed:\n{out}"
    cells = re.search(r"^\s+(\d+) cells$", out, re.M)
    assert cells and int(cells.group(1)) > 100, f"no cell count:\n{out}"


def _vcd_unknowns(text):
    """Count value changes to x or z in a VCD body (scalar lines '1!', vector lines 'b0101 !')."""
    body = text.split("$enddefinitions", 1)[1]
    n = 0
    for line in body.splitlines():
        line = line.strip()
        if not line or line[0] in "#$":
            continue
        if line[0] in "bB":
            val = line.split()[0][1:]
        elif line[0] in "01xXzZ":
            val = line[0]
        else:
            continue
        if any(c in "xXzZ" for c in val):
            n += 1
    return n


def test_cosim_smoke(tmp_path):
    assert shutil.which("ngspice"), "ngspice not found"
    vvp = tmp_path / "build" / "rtl" / "rq_ctl_cosim.vvp"
    vvp.parent.mkdir(parents=True)
    _iverilog(vvp, "rq_ctl_cosim", [CORE, COSIM], tmp_path)
    deck = tmp_path / "cosim_smoke.cir"
    shutil.copy(SMOKE, deck)
    r = _run(["ngspice", "-b", deck.name], tmp_path, 600)
    out = r.stdout + r.stderr
    assert r.returncode == 0, f"ngspice exit {r.returncode}:\n{out[-3000:]}"
    for pat in ("d_cosim failed", "mismatched", "Cannot open", "Icarus shim failed",
                "time reversal"):
        assert pat not in out, f"ngspice reported '{pat}':\n{out[-3000:]}"
    assert not [l for l in out.splitlines() if l.startswith("FAIL")], out[-3000:]
    m_chk = re.search(r"cosim_smoke checks = (\d+)", out)
    m_fail = re.search(r"cosim_smoke failed = (\d+)", out)
    assert m_chk and m_fail, f"no check summary:\n{out[-3000:]}"
    assert int(m_chk.group(1)) == 5 and int(m_fail.group(1)) == 0, out[-3000:]
    vcd = tmp_path / "cosim_smoke.vcd"
    assert vcd.exists(), "no VCD written"
    text = vcd.read_text()
    assert "d_locked" in text and "$enddefinitions" in text, "VCD incomplete"
    assert _vcd_unknowns(text) == 0, "x or z on a d_cosim output"
