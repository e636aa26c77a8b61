#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# corner_header.py  model header of one corner for design-time decks
# ------------------------------------------------------------------------------
"""The locked corners are read from signoff/redquad.limits.toml, so that design-time decks see
the sign-off corners. The crossings are design-time corners only, for runs outside CI."""
import os
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT = "$PDK_ROOT/sky130A/libs.tech/combined"
RESCAP = {"typ": "typical", "high": "high", "low": "low"}

# crossings of the specification's ranges (1.71 to 1.89 V, -40 to 125 C, passives low to high)
CROSSINGS = [
    {"name": "ss_cold",    "process": "ss", "vdd": 1.71, "temp": -40, "res": "low",  "cap": "low"},
    {"name": "ff_hot",     "process": "ff", "vdd": 1.71, "temp": 125, "res": "high", "cap": "high"},
    {"name": "tt_rc_low",  "process": "tt", "vdd": 1.8,  "temp": 27,  "res": "low",  "cap": "low"},
    {"name": "tt_rc_high", "process": "tt", "vdd": 1.8,  "temp": 27,  "res": "high", "cap": "high"},
]


# the .spiceinit that signoff gives each run: HSPICE-compatible parameter handling, which the
# kit's models need, and which sets the order of the mismatch draws
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""


def locked_corners():
    data = tomllib.loads((ROOT / "signoff/redquad.limits.toml").read_text())
    return {c["name"]: c for c in data["corner"]}


def corners():
    """The locked corners, then the crossings."""
    out = locked_corners()
    for c in CROSSINGS:
        if c["name"] in out:
            raise ValueError(f"crossing {c['name']} shadows a locked corner")
        out[c["name"]] = c
    return out


def header(name, kit=None):
    c = corners()[name]
    kit = kit or KIT.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    res = RESCAP[c.get("res", "typ")]
    cap = RESCAP[c.get("cap", "typ")]
    lines = [f"* {name}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    p = c["process"]

    # the corner's own FET, resistor and capacitor parameters, as the kit's `.lib ss` does
    level = {"typ": "nom", "high": "high", "low": "low"}
    for part in (f"parameters_fet_{p}", f"parameters_res_{level[c.get('res', 'typ')]}",
                 f"parameters_cap_{level[c.get('cap', 'typ')]}", "models_global",
                 "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {kit}/continuous/{part}.spice")
    lines += [f".include {kit}/corners/{p}.spice",
              f".include {kit}/corners/{p}/specialized_cells.spice",
              f".include {kit}/rescap/res_{res}__cap_{cap}.spice",
              f".include {kit}/rescap/res_{res}__cap_{cap}__lin.spice",
              f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    return "\n".join(lines) + "\n"


def vdd_of(text):
    """The supply of a header written by header() (its `.param vdd=` line)."""
    for line in text.splitlines():
        if line.startswith(".param vdd="):
            return float(line.split("=", 1)[1])
    raise ValueError("no .param vdd= line in the corner header")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in corners():
        sys.exit(f"usage: corner_header.py {{{'|'.join(corners())}}}")
    sys.stdout.write(header(sys.argv[1]))
