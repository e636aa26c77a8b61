# ------------------------------------------------------------------------------
# rqbench.py  shared environment, deck parts and runs of the benches
# ------------------------------------------------------------------------------
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORE = ROOT / "spice" / "rq_core.spice"
BLOCKS = ["rq_bias", "rq_inbuf", "rq_line", "rq_pfd_f", "rq_pfd_c", "rq_lockctl",
          "rq_cp_f", "rq_cp_c", "rq_lf", "rq_dcd", "rq_div8", "rq_retime"]


class BenchError(RuntimeError):
    """A simulation or a measure failed: the bench exits non-zero."""


def fail(msg):
    print(f"FAILED: {msg}", file=sys.stderr)
    sys.exit(1)


class Env:
    """The corner and files from signoff, or from runs/loop_dev.py at design time."""

    def __init__(self, environ=None):
        e = os.environ if environ is None else environ
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                               "SIGNOFF_TEMP", "SIGNOFF_CORNER") if not e.get(k)]
        if missing:
            raise BenchError("environment lacks " + ", ".join(missing))
        self.header = pathlib.Path(e["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(e["SIGNOFF_NETLIST"])
        self.dir = pathlib.Path(e["SIGNOFF_DIR"])
        self.vdd = float(e["SIGNOFF_VDD"])
        self.temp = float(e["SIGNOFF_TEMP"])
        self.corner = e["SIGNOFF_CORNER"]
        self.seed = e.get("SIGNOFF_SEED", "")
        for p in (self.header, self.netlist):
            if not p.is_file():
                raise BenchError(f"missing file {p}")
        self.dir.mkdir(parents=True, exist_ok=True)


# Only kit devices and Cw_* wire estimates may stand inside a block. Any other element is ideal.
# A drawn block comes flat from signoff's extraction, marked so in a comment, and its wiring
# capacitors are named Cw0, Cw1 and on.
_KIT = re.compile(r"^sky130_fd_pr__(nfet|pfet|cap_mim|res_high_po|res_xhigh_po)")
_EXTRACTED = re.compile(r"^\*\s*(\S+), extracted by (?:magic|the project)\s*$", re.I)
_WIRE = re.compile(r"^cw\d+$", re.I)


def views(text):
    """Return {block: 'extracted' or 'schematic'} for every subcircuit of the netlist text."""
    out, marked = {}, None
    for raw in text.splitlines():
        line = raw.strip()
        m = _EXTRACTED.match(line)
        if m:
            marked = m.group(1).lower()
            continue
        if line.lower().startswith(".subckt"):
            name = line.split()[1].lower()
            out[name] = "extracted" if name == marked else "schematic"
            marked = None
        elif line and not line.startswith("*"):
            marked = None
    return out


def logical_lines(text):
    """Netlist lines without comments, each with its + continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_lines(text):
    """{subcircuit name: its logical lines}, names in lower case."""
    subckts = {}
    name = None
    for line in logical_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            name = low.split()[1]
            subckts[name] = []
        elif low.startswith(".ends"):
            name = None
        elif name is not None:
            subckts[name].append(line)
    return subckts


def kit_multiplier_faults(text):
    """Kit devices whose m and mult differ. The kit scales mismatch by 1/sqrt(l w mult) with mult
    at 1 unless given, while ngspice's m multiplies one draw, so m alone keeps one finger's
    mismatch."""
    bad = []
    for line in logical_lines(text):
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        if not any(_KIT.match(w.lower()) for w in words if "=" not in w):
            continue
        params = {}
        for w in words:
            if "=" in w:
                key, _, value = w.partition("=")
                if not value:
                    raise BenchError(f"{words[0]}: parameter {key} has no value")
                params[key.lower()] = value
        m, mult = params.get("m", "1"), params.get("mult", "1")
        try:
            same = float(m) == float(mult)
        except ValueError:
            raise BenchError(f"{words[0]}: m={m} mult={mult} is not a number") from None
        if not same:
            bad.append(f"{words[0]}: m={m} mult={mult}")
    return bad


def check_transistor_cells(text, blocks=BLOCKS):
    """Raise unless each block is a subcircuit of kit devices and rq_ cells, with wire estimates,
    or a flat extraction of kit devices and its wiring."""
    subckts = subckt_lines(text)
    view = views(text)
    bad = []
    for b in blocks:
        if b not in subckts:
            bad.append(f"{b}: no subcircuit")
            continue
        devices = 0
        extracted = view.get(b) == "extracted"
        for line in subckts[b]:
            first = line[0].lower()
            if first == "x":
                model = [w for w in line.split() if "=" not in w][-1].lower()
                if _KIT.match(model):
                    devices += 1
                elif extracted or not model.startswith("rq_"):
                    bad.append(f"{b}: {line.split()[0]} is a {model}")
            elif first == "c" and line.lower().startswith("cw_"):
                pass
            elif first == "c" and extracted and _WIRE.match(line.split()[0]):
                pass
            elif line.startswith("."):
                if not line.lower().startswith((".param",)):
                    bad.append(f"{b}: {line.split()[0]} inside the block")
            else:
                bad.append(f"{b}: {line.split()[0]} is not a kit device")
        if devices == 0 and not any(l.lower().startswith("x") for l in subckts[b]):
            bad.append(f"{b}: no kit device")
    if bad:
        raise BenchError("not all transistors: " + "; ".join(bad))


def clock_source(name, node, f, duty, vdd, edge=80e-12, delay=0.2e-9, r=100.0):
    """Return a PULSE clock with linear edges of `edge` (0-100 %) behind r ohms."""
    T = 1.0 / f
    pw = duty * T - edge  # mid-level crossings duty * T apart
    return (f"V{name} {name}_src 0 PULSE(0 {vdd} {delay:.6g} {edge:.6g} {edge:.6g} {pw:.6g} {T:.6g})\n"
            f"R{name} {name}_src {node} {r}\n")


def clock_pwl(name, node, f, duty, vdd, t_stop, gap=None, edge=80e-12, delay=0.2e-9, r=100.0):
    """Return clock_source's clock as PWL, held low through an optional pause (t0, t1)."""
    T = 1.0 / f
    pts, t = [(0.0, 0.0)], delay
    while t + T <= t_stop:
        if not (gap and gap[0] - T < t < gap[1]):
            hi = t + duty * T - edge  # mid-level crossings duty * T apart
            pts += [(t, 0.0), (t + edge, vdd), (hi, vdd), (hi + edge, 0.0)]
        t += T
    body = " ".join(f"{a:.6g} {b:.4g}" for a, b in pts)
    return f"V{name} {name}_src 0 PWL({body})\nR{name} {name}_src {node} {r}\n"


def lane_load(node, vdd_node="vdd_lane"):
    """Return one lane's load on node: four 5 fF sampler gates and 60 fF of wire."""
    return (f"Xsmp_{node} {vdd_node} 0 {node} rq_sampler_load\n"
            f"Cw_lane_{node} {node} 0 60f ; est. lane wire, 60 fF\n")


def run_ngspice(deck, log, timeout=1800, check_measures=True, stops=False):
    """Run one ngspice in batch mode and return its output; raise BenchError on any error.

    With check_measures False a failed `meas` is left to the caller, for sweeps where some points
    have no edge. With stops True a transient may pause at its own `stop when` points."""
    try:
        p = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, capture_output=True,
                           text=True, timeout=timeout)
    except subprocess.TimeoutExpired as e:
        raise BenchError(f"ngspice timed out after {timeout} s on {deck.name}") from e
    text = p.stdout + p.stderr
    log.write_text(text)
    errs = log_errors(text, check_measures, stops)
    if p.returncode != 0 or errs:
        raise BenchError(f"ngspice failed on {deck.name} (exit {p.returncode}): "
                         + " | ".join(errs[:5]))
    return text


_FATAL = re.compile(r"fatal|simulation interrupted|timestep too small|doAnalyses|no such vector|"
                    r"could not find|unknown (subckt|model|device)|singular matrix|aborted|"
                    r"mismatched XSPICE/co-simulator|cannot open|can't open", re.I)
_MEASURE = re.compile(r"^\s*error|measure .* failed|meas .* failed", re.I)
_STOP_MET = re.compile(r"^\s*\d+\s*:\s*condition met: stop\s+when ")
# a pause that lands on a step still iterating reports the iteration limit
_PAUSE = (re.compile(r"^\s*doAnalyses: (pause requested|Too many iterations without convergence)\s*$"),
          re.compile(r"^\s*(tran )?simulation interrupted\s*$"))


def log_errors(text, check_measures=True, stops=False):
    """The error lines of an ngspice log. With stops True each met stop condition must be followed
    by its two pause lines, which are then no error; a pause without a met stop still is."""
    lines = text.splitlines()
    if stops:
        lines = paused_lines(lines)
    return [l for l in lines
            if _FATAL.search(l) or (check_measures and _MEASURE.search(l))]


def paused_lines(lines):
    """The lines less each met stop's notice and the two pause lines after it; a notice without
    them becomes an error line."""
    out, skip = [], set()
    for i, line in enumerate(lines):
        if i in skip:
            continue
        if _STOP_MET.match(line):
            after = [j for j in range(i + 1, len(lines)) if lines[j].strip()][:2]
            if len(after) == 2 and all(p.match(lines[j]) for p, j in zip(_PAUSE, after)):
                skip.update(after)
            else:
                out.append(f"fatal: a met stop without its pause lines: {line.strip()}")
            continue
        out.append(line)
    return out


def read_meas(text, names):
    """Return the last `name = value` of each name; raise BenchError if one is missing."""
    out = {}
    for n in names:
        m = re.findall(rf"^\s*{re.escape(n)}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not m:
            raise BenchError(f"measure {n} missing")
        out[n] = float(m[-1])
    return out
