#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# line.py  line bench: tap spacing and duty in lock
# ------------------------------------------------------------------------------
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from benches import rqbench as rb  # noqa: E402
from benches.loop import CTRL_WINDOW  # noqa: E402
from meas import edges, loop as lm, spacing as sp, wave, window  # noqa: E402
from meas.linedelay import line_delay  # noqa: E402

CELLS = ["rq_bias", "rq_inbuf", "rq_line", "rq_pfd_f", "rq_cp_f", "rq_lf", "rq_dcd", "rq_retime"]
DUTIES = (0.45, 0.55)
STEPS = 100                     # time steps a cycle at least,
STEP_MAX = {"ff_cold": 10e-12}  # and no step over 10 ps at ff_cold: at 50 a cycle, its fast
                                # edges gave edge times a few ps off from cycle to cycle, and at
                                # 15 ps the 55 % input at 400 MHz still read the fine loop's error
                                # jumping by up to 3.5 ps a cycle with vctl steady within 0.1 mV;
                                # at 10 ps it reads within 0.4 ps of a 5 ps run
STEP_MAX_OTHER = 14.3e-12       # elsewhere a hundredth of 700 MHz's period: at tt the figures
                                # read within 0.1 degree and 0.01 % of the 10 ps runs
SWEEP_VCTL = (1.35, 1.2, 1.05, 0.95, 0.85, 0.75, 0.65, 0.55)
SWEEP_CYCLES = 5                # at each vctl step; the line keeps running from step to step
SWEEP_SETTLE = 3                # cycles before a step's stage delays are read
SWEEP_STEPS = 25                # time steps a cycle: the sweep only sets the start point
DCC_CYCLES = 4                  # reset cycles with the clock running before dcc_en rises
EN_CYCLES = 8                   # the fine PFD is released a quarter period after this clk0 edge:
                                # the line's edges from the operating point settle within six
WINDOW = 16                     # settled cycles that the figures are read over
DUTY_TOL = 0.1e-2               # duty within 0.1 % of its final value counts as settled
PHASE_TOL = 2e-12               # and the loop's error within 2 ps: at ff_cold, 400 MHz it moves
                                # by about 1.3 ps from cycle to cycle
DCD_BUDGET = 400                # cycles the duty loop may take to settle
CYCLES = 72                     # fixed lengths, for RQ_LINE_CYCLES and design-time runs: the
CYCLES_FAST = 96                # first lock transient below 700 MHz and from 700 MHz, and the
CYCLES_NEXT = 72                # second, which starts from the first one's final vctl
CAP_FIRST = 200                 # the bench's own transients end once settled, at most after these:
CAP_NEXT = 120                  # ss_hot at 700 MHz settles at cycles 189 and 109
CHECK_FIRST = 28                # cycle of the first settling check, then one every CHECK_EVERY
CHECK_EVERY = 4
CHECK_AT = 0.625                # share of a period after clk0's rising edge where a check ends
DRIFT_PS = 0.2e-12              # settled: over the last WINDOW cycles the line's delay moved by
DRIFT_DUTY = 0.01e-2            # less than this (vctl through the sweep's gain) and the four lane
                                # taps' mean duty by less than 0.01 %
WAVES = ["v(clk0)", "v(clk90)", "v(clk180)", "v(clk270)", "v(clk360)", "v(vctl)", "v(vduty)"]
INWIN_LOW, INWIN_HIGH = 0.2, 0.8   # inwin read as a logic level: below or above these shares of vdd
REPLAY_FLAT = 0.002                # replayed taps: samples within 0.2 % of a rail between two such
                                   # samples are dropped (replay_points)
REPLAY_LEAD = 3                    # replayed cycles before the first inwin read: the arbiters and
                                   # the flop start from no state, and each read holds the cycle before
INWIN_READS = 8                    # inwin read at the last 8 clk0 edges of the settled window: the
                                   # replay of rq_retime costs about 1.1 s of user time a cycle at tt


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------
def input_gates(text, cell, port):
    """Model and sizes of the one pfet and the one nfet that a cell's input port drives."""
    lines = rb.subckt_lines(text).get(cell)
    if lines is None:
        raise rb.BenchError(f"no {cell} in the netlist")
    gates = {}
    for line in lines:
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[2] != port:
            continue
        kind = "p" if "pfet" in words[5] else "n" if "nfet" in words[5] else None
        if kind is None or kind in gates:
            raise rb.BenchError(f"{cell}: {port} drives {words[0]}, not one pfet and one nfet")
        gates[kind] = " ".join(words[5:])
    if set(gates) != {"p", "n"}:
        raise rb.BenchError(f"{cell}: {port} does not drive one pfet and one nfet")
    return gates


def netlist(env, fin, band, duty, retime_load=True):
    """The blocks of the bench, with each tap loaded as in rq_core; with retime_load, rq_retime's
    input gates too (the block itself reads the taps afterwards, in retime_deck)."""
    v = env.vdd
    d = [f".include {env.header}", f".include {env.netlist}", f".include {rb.CORE}",
         f"Vdd vdd 0 {v}", f"Vlane vdd_lane 0 {v}",
         rb.clock_source("clk", "clk_in", fin, duty, v).strip(),
         f"Vb0 band0 0 {v if band & 1 else 0}", f"Vb1 band1 0 {v if band & 2 else 0}",
         "Vpreset preset 0 0",

         # bias, input buffer, line with its tap buffers
         "Xbias vdd 0 ib_cpf ib_cpc ib_lck ib_dcd v_hi v_g rq_bias",
         "Xinb vdd 0 clk_in vduty pre rq_inbuf",
         "Cdiv pre 0 10f ; rq_div8's clock input",
         "Xline vdd 0 pre vctl band0 band1 " + " ".join(sp.TAPS) + " rq_line"]
    for out in sp.TAPS:
        d.append(rb.lane_load(out).strip())

    # fine loop
    d += ["Xpf vdd 0 clk0 clk360 pfd_en up upb dn dnb rq_pfd_f",
          "Xcf vdd 0 up upb dn dnb vctl band0 band1 ib_cpf rq_cp_f",
          "Xlf vdd 0 vctl preset v_g rq_lf"]

    # rq_core gives clk90 to clk270 a PFD_F input each; here only the two gates that it is
    cells = env.netlist.read_text()
    pfd = input_gates(cells, "rq_pfd_f", "ref")
    for tap in sp.TAPS[1:4]:
        d += [f"XPd_p_{tap} vdd {tap} vdd vdd {pfd['p']}", f"XPd_n_{tap} 0 {tap} 0 0 {pfd['n']}"]

    # duty loop, with rq_core's DCD input dummy on clk360
    dcd = input_gates(cells, "rq_dcd", "c0")
    d += ["Xdcd vdd 0 clk0 clk90 clk180 clk270 dcc_en vduty ib_dcd rq_dcd",
          f"XDd_n nc_dd clk360 0 0 {dcd['n']}", f"XDd_p nc_dd clk360 vdd vdd {dcd['p']}"]

    # rq_retime's input on each tap: one small inverter's gates
    for tap in sp.TAPS if retime_load else ():
        g = input_gates(cells, "rq_retime", tap)
        d += [f"XRi_n_{tap} nc_ri_{tap} {tap} 0 0 {g['n']}",
              f"XRi_p_{tap} nc_ri_{tap} {tap} vdd vdd {g['p']}"]
    return d


def step_max(corner):
    """The lock transients' longest time step at the corner (STEP_MAX)."""
    return STEP_MAX.get(corner, STEP_MAX_OTHER)


def release_time(fin, clk0_phase):
    """A quarter period after a clk0 rising edge, while clk0 and clk360 are both high, so
    each half of the PFD arms on its own clock's fall and the next edges are paired."""
    T = 1.0 / fin
    return 0.2e-9 + clk0_phase + (EN_CYCLES + 0.25) * T


def dcc_time(fin):
    """dcc_en rises after a few cycles of reset, in which the hold has set vduty."""
    return 0.2e-9 + DCC_CYCLES / fin


def check_time(fin, clk0_phase, cycle):
    """Five eighths of a period after clk0's rising edge of a cycle, where a settling check ends:
    an eighth of a period from every lane tap's edge (in lock a quarter period apart), so that
    no cycle mean ends on an edge. The deck's means come from ngspice's avg measure, which runs
    past its window (Design failures, note 106); lock_run judges each stop again."""
    return 0.2e-9 + clk0_phase + (cycle + CHECK_AT) / fin


def check_times(fin, clk0_phase, cycles):
    """Every check time of a transient of cycles, summed as the deck sums them."""
    T = 1.0 / fin
    t, step, cap = (float(f"{x:.9g}") for x in (check_time(fin, clk0_phase, CHECK_FIRST),
                                                CHECK_EVERY * T, cycles * T))
    out = []
    while t <= cap:
        out.append(t)
        t = t + step
    return out


def settling_stops(fin, clk0_phase, cycles, drift, vdd):
    """Control lines that pause the transient at each check and end it at the first at which,
    over the last WINDOW cycles, the cycle mean of vctl moved by less than drift[0] (volts) and
    the four lane taps' mean duty, their cycle mean over vdd, by less than drift[1]. Cycle
    means, since the line's edges put millivolts of ripple on vctl."""
    T = 1.0 / fin
    first = check_time(fin, clk0_phase, CHECK_FIRST)
    d = [f"let t_check = {first:.9g}", f"let t_cap = {cycles * T:.9g}", "let settled = 0",
         "stop when time > $&t_check"]
    loop = ["while settled = 0",
            f"  let t_now = t_check - {T:.9g}",
            f"  let t_back = t_check - {WINDOW * T:.9g}",
            f"  let t_first = t_back - {T:.9g}",
            "  meas tran vctl_back avg v(vctl) from=$&t_first to=$&t_back",
            "  meas tran vctl_now avg v(vctl) from=$&t_now to=$&t_check"]
    for n in sp.TAPS[:4]:
        loop += [f"  meas tran {n}_back avg v({n}) from=$&t_first to=$&t_back",
                 f"  meas tran {n}_now avg v({n}) from=$&t_now to=$&t_check"]
    moved = " + ".join(f"{n}_now - {n}_back" for n in sp.TAPS[:4])
    loop += [f"  let duty_moved = abs({moved}) / {4 * vdd:.6g}",
             f"  let settled = (abs(vctl_now - vctl_back) lt {drift[0]:.6g}) * "
             f"(duty_moved lt {drift[1]:.6g})",
            "  if settled = 0",
            "    delete all",
            f"    let t_check = t_check + {CHECK_EVERY * T:.9g}",
            "    if t_check gt t_cap",
            "      resume",
            "      break",
            "    end",
            "    stop when time > $&t_check",
            "    resume",
            "  end",
            "end",
            "delete all"]
    return d, loop


def lock_deck(env, fin, band, v_start, clk0_phase, cycles, cycles_next=CYCLES_NEXT, drift=None):
    """Two transients in one process, a 45 % and a 55 % input, each with the duty loop from its
    reset state. vctl is held until the fine PFD is released: at v_start in the first, and at
    the first one's mean vctl over its last period in the second, since both lock to the same
    point. With drift, each transient ends once settled (settling_stops), and cycles and
    cycles_next are caps."""
    v, T = env.vdd, 1.0 / fin
    t_en = release_time(fin, clk0_phase)
    t_dcc = dcc_time(fin)
    step = min(T / STEPS, step_max(env.corner))
    d = [f"* line bench: lock, {env.corner}, {fin / 1e6:g} MHz, band {band}"]
    d += netlist(env, fin, band, DUTIES[0])
    d += [f"Vpfd pfd_en 0 PWL(0 0 {t_en:.6g} 0 {t_en + 50e-12:.6g} {v})",
          f"Vdcc dcc_en 0 PWL(0 0 {t_dcc:.6g} 0 {t_dcc + 0.1e-9:.6g} {v})",
          f"Vhold vhold 0 {v_start:.4f}",
          f"Vhc hold_c 0 PWL(0 {v} {t_en:.6g} {v} {t_en + 10e-12:.6g} 0)",
          "Shold vctl vhold hold_c 0 sw_hold ; ideal hold of vctl until release",
          f".model sw_hold sw vt={v / 2} vh=0.1 ron=10 roff=1e14",
          ".options method=trap klu ; KLU: the same waveforms as Sparse 1.3 in half the time",
          ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
          "save " + " ".join(WAVES)]
    for k, duty in enumerate(DUTIES):
        pw = duty * T - 80e-12
        n = cycles if k == 0 else cycles_next
        d.append(f"alter @vclk[pulse] = [ 0 {v} 0.2n 80p 80p {pw:.6g} {T:.6g} ]")
        if drift is None:
            d += [f"tran {step:.4g} {n * T:.6g} 0 {step:.4g}"]
        else:
            head, loop = settling_stops(fin, clk0_phase, n, drift, v)
            d += head + [f"tran {step:.4g} {n * T:.6g} 0 {step:.4g}"] + loop
            d.append(f"echo line_bench_stop {k} $&t_check $&settled")
        d += [f"wrdata lock_{k}.txt " + " ".join(WAVES),
              f"echo line_bench_done {k}",
              # the next start is vctl's mean over the last period: its last point carries the
              # edges' millivolt of ripple, which the next fine loop would take 40 cycles to undo
              "let t_end = time[length(time) - 1]", f"let t_from = t_end - {T:.9g}",
              "let vctl_end = -1", "meas tran vctl_end avg v(vctl) from=$&t_from to=$&t_end",
              'set vctl_end = "$&vctl_end"', f"echo line_bench_hold {k} $&vctl_end",
              "destroy all", "alter vhold dc = $vctl_end"]
    d += [".endc", ".end"]
    return "\n".join(d) + "\n"


def sweep_deck(env, fin, cut=False):
    """The line's delay against vctl in every band: input buffer, line and loaded tap buffers,
    vctl and vduty from sources. With cut, each band's transient ends after the first step whose
    delay passes one period (sweep_cut), since the slower steps cannot move the lock point, and
    the bands run from the slowest down, the sweep ending after the first band whose lock point
    lies at or below mid-window (band_stops): a faster band locks lower still, further from the
    middle that choose_band takes the band nearest to."""
    v, T = env.vdd, 1.0 / fin
    d = [f"* line bench: line delay against vctl, {env.corner}, {fin / 1e6:g} MHz",
         f".include {env.header}", f".include {env.netlist}", f".include {rb.CORE}",
         f"Vdd vdd 0 {v}", f"Vlane vdd_lane 0 {v}",
         rb.clock_source("clk", "clk_in", fin, 0.5, v).strip(),
         "Vb0 band0 0 0", "Vb1 band1 0 0", "Vvctl vctl 0 0.9", f"Vvduty vduty 0 {v / 2}",
         "Xinb vdd 0 clk_in vduty pre rq_inbuf",
         "Cdiv pre 0 10f ; rq_div8's clock input",
         "Xline vdd 0 pre vctl band0 band1 " + " ".join(sp.TAPS) + " rq_line"]
    for out in sp.TAPS:
        d.append(rb.lane_load(out).strip())
    # vctl steps down, so the line is running when its slow end is reached
    seg = SWEEP_CYCLES * T
    pwl = [(0.0, SWEEP_VCTL[0])]
    for k, x in enumerate(SWEEP_VCTL[1:], 1):
        pwl += [(k * seg, SWEEP_VCTL[k - 1]), (k * seg + 50e-12, x)]
    d[d.index("Vvctl vctl 0 0.9")] = ("Vvctl vctl 0 PWL(" +
                                      " ".join(f"{t:.6g} {x}" for t, x in pwl) + ")")
    d += [".options method=trap",
          ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
          "save " + " ".join(WAVES[:5])]
    if cut:
        d.append("set skip = 0")
    for b in (3, 2, 1, 0) if cut else range(4):
        band = [f"alter vb0 dc={v if b & 1 else 0}", f"alter vb1 dc={v if b & 2 else 0}"]
        head, loop = sweep_cut(fin, v) if cut else ([], [])
        band += head
        band.append(f"tran {T / SWEEP_STEPS:.4g} {len(SWEEP_VCTL) * seg:.6g} 0 "
                    f"{T / SWEEP_STEPS:.4g}")
        band += loop
        band.append(f"wrdata sweep_{b}.txt " + " ".join(WAVES[:5]))
        if cut:
            # cut at a step past mid-window's: the band locks at or below it, and the faster
            # bands go; a band that never passed one period (or lost its edges) ran every step
            band += [f"let below = past * (t_step gt {(stop_steps() - 0.5) * seg:.9g})",
                     'set skip = "$&below"', f"echo line_sweep_ran {b} $skip"]
            band = ["if $skip = 0"] + ["  " + x for x in band] + ["  destroy all", "end"]
        else:
            band.append("destroy all")
        d += band
    d += [".endc", ".end"]
    return "\n".join(d) + "\n"


def stop_steps():
    """Least steps run by a band cut at a step past one period whose lock point lies at or below
    mid-window: its last step below one period is mid-window's step or a lower one, so its lock
    point lies between that step and the next, which passed one period."""
    mid = (CTRL_WINDOW[0] + CTRL_WINDOW[1]) / 2
    i_mid = next(i for i, x in enumerate(SWEEP_VCTL) if x <= mid + 1e-9)
    return i_mid + 2


def band_stops(folder, fin):
    """The bands that a cut sweep ran, from band 3 down without a gap, checked against the stop
    rule from each band's own run: a band cut after stop_steps steps or more (and so before its
    last) locks at or below mid-window, and must be the last band run; the last band run, if not
    band 0, must be such a band. A band not run has no file."""
    ran = [b for b in range(4) if (folder / f"sweep_{b}.txt").exists()]
    if not ran or ran != list(range(ran[0], 4)):
        raise rb.BenchError(f"the sweep ran bands {ran}, not band 3 down without a gap")
    for b in ran:
        steps = steps_run(wave.load(folder / f"sweep_{b}.txt", ["time"])["time"][-1], fin)
        below = stop_steps() <= steps < len(SWEEP_VCTL)
        if b > ran[0] and below:
            raise rb.BenchError(f"band {b}'s sweep ran {steps} steps, so its lock point lies at "
                                "or below mid-window, yet a faster band was run after it")
        if b == ran[0] and b > 0 and not below:
            raise rb.BenchError(f"the sweep ended after band {b}, whose {steps} steps put no "
                                "lock point at or below mid-window, so a faster band may lie "
                                "nearer")
    return ran


def sweep_cut(fin, vdd):
    """Control lines that pause a band's sweep at the end of each step but the last, and end it
    where the step's settled cycles carry one input edge from clk0 to clk360 in more than one
    period. Each tap's edge is the first after the last tap's, so every stage is read as under
    one period, as line_delay pairs them. A measure that fails leaves its -1 in place, and the
    sweep goes on. Note that a pause restarts the time step: at ff_cold, 700 MHz the steps after
    one moved by up to 0.4 %, while the band taken kept its lock point and clk0 phase within
    1e-9 of their values."""
    T = 1.0 / fin
    seg = SWEEP_CYCLES * T
    taps = WAVES[:5]
    head = [f"let t_step = {seg:.9g}", "let past = 0", "stop when time > $&t_step"]
    loop = ["while past = 0",
            f"  let t_read = t_step - {(SWEEP_CYCLES - SWEEP_SETTLE) * T:.9g}"]
    loop += [f"  let e{k} = -1" for k in range(len(taps))]
    loop.append(f"  meas tran e0 when {taps[0]}={vdd / 2:.6g} rise=1 td=$&t_read")
    for k in range(1, len(taps)):
        loop.append(f"  meas tran e{k} when {taps[k]}={vdd / 2:.6g} rise=1 td=$&e{k - 1}")
    order = " * ".join(f"(e{k} gt e{k - 1})" for k in range(1, len(taps)))
    loop += [f"  let past = (e0 gt t_read) * {order} * (e4 lt t_step) * (e4 - e0 gt {T:.9g})",
             "  if past = 0",
             "    delete all",
             f"    let t_step = t_step + {seg:.9g}",
             f"    if t_step gt {(len(SWEEP_VCTL) - 0.5) * seg:.9g}",
             "      resume",
             "      break",
             "    end",
             "    stop when time > $&t_step",
             "    resume",
             "  end",
             "end",
             "delete all"]
    return head, loop


# ------------------------------------------------------------------------------
# band and start point
# ------------------------------------------------------------------------------
def sweep_delays(folder, fin, vdd, bands=range(4)):
    """{(band, vctl): delay} of every sweep step in which every tap passed every edge, and
    {(band, vctl): phase} of clk0's rising edges after the input's, within one period, in the
    bands given. A band's sweep may end early only just after a step whose delay passed one
    period."""
    T = 1.0 / fin
    seg = SWEEP_CYCLES * T
    pts, phases = {}, {}
    for b in bands:
        w = wave.load(folder / f"sweep_{b}.txt", WAVES[:5])
        t = w["time"]
        for k, x in enumerate(SWEEP_VCTL):
            inside = (t >= k * seg) & (t <= (k + 1) * seg)
            try:
                ld = line_delay(t[inside], [w[n][inside] for n in WAVES[:5]], vdd / 2,
                                k * seg + SWEEP_SETTLE * T)
            except ValueError:
                continue
            if ld.complete and ld.counts[0] >= 1 and all(0.05 * T < s < 0.95 * T
                                                          for s in ld.stages):
                pts[(b, x)] = ld.total
                r0 = edges.crossings(t[inside], w["v(clk0)"][inside], vdd / 2)
                r0 = r0[r0 > k * seg + SWEEP_SETTLE * T]
                phases[(b, x)] = float(np.median((r0 - 0.2e-9) % T))

        # a band cut short must end on a step whose delay passed one period
        steps = steps_run(t[-1], fin)
        if steps < len(SWEEP_VCTL):
            x = SWEEP_VCTL[steps - 1] if steps >= 1 else None
            if x is None or pts.get((b, x), 0.0) <= T:
                raise rb.BenchError(f"sweep of band {b} ends after {steps} of "
                                    f"{len(SWEEP_VCTL)} steps, on no delay past one period")
    return pts, phases


def check_band_order(pts):
    """Fails unless each band is slower than the one below it at every step both read, on which
    the sweep's stop after a band locking at or below mid-window rests."""
    for (b, x), d in pts.items():
        faster = pts.get((b - 1, x))
        if faster is not None and not faster < d:
            raise rb.BenchError(f"band {b} reads {d * 1e12:.0f} ps at vctl {x} V, not slower "
                                f"than band {b - 1}'s {faster * 1e12:.0f} ps")


def steps_run(t_end, fin):
    """Sweep steps that a band's transient ending at t_end ran in full."""
    return min(int(np.floor(t_end / (SWEEP_CYCLES / fin) * (1 + 1e-9))), len(SWEEP_VCTL))


def vctl_for(curve, target):
    """vctl at which the delay crosses target, by interpolation of log delay."""
    xs = sorted(curve)
    for a, b in zip(xs, xs[1:]):
        da, db = np.log(curve[a]), np.log(curve[b])
        t = np.log(target)
        if (da - t) * (db - t) <= 0 and da != db:
            return a + (t - da) * (b - a) / (db - da)
    return None


def delay_gain(curve, target):
    """|d delay / d vctl| (s/V) where the delay crosses target, from vctl_for's interpolation."""
    xs = sorted(curve)
    t = np.log(target)
    for a, b in zip(xs, xs[1:]):
        da, db = np.log(curve[a]), np.log(curve[b])
        if (da - t) * (db - t) <= 0 and da != db:
            return float(target * abs(db - da) / (b - a))
    raise rb.BenchError(f"no sweep step brackets a delay of {target * 1e12:.1f} ps")


def choose_band(pts, T, window=CTRL_WINDOW):
    """The band whose lock point lies nearest the middle of the control window."""
    lo, hi = window
    best = None
    for b in range(4):
        curve = {x: d for (bb, x), d in pts.items() if bb == b}
        if len(curve) < 2:
            continue
        v_lock = vctl_for(curve, T)
        if v_lock is None or not lo <= v_lock <= hi:
            continue
        score = abs(v_lock - (lo + hi) / 2)
        if best is None or score < best[0]:
            best = (score, b, v_lock)
    if best is None:
        raise rb.BenchError("no band reaches one period of delay inside the control window")
    return best[1], best[2]


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------
def analyse(w, fin, vdd, t_first, t_dcc=0.0):
    """Spacing, duty and settling of one transient; the duty loop starts at t_dcc, the fine
    loop's first paired edges come at t_first."""
    T = 1.0 / fin
    t = w["time"]
    rises = {n: edges.crossings(t, w[f"v({n})"], vdd / 2, rising=True) for n in sp.TAPS}
    falls = {n: edges.crossings(t, w[f"v({n})"], vdd / 2, rising=False) for n in sp.TAPS}
    n_cycles = len(rises["clk0"])

    # duty loop settling, cycle by cycle; clk360 drives no lane, so its duty is only printed
    duty, settle = {}, 0
    for n in sp.TAPS:
        series, starts = sp.duty_series(rises[n], falls[n], n)
        series, starts = series[starts > t_dcc], starts[starts > t_dcc]
        duty[n] = float(np.mean(series[-WINDOW:]))
        if n == "clk360":
            continue
        try:
            k = lm.settle_cycles(series, tol=DUTY_TOL, final_window=WINDOW)
        except ValueError:
            raise rb.BenchError(f"duty of {n} not settled within {DUTY_TOL * 100:g} % of its "
                                f"final {series[-WINDOW:].mean() * 100:.3f} % before the last "
                                f"{WINDOW} cycles")
        settle = max(settle, k)

    # fine loop settling: clk360 against clk0 plus one period
    err = lm.phase_error(rises["clk0"], rises["clk360"][rises["clk360"] > t_first], T)
    try:
        lock_k = lm.settle_cycles(err, tol=PHASE_TOL, final_window=WINDOW)
    except ValueError:
        raise rb.BenchError(f"fine loop not settled within {PHASE_TOL * 1e12:g} ps of its final "
                            f"{err[-WINDOW:].mean() * 1e12:.2f} ps before the last {WINDOW} cycles")

    t_win = rises["clk0"][-WINDOW - 1] - T / 8
    ivals = sp.intervals(rises, T, t_win)
    return {"duty": duty, "duty_settle": settle, "lock_settle": lock_k,
            "static_error": float(np.mean(err[-WINDOW:])),
            "spacing": sp.spacing_errors_deg(ivals, T), "cycles": n_cycles,
            "vctl": float(w["v(vctl)"][-1]), "vduty": float(w["v(vduty)"][-1])}


# ------------------------------------------------------------------------------
# lock window: rq_retime on the locked taps
# ------------------------------------------------------------------------------
def replay_start(rises_clk0, fin):
    """Where the replay of the taps begins: a quarter period before the clk0 edge REPLAY_LEAD
    cycles ahead of the last INWIN_READS + 1, so every read has a settled cycle before it (the
    fine loop settled within PHASE_TOL over the last WINDOW cycles, WINDOW > INWIN_READS)."""
    n = INWIN_READS + 1 + REPLAY_LEAD
    if len(rises_clk0) < n:
        raise rb.BenchError(f"{len(rises_clk0)} clk0 edges, fewer than the {n} that the lock "
                            "window's replay needs")
    return float(rises_clk0[-n] - 0.25 / fin)


def replay_points(x, vdd, flat=REPLAY_FLAT):
    """Indices of the samples of x that a replay keeps: every sample but those inside a run at a
    rail, within flat * vdd of it, whose neighbours are at the same rail; the kept ends of each
    run hold it. This halves the deck; the replay's time goes to rq_retime's own edges (at tt,
    700 MHz, 23 s of user time against 25 s with every point)."""
    x = np.asarray(x, dtype=float)
    rail = np.where(np.abs(x) < flat * vdd, 0, np.where(np.abs(x - vdd) < flat * vdd, 1, -1))
    drop = np.zeros(x.size, dtype=bool)
    drop[1:-1] = (rail[1:-1] >= 0) & (rail[:-2] == rail[1:-1]) & (rail[2:] == rail[1:-1])
    return np.flatnonzero(~drop)


def retime_deck(env, fin, w, t_from, name):
    """rq_retime with its real inputs: the five taps of a settled lock transient from t_from to
    its end, replayed as sources on the time points that the lock run wrote (replay_points);
    pfd_req high, the coarse pump's requests and clr low, as in lock. The taps were loaded by rq_retime's input
    gates in the lock run, so the replay drives what the block saw there."""
    v = env.vdd
    t = w["time"]
    keep = t >= t_from
    if keep.sum() < 10 or t_from <= t[0]:
        raise rb.BenchError(f"the lock transient holds no replay from {t_from:.6g} s")
    ts = t[keep] - t_from
    d = [f"* line bench: lock window on the taps of {name}, {env.corner}, {fin / 1e6:g} MHz",
         f".include {env.header}", f".include {env.netlist}", f"Vdd vdd 0 {v}",
         f"Vreq pfd_req 0 {v}"]
    for tap in sp.TAPS:
        x = w[f"v({tap})"][keep]
        i = replay_points(x, v)
        pts = " ".join(f"{a:.6e} {b:.5f}" for a, b in zip(ts[i], x[i]))
        d.append(f"V{tap} {tap} 0 PWL({pts})")
    d += ["Xrt vdd 0 " + " ".join(sp.TAPS) + " 0 0 0 pfd_req pfd_en late harm0 harm1 inwin "
          "cact_up cact_dn rq_retime",
          ".options method=trap klu", ".control", "set num_threads=1", "set wr_singlescale",
          "set wr_vecnames", "save v(clk0) v(inwin)",
          f"tran {min(1 / fin / STEPS, step_max(env.corner)):.4g} {ts[-1]:.6g}",
          f"wrdata {name}.txt v(clk0) v(inwin)", f"echo line_bench_window_done {name}",
          ".endc", ".end"]
    return "\n".join(d) + "\n"


def window_reads(env, fin, w, k):
    """inwin of rq_retime on transient k's taps at the last INWIN_READS clk0 edges, each holding
    the decision of the settled cycle before it (meas.window)."""
    rises = edges.crossings(w["time"], w["v(clk0)"], env.vdd / 2, rising=True)
    name = f"window_{k}"
    deck = env.dir / f"{name}.cir"
    deck.write_text(retime_deck(env, fin, w, replay_start(rises, fin), name))
    out = rb.run_ngspice(deck, env.dir / f"{name}.log")
    if f"line_bench_window_done {name}" not in out:
        raise rb.BenchError(f"ngspice did not finish the lock window's replay {name}")
    r = wave.load(env.dir / f"{name}.txt", ["v(clk0)", "v(inwin)"])
    r0 = edges.crossings(r["time"], r["v(clk0)"], env.vdd / 2, rising=True)
    if len(r0) < INWIN_READS + REPLAY_LEAD:
        raise rb.BenchError(f"the replay {name} holds {len(r0)} clk0 edges, fewer than "
                            f"{INWIN_READS + REPLAY_LEAD}")
    return window.reads(r["time"], r["v(inwin)"], r0[-INWIN_READS:], env.vdd, INWIN_LOW,
                        INWIN_HIGH)


def cycle_mean(t, x, a, b):
    """Time mean of x from a to b, with x linear between the samples."""
    inside = (t > a) & (t < b)
    ts = np.concatenate([[a], t[inside], [b]])
    xs = np.concatenate([[np.interp(a, t, x)], x[inside], [np.interp(b, t, x)]])
    return float(np.sum((xs[1:] + xs[:-1]) / 2 * np.diff(ts)) / (b - a))


class StopError(rb.BenchError):
    """A transient that the deck ended as settled, which its waveforms show was not."""


def check_stop(w, fin, vdd, t_check, drift, slack=1.1):
    """Raise unless vctl and the lane taps' mean duty moved by less than drift (times slack, for
    ngspice's own averaging) over the WINDOW cycles before t_check, read from the waveforms as
    settling_stops reads them, for a transient that the deck ended there as settled."""
    T = 1.0 / fin
    t = w["time"]
    if not (t[0] <= t_check - (WINDOW + 1) * T and t_check <= t[-1] <= t_check + T):
        raise rb.BenchError(f"transient ends at {t[-1]:.6g} s, not just after its check at "
                            f"{t_check:.6g} s")

    def moved(names, scale):
        now = sum(cycle_mean(t, w[n], t_check - T, t_check) for n in names)
        back = sum(cycle_mean(t, w[n], t_check - (WINDOW + 1) * T, t_check - WINDOW * T)
                   for n in names)
        return abs(now - back) / scale

    dv = moved(["v(vctl)"], 1.0)
    if not dv < drift[0] * slack:
        raise StopError(f"stopped as settled, but vctl moved {dv * 1e3:.4f} mV over the last "
                        f"{WINDOW} cycles, not less than {drift[0] * 1e3:.4f} mV")
    dd = moved([f"v({n})" for n in sp.TAPS[:4]], 4 * vdd)
    if not dd < drift[1] * slack:
        raise StopError(f"stopped as settled, but the taps' duty moved {dd * 100:.4f} % over "
                        f"the last {WINDOW} cycles, not less than {drift[1] * 100:.4f} %")


def stops(out, n, times):
    """{transient: (check time, settled)} from the deck's line_bench_stop lines; ngspice prints
    six digits, so each time is taken as the nearest of that transient's check times."""
    found = {}
    for k, t_check, settled in re.findall(r"^line_bench_stop (\d+) (\S+) (\S+)\s*$", out, re.M):
        k, t_check, settled = int(k), float(t_check), float(settled) != 0
        if k < n and settled:
            near = min(times[k], key=lambda x: abs(x - t_check))
            if abs(near - t_check) > 1e-5 * near:
                raise rb.BenchError(f"transient {k} stopped at {t_check:.6g} s, not at a check")
            t_check = near
        found[k] = (t_check, settled)
    if sorted(found) != list(range(n)):
        raise rb.BenchError(f"the deck reported the stop of transients {sorted(found)}, "
                            f"not of all {n}")
    return found


def lock_run(env, fin, band, v_start, clk0_phase, caps, drift):
    """Both lock transients (lock_deck) run and analysed, each ended once settled where drift
    is given, else run to its cap; a stop that the waveforms do not bear out raises StopError."""
    T = 1.0 / fin
    deck = env.dir / "lock.cir"
    deck.write_text(lock_deck(env, fin, band, v_start, clk0_phase, caps[0], caps[1], drift))
    out = rb.run_ngspice(deck, env.dir / "lock.log", stops=drift is not None)
    if out.count("line_bench_done") != len(DUTIES):
        raise rb.BenchError("ngspice did not finish both transients")
    held = hold_levels(out, len(DUTIES), env.vdd)
    print(f"in {DUTIES[0] * 100:.0f} % final vctl_v {held[0]:.5f}, the start of the next")
    ends = {}
    if drift:
        ends = stops(out, len(DUTIES), [check_times(fin, clk0_phase, c) for c in caps])
    t_first = release_time(fin, clk0_phase) + T
    results = []
    for k in range(len(DUTIES)):
        w = wave.load(env.dir / f"lock_{k}.txt", WAVES)
        if k in ends and ends[k][1]:
            check_stop(w, fin, env.vdd, ends[k][0], drift)
        results.append(analyse(w, fin, env.vdd, t_first, dcc_time(fin)))
        results[-1]["inwin"] = window_reads(env, fin, w, k)
        if k in ends:
            results[-1]["stop"] = (int(round(w["time"][-1] / T)), caps[k], ends[k][1])
    return results


def hold_levels(out, n, vdd):
    """{transient: vctl mean over its last period} from the deck's line_bench_hold lines, each
    the start of the next transient; fails where one is missing or outside the supply, such as
    a measure that failed and left its -1."""
    found = {int(k): float(v) for k, v in
             re.findall(r"^line_bench_hold (\d+) (\S+)\s*$", out, re.M)}
    if sorted(found) != list(range(n)):
        raise rb.BenchError(f"the deck reported the final vctl of transients {sorted(found)}, "
                            f"not of all {n}")
    for k, x in found.items():
        if not 0.0 < x < vdd:
            raise rb.BenchError(f"transient {k} ended with a mean vctl of {x:g} V, outside the "
                                "supply, so the next one would start from no settled point")
    return found


def sweep_run(env, fin):
    """The cut sweep (sweep_deck) run and read: delays, clk0 phases and the bands run."""
    deck = env.dir / "sweep.cir"
    deck.write_text(sweep_deck(env, fin, cut=True))
    rb.run_ngspice(deck, env.dir / "sweep.log", check_measures=False, stops=True)
    bands = band_stops(env.dir, fin)
    pts, phases = sweep_delays(env.dir, fin, env.vdd, bands)
    check_band_order(pts)
    return pts, phases, bands


def print_sweep(folder, fin, pts, bands):
    """Each band's sweep as read: a delay, lost (no clean edges), cut (after the step past one
    period) or, for a band not run, why."""
    for b in range(4):
        if b not in bands:
            print(f"sweep band {b}: not run, since band {bands[0]} locks at or below "
                  "mid-window and a faster band locks lower")
            continue
        ran = steps_run(wave.load(folder / f"sweep_{b}.txt", ["time"])["time"][-1], fin)
        row = " ".join(f"{pts[(b, x)] * 1e12:.0f}" if (b, x) in pts else
                       "lost" if k < ran else "cut" for k, x in enumerate(SWEEP_VCTL))
        print(f"sweep band {b} delay_ps at vctl {SWEEP_VCTL}: {row}")


def report(results, fin, band, v_start):
    """The figures (name = number) and the diagnostics (no equals sign) of both inputs."""
    spacing = sp.worst_abs(v for r in results for v in r["spacing"].values())
    duty = sp.duty_error_pct(r["duty"][n] for r in results for n in sp.TAPS[:4])
    if any("inwin" not in r for r in results):
        raise rb.BenchError("a lock transient has no inwin reads")
    inside = window.in_window(r["inwin"] for r in results)
    lines = [f"spacing_error_deg = {spacing:.4f}", f"duty_error_pct = {duty:.4f}",
             f"in_window = {inside}",
             f"worst spacing_error_ps {spacing / 360 / fin * 1e12:.3f}"]
    for duty_in, r in zip(DUTIES, results):
        tag = f"in {duty_in * 100:.0f} %"
        lines.append(f"{tag} static_error_ps {r['static_error'] * 1e12:+.3f}")
        lines.append(f"{tag} spacing_deg " + " ".join(f"{k} {v:+.3f}"
                                                     for k, v in r["spacing"].items()))
        lines.append(f"{tag} duty_pct " + " ".join(f"{n} {r['duty'][n] * 100:.3f}"
                                                  for n in sp.TAPS))
        lines.append(f"{tag} settle_cycles duty {r['duty_settle']} fine_loop {r['lock_settle']} "
                     f"of {r['cycles']}")
        lines.append(f"{tag} vctl_v {r['vctl']:.4f} vduty_v {r['vduty']:.4f}")
        lines.append(f"{tag} inwin_reads {int(np.sum(r['inwin']))} in window of "
                     f"{len(r['inwin'])} at the last clk0 edges")
        if "stop" in r:
            lines.append(f"{tag} stopped at cycle {r['stop'][0]} of {r['stop'][1]}, "
                         + ("settled" if r["stop"][2] else "at its cap"))
    lines.append(f"band {band} vctl_start_v {v_start:.4f} fin_mhz {fin / 1e6:g}")
    return lines


def main():
    try:
        env = rb.Env()
        rb.check_transistor_cells(env.netlist.read_text(), CELLS)
        fin = float(os.environ.get("SIGNOFF_FIN", ""))
        T = 1.0 / fin
        cycles = int(os.environ.get("RQ_LINE_CYCLES", "0")) or None

        pts, phases, bands = sweep_run(env, fin)
        print_sweep(env.dir, fin, pts, bands)
        band, v_start = choose_band(pts, T)
        near = min((x for (b, x) in phases if b == band), key=lambda x: abs(x - v_start))
        clk0_phase = phases[(band, near)]

        # fixed lengths with RQ_LINE_CYCLES, else each transient until settled
        if cycles:
            caps, drift = (cycles, CYCLES_NEXT), None
        else:
            curve = {x: d for (b, x), d in pts.items() if b == band}
            caps, drift = (CAP_FIRST, CAP_NEXT), (DRIFT_PS / delay_gain(curve, T), DRIFT_DUTY)
            print(f"settled when over {WINDOW} cycles vctl moves under {drift[0] * 1e3:.4f} mV "
                  f"and the taps' duty under {drift[1] * 100:.3f} %")
        try:
            results = lock_run(env, fin, band, v_start, clk0_phase, caps, drift)
        except StopError as e:
            # the deck's cycle means come from ngspice's avg measure, which can misread a
            # settled run: its stop must hold in the waveforms, or the run goes to its caps
            print(f"stop not borne out by the waveforms ({e}); the lock transients run again "
                  f"to {caps[0]} and {caps[1]} cycles")
            results = lock_run(env, fin, band, v_start, clk0_phase, caps, None)
        for r in results:
            if r["duty_settle"] > DCD_BUDGET:
                raise rb.BenchError(f"duty loop took {r['duty_settle']} cycles, "
                                    f"over its budget of {DCD_BUDGET}")
        for line in report(results, fin, band, v_start):
            print(line)
    except (rb.BenchError, ValueError) as e:
        rb.fail(str(e))


if __name__ == "__main__":
    main()
