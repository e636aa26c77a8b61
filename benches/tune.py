#!/usr/bin/env python3
#------------------------------------------------------------------------------
# tune.py  command bench: the line's tuning range at one corner
#------------------------------------------------------------------------------
"""Command bench `tune`: lock frequencies of every band over the control window."""
import math
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from benches import rqbench as rb  # noqa: E402
from meas import edges, wave  # noqa: E402
from meas.linedelay import LineDelay, LineDelayError, line_delay  # noqa: E402

CELLS = ["rq_bias", "rq_inbuf", "rq_line", "rq_div8", "rq_retime"]
CLOCKS = ["clk0", "clk90", "clk180", "clk270", "clk360"]
BANDS = 4
V_LO = 0.55                    # bottom of the control window (CP_F at 90 % of its current)
STEPS = 50                     # time steps a cycle
EDGE = 80e-12                  # source edges, 0 to 100 %
START = 0.2e-9                 # first clock edge

SETTLE_TIME = 8e-9             # after a step of vctl or band: vctlp and the bank's nodes
STEP_UP_TIME = 4e-9            # after a step up of one band at one vctl, at least two cycles
SETTLED_TOLERANCE = 0.005      # such a point's read against the cycle before it

# vduty: where the duty loop would hold it, clk0 at 50 % on a 400 MHz clock (band 1, 0.9 V)
DUTY_F, DUTY_CYCLES, DUTY_SETTLE = 400e6, 8, 4
DUTY_SETTLED = 0.005           # the last settling cycle's duty against the read
DUTY_STEPS = [-0.2, -0.1, 0.0, 0.1]   # volts about mid-supply: 50 % lies at -0.06 to +0.04

# first pass: V_LO and v_g in every band on a clock below the point's slowest lock frequency
# over the corners, so that no edge is lost; it sets the clock of the lock passes
F_FIRST = {"lo": [400e6, 280e6, 200e6, 150e6], "g": [650e6, 450e6, 330e6, 250e6]}

FIRST_MEASURE, FIRST_STEP = 2, 100e-12

# lock passes: each point on a clock at the delay last found, until the two agree (the delay
# shortens as the clock rises)
LOCK_MEASURE, LOCK_STEP = 3, 40e-12
LOCK_TOLERANCE = 0.05          # a point's clock may miss 1/delay by this share
LOCK_PASSES = 4
F_CEILING = 1.2e9              # a point that locks above this is run here: its figure is a floor
BACK_OFF = 0.85                # a v_g point that loses edges is rerun on a clock this much slower

# late scan: band 0 at v_g, the clock rising slowly through late's threshold
SCAN_FROM, SCAN_TO = 0.88, 1.25  # shares of the lock frequency at v_g, at most F_CEILING
SCAN_CYCLES, SCAN_SETTLE = 40, 10e-9  # the latch needs a few decisions before it reads right
SCAN_QUIET = 2                   # settling cycles before the scan that must read 0
LATE_LOW, LATE_HIGH = 0.2, 0.8   # late half a cycle after clk0, as a share of vdd
LATE_SETTLED = 3                 # readings of 1 that bracket late's threshold
SCAN_HOLD = LATE_SETTLED + 3     # periods the scan runs on once late has risen
SCAN_TOP = 10                    # top grid points read where band 0 locks above the ceiling


class TuneError(rb.BenchError):
    pass


# ---- schedule ----------------------------------------------------------------

class Segment:
    """A stretch of the run with one band, one vctl and one clock: cycles periods from start."""

    def __init__(self, band, vctl, periods, settle):
        self.band, self.vctl, self.periods, self.settle = band, vctl, list(periods), settle
        self.start = 0.0
        self.checked = False

    @property
    def end(self):
        return self.start + sum(self.periods)

    @property
    def t_settle(self):
        return self.start + sum(self.periods[:self.settle])


def settled_segment(band, vctl, T, measure, after=None):
    """Enough periods of T to settle after the point `after` (band, vctl), or after the start,
    then `measure` more."""
    # The line settles within about 4 ns of a step up of one band (band 1 at v_g at ff_cold,
    # 125 C is the slowest), but takes 8 ns or more after a step down or a step of vctl, and
    # after the operating point at the start.
    if after is not None and after == (band - 1, vctl):
        settle = max(2, math.ceil(STEP_UP_TIME / T))
        seg = Segment(band, vctl, [T] * (settle + measure), settle)
        seg.checked = True
        return seg
    settle = max(2, math.ceil(SETTLE_TIME / T))
    return Segment(band, vctl, [T] * (settle + measure), settle)


def chain(points, period, measure, step_up=True):
    """Segments for the points [(band, vctl)] in that order, each settling after the one before;
    without step_up every one settles for SETTLE_TIME."""
    out, after = [], None
    for b, x in points:
        out.append(settled_segment(b, x, period(b, x), measure, after if step_up else None))
        after = (b, x)
    return out


def schedule(xs, period, measure, step_up=True):
    """Every band at every vctl of xs, vctl stepped once a sweep of the bands: the band code
    moves down at xs[0], then up at xs[1]."""
    points = []
    for i, x in enumerate(xs):
        bands = range(BANDS) if i % 2 else reversed(range(BANDS))
        points += [(b, x) for b in bands]
    return chain(points, period, measure, step_up)


def lay_out(segments):
    t = START
    for s in segments:
        s.start = t
        t = s.end
    return t


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def clock_pwl(segments, vdd):
    pts = [(0.0, 0.0)]
    for s in segments:
        t = s.start
        for T in s.periods:
            pts += [(t, 0.0), (t + EDGE, vdd), (t + T / 2, vdd), (t + T / 2 + EDGE, 0.0)]
            t += T
    return pwl(pts)


def level_pwl(segments, value, ramp=50e-12):
    pts = [(0.0, value(segments[0]))]
    for a, b in zip(segments, segments[1:]):
        pts += [(b.start, value(a)), (b.start + ramp, value(b))]
    pts.append((segments[-1].end, value(segments[-1])))
    return pwl(pts)


# ---- deck --------------------------------------------------------------------

def subckt_ports(text, name):
    """Port names of .subckt NAME in a netlist, continuation lines joined."""
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return [w.lower() for w in words[2:] if "=" not in w]
    raise TuneError(f"netlist has no .subckt {name}")


def instance(name, cell, ports, nodes):
    missing = [p for p in ports if p not in nodes]
    if missing:
        raise TuneError(f"{cell}: no node for port {', '.join(missing)}")
    return f"{name} " + " ".join(nodes[p] for p in ports) + f" {cell}"


def line_part(env, segments, vduty):
    """Sources, INBUF, divider and line with its lane loads."""
    v = env.vdd
    d = [f"Vdd vdd 0 {v}", f"Vlane vdd_lane 0 {v}",
         f"Vclk clk_src 0 {clock_pwl(segments, v)}", "Rclk clk_src clk_in 100",
         f"Vvctl vctl 0 {level_pwl(segments, lambda s: s.vctl)}",
         f"Vb0 band0 0 {level_pwl(segments, lambda s: v if s.band & 1 else 0.0)}",
         f"Vb1 band1 0 {level_pwl(segments, lambda s: v if s.band & 2 else 0.0)}",
         f"Vvduty vduty 0 {vduty:.4f}",
         "Xinb vdd 0 clk_in vduty pre rq_inbuf",
         "Xdiv vdd 0 pre vdd clk_ctl rq_div8",
         "Xline vdd 0 pre vctl band0 band1 " + " ".join(CLOCKS) + " rq_line"]
    for c in CLOCKS:
        d.append(rb.lane_load(c).strip())
    return d


def bias_deck(env, text):
    """rq_bias alone, its outputs into diode inputs like those of the blocks they feed."""
    bias = subckt_ports(text, "rq_bias")
    if "v_g" not in bias:
        raise TuneError("rq_bias has no v_g port")
    d = [f"* tune bench, bias point, {env.corner}",
         f".include {env.header}", f".include {env.netlist}", f"Vdd vdd 0 {env.vdd}",
         instance("Xbias", "rq_bias", bias,
                  {"vdd": "vdd", "vss": "0", "ibp_cpf": "ib1", "ibp_cpc": "ib2",
                   "ibp_lck": "ib3", "ibp_dcd": "ib4", "v_hi": "v_hi", "v_g": "v_g"})]
    for k in range(1, 5):
        d.append(f"XMib{k} ib{k} ib{k} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 mult=2 m=2 "
                 "ad=0.58 as=0.58 pd=4.58 ps=4.58")
    d += [".control", "set num_threads=1", "op", "let vhi = v(v_hi)", "let vg = v(v_g)",
          "echo TUNE_OP $&vhi $&vg", ".endc", ".end"]
    return "\n".join(d) + "\n"


def duty_deck(env, steps=None):
    """INBUF and line with its lane loads at DUTY_F, vduty stepped about mid-supply. Without
    steps the deck walks DUTY_STEPS from mid-supply towards 50 % and stops at the first pair that
    brackets it; with steps it runs those indices of DUTY_STEPS."""
    v = env.vdd
    T = 1.0 / DUTY_F
    d = [f"* tune bench, vduty, {env.corner}",
         f".include {env.header}", f".include {env.netlist}", f".include {rb.CORE}",
         f"Vdd vdd 0 {v}", f"Vlane vdd_lane 0 {v}",
         rb.clock_source("clk", "clk_in", DUTY_F, 0.5, v).strip(),
         "Vvctl vctl 0 0.9", f"Vvduty vduty 0 {v / 2}", f"Vb0 band0 0 {v}", "Vb1 band1 0 0",
         "Xinb vdd 0 clk_in vduty pre rq_inbuf",
         "Xdiv vdd 0 pre vdd clk_ctl rq_div8",
         "Xline vdd 0 pre vctl band0 band1 " + " ".join(CLOCKS) + " rq_line",
         *[rb.lane_load(c).strip() for c in CLOCKS],
         ".options method=trap", ".control", "set num_threads=1", "set wr_singlescale",
         "set wr_vecnames"]

    def point(k):
        return [f"alter vvduty dc = {v / 2 + DUTY_STEPS[k]:.4f}",
                f"tran {T / STEPS:.4g} {DUTY_CYCLES * T:.6g} 0 {T / STEPS:.4g}",
                f"wrdata duty_{k}.txt v(clk0)", f"let high = v(clk0) gt {v / 2:.4g}",
                f"meas tran duty avg high from={DUTY_SETTLE * T:.6g} to={DUTY_CYCLES * T:.6g}",
                f"let duty{k} = duty"]

    # ngspice's mean of clk0 above mid-supply only steers the walk, and duty_of reads the points
    def walk(k, way):
        d = point(k)
        down = way <= 0 and k > 0
        up = way >= 0 and k + 1 < len(DUTY_STEPS)
        if down and up:
            d += [f"if duty{k} ge 0.5", *walk(k - 1, -1), "else", *walk(k + 1, 1), "end"]
        elif down:
            d += [f"if duty{k} ge 0.5", *walk(k - 1, -1), "end"]
        elif up:
            d += [f"if duty{k} lt 0.5", *walk(k + 1, 1), "end"]
        return d

    if steps is None:
        d += walk(DUTY_STEPS.index(0.0), 0)
    else:
        for k in steps:
            d += point(k) + ["destroy all"]
    d += ["echo TUNE_DONE", ".endc", ".end"]
    return "\n".join(d) + "\n"


def duty_of(w, f, settle, vdd):
    """Mean duty of clk0 over the settled cycles of a run, or None where it passed no clock. The
    last settling cycle must come within DUTY_SETTLED of it."""
    t, v = w["time"], w["v(clk0)"]
    r = edges.crossings(t, v, vdd / 2, rising=True)
    fall = edges.crossings(t, v, vdd / 2, rising=False)
    duty = {a: (fall[fall > a][0] - a) * f for a in r if np.any(fall > a)}
    read = [d for a, d in duty.items() if a >= settle / f]
    if len(read) < 2:
        return None
    mean = float(np.mean(read))
    before = [d for a, d in duty.items() if (settle - 1) / f <= a < settle / f]
    if settle >= 1 and (len(before) != 1 or abs(before[0] - mean) > DUTY_SETTLED):
        shown = f"{100 * before[0]:.2f} %" if len(before) == 1 else "no cycle"
        raise TuneError(f"vduty run: clk0's duty is {shown} in the last settling cycle and "
                        f"{100 * mean:.2f} % after it, too short a settle")
    return mean


def vduty_at_half(points):
    """vduty where clk0's duty crosses 50 %, from [(vduty, duty or None)] rising in vduty."""
    ok = [(x, d) for x, d in points if d is not None]
    for (x0, d0), (x1, d1) in zip(ok, ok[1:]):
        if d0 <= 0.5 <= d1 and d1 > d0:
            return x0 + (0.5 - d0) * (x1 - x0) / (d1 - d0)
    raise TuneError("the duty adjuster does not bring clk0 to 50 % over vduty "
                    + ", ".join(f"{x:.2f} V {'lost' if d is None else f'{100 * d:.1f} %'}"
                                for x, d in points))


def line_deck(env, text, segments, name, step, vduty, late=False, stop=None):
    """One transient over the segments; with late, rq_retime reads the taps. stop = (t_from,
    hold) ends the run hold after late first rises past LATE_HIGH from t_from on."""
    t_end = lay_out(segments)
    d = [f"* tune bench, {name}, {env.corner}",
         f".include {env.header}", f".include {env.netlist}", f".include {rb.CORE}"]
    d += line_part(env, segments, vduty)
    vectors = [f"v({c})" for c in CLOCKS]
    if late:
        retime = subckt_ports(text, "rq_retime")
        nodes = {p: p for p in retime}
        nodes.update({"vdd": "vdd", "vss": "0", "upc": "0", "dnc": "0", "clr": "0",
                      "pfd_req": "0"})
        d.append(instance("Xrt", "rq_retime", retime, nodes))
        vectors.append("v(late)")
    tran = f"tran {step:.4g} {t_end:.6g} 0 {step:.4g}"
    control = [tran]
    if stop:
        # The first stop is on a voltage and sets no breakpoint, so the run up to the second
        # stop is exactly the first part of the whole transient.
        t_from, hold = stop
        d.append(f"Blate late_gate 0 V = time > {t_from:.6g} ? v(late) : 0")
        control = [f"stop when v(late_gate) > {LATE_HIGH * env.vdd:.4g}", tran,
                   "let t_rise = time[length(time) - 1]", f"if t_rise lt {t_end:.6g}",
                   "delete all", f"let t_stop = t_rise + {hold:.6g}", "stop when time > t_stop",
                   "resume", "end"]
    d += [".options method=trap", ".control", "set num_threads=1", "set wr_singlescale",
          "set wr_vecnames", *control]
    d += [f"wrdata {name}.txt " + " ".join(vectors), "echo TUNE_DONE", ".endc", ".end"]
    return "\n".join(d) + "\n"


# ---- reading -----------------------------------------------------------------

def parse_op(log):
    """(v_hi, v_g) from the bias run's TUNE_OP line."""
    m = re.findall(r"^TUNE_OP\s+(\S+)\s+(\S+)\s*$", log, re.M)
    if len(m) != 1:
        raise TuneError("bias run: no single TUNE_OP line")
    try:
        v_hi, v_g = float(m[0][0]), float(m[0][1])
    except ValueError as e:
        raise TuneError(f"bias run: unreadable operating point {m[0]}") from e
    if not V_LO < v_g < v_hi:
        raise TuneError(f"v_g {v_g:.3f} V is not inside the window {V_LO} to {v_hi:.3f} V")
    return v_hi, v_g


def segment_delay(w, seg, vdd):
    """LineDelay over one segment of a run's waveforms. The waveforms were read whole and
    finite, so a segment that clk0 does not cross twice after settling is one that passed no
    clock, and counts as lost."""
    keep = (w["time"] >= seg.start) & (w["time"] <= seg.end)
    try:
        return line_delay(w["time"][keep], [w[f"v({c})"][keep] for c in CLOCKS], vdd / 2,
                          seg.t_settle)
    except LineDelayError:
        r0 = edges.crossings(w["time"][keep], w["v(clk0)"][keep], vdd / 2, rising=True)
        if np.sum(r0 >= seg.t_settle) >= 2:
            raise
        return LineDelay((math.nan,) * 4, math.nan, (0,) * 5, False)


def check_settled(w, seg, read, vdd):
    """A segment on the short settle must read within SETTLED_TOLERANCE of the delay of its last
    settling cycle."""
    if not seg.checked or not read.complete:
        return
    part = Segment(seg.band, seg.vctl, seg.periods[:seg.settle + 1], seg.settle - 1)
    part.start = seg.start
    before = segment_delay(w, part, vdd)
    if not before.complete or abs(before.total / read.total - 1) > SETTLED_TOLERANCE:
        raise TuneError(f"band {seg.band} at vctl {seg.vctl:.3f} V: the delay moves from "
                        f"{before.total * 1e12:.1f} to {read.total * 1e12:.1f} ps after the "
                        f"{seg.settle}-cycle settle of a band step up, too short a settle")


def load(path, extra=(), clocks=CLOCKS):
    try:
        return wave.load(path, [f"v({c})" for c in clocks] + list(extra))
    except wave.WaveError as e:
        raise TuneError(str(e)) from e


def interpolate_delay(curve, x):
    """Delay at vctl x from {vctl: delay}, log-linear between the neighbours around x."""
    xs = sorted(curve)
    for a, b in zip(xs, xs[1:]):
        if a <= x <= b:
            la, lb = math.log(curve[a]), math.log(curve[b])
            return math.exp(la + (lb - la) * (x - a) / (b - a))
    raise TuneError(f"vctl {x:.3f} V lies outside the first pass's points {xs}")


def passing(w, seg, vdd, t_end=None):
    """Cycles of a segment, from its settling on, through which every tap passed every edge, and
    the cycles that end by t_end (all of them without t_end)."""
    n = held = 0
    for k in range(seg.settle + 1, len(seg.periods)):
        part = Segment(seg.band, seg.vctl, seg.periods[:k + 1], seg.settle)
        part.start = seg.start
        if t_end is not None and part.end > t_end:
            break
        if n == held and segment_delay(w, part, vdd).complete:
            n = k + 1 - seg.settle
        held = k + 1 - seg.settle
    return n, held


def clk0_duty(w, segments, vdd):
    """Mean duty of clk0 over the settled cycles of the segments."""
    t = w["time"]
    duty = []
    for s in segments:
        r = edges.crossings(t, w["v(clk0)"], vdd / 2, rising=True)
        f = edges.crossings(t, w["v(clk0)"], vdd / 2, rising=False)
        r = r[(r >= s.t_settle) & (r < s.end)]
        for a in r:
            nxt = f[f > a]
            if nxt.size and nxt[0] < s.end:
                duty.append((nxt[0] - a) / s.periods[0])
    if not duty:
        raise TuneError("first pass: no duty cycle of clk0 to read")
    return float(np.mean(duty))


def late_readings(w, seg, vdd, count):
    """(clock, late's reading) for the first `count` settled cycles: late half a period after
    clk0's rising edge, against the clock of two periods before, which that edge's decision used
    at most."""
    t = w["time"]
    r = edges.crossings(t, w["v(clk0)"], vdd / 2, rising=True)
    starts = np.cumsum([seg.start] + seg.periods[:-1])
    out = []
    for k in range(seg.settle, seg.settle + count):
        T = seg.periods[k]
        e = r[(r >= starts[k]) & (r < starts[k] + T)]
        if e.size != 1:
            raise TuneError(f"late scan: cycle {k} has {e.size} rising edges of clk0")
        v = float(np.interp(e[0] + T / 2, t, w["v(late)"])) / vdd
        out.append((1.0 / seg.periods[k - 2],
                    "0" if v < LATE_LOW else "1" if v > LATE_HIGH else "mixed"))
    return out


# ---- figures -----------------------------------------------------------------

def f_high(readings, lost=False, ceiling=False):
    """Highest clock of a scan rising in frequency at which late still reads 0: the cycle before
    late's first 1. readings = [(f, state)] of the cycles through which the line passed every
    edge. Where late still reads 0 at the last of them, the line lost edges next (lost) or the
    scan reached the ceiling (ceiling), and that clock is a floor of f_high."""
    if not readings:
        raise TuneError("late scan: no readings")
    fs = [f for f, _ in readings]
    if any(b < a for a, b in zip(fs, fs[1:])):
        raise TuneError("late scan: the clock does not rise")
    states = [s for _, s in readings]
    if states[0] != "0":
        raise TuneError("late scan: late does not read 0 at the scan's lowest clock")
    first = next((i for i, s in enumerate(states) if s != "0"), None)
    if first is None:
        if lost or ceiling:
            return fs[-1]
        raise TuneError("late scan: late reads 0 to the scan's top, nothing bracketed")

    # A cycle that lands on late's threshold reads mixed. Past the threshold late must hold 1 for
    # LATE_SETTLED cycles or to the scan's end, and readings beyond those are not judged.
    one = next((i for i in range(first, len(states)) if states[i] != "mixed"), None)
    if one is None or any(s != "1" for s in states[one:one + LATE_SETTLED]):
        raise TuneError("late scan: late does not settle at 1 above its threshold")
    return fs[first - 1]


def check_quiet(w, seg, vdd):
    """late must read 0 through the last SCAN_QUIET cycles of the scan's settling."""
    ahead = Segment(seg.band, seg.vctl, seg.periods, seg.settle - SCAN_QUIET)
    ahead.start = seg.start
    states = [s for _, s in late_readings(w, ahead, vdd, SCAN_QUIET)]
    if any(s != "0" for s in states):
        raise TuneError(f"late scan: late reads {', '.join(states)} in the last {SCAN_QUIET} "
                        f"of the {seg.settle} settling cycles, too short a settle")


def check_held(readings):
    """A scan that stopped early must hold LATE_SETTLED readings past late's first reading other
    than 0 and its mixed readings."""
    states = [s for _, s in readings]
    first = next((i for i, s in enumerate(states) if s != "0"), None)
    one = None if first is None else next(
        (i for i in range(first, len(states)) if states[i] != "mixed"), None)
    if one is None or len(states) < one + LATE_SETTLED:
        raise TuneError(f"late scan stopped after {len(states)} readings, before late held 1 "
                        f"for {LATE_SETTLED} cycles")


def band_range(curve):
    """(lowest, highest) lock frequency of a band, curve = {vctl: lock frequency or None}."""
    fs = [f for f in curve.values() if f is not None]
    if not fs:
        raise TuneError("a band has no point where every tap passes every edge")
    return min(fs), max(fs)


def f_low(curves):
    """Lowest lock frequency of the slowest band."""
    return band_range(curves[BANDS - 1])[0]


def search_top(delay_at_vg, delta):
    """Highest clock at which the band search still takes a band whose delay at v_g is given:
    late reads 0 while the period exceeds that delay by late's own threshold delta. A negative
    delta (late reading 0 past the lock frequency at v_g) is taken as zero, so that a band
    counts only up to the clock it can lock at v_g."""
    return 1.0 / (delay_at_vg + max(delta, 0.0))


def overlap_pct(curves, tops):
    """Least overlap of adjacent bands in percent: band b+1's search top over band b's lowest
    lock frequency, less one. curves {band: {vctl: f}}, tops {band: f}."""
    worst = None
    for b in range(BANDS - 1):
        o = 100.0 * (tops[b + 1] / band_range(curves[b])[0] - 1.0)
        worst = o if worst is None else min(worst, o)
    return worst


# ---- run ---------------------------------------------------------------------

def simulate(env, deck_text, name, extra=(), stops=False):
    deck = env.dir / f"{name}.cir"
    deck.write_text(deck_text)
    log = rb.run_ngspice(deck, env.dir / f"{name}.log", stops=stops)
    if "TUNE_DONE" not in log:
        raise TuneError(f"{name} did not finish")
    return load(env.dir / f"{name}.txt", extra)


def duty_points(env):
    """[(vduty, duty or None)] of the duty runs in the run folder, rising in vduty."""
    points = []
    for k, dv in enumerate(DUTY_STEPS):
        path = env.dir / f"duty_{k}.txt"
        if path.exists():
            w = load(path, clocks=["clk0"])
            points.append((env.vdd / 2 + dv, duty_of(w, DUTY_F, DUTY_SETTLE, env.vdd)))
    return points


def find_vduty(env):
    """vduty at 50 % from the walk, or from every step of DUTY_STEPS where the points that the
    walk ran bracket nothing."""
    for path in env.dir.glob("duty_*.txt"):
        path.unlink()
    runs = [("duty", None)]
    while runs:
        name, steps = runs.pop()
        deck = env.dir / f"{name}.cir"
        deck.write_text(duty_deck(env, steps))
        if "TUNE_DONE" not in rb.run_ngspice(deck, env.dir / f"{name}.log"):
            raise TuneError("vduty run did not finish")
        points = duty_points(env)
        try:
            return vduty_at_half(points)
        except TuneError:
            rest = [k for k in range(len(DUTY_STEPS))
                    if not (env.dir / f"duty_{k}.txt").exists()]
            if steps is not None or not rest:
                raise
            runs.append(("duty_rest", rest))


def scan_segment(f0, v_g, skip=0):
    """The scan's segment from grid point `skip` on, settling at that point's clock, and the
    scan's top clock."""
    lo, hi = f0 * SCAN_FROM, min(f0 * SCAN_TO, F_CEILING)
    grid = [lo + (hi - lo) * k / (SCAN_CYCLES - 1) for k in range(SCAN_CYCLES)]
    settle = math.ceil(SCAN_SETTLE * grid[skip])
    return Segment(0, v_g, [1.0 / grid[skip]] * settle + [1.0 / f for f in grid[skip:]],
                   settle), hi


def late_scan(env, text, v_g, vduty, f0, skip, note):
    """The scan's transient from its grid point `skip` on, and its readings: (skip and whether
    the run stopped, readings, lost, segment, cycles passed, top clock)."""
    late_seg, hi = scan_segment(f0, v_g, skip)
    scan = late_seg.periods
    settle = late_seg.settle
    deck = line_deck(env, text, [late_seg], "scan", min(scan) / STEPS, vduty, late=True,
                     stop=(late_seg.t_settle, SCAN_HOLD * max(scan)))
    w = simulate(env, deck, "scan", ["v(late)"], stops=True)
    stopped = w["time"][-1] < late_seg.end - min(scan) / 2
    check_quiet(w, late_seg, env.vdd)

    # a stopped run's last cycle must leave late's reading, half a period on, inside the data
    passed, held = passing(w, late_seg, env.vdd, w["time"][-1] - max(scan) if stopped else None)
    lost = passed < held
    readings = late_readings(w, late_seg, env.vdd, passed)
    if stopped:
        print(f"{note} late scan stopped after {held} of {len(scan) - settle} cycles")
        if not lost and not skip:
            check_held(readings)
    if lost:
        print(f"{note} late scan: the chain loses edges above "
              f"{1e-6 / late_seg.periods[late_seg.settle + passed - 1]:.1f} MHz")
    return (skip, stopped), readings, lost, late_seg, passed, hi


def run(env):
    text = env.netlist.read_text()
    rb.check_transistor_cells(text, CELLS)
    note = f"tune {env.corner} {env.temp:g} C (line {rb.views(text).get('rq_line', 'missing')}):"

    # bias point
    deck = env.dir / "bias.cir"
    deck.write_text(bias_deck(env, text))
    v_hi, v_g = parse_op(rb.run_ngspice(deck, env.dir / "bias.log"))
    print(f"{note} v_hi {v_hi:.3f} V, v_g {v_g:.3f} V")
    xs = [V_LO, v_g]

    # vduty
    vduty = find_vduty(env)
    print(f"{note} vduty {vduty:.3f} V brings clk0 to 50 % at {DUTY_F / 1e6:.0f} MHz")

    # first pass, slow clocks
    first_clock = lambda b, x: 1.0 / F_FIRST["lo" if x == V_LO else "g"][b]  # noqa: E731
    # the first pass's coarse step leaves its delays 0.5 % apart from cycle to cycle, too
    # coarse for the check of a short settle
    first = schedule(xs, first_clock, FIRST_MEASURE, step_up=False)
    w = simulate(env, line_deck(env, text, first, "first", FIRST_STEP, vduty), "first")
    print(f"{note} clk0 duty {100 * clk0_duty(w, first, env.vdd):.1f} % on the first pass")
    slow = {}
    for s in first:
        r = segment_delay(w, s, env.vdd)
        if not r.complete:
            raise TuneError(f"first pass: band {s.band} at vctl {s.vctl:.3f} V loses edges on "
                            f"a {1e-6 / s.periods[0]:.0f} MHz clock, counts "
                            + "/".join(map(str, r.counts)))
        slow[(s.band, s.vctl)] = r.total

    # lock passes
    clock = dict(slow)
    todo = [(s.band, s.vctl) for s in first]
    curves = {b: {} for b in range(BANDS)}
    floors, limited = set(), set()
    for n in range(LOCK_PASSES):
        segs = chain(todo, lambda b, x: max(clock[(b, x)], 1 / F_CEILING), LOCK_MEASURE)
        w = simulate(env, line_deck(env, text, segs, f"lock{n}", LOCK_STEP, vduty), f"lock{n}")
        todo = []
        for s in segs:
            r = segment_delay(w, s, env.vdd)
            check_settled(w, s, r, env.vdd)
            T = s.periods[0]
            if not r.complete:
                print(f"{note} band {s.band} vctl {s.vctl:.3f} V at {1e-6 / T:.1f} MHz lost "
                      "edges, counts " + "/".join(map(str, r.counts)))
                curves[s.band][s.vctl] = None
                if s.vctl == v_g and n + 1 < LOCK_PASSES:
                    # the top of a band: find the clock up to which it still works
                    clock[(s.band, s.vctl)] = T / BACK_OFF
                    limited.add((s.band, s.vctl))
                    todo.append((s.band, s.vctl))
            elif ((T == 1 / F_CEILING or (s.band, s.vctl) in limited)
                  and r.total <= T * (1 + LOCK_TOLERANCE)):
                curves[s.band][s.vctl] = min(1.0 / T, 1.0 / r.total)
                floors.add((s.band, s.vctl))
            elif abs(T / r.total - 1) > LOCK_TOLERANCE:
                clock[(s.band, s.vctl)] = r.total
                todo.append((s.band, s.vctl))
            else:
                curves[s.band][s.vctl] = 1.0 / r.total
        if not todo:
            break
    if todo:
        b, x = todo[0]
        raise TuneError(f"band {b}, vctl {x:.3f} V: no clock within {100 * LOCK_TOLERANCE:.0f} % "
                        f"of its lock frequency after {LOCK_PASSES} passes")
    for b in range(BANDS):
        row = ", ".join(f"{x:.3f} V lost" if not curves[b][x] else
                        f"{x:.3f} V at least {curves[b][x] / 1e6:.1f}" if (b, x) in floors else
                        f"{x:.3f} V {curves[b][x] / 1e6:.1f}" for x in xs)
        print(f"{note} band {b} lock MHz: {row}")
    missing = [b for b in range(BANDS) if curves[b][v_g] is None]
    if missing:
        raise TuneError(f"band {missing[0]} loses edges at v_g near its own lock frequency")

    # late scan, band 0 at v_g
    f0 = curves[0][v_g]
    # Above the ceiling late's margin is least at the scan's top clock, so where the top cycles
    # read 0 every lower one does.
    top = (0, v_g) in floors and f0 >= F_CEILING * (1 - 1e-9)
    scan = late_scan(env, text, v_g, vduty, f0, SCAN_CYCLES - SCAN_TOP if top else 0, note)
    (skip, stopped), readings = scan[:2]
    if skip and (stopped or not readings or any(s != "0" for _, s in readings)):
        print(f"{note} late scan: late does not read 0 through the top {SCAN_TOP} cycles, "
              "so the whole scan is run")
        scan = late_scan(env, text, v_g, vduty, f0, 0, note)
    _, readings, lost, late_seg, passed, hi = scan
    print(f"{note} late scan, band 0 at v_g: " + ", ".join(
        f"{s} from {f / 1e6:.1f} MHz" for i, (f, s) in enumerate(readings)
        if i == 0 or s != readings[i - 1][1]))
    fh = f_high(readings, lost=lost, ceiling=hi == F_CEILING)
    one = next((k for k, (_, s) in enumerate(readings) if s == "1"), len(readings))
    again = next((f for f, s in readings[one + LATE_SETTLED:] if s != "1"), None)
    if again is not None:
        print(f"{note} late leaves 1 again from {again / 1e6:.1f} MHz, "
              f"{again / fh:.3f} times f_high")
    if all(s == "0" for _, s in readings):
        print(f"{note} late reads 0 wherever the line passes every edge: f_high is a floor")

    delta = 1.0 / fh - 1.0 / f0
    tops = {b: search_top(1.0 / curves[b][v_g], delta) for b in range(BANDS)}
    print(f"{note} search tops MHz (late's threshold {delta * 1e12:.1f} ps): "
          + " ".join(f"{tops[b] / 1e6:.1f}" for b in range(BANDS)))
    return {"f_low_mhz": f_low(curves) / 1e6, "f_high_mhz": fh / 1e6,
            "overlap_pct": overlap_pct(curves, tops), "v_g_v": v_g, "v_hi_v": v_hi}


def main():
    try:
        figs = run(rb.Env())
    except rb.BenchError as e:
        rb.fail(str(e))
    for k, v in figs.items():
        print(f"{k} = {v:.4g}")


if __name__ == "__main__":
    main()
