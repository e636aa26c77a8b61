#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise.py  noise bench: random jitter estimate of clk90
# ------------------------------------------------------------------------------
# ngspice has no periodic noise analysis and its devices are silent in transient, so the random
# jitter here is an estimate: an impulse sensitivity function (ISF) from charge kicks in one
# transient of the locked line, device noise from .noise at bias points of the locked cycle held
# by sources, and the fine loop's shaping from beta_F. The approximations, each taken on purpose:
#   - the ISF of a line or tap node is sampled at two phases inside its 10-90 % transition before
#     the edge that makes clk90's (or clk0's, clk360's) rising edge, and taken as zero elsewhere;
#   - each node's noise is the short-circuit current into it with the node held at its voltage at
#     that phase (Norton); a device's white part is the floor of its spectrum from 1 MHz to 1 GHz
#     and its coloured part the rest (flicker, and noise coupled through capacitors);
#   - white noise is independent from cycle to cycle, so it folds into 0 to f_ref/2; coloured
#     noise is taken as slow against a cycle, so one device's phases add coherently, unfolded;
#   - the fine loop is first order, removing beta_F of the error each cycle, beta_F = I_F times
#     the error's shift per coulomb on vctl; the late landing through the vctlp pole is left out;
#   - vctlp's replica noise acts through its own kick response (a few cycles), so its shaping
#     above the replica pole is not lowered;
#   - the reference clock, the input buffer before its last stage, the PFD and the duty loop are
#     noiseless (the input's jitter is common with the data in a forwarded-clock link).
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from benches import line, rqbench as rb  # noqa: E402
from meas import edges, noise as nz, wave  # noqa: E402
from meas.loop import phase_error  # noqa: E402

CELLS = [c for c in line.CELLS if c != "rq_retime"]  # the line bench's blocks; it alone replays rq_retime
FIN = 600e6
LOCK_CYCLES = 48                # at 600 MHz the fine loop is within 1 ps by about cycle 30
LOCK_TOL = 1e-12                # error spread over the last cycles of the lock run
LOCK_LAST = 8
STEP_MAX = 10e-12               # as the line bench at ff_cold: jitter is read here
LOOP_CYCLES = 6                 # of the kick run closed loop after the PFD's release
KICK_SETTLE = line.EN_CYCLES + LOOP_CYCLES + 4
KICK_WIDTH = 4e-12
Q_NODE = 0.5e-15                # 0.5 fC: a few ps on a line node, about 10 mV on 50 fF
Q_VCTLP = 5e-15
Q_VCTL = 10e-15                 # about 4 mV on vctl
PHASES = 2                      # kicks a node, across its 10-90 % transition
VCTLP_SPAN = 6                  # cycles that a vctlp kick is followed over
VCTL_SPAN = 6
F_NOISE = (1e6, 1e9)            # .noise sweep, 10 points a decade
BAND = (1e6, 300e6)
LIN_NODE = "t90"                # the node whose kick is repeated at twice the charge

# clk90's path, then the rest of clk360's, then clk0's tap; each node's relevant crossing is the
# last one before its successor's
PATH_90 = ["pre", "s0_mid", "t0", "s1_mid", "t90", "t1_mid", "clk90"]
PATH_360 = ["t90", "s2_mid", "t180", "s3_mid", "t270", "s4_mid", "t360", "t4_mid", "clk360"]
PATH_0 = ["t0", "t0_mid", "clk0"]
KICKED = PATH_90 + PATH_360[1:] + PATH_0[1:]
GROUP = {n: "tap buffers" if n.startswith("clk") or n in ("t0_mid", "t1_mid", "t4_mid")
         else "line stages" for n in KICKED}
GROUP["pre"] = "input buffer, last stage"
TOP = {"pre", "clk0", "clk90", "clk360", "vctl", "up", "upb", "dn", "dnb", "vduty", "clk_in"}
HELD = KICKED + ["vctl", "vctlp", "up", "upb", "dn", "dnb", "vduty", "clk_in"]
VCTL_GROUPS = (("xcf.", "fine pump"), ("xbias.", "bias"), ("xlf.", "loop capacitor"),
               ("xline.", "line on vctl"))


# ------------------------------------------------------------------------------
# node names
# ------------------------------------------------------------------------------
def spice_nodes(netlist_text):
    """{node: ngspice name} for the bench's nodes, in the extracted or the schematic line."""
    body = "\n".join(rb.subckt_lines(netlist_text).get("rq_line", []))
    flat = "xs1_mid" in body
    if not flat and not re.search(r"^xs1\s", body, re.M | re.I):
        raise rb.BenchError("rq_line has neither xs1_mid nor an XS1 stage")
    out = {}
    for n in HELD:
        if n in TOP:
            out[n] = n
        elif n.startswith("s") and n.endswith("_mid"):
            out[n] = f"xline.x{n}" if flat else f"xline.x{n[:2]}.mid"
        elif n.startswith("t") and n.endswith("_mid"):
            out[n] = f"xline.x{n}" if flat else f"xline.x{n[:2]}.mid"
        else:
            out[n] = f"xline.{n}"
    return out


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------
def base_netlist(env, band, pfd_en):
    d = line.netlist(env, FIN, band, 0.5, retime_load=False)  # the noise bench holds no rq_retime
    d += [pfd_en, "Vdcc dcc_en 0 0 ; duty loop held: vduty mid"]
    return d


def lock_deck(env, band, v_start, clk0_phase, names):
    """The fine loop locks the line from v_start; the held nodes are written for the bias points."""
    v, T = env.vdd, 1.0 / FIN
    t_en = line.release_time(FIN, clk0_phase)
    waves = [f"v({names[n]})" for n in HELD]
    d = [f"* noise bench: lock, {env.corner}, {FIN / 1e6:g} MHz, band {band}"]
    d += base_netlist(env, band, f"Vpfd pfd_en 0 PWL(0 0 {t_en:.6g} 0 {t_en + 50e-12:.6g} {v})")
    d += hold(v, v_start, t_en)
    d += [".options method=trap klu", ".control", "set num_threads=1", "set wr_singlescale",
          "set wr_vecnames", "save " + " ".join(waves),
          f"tran {STEP_MAX:.4g} {LOCK_CYCLES * T:.6g} 0 {STEP_MAX:.4g}",
          "wrdata lock.txt " + " ".join(waves), "echo noise_lock_done", ".endc", ".end"]
    return "\n".join(d) + "\n"


def hold(v, v_hold, t_off):
    return [f"Vhold vhold 0 {v_hold:.5f}",
            f"Vhc hold_c 0 PWL(0 {v} {t_off:.6g} {v} {t_off + 10e-12:.6g} 0)",
            "Shold vctl vhold hold_c 0 sw_hold ; ideal hold of vctl until release",
            f".model sw_hold sw vt={v / 2} vh=0.1 ron=10 roff=1e14"]


def kick_deck(env, band, v_lock, clk0_phase, kicks, t_stop, names):
    """The line from the locked vctl: the fine loop closes again, then the PFD is turned off
    half a period after a clk0 edge, once its pulse is over, and the kicks follow open loop."""
    v, T = env.vdd, 1.0 / FIN
    t_en = line.release_time(FIN, clk0_phase)
    t_off = t_en + (LOOP_CYCLES + 0.25) * T
    waves = ["v(clk0)", "v(clk90)", "v(clk360)"]
    d = [f"* noise bench: charge kicks, {env.corner}, {FIN / 1e6:g} MHz, band {band}"]
    d += base_netlist(env, band, f"Vpfd pfd_en 0 PWL(0 0 {t_en:.6g} 0 {t_en + 50e-12:.6g} {v} "
                                 f"{t_off:.6g} {v} {t_off + 50e-12:.6g} 0)")
    d += hold(v, v_lock, t_en)
    by_node = {}
    for k in kicks:
        by_node.setdefault(k["node"], []).append(k)
    for n, ks in by_node.items():
        pts = [(0.0, 0.0)]
        for k in sorted(ks, key=lambda k: k["time"]):
            i = k["charge"] / KICK_WIDTH
            t0 = k["time"] - KICK_WIDTH / 2
            pts += [(t0 - 1e-12, 0.0), (t0, i), (t0 + KICK_WIDTH, i), (t0 + KICK_WIDTH + 1e-12, 0.0)]
        body = " ".join(f"{t:.9g} {i:.6g}" for t, i in pts)
        d.append(f"Ik_{n} 0 {names[n]} PWL({body})")
    d += [".options method=trap klu", ".control", "set num_threads=1", "set wr_singlescale",
          "set wr_vecnames", "save " + " ".join(waves),
          f"tran {STEP_MAX:.4g} {t_stop:.6g} 0 {STEP_MAX:.4g}",
          "wrdata kicks.txt " + " ".join(waves), "echo noise_kicks_done", ".endc", ".end"]
    return "\n".join(d) + "\n"


def noise_deck(env, band, points, names):
    """.noise at each bias point, every held node on a source, the noise current into the
    point's node read through a 1 ohm transresistance. The default sparse solver: KLU breaks
    .noise."""
    v = env.vdd
    d = [f"* noise bench: device noise at bias points, {env.corner}, band {band}"]
    d += [x for x in base_netlist(env, band, f"Vpfd pfd_en 0 {v}") if not x.startswith("Vclk")]
    d += ["Vclk clk_src 0 0", "Rclk clk_src clk_in 100", "Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1k"]
    first = points[0]["bias"]
    for n in HELD:
        d += [f"Vh_{n} {names[n]} 0 dc {first[n]:.6f}", f"Hn_{n} hn_{n} 0 Vh_{n} 1"]
    d += [".control", "set num_threads=1", "set filetype=ascii"]

    # I_F: sink alone, then source alone, at the locked vctl
    for tag, up, dn in (("sink", 0, v), ("source", v, 0)):
        d += [f"alter vh_up dc={up}", f"alter vh_upb dc={v - up}", f"alter vh_dn dc={dn}",
              f"alter vh_dnb dc={v - dn}", "op", f'echo "pump_{tag}" $&i(vh_vctl)', "destroy all"]

    for j, p in enumerate(points):
        d += [f"alter vh_{n} dc={p['bias'][n]:.6f}" for n in HELD]
        d += [f"noise v(hn_{p['node']}) vnin dec 10 {F_NOISE[0]:g} {F_NOISE[1]:g} 1",
              "setplot noise1", f"write noise_{j}.raw", f"echo noise_point_done {j}", "destroy all"]
    d += [".endc", ".end"]
    return "\n".join(d) + "\n"


# ------------------------------------------------------------------------------
# the locked cycle
# ------------------------------------------------------------------------------
def both_crossings(t, x, level):
    r = edges.crossings(t, x, level, rising=True)
    f = edges.crossings(t, x, level, rising=False)
    c = np.concatenate([r, f])
    d = np.concatenate([np.ones_like(r), -np.ones_like(f)])
    o = np.argsort(c)
    return c[o], d[o]


def chain(w, names, t_end, vdd):
    """{node: (crossing time, direction)} of the chain that gives the last complete clk360 rising
    edge before t_end, walked back from it, and of the clk0 edge at its start."""
    T = 1.0 / FIN
    t = w["time"]
    cross = {n: both_crossings(t, w[f"v({names[n]})"], vdd / 2) for n in KICKED}
    out = {}

    def back(path, t_last):
        for n in reversed(path):
            c, dirs = cross[n]
            if n in out:
                if out[n][0] >= t_last:
                    raise rb.BenchError(f"{n} crosses after its successor")
                t_last = out[n][0]
                continue
            before = np.flatnonzero(c < t_last)
            if before.size == 0:
                raise rb.BenchError(f"no crossing of {n} before {t_last:.6g} s")
            out[n] = (float(c[before[-1]]), int(dirs[before[-1]]))
            t_last = out[n][0]

    r360 = edges.crossings(t, w[f"v({names['clk360']})"], vdd / 2, rising=True)
    r360 = r360[r360 < t_end - T / 4]
    if r360.size == 0:
        raise rb.BenchError("no clk360 rising edge in the lock run")
    back(PATH_360, r360[-1] + 1e-15)
    r90 = edges.crossings(t, w[f"v({names['clk90']})"], vdd / 2, rising=True)
    r90 = r90[r90 > out["t90"][0]]
    if r90.size == 0:
        raise rb.BenchError("no clk90 rising edge after t90's")
    back(PATH_90, r90[0] + 1e-15)
    r0 = edges.crossings(t, w[f"v({names['clk0']})"], vdd / 2, rising=True)
    r0 = r0[r0 > out["t0"][0]]
    back(PATH_0, r0[0] + 1e-15)
    for n, edge in (("clk90", 1), ("clk360", 1), ("clk0", 1)):
        if out[n][1] != edge:
            raise rb.BenchError(f"{n}'s chain ends on a falling edge")
    if out["clk360"][0] - out["clk0"][0] < T / 2:
        raise rb.BenchError("clk360's chain is not a period behind clk0's")
    return out


def transition(t, x, t_cross, direction, vdd):
    """(start, end) of the 10-90 % transition through t_cross."""
    lo, hi = 0.1 * vdd, 0.9 * vdd
    start_level, end_level = (lo, hi) if direction > 0 else (hi, lo)
    i = int(np.searchsorted(t, t_cross))
    a = i
    while a > 0 and (x[a] - start_level) * direction > 0:
        a -= 1
    b = i
    while b < t.size - 1 and (x[b] - end_level) * direction < 0:
        b += 1
    if a == 0 or b == t.size - 1:
        raise rb.BenchError("a transition runs off the lock run")
    return float(t[a]), float(t[b])


def time_mean(t, x):
    return float(np.sum((x[1:] + x[:-1]) / 2 * np.diff(t)) / (t[-1] - t[0]))


def bias_at(w, names, time):
    return {n: float(np.interp(time, w["time"], w[f"v({names[n]})"])) for n in HELD}


def plan(w, names, vdd, t_end):
    """The kicks (node, phase, time in the lock run) and the bias points of the locked cycle."""
    T = 1.0 / FIN
    c = chain(w, names, t_end, vdd)
    t = w["time"]
    points = []
    for n in KICKED:
        t_c, direction = c[n]
        a, b = transition(t, w[f"v({names[n]})"], t_c, direction, vdd)
        width = (b - a) / PHASES
        for i in range(PHASES):
            tau = a + (i + 0.5) * width
            points.append({"node": n, "phase": i, "time": tau, "width": width,
                           "bias": bias_at(w, names, tau)})

    # vctl: the PFD's pulses in lock, then the rest of the cycle
    t0 = c["clk0"][0]
    win = (t >= t0 - T / 2) & (t < t0 + T / 2)
    pulse = np.maximum(w[f"v({names['up']})"], w[f"v({names['dn']})"])[win] > 0.1 * vdd
    if not pulse.any():
        raise rb.BenchError("no PFD pulse in the locked cycle")
    tw = t[win]
    pa, pb = float(tw[pulse][0]), float(tw[pulse][-1]) + STEP_MAX
    for i in range(3):
        tau = pa + (i + 0.5) * (pb - pa) / 3
        points.append({"node": "vctl", "phase": i, "time": tau, "width": (pb - pa) / 3,
                       "bias": bias_at(w, names, tau)})
    rest = T - (pb - pa)
    for i in range(3):
        tau = pb + (i + 0.5) * rest / 3
        points.append({"node": "vctl", "phase": 3 + i, "time": tau, "width": rest / 3,
                       "bias": bias_at(w, names, tau)})
    for i in range(2):
        tau = t0 + (i + 0.5) * T / 2
        points.append({"node": "vctlp", "phase": i, "time": tau, "width": T / 2,
                       "bias": bias_at(w, names, tau)})
    return c, points, (pb - pa)


def kick_schedule(points, t_lock_ref, first_cycle):
    """Kick times in the kick run: each line or tap node kick in a cycle of its own with a quiet
    cycle after, the doubled one, then vctlp and vctl. Times keep their phase to the input
    clock, which starts alike in both runs."""
    T = 1.0 / FIN
    kicks, m = [], first_cycle
    ref_cycle = int(np.floor((t_lock_ref - 0.2e-9) / T))

    def at(tau, cycle):
        return tau + (cycle - ref_cycle) * T

    for p in points:
        if p["node"] in ("vctl", "vctlp"):
            continue
        kicks.append({**p, "cycle": m, "charge": Q_NODE, "time": at(p["time"], m)})
        m += 2
    lin = next(p for p in points if p["node"] == LIN_NODE and p["phase"] == 0)
    kicks.append({**lin, "cycle": m, "charge": 2 * Q_NODE, "time": at(lin["time"], m),
                  "double": True})
    m += 2
    for p in (p for p in points if p["node"] == "vctlp"):
        kicks.append({**p, "cycle": m, "charge": Q_VCTLP, "time": at(p["time"], m)})
        m += VCTLP_SPAN + 2
    for p in (p for p in points if p["node"] == "vctl" and p["phase"] in (1, 4)):
        kicks.append({**p, "cycle": m, "charge": Q_VCTL, "time": at(p["time"], m)})
        m += VCTL_SPAN + 1
    return kicks, m + 2


# ------------------------------------------------------------------------------
# kick responses
# ------------------------------------------------------------------------------
def cycle_edges(w, vdd, offsets, n_cycles):
    """Rising edges of clk0, clk90 and clk360 of each input cycle m, found near m T + offset."""
    T = 1.0 / FIN
    out = {}
    for n, off in offsets.items():
        r = edges.crossings(w["time"], w[f"v({n})"], vdd / 2, rising=True)
        e = np.full(n_cycles, np.nan)
        for m in range(n_cycles):
            near = r[np.abs(r - (m * T + off)) < T / 4]
            if near.size == 1:
                e[m] = near[0]
        out[n] = e
    return out


def shifts_around(e, m, span, quiet_before, quiet_after):
    """Shifts of edges m .. m+span-1 against a straight line through quiet edges either side."""
    xs = list(range(m - quiet_before, m)) + list(range(m + span, m + span + quiet_after))
    ys = [e[k] for k in xs]
    if any(np.isnan(ys)) or any(np.isnan(e[m:m + span])):
        raise rb.BenchError(f"an edge is missing around kicked cycle {m}")
    fit = np.polyfit(xs, ys, 1)
    return np.array([e[k] - np.polyval(fit, k) for k in range(m, m + span)])


def responses(w, vdd, kicks, offsets, n_cycles):
    """Per kick: h90[j] and herr[j] (s/C); herr starts one cycle before the kicked one."""
    ed = cycle_edges(w, vdd, offsets, n_cycles)
    r0, r90, r360 = ed["clk0"], ed["clk90"], ed["clk360"]
    out = []
    for k in kicks:
        m, q = k["cycle"], k["charge"]
        if k["node"] == "vctl":
            # a step: the shift of the edges after it against those before
            s90 = shifts_around(r90, m - 2, VCTL_SPAN + 2, 2, 0)
            s0 = shifts_around(r0, m - 2, VCTL_SPAN + 3, 2, 0)
            s360 = shifts_around(r360, m - 2, VCTL_SPAN + 2, 2, 0)
            err = s360[:-1] - s0[1:-1]
            k90 = nz.isf(np.mean(s90[4:]), q)
            kerr = nz.isf(np.mean(err[4:]), q)
            out.append({**k, "k90": float(k90), "kerr": float(kerr)})
            continue
        span = VCTLP_SPAN if k["node"] == "vctlp" else 1
        s90 = shifts_around(r90, m, span, 1, 1)
        s0 = shifts_around(r0, m, span, 1, 1)
        s360 = shifts_around(r360, m, span, 1, 1)
        # e[m] = r360[m] - r0[m + 1], so e[m - 1] holds -r0[m]; r0 after the span is quiet
        herr = np.concatenate([[-s0[0]], s360[:-1] - s0[1:], [s360[-1]]])
        out.append({**k, "h90": nz.isf(s90, q), "herr": nz.isf(herr, q)})
    return out


# ------------------------------------------------------------------------------
# device noise
# ------------------------------------------------------------------------------
def read_raw(path):
    """{vector: array} of an ascii raw file of one real plot."""
    text = path.read_text()
    m = re.search(r"No\. Variables:\s*(\d+)\s*\nNo\. Points:\s*(\d+)", text)
    if not m or "Variables:\n" not in text or "Values:\n" not in text:
        raise rb.BenchError(f"{path.name}: not an ascii raw file")
    nv, npts = int(m.group(1)), int(m.group(2))
    head, values = text.split("Values:\n", 1)
    var_lines = head.split("Variables:\n", 1)[1].strip().splitlines()
    names = [l.split()[1] for l in var_lines]
    if len(names) != nv:
        raise rb.BenchError(f"{path.name}: {len(names)} names for {nv} variables")
    nums = values.split()
    if len(nums) != npts * (nv + 1):
        raise rb.BenchError(f"{path.name}: {len(nums)} values for {npts} points")
    a = np.array(nums, dtype=float).reshape(npts, nv + 1)[:, 1:]
    return {n: a[:, k] for k, n in enumerate(names)}


def device_noise(raw):
    """frequency, {device: (white A^2/Hz, coloured A^2/Hz per frequency)}. The raw file's
    densities are V/sqrt(Hz) across 1 ohm, so A/sqrt(Hz). A device is a vector that has a 1overf
    part (BSIM4 onoise.DEV.1overf, others onoise_DEV_1overf). Its white part is the floor of its
    spectrum over the sweep, and the coloured part the rest: flicker, and noise that reaches the
    held node through a capacitor, which is high-pass and must not be folded as white."""
    f = raw.get("frequency")
    if f is None:
        raise rb.BenchError("noise plot has no frequency")
    out = {}
    for name, x in raw.items():
        for prefix, sep in (("onoise.", "."), ("onoise_", "_")):
            if name.startswith(prefix) and (name + sep + "1overf") in raw:
                total = x ** 2
                white = float(np.min(total))
                out[name[len(prefix):]] = (white, total - white)
    if not out:
        raise rb.BenchError("noise plot has no device contributions")
    return f, out


def vctl_group(dev):
    for prefix, g in VCTL_GROUPS:
        if dev.split(".", 1)[-1].startswith(prefix):
            return g
    return "other on vctl"


# ------------------------------------------------------------------------------
# combination
# ------------------------------------------------------------------------------
def combine(resp, noise_pts, f, beta, share, k90v):
    """Edge-shift PSD of clk90 (s^2/Hz at f) by source, {(group, 'white' or 'coloured'): psd},
    and by device, {device: psd}."""
    T = 1.0 / FIN
    L = nz.loop_error_path(beta, share, f, T)
    G = {}
    for r in resp:
        if r["node"] == "vctl" or r.get("double"):
            continue
        herr = nz.fir(r["herr"], f, T) * np.exp(2j * np.pi * f * T)  # herr starts at j = -1
        G[(r["node"], r["phase"])] = nz.fir(r["h90"], f, T) - L * herr
    Gv = nz.loop_vctl_path(beta, k90v, f, T)

    parts, devices = {}, {}

    def add(key, psd, dev):
        parts[key] = parts.get(key, 0) + psd
        devices[dev] = devices.get(dev, 0) + psd

    flick = {}
    for p, (fn, devs) in noise_pts:
        g = Gv if p["node"] == "vctl" else G[(p["node"], p["phase"])]
        for dev, (white, fl) in devs.items():
            group = vctl_group(dev) if p["node"] == "vctl" else (
                "vctlp replica" if p["node"] == "vctlp" else GROUP[p["node"]])
            add((group, "white"), nz.white_psd(white, p["width"], g, T), dev)
            amp = np.sqrt(np.interp(np.log(f), np.log(fn), fl)) * p["width"]
            flick.setdefault((group, p["node"], dev), []).append((amp, g))
    for (group, _, dev), terms in flick.items():
        add((group, "coloured"), nz.flicker_psd([a for a, _ in terms], [g for _, g in terms]), dev)
    return parts, devices


def report(parts, devices, f, beta, share, k90v, i_f, lin_ratio, pulse, band, vlock, resp):
    total = sum(parts.values())
    rj = nz.integrate_rms(f, total, *BAND)
    var = {k: nz.integrate_rms(f, v, *BAND) ** 2 for k, v in parts.items()}
    sh = nz.shares(var)
    lines = [f"rj_rms_ps = {rj * 1e12:.4f}",
             "estimate: random jitter from .noise at bias points and an ISF from charge kicks, "
             "not a noise simulation; extracted line as signoff gives it",
             f"band {band} vctl_lock_v {vlock:.4f} fin_mhz {FIN / 1e6:g} "
             f"integrated_mhz {BAND[0] / 1e6:g} to {BAND[1] / 1e6:g}",
             f"fine loop beta_F {beta:.4f} bandwidth_mhz {nz.bandwidth(beta, FIN) / 1e6:.2f} "
             f"I_F_ua {i_f * 1e6:.2f} clk90 share of the line {share:.3f} "
             f"vctl sensitivity ps_per_fC {k90v * 1e-3:.4f}",
             f"kick linearity: twice the charge on {LIN_NODE} moves its edge {lin_ratio:.3f} times "
             f"as far; PFD pulse in lock ps {pulse * 1e12:.1f}"]
    for k in sorted(var, key=var.get, reverse=True):
        lines.append(f"source {k[0]}, {k[1]}: share_pct {sh[k] * 100:.2f} "
                     f"rms_ps {np.sqrt(var[k]) * 1e12:.4f}")
    dev_var = {d: nz.integrate_rms(f, v, *BAND) ** 2 for d, v in devices.items()}
    for d in sorted(dev_var, key=dev_var.get, reverse=True)[:5]:
        lines.append(f"device {d}: share_pct {dev_var[d] / sum(dev_var.values()) * 100:.2f}")
    L = nz.phase_noise_dbc(total, FIN)
    for fo in (1e6, 1e7, 1e8):
        lines.append(f"phase noise at {fo / 1e6:g} MHz dBc_per_Hz "
                     f"{np.interp(np.log(fo), np.log(f), L):.1f}")
    worst = max((r for r in resp if "h90" in r), key=lambda r: abs(r["h90"][0]))
    lines.append(f"largest clk90 ISF {worst['node']} phase {worst['phase']} "
                 f"ps_per_fC {worst['h90'][0] * 1e-3:+.3f}")
    return lines


def write_spectra(path, f, parts):
    keys = sorted(parts)
    with open(path, "w") as fh:
        fh.write("# clk90 phase noise by source (dBc/Hz), an estimate from .noise and an ISF\n")
        fh.write("freq_hz " + " ".join(f"{g.replace(' ', '_').replace(',', '')}:{m}"
                                       for g, m in keys) + " total\n")
        total = sum(parts.values())
        cols = [nz.phase_noise_dbc(parts[k], FIN) for k in keys] + [nz.phase_noise_dbc(total, FIN)]
        for i, fi in enumerate(f):
            fh.write(f"{fi:.6g} " + " ".join(f"{c[i]:.3f}" for c in cols) + "\n")


def main():
    try:
        env = rb.Env()
        text = env.netlist.read_text()
        rb.check_transistor_cells(text, CELLS)
        names = spice_nodes(text)
        T = 1.0 / FIN

        # band and start point, as the line bench finds them
        pts, phases, _ = line.sweep_run(env, FIN)
        band, v_start = line.choose_band(pts, T)
        near = min((x for (b, x) in phases if b == band), key=lambda x: abs(x - v_start))

        # lock
        deck = env.dir / "lock.cir"
        deck.write_text(lock_deck(env, band, v_start, phases[(band, near)], names))
        out = rb.run_ngspice(deck, env.dir / "lock.log")
        if "noise_lock_done" not in out:
            raise rb.BenchError("ngspice did not finish the lock run")
        w = wave.load(env.dir / "lock.txt", [f"v({names[n]})" for n in HELD])
        t_end = float(w["time"][-1])
        r0 = edges.crossings(w["time"], w["v(clk0)"], env.vdd / 2)
        r360 = edges.crossings(w["time"], w["v(clk360)"], env.vdd / 2)
        late = t_end - (LOCK_LAST + 2) * T
        err = phase_error(r0[r0 > late], r360[r360 > late + T / 2], T)[-LOCK_LAST:]
        if np.ptp(err) > LOCK_TOL:
            raise rb.BenchError(f"fine loop not locked: the error moves {np.ptp(err) * 1e12:.2f} ps "
                                f"over the last {LOCK_LAST} cycles")
        last = w["time"] > t_end - T
        v_lock = time_mean(w["time"][last], w[f"v({names['vctl']})"][last])
        c, points, pulse = plan(w, names, env.vdd, t_end)

        # kicks
        kicks, n_cycles = kick_schedule(points, c["pre"][0], KICK_SETTLE)
        deck = env.dir / "kicks.cir"
        clk0_phase = (c["clk0"][0] - 0.2e-9) % T
        deck.write_text(kick_deck(env, band, v_lock, clk0_phase, kicks, (n_cycles + 1) * T,
                                  names))
        out = rb.run_ngspice(deck, env.dir / "kicks.log")
        if "noise_kicks_done" not in out:
            raise rb.BenchError("ngspice did not finish the kick run")
        wk = wave.load(env.dir / "kicks.txt", ["v(clk0)", "v(clk90)", "v(clk360)"])
        ref = int(np.floor((c["pre"][0] - 0.2e-9) / T))
        offsets = {n: c[n][0] - ref * T for n in ("clk0", "clk90", "clk360")}
        resp = responses(wk, env.vdd, kicks, offsets, n_cycles)
        single = next(r for r in resp if r["node"] == LIN_NODE and r["phase"] == 0
                      and not r.get("double"))
        double = next(r for r in resp if r.get("double"))
        lin = nz.linearity(single["h90"][0] * single["charge"], double["h90"][0] * double["charge"])
        vk = [r for r in resp if r["node"] == "vctl"]
        k90v = float(np.mean([r["k90"] for r in vk]))
        kerrv = float(np.mean([r["kerr"] for r in vk]))

        # device noise
        deck = env.dir / "noise.cir"
        deck.write_text(noise_deck(env, band, points, names))
        out = rb.run_ngspice(deck, env.dir / "noise.log")
        if out.count("noise_point_done") != len(points):
            raise rb.BenchError("ngspice did not finish every .noise point")
        pump = {}
        for tag in ("sink", "source"):
            m = re.search(rf"pump_{tag}\s+([-+0-9.eE]+)", out)
            if not m:
                raise rb.BenchError(f"no pump {tag} current in the noise run")
            pump[tag] = abs(float(m.group(1)))
        i_f = (pump["sink"] + pump["source"]) / 2
        noise_pts = []
        for j, p in enumerate(points):
            raw = read_raw(env.dir / f"noise_{j}.raw")
            noise_pts.append((p, device_noise(raw)))
            (env.dir / f"noise_{j}.raw").unlink()

        # combination
        beta = -i_f * kerrv              # charge up shortens the line, so kerrv < 0
        share = k90v / kerrv
        f = np.geomspace(BAND[0], BAND[1], 61)
        parts, devices = combine(resp, noise_pts, f, beta, share, k90v)
        write_spectra(env.dir / "phase_noise_by_source.txt", f, parts)
        for l in report(parts, devices, f, beta, share, k90v, i_f, lin, pulse, band, v_lock,
                        resp):
            print(l)
    except (rb.BenchError, ValueError) as e:
        rb.fail(str(e))


if __name__ == "__main__":
    main()
