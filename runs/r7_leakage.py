#!/usr/bin/env python3
#------------------------------------------------------------------------------
# r7_leakage.py  leakage into vctl at the window's whole span
#------------------------------------------------------------------------------
"""Total leakage into vctl with the pumps idle, as a share of the fine pump's current.

With the fine pump idle (up = dn = 0), the coarse pump idle and disabled (upc = dnc = en = 0)
and preset low, vctl is held by a source and swept from the bottom of the window to v_hi. Every
block on vctl is there, fed from rq_bias: rq_lf with its preset port on the guard voltage as in
the core, rq_cp_f and rq_cp_c. The current through the source is the leakage, held against I_F
in band 3, the smallest fine current, read from the fine pump's sink in the same run.

    python3 runs/r7_leakage.py CORNER [--run-dir DIR]

Design-time bench, schematic. Prints `leak_pct_of_if` and `leak_na` at the worst point, and
`leak_limit_pct`; exits non-zero when ngspice fails, a value is missing or garbled, or the
share is over the limit.
"""
import argparse
import math
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMIT_PCT = 0.18          # of I_F
V_WIN_LO = 0.40           # below the nominal window; pump_char reads 0.22 V at tt
BAND = 3


sys.path.insert(0, str(ROOT))
from runs import pumpdeck  # noqa: E402
from runs.corner_header import header, vdd_of  # noqa: E402


def deck(corner, wrfile):
    hdr = header(corner)
    vdd = vdd_of(hdr)
    b0, b1 = (vdd if BAND & 1 else 0), (vdd if BAND & 2 else 0)
    bias = pumpdeck.bias("0", {"vdd": "vdd", "vss": "0", "ibp_cpf": "ibf", "ibp_cpc": "ibc",
                               "v_hi": "vhi", "v_g": "vg"})
    return f"""* r7_leakage {corner}
{hdr}
.include {ROOT}/spice/rq_bias.spice
.include {ROOT}/spice/rq_cp_f.spice
.include {ROOT}/spice/rq_cp_c.spice
.include {ROOT}/spice/rq_lf.spice
Vdd vdd 0 {vdd}
Vhigh hi 0 {vdd}
Vlow lo 0 0
Vb0 band0 0 {b0}
Vb1 band1 0 {b1}
Vctl vctl 0 {V_WIN_LO}
{bias}
* fine pump idle: up = dn = 0, upb = dnb = 1
Xf vdd 0 lo hi lo hi vctl band0 band1 ibf rq_cp_f
* coarse pump idle and disabled: upc = dnc = 0, en = 0
Xc vdd 0 lo lo vctl band0 band1 ibc lo rq_cp_c
* loop filter, preset low, preset to the guard voltage as in the core
Xl vdd 0 vctl lo vg rq_lf
.control
set num_threads=1
op
let vh = v(vhi)
let vgu = v(vg)
let ifine = @m.xf.xmns.msky130_fd_pr__nfet_01v8[id]
print vh vgu ifine
dc Vctl {V_WIN_LO} {vdd - 0.1:.3f} 0.01
set wr_singlescale
set wr_vecnames
wrdata {wrfile} i(Vctl)
echo "r7 done"
.endc
.end
"""


def run(corner, rundir):
    rundir.mkdir(parents=True, exist_ok=True)
    sp = rundir / f"r7_{corner}.sp"
    wr = rundir / f"r7_{corner}.txt"
    if wr.exists():
        wr.unlink()
    sp.write_text(deck(corner, wr))
    p = subprocess.run(["ngspice", "-b", str(sp)], capture_output=True, text=True, cwd=rundir)
    log = p.stdout + p.stderr
    (rundir / f"r7_{corner}.log").write_text(log)
    if p.returncode != 0 or re.search(r"\berror\b|singular|failed", log, re.I) or "r7 done" not in log:
        raise SystemExit(f"r7_leakage: ngspice failed at {corner} (see {sp.with_suffix('.log')})")
    return log, wr


def parse(log):
    """Values printed by the deck: name = number."""
    vals = {}
    for name in ("vh", "vgu", "ifine"):
        m = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
        if len(m) != 1:
            raise ValueError(f"r7_leakage: {name} missing or repeated in the ngspice output")
        v = float(m[0])
        if not math.isfinite(v):
            raise ValueError(f"r7_leakage: {name} is not finite")
        vals[name] = v
    return vals


def sweep(path):
    """The DC sweep that the deck writes: a header (v-sweep, i(vctl)), then rows of two numbers."""
    rows = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    if not rows or [h.lower() for h in rows[0]] != ["v-sweep", "i(vctl)"]:
        raise ValueError(f"r7_leakage: {path} does not start with the header v-sweep i(vctl)")
    if len(rows) < 3 or any(len(r) != 2 for r in rows[1:]):
        raise ValueError(f"r7_leakage: {path} has short or garbled rows")
    data = np.array(rows[1:], dtype=float)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"r7_leakage: {path} holds a value that is not finite")
    return data[:, 0], data[:, 1]


def figures(vals, vctl, leak):
    """Worst leakage over vctl from the window bottom to v_hi, as nA and as a share of I_F."""
    i_f = abs(vals["ifine"])
    if not 10e-6 < i_f < 1e-3:
        raise ValueError(f"r7_leakage: I_F = {i_f:.3g} A is not a pump current")
    vctl = np.asarray(vctl, dtype=float)
    leak = np.abs(np.asarray(leak, dtype=float))
    span = (vctl >= V_WIN_LO - 1e-9) & (vctl <= vals["vh"] + 1e-9)
    if span.sum() < 2:
        raise ValueError("r7_leakage: the sweep does not cover the window")
    k = int(np.argmax(np.where(span, leak, -1.0)))
    return leak[k] * 1e9, 100 * leak[k] / i_f, i_f, float(vctl[k])


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("corner")
    ap.add_argument("--run-dir", default=None)
    a = ap.parse_args(argv)
    rundir = pathlib.Path(a.run_dir or f"/tmp/r7_leakage_{a.corner}")
    log, wr = run(a.corner, rundir)
    vals = parse(log)
    vctl, leak = sweep(wr)
    leak_na, pct, i_f, v_worst = figures(vals, vctl, leak)
    print(f"r7 corner {a.corner} (schematic): band {BAND}, I_F {i_f*1e6:.1f} uA, v_g {vals['vgu']:.3f} V, "
          f"v_hi {vals['vh']:.3f} V; vctl swept {V_WIN_LO} V to v_hi")
    print(f"r7 worst at vctl {v_worst:.3f} V")
    print(f"leak_na = {leak_na:.4g}")
    print(f"leak_pct_of_if = {pct:.4g}")
    print(f"leak_limit_pct = {LIMIT_PCT}")
    return 0 if pct <= LIMIT_PCT else 1


if __name__ == "__main__":
    sys.exit(main())
