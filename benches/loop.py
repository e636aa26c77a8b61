#!/usr/bin/env python3
"""Command bench `loop`: the whole redquad-dll on transistors, logic co-simulated through d_cosim.

At the corner that signoff hands over:
 1. a short line run (INBUF, line and tap buffers, vctl held by a source) measures the line delay
    against vctl in each band at 600 MHz and picks the band whose lock point lies nearest the middle
    of the control window with the point 90 degrees short also inside it;
 2. the whole loop starts there: band set by the logic's band field, vctl set by .ic to the point
    90 degrees short (delay = 0.75 T), the logic in warm start (no preset), clk_in from a 100 ohm
    source with 80 ps edges, each lane clock loaded by four sampler gates and 60 fF of wire;
 3. it runs for a fixed count of reference cycles (settling, the lock detector's 16 quiet clk_ctl
    cycles, and a window of 48 cycles in lock) and prints the figures of the limits:
    locked, settle_cycles, overshoot_pct, static_error_ps, dj_pp_ps, power_mw, and diagnostics.

Every figure here is from the schematic (transistor netlists with estimated wire loads).
Exits non-zero when a simulation or a measure fails.
"""
import os
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from benches import rqbench as rb  # noqa: E402
from meas import edges, loop as lm, wave  # noqa: E402

F_REF = 600e6
T = 1.0 / F_REF
STEPS_PER_CYCLE = 200          # jitter-grade time step (notes: 200 a cycle for jitter)
N_CYCLES = int(os.environ.get("RQ_LOOP_CYCLES", "280"))   # dev runs may shorten; sign-off never sets it
WINDOW = 48                     # cycles in lock for static error and jitter (R10)
VCTL_POINTS = [0.5, 0.65, 0.8, 0.95, 1.1, 1.25, 1.4]
CTRL_WINDOW = (0.55, 1.35)      # control window: where CP_F keeps 90 % of its current (doc/design.md)
THR_CODE = 0                    # default threshold code during acquisition: the lowest, Td 68 to
                                # 71 ps at tt through PFD_C and LOCKCTL (R9 asks for <= 80 ps)

# The logic's wrapper ports (rtl/rq_ctl_cosim.sv), in concatenation order (first = MSB).
LOGIC_IN = ["rstb", "late", "harm0", "harm1", "cact_up", "cact_dn", "en", "auto_band", "warm",
            "coarse_in_lock", "dcc_en_cfg", "band_cfg1", "band_cfg0", "thr_cfg1", "thr_cfg0",
            "clk_ctl"]
LOGIC_OUT = ["preset", "pfd_req", "coarse_en", "band1", "band0", "thr1", "thr0", "dcc_en", "clr",
             "locked", "lol", "cal_fail", "st3", "st2", "st1", "st0"]


def line_deck(env, band_pts):
    """INBUF, line and five tap buffers with lane loads, vctl from a source, bands stepped."""
    v = env.vdd
    d = [f"* loop bench: line delay against vctl, {env.corner}",
         f".include {env.header}", f".include {env.netlist}", f".include {rb.CORE}",
         f"Vdd vdd 0 {v}", f"Vlane vdd_lane 0 {v}",
         rb.clock_source("clk", "clk_in", F_REF, 0.5, v).strip(),
         "Vvctl vctl 0 0.9", f"Vvduty vduty 0 {v / 2}", "Vb0 band0 0 0", "Vb1 band1 0 0",
         "Xinb vdd 0 clk_in vduty vctl band0 band1 pre t0 rq_inbuf",
         "Xdiv_ld vdd 0 pre vdd clk_ctl rq_div8",
         "Xline vdd 0 t0 vctl band0 band1 t90 t180 t270 t360 rq_line"]
    for i, (t, c) in enumerate([("t0", "clk0"), ("t90", "clk90"), ("t180", "clk180"),
                                ("t270", "clk270"), ("t360", "clk360")]):
        d.append(f"Xtb{i} vdd 0 {t} {c} rq_tapbuf")
        d.append(rb.lane_load(c).strip())
    d += [".control", "set num_threads=1"]
    for b in range(4):
        d.append(f"alter vb0 dc={v if b & 1 else 0}")
        d.append(f"alter vb1 dc={v if b & 2 else 0}")
        for x in VCTL_POINTS:
            # The line starts settled, so the k-th edge out of t360 is the k-th edge into it,
            # whatever the delay; the third and fourth edges must agree, or edges were lost.
            d += [f"alter vvctl dc={x}",
                  f"tran {T / 50:.4g} {10 * T:.4g} 0 {T / 50:.4g}",
                  "let dl3 = 0", "let dl4 = 0",
                  f"meas tran dl3 trig v(clk0) val={v / 2} rise=3 targ v(clk360) val={v / 2} rise=3",
                  f"meas tran dl4 trig v(clk0) val={v / 2} rise=4 targ v(clk360) val={v / 2} rise=4",
                  f'echo "point {b} {x} $&dl3 $&dl4"']
    d += [".endc", ".end"]
    return "\n".join(d) + "\n"


def parse_points(text):
    pts = {}
    for line in text.splitlines():
        w = line.split()
        if len(w) == 5 and w[0] == "point":
            try:
                d3, d4 = float(w[3]), float(w[4])
            except ValueError:
                continue  # a failed measure echoes nothing usable: the point is left out
            if d3 > 0 and abs(d3 - d4) < 0.05 * d3:
                pts[(int(w[1]), float(w[2]))] = d3
    return pts


def vctl_for(curve, target):
    """vctl at which the delay (falling with vctl) equals target, by linear interpolation."""
    xs = sorted(curve)
    for a, b in zip(xs, xs[1:]):
        da, db = curve[a], curve[b]
        if (da - target) * (db - target) <= 0 and da != db:
            return a + (target - da) * (b - a) / (db - da)
    return None


def choose_band(pts):
    """The band whose lock vctl is nearest mid-window with the 0.75 T start also in the window."""
    lo, hi = CTRL_WINDOW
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


def loop_deck(env, band, v_start, vvp, clock=None, cycles=None):
    v = env.vdd
    cfg = {"en": 1, "auto_band": 0, "warm": 1, "coarse_in_lock": 0, "dcc_en_cfg": 1,
           "band_cfg1": band >> 1 & 1, "band_cfg0": band & 1,
           "thr_cfg1": THR_CODE >> 1 & 1, "thr_cfg0": THR_CODE & 1}
    tstop = (cycles or N_CYCLES) * T
    d = [f"* loop bench: whole loop on transistors, {env.corner}, band {band}",
         f".include {env.header}", f".include {env.netlist}", f".include {rb.CORE}",
         f"Vdd vdd 0 {v}", f"Vlane vdd_lane 0 {v}",
         (clock or rb.clock_source("clk", "clk_in", F_REF, 0.5, v)).strip(),
         # power-on reset of the divider and the logic
         f"Vrst rstb 0 PWL(0 0 20n 0 20.2n {v})"]
    for k, val in cfg.items():
        d.append(f"Vcfg_{k} {k} 0 {v * val}")
    d.append("Xcore vdd 0 clk_in rstb preset pfd_req coarse_en band0 band1 thr0 thr1 dcc_en clr"
             " clk0 clk90 clk180 clk270 clk_ctl late harm0 harm1 cact_up cact_dn rq_core")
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
          # held to T/200 by the maximum step anyway, so the default stands
          ".options xtrtol=7",
          ".control", "set num_threads=1",
          f"tran {T / STEPS_PER_CYCLE:.4g} {tstop:.4g} 0 {T / STEPS_PER_CYCLE:.4g}",
          "set wr_singlescale", "set wr_vecnames",
          "wrdata loop.txt v(clk0) v(xcore.clk360) v(clk90) v(xcore.vctl) i(vdd) v(locked) v(lol)"
          " v(xcore.pfd_en) v(xcore.upc) v(xcore.dnc) v(cal_fail) v(preset) v(pfd_req)"
          " v(coarse_en) v(st3) v(st2) v(st1) v(st0) v(clk_ctl) v(cact_up) v(cact_dn) v(clr)",
          ".endc", ".end"]
    return "\n".join(d) + "\n"


def compile_rtl(out):
    vvp = out / "rq_ctl_cosim.vvp"
    src = [str(rb.ROOT / "rtl" / f) for f in ("rq_ctl.sv", "rq_ctl_cosim.sv")]
    p = subprocess.run(["iverilog", "-g2012", "-s", "rq_ctl_cosim", "-o", str(vvp)] + src,
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise rb.BenchError("iverilog failed: " + p.stderr.strip())
    return vvp


def figures(wav, v, t_first):
    """The limits' figures from the loop's waveforms."""
    t = wav["time"]
    half = v / 2
    r0 = edges.crossings(t, wav["v(clk0)"], half, rising=True)
    r360 = edges.crossings(t, wav["v(xcore.clk360)"], half, rising=True)
    r360 = r360[r360 > t_first]
    e = lm.phase_error(r0, r360, T)
    if len(e) < WINDOW + 10:
        raise rb.BenchError(f"only {len(e)} phase samples after the PFDs were released")
    out = {}
    locked_v = wav["v(locked)"]
    lock_rise = edges.crossings(t, locked_v, half, rising=True)
    lol = wav["v(lol)"][-1] > half
    held = len(lock_rise) == 1 and locked_v[-1] > half and not lol
    try:
        settle = lm.settle_cycles(e, tol=10e-12, final_window=WINDOW)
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
    else:
        n_up = n_dn = -1
    out["coarse_pulses_in_lock"] = n_up + n_dn if n_up >= 0 else -1
    return out


def main():
    try:
        env = rb.Env()
        text = env.netlist.read_text()
        if os.environ.get("RQ_DEV_BEHAV") == "1":
            print("note: behavioural blocks allowed (design-time run, not a sign-off)")
        else:
            rb.check_transistor_cells(text)
        # 1. line run
        deck = env.dir / "line.cir"
        deck.write_text(line_deck(env, None))
        out = rb.run_ngspice(deck, env.dir / "line.log", check_measures=False)
        pts = parse_points(out)
        band, v_lock, v_start = choose_band(pts)
        print(f"line run: band {band}, vctl lock {v_lock:.3f} V, start {v_start:.3f} V")
        for b in range(4):
            row = " ".join(f"{pts.get((b, x), float('nan')) * 1e12:6.0f}" for x in VCTL_POINTS)
            print(f"line delay band {b} (ps at vctl {VCTL_POINTS[0]}..{VCTL_POINTS[-1]}): {row}")
        # 2. loop run
        vvp = compile_rtl(env.dir)
        deck = env.dir / "loop.cir"
        deck.write_text(loop_deck(env, band, v_start, vvp))
        rb.run_ngspice(deck, env.dir / "loop.log", timeout=3600)
        wav = wave.load(env.dir / "loop.txt",
                        ["v(clk0)", "v(xcore.clk360)", "v(clk90)", "v(xcore.vctl)", "i(vdd)",
                         "v(locked)", "v(lol)", "v(xcore.pfd_en)", "v(xcore.upc)", "v(xcore.dnc)"])
        t = wav["time"]
        pfd = edges.crossings(t, wav["v(xcore.pfd_en)"], env.vdd / 2, rising=True)
        if len(pfd) == 0:
            raise rb.BenchError("the PFDs were never released")
        figs = figures(wav, env.vdd, pfd[0])
        figs["band"] = band
        figs["vctl_start_v"] = v_start
        figs["vctl_final_v"] = float(wav["v(xcore.vctl)"][-1])
        for k, val in figs.items():
            print(f"{k} = {val:.6g}")
    except (rb.BenchError, ValueError) as e:
        rb.fail(str(e))


if __name__ == "__main__":
    main()
