#!/usr/bin/env python3
#------------------------------------------------------------------------------
# pump_ramp.py  fine pump matching while vctl ramps
#------------------------------------------------------------------------------
"""The fine pump's up/down current mismatch, cycle by cycle, while vctl ramps 0.5 V in 15 ns.

Each ramp has its own bias, PFD_F and CP_F, with vctl held by a source. The PFD's two inputs
share one 600 MHz clock (100 ohm, 80 ps edges), so the pump switches as it does in lock. The
mismatch of a cycle is the source device's mean current against the sink device's over that
cycle, signed (+ when up is stronger). A ramp passes when every cycle from the tenth after the
ramp's end is within 1 %.

    python3 runs/pump_ramp.py CORNER [--bands 0,1,2,3] [--run-dir DIR]

Design-time bench, schematic. Exits non-zero when ngspice fails, a waveform is garbled, or a
ramp misses its budget.
"""
import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from runs import pumpdeck  # noqa: E402
from meas import integral, wave  # noqa: E402

F_REF = 600e6
T = 1.0 / F_REF
CLOCK_DELAY = 1e-9
T_RAMP = 15e-9
T_HOLD = 12e-9             # before the ramp
CYCLES_AFTER = 24
LIMIT_PCT = 1.0
WITHIN_CYCLES = 10

# name, start, end (V): down from the window top, down below the window, and back
RAMPS = [("top_down", 1.35, 0.85), ("low_down", 1.00, 0.50), ("low_up", 0.50, 1.00)]

PFET = "msky130_fd_pr__pfet_01v8"
NFET = "msky130_fd_pr__nfet_01v8"


# ---- measurement --------------------------------------------------------------

def cycle_mean(t, y, t_start, period, n):
    """Mean of y over each of n cycles [t_start + k period, t_start + (k+1) period)."""
    if period <= 0 or n < 1:
        raise ValueError("period and cycle count must be positive")
    return integral.window_integrals(t, y, t_start + period * np.arange(n + 1)) / period


def mismatch_pct(i_up, i_dn):
    """Signed up/down mismatch in percent of the down current, cycle by cycle."""
    i_up = np.abs(np.asarray(i_up, dtype=float))
    i_dn = np.abs(np.asarray(i_dn, dtype=float))
    if i_up.shape != i_dn.shape or not np.all(i_dn > 0):
        raise ValueError("up and down currents must match in length, down non-zero")
    return 100.0 * (i_up - i_dn) / i_dn


def recovery_cycle(mm, first, limit):
    """Cycles after index `first` until |mm| stays within limit to the end of the data;
    None when the last cycle is still outside."""
    mm = np.asarray(mm, dtype=float)
    if not 0 <= first < mm.size:
        raise ValueError("first cycle outside the data")
    out = np.nonzero(np.abs(mm[first:]) > limit)[0]
    if out.size == 0:
        return 0
    if out[-1] == mm.size - first - 1:
        return None
    return int(out[-1]) + 1


# ---- deck ---------------------------------------------------------------------

def deck(corner, band, wrfile):
    lines, vdd = pumpdeck.head("pump_ramp", corner, band, ("rq_bias", "rq_pfd_f", "rq_cp_f"))
    lines += pumpdeck.clock(vdd, T, CLOCK_DELAY)
    t1 = T_HOLD
    t2 = T_HOLD + T_RAMP
    t_stop = CLOCK_DELAY + T * (np.ceil((t2 - CLOCK_DELAY) / T) + CYCLES_AFTER) + 0.1e-9
    saves = []
    for k, (name, v0, v1) in enumerate(RAMPS):
        lines += [f"* ramp {name}: {v0} V to {v1} V",
                  pumpdeck.bias(k, {"vdd": "vdd", "vss": "0", "ibp_cpf": f"ibf{k}"}),
                  f"Xp{k} vdd 0 ck ck vdd up{k} upb{k} dn{k} dnb{k} rq_pfd_f",
                  f"Xf{k} vdd 0 up{k} upb{k} dn{k} dnb{k} vctl{k} band0 band1 ibf{k} rq_cp_f",
                  f"Vctl{k} vctl{k} 0 PWL(0 {v0} {t1:.6g} {v0} {t2:.6g} {v1})"]
        saves += [f"@m.xf{k}.xmps.{PFET}[id]", f"@m.xf{k}.xmns.{NFET}[id]", f"v(xf{k}.rr)", f"v(xf{k}.dmy)",
                  f"@m.xf{k}.xmpt.{PFET}[id]"]
    names = " ".join(saves)
    lines += [".control", "set num_threads=1", f"save {names}",
              f"tran 5p {t_stop:.6g}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {wrfile} {names}", "echo pump_ramp done", ".endc", ".end"]
    return "\n".join(lines) + "\n", saves


def run(corner, band, rundir):
    rundir.mkdir(parents=True, exist_ok=True)
    wr = rundir / f"ramp_{corner}_b{band}.txt"
    if wr.exists():
        wr.unlink()
    text, saves = deck(corner, band, wr)
    pumpdeck.run_deck("pump_ramp", f"ramp_{corner}_b{band}", text, rundir, wr, marker="pump_ramp done",
                      where=f" at {corner} band {band}")
    return wave.load(wr, saves), saves


def judge(w, saves):
    """Per ramp: mismatch series, the first cycle after the ramp, recovery, worst after 10."""
    t = w["time"]
    end = T_HOLD + T_RAMP
    n = int((t[-1] - CLOCK_DELAY) / T)
    first = int(np.ceil((end - CLOCK_DELAY) / T))
    out = []
    for k, (name, v0, v1) in enumerate(RAMPS):
        up = cycle_mean(t, w[saves[5 * k + 0]] + w[saves[5 * k + 4]], CLOCK_DELAY, T, n)
        dn = cycle_mean(t, w[saves[5 * k + 1]], CLOCK_DELAY, T, n)
        rr = cycle_mean(t, w[saves[5 * k + 2]], CLOCK_DELAY, T, n)
        dmy = cycle_mean(t, w[saves[5 * k + 3]], CLOCK_DELAY, T, n)
        vctl = np.interp(CLOCK_DELAY + T * (np.arange(n) + 0.5), [0, T_HOLD, end, t[-1]], [v0, v0, v1, v1])
        mm = mismatch_pct(up, dn)
        rec = recovery_cycle(mm, first, LIMIT_PCT)
        tail = np.abs(mm[first + WITHIN_CYCLES:])
        if tail.size == 0:
            raise SystemExit("pump_ramp: too few cycles after the ramp")
        vctl_end = v1
        out.append(dict(name=name, mm=mm, rr=rr, first=first, rec=rec,
                        worst_after=float(tail.max()), lag_mv=1e3 * (rr - vctl_end), dmy_mv=1e3 * (dmy - vctl), rr_mv=1e3 * (rr - vctl),
                        start_mm=float(mm[first - int(np.ceil(T_RAMP / T)) - 1])))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("corner")
    ap.add_argument("--bands", default="0,1,2,3")
    ap.add_argument("--run-dir", default=None)
    ap.add_argument("--trace", action="store_true", help="print every cycle")
    a = ap.parse_args(argv)
    rundir = pathlib.Path(a.run_dir or f"/tmp/pump_ramp_{a.corner}")
    print(f"pump_ramp corner {a.corner} (schematic): vctl ramps 0.5 V in 15 ns, PFD_F at zero "
          f"error, 600 MHz; mismatch of mean currents per cycle, limit {LIMIT_PCT} % from cycle "
          f"{WITHIN_CYCLES} after the ramp")
    ok = True
    worst = 0.0
    for band in [int(b) for b in a.bands.split(",")]:
        w, saves = run(a.corner, band, rundir)
        for r in judge(w, saves):
            k0 = r["first"]
            trace = " ".join(f"{x:+.2f}" for x in r["mm"][k0 - 10:k0 + 14])
            rec = "never" if r["rec"] is None else str(r["rec"])
            print(f"band {band} {r['name']:8s} before {r['start_mm']:+.2f} %  recovery {rec:>5s} "
                  f"cycles  worst from +{WITHIN_CYCLES}: {r['worst_after']:.2f} %  rr lag at ramp end "
                  f"{r['lag_mv'][k0]:+.0f} mV, +10 cycles {r['lag_mv'][k0 + 10]:+.0f} mV")
            if a.trace:
                print(f"  cycles -10..+13: {trace}")
                print("  rr-vctl mV: " + " ".join(f"{x:+.0f}" for x in r["rr_mv"][k0 - 10:k0 + 14]))
                print("  dmy-vctl mV: " + " ".join(f"{x:+.0f}" for x in r["dmy_mv"][k0 - 10:k0 + 14]))
            worst = max(worst, r["worst_after"])
            if r["rec"] is None or r["rec"] > WITHIN_CYCLES:
                ok = False
    print(f"ramp_mismatch_pct = {worst:.3f}")
    print(f"ramp_limit_pct = {LIMIT_PCT}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
