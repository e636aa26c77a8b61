#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mismatch_blocks.py  fine-loop static error with mismatch in one block
# ------------------------------------------------------------------------------
"""The line bench's lock transient at one input duty, with the kit's mismatch drawn in one group
of subcircuits and every other kit device nominal.

Mismatch is confined by name. The header loads the corner with MC_MM_SWITCH=1, and the run
folder holds copies of the kit's device subcircuits renamed with NOMINAL_SUFFIX, in which
MC_MM_SWITCH is replaced by 0. Every kit device outside the group under test is pointed at a
nominal copy. The AGAUSS calls stay in the copies, so ngspice draws the same numbers in the same
order for every group, and a seed gives each device the draw it has in the run with mismatch
everywhere (group all)."""
import argparse
import concurrent.futures
import os
import pathlib
import re
import sys
import types

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import line, rqbench as rb  # noqa: E402
from meas import edges, loop as lm, spacing as sp, wave  # noqa: E402
from runs.corner_header import SPICEINIT, corners, header  # noqa: E402

NOMINAL_SUFFIX = "__nom"
KIT_MODELS = ("continuous/models_fet.spice", "continuous/models_capacitors.spice",
              "continuous/models_resistors.spice")
KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+", re.I)

# subcircuits of each group; "bench" stands for the deck's own top-level devices
GROUPS = {
    "pfd":    ["rq_pfd_f"],
    "pump":   ["rq_cp_f"],
    "taps":   ["rq_line_tap"],
    "stages": ["rq_line_stg", "rq_line"],
    "duty":   ["rq_inbuf", "rq_dcd"],
    "bias":   ["rq_bias", "rq_lf"],
    "loads":  ["rq_sampler_load", "bench"],
}
ORDER = ["all", "pfd", "pump", "taps", "stages", "duty", "bias", "loads"]

# PFD_F by function, both halves in each
PFD_PARTS = {
    "pfd_arm":   ["XMupa2", "XMupa3", "XMuna1", "XMdpa2", "XMdpa3", "XMdna1"],
    "pfd_eval":  ["XMupb", "XMunb1", "XMunb2", "XMdpb", "XMdnb1", "XMdnb2"],
    "pfd_out":   ["XMutgn", "XMutgp", "XMuop", "XMuon", "XMuxp", "XMuxn", "XMuobp", "XMuobn",
                  "XMdtgn", "XMdtgp", "XMdop", "XMdon", "XMdxp", "XMdxn", "XMdobp", "XMdobn"],
    "pfd_reset": ["XMrp1", "XMrp2", "XMrp3", "XMrp4", "XMrpe", "XMrn1", "XMrn2", "XMrne"],
}
PFD_STACK = ["XMunb1", "XMunb2", "XMdnb1", "XMdnb2"]
for _part, _names in list(PFD_PARTS.items()) + [("pfd_stack", PFD_STACK)]:
    GROUPS[_part] = [f"rq_pfd_f:{n}" for n in _names]

# the line's stages, its replica and the duty loop by function, for the duty figures
_PUMPS = range(4)
PARTS = {
    "stg_starve": ("rq_line_stg", ["XMns1", "XMns2", "XMps1", "XMps2", "XMnb1", "XMnb2"]),
    "stg_switch": ("rq_line_stg", ["XMnw1", "XMnw2", "XMpw1", "XMpw2"]),
    "stg_band":   ("rq_line_stg", ["XC100", "XC110", "XC111", "XC200", "XC210", "XC211",
                                   "XMsw10", "XMsw11", "XMsw20", "XMsw21"]),
    "stg_dummy":  ("rq_line_stg", ["XMdln", "XMdlp"]),
    "replica":    ("rq_line", ["XMnr", "XMnrb", "XMpr"]),
    "dcd_ref":    ("rq_dcd", ["XMNB", "XMNBS", "XMNBC", "XMNR", "XMNRS", "XMNRC", "XMPD", "XMPDS",
                              "XMPDC", "XMPCB", "XMNCB", "XMNCP", "XMPCP"]),
    "dcd_src":    ("rq_dcd", [f"XM{d}{k}" for k in _PUMPS for d in ("IN", "IP", "CN", "CP",
                                                                       "GN", "GP")]),
    "dcd_sw":     ("rq_dcd", [f"XM{d}{k}" for k in _PUMPS for d in ("Kn", "Kp", "An", "Ap", "SN",
                                                                       "DN", "SP", "DP")]),
    "dcd_inv":    ("rq_dcd", [f"XM{d}{k}" for k in _PUMPS for d in ("Kn", "Kp", "An", "Ap")]),
    "dcd_steer":  ("rq_dcd", [f"XM{d}{k}" for k in _PUMPS for d in ("SN", "DN", "SP", "DP")]),
    "cpf_input":  ("rq_cp_f", ["XMNB", "XSB0", "XMB0", "XSB1", "XMB1"]),
    "cpf_main":   ("rq_cp_f", ["XMNS", "XMNP", "XMPD", "XMPS", "XMNT", "XMTD", "XMPT"]),
    "cpf_replica": ("rq_cp_f", ["XRPS", "XRPT", "XRSU", "XRSD", "XRNS", "XCR"]),
    "cpf_amp":    ("rq_cp_f", ["XET", "XEA", "XEB", "XEPA", "XEPB", "XEPO", "XEPC", "XEND",
                               "XENO", "XPTN", "XPTD", "XFT", "XFA", "XFB", "XFBD", "XFBM"]),
    "cpf_switch": ("rq_cp_f", ["XSU", "XSUD", "XSD", "XSDD", "XLDN", "XLDNB"]),
    "cpf_follow": ("rq_cp_f", ["XOT", "XOA", "XOB", "XOPA", "XOPB", "XQBN", "XQBP", "XQT", "XQA",
                               "XQB", "XQNA", "XQNB", "XCD"]),
}
for _part, (_cell, _names) in PARTS.items():
    GROUPS[_part] = [f"{_cell}:{n}" for n in _names]
GROUPS["inbuf"] = ["rq_inbuf"]
GROUPS["dcd"] = ["rq_dcd"]
KNOWN = ORDER + list(PFD_PARTS) + ["pfd_stack"] + list(PARTS) + ["inbuf", "dcd"]

DUTY_IN = line.DUTIES[0]
CYCLES = line.CYCLES_FAST


# ------------------------------------------------------------------------------
# netlists
# ------------------------------------------------------------------------------
def kit_subckt(text, name):
    """The lines of kit subcircuit name, from its .subckt card to its .ends."""
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text, re.S | re.M | re.I)
    if m is None:
        raise ValueError(f"kit subcircuit {name} not found")
    return m.group(0)


def nominal_copy(body, name):
    """A kit subcircuit renamed with NOMINAL_SUFFIX, its mismatch switched off."""
    if "MC_MM_SWITCH" not in body:
        raise ValueError(f"kit subcircuit {name} has no MC_MM_SWITCH term")
    head, rest = body.split("\n", 1)
    new_head = re.sub(rf"(\.subckt\s+){re.escape(name)}\b", rf"\g<1>{name}{NOMINAL_SUFFIX}", head,
                      count=1, flags=re.I)
    if new_head == head:
        raise ValueError(f"{name}: .subckt card not understood")
    rest = re.sub(rf"(\.ends\s+){re.escape(name)}\b", rf"\g<1>{name}{NOMINAL_SUFFIX}", rest,
                  flags=re.I)
    return new_head + "\n" + rest.replace("MC_MM_SWITCH", "0")


def nominal_library(devices, kit_texts):
    """Nominal copies of every device name, each from whichever kit file defines it."""
    out = []
    for name in sorted(devices):
        for text in kit_texts:
            try:
                out.append(nominal_copy(kit_subckt(text, name), name))
                break
            except ValueError as e:
                if "not found" not in str(e):
                    raise
        else:
            raise ValueError(f"kit subcircuit {name} not found in the model files")
    return "\n\n".join(out) + "\n"


def _joined(text):
    """Logical lines (continuations joined) as (first physical index, last index, text)."""
    out = []
    for k, raw in enumerate(text.splitlines()):
        if raw.startswith("+") and out:
            first, _, s = out[-1]
            out[-1] = (first, k, s + " " + raw[1:])
        else:
            out.append((k, k, raw))
    return out


def confine(text, keep):
    """Point every kit device outside keep at its nominal copy. keep holds subcircuit names
    ("bench" for the top level) or single devices as "subcircuit:instance". Returns the text and
    the kit device names that were renamed."""
    keep = {k.lower() for k in keep}
    lines = text.splitlines()
    renamed = set()
    where = "bench"
    for first, last, logical in _joined(text):
        code = logical.split(";")[0].strip()
        low = code.lower()
        if not code or code.startswith("*"):
            continue
        if low.startswith(".subckt"):
            if where != "bench":
                raise ValueError(f".subckt inside {where}: {code[:60]}")
            where = low.split()[1]
            continue
        if low.startswith(".ends"):
            if where == "bench":
                raise ValueError(f".ends outside a subcircuit: {code[:60]}")
            where = "bench"
            continue
        if not low.startswith("x") or where in keep or f"{where}:{low.split()[0]}" in keep:
            continue
        words = [w for w in code.split() if "=" not in w]
        model = words[-1]
        if not KIT_DEVICE.fullmatch(model):
            continue
        renamed.add(model.lower())
        for k in range(first, last + 1):
            new = re.sub(rf"(?<![\w]){re.escape(model)}(?![\w])", model + NOMINAL_SUFFIX,
                         lines[k], count=1)
            if new != lines[k]:
                lines[k] = new
                break
        else:
            raise ValueError(f"device model {model} not found on its own line")
    if where != "bench":
        raise ValueError(f"subcircuit {where} has no .ends")
    return "\n".join(lines) + "\n", renamed


def split_instances(text):
    """The subcircuit names and every instance as "subcircuit:instance", lower case."""
    cells = rb.subckt_lines(text)
    instances = {f"{name}:{line.split()[0].lower()}" for name, lines in cells.items()
                 for line in lines if line.lower().startswith("x")}
    return set(cells), instances


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------
def mismatch_header(corner, seed):
    text = header(corner)
    if ".param MC_MM_SWITCH=0" not in text:
        raise ValueError("corner header has no .param MC_MM_SWITCH=0 line")
    text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    return text + f".option seed={seed}\n"


def single_lock_deck(env, fin, band, v_start, clk0_phase, cycles):
    """The line bench's lock deck cut to its first input duty."""
    deck = line.lock_deck(env, fin, band, v_start, clk0_phase, cycles)
    keep = []
    for text in deck.splitlines():
        if text.startswith("alter @vclk[pulse]") and keep and any(
                k.startswith("alter @vclk[pulse]") for k in keep):
            cut = keep.index("destroy all")
            return "\n".join(keep[:cut + 1] + [".endc", ".end"]) + "\n"
        keep.append(text)
    raise ValueError("lock deck layout not understood: no second input duty")


def cells_text(swap=None):
    """The bench's cells; swap maps a cell to another file of it, for trial sizes."""
    swap = swap or {}
    return "\n".join(pathlib.Path(swap.get(c, ROOT / "spice" / f"{c}.spice")).read_text()
                     for c in line.CELLS)


def parse_swaps(items):
    """["rq_pfd_f=/path"] to {"rq_pfd_f": "/path"}; every cell must be one of the bench's."""
    out = {}
    for item in items:
        cell, sep, path = item.partition("=")
        if not sep or cell not in line.CELLS or not pathlib.Path(path).is_file():
            raise ValueError(f"--cell {item!r}: want CELL=FILE with CELL one of {line.CELLS}")
        out[cell] = path
    return out


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------
def static_error(w, fin, vdd, t_first):
    """Mean of clk360 against clk0 plus T over the last line.WINDOW cycles, and the worst
    spacing error (deg) over the same window; raises if the loop has not settled."""
    T = 1.0 / fin
    t = w["time"]
    rises = {n: edges.crossings(t, w[f"v({n})"], vdd / 2, rising=True) for n in sp.TAPS}
    err = lm.phase_error(rises["clk0"], rises["clk360"][rises["clk360"] > t_first], T)
    lm.settle_cycles(err, tol=line.PHASE_TOL, final_window=line.WINDOW)
    t_win = rises["clk0"][-line.WINDOW - 1] - T / 8
    spacing = sp.spacing_errors_deg(sp.intervals(rises, T, t_win), T)
    return float(np.mean(err[-line.WINDOW:])), sp.worst_abs(spacing.values())


def tap_duties(w, vdd):
    """Mean duty (fraction) of each lane tap over the last line.WINDOW cycles."""
    t = w["time"]
    out = {}
    for n in sp.TAPS[:4]:
        v = w[f"v({n})"]
        series, _ = sp.duty_series(edges.crossings(t, v, vdd / 2, rising=True),
                                   edges.crossings(t, v, vdd / 2, rising=False), n)
        if series.size < line.WINDOW:
            raise ValueError(f"{n}: {series.size} cycles, fewer than {line.WINDOW}")
        out[n] = float(np.mean(series[-line.WINDOW:]))
    return out


def summary(values):
    """(sigma, min, max) of a list of static errors; sigma with n - 1."""
    v = np.asarray(list(values), dtype=float)
    if v.size < 2 or not np.all(np.isfinite(v)):
        raise ValueError("need two or more finite values")
    return float(np.std(v, ddof=1)), float(v.min()), float(v.max())


def parse_seeds(text):
    """'1-10' or '1,4,7' to a list of seeds, each 1 or more."""
    seeds = []
    for part in text.split(","):
        part = part.strip()
        if re.fullmatch(r"\d+-\d+", part):
            a, b = map(int, part.split("-"))
            if b < a:
                raise ValueError(f"seed range {part} runs backwards")
            seeds += range(a, b + 1)
        elif re.fullmatch(r"\d+", part):
            seeds.append(int(part))
        else:
            raise ValueError(f"seed list {text!r} not understood")
    if not seeds or min(seeds) < 1 or len(set(seeds)) != len(seeds):
        raise ValueError(f"seed list {text!r}: seeds must be 1 or more, each once")
    return seeds


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------
def env_in(folder, corner, header_path, netlist_path):
    c = corners()[corner]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return types.SimpleNamespace(header=header_path, netlist=netlist_path, dir=folder,
                                 vdd=float(c["vdd"]), temp=float(c["temp"]), corner=corner)


def start_point(run, corner, fin, cells):
    """Band, start voltage and clk0 phase from the bench's sweep, every device nominal."""
    folder = run / "sweep"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner))
    (folder / "cells.spice").write_text(cells)
    env = env_in(folder, corner, folder / "header.spice", folder / "cells.spice")
    deck = folder / "sweep.cir"
    deck.write_text(line.sweep_deck(env, fin))
    rb.run_ngspice(deck, folder / "sweep.log", check_measures=False)
    pts, phases = line.sweep_delays(folder, fin, env.vdd)
    band, v_start = line.choose_band(pts, 1.0 / fin)
    near = min((x for (b, x) in phases if b == band), key=lambda x: abs(x - v_start))
    return band, v_start, phases[(band, near)]


def one_run(run, corner, fin, group, seed, cells, nominal, start, cycles):
    band, v_start, clk0_phase = start
    folder = run / f"{group}_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(mismatch_header(corner, seed) +
                                         f".include {nominal}\n")
    (folder / "cells.spice").write_text(cells)
    env = env_in(folder, corner, folder / "header.spice", folder / "cells.spice")
    deck_text = single_lock_deck(env, fin, band, v_start, clk0_phase, cycles)

    # cells and rq_core inline, so the renaming reaches every subcircuit the deck holds
    for inc, body in ((f".include {env.netlist}", cells), (f".include {rb.CORE}", rb.CORE.read_text())):
        if inc not in deck_text:
            raise ValueError(f"lock deck lacks the line {inc}")
        deck_text = deck_text.replace(inc, body.rstrip("\n"))
    keep = set(ORDER[1:]) if group == "all" else {group}
    subckts = {s for g in keep for s in GROUPS[g]}
    deck_text, _ = confine(deck_text, subckts)
    deck = folder / "lock.cir"
    deck.write_text(deck_text)
    out = rb.run_ngspice(deck, folder / "lock.log")
    if "line_bench_done 0" not in out:
        raise rb.BenchError(f"{group} seed {seed}: ngspice did not finish the transient")
    w = wave.load(folder / "lock_0.txt", line.WAVES)
    t_first = line.release_time(fin, clk0_phase) + 1.0 / fin
    err, spacing = static_error(w, fin, env.vdd, t_first)
    duty = tap_duties(w, env.vdd)
    (folder / "lock_0.txt").unlink()
    return group, seed, err, spacing, duty


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt", choices=list(corners()))
    ap.add_argument("--freq", type=float, default=700e6)
    ap.add_argument("--groups", default=",".join(ORDER))
    ap.add_argument("--seeds", default="1-10")
    ap.add_argument("--cycles", type=int, default=CYCLES)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--run", default="/tmp/mismatch_blocks")
    ap.add_argument("--cell", action="append", default=[],
                    help="CELL=FILE: a trial netlist of one of the bench's cells")
    a = ap.parse_args()
    groups = [g.strip() for g in a.groups.split(",")]
    unknown = [g for g in groups if g not in KNOWN]
    if unknown:
        sys.exit(f"unknown groups: {unknown}; known: {KNOWN}")
    try:
        seeds = parse_seeds(a.seeds)
        swap = parse_swaps(a.cell)
    except ValueError as e:
        sys.exit(str(e))
    run = pathlib.Path(a.run)
    run.mkdir(parents=True, exist_ok=True)

    # cells with every subcircuit the deck holds, then the nominal kit copies they need
    cells = cells_text(swap) + rb.CORE.read_text()
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
    devices = {m.lower() for m in KIT_DEVICE.findall(cells)} | {"sky130_fd_pr__nfet_01v8",
                                                                "sky130_fd_pr__pfet_01v8"}
    nominal = run / "nominal_devices.spice"
    nominal.write_text(nominal_library(devices, [(kit / f).read_text() for f in KIT_MODELS]))

    # a device group must name devices that exist
    _, devices_of = split_instances(cells)
    for g in groups:
        for entry in GROUPS.get(g, []):
            if ":" in entry and entry.lower() not in devices_of:
                sys.exit(f"group {g}: no device {entry} in the cells")

    start = start_point(run, a.corner, a.freq, cells_text(swap))
    print(f"{a.corner}, {a.freq / 1e6:g} MHz, input duty {DUTY_IN * 100:.0f} %, {a.cycles} cycles;"
          f" band {start[0]}, vctl start {start[1]:.4f} V; seeds {a.seeds}", flush=True)
    for cell, path in swap.items():
        print(f"trial {cell} from {path}", flush=True)

    results = {}
    jobs = [(g, s) for g in groups for s in seeds]
    with concurrent.futures.ProcessPoolExecutor(max_workers=a.jobs) as pool:
        futures = [pool.submit(one_run, run, a.corner, a.freq, g, s, cells_text(swap), nominal,
                               start, a.cycles) for g, s in jobs]
        failed = 0
        for f in concurrent.futures.as_completed(futures):
            try:
                g, s, err, spacing, duty = f.result()
            except (rb.BenchError, ValueError) as e:
                print(f"FAILED: {e}", flush=True)
                failed += 1
                continue
            results[(g, s)] = (err, spacing)
            print(f"{g} seed {s} static_error_ps {err * 1e12:+.3f} spacing_deg {spacing:.3f} "
                  "duty_pct " + " ".join(f"{n} {d * 100:.3f}" for n, d in duty.items()),
                  flush=True)

    print(f"{'group':8s} {'n':>3s} {'sigma_ps':>9s} {'min_ps':>8s} {'max_ps':>8s} "
          f"{'spacing_worst_deg':>18s}")
    for g in groups:
        errs = [results[(g, s)][0] * 1e12 for s in seeds if (g, s) in results]
        worst = max((results[(g, s)][1] for s in seeds if (g, s) in results), default=float("nan"))
        if len(errs) < 2:
            print(f"{g:8s} {len(errs):3d} {'-':>9s}")
            continue
        sigma, lo, hi = summary(errs)
        print(f"{g:8s} {len(errs):3d} {sigma:9.2f} {lo:+8.2f} {hi:+8.2f} {worst:18.3f}")
    if failed:
        sys.exit(f"{failed} run(s) failed")


if __name__ == "__main__":
    main()
