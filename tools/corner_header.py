#!/usr/bin/env python3
"""Write the model header of one corner for design-time decks (sizing sweeps, block runs).

The corners are read from signoff/redquad.limits.toml, so these decks see the same process,
supply, temperature and passives as the sign-off runs. Sign-off benches do not use this file:
they include $SIGNOFF_HEADER.

    python3 tools/corner_header.py tt > /tmp/tt.spice
"""
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT = "$PDK_ROOT/sky130A/libs.tech/combined"
RESCAP = {"typ": "typical", "high": "high", "low": "low"}


def corners():
    data = tomllib.loads((ROOT / "signoff/redquad.limits.toml").read_text())
    return {c["name"]: c for c in data["corner"]}


def header(name, kit=None):
    import os
    c = corners()[name]
    kit = kit or KIT.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    res = RESCAP[c.get("res", "typ")]
    cap = RESCAP[c.get("cap", "typ")]
    lines = [f"* {name}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    p = c["process"]
    # the corner's own FET, resistor and capacitor parameters, as the kit's `.lib ss` does
    lv = {"typ": "nom", "high": "high", "low": "low"}
    for part in (f"parameters_fet_{p}", f"parameters_res_{lv[c.get('res', 'typ')]}",
                 f"parameters_cap_{lv[c.get('cap', 'typ')]}", "models_global",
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
