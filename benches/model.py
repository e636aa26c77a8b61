#!/usr/bin/env python3
#------------------------------------------------------------------------------
# model.py  loop model fitted at the corner, benches model and agree
#------------------------------------------------------------------------------
import argparse
import concurrent.futures as cf
import json
import os
import math
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import rqbench as rb  # noqa: E402
from meas import edges, loop as lm, wave  # noqa: E402
from meas.linedelay import LineDelayError, line_delay  # noqa: E402
from model import UnrunPoint, fit as mf, step_response  # noqa: E402
from model.sweep import band_search, fine_bandwidth, frequencies  # noqa: E402

# ---- conditions ----
VCTL_POINTS = [round(0.4 + 0.1 * i, 2) for i in range(12)]
LINE_FREQ = (400e6, 250e6, 200e6, 150e6)
F_CLOCK = (150e6, 750e6)           # clock range of the second line pass
P_PROBE = (1, 0.9, 20e-6)           # band, vctl, current pulled out of vctlp
F_LOOP = 600e6

# ---- line runs: cycles, steps a cycle, cycles before the read ----
# Band 0 leaves every band capacitor's plate floating, and the plates relax over about ten
# cycles from the operating point, so band 0 keeps its longer runs; so do the runs at 600 MHz,
# whose longest delays settle as slowly at ff_cold.
FIRST_PASS = (5, 30, 3)
LOCK_PASS = {0: (8, 50, 5), 1: (6, 50, 3), 2: (6, 50, 3), 3: (6, 50, 3)}
LOOP_PASS = (8, 50, 5)
READ_CYCLES = 2                      # least cycles after the settling ones
SETTLED = 0.03                       # read a cycle earlier within 3 %: past the start-up
# a line pass is split into this many decks at most, run side by side: each transient starts
# from its own operating point after every source is set again, so the split moves no read
PASS_DECKS = 4
LOOP_REACH = 1.75                    # 600 MHz runs only where the delay at the lock clock is
                                     # within 1.75 periods; beyond, the line swallows edges
C_GUESS = 2.5e-12                    # F, sets the charge steps to walk the window
INJECT_WIDTH = 2e-9
PLATEAU = 8                          # cycles a step of the capacitance run
PUMP_BAND = 1
CHAIN_WARM = 6
CHAIN_FINE_PS = [0, 0, 0, 0, 5, -5, 10, -10, 20, -20, 40, -40]
CHAIN_COARSE_PS = [60, 80, 100, 120, 150, 200, 300]
CHAIN_STEP = 10e-12
MOVES = 5e-12                        # coarse charge of at least I_C x 5 ps moves
STEP_CYCLES = 20                     # the largest gap falls within the first 10 at every corner
STEP_TAIL = 5                        # last cycles compared, where it must not fall
STEP_WARM = 24
STEP_SAMPLES = 100
COLD_START_FREF = 400e6

# rq_core's inputs, set by every deck that holds the whole core
CORE_INPUTS = {"clk_in", "rstb", "preset", "pfd_req", "coarse_en", "band0", "band1", "thr0",
               "thr1", "dcc_en", "clr"}
CORE_OUTPUTS = {"clk0", "clk90", "clk180", "clk270", "clk_ctl", "late", "harm0", "harm1",
                "inwin", "cact_up", "cact_dn"}


# ---------------------------------------------------------------- netlists

def logical_lines(text):
    out = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return out


def subckt_ports(text, cell):
    for line in logical_lines(text):
        w = line.split()
        if w[0].lower() == ".subckt" and w[1].lower() == cell:
            return [p.lower() for p in w[2:] if "=" not in p]
    raise rb.BenchError(f"no subcircuit {cell}")


def core_instances(core_text):
    """(name, nodes, cell) of every instance of a project cell inside rq_core."""
    inside, out = False, []
    for line in logical_lines(core_text):
        w = line.split()
        key = w[0].lower()
        if key == ".subckt":
            inside = w[1].lower() == "rq_core"
        elif key.startswith(".ends"):
            inside = False
        elif inside and key.startswith("x"):
            words = [x for x in w if "=" not in x]
            if words[-1].lower().startswith("rq_"):
                out.append((w[0], [n.lower() for n in words[1:-1]], words[-1].lower()))
    return out


def pick(instances, netlist, cells, rename=None, keep=None):
    """Instance lines of rq_core's blocks of the given cells at top level, vss on ground; keep
    (nodes -> bool) leaves out the instances it refuses, such as matching dummies."""
    lines = []
    for name, nodes, cell in instances:
        if cell not in cells or (keep is not None and not keep(nodes)):
            continue
        n_ports = len(subckt_ports(netlist, cell))
        if len(nodes) != n_ports:
            raise rb.BenchError(f"{name} has {len(nodes)} nodes, {cell} has {n_ports} ports")
        mapped = [(rename or {}).get((name.lower(), n), n) for n in nodes]
        mapped = ["0" if n == "vss" else n for n in mapped]
        lines.append(f"{name} {' '.join(mapped)} {cell}")
    found = {c for _, _, c in instances}
    if not set(cells) <= found:
        raise rb.BenchError(f"rq_core holds no {sorted(set(cells) - found)}")
    return lines


def core_line(core_text, levels, cell="rq_core"):
    """rq_core (or its copy) with every port on a net of its own name; inputs checked."""
    ports = subckt_ports(core_text, cell)
    unknown = [p for p in ports if p not in CORE_INPUTS | CORE_OUTPUTS | {"vdd", "vss", "pfd_en"}]
    if unknown:
        raise rb.BenchError(f"rq_core has ports the bench does not know: {unknown}")
    undriven = [p for p in ports if (p in CORE_INPUTS or p == "pfd_en") and p not in levels]
    if undriven:
        raise rb.BenchError(f"no source for rq_core's inputs {undriven}")
    return "Xcore " + " ".join("0" if p == "vss" else p for p in ports) + f" {cell}"


def sources(env, levels):
    """DC sources for the core's control inputs (levels in volts or 'clock')."""
    return [f"Vin_{n} {n} 0 {v}" for n, v in levels.items() if not isinstance(v, str)]


def lanes():
    return [rb.lane_load(c).strip() for c in ("clk0", "clk90", "clk180", "clk270")]


def core_levels(env, band, **extra):
    v = env.vdd
    levels = {"clk_in": "clock", "rstb": v, "preset": 0, "pfd_req": 0, "coarse_en": v,
              "band0": v if band & 1 else 0, "band1": v if band & 2 else 0,
              "thr0": 0, "thr1": 0, "dcc_en": 0, "clr": v}
    levels.update(extra)
    return levels


def head(env, title, core=None):
    return [f"* {title}, {env.corner}", f".include {env.header}", f".include {env.netlist}",
            f".include {core or rb.CORE}", f"Vdd vdd 0 {env.vdd}", f"Vlane vdd_lane 0 {env.vdd}"]


# ---------------------------------------------------------------- line curve

def line_deck(env, instances, netlist, runs, ac=False):
    """INBUF, line, tap buffers and the divider's input, vctl held by a source; each run
    (name, band, vctl, current pulled out of vctlp, clock, (cycles, steps a cycle, cycles before
    the read)) a short transient, and with ac the vctl -> vctlp response at every point."""
    v = env.vdd
    d = head(env, "model: line curve")
    d += pick(instances, netlist, {"rq_inbuf", "rq_line", "rq_div8"})
    d += [rb.lane_load(c).strip() for c in ("clk0", "clk90", "clk180", "clk270", "clk360")]
    d += ["Vb0 band0 0 0", "Vb1 band1 0 0", f"Vduty vduty 0 {v / 2}", f"Vrst rstb 0 {v}",
          rb.clock_source("clk", "clk_in", LINE_FREQ[0], 0.5, v).strip(),
          "Vhold vctl 0 0.9 ac 1", "Iprobe xline.vctlp 0 0",
          ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    taps = "v(clk0) v(clk90) v(clk180) v(clk270) v(clk360) v(xline.vctlp)"
    for name, b, x, ip, f, (cycles, steps, _) in runs:
        T = 1 / f
        d += [f"alter vb0 dc={v if b & 1 else 0}", f"alter vb1 dc={v if b & 2 else 0}",
              f"alter @vclk[pulse] = [ 0 {v} 0.2n 80p 80p {T / 2 - 80e-12:.6g} {T:.6g} ]",
              f"alter vhold dc={x}", f"alter iprobe dc={ip}",
              f"tran {T / steps:.4g} {cycles * T:.4g} 0 {T / steps:.4g}",
              f"wrdata {name} {taps}"]
    if ac:
        d += ["alter iprobe dc=0", "alter vb0 dc=0", "alter vb1 dc=0"]
        for i, x in enumerate(VCTL_POINTS):
            d += [f"alter vhold dc={x}", "ac dec 20 1meg 10g",
                  f"wrdata ac_{i}.txt vm(xline.vctlp)"]
    d += [".endc", ".end"]
    return "\n".join(d) + "\n"


def read_line(env, name, f, settle):
    """The line's delay from the settling cycles on (None where it lost edges) and vctlp's mean;
    fails where the read a cycle earlier differs by more than SETTLED, since the run is then too
    short to have left its start-up."""
    T = 1 / f
    names = ["v(clk0)", "v(clk90)", "v(clk180)", "v(clk270)", "v(clk360)", "v(xline.vctlp)"]
    w = wave.load(env.dir / name, names)
    t = w["time"]
    reads = []
    for start in (settle, settle - 1):
        try:
            ld = line_delay(t, [w[n] for n in names[:5]], env.vdd / 2, start * T)
        except LineDelayError:
            ld = None
        ok = ld is not None and ld.complete and np.isfinite(ld.total)
        reads.append(ld.total if ok else None)
    delay, before = reads
    if delay is not None and before is not None and abs(before - delay) > SETTLED * delay:
        raise rb.BenchError(f"{name}: the delay read from cycle {settle} is {delay * 1e12:.0f} ps "
                            f"and from cycle {settle - 1} {before * 1e12:.0f} ps, so the run is "
                            "too short to have left its start-up")
    vp = float(np.mean(w["v(xline.vctlp)"][t > settle * T]))
    return delay, vp


def pole(path):
    """vctl -> vctlp time constant (s) from an ac file, or None where vctlp does not follow."""
    w = np.loadtxt(path, skiprows=1)
    if w.ndim != 2 or w.shape[0] < 10 or not np.all(np.isfinite(w)) or w[0, 1] <= 0:
        raise rb.BenchError(f"{path.name}: no usable ac response")
    try:
        return mf.pole(w[:, 0], w[:, 1])
    except mf.FitError as e:
        raise rb.BenchError(f"{path.name}: {e}") from e


def line_pass(env, tag, instances, netlist, runs, ac=False):
    for name, *_, (cycles, steps, settle) in runs:
        if settle < 1 or cycles - settle < READ_CYCLES:
            raise rb.BenchError(f"{name}: {cycles} cycles read from cycle {settle} leave fewer "
                                f"than {READ_CYCLES} cycles to read")
    decks = []
    for k, part in enumerate(split_runs(runs, pass_decks())):
        deck = env.dir / (f"{tag}.cir" if k == 0 else f"{tag}_{k}.cir")
        deck.write_text(line_deck(env, instances, netlist, part, ac and k == 0))
        decks.append(deck)
    with cf.ThreadPoolExecutor(len(decks)) as pool:
        for f in [pool.submit(rb.run_ngspice, d, d.with_suffix(".log"), 1800) for d in decks]:
            f.result()
    return {name: read_line(env, name, f, length[2]) for name, b, x, ip, f, length in runs}


def pass_decks(loadavg="/proc/loadavg"):
    """Decks a line pass is split into: one a core that this process may use and that no other
    task is running on as the pass starts, at least one and at most PASS_DECKS. More decks than
    idle cores only share the cores and cost user time (a copy of the charge-on-vctl deck took
    9 % more user time run sixteen at a time on eight cores than eight at a time). Where the
    running tasks cannot be read, one deck. The split moves no read, so neither does this."""
    cores = len(os.sched_getaffinity(0))
    try:
        running = int(pathlib.Path(loadavg).read_text().split()[3].split("/")[0])
    except (OSError, IndexError, ValueError):
        return 1
    idle = cores - max(running - 1, 0)       # the running count holds this process too
    return max(1, min(PASS_DECKS, idle))


def split_runs(runs, n):
    """runs in n contiguous parts of nearly equal length, in their order; none empty."""
    n = max(1, min(n, len(runs)))
    size, extra = divmod(len(runs), n)
    parts, start = [], 0
    for k in range(n):
        end = start + size + (1 if k < extra else 0)
        parts.append(runs[start:end])
        start = end
    return parts


def sparse_points():
    """The first pass's points: every other one, and the last."""
    n = len(VCTL_POINTS)
    return sorted(set(range(0, n, 2)) | {n - 1})


def first_pass(env, instances, netlist, points=None, tag="coarse", known=None):
    """Delays at the band's low clock on every other point (or at points {band: [index]} of
    them, added to known), and from them each point's lock clock."""
    n = len(VCTL_POINTS)
    sparse = sparse_points()
    if points is None:
        points = {b: sparse for b in range(4)}
    runs = [(f"coarse_{b}_{i}.txt", b, VCTL_POINTS[i], 0.0, LINE_FREQ[b], FIRST_PASS)
            for b in sorted(points) for i in points[b]]
    first = line_pass(env, tag, instances, netlist, runs)
    low = known or [[None] * n for _ in range(4)]
    for b in points:
        for i in points[b]:
            low[b][i] = first[f"coarse_{b}_{i}.txt"][0]
    return low, sparse, mf.lock_clocks(low, sparse, VCTL_POINTS, LINE_FREQ, F_CLOCK)


def lock_runs(freq, points):
    """Runs at each point's lock clock, points {band: [point index]}."""
    return [(f"lock_{b}_{i}.txt", b, VCTL_POINTS[i], 0.0, freq[(b, i)], LOCK_PASS[b])
            for b in sorted(points) for i in points[b]]


def loop_runs(freq, points):
    return [(f"loop_{b}_{i}.txt", b, VCTL_POINTS[i], 0.0, F_LOOP, LOOP_PASS)
            for b in sorted(points) for i in points[b] if freq[(b, i)] * LOOP_REACH >= F_LOOP]


def probe_runs(freq):
    """The p side's share: three runs at one clock, vctl on either side and vctlp pulled alone."""
    pb, px, pi = P_PROBE
    pk = VCTL_POINTS.index(px)
    return [(f"probe_{k}.txt", pb, xk, ik, freq[(pb, pk)], LOCK_PASS[pb])
            for k, (xk, ik) in enumerate([(px - 0.05, 0.0), (px + 0.05, 0.0), (px, pi)])]


def line_fit(env, low, sparse, freq, reads, measured=None, estimate=None):
    """Table, lost points, p share and poles from the second pass's reads; measured[b] lists
    the points of band b that the table may take (every point where None or not given). With
    the first pass's estimates, a point not run holds its estimate and is marked not run."""
    n = len(VCTL_POINTS)
    lock = [[reads.get(f"lock_{b}_{i}.txt", (None,))[0] for i in range(n)] for b in range(4)]
    loop = [[reads.get(f"loop_{b}_{i}.txt", (None,))[0] for i in range(n)] for b in range(4)]
    args = (low, lock, loop, freq, sparse, VCTL_POINTS, LINE_FREQ, F_LOOP)
    run = None
    if measured is None:
        table, lost, by_clock = mf.line_table(*args)
    elif estimate is not None:
        table, lost, by_clock, run = mf.run_table(*args, measured, estimate)
    else:
        table, lost, by_clock = mf.partial_table(*args, measured)
    pb, px, _ = P_PROBE
    share = mf.p_share(reads["probe_0.txt"], reads["probe_1.txt"], reads["probe_2.txt"],
                       reads[f"lock_{pb}_{VCTL_POINTS.index(px)}.txt"])
    tau = mf.hold_poles([pole(env.dir / f"ac_{i}.txt") for i in range(n)])
    return {"table": table, "lost": lost, "p_share": share, "tau": tau, "by_clock": by_clock,
            "run": run}


def line_curve(env, instances, netlist):
    """The delay at each band and point, clocked at the frequency at which it is one period
    (the line's delay depends on its clock: band 1 at tt runs about 80 ps, 4 %, shorter at
    600 MHz than at 250 MHz); a first pass at a low clock, on every other point, finds those
    frequencies. The second pass also clocks every point at the loop's own clock F_LOOP, so
    that the model has each point's delay at two or three clocks (line_by_clock)."""
    low, sparse, freq = first_pass(env, instances, netlist)
    every = {b: list(range(len(VCTL_POINTS))) for b in range(4)}
    runs = lock_runs(freq, every) + probe_runs(freq) + loop_runs(freq, every)
    second = line_pass(env, "lock", instances, netlist, runs, ac=True)
    return line_fit(env, low, sparse, freq, second)


# ---------------------------------------------------------------- capacitance on vctl

ON_VCTL = {"rq_bias", "rq_inbuf", "rq_line", "rq_cp_f", "rq_cp_c", "rq_lf"}


def cap_deck(env, instances, netlist, band, v_start, steps, charge):
    """Every block on vctl with the PFDs' outputs held idle; charge steps into vctl."""
    v = env.vdd
    T = 1 / F_LOOP
    t0 = 6 * T
    i_amp = charge / INJECT_WIDTH
    pwl = ["0 0"]
    for k in range(steps):
        ts = t0 + (k + 1) * PLATEAU * T
        pwl += [f"{ts:.6g} 0", f"{ts + 50e-12:.6g} {i_amp:.6g}",
                f"{ts + INJECT_WIDTH:.6g} {i_amp:.6g}", f"{ts + INJECT_WIDTH + 50e-12:.6g} 0"]
    tstop = t0 + (steps + 1) * PLATEAU * T
    d = head(env, "model: charge on vctl")
    d += pick(instances, netlist, ON_VCTL)
    d += [rb.lane_load(c).strip() for c in ("clk0", "clk90", "clk180", "clk270", "clk360")]
    d += [f"Vb0 band0 0 {v if band & 1 else 0}", f"Vb1 band1 0 {v if band & 2 else 0}",
          f"Vduty vduty 0 {v / 2}", "Vup up 0 0", f"Vupb upb 0 {v}", "Vdn dn 0 0",
          f"Vdnb dnb 0 {v}", "Vupc upc 0 0", "Vdnc dnc 0 0", f"Ven coarse_en 0 {v}",
          "Vpre preset 0 0", rb.clock_source("clk", "clk_in", F_LOOP, 0.5, v).strip(),
          f"Iinj 0 vctl PWL({' '.join(pwl)})",
          f".ic v(vctl)={v_start}",
          ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
          f"tran {T / 50:.4g} {tstop:.4g} 0 {T / 50:.4g}",
          "wrdata cap.txt v(vctl) v(clk0) v(clk90) v(clk180) v(clk270) v(clk360)",
          ".endc", ".end"]
    return "\n".join(d) + "\n", t0


def capacitance(env, instances, netlist, v_lo, v_hi, band):
    """C(vctl) from charge steps walked up the window, and G measured directly as the delay
    change a step makes."""
    T = 1 / F_LOOP
    steps = 6
    v_start = max(v_lo - 0.05, 0.3)
    charge = C_GUESS * (v_hi + 0.05 - v_start) / steps
    deck = env.dir / "cap.cir"
    text, t0 = cap_deck(env, instances, netlist, band, v_start, steps, charge)
    deck.write_text(text)
    rb.run_ngspice(deck, env.dir / "cap.log", timeout=1800)
    names = ["v(vctl)", "v(clk0)", "v(clk90)", "v(clk180)", "v(clk270)", "v(clk360)"]
    w = wave.load(env.dir / "cap.txt", names)
    t = w["time"]
    levels = mf.plateaus(t0, steps, T, PLATEAU, INJECT_WIDTH)
    delays = []
    for a, z, _ in levels:
        sel = (t >= a) & (t <= z)
        try:
            ld = line_delay(t[sel], [w[n][sel] for n in names[1:]], env.vdd / 2, a + T)
            delays.append(ld.total if ld.complete else math.nan)
        except LineDelayError:
            delays.append(math.nan)
    return mf.capacitance(t, w["v(vctl)"], levels, delays, charge)


# ---------------------------------------------------------------- pumps

def pump_deck(env, instances, netlist):
    v = env.vdd
    rename = {("xcc", "vctl"): "vctl_c"}
    d = head(env, "model: pump currents", core=None)[:3] + [f"Vdd vdd 0 {v}"]
    d += pick(instances, netlist, {"rq_bias", "rq_cp_f", "rq_cp_c", "rq_lf"}, rename)
    d += ["Vpre preset 0 0", f"Vup up 0 {v}", "Vupb upb 0 0", f"Vdn dn 0 0", f"Vdnb dnb 0 {v}",
          f"Vupc upc 0 {v}", "Vdnc dnc 0 0", f"Ven coarse_en 0 {v}",
          "Vb0 band0 0 0", "Vb1 band1 0 0", "Vf vctl 0 0.9", "Vc vctl_c 0 0.9"]
    d += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    n = 0
    for b in range(4):
        d += [f"alter vb0 dc={v if b & 1 else 0}", f"alter vb1 dc={v if b & 2 else 0}"]
        for side, (up, dn) in (("up", (v, 0)), ("dn", (0, v))):
            d += [f"alter vup dc={up}", f"alter vupb dc={v - up}", f"alter vdn dc={dn}",
                  f"alter vdnb dc={v - dn}", f"alter vupc dc={up}", f"alter vdnc dc={dn}",
                  "dc vf 0.2 1.7 0.05",
                  f"wrdata pump_{b}_{side}.txt i(vf)"]
            n += 1
        d += [f"alter vf dc=0.9", f"alter vup dc={v}", f"alter vdn dc=0", f"alter vupc dc={v}",
              f"alter vdnc dc=0", "dc vc 0.2 1.7 0.1", f"wrdata pumpc_{b}_up.txt i(vc)",
              f"alter vup dc=0", f"alter vdn dc={v}", f"alter vupc dc=0", f"alter vdnc dc={v}",
              "dc vc 0.2 1.7 0.1", f"wrdata pumpc_{b}_dn.txt i(vc)"]
    d += ["alter vf dc=0.9", "alter vc dc=0.9", "alter vup dc=0", f"alter vupb dc={v}",
          "alter vdn dc=0", f"alter vdnb dc={v}", "alter vupc dc=0", "alter vdnc dc=0",
          "alter vb0 dc=0", "alter vb1 dc=0",
          "op", "print v(v_hi)", "print i(vf)", "print i(vc)"]
    if "v_g" in subckt_ports(netlist, "rq_bias"):
        d += ["print v(v_g)"]
    d += [".endc", ".end"]
    return "\n".join(d) + "\n"


def read_sweep(path, name):
    w = np.loadtxt(path, skiprows=1)
    if w.ndim != 2 or w.shape[0] < 12 or not np.all(np.isfinite(w)):
        raise rb.BenchError(f"{path.name}: garbled sweep")
    return w[:, 0], np.abs(w[:, 1])


def pumps(env, instances, netlist):
    deck = env.dir / "pump.cir"
    deck.write_text(pump_deck(env, instances, netlist))
    out = rb.run_ngspice(deck, env.dir / "pump.log")
    v_hi = rb.read_meas(out, ["v(v_hi)"])["v(v_hi)"]
    has_g = "v_g" in subckt_ports(netlist, "rq_bias")
    v_g = rb.read_meas(out, ["v(v_g)"])["v(v_g)"] if has_g else v_hi
    fine, coarse = {}, {}
    for b in range(4):
        for side in ("up", "dn"):
            fine[(b, side)] = read_sweep(env.dir / f"pump_{b}_{side}.txt", "i(vf)")
            coarse[(b, side)] = read_sweep(env.dir / f"pumpc_{b}_{side}.txt", "i(vc)")
    pump = mf.pump_window(fine, coarse, v_hi, PUMP_BAND)
    idle = rb.read_meas(out, ["i(vf)", "i(vc)"])
    pump.update(v_g=v_g, v_g_from_bias=has_g, i_leak=idle["i(vf)"] + idle["i(vc)"])
    return pump


# ---------------------------------------------------------------- PFDs, lock control, pumps

def chain_errors():
    errs = [0.0] * CHAIN_WARM + list(CHAIN_FINE_PS)
    codes = [0] * len(errs)
    for code in range(4):
        # two cycles at zero error after each change of code and of sign: a code change kicks
        # the pumps, and at ss_hot PFD_F misses a feedback edge 300 ps early right after one
        # 300 ps late
        for sign in (1, -1):
            errs += [0, 0] + [sign * e for e in CHAIN_COARSE_PS]
            codes += [code] * (2 + len(CHAIN_COARSE_PS))
    return [e * 1e-12 for e in errs], codes


def tap_buffer(netlist):
    """rq_line_tap's subcircuit from spice/rq_line.spice where the netlist has none: the extracted
    line is flat, and the chain drives the PFDs through one schematic tap buffer."""
    if re.search(r"^\.subckt\s+rq_line_tap\b", netlist, re.M | re.I):
        return []
    m = re.search(r"^\.subckt\s+rq_line_tap\b.*?^\.ends\b[^\n]*", (ROOT / "spice" / "rq_line.spice").read_text(),
                  re.M | re.S | re.I)
    if not m:
        raise rb.BenchError("spice/rq_line.spice has no rq_line_tap")
    return m.group(0).splitlines()


def chain_deck(env, instances, netlist, vctl):
    """PFD_F, CP_F, PFD_C, LOCKCTL and CP_C from tap buffers driven by set edges; each pump
    into its own held vctl."""
    v = env.vdd
    T = 1 / F_LOOP
    errs, codes = chain_errors()
    t_first = 1e-9
    ref = [t_first + k * T for k in range(len(errs))]
    fb = [r + e for r, e in zip(ref, errs)]

    def clock(rises):
        pts = [(0.0, 0.0)]
        for t in rises:
            pts += [(t, 0.0), (t + 80e-12, v), (t + T / 2, v), (t + T / 2 + 80e-12, 0.0)]
        return " ".join(f"{a:.6e} {b:.4f}" for a, b in pts)

    def code_pwl(bit):
        pts, last = [], None
        for k, c in enumerate(codes):
            level = v * (c >> bit & 1)
            if level != last:
                t = ref[k] - T / 2
                pts += [(max(t - 1e-12, 0), last if last is not None else level), (max(t, 0), level)]
                last = level
        return " ".join(f"{a:.6e} {b:.4f}" for a, b in pts)

    rename = {("xcc", "vctl"): "vctl_c"}
    d = head(env, "model: PFDs, lock control and pumps")
    d += pick(instances, netlist, {"rq_bias", "rq_cp_f", "rq_lockctl", "rq_cp_c"}, rename)
    d += pick(instances, netlist, {"rq_pfd_f", "rq_pfd_c"}, keep=lambda n: "clk0" in n)
    d += tap_buffer(netlist)
    d += ["Xtb0 vdd 0 t0 clk0 rq_line_tap", "Xtb4 vdd 0 t360 clk360 rq_line_tap"]
    d += [f"Vref t0_src 0 PWL({clock(ref)})", "Rref t0_src t0 100",
          f"Vfb t360_src 0 PWL({clock(fb)})", "Rfb t360_src t360 100",
          rb.lane_load("clk0").strip(), rb.lane_load("clk360").strip(),
          f"Vpfd pfd_en 0 {v}", f"Ven coarse_en 0 {v}",
          f"Vb0 band0 0 {v if PUMP_BAND & 1 else 0}", f"Vb1 band1 0 {v if PUMP_BAND & 2 else 0}",
          f"Vt0 thr0 0 PWL({code_pwl(0)})", f"Vt1 thr1 0 PWL({code_pwl(1)})",
          f"Vf vctl 0 {vctl:.4f}", f"Vc vctl_c 0 {vctl:.4f}",
          ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
          f"tran 1p {ref[-1] + T:.6e} 0 {CHAIN_STEP:.3g}",
          "wrdata chain.txt v(clk0) v(clk360) i(vf) i(vc) v(upc) v(dnc)",
          ".endc", ".end"]
    return "\n".join(d) + "\n", ref, errs, codes


def chain(env, instances, netlist, vctl, i_f, i_c):
    T = 1 / F_LOOP
    deck = env.dir / "chain.cir"
    text, ref, errs, codes = chain_deck(env, instances, netlist, vctl)
    deck.write_text(text)
    rb.run_ngspice(deck, env.dir / "chain.log", timeout=1800)
    w = wave.load(env.dir / "chain.txt", ["v(clk0)", "v(clk360)", "i(vf)", "i(vc)"])
    t = w["time"]
    r0 = edges.crossings(t, w["v(clk0)"], env.vdd / 2, rising=True)
    r360 = edges.crossings(t, w["v(clk360)"], env.vdd / 2, rising=True)
    if len(r0) != len(ref) or len(r360) != len(ref):
        raise rb.BenchError(f"chain run: {len(r0)} and {len(r360)} edges for {len(ref)} cycles")
    e = r360 - r0
    # charge into each held vctl a cycle (into the circuit: minus the source's current)
    bounds = np.concatenate((r0 - T / 3, [r0[-1] + 2 * T / 3]))
    bounds[-1] = min(bounds[-1], t[-1])
    q_f = -np.diff(np.interp(bounds, t, _cumulative(t, w["i(vf)"])))
    q_c = -np.diff(np.interp(bounds, t, _cumulative(t, w["i(vc)"])))
    # mean time of each cycle's charge after clk0's edge
    when = {}
    for name in ("i(vf)", "i(vc)"):
        qt = -np.diff(np.interp(bounds, t, _cumulative(t, w[name] * t)))
        q = -np.diff(np.interp(bounds, t, _cumulative(t, w[name])))
        with np.errstate(divide="ignore", invalid="ignore"):
            when[name] = np.where(np.abs(q) > 1e-17, qt / q - r0, 0.0)
    if np.median(q_f[CHAIN_WARM + 8:CHAIN_WARM + 14:2]) < 0:
        # the source's current sense: UP (e > 0) must put charge into vctl
        q_f, q_c = -q_f, -q_c
    fine = range(CHAIN_WARM, CHAIN_WARM + len(CHAIN_FINE_PS))
    ch = mf.chain_fit(errs, codes, fine, e, q_f, q_c,
                      {"fine": when["i(vf)"], "coarse": when["i(vc)"]}, i_c, MOVES, PUMP_BAND)
    with open(env.dir / "chain_charge.txt", "w") as fh:
        fh.write("cycle code error_ps q_fine_fC q_coarse_fC\n")
        for k in range(len(errs)):
            fh.write(f"{k} {codes[k]} {e[k] * 1e12:.2f} {q_f[k] * 1e15:.3f} {q_c[k] * 1e15:.3f}\n")
    return ch


def _cumulative(t, i):
    return np.concatenate(([0.0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)))


# ---------------------------------------------------------------- fit

def block_fits(env, instances, netlist):
    pump = pumps(env, instances, netlist)
    print(f"pumps: window {pump['v_lo']:.3f} .. {pump['v_hi']:.3f} V, v_g {pump['v_g']:.3f} V"
          + ("" if pump["v_g_from_bias"] else " (rq_bias has no v_g: preset pulls to v_hi)"))
    cap = capacitance(env, instances, netlist, pump["v_lo"], pump["v_hi"], PUMP_BAND)
    mid = (pump["v_lo"] + pump["v_hi"]) / 2
    ch = chain(env, instances, netlist, mid, pump["i_f"][PUMP_BAND], pump["i_c"][PUMP_BAND])
    print(f"coarse pump through the chain, charge over error: UP {ch['i_c_up'] * 1e6:.0f} uA, "
          f"DN {ch['i_c_dn'] * 1e6:.0f} uA against {pump['i_c'][PUMP_BAND] * 1e6:.0f} uA at DC")
    return pump, cap, ch


def report_fit(fit, line, cap, ch):
    points, caps, gains = cap
    for b, x in line["lost"]:
        print(f"line lost edges: band {b} at vctl {x:.2f} V (held at the nearest point)")
    print("capacitance on vctl (pF at V): "
          + ", ".join(f"{c * 1e12:.3f} at {p:.2f}" for p, c in zip(points, caps)))

    def fitted(p):
        try:
            return f"{fit.gain(PUMP_BAND, p) * 1e-3:.3f}"
        except UnrunPoint:
            return "-"

    print(f"gain G in band {PUMP_BAND}, measured by the charge steps against the fit (ps/fC at V): "
          + ", ".join(f"{g * 1e-3:.3f}/{fitted(p)} at {p:.2f}" for p, g in zip(points, gains)))
    print("Td, least error that moves coarse charge (ps, up and dn for codes 0 to 3): "
          + " ".join(f"{x * 1e12:.0f}" for x in ch["td_sides"]))


def make_fit(env, source):
    """The fit of every point in both line passes."""
    netlist = env.netlist.read_text()
    instances = core_instances(rb.CORE.read_text())
    pump, cap, ch = block_fits(env, instances, netlist)
    line = line_curve(env, instances, netlist)
    fit = mf.corner_fit(env.corner, source, env.vdd, VCTL_POINTS, pump, line, cap[:2], ch)
    report_fit(fit, line, cap, ch)
    return fit


class FigureRuns:
    """The second line pass run only at the points that the model bench's figures read: the
    first pass runs every sparse point and sets every lock clock, and each call of add runs the
    lock-clock and 600 MHz transients of the points asked for, with their first-pass
    neighbours. A point not run holds its first pass's estimate, which the fit refuses to read
    (UnrunPoint)."""

    def __init__(self, env, source):
        self.env, self.source = env, source
        self.netlist = env.netlist.read_text()
        self.instances = core_instances(rb.CORE.read_text())
        self.pump, self.cap, self.chain = block_fits(env, self.instances, self.netlist)
        self.low, self.sparse, self.freq = first_pass(env, self.instances, self.netlist)
        self.estimate = mf.estimates(self.low, self.sparse, VCTL_POINTS)
        self.run = {b: set() for b in range(4)}
        self.reads = {}
        self.passes = 0

    def add(self, need):
        """Runs the points need {band: [index]} not yet run; False where none is new."""
        need = mf.with_neighbours(self.sparse, {b: sorted(need.get(b, ())) for b in range(4)})
        new = {b: [i for i in need[b] if i not in self.run[b]] for b in range(4)}
        new = {b: keep for b, keep in new.items() if keep}
        if not new:
            return False
        runs = lock_runs(self.freq, new) + loop_runs(self.freq, new)
        first = self.passes == 0
        if first:
            runs += probe_runs(self.freq)
        tag = "lock" if first else f"lock_add{self.passes}"
        self.reads.update(line_pass(self.env, tag, self.instances, self.netlist, runs,
                                    ac=first))
        self.passes += 1
        for b, keep in new.items():
            self.run[b] |= set(keep)
        return True

    def add_every_point(self):
        return self.add({b: range(len(VCTL_POINTS)) for b in range(4)})

    def fit(self):
        n = len(VCTL_POINTS)
        measured = [None if len(self.run[b]) == n else sorted(self.run[b]) for b in range(4)]
        line = line_fit(self.env, self.low, self.sparse, self.freq, self.reads, measured,
                        self.estimate)
        fit = mf.corner_fit(self.env.corner, self.source, self.env.vdd, VCTL_POINTS, self.pump,
                            line, self.cap[:2], self.chain)
        return fit, line


def first_needs(runs):
    """The points that fine_bandwidth and the cold start read, from the first pass: the points
    near the delays that fine_bandwidth reads at its clocks (mf.figure_points), the band
    search's points at v_g in every band, the probe's point, and band 0 from the window's bottom
    to v_g, where the preset pulls vctl before the search."""
    pump = runs.pump
    freqs = frequencies()
    need = mf.figure_points(runs.estimate, (1 / freqs.max(), 1 / freqs.min()))
    lo = max(pump["v_lo"], VCTL_POINTS[0])
    hold = min(max(pump["v_g"], lo), min(pump["v_hi"], VCTL_POINTS[-1]))
    near = mf.search_points(VCTL_POINTS, runs.sparse, hold)
    need = {b: set(need[b]) | set(near) for b in range(4)}
    pb, px, _ = P_PROBE
    need[pb].add(VCTL_POINTS.index(px))
    n = len(VCTL_POINTS)
    bottom = int(np.clip(np.searchsorted(VCTL_POINTS, lo) - 1, 0, n - 2))
    top = int(np.clip(np.searchsorted(VCTL_POINTS, hold) - 1, 0, n - 2)) + 1
    need[0] |= set(range(bottom, top + 1))
    return need


def figure_fit(env, source):
    """The fit over the points that fine_bandwidth and the cold start read, and both figures.
    The cold start's band at COLD_START_FREF is run at every point. Where a figure reads a
    point not run, that point is run and both figures are computed again; where the first
    pass's estimate puts a point run on the wrong side of a delay read, every point is run,
    since the points not run are judged by that estimate."""
    runs = FigureRuns(env, source)
    runs.add(first_needs(runs))
    n = len(VCTL_POINTS)
    for _ in range(4 * n + 2):
        fit, line = runs.fit()
        every = all(len(runs.run[b]) == n for b in range(4))
        misses = [] if every else mf.estimate_misses(fit, runs.estimate, frequencies(),
                                                     line["lost"])
        if misses:
            b, i, f, share = misses[0]
            print(f"line estimate misplaced: band {b} at {VCTL_POINTS[i]:.2f} V lies "
                  f"{share * 100:.1f} % across one period at {f / 1e6:.0f} MHz from its "
                  "estimate's side, so every point is run")
            runs.add_every_point()
            continue
        try:
            band = band_search(fit, COLD_START_FREF)["band"]
            if band is not None and runs.add({band: range(n)}):
                continue
            bw = fine_bw(fit)
            fit_path = env.dir / "fit.json"
            fit.to_json(fit_path)
            start = cold_start(env, fit_path)
        except UnrunPoint as e:
            print(f"line read where not run: band {e.band} at "
                  + " ".join(f"{VCTL_POINTS[i]:.2f}" for i in e.points) + " V, run and read again")
            if not runs.add({e.band: e.points}):
                raise rb.BenchError(f"{e}, though it was run") from e
            continue
        report_fit(fit, line, runs.cap, runs.chain)
        for b in range(4):
            rest = [VCTL_POINTS[i] for i in range(n) if i not in runs.run[b]]
            if rest:
                print(f"line not run: band {b} at " + " ".join(f"{x:.2f}" for x in rest)
                      + " V (no figure reads them)")
        return fit, bw, start
    raise rb.BenchError("the figures kept reading points not run")


def agree_fit(env, source):
    """The fit that the step reads: every band at the points around v_g, where the band search
    reads the line at 600 MHz, then the band it takes at every point. The other bands' table
    rows hold those points' delays elsewhere, which neither the search nor the step reads.
    Returns the fit and its band."""
    netlist = env.netlist.read_text()
    instances = core_instances(rb.CORE.read_text())
    pump, cap, ch = block_fits(env, instances, netlist)
    n = len(VCTL_POINTS)
    sparse = sparse_points()
    hold = min(max(pump["v_g"], max(pump["v_lo"], VCTL_POINTS[0])),
               min(pump["v_hi"], VCTL_POINTS[-1]))
    near = mf.search_points(VCTL_POINTS, sparse, hold)
    measured = [list(near) for _ in range(4)]
    pb, px, _ = P_PROBE
    pk = VCTL_POINTS.index(px)
    search = {b: list(near) for b in range(4)}
    clocked = {b: mf.clock_points(sparse, near + ([pk] if b == pb else [])) for b in range(4)}
    low, _, freq = first_pass(env, instances, netlist, clocked)
    mf.check_clock_points(low, clocked)
    centre = {} if pk in near else {pb: [pk]}
    runs = lock_runs(freq, search) + lock_runs(freq, centre) + probe_runs(freq) \
        + loop_runs(freq, search)
    reads = line_pass(env, "lock", instances, netlist, runs, ac=True)
    line = line_fit(env, low, sparse, freq, reads, measured)
    fit = mf.corner_fit(env.corner, source, env.vdd, VCTL_POINTS, pump, line, cap[:2], ch)
    band = band_search(fit, F_LOOP)["band"]
    print(f"agree: band search at {hold:.3f} V reads points "
          + ", ".join(f"{VCTL_POINTS[i]:.2f}" for i in near) + f" V, takes band {band}")
    if band is None:
        raise rb.BenchError("the band search finds no band at 600 MHz, and the fit around v_g "
                            "cannot choose the step's band")

    low, _, freq = first_pass(env, instances, netlist,
                              {band: [i for i in sparse if i not in clocked[band]]},
                              "coarse_band", low)
    rest = {band: [i for i in range(n) if i not in near and not (band == pb and i == pk)]}
    lock_only = {band: [i for i in range(n) if i not in near]}
    reads.update(line_pass(env, "lock_band", instances, netlist,
                           lock_runs(freq, rest) + loop_runs(freq, lock_only)))
    measured[band] = None
    line = line_fit(env, low, sparse, freq, reads, measured)
    fit = mf.corner_fit(env.corner, source, env.vdd, VCTL_POINTS, pump, line, cap[:2], ch)
    if band_search(fit, F_LOOP)["band"] != band:
        raise rb.BenchError("the band search takes another band once its band is run at every "
                            "point")
    report_fit(fit, line, cap, ch)
    return fit, band


def describe(fit, bands=range(4)):
    def ps(b, row):
        return " ".join(f"{d * 1e12:6.0f}" if fit.is_run(b, i) else f"{'-':>6}"
                        for i, d in enumerate(row))

    for b in bands:
        row = ps(b, fit.line_delay[b])
        print(f"line delay band {b} (ps at vctl {VCTL_POINTS[0]} .. {VCTL_POINTS[-1]}): {row}")
    print("vctlp pole (MHz): " + " ".join(f"{1 / (2 * math.pi * t) / 1e6:.0f}" for t in fit.tau_p))
    for b in bands:
        row = fit.curve(b, F_LOOP)
        print(f"line delay band {b} at {F_LOOP / 1e6:.0f} MHz (ps at vctl {VCTL_POINTS[0]} .. "
              f"{VCTL_POINTS[-1]}): " + ps(b, row)
              + f", {sum(len(p) for i, p in enumerate(fit.line_by_clock[b]) if fit.is_run(b, i))}"
              " points at their clocks")
    print("pump currents at the window's edges over mid-window, band 1 (fine, coarse): "
          + ", ".join(f"{e[0] / fit.i_f[1]:.3f} .. {e[1] / fit.i_f[1]:.3f}" for e in [fit.i_f_edge[1]])
          + ", " + ", ".join(f"{e[0] / fit.i_c[1]:.3f} .. {e[1] / fit.i_c[1]:.3f}"
                             for e in [fit.i_c_edge[1]]))
    for name, law in (("fine", fit.fine_charge), ("coarse", fit.coarse_charge)):
        print(f"charge's share in the first cycle a, 1 - s - t_q / T at 600 MHz, {name}: "
              + landing(fit, law, 1 / F_LOOP))
    figures = {"i_f_band0_ua": fit.i_f[0] * 1e6, "i_f_band3_ua": fit.i_f[3] * 1e6,
               "i_c_band0_ua": fit.i_c[0] * 1e6, "mismatch_f_pct": max(map(abs, fit.mismatch_f)) * 100,
               "td_code0_ps": fit.td[0] * 1e12, "td_code3_ps": fit.td[3] * 1e12,
               "dead_zone_ps": fit.dead_zone * 1e12, "c_vctl_pf": np.mean(fit.c_vctl) * 1e12,
               "p_share": fit.p_share, "i_leak_na": fit.i_leak * 1e9,
               "v_lo": fit.v_lo, "v_hi": fit.v_hi, "v_g": fit.v_g}
    for k, v in figures.items():
        print(f"fit {k} {v:.4g}")


def landing(fit, law, delay):
    """a at each measured error of 100 ps or more, for the law's charge and first moment."""
    rows = [law["charge"], law["time"]] if law is fit.fine_charge else \
        [law["charge"][0], law["time"][0]]
    out = []
    for e, q, t in zip(law["err"], *rows):
        if abs(e) >= 100e-12 and abs(q) > 1e-16:
            out.append(f"{(1 - fit.ref_share - t / delay):.2f} at {e * 1e12:.0f} ps")
    return ", ".join(out)


# ---------------------------------------------------------------- model runs

def fine_bw(fit):
    bw, b, f, v = fine_bandwidth(fit, frequencies())
    print(f"fine bandwidth worst: band {b} at {f / 1e6:.0f} MHz, vctl {v:.3f} V, "
          f"beta_F {fit.beta_f(b, v, f):.3f} (fine pump near lock {fit.i_f_lock(b) * 1e6:.0f} uA, "
          f"{fit.i_f[b] * 1e6:.0f} uA at DC)")
    return bw / 1e6


def unrun_read(text):
    """The first UnrunPoint that a log names, or None."""
    m = re.search(r"line point not run: band ([0-3]), points \[([0-9]+(?:, [0-9]+)*)\]", text)
    return None if m is None else UnrunPoint(int(m.group(1)), map(int, m.group(2).split(", ")))


def cold_start(env, fit_path):
    run = ROOT / "benches" / "logic_tb" / "run.py"
    if not run.is_file():
        raise rb.BenchError("the logic's cocotb bench (benches/logic_tb/run.py) is not there")
    work = env.dir / "cold_start"
    work.mkdir(exist_ok=True)
    p = subprocess.run([sys.executable, str(run), "cold_start", "--fit", str(fit_path),
                        "--fref", f"{COLD_START_FREF:.6g}", "--work", str(work)],
                       cwd=ROOT, capture_output=True, text=True, timeout=1200)
    (env.dir / "cold_start.log").write_text(p.stdout + p.stderr)
    m = re.findall(r"^\s*cold_start_us\s*=\s*([-+0-9.eE]+)\s*$", p.stdout, re.M)
    log = work / "cocotb.log"
    unrun = unrun_read(log.read_text()) if p.returncode != 0 and log.is_file() else None
    if unrun is not None:
        raise unrun
    if p.returncode != 0 or len(m) != 1:
        raise rb.BenchError(f"cold start run failed (exit {p.returncode}): "
                            + (p.stdout + p.stderr).strip()[-300:])
    return float(m[0])


# ---------------------------------------------------------------- agree: 45 degree step

def agree_core(core_text, netlist):
    """rq_core with pfd_en taken from the retime flop and made a port, so that the bench can
    release the PFDs after clk360's edge."""
    rt_ports = subckt_ports(netlist, "rq_retime")
    k = rt_ports.index("pfd_en")
    out, inside = [], False
    for line in logical_lines(core_text):
        w = line.split()
        if w[0].lower() == ".subckt" and w[1].lower() == "rq_core":
            inside = True
            out.append(" ".join([".subckt", "rq_core_agree"] + w[2:] + ["pfd_en"]))
            continue
        if w[0].lower().startswith(".ends") and inside:
            out.append(".ends rq_core_agree")
            inside = False
            continue
        if inside and w[-1].lower() == "rq_retime":
            w[1 + k] = "pfd_en_rt"
            line = " ".join(w)
        out.append(line)
    return "\n".join(out) + "\n"


def agree_deck(env, core_path, core_text, band, v_start):
    v = env.vdd
    T = 1 / F_LOOP
    t_req = STEP_WARM * T
    tstop = (STEP_WARM + STEP_CYCLES + 2) * T
    levels = core_levels(env, band, pfd_en="ext")
    d = head(env, f"agree: 45 degree step, band {band}", core=core_path)
    d += sources(env, levels)
    d += [rb.clock_source("clk", "clk_in", F_LOOP, 0.5, v).strip(),
          core_line(core_text, levels, cell="rq_core_agree"), *lanes(),
          f"Vreq req 0 PWL(0 0 {t_req:.6g} 0 {t_req + 50e-12:.6g} {v})",
          f"aadc [xcore.clk360 req] [d_clk d_req] a2d",
          f".model a2d adc_bridge in_low={v / 2} in_high={v / 2} rise_delay=1e-12 fall_delay=1e-12",
          "aff d_req d_clk null null d_q d_qb dff",
          ".model dff d_dff clk_delay=20e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 "
          "rise_delay=1e-12 fall_delay=1e-12",
          "adac [d_q] [pfd_en] d2a",
          f".model d2a dac_bridge out_low=0 out_high={v} t_rise=60p t_fall=60p",
          f".ic v(xcore.vctl)={v_start:.4f}",
          # vctl held at the start by a bench switch until a cycle before the release
          f"Vstart vstart 0 {v_start:.4f}",
          f"Vhold hold 0 PWL(0 {v} {t_req - T:.6g} {v} {t_req - T + 50e-12:.6g} 0)",
          "Shold vstart xcore.vctl hold 0 swhold",
          f".model swhold sw vt={v / 2} vh=0.1 ron=100 roff=1e12",
          ".options xtrtol=7",
          ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
          f"tran {T / STEP_SAMPLES:.4g} {tstop:.4g} 0 {T / STEP_SAMPLES:.4g}",
          "wrdata agree.txt v(clk0) v(xcore.clk360) v(xcore.vctl) v(pfd_en) v(xcore.upc) "
          "v(xcore.dnc)",
          ".endc", ".end"]
    return "\n".join(d) + "\n"


def agree_band(fit, run=range(4)):
    """The band found at 600 MHz, or else the first that holds both the lock point and the
    45 degree start; run lists the bands run at every point, and a band outside it fails, since
    its curve was not run."""
    T = 1 / F_LOOP
    found = band_search(fit, F_LOOP)
    order = ([found["band"]] if found["band"] is not None else []) + [0, 1, 2, 3]
    for b in order:
        if b not in run:
            raise rb.BenchError(f"band {b} holds no curve beyond the band search's points, so "
                                "the fit cannot choose the step's band")
        v_lock, v_start = fit.vctl_for(b, T, F_LOOP), fit.vctl_for(b, 1.125 * T, F_LOOP)
        if v_lock is not None and v_start is not None and \
                fit.v_lo <= v_start <= v_lock <= fit.v_hi:
            return b, v_lock, v_start
    raise rb.BenchError("no band holds both the lock point and the 45 degree start in the window")


def step_mismatch(e_tr, e_m):
    """Largest gap between the transistor and model errors as a percentage of the step; fails
    where it falls in the last STEP_TAIL cycles, since the comparison may then end too soon."""
    gap = np.abs(np.asarray(e_tr) - np.asarray(e_m))
    worst = int(np.argmax(gap))
    if worst >= len(gap) - STEP_TAIL:
        raise rb.BenchError(f"the largest gap falls at cycle {worst} of {len(gap)}: the step run is "
                            "too short for the comparison")
    return float(gap[worst] / abs(e_tr[0]) * 100)


def agree(env, fit, run):
    T = 1 / F_LOOP
    netlist = env.netlist.read_text()
    core_text = rb.CORE.read_text()
    band, v_lock, v_start = agree_band(fit, run)
    print(f"agree: band {band}, lock {v_lock:.3f} V, start {v_start:.3f} V (45 degrees long)")
    core_path = env.dir / "core_agree.spice"
    core_path.write_text(agree_core(core_text, netlist))
    deck = env.dir / "agree.cir"
    deck.write_text(agree_deck(env, core_path, core_path.read_text(), band, v_start))
    rb.run_ngspice(deck, env.dir / "agree.log", timeout=3600)
    w = wave.load(env.dir / "agree.txt", ["v(clk0)", "v(xcore.clk360)", "v(xcore.vctl)",
                                          "v(pfd_en)", "v(xcore.upc)", "v(xcore.dnc)"])
    t = w["time"]
    half = env.vdd / 2
    rel = edges.crossings(t, w["v(pfd_en)"], half, rising=True)
    if len(rel) != 1:
        raise rb.BenchError(f"pfd_en rose {len(rel)} times")
    r0 = edges.crossings(t, w["v(clk0)"], half, rising=True)
    r360 = edges.crossings(t, w["v(xcore.clk360)"], half, rising=True)
    r360 = r360[r360 > rel[0]]
    e_tr = lm.phase_error(r0, r360, T)[:STEP_CYCLES]
    if len(e_tr) < STEP_CYCLES - 2:
        raise rb.BenchError(f"only {len(e_tr)} cycles after the release")
    up = edges.crossings(t, w["v(xcore.upc)"], half, rising=True)
    dn = edges.crossings(t, w["v(xcore.dnc)"], half, rising=True)
    up, dn = up[up > rel[0]], dn[dn > rel[0]]
    if len(up) == 0 or (len(dn) and dn[0] < up[0]):
        raise rb.BenchError("the coarse pump did not start with UP from 45 degrees long")
    v_rel = float(np.interp(rel[0], t, w["v(xcore.vctl)"]))
    v_model = fit.vctl_for(band, T + e_tr[0], F_LOOP)
    if v_model is None:
        raise rb.BenchError("the transistor start lies outside the fitted curve")
    e_m = step_response(fit, F_LOOP, band, v_model, len(e_tr), thr=0, release_after_fb=True)
    mismatch = step_mismatch(e_tr, e_m)
    print(f"agree: vctl at release {v_rel:.4f} V (model start {v_model:.4f} V), "
          f"{len(up)} coarse UP and {len(dn)} DN pulses")
    print("agree: transistor error (ps): " + " ".join(f"{x * 1e12:.1f}" for x in e_tr))
    print("agree: model error (ps):      " + " ".join(f"{x * 1e12:.1f}" for x in e_m))
    record = {"generated_by": "python3 benches/model.py --agree", "commit": revision(),
              "corner": env.corner,
              "f_ref": F_LOOP, "band": band, "thr": 0, "vctl_release": v_rel,
              "err_transistor_s": [float(x) for x in e_tr], "err_model_s": [float(x) for x in e_m]}
    (env.dir / "step.json").write_text(json.dumps(record, indent=1) + "\n")
    return mismatch


# ---------------------------------------------------------------- main

def revision():
    p = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                       text=True)
    return p.stdout.strip() if p.returncode == 0 else "unknown"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--agree", action="store_true")
    ap.add_argument("--every-point", action="store_true",
                    help="model bench: run the second line pass at every point")
    args = ap.parse_args()
    try:
        env = rb.Env()
        text = env.netlist.read_text()
        rb.check_transistor_cells(text)
        view = rb.views(text).get("rq_line", "missing")
        source = f"benches/model.py at {env.corner}, commit {revision()} (line {view})"
        if args.agree:
            fit, band = agree_fit(env, source + ", band search and the step's band only")
            fit.to_json(env.dir / "fit.json")
            describe(fit, [band])
            print(f"step_mismatch_pct = {agree(env, fit, [band]):.4g}")
            return
        # design-time fits of every point (make model-fit) set RQ_MODEL_EVERY_POINT=1, since
        # signoff sim passes no options; sign-off never sets it
        if args.every_point or os.environ.get("RQ_MODEL_EVERY_POINT") == "1":
            fit = make_fit(env, source)
            fit_path = env.dir / "fit.json"
            fit.to_json(fit_path)
            describe(fit)
            print(f"fine_bw_mhz = {fine_bw(fit):.4g}")
            print(f"cold_start_us = {cold_start(env, fit_path):.4g}")
            return
        fit, bw, start = figure_fit(env, source + ", the points that its figures read")
        describe(fit)
        print(f"fine_bw_mhz = {bw:.4g}")
        print(f"cold_start_us = {start:.4g}")
    except (rb.BenchError, ValueError, OSError) as e:
        rb.fail(str(e))


if __name__ == "__main__":
    main()
