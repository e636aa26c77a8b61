#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py  whole loop on transistors, logic co-simulated
# ------------------------------------------------------------------------------
import os
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from benches import rqbench as rb  # noqa: E402
from meas import edges, loop as lm, wave  # noqa: E402
from meas.linedelay import LineDelay, LineDelayError, line_delay  # noqa: E402

F_REF = 600e6
T = 1.0 / F_REF
# 100 steps a cycle, not the 200 usual for jitter: half the time points, and every figure
# keeps its verdict at every corner (the static error moves most, 1.3 ps at ff_cold)
STEPS_PER_CYCLE = 100
# release near cycle 28, coarse quiet by cycle 37, the lock detector's 16 clk_ctl cycles of
# quiet (lock at cycle 180 at all three corners), the 48-cycle window in lock, then a margin of
# 11 cycles, so a lock one clk_ctl cycle late still passes and a later one fails
N_CYCLES = int(os.environ.get("RQ_LOOP_CYCLES", "240"))   # dev runs may shorten; sign-off never sets it
WINDOW = 48                     # cycles in lock for static error and jitter (R10)
SETTLE_TOL = 10e-12             # settled: within this of the window's mean error
# stepped down in one transient a band; finer at the bottom, where the delay is steep and the
# slow end starts losing edges at ss_hot
VCTL_POINTS = [1.4, 1.25, 1.1, 1.0, 0.9, 0.8, 0.75, 0.7, 0.65, 0.55]
CLOCKS = ["clk0", "clk90", "clk180", "clk270", "clk360"]
LINE_LEAD = 2                   # cycles of start-up before the first step
LINE_CYCLES = 6                 # cycles at each vctl step,
LINE_SETTLE = 3                 # the first of them not read
CTRL_WINDOW = (0.55, 1.35)      # control window: where CP_F keeps 90 % of its current (doc/design.md);
                                # the loop bench takes its top from rq_bias's v_hi at the corner
STEP_CYCLES = 4                 # cycles each side of coarse_en's fall for the phase step
LAW_CYCLES = 5                  # vctl's first fall after release, against the pump law
LAW_SWING = 0.2                 # the law run ramps vctl this far down from the start point
# Td of code 0 through PFD_C and LOCKCTL (make r1, schematic); the law takes it as stated
TD_CODE0 = {"tt": 68e-12, "ss_hot": 87e-12, "ff_cold": 52e-12}
THR_CODE = 0                    # default threshold code during acquisition: the lowest, Td 68 to
                                # 71 ps at tt through PFD_C and LOCKCTL (R9 asks for <= 80 ps)
# power-on reset of the divider and the logic, from the deck since the wrapper holds no timed
# event; rstb starts high and falls, so the logic sees a falling edge whatever Icarus starts it at
RESET_FALL = 1e-9
RESET_RELEASE = 5e-9
RESET_EDGE = 0.2e-9

# The logic's wrapper ports (rtl/rq_ctl_cosim.sv), in concatenation order (first = MSB).
LOGIC_IN = ["rstb", "late", "harm0", "harm1", "inwin", "cact_up", "cact_dn", "en", "auto_band",
            "warm", "coarse_in_lock", "dcc_en_cfg", "band_cfg1", "band_cfg0", "thr_cfg1",
            "thr_cfg0", "clk_ctl"]
LOGIC_OUT = ["preset", "pfd_req", "coarse_en", "band1", "band0", "thr1", "thr0", "dcc_en", "clr",
             "locked", "lol", "cal_fail", "st3", "st2", "st1", "st0"]
# the loop run's written waves
LOOP_WAVES = ["v(clk0)", "v(xcore.clk360)", "v(clk90)", "v(xcore.vctl)", "i(vdd)", "v(locked)",
              "v(lol)", "v(xcore.pfd_en)", "v(xcore.upc)", "v(xcore.dnc)", "v(cal_fail)",
              "v(preset)", "v(pfd_req)", "v(coarse_en)", "v(st3)", "v(st2)", "v(st1)", "v(st0)",
              "v(clk_ctl)", "v(cact_up)", "v(cact_dn)", "v(clr)", "v(band1)", "v(band0)"]


def line_deck(env):
    """INBUF and the line with its tap buffers and lane loads; per band one transient with vctl
    stepping down the points, so the line keeps running from step to step."""
    v = env.vdd
    pwl = [(0.0, VCTL_POINTS[0])]
    for k, x in enumerate(VCTL_POINTS[1:], 1):
        at = step_start(k)
        pwl += [(at - 50e-12, VCTL_POINTS[k - 1]), (at, x)]
    d = [f"* loop bench: line delay against vctl, {env.corner}",
         f".include {env.header}", f".include {env.netlist}", f".include {rb.CORE}",
         f"Vdd vdd 0 {v}", f"Vlane vdd_lane 0 {v}",
         rb.clock_source("clk", "clk_in", F_REF, 0.5, v).strip(),
         "Vvctl vctl 0 PWL(" + " ".join(f"{t:.6g} {x}" for t, x in pwl) + ")",
         f"Vvduty vduty 0 {v / 2}", "Vb0 band0 0 0", "Vb1 band1 0 0",
         "Xdiv_ld vdd 0 pre vdd clk_ctl rq_div8"]
    d += core_instances(["Xinb", "Xline"])
    for c in CLOCKS:
        d.append(rb.lane_load(c).strip())
    d += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for b in range(4):
        d += [f"alter vb0 dc={v if b & 1 else 0}", f"alter vb1 dc={v if b & 2 else 0}",
              f"tran {T / 50:.4g} {step_start(len(VCTL_POINTS)):.4g} 0 {T / 50:.4g}",
              f"wrdata {line_file(b)} " + " ".join(f"v({c})" for c in CLOCKS),
              "destroy all"]
    d += [".endc", ".end"]
    return "\n".join(d) + "\n"


def step_start(k):
    return (LINE_LEAD + k * LINE_CYCLES) * T


def line_file(band):
    return f"line_b{band}.txt"


def line_points(folder, vdd):
    """{(band, vctl): LineDelay} of every step of the line run, stage by stage over the step's
    settled cycles. A step where a stage reads within 5 % of 0 or T, or t0 itself passes no
    edge, counts as lost."""
    pts = {}
    for b in range(4):
        w = wave.load(pathlib.Path(folder) / line_file(b), [f"v({c})" for c in CLOCKS])
        t = w["time"]
        for k, x in enumerate(VCTL_POINTS):
            inside = (t >= step_start(k)) & (t <= step_start(k + 1))
            t_settle = step_start(k) + LINE_SETTLE * T
            lost = LineDelay((np.nan,) * 4, np.nan, (0,) * 5, False)
            r0 = edges.crossings(t[inside], w["v(clk0)"][inside], vdd / 2, rising=True)
            if np.sum(r0 >= t_settle) < 2:
                pts[(b, x)] = lost
                continue
            try:
                p = line_delay(t[inside], [w[f"v({c})"][inside] for c in CLOCKS], vdd / 2,
                               t_settle)
            except LineDelayError as exc:
                raise rb.BenchError(f"line run, band {b}, vctl {x} V: {exc}") from exc
            # a stage read near 0 or near T may be one a period longer: not a point
            pts[(b, x)] = p if all(0.05 * T < d < 0.95 * T for d in p.stages) else lost
    return pts


def bias_deck(env):
    """rq_bias alone at the corner, for the top of the control window (v_hi)."""
    return "\n".join([f"* loop bench: control window top, {env.corner}",
                      f".include {env.header}", f".include {env.netlist}",
                      f"Vdd vdd 0 {env.vdd}", *core_instances(["Xbias"]),
                      "Vcpf ib_cpf 0 0.6", "Vcpc ib_cpc 0 0.6", "Vlck ib_lck 0 0.6",
                      "Vdcd ib_dcd 0 0.6", ".control", "set num_threads=1", "op",
                      "let top = v(v_hi)", 'echo "bias v_hi $&top"', ".endc", ".end"]) + "\n"


def window_top(text):
    """v_hi (V) from the bias run's output."""
    for line in text.splitlines():
        w = line.split()
        if len(w) == 3 and w[:2] == ["bias", "v_hi"]:
            return float(w[2])
    raise rb.BenchError("bias run: no v_hi")


def line_run(env):
    """The line run and the band it chooses, with each band's curve printed."""
    deck = env.dir / "bias.cir"
    deck.write_text(bias_deck(env))
    v_hi = window_top(rb.run_ngspice(deck, env.dir / "bias.log"))
    window = (CTRL_WINDOW[0], v_hi)
    print(f"control window {window[0]:.3f} to {window[1]:.3f} V (v_hi from rq_bias)")
    deck = env.dir / "line.cir"
    deck.write_text(line_deck(env))
    rb.run_ngspice(deck, env.dir / "line.log")
    pts = line_points(env.dir, env.vdd)
    for b in range(4):
        row = " ".join(f"{pts[(b, x)].total * 1e12:6.0f}" if pts[(b, x)].complete
                       else "  lost" for x in sorted(VCTL_POINTS))
        print(f"line delay band {b}, ps stage by stage at vctl "
              f"{min(VCTL_POINTS)} to {max(VCTL_POINTS)} V: {row}")
    band, v_lock, v_start = choose_band(delays(pts), window)
    print(f"line run: band {band}, vctl lock {v_lock:.3f} V, start {v_start:.3f} V")
    return band, v_lock, v_start


def delays(pts):
    """{(band, vctl): delay} of the points where every tap passed every settled edge."""
    return {k: p.total for k, p in pts.items() if p.complete}


def vctl_for(curve, target):
    """vctl at which the delay (falling with vctl) equals target, by linear interpolation."""
    xs = sorted(curve)
    for a, b in zip(xs, xs[1:]):
        da, db = curve[a], curve[b]
        if (da - target) * (db - target) <= 0 and da != db:
            return a + (target - da) * (b - a) / (db - da)
    return None


def choose_band(pts, window=CTRL_WINDOW):
    """The band whose lock vctl is nearest mid-window with the 0.75 T start also in the window."""
    lo, hi = window
    best = None
    for b in range(4):
        curve = {x: d for (bb, x), d in pts.items() if bb == b and 0.2 * T < d < 3 * T}
        if len(curve) < 3:
            continue
        v_lock, v_start = vctl_for(curve, T), vctl_for(curve, 0.75 * T)
        if v_lock is None or v_start is None or not (lo <= v_lock <= hi and lo <= v_start <= hi):
            continue
        score = abs(v_lock - (lo + hi) / 2)
        if best is None or score < best[0]:
            best = (score, b, v_lock, v_start)
    if best is None:
        raise rb.BenchError("no band holds both the lock point and the 90 degree start in the window")
    return best[1:]


def reset_source(v):
    a, b = RESET_FALL, RESET_RELEASE
    return (f"Vrst rstb 0 PWL(0 {v} {a:.4g} {v} {a + RESET_EDGE:.4g} 0 {b:.4g} 0"
            f" {b + RESET_EDGE:.4g} {v})")


def loop_deck(env, band, v_start, vvp, clock=None, cycles=None, overrides=None, freq=F_REF):
    """The whole loop with the logic co-simulated, cycles reference cycles at freq; clock
    replaces the deck's own reference clock at freq."""
    v = env.vdd
    period = 1.0 / freq
    cfg = {"en": 1, "auto_band": 0, "warm": 1, "coarse_in_lock": 0, "dcc_en_cfg": 1,
           "band_cfg1": band >> 1 & 1, "band_cfg0": band & 1,
           "thr_cfg1": THR_CODE >> 1 & 1, "thr_cfg0": THR_CODE & 1}
    cfg.update(overrides or {})
    tstop = (cycles or N_CYCLES) * period
    d = [f"* loop bench: whole loop on transistors, {env.corner}, band {band},"
         f" {freq / 1e6:.4g} MHz",
         f".include {env.header}", f".include {env.netlist}", f".include {rb.CORE}",
         f"Vdd vdd 0 {v}", f"Vlane vdd_lane 0 {v}",
         (clock or rb.clock_source("clk", "clk_in", freq, 0.5, v)).strip(),
         reset_source(v)]
    for k, val in cfg.items():
        d.append(f"Vcfg_{k} {k} 0 {v * val}")
    d.append("Xcore vdd 0 clk_in rstb preset pfd_req coarse_en band0 band1 thr0 thr1 dcc_en clr"
             " clk0 clk90 clk180 clk270 clk_ctl late harm0 harm1 cact_up cact_dn inwin rq_core")
    for c in ("clk0", "clk90", "clk180", "clk270"):
        d.append(rb.lane_load(c).strip())
    ins = " ".join(LOGIC_IN)
    dins = " ".join("d_" + n for n in LOGIC_IN)
    douts = " ".join("q_" + n for n in LOGIC_OUT)
    outs = " ".join(LOGIC_OUT)
    d += [f"aadc [{ins}] [{dins}] a2d",
          f".model a2d adc_bridge in_low={v / 2} in_high={v / 2} rise_delay=1e-12 fall_delay=1e-12",
          f"actl [{dins}] [{douts}] null ctl",
          # ngspice lower-cases the deck's strings: the path is relative to the run folder
          f'.model ctl d_cosim simulation="ivlng" sim_args=["{vvp.name}"] delay=1e-12',
          f"adac [{douts}] [{outs}] d2a",
          f".model d2a dac_bridge out_low=0 out_high={v} t_rise=100p t_fall=100p",
          f".ic v(xcore.vctl)={v_start:.4f}",
          # ngspice cuts the transient tolerance trtol from 7 to 1 when XSPICE devices are in a
          # deck; here they are only the logic's bridges, clocked at f_ref / 8, and the step is
          # held to T/100 by the maximum step anyway, so the default stands
          ".options xtrtol=7",
          # KLU ran a 30-cycle stretch of this deck about 10 % faster than the default solver
          ".options klu",
          # only the written waves are kept: every node of a long run holds gigabytes
          ".save " + " ".join(LOOP_WAVES),
          ".control", "set num_threads=1",
          f"tran {period / STEPS_PER_CYCLE:.4g} {tstop:.4g} 0 {period / STEPS_PER_CYCLE:.4g}",
          "set wr_singlescale", "set wr_vecnames",
          "wrdata loop.txt " + " ".join(LOOP_WAVES),
          ".endc", ".end"]
    return "\n".join(d) + "\n"


def law_deck(env, band, v_start):
    """The blocks on vctl with vctl from a source: pump currents by operating points, then the
    whole capacitance on vctl from a ramp while the line runs."""
    v = env.vdd
    b0, b1 = (v if band & 1 else 0), (v if band & 2 else 0)
    t_hold, t_ramp, t_end = 8 * T, 20 * T, 22 * T
    vr = v_start - LAW_SWING
    d = [f"* loop bench: pump currents and capacitance on vctl, {env.corner}, band {band}",
         f".include {env.header}", f".include {env.netlist}", f".include {rb.CORE}",
         f"Vdd vdd 0 {v}", f"Vlane vdd_lane 0 {v}",
         rb.clock_source("clk", "clk_in", F_REF, 0.5, v).strip(),
         f"Vvctl vctl 0 PWL(0 {v_start:.4f} {t_hold:.4g} {v_start:.4f} {t_ramp:.4g} {vr:.4f}"
         f" {t_end:.4g} {vr:.4f})",
         f"Vvduty vduty 0 {v / 2}", f"Vb0 band0 0 {b0}", f"Vb1 band1 0 {b1}",
         "Vlck ib_lck 0 0.6", "Vdcd ib_dcd 0 0.6", "Vpreset preset 0 0",
         "Vup up 0 0", f"Vupb upb 0 {v}", "Vdn dn 0 0", f"Vdnb dnb 0 {v}",
         "Vupc upc 0 0", "Vdnc dnc 0 0", "Ven coarse_en 0 0"]
    # the blocks on vctl exactly as rq_core joins them
    d += core_instances(["Xbias", "Xinb", "Xline", "Xcf", "Xcc", "Xlf"])
    for c in CLOCKS:
        d.append(rb.lane_load(c).strip())
    d += [".control", "set num_threads=1"]
    # fine pump alone, then the coarse pump enabled, each against its own idle point
    steps = [("idle_f", []), ("up_f", [("vup", v), ("vupb", 0)]),
             ("dn_f", [("vup", 0), ("vupb", v), ("vdn", v), ("vdnb", 0)]),
             ("idle_c", [("vdn", 0), ("vdnb", v), ("ven", v)]), ("up_c", [("vupc", v)]),
             ("dn_c", [("vupc", 0), ("vdnc", v)])]
    for name, alters in steps:
        d += [f"alter {src} dc={val}" for src, val in alters]
        d += ["op", "let i_op = i(vvctl)", f'echo "law {name} $&i_op"']
    d += ["alter vdnc dc=0", "alter ven dc=0",
          f"tran {T / 100:.4g} {t_end:.4g} 0 {T / 100:.4g}",
          f"meas tran i_hold avg i(vvctl) from={3 * T:.4g} to={t_hold:.4g}",
          f"meas tran i_ramp avg i(vvctl) from={t_hold + 2 * T:.4g} to={t_ramp - 2 * T:.4g}",
          ".endc", ".end"]
    return "\n".join(d) + "\n"


def core_instances(names, core=None):
    """The named instance lines of rq_core, with vss as the deck's ground."""
    text = pathlib.Path(core or rb.CORE).read_text()
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        low = line.strip().lower()
        if low.startswith(".subckt rq_core"):
            inside = True
        elif low.startswith(".ends"):
            inside = False
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif inside and low and not low.startswith("*"):
            lines.append(line.strip())
    found = {l.split()[0]: l for l in lines}
    missing = [n for n in names if n not in found]
    if missing:
        raise rb.BenchError("rq_core has no instance " + ", ".join(missing))
    return [" ".join("0" if w == "vss" else w for w in found[n].split()) for n in names]


def law_figures(text):
    """I_F, I_C (A) and the whole capacitance on vctl (F) from the law run's output."""
    op = {}
    for line in text.splitlines():
        w = line.split()
        if len(w) == 3 and w[0] == "law":
            op[w[1]] = float(w[2])
    missing = [k for k in ("idle_f", "up_f", "dn_f", "idle_c", "up_c", "dn_c") if k not in op]
    if missing:
        raise rb.BenchError("law run: no operating point for " + ", ".join(missing))
    i_f = (abs(op["up_f"] - op["idle_f"]) + abs(op["dn_f"] - op["idle_f"])) / 2
    i_c = (abs(op["up_c"] - op["idle_c"]) + abs(op["dn_c"] - op["idle_c"])) / 2
    m = rb.read_meas(text, ["i_hold", "i_ramp"])
    slope = LAW_SWING / (12 * T)
    c_total = abs(m["i_ramp"] - m["i_hold"]) / slope
    return i_f, i_c, c_total


def law_fall(e, i_f, i_c, td, c_total, cycles=LAW_CYCLES):
    """vctl's fall (V) over the first cycles by the pump law, from the run's own errors:
    per cycle dV = (I_F |e| + I_C max(|e| - Td, 0)) / C_total."""
    e = np.abs(np.asarray(e[:cycles], dtype=float))
    if e.size < cycles:
        raise ValueError(f"{e.size} error samples, the law needs {cycles}")
    return float(np.sum(i_f * e + i_c * np.maximum(e - td, 0.0)) / c_total)


def coarse_off_step(e, r360, t_off, cycles=STEP_CYCLES):
    """Mean phase error (s) over the cycles after t_off minus the cycles before; the cycle in
    flight across t_off is left out."""
    k = int(np.searchsorted(r360, t_off))
    before, after = e[k - cycles:k], e[k + 1:k + 1 + cycles]
    if k < cycles or after.size < cycles:
        raise ValueError("too few cycles around coarse_en's fall")
    return float(after.mean() - before.mean())


def compile_rtl(out):
    vvp = out / "rq_ctl_cosim.vvp"
    src = [str(rb.ROOT / "rtl" / f) for f in ("rq_ctl.sv", "rq_ctl_cosim.sv")]
    p = subprocess.run(["iverilog", "-g2012", "-s", "rq_ctl_cosim", "-o", str(vvp)] + src,
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise rb.BenchError("iverilog failed: " + p.stderr.strip())
    return vvp


def figures(wav, v, t_first, law=None, T=T):
    """The limits' figures from the loop's waveforms, with the F3 and F7 diagnostics where the
    waveforms hold coarse_en and vctl; law is (I_F, I_C, Td, C_total) for vctl's first fall.
    T is the reference period (600 MHz in the bench)."""
    t = wav["time"]
    half = v / 2
    r0 = edges.crossings(t, wav["v(clk0)"], half, rising=True)
    r360 = edges.crossings(t, wav["v(xcore.clk360)"], half, rising=True)
    r360 = r360[r360 > t_first]
    if len(r360) and r360[0] < r0[0]:
        raise rb.BenchError("clk360 edge before the first clk0 edge after release")
    e = lm.phase_error(r0, r360, T)
    if len(e) < WINDOW + 10:
        raise rb.BenchError(f"only {len(e)} phase samples after the PFDs were released")
    out = {}
    locked_v = wav["v(locked)"]
    lock_rise = edges.crossings(t, locked_v, half, rising=True)
    lol = wav["v(lol)"][-1] > half
    # held: declared once, never lost, and in lock through the whole measured window
    held = (len(lock_rise) == 1 and locked_v[-1] > half and not lol
            and lock_rise[0] <= r0[-WINDOW - 1])
    try:
        settle = lm.settle_cycles(e, tol=SETTLE_TOL, final_window=WINDOW)
    except ValueError:
        settle = None
    out["locked"] = 1 if (held and settle is not None) else 0
    out["settle_cycles"] = settle if settle is not None else len(e)
    out["overshoot_pct"] = lm.overshoot_pct(e, final_window=WINDOW)
    out["static_error_ps"] = abs(lm.static_error(e, final_window=WINDOW)) * 1e12
    out["static_error_signed_ps"] = lm.static_error(e, final_window=WINDOW) * 1e12
    out["initial_error_ps"] = e[0] * 1e12
    t_win = r0[-WINDOW - 1]
    r90 = edges.crossings(t, wav["v(clk90)"], half, rising=True)
    f90 = edges.crossings(t, wav["v(clk90)"], half, rising=False)
    out["dj_pp_ps"] = lm.dj_pp(r90[r90 >= t_win], f90[f90 >= t_win], T) * 1e12
    # power in lock over a whole number of cycles
    out["power_mw"] = lm.power(t, np.full_like(t, v), wav["i(vdd)"], r0[-WINDOW - 1], r0[-1]) * 1e3
    # R1: coarse pulses in lock (zero in lock), counted on LOCKCTL's outputs
    if len(lock_rise):
        tl = lock_rise[0]
        n_up = len(edges.crossings(t[t > tl], wav["v(xcore.upc)"][t > tl], half, rising=True))
        n_dn = len(edges.crossings(t[t > tl], wav["v(xcore.dnc)"][t > tl], half, rising=True))
        out["lock_time_ns"] = tl * 1e9
        out["cycles_in_lock"] = int(np.sum(r0 > tl))
    else:
        n_up = n_dn = -1
    out["coarse_pulses_in_lock"] = n_up + n_dn if n_up >= 0 else -1

    # coarse pump off at lock, and vctl's first fall against the law
    if "v(coarse_en)" in wav:
        off = edges.crossings(t, wav["v(coarse_en)"], half, rising=False)
        off = off[off > t_first]
        if len(off):
            out["coarse_off_step_ps"] = coarse_off_step(e, r360[:len(e)], off[0]) * 1e12
    if "v(xcore.vctl)" in wav:
        vctl = wav["v(xcore.vctl)"]
        fall = np.interp(t_first, t, vctl) - np.interp(t_first + LAW_CYCLES * T, t, vctl)
        out["vctl_fall_5_mv"] = fall * 1e3
        if law is not None:
            out["vctl_fall_5_law_mv"] = law_fall(e, *law) * 1e3
    return out


def check_length(wav, v, t_first, T=T):
    """Raise BenchError where the run is too short for its window of the last WINDOW cycles:
    the lock declared only after the window starts (or never), or the phase error not yet
    settled when it starts."""
    t = wav["time"]
    half = v / 2
    r0 = edges.crossings(t, wav["v(clk0)"], half, rising=True)
    if len(r0) < WINDOW + 1:
        raise rb.BenchError(f"{len(r0)} clk0 edges, too few for the {WINDOW}-cycle window")
    t_win = r0[-WINDOW - 1]
    lock = edges.crossings(t, wav["v(locked)"], half, rising=True)
    if len(lock) == 0:
        raise rb.BenchError(f"lock not declared within {t[-1] / T:.0f} cycles")
    if lock[0] > t_win:
        raise rb.BenchError(f"lock declared at cycle {lock[0] / T:.1f}, after the window starts"
                            f" at cycle {t_win / T:.1f}: the run is too short")
    r360 = edges.crossings(t, wav["v(xcore.clk360)"], half, rising=True)
    e = lm.phase_error(r0, r360[r360 > t_first], T)
    try:
        lm.settle_cycles(e, tol=SETTLE_TOL, final_window=WINDOW)
    except lm.NotSettled as exc:
        raise rb.BenchError(f"the window starts before the loop has settled: {exc}") from exc


def main():
    try:
        env = rb.Env()
        text = env.netlist.read_text()
        if os.environ.get("RQ_DEV_BEHAV") == "1":
            print("note: behavioural blocks allowed (design-time run, not a sign-off)")
        else:
            rb.check_transistor_cells(text)
        band, v_lock, v_start = line_run(env)

        # pump currents and capacitance on vctl for the law
        deck = env.dir / "law.cir"
        deck.write_text(law_deck(env, band, v_start))
        i_f, i_c, c_total = law_figures(rb.run_ngspice(deck, env.dir / "law.log"))
        td = TD_CODE0.get(env.corner)
        law = None if td is None else (i_f, i_c, td, c_total)

        vvp = compile_rtl(env.dir)
        deck = env.dir / "loop.cir"
        deck.write_text(loop_deck(env, band, v_start, vvp))
        rb.run_ngspice(deck, env.dir / "loop.log", timeout=3600)
        wav = wave.load(env.dir / "loop.txt",
                        ["v(clk0)", "v(xcore.clk360)", "v(clk90)", "v(xcore.vctl)", "i(vdd)",
                         "v(locked)", "v(lol)", "v(xcore.pfd_en)", "v(xcore.upc)", "v(xcore.dnc)",
                         "v(coarse_en)"])
        t = wav["time"]
        pfd = edges.crossings(t, wav["v(xcore.pfd_en)"], env.vdd / 2, rising=True)
        if len(pfd) == 0:
            raise rb.BenchError("the PFDs were never released")
        print(f"loop run: {len(t)} time points, {len(t) / (t[-1] * F_REF):.1f} a cycle")
        check_length(wav, env.vdd, pfd[0])
        figs = figures(wav, env.vdd, pfd[0], law)
        figs["law_i_f_ua"] = i_f * 1e6
        figs["law_i_c_ua"] = i_c * 1e6
        figs["law_c_total_pf"] = c_total * 1e12
        if td is None:
            print(f"law run: no stated Td for corner {env.corner}, so no law figure")
        else:
            figs["law_td_ps"] = td * 1e12
        figs["band"] = band
        figs["vctl_start_v"] = v_start
        figs["vctl_final_v"] = float(wav["v(xcore.vctl)"][-1])
        for k, val in figs.items():
            print(f"{k} = {val:.6g}")
    except (rb.BenchError, ValueError) as e:
        rb.fail(str(e))


if __name__ == "__main__":
    main()
