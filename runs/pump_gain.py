#!/usr/bin/env python3
#------------------------------------------------------------------------------
# pump_gain.py  line delay per unit of charge on vctl, and beta
#------------------------------------------------------------------------------
"""G, the line's delay change per unit of charge put on vctl, with everything that hangs on vctl.

vctl floats on C_LOOP with the line, S0 and both pumps (idle) attached, the taps buffered and
loaded as in the core, the input clocked at 480 MHz in band 0 and 400 MHz in the others (100 ohm,
80 ps edges). From a start above the guard voltage, a bench current source takes a known charge
off vctl in equal steps; between steps the line delay is read stage by stage over settled cycles.
G of a step is the change of delay over the charge moved, and beta = G x I for each pump, with I
the pump's own sink current in the same run. The search is then played from 400 to 700 MHz on
these curves, and beta is read at each lock point.

    python3 runs/pump_gain.py CORNER [--bands 0,1,2,3] [--run-dir DIR]

Design-time bench, schematic. A plateau where a tap drops or adds an edge ends the band's
table, and a band with fewer than two whole plateaus counts as slower than every period.
Exits non-zero when ngspice fails or a waveform is garbled.
"""
import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from runs import pumpdeck  # noqa: E402
from meas import wave  # noqa: E402
from meas.linedelay import line_delay  # noqa: E402
from runs.corner_header import header, vdd_of  # noqa: E402

F_CLK = {0: 480e6, 1: 400e6, 2: 400e6, 3: 400e6}     # a stage passes every edge down to the lock points
V_START = 1.00
Q_STEP = 200e-15            # taken off vctl at each step
I_STEP = 100e-6
T_EDGE = 0.1e-9
N_STEPS = 7
CYCLES_FIRST = 8            # line start-up before the first reading
CYCLES_SETTLE = 3
CYCLES_READ = 3
BETA_F = (0.10, 0.22)
BETA_SUM_MAX = 1.1

TAPS = ["c0", "c1", "c2", "c3", "c4"]   # the line's tap buffer outputs
NFET = "msky130_fd_pr__nfet_01v8"


# ---- measurement --------------------------------------------------------------

def step_gains(delays, vctl, charge):
    """Per step between plateaus: mid vctl, Kdl (s/V), C (F) and G (s/C), G for a charge taken
    off vctl (so G > 0 where taking charge lengthens the line)."""
    d = np.asarray(delays, dtype=float)
    v = np.asarray(vctl, dtype=float)
    if d.shape != v.shape or d.size < 2 or charge <= 0:
        raise ValueError("need two plateaus or more, of delay and vctl each, and a charge > 0")
    if not (np.all(np.isfinite(d)) and np.all(np.isfinite(v))):
        raise ValueError("delays and vctl must be finite")
    dv = np.diff(v)
    if np.any(dv >= 0):
        raise ValueError("vctl must fall at every step")
    dd = np.diff(d)
    return (v[1:] + v[:-1]) / 2, dd / dv, charge / -dv, dd / charge


def lock_points(curves, v_g, freqs, delta=40e-12):
    """For each reference frequency: the band the search picks at v_g, the lock vctl in it, and
    G there. curves[b] = (vctl, delay, vctl_mid, G) of band b, vctl falling. The search takes
    the band below the first one whose delay at v_g exceeds T - delta (band 3 when none does);
    band 0 late gives no band. A band not measured down to v_g lost its edges above it, so it
    counts as late. A lock point outside a band's measured range gives None."""
    def at(x, xs, ys):
        xs, ys = np.asarray(xs)[::-1], np.asarray(ys)[::-1]
        if xs.size < 2 or not xs[0] <= x <= xs[-1]:
            return None
        return float(np.interp(x, xs, ys))

    out = []
    for f in freqs:
        period = 1.0 / f
        band = None
        for b in sorted(curves):
            d = at(v_g, curves[b][0], curves[b][1])
            if d is None or d > period - delta:
                break
            band = b
        if band is None:
            out.append((f, None, None, None))
            continue
        v, d = np.asarray(curves[band][0]), np.asarray(curves[band][1])
        if not d.min() <= period <= d.max():
            out.append((f, band, None, None))
            continue
        v_lock = float(np.interp(period, d, v))
        out.append((f, band, v_lock, at(v_lock, curves[band][2], curves[band][3])))
    return out


# ---- deck ---------------------------------------------------------------------

T = 1.0 / F_CLK[0]


def use_band(band):
    global T
    T = 1.0 / F_CLK[band]


LINE = ROOT / "spice" / "rq_line.spice"


def plateau_times():
    """Start of each plateau's reading window, and the start of each charge step."""
    span = (CYCLES_SETTLE + CYCLES_READ) * T
    steps = [CYCLES_FIRST * T + CYCLES_READ * T + k * span for k in range(N_STEPS)]
    reads = [CYCLES_FIRST * T] + [s + CYCLES_SETTLE * T for s in steps]
    return reads, steps


def deck(corner, band, wrfile):
    hdr = header(corner)
    vdd = vdd_of(hdr)
    reads, steps = plateau_times()
    t_stop = reads[-1] + CYCLES_READ * T + 0.2e-9
    width = Q_STEP / I_STEP - T_EDGE
    pwl = ["0 0"]
    for s in steps:
        pwl.append(f"{s:.6g} 0 {s + T_EDGE:.6g} {I_STEP:.4g} {s + T_EDGE + width:.6g} {I_STEP:.4g} "
                   f"{s + 2 * T_EDGE + width:.6g} 0")
    half = T / 2 - 80e-12
    lines = [f"* pump_gain {corner} band {band}", hdr]
    for cell in ("rq_bias", "rq_inbuf", "rq_line", "rq_cp_f", "rq_cp_c", "rq_lf",
                 "rq_core"):
        lines.append(f".include {LINE if cell == 'rq_line' else ROOT / 'spice' / (cell + '.spice')}")
    lines += [f"Vdd vdd 0 {vdd}", f"Vlane vdd_lane 0 {vdd}",
              f"Vb0 band0 0 {vdd if band & 1 else 0}", f"Vb1 band1 0 {vdd if band & 2 else 0}",
              f"Vhi hi 0 {vdd}", "Vlo lo 0 0", f"Vduty vduty 0 {vdd / 2}",
              f"Vclk ck_src 0 PULSE(0 {vdd} 0.2n 80p 80p {half:.6g} {T:.6g})",
              "Rclk ck_src clk_in 100",
              pumpdeck.bias("0", {"vdd": "vdd", "vss": "0", "ibp_cpf": "ibf", "ibp_cpc": "ibc"}),
              "Xinb vdd 0 clk_in vduty pre rq_inbuf",
              "Xline vdd 0 pre vctl band0 band1 " + " ".join(TAPS) + " rq_line",
              "Xf vdd 0 lo hi lo hi vctl band0 band1 ibf rq_cp_f",
              "Xc vdd 0 lo lo vctl band0 band1 ibc lo rq_cp_c",
              "Xl vdd 0 vctl lo v_hi_0 rq_lf",
              f"Iinj vctl 0 PWL({' '.join(pwl)})"]
    for k, tap in enumerate(TAPS):
        lines += [f"Xsmp{k} vdd_lane 0 {tap} rq_sampler_load", f"Cw_lane{k} {tap} 0 60f"]
    lines.append(f".ic v(vctl)={V_START}")
    saves = [f"v({x})" for x in TAPS] + ["v(vctl)", f"@m.xf.xmns.{NFET}[id]",
                                          f"@m.xc.xmns.{NFET}[id]", "v(v_g_0)"]
    names = " ".join(saves)
    lines += [".control", "set num_threads=1", f"save {names}",
              f"tran 5p {t_stop:.6g}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {wrfile} {names}", "echo pump_gain done", ".endc", ".end"]
    return "\n".join(lines) + "\n", saves, vdd


def run(corner, band, rundir):
    rundir.mkdir(parents=True, exist_ok=True)
    wr = rundir / f"gain_{corner}_b{band}.txt"
    if wr.exists():
        wr.unlink()
    text, saves, vdd = deck(corner, band, wr)
    pumpdeck.run_deck("pump_gain", f"gain_{corner}_b{band}", text, rundir, wr, marker="pump_gain done",
                      where=f" at {corner} band {band}")
    return wave.load(wr, saves), saves, vdd


def plateaus(w, saves, vdd):
    t = w["time"]
    reads, _ = plateau_times()
    delays, vctl, i_f, i_c = [], [], [], []
    for a in reads:
        b = a + CYCLES_READ * T
        keep = (t >= a - T) & (t <= b)
        ld = line_delay(t[keep], [w[f"v({x})"][keep] for x in TAPS], vdd / 2, a)
        if not ld.complete:
            print(f"pump_gain: a tap lost or added an edge at {a * 1e9:.1f} ns; later plateaus left out")
            break
        win = (t >= a) & (t <= b)
        delays.append(ld.total)
        vctl.append(float(np.mean(w["v(vctl)"][win])))
        i_f.append(float(np.mean(np.abs(w[saves[6]][win]))))
        i_c.append(float(np.mean(np.abs(w[saves[7]][win]))))
    v_g = float(np.mean(w["v(v_g_0)"][t > reads[0]]))
    return np.array(delays), np.array(vctl), np.array(i_f), np.array(i_c), v_g


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("corner")
    ap.add_argument("--bands", default="0,1,2,3")
    ap.add_argument("--run-dir", default=None)
    ap.add_argument("--line", type=pathlib.Path, help="rq_line netlist in place of the schematic, "
                    "such as the merged extraction build/merged/rq_line.spice")
    a = ap.parse_args(argv)
    global LINE
    view = "schematic"
    if a.line:
        LINE, view = a.line.resolve(), "line from " + str(a.line)
    rundir = pathlib.Path(a.run_dir or f"/tmp/pump_gain_{a.corner}")
    print(f"pump_gain corner {a.corner} ({view}): line, S0, both pumps idle and C_LOOP on vctl; "
          f"{Q_STEP * 1e15:.0f} fC taken off vctl a step")
    print("band  vctl_V  delay_ps  Kdl_ps_per_V  C_pF  G_ps_per_fC  I_F_uA  beta_F  I_C_uA  beta_C")
    curves, pumps, v_gs = {}, {}, []
    for band in [int(b) for b in a.bands.split(",")]:
        use_band(band)
        w, saves, vdd = run(a.corner, band, rundir)
        delays, vctl, i_f, i_c, v_g = plateaus(w, saves, vdd)
        print(f"band {band} v_g {v_g:.3f} V, clock {F_CLK[band] / 1e6:.0f} MHz")
        if delays.size < 2:
            print(f"band {band}: fewer than two whole plateaus, counted as late at v_g")
            curves[band] = (vctl, delays, np.array([]), np.array([]))
            continue
        mid, kdl, cap, g = step_gains(delays, vctl, Q_STEP)
        for k in range(mid.size):
            f_mean = (i_f[k] + i_f[k + 1]) / 2
            c_mean = (i_c[k] + i_c[k + 1]) / 2
            print(f"{band:4d}  {mid[k]:6.3f}  {(delays[k] + delays[k + 1]) / 2 * 1e12:8.0f}  "
                  f"{kdl[k] * 1e12:12.0f}  {cap[k] * 1e12:4.2f}  {g[k] * 1e-3:11.3f}  "
                  f"{f_mean * 1e6:6.1f}  {g[k] * f_mean:6.3f}  {c_mean * 1e6:6.1f}  {g[k] * c_mean:6.3f}")
        curves[band] = (vctl, delays, mid, g)
        pumps[band] = (float(np.mean(i_f)), float(np.mean(i_c)))
        v_gs.append(v_g)
    if sorted(curves) != [0, 1, 2, 3]:
        return 0
    freqs = np.arange(400e6, 700e6 + 1, 2e6)
    pts = lock_points(curves, float(np.mean(v_gs)), freqs)
    print("lock points 400 to 700 MHz in 2 MHz steps, band picked at v_g:")
    print("band  f_MHz        lock_vctl_V  G_ps_per_fC  beta_F       beta_C")
    beta_f, beta_sum, lost = [], [], []
    for band in range(4):
        mine = [p for p in pts if p[1] == band and p[3] is not None]
        if not mine:
            continue
        f = [p[0] / 1e6 for p in mine]
        v = [p[2] for p in mine]
        g = [p[3] for p in mine]
        bf = [x * pumps[band][0] for x in g]
        bc = [x * pumps[band][1] for x in g]
        beta_f += bf
        beta_sum += [x + y for x, y in zip(bf, bc)]
        print(f"{band:4d}  {min(f):4.0f}..{max(f):4.0f}  {min(v):5.3f}..{max(v):5.3f}  "
              f"{min(g) * 1e-3:5.3f}..{max(g) * 1e-3:5.3f}  {min(bf):5.3f}..{max(bf):5.3f}  "
              f"{min(bc):5.3f}..{max(bc):5.3f}")
    for p in pts:
        if p[3] is None:
            lost.append(p[0] / 1e6)
    if lost:
        print(f"no band or lock point outside the measured range at {len(lost)} frequencies, "
              f"{min(lost):.0f} to {max(lost):.0f} MHz")
    print(f"beta_f_min = {min(beta_f):.4f}")
    print(f"beta_f_max = {max(beta_f):.4f}")
    print(f"beta_sum_max = {max(beta_sum):.4f}")
    print(f"unplaced_freqs = {len(lost)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
