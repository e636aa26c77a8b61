#!/usr/bin/env python3
#------------------------------------------------------------------------------
# line_curve.py  line delay against vctl, band by band
#------------------------------------------------------------------------------
"""Line delay against vctl, band by band (schematic, design time)."""
import argparse
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "runs"))
import corner_header  # noqa: E402
sys.path.insert(0, str(ROOT))
import numpy as np  # noqa: E402
from meas import wave  # noqa: E402
from meas.edges import crossings  # noqa: E402
from meas.linedelay import LineDelayError, line_delay  # noqa: E402

TAPS = ["t0", "t90", "t180", "t270", "t360"]
EDGE = 80e-12          # 0-100 % edge of the source (the architecture's "80 ps edges")
RSRC = 100.0           # source impedance, ohm
C_TAP = "80f"          # four 5 fF sampler gates + 60 fF wire at each tap-buffer output
C_PRE = "10f"          # the TSPC divide-by-8's clock input on `pre`
SUPPLIES = ("ib", "ln")


class CurveError(Exception):
    pass


def frange(spec):
    """'a:b:s' or 'a,b,c' or 'a' -> list of floats."""
    if ":" in spec:
        a, b, s = (float(x) for x in spec.split(":"))
        n = int(round((b - a) / s))
        return [round(a + i * s, 6) for i in range(n + 1)]
    return [float(x) for x in spec.split(",")]


def deck(corner, freq, band, sweep_name, values, vctl, vduty, ncyc, settle, spice_dir, header=None):
    c = corner_header.corners()[corner]
    vdd = float(c["vdd"])
    hdr = header if header is not None else corner_header.header(corner)
    T = 1.0 / freq
    tstop = settle + ncyc * T
    b0 = vdd if band & 1 else 0.0
    b1 = vdd if band & 2 else 0.0
    hi = T / 2 - EDGE
    if hi <= 0:
        raise CurveError("frequency too high for 80 ps edges")
    src = f"Vsrc src 0 pulse(0 {vdd} {T / 4:.6e} {EDGE:.3e} {EDGE:.3e} {hi:.6e} {T:.6e})"
    taps = "\n".join(f"Cl_{t} c_{t} 0 {C_TAP}" for t in TAPS)
    outs = " ".join(f"c_{t}" for t in TAPS)
    vecs = " ".join(f"v(c_{t})" for t in TAPS) + " v(pre) i(Vdd_ib) i(Vdd_ln)"
    steps = "\n".join(
        f"alter {{src}} dc = {v:.4f}\n"
        f"tran {T / 200:.4e} {tstop:.6e} 0 {T / 100:.4e}\n"
        f"wrdata point_{k}.txt {vecs}\n"
        f"echo LINE_CURVE_STEP {k}\n"
        "destroy all" for k, v in enumerate(values))
    steps = steps.replace("{src}", {"vctl": "Vctl", "vduty": "Vduty"}[sweep_name])
    return f"""* line_curve: corner {corner}, {freq / 1e6:.1f} MHz, band {band}, {sweep_name} swept
{hdr}
.include {spice_dir}/rq_inbuf.spice
.include {spice_dir}/rq_line.spice
Vdd_ib vdd_ib 0 {vdd}
Vdd_ln vdd_ln 0 {vdd}
Vctl vctl 0 {vctl}
Vduty vduty 0 {vduty}
Vb0 b0 0 {b0}
Vb1 b1 0 {b1}
{src}
Rsrc src pad {RSRC}
Xib vdd_ib 0 pad vduty pre rq_inbuf
Cpre pre 0 {C_PRE}
Xln vdd_ln 0 pre vctl b0 b1 {outs} rq_line
{taps}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{steps}
echo LINE_CURVE_DONE {len(values)}
.endc
.end
"""


def analyse(path, T, vdd, settle):
    names = [f"v(c_{tp})" for tp in TAPS] + ["v(pre)"] + [f"i(vdd_{s})" for s in SUPPLIES]
    try:
        w = wave.load(path, names)
    except wave.WaveError as e:
        raise CurveError(str(e)) from e
    t = w["time"]
    h = vdd / 2
    try:
        ld = line_delay(t, [w[f"v(c_{tp})"] for tp in TAPS], h, settle)
    except LineDelayError as e:
        # the file was read whole and finite: no clock came through
        return {"lost": True, "why": str(e), "counts": (0,) * 5}
    res = {"lost": False, "counts": ld.counts}
    if not ld.complete:
        res["lost"] = True
        res["why"] = "edges lost or added: settled cycles through the taps " + \
            "/".join(str(c) for c in ld.counts)
        return res

    # pairing to the latest edge before is ambiguous within 5 % of 0 or T
    for k, st in enumerate(ld.stages):
        if st < 0.05 * T or st > 0.95 * T:
            res["lost"] = True
            res["why"] = f"{TAPS[k]}->{TAPS[k + 1]} delay {st * 1e12:.0f} ps ambiguous against T"
            return res
    res["delay"] = ld.total
    res["stages"] = list(ld.stages)

    # duty at t0, t360 and pre
    for name, col in (("t0", "v(c_t0)"), ("t360", "v(c_t360)"), ("pre", "v(pre)")):
        rr = crossings(t, w[col], h, rising=True)
        ff = crossings(t, w[col], h, rising=False)
        rr = rr[rr > settle]
        if rr.size < 2 or not np.any(ff > rr[0]):
            raise CurveError(f"{path.name}: no duty edges on {name}")
        res[f"duty_{name}"] = (ff[ff > rr[0]][0] - rr[0]) / T

    # power over the last whole cycles after settling
    t1 = t[-1]
    t0 = t1 - int((t1 - settle) / T) * T
    keep = t >= t0
    for sup in SUPPLIES:
        i = np.interp(np.concatenate([[t0], t[keep]]), t, w[f"i(vdd_{sup})"])
        x = np.concatenate([[t0], t[keep]])
        res[f"p_{sup}"] = -np.trapezoid(i, x) / (t1 - t0) * vdd
    return res


def measure(corner, freq, band, sweep_name, values, vctl=1.0, vduty=None, run=None, ncyc=10,
            settle=None, spice_dir=None, header=None):
    """One ngspice run: `sweep_name` (vctl or vduty) stepped over `values`; list of result dicts."""
    vdd = float(corner_header.corners()[corner]["vdd"])
    if vduty is None:
        vduty = vdd / 2
    T = 1.0 / freq
    if settle is None:
        settle = 8e-9 + 2 * T
    spice_dir = spice_dir or str(ROOT / "spice")
    run = pathlib.Path(run or f"/tmp/line_curve/{corner}_b{band}")
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    (run / "deck.sp").write_text(deck(corner, freq, band, sweep_name, values, vctl, vduty, ncyc,
                                      settle, spice_dir, header))
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, capture_output=True, text=True)
    log = r.stdout + r.stderr
    (run / "ngspice.log").write_text(log)
    m = re.search(r"LINE_CURVE_DONE (\d+)", log)
    bad = [x for x in log.split("\n") if x.lower().startswith(("error", "fatal"))
           or "simulation interrupted" in x.lower() or "timestep too small" in x.lower()]
    if r.returncode != 0 or not m or int(m.group(1)) != len(values) or bad:
        raise CurveError(f"ngspice failed (band {band}); see {run / 'ngspice.log'}: "
                         + "; ".join(bad[:3]))
    out = []
    for k, v in enumerate(values):
        p = run / f"point_{k}.txt"
        if not p.exists():
            raise CurveError(f"missing {p}")
        res = analyse(p, T, vdd, settle)
        res[sweep_name] = v
        res["band"] = band
        out.append(res)
    return out


def kdl_and_targets(points, targets):
    """Kdl (s/V) at each point from neighbours, and the vctl for each target delay."""
    ok = [p for p in points if not p["lost"]]
    kdl = {}
    for i, p in enumerate(ok):
        a = ok[max(i - 1, 0)]
        b = ok[min(i + 1, len(ok) - 1)]
        if b["vctl"] != a["vctl"]:
            kdl[p["vctl"]] = (b["delay"] - a["delay"]) / (b["vctl"] - a["vctl"])
    hits = {}
    for tg in targets:
        for a, b in zip(ok, ok[1:]):
            if (a["delay"] - tg) * (b["delay"] - tg) <= 0 and a["delay"] != b["delay"]:
                x = (tg - a["delay"]) / (b["delay"] - a["delay"])
                v = a["vctl"] + x * (b["vctl"] - a["vctl"])
                k = (b["delay"] - a["delay"]) / (b["vctl"] - a["vctl"])
                hits[tg] = (v, k)
                break
    return kdl, hits


def _synthetic(path, T, vdd, stage, duty=0.5, ncyc=12, drop=None, garble=False):
    """Write a wrdata-like file: five taps of trapezoid clocks, each `stage` after the last."""
    dt = T / 200
    n = int(ncyc * T / dt)
    edge = T / 20
    head = ["time"] + [f"v(c_{tp})" for tp in TAPS] + ["v(pre)", "i(Vdd_ib)", "i(Vdd_ln)"]

    def wave(t, shift, k_drop=None):
        x = t - T / 4 - shift
        if x < 0:
            return 0.0
        k, ph = divmod(x, T)
        if k_drop is not None and int(k) == k_drop:
            return 0.0
        hi = duty * T
        if ph < edge:
            return vdd * ph / edge
        if ph < hi:
            return vdd
        if ph < hi + edge:
            return vdd * (1 - (ph - hi) / edge)
        return 0.0

    rows = [" ".join(head)]
    for i in range(n):
        t = i * dt
        v = [wave(t, j * stage, drop if j == 4 else None) for j in range(5)]
        rows.append(" ".join(f"{x:.9e}" for x in [t] + v + [wave(t, -stage), -1e-3, -2e-3]))
    if garble:
        rows[len(rows) // 2] = "1.0 2.0"
    path.write_text("\n".join(rows) + "\n")


def self_test(folder):
    """Known answers for analyse(): delay, duty, power, lost edges, garbled input, pairing."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    T, vdd, settle = 1 / 600e6, 1.8, 3 / 600e6
    fails = 0

    def check(name, ok):
        nonlocal fails
        fails += 0 if ok else 1
        print(f"  {'ok  ' if ok else 'FAIL'} {name}")

    p = folder / "a.txt"
    _synthetic(p, T, vdd, 300e-12)
    r = analyse(p, T, vdd, settle)
    check("stage 300 ps -> delay 1200 ps", not r["lost"] and abs(r["delay"] - 1200e-12) < 1e-12)
    check("stages in order", all(abs(x - 300e-12) < 1e-12 for x in r.get("stages", [0])))
    check("duty 50 %", abs(r.get("duty_t0", 0) - 0.5) < 1e-3)
    check("power 1/2 mA -> 1.8/3.6 mW", abs(r["p_ib"] - 1.8e-3) < 1e-6
          and abs(r["p_ln"] - 3.6e-3) < 1e-6)
    _synthetic(p, T, vdd, 500e-12, duty=0.48)
    r = analyse(p, T, vdd, settle)
    check("stage 500 ps, duty 48 % -> 2000 ps, 48 %", not r["lost"]
          and abs(r["delay"] - 2000e-12) < 1e-12 and abs(r["duty_t360"] - 0.48) < 1e-3)
    _synthetic(p, T, vdd, 200e-12, drop=8)
    r = analyse(p, T, vdd, settle)
    check("a lost edge at t360 -> lost", r["lost"])
    _synthetic(p, T, vdd, 0.97 * T)
    r = analyse(p, T, vdd, settle)
    check("stage near T -> refused as ambiguous", r["lost"])
    _synthetic(p, T, vdd, 300e-12, garble=True)
    try:
        analyse(p, T, vdd, settle)
        check("garbled row -> error", False)
    except CurveError:
        check("garbled row -> error", True)
    p.write_text("")
    try:
        analyse(p, T, vdd, settle)
        check("empty file -> error", False)
    except (CurveError, IndexError):
        check("empty file -> error", True)
    print(f"line_curve self-test: {9 - fails} passed, {fails} failed")
    return fails == 0


def main():
    if sys.argv[1:] == ["--self-test"]:
        sys.exit(0 if self_test("/tmp/line_curve_selftest") else 1)
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--freq", default="600e6",
                    help="Hz; one value, or one per band (long delays lose edges at high rates)")
    ap.add_argument("--bands", default="0,1,2,3")
    ap.add_argument("--vctl", default="0.5:1.4:0.1")
    ap.add_argument("--vduty", default=None,
                    help="sweep vduty instead (a list or a:b:s) at one --vctl")
    ap.add_argument("--targets", default=None, help="delays in ps to solve for (default T, 0.75 T)")
    ap.add_argument("--run", default="/tmp/line_curve")
    ap.add_argument("--cycles", type=int, default=10)
    ap.add_argument("--strict", action="store_true", help="exit 2 if a point loses edges")
    a = ap.parse_args()
    bands = [int(b) for b in a.bands.split(",")]
    freqs = [float(x) for x in a.freq.split(",")]
    if len(freqs) == 1:
        freqs = freqs * len(bands)
    if len(freqs) != len(bands):
        ap.error("--freq: one value, or one per band")
    T = 1 / freqs[0]
    targets = ([float(x) * 1e-12 for x in a.targets.split(",")] if a.targets
               else [T, 0.75 * T])
    lost = 0
    print(f"line_curve: corner {a.corner}, source 100 ohm / 80 ps, tap loads {C_TAP}, "
          f"pre load {C_PRE}; schematic")
    try:
        for band, freq in zip(bands, freqs):
            run = pathlib.Path(a.run) / f"{a.corner}_{freq / 1e6:.0f}M_b{band}"
            if a.vduty:
                vctl = float(a.vctl)
                pts = measure(a.corner, freq, band, "vduty", frange(a.vduty), vctl=vctl, run=run,
                              ncyc=a.cycles)
                print(f"band {band}, {freq / 1e6:.1f} MHz, vctl {vctl:.3f} V: duty at pre and at the "
                      "tap buffers of t0 and t360")
                print(f"{'vduty':>6s} {'pre %':>7s} {'t0 %':>7s} {'t360 %':>7s} {'delay ps':>9s}")
                for p in pts:
                    if p["lost"]:
                        lost += 1
                        print(f"{p['vduty']:6.3f} lost ({p['why']})")
                        continue
                    print(f"{p['vduty']:6.3f} {100 * p['duty_pre']:7.2f} {100 * p['duty_t0']:7.2f} "
                          f"{100 * p['duty_t360']:7.2f} {p['delay'] * 1e12:9.1f}")
                continue
            pts = measure(a.corner, freq, band, "vctl", frange(a.vctl), run=run, ncyc=a.cycles)
            kdl, hits = kdl_and_targets(pts, targets)
            print(f"band {band}, {freq / 1e6:.1f} MHz")
            print(f"{'vctl':>5s} {'delay ps':>9s} {'f=1/d MHz':>9s} {'Kdl ps/V':>9s} "
                  f"{'stages ps (S1..S4)':>27s} {'duty t0/t360 %':>15s} "
                  f"{'P ib/ln mW':>11s}")
            for p in pts:
                if p["lost"]:
                    lost += 1
                    print(f"{p['vctl']:5.2f} lost ({p['why']})")
                    continue
                st = " ".join(f"{x * 1e12:6.1f}" for x in p["stages"])
                kd = kdl.get(p["vctl"], float("nan")) * 1e12
                print(f"{p['vctl']:5.2f} {p['delay'] * 1e12:9.1f} {1e-6 / p['delay']:9.1f} "
                      f"{kd:9.0f} {st:>27s} {100 * p['duty_t0']:7.2f}/{100 * p['duty_t360']:6.2f} "
                      f"{p['p_ib'] * 1e3:5.3f}/{p['p_ln'] * 1e3:5.3f}")
            for tg in targets:
                if tg in hits:
                    v, k = hits[tg]
                    print(f"  delay {tg * 1e12:7.1f} ps at vctl {v:.3f} V, Kdl {k * 1e12:.0f} ps/V")
                else:
                    print(f"  delay {tg * 1e12:7.1f} ps not reached in this band")
    except CurveError as e:
        print(f"line_curve: FAILED: {e}", file=sys.stderr)
        sys.exit(1)
    if lost:
        print(f"line_curve: {lost} point(s) lost edges")
        if a.strict:
            sys.exit(2)


if __name__ == "__main__":
    main()
