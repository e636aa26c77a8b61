#!/usr/bin/env python3
#------------------------------------------------------------------------------
# linecell.py  command bench: the line alone at the window's ends
#------------------------------------------------------------------------------
"""Command bench `linecell`: lock frequency of rq_line alone, band 0 at the control window's top
(f_high_mhz) and band 3 at its bottom (f_low_mhz)."""
import math
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from benches import rqbench as rb  # noqa: E402
from meas import wave  # noqa: E402
from meas.linedelay import LineDelayError, line_delay  # noqa: E402

BIAS = rb.ROOT / "spice" / "rq_bias.spice"
CLOCKS = ["clk0", "clk90", "clk180", "clk270", "clk360"]
WAVES = ["v(pre)"] + [f"v({c})" for c in CLOCKS]
V_LO = 0.55                    # bottom of the control window (CP_F at 90 % of its current)
STEPS = 50                     # time steps a cycle
SETTLE, MEASURE = 5, 9         # cycles of each transient

# first clock of each point: below its lock frequency, and slow enough that every stage passes
# its pulses, at every corner and temperature
POINTS = {"f_high_mhz": {"band": 0, "window": "top", "first": 650e6},
          "f_low_mhz": {"band": 3, "window": "bottom", "first": 150e6}}

TOLERANCE = 0.005              # the clock's period may miss the line's delay by this share
PASSES = 5


class LinecellError(rb.BenchError):
    pass


# ---- netlist -----------------------------------------------------------------

def subckt_lines(text, name):
    """(ports, body lines) of .subckt NAME, continuation lines joined and comments dropped."""
    joined = re.sub(r"\n\+", " ", text)
    ports, body, inside = None, [], False
    for raw in joined.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        low = words[0].lower()
        if low == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if ports is not None:
                raise LinecellError(f"netlist has .subckt {name} twice")
            ports = [w.lower() for w in words[2:] if "=" not in w]
            inside = True
        elif inside and low == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if ports is None:
        raise LinecellError(f"netlist has no .subckt {name}")
    if inside:
        raise LinecellError(f".subckt {name} has no .ends")
    return ports, body


def view_of(text):
    """'schematic' where rq_line is built of the project's subcircuits, 'extracted' where it is
    flat (an extraction), checking that a flat one holds only kit devices and capacitors."""
    _, body = subckt_lines(text, "rq_line")
    models = [[w for w in line.split() if "=" not in w][-1].lower()
              for line in body if line[0].lower() == "x"]
    if any(m.startswith("rq_") for m in models):
        rb.check_transistor_cells(text, ["rq_line"])
        return "schematic"
    other = [line.split()[0] for line in body if line[0].lower() not in "xc"]
    kit = [m for m in models if m.startswith("sky130_fd_pr__")]
    if other or len(kit) != len(models) or not any("fet" in m for m in kit):
        raise LinecellError("flat rq_line holds elements other than kit devices and capacitors: "
                            + " ".join((other + [m for m in models if m not in kit])[:5]))
    return "extracted"


def instance(name, cell, ports, nodes):
    missing = [p for p in ports if p not in nodes]
    if missing:
        raise LinecellError(f"{cell}: no node for port {', '.join(missing)}")
    return f"{name} " + " ".join(nodes[p] for p in ports) + f" {cell}"


# ---- control window's top ----------------------------------------------------

# v_hi comes from an operating point of spice/rq_bias.spice here, not from the loop runs'
# printout: the rows run every corner at -40, 27 and 125 C, and the loop reads v_hi only at the
# corner's own temperature.
def bias_deck(env):
    ports, _ = subckt_lines(BIAS.read_text(), "rq_bias")
    nodes = {"vdd": "vdd", "vss": "0", "ibp_cpf": "ib1", "ibp_cpc": "ib2", "ibp_lck": "ib3",
             "ibp_dcd": "ib4", "v_hi": "v_hi", "v_g": "v_g"}
    d = [f"* linecell bench, window top, {env.corner}",
         f".include {env.header}", f".include {BIAS}", f"Vdd vdd 0 {env.vdd}",
         instance("Xbias", "rq_bias", ports, nodes)]

    # current outputs into diodes like the pump inputs they feed
    for k in range(1, 5):
        d += [f"XMib{k}a ib{k} ib{k} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 "
              "ad=0.58 as=0.58 pd=4.58 ps=4.58",
              f"XMib{k}b ib{k} ib{k} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 "
              "ad=0.58 as=0.58 pd=4.58 ps=4.58"]
    d += [".control", "set num_threads=1", "op", "let vhi = v(v_hi)",
          "echo LINECELL_OP $&vhi", ".endc", ".end"]
    return "\n".join(d) + "\n"


def parse_v_hi(log, vdd):
    """v_hi from the bias run's LINECELL_OP line, inside (V_LO, vdd)."""
    m = re.findall(r"^LINECELL_OP\s+(\S+)\s*$", log, re.M)
    if len(m) != 1:
        raise LinecellError("bias run: no single LINECELL_OP line")
    try:
        v_hi = float(m[0])
    except ValueError as e:
        raise LinecellError(f"bias run: unreadable v_hi {m[0]!r}") from e
    if not V_LO < v_hi < vdd:
        raise LinecellError(f"v_hi {v_hi} V does not lie between {V_LO} V and the supply")
    return v_hi


# ---- line deck ---------------------------------------------------------------

def line_deck(env, ports, band, vctl, period, name):
    v = env.vdd
    nodes = {"vdd": "vdd", "vss": "0", "pre": "pre", "vctl": "vctl", "band0": "band0",
             "band1": "band1", **{c: c for c in CLOCKS}}
    step = period / STEPS
    d = [f"* linecell bench, {name}, {env.corner}",
         f".include {env.header}", f".include {env.netlist}", f".include {rb.CORE}",
         f"Vdd vdd 0 {v}", f"Vlane vdd_lane 0 {v}",
         rb.clock_source("pre", "pre", 1.0 / period, 0.5, v).strip(),
         f"Vvctl vctl 0 {vctl:.4f}",
         f"Vb0 band0 0 {v if band & 1 else 0}", f"Vb1 band1 0 {v if band & 2 else 0}",
         instance("Xline", "rq_line", ports, nodes)]
    d += [rb.lane_load(c).strip() for c in CLOCKS]
    d += [".options method=trap", ".options klu", ".control", "set num_threads=1",
          "set wr_singlescale", "set wr_vecnames",
          f"tran {step:.4g} {0.2e-9 + (SETTLE + MEASURE) * period:.6g} 0 {step:.4g}",
          f"wrdata {name}.txt " + " ".join(WAVES), "echo LINECELL_DONE", ".endc", ".end"]
    return "\n".join(d) + "\n"


# ---- measurement -------------------------------------------------------------

def every_edge(w, vdd, t_settle):
    """LineDelay of clk0 to clk360 on rising edges, once every settled edge of pre, rising and
    falling, has passed through every tap. Raises LinecellError where one was lost or added."""
    t = w["time"]
    chains = {"pre to clk270": ["v(pre)"] + [f"v({c})" for c in CLOCKS[:4]],
              "clk0 to clk360": [f"v({c})" for c in CLOCKS]}
    out = None
    for edge in ("rising", "falling"):
        for name, cols in chains.items():
            taps = [w[c] if edge == "rising" else vdd - w[c] for c in cols]
            try:
                r = line_delay(t, taps, vdd / 2, t_settle)
            except LineDelayError as e:
                raise LinecellError(f"{edge} edges, {name}: {e}") from e
            if not r.complete:
                raise LinecellError(f"{edge} edges lost or added from {name}, settled edges at "
                                    "each tap " + "/".join(map(str, r.counts)))
            if edge == "rising" and name == "clk0 to clk360":
                out = r
    return out


def next_period(history):
    """Next clock period of the lock search from [(period, delay)]: the delay last measured
    after one run, then the secant of delay - period through the last two runs, kept within a
    factor of two of that delay."""
    if not history:
        raise LinecellError("no run to go on from")
    for p, d in history:
        if not (p > 0 and d > 0 and math.isfinite(p) and math.isfinite(d)):
            raise LinecellError(f"unusable run: period {p}, delay {d}")
    p1, d1 = history[-1]
    if len(history) == 1:
        return d1
    p0, d0 = history[-2]
    g0, g1 = d0 - p0, d1 - p1
    if g1 == g0:
        return d1
    p = p1 - g1 * (p1 - p0) / (g1 - g0)
    return p if 0.5 * d1 <= p <= 2.0 * d1 else d1


def locked(period, delay):
    return abs(delay / period - 1.0) <= TOLERANCE


# ---- run ---------------------------------------------------------------------

def simulate(env, deck_text, name):
    deck = env.dir / f"{name}.cir"
    deck.write_text(deck_text)
    log = rb.run_ngspice(deck, env.dir / f"{name}.log")
    if "LINECELL_DONE" not in log:
        raise LinecellError(f"{name} did not finish")
    try:
        return wave.load(env.dir / f"{name}.txt", WAVES)
    except wave.WaveError as e:
        raise LinecellError(str(e)) from e


def lock_frequency(env, ports, figure, vctl, note):
    """Frequency at which the line's delay from clk0 to clk360 is one period, every edge passed
    on every tap in each run of the search."""
    point = POINTS[figure]
    band, period = point["band"], 1.0 / point["first"]
    label = f"band {band} at {vctl:.3f} V ({point['window']} of the window)"
    history = []
    for n in range(PASSES):
        w = simulate(env, line_deck(env, ports, band, vctl, period, f"{figure}_{n}"),
                     f"{figure}_{n}")
        try:
            r = every_edge(w, env.vdd, 0.2e-9 + SETTLE * period)
        except LinecellError as e:
            raise LinecellError(f"{label}, {1e-6 / period:.1f} MHz: {e}") from e
        print(f"{note} {label}: {1e-6 / period:.1f} MHz, delay {1e12 * r.total:.1f} ps, stages "
              + " ".join(f"{1e12 * s:.1f}" for s in r.stages) + f" ps, {r.counts[0]} cycles")
        if locked(period, r.total):
            return 1.0 / r.total
        history.append((period, r.total))
        period = next_period(history)
    raise LinecellError(f"{label}: no clock within {100 * TOLERANCE:.1f} % of the line's delay "
                        f"after {PASSES} runs")


def run(env):
    text = env.netlist.read_text()
    view = view_of(text)
    ports, _ = subckt_lines(text, "rq_line")
    note = f"linecell {env.corner} {env.temp:g} C ({view}):"

    deck = env.dir / "bias.cir"
    deck.write_text(bias_deck(env))
    v_hi = parse_v_hi(rb.run_ngspice(deck, env.dir / "bias.log"), env.vdd)
    print(f"{note} window {V_LO:.3f} V to v_hi {v_hi:.3f} V")
    vctl = {"top": v_hi, "bottom": V_LO}

    # the two points at once, one ngspice each
    with ThreadPoolExecutor(max_workers=len(POINTS)) as pool:
        jobs = {f: pool.submit(lock_frequency, env, ports, f, vctl[p["window"]], note)
                for f, p in POINTS.items()}
        figures = {f: j.result() / 1e6 for f, j in jobs.items()}
    figures["v_hi_v"] = v_hi
    return figures


def main():
    try:
        figures = run(rb.Env())
    except rb.BenchError as e:
        rb.fail(str(e))
    for k, v in figures.items():
        print(f"{k} = {v:.4g}")


if __name__ == "__main__":
    main()
