#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# startup_check.py  rq_bias and rq_div8 start-up at one corner
# ------------------------------------------------------------------------------
import argparse
import pathlib
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import rqbench as rb  # noqa: E402
from runs.corner_header import header, vdd_of  # noqa: E402

BIAS = ROOT / "spice" / "rq_bias.spice"
RAMPS = {"fast": 10e-9, "slow": 1e-6}      # supply ramps from 0 V
BIAS_SETTLE = 2e-6                         # after the ramp ends
DIV_FREQS = (400e6, 700e6)
DIV_RESET = 10e-9
DIV_OUT_CYCLES = 4


def subckt_ports(text, name):
    lines = [l.split(";")[0] for l in text.splitlines()]
    for i, line in enumerate(lines):
        w = line.split()
        if len(w) > 1 and w[0].lower() == ".subckt" and w[1] == name:
            ports = w[2:]
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return ports
    raise rb.BenchError(f"no .subckt {name}")


def bias_split(ports):
    """rq_bias's current outputs (ibp_*) and voltage outputs (the rest past the supplies)."""
    if ports[:2] != ["vdd", "vss"]:
        raise rb.BenchError(f"rq_bias's ports do not start with vdd vss: {ports}")
    currents = [p[4:] for p in ports[2:] if p.startswith("ibp_")]
    voltages = [p for p in ports[2:] if not p.startswith("ibp_")]
    if not currents or not voltages:
        raise rb.BenchError(f"rq_bias has no current or no voltage output: {ports}")
    return currents, voltages


def bias_deck(hdr, vdd, ramp, ports):
    currents, voltages = bias_split(ports)
    t_end = ramp + BIAS_SETTLE
    nodes = ["vdd", "0"] + [f"m_{p[4:]}" if p.startswith("ibp_") else p for p in ports[2:]]
    d = ["* startup_check: rq_bias on a supply ramp from 0 V", hdr, f".include {BIAS}",
         f"Vdd vdd 0 PWL(0 0 {ramp:.4g} {vdd})",
         "Xbias " + " ".join(nodes) + " rq_bias"]
    for p in currents:
        # each output into a block's bias diode (rq_cp_f's: 2 x 2/1 um), through an ammeter
        d += [f"Vm_{p} m_{p} ib_{p} 0",
              f"XMd_{p} ib_{p} ib_{p} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58"]
    for p in voltages:
        d.append(f"Cw_{p}_load {p} 0 20f ; est. wire to rq_lf")
    d += [".control", "set num_threads=1", f"tran 1n {t_end:.4g} 0 1n"]
    for p in currents:
        d.append(f"meas tran i_{p} avg i(vm_{p}) from={t_end - 0.2e-6:.4g} to={t_end:.4g}")
    for p in voltages:
        d.append(f"meas tran {p}_end avg v({p}) from={t_end - 0.2e-6:.4g} to={t_end:.4g}")
    # start-up time: the first output within 90 % of its settled current
    d += [f"let i_90 = 0.9 * i_{currents[0]}",
          f"meas tran t_start when i(vm_{currents[0]})=$&i_90 rise=1", ".endc", ".end"]
    return "\n".join(d) + "\n"


def div_deck(hdr, vdd, f):
    T = 1 / f
    t_end = DIV_RESET + (DIV_OUT_CYCLES + 2) * 8 * T
    d = ["* startup_check: rq_div8 from reset", hdr,
         f".include {ROOT / 'spice' / 'rq_div8.spice'}",
         f"Vdd vdd 0 {vdd}",
         rb.clock_source("clk", "clk", f, 0.5, vdd).strip(),
         f"Vrst rstb 0 PWL(0 0 {DIV_RESET:.4g} 0 {DIV_RESET + 0.1e-9:.4g} {vdd})",
         "Xdiv vdd 0 clk rstb clk_ctl rq_div8",
         "Cl_clk_ctl clk_ctl 0 10f ; the logic's bridge",
         ".control", "set num_threads=1",
         f"tran {T / 100:.4g} {t_end:.4g} 0 {T / 100:.4g}",
         f"meas tran ctl_reset max v(clk_ctl) from=1e-9 to={DIV_RESET:.4g}",
         f"meas tran t_a when v(clk_ctl)={vdd / 2} rise=2",
         f"meas tran t_b when v(clk_ctl)={vdd / 2} rise={DIV_OUT_CYCLES}",
         f"meas tran t_fall when v(clk_ctl)={vdd / 2} fall=2",
         ".endc", ".end"]
    return "\n".join(d) + "\n"


def run(deck_text, workdir, name, keys):
    deck = pathlib.Path(workdir) / f"{name}.cir"
    deck.write_text(deck_text)
    text = rb.run_ngspice(deck, deck.with_suffix(".log"), timeout=300)
    return rb.read_meas(text, keys)


def div_figures(vals, f, vdd):
    """Division ratio and output duty from clk_ctl's edges (rise 2, fall 2, rise N)."""
    T = 1 / f
    period = (vals["t_b"] - vals["t_a"]) / (DIV_OUT_CYCLES - 2)
    high = vals["t_fall"] - vals["t_a"]
    if not 0 < high < period:
        raise rb.BenchError(f"div8 at {f / 1e6:g} MHz: clk_ctl's edges are out of order")
    return {"ratio": period / T, "duty_pct": 100 * high / period,
            "held_in_reset": int(vals["ctl_reset"] < 0.2 * vdd)}


def main(argv=None):
    ap = argparse.ArgumentParser(description="rq_bias and rq_div8 start-up at one corner")
    ap.add_argument("corner")
    ap.add_argument("--keep", help="directory for decks and logs (default: a temporary one)")
    a = ap.parse_args(argv)
    res = {}
    try:
        hdr = header(a.corner)
        vdd = vdd_of(hdr)
        with tempfile.TemporaryDirectory(prefix="startup_") as tmp:
            wd = a.keep or tmp
            pathlib.Path(wd).mkdir(parents=True, exist_ok=True)
            ports = subckt_ports(BIAS.read_text(), "rq_bias")
            currents, voltages = bias_split(ports)
            for ramp_name, ramp in RAMPS.items():
                keys = [f"i_{p}" for p in currents] + [f"{p}_end" for p in voltages] + ["t_start"]
                vals = run(bias_deck(hdr, vdd, ramp, ports), wd, f"bias_{ramp_name}", keys)
                for p in currents:
                    res[f"bias_{ramp_name}_ibp_{p}_ua"] = vals[f"i_{p}"] * 1e6
                for p in voltages:
                    res[f"bias_{ramp_name}_{p}_v"] = vals[f"{p}_end"]
                res[f"bias_{ramp_name}_start_ns"] = vals["t_start"] * 1e9
            for f in DIV_FREQS:
                vals = run(div_deck(hdr, vdd, f), wd, f"div8_{f / 1e6:g}",
                           ["ctl_reset", "t_a", "t_b", "t_fall"])
                for k, v in div_figures(vals, f, vdd).items():
                    res[f"div8_{f / 1e6:g}mhz_{k}"] = v
    except (rb.BenchError, KeyError, ValueError) as err:
        print("FAILED: " + str(err).replace("=", ":"), file=sys.stderr)
        return 1
    print(f"corner {a.corner}, vdd {vdd} V")
    for k, v in res.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
