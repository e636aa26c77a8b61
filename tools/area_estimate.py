#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# area_estimate.py  block areas scaled from the drawn line
# ------------------------------------------------------------------------------
"""Estimates each analog block's area from its devices. A MOS device's footprint is W x (L + 0.58
um) times m (its gate and two 0.29 um diffusion ends), and the MOS part of a block is scaled by the
ratio that the drawn line shows between its area and its own MOS footprint. MIM units and poly
resistors are counted at PASSIVE_SPREAD times their w x l, since they are drawn as plates and bars
with little wiring inside."""
import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
DIFF_ENDS = 0.58
PASSIVE_SPREAD = 1.2
DEVICE = re.compile(r"^x\S*\s.*?\b(sky130_fd_pr__\w+)\s(.*)$", re.I)


class AreaError(ValueError):
    pass


def subckts(text):
    """{name: [body lines]} of every .subckt in a SPICE text, + continuations joined."""
    joined = re.sub(r"\n\+", " ", text)
    out, name = {}, None
    for raw in joined.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        low = line.lower()
        if low.startswith(".subckt"):
            name = line.split()[1]
            out[name] = []
        elif low.startswith(".ends"):
            name = None
        elif name is not None:
            out[name].append(line)
    return out


def params(text):
    return {k.lower(): float(v) for k, v in re.findall(r"(\w+)=([0-9.eE+-]+)", text)}


def device_um2(model, p):
    """(MOS footprint, passive footprint) of one device line, in um2."""
    m = p.get("m", 1.0)
    if "w" not in p or "l" not in p:
        raise AreaError(f"{model} without w and l")
    if "fet" in model:
        return m * p["w"] * (p["l"] + DIFF_ENDS), 0.0
    if "cap_mim" in model or "res_" in model:
        return 0.0, m * p["w"] * p["l"]
    raise AreaError(f"no footprint rule for {model}")


def footprint(cells, name, seen=()):
    """(MOS, passive) footprint of subcircuit `name` in um2, its own subcircuits expanded."""
    if name not in cells:
        raise AreaError(f"no subcircuit {name}")
    if name in seen:
        raise AreaError(f"{name} instantiates itself")
    mos = passive = 0.0
    for line in cells[name]:
        if line[0].lower() != "x":
            continue
        dev = DEVICE.match(line)
        if dev:
            a, b = device_um2(dev.group(1).lower(), params(dev.group(2)))
        else:
            words = [w for w in line.split() if "=" not in w]
            a, b = footprint(cells, words[-1], seen + (name,))
        mos += a
        passive += b
    return mos, passive


def estimate(cells, blocks, drawn, drawn_um2):
    """(k, {block: estimated um2}): k is the drawn block's area, less its passives, over its MOS
    footprint, and every block is k x MOS + PASSIVE_SPREAD x passive."""
    mos, passive = footprint(cells, drawn)
    k = (drawn_um2 - PASSIVE_SPREAD * passive) / mos if mos > 0 else 0.0
    if k <= 1:
        raise AreaError(f"drawn area {drawn_um2} um2 does not exceed its devices' footprint")
    out = {}
    for b in blocks:
        m, p = footprint(cells, b)
        out[b] = k * m + PASSIVE_SPREAD * p
    return k, out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--drawn-um2", type=float, required=True, help="rq_line.area_um2 from signoff")
    args = ap.parse_args()
    cells = {}
    for f in sorted((ROOT / "spice").glob("rq_*.spice")):
        cells.update(subckts(f.read_text()))
    blocks = ["rq_bias", "rq_inbuf", "rq_pfd_f", "rq_pfd_c", "rq_lockctl", "rq_cp_f", "rq_cp_c",
              "rq_lf", "rq_dcd", "rq_div8", "rq_retime"]
    k, est = estimate(cells, blocks, "rq_line", args.drawn_um2)
    mos, passive = footprint(cells, "rq_line")
    print(f"rq_line MOS footprint {mos:.0f} um2, passives {passive:.0f} um2, drawn"
          f" {args.drawn_um2:.0f} um2: MOS spread {k:.2f}")
    for b, a in est.items():
        print(f"{b:11s} estimated {a:8.0f} um2")
    print(f"analog_rest_um2 = {sum(est.values()):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
