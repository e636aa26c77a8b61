#------------------------------------------------------------------------------
# pumpdeck.py  shared deck parts of the pump benches
#------------------------------------------------------------------------------
"""Deck parts that the pump benches share: the bias block wired by port name, and one ngspice run."""
import pathlib
import re
import subprocess

from runs.corner_header import header, vdd_of

ROOT = pathlib.Path(__file__).resolve().parents[1]
DIODE = "sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"


def ports(cell, root=ROOT):
    """The port names of a project subcircuit, from its .subckt line (with + continuations)."""
    text = (root / "spice" / f"{cell}.spice").read_text()
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*(?:\n\+.*)*)", text, re.M | re.I)
    if not m:
        raise ValueError(f"no .subckt {cell} in spice/{cell}.spice")
    return m.group(1).replace("\n+", " ").split()


def head(title, corner, band, cells, root=ROOT):
    """Title, corner header, the cells' includes, the supply and the band code; and vdd."""
    hdr = header(corner)
    vdd = vdd_of(hdr)
    lines = [f"* {title} {corner} band {band}", hdr]
    lines += [f".include {root}/spice/{c}.spice" for c in cells]
    lines += [f"Vdd vdd 0 {vdd}",
              f"Vb0 band0 0 {vdd if band & 1 else 0}",
              f"Vb1 band1 0 {vdd if band & 2 else 0}"]
    return lines, vdd


def clock(vdd, period, delay, node="ck"):
    """A 50 % clock with 80 ps edges behind 100 ohm."""
    return [f"Vclk {node}_src 0 PULSE(0 {vdd} {delay} 80p 80p {period / 2 - 80e-12:.6g} {period:.6g})",
            f"Rclk {node}_src {node} 100"]


def bias(tag, nets, root=ROOT):
    """An rq_bias instance: ports named in `nets` go to those nodes; the other current outputs
    (ibp_*) each into a diode as their blocks present, and any other port to its own node."""
    line, loads = [], []
    for p in ports("rq_bias", root):
        if p in nets:
            line.append(nets[p])
        elif p in ("vdd", "vss"):
            raise ValueError(f"rq_bias port {p} must be given")
        elif p.startswith("ibp_"):
            node = f"{p}_{tag}"
            line.append(node)
            loads.append(f"XD{p}_{tag} {node} {node} 0 0 {DIODE}")
        else:
            line.append(f"{p}_{tag}")
    return "\n".join([f"Xb{tag} {' '.join(line)} rq_bias"] + loads)


def run_deck(bench, stem, text, rundir, wrfile, marker=None, where=""):
    """Write STEM.sp in rundir, run ngspice on it and keep STEM.log. Fails (SystemExit) on a
    non-zero exit, an error line, a missing end marker or a missing data file."""
    sp = rundir / f"{stem}.sp"
    log_path = rundir / f"{stem}.log"
    sp.write_text(text)
    p = subprocess.run(["ngspice", "-b", str(sp)], capture_output=True, text=True, cwd=rundir)
    log = p.stdout + p.stderr
    log_path.write_text(log)
    bad = p.returncode != 0 or not wrfile.exists()
    bad = bad or (marker not in log if marker else "rror" in log)
    if bad:
        raise SystemExit(f"{bench}: ngspice failed{where} (see {log_path})")
    return log
