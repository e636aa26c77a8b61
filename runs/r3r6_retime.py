#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# r3r6_retime.py  rq_retime samplers, pfd_en and catchers at one corner
# ------------------------------------------------------------------------------
import argparse
import concurrent.futures as cf
import itertools
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
BLOCK = ROOT / "spice" / "rq_retime.spice"
TR = 80e-12      # 0-100 % edge of every clock source
RS = 100.0       # source impedance
C_TAP = 80e-15   # load on each tap (4 lane samplers + wire), as in use
C_OUT = 10e-15   # each output: the logic's bridge (pfd_en: two PFD en inputs)
T0 = 0.5e-9      # clk0's first rising edge (50 % point)
DELAYS = (0.9, 1.0, 1.1, 2.0)
DUTIES = (45, 50, 55)
WINDOW_PS = (40, -40)
TAPS = ("clk0", "clk90", "clk180", "clk270", "clk360")
OUTS = ("late", "harm0", "harm1", "inwin", "pfd_en", "cact_up", "cact_dn")


class BenchError(Exception):
    pass


def header_text(corner, header):
    if header:
        return pathlib.Path(header).read_text()
    r = subprocess.run([sys.executable, str(ROOT / "runs" / "corner_header.py"), corner],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise BenchError(f"corner_header.py {corner} failed: {r.stderr.strip()}")
    return r.stdout


def vdd_of(hdr):
    m = re.search(r"^\.param\s+vdd\s*=\s*([\d.eE+-]+)", hdr, re.M)
    if not m:
        raise BenchError("no .param vdd in the corner header")
    return float(m.group(1))


def clock_pwl(vdd, T, phase, duty, tstop, stop=None):
    """Steady-state clock: rising 50 % crossings at phase + kT, falling at phase + duty*T + kT,
    linear 0-100 % ramps of TR. Edges starting after `stop` are dropped (the clock holds its level)."""
    edges = []
    k0 = -int(2 + abs(phase) / T)
    for k in range(k0, int(tstop / T) + 3):
        for t, up in ((phase + k * T, True), (phase + duty * T + k * T, False)):
            edges.append((t, up))
    edges.sort()
    pts = []
    level = None
    for t, up in edges:
        a, b = t - TR / 2, t + TR / 2
        if stop is not None and a > stop:
            break
        if b <= 0:
            level = vdd if up else 0.0
            continue
        if a > tstop:
            break
        if level is None:
            level = 0.0 if up else vdd
        v0, v1 = (0.0, vdd) if up else (vdd, 0.0)
        if a < 0:  # ramp straddles t = 0: start from the interpolated value
            pts.append((0.0, v0 + (v1 - v0) * (-a) / TR))
        else:
            if not pts:
                pts.append((0.0, level))
            pts.append((a, v0))
        pts.append((b, v1))
        level = v1
    if not pts:
        pts.append((0.0, level or 0.0))
    return pts


def steps_pwl(v0, steps):
    """Piecewise-linear control: steps is a list of (t_start, t_ramp, v_to)."""
    pts = [(0.0, v0)]
    for t, tr, v in steps:
        pts.append((t, pts[-1][1]))
        pts.append((t + tr, v))
    return pts


def tri_pulse(vdd, t_peak, fwhm):
    """Triangular pulse 0 -> vdd -> 0 whose width at half height is fwhm."""
    return [(t_peak - fwhm, 0.0), (t_peak, vdd), (t_peak + fwhm, 0.0)]


def pwl_text(pts):
    out, last = [], -1.0
    for t, v in pts:
        if t <= last:
            t = last + 1e-15
        out.append(f"{t:.6e} {v:.5g}")
        last = t
    return " ".join(out)


def build_deck(hdr, vdd, T, D, duty, tstop, ctrl, stop=None, meas=(), skew=None):
    lines = ["* r3r6_retime bench case", hdr, f".include {BLOCK}", f"vret vdd 0 {vdd}"]
    for i, tap in enumerate(TAPS):
        phase = T0 + i * D / 4 + (skew or {}).get(tap, 0.0)
        lines.append(f"v{tap} s_{tap} 0 pwl({pwl_text(clock_pwl(vdd, T, phase, duty, tstop, stop))})")
        lines.append(f"r{tap} s_{tap} {tap} {RS}")
        lines.append(f"c{tap} {tap} 0 {C_TAP}")
    for name in ("upc", "dnc", "clr", "pfd_req"):
        lines.append(f"v{name} s_{name} 0 pwl({pwl_text(ctrl[name])})")
        lines.append(f"r{name} s_{name} {name} {RS}")
    lines.append("xdut vdd 0 " + " ".join(TAPS) + " upc dnc clr pfd_req pfd_en late harm0 harm1 inwin cact_up cact_dn rq_retime")
    for o in OUTS:
        lines.append(f"cl_{o} {o} 0 {C_OUT}")
    lines += [".control", "set num_threads=1", f"tran 2p {tstop:.6e} 0 5p"]
    lines += list(meas)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(deck, workdir, name):
    fn = pathlib.Path(workdir) / f"{name}.cir"
    fn.write_text(deck)
    r = subprocess.run(["ngspice", "-b", str(fn)], capture_output=True, text=True, timeout=600,
                       cwd=workdir)   # ngspice drops model-check files (bsim4v5.out) in its cwd
    log = r.stdout + r.stderr
    (pathlib.Path(workdir) / f"{name}.log").write_text(log)
    bad = [l for l in log.splitlines() if re.search(r"(?i)timestep too small|simulation interrupted|"
                                                   r"\berror\b|doAnalyses|singular matrix", l)]
    if r.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed (rc {r.returncode}): {' | '.join(bad[:3])}")
    vals = {}
    for k, v in re.findall(r"^(\w+)\s*=\s*([-+\d.eE]+)", r.stdout, re.M):
        vals[k.lower()] = float(v)
    return vals


def need(vals, key, case):
    if key not in vals:
        raise BenchError(f"{case}: measure {key} failed")
    return vals[key]


def logic(v, vdd, what):
    if v < 0.2 * vdd:
        return 0
    if v > 0.8 * vdd:
        return 1
    raise BenchError(f"{what}: {v:.3f} V is not a logic level")


def idle_ctrl(vdd):
    return {"upc": [(0, 0.0)], "dnc": [(0, 0.0)], "pfd_req": [(0, vdd)],
            "clr": steps_pwl(vdd, [(0.3e-9, TR, 0.0)])}   # clr high at first sets both catchers' state


def edge(k, T):
    """50 % time of clk0's k-th rising edge (k = 1 is the first)."""
    return T0 + (k - 1) * T


def case_main(hdr, vdd, T, dr, duty, workdir, power=False):
    """late, harm0, harm1, inwin and pfd_en after clk0's edges 3, 4 and 5, line delay dr T."""
    name = f"D{dr:.1f}".replace(".", "p") + f"_d{duty}"
    tstop = edge(5, T) + 0.8 * T
    meas = []
    for k in (3, 4, 5):
        t = edge(k, T) + 0.6 * T
        for o in ("late", "harm0", "harm1", "inwin", "pfd_en"):
            meas.append(f"meas tran {o}_s{k} find v({o}) at={t:.6e}")
    if power:
        meas.append(f"meas tran iavg avg i(vret) from={edge(3, T):.6e} to={edge(5, T):.6e}")
    deck = build_deck(hdr, vdd, T, dr * T, duty / 100, tstop, idle_ctrl(vdd), meas=meas)
    vals = run_deck(deck, workdir, name)
    out = {}
    for o in ("late", "harm0", "harm1", "inwin", "pfd_en"):
        reads = [logic(need(vals, f"{o}_s{k}", name), vdd, f"{name} {o} after clk0 edge {k}") for k in (3, 4, 5)]
        if o == "pfd_en":
            out[f"pfd_en_{name}"] = reads[0]
            continue
        out[f"{o}_{name}"] = reads[0]
        out[f"{o}_{name}_stable"] = int(reads[0] == reads[1] == reads[2])
    if power:
        out["power_uw"] = -need(vals, "iavg", name) * vdd * 1e6
    return out


def case_pfd(hdr, vdd, T, which, workdir):
    """pfd_req rises while clk0 is high (hi) or low (lo); then the clocks stop with clk0 in that level
    and pfd_req falls 1 ns later."""
    name = f"pfd_{which}"
    off = 0.25 * T if which == "hi" else 0.75 * T
    t_req_up = edge(3, T) + off
    t_release = edge(4, T)
    t_stop = edge(6, T) + off - T / 4 + TR     # after clk0's 6th rising (hi) or falling (lo) edge
    t_req_dn = t_stop + 1e-9
    tstop = t_req_dn + 1.5e-9
    ctrl = idle_ctrl(vdd)
    ctrl["pfd_req"] = steps_pwl(0.0, [(t_req_up - TR / 2, TR, vdd), (t_req_dn - TR / 2, TR, 0.0)])
    meas = [f"meas tran en_before find v(pfd_en) at={t_release - 0.05e-9:.6e}",
            f"meas tran t_en_up when v(pfd_en)={vdd / 2} rise=1",
            f"meas tran t_clk0_up when v(clk0)={vdd / 2} rise=1 from={t_release - T / 4:.6e}",
            f"meas tran clk0_stopped find v(clk0) at={t_req_dn:.6e}",
            f"meas tran en_high find v(pfd_en) at={t_req_dn - 0.05e-9:.6e}",
            f"meas tran t_req_dn when v(pfd_req)={vdd / 2} fall=1",
            f"meas tran t_en_dn when v(pfd_en)={vdd / 2} fall=1 from={t_req_dn - 0.5e-9:.6e}",
            f"meas tran en_end find v(pfd_en) at={tstop - 0.05e-9:.6e}"]
    deck = build_deck(hdr, vdd, T, T, 0.5, tstop, ctrl, stop=t_stop, meas=meas)
    vals = run_deck(deck, workdir, name)
    out = {}
    out[f"pfd_en_before_release_{which}"] = logic(need(vals, "en_before", name), vdd, f"{name} pfd_en before release")
    out[f"pfd_en_release_after_clk0_ps_{which}"] = (need(vals, "t_en_up", name) - need(vals, "t_clk0_up", name)) * 1e12
    stopped = logic(need(vals, "clk0_stopped", name), vdd, f"{name} clk0 while stopped")
    if stopped != (1 if which == "hi" else 0):
        raise BenchError(f"{name}: clk0 did not stop at the intended level")
    out[f"pfd_en_high_before_drop_{which}"] = logic(need(vals, "en_high", name), vdd, f"{name} pfd_en before drop")
    out[f"pfd_en_fall_ps_{which}"] = (need(vals, "t_en_dn", name) - need(vals, "t_req_dn", name)) * 1e12
    out[f"pfd_en_end_{which}"] = logic(need(vals, "en_end", name), vdd, f"{name} pfd_en at end")
    return out


def case_cact(hdr, vdd, T, workdir):
    """20 ps (half-height width) triangular pulses and held levels on upc/dnc against clr."""
    name = "cact"
    ns = 1e-9
    ctrl = idle_ctrl(vdd)
    ctrl["clr"] = steps_pwl(vdd, [(1.0 * ns, TR, 0.0), (3.0 * ns, TR, vdd), (3.5 * ns, TR, 0.0),
                                  (5.5 * ns, TR, vdd), (6.5 * ns, TR, 0.0)])
    ctrl["upc"] = [(0, 0.0)] + tri_pulse(vdd, 2.0 * ns, 20e-12)
    ctrl["dnc"] = ([(0, 0.0)] + tri_pulse(vdd, 3.3 * ns, 20e-12)      # masked: clr is high
                   + [(4.5 * ns, 0.0), (4.5 * ns + TR, vdd)])          # then held high to the end
    tstop = 7.5 * ns
    checks = {"cact_up_idle": ("cact_up", 1.9), "cact_up_after_pulse": ("cact_up", 2.6),
              "cact_dn_idle": ("cact_dn", 2.6), "cact_up_after_clr": ("cact_up", 3.9),
              "cact_dn_masked": ("cact_dn", 3.9), "cact_dn_held": ("cact_dn", 5.2),
              "cact_dn_during_clr": ("cact_dn", 6.4), "cact_dn_after_clr": ("cact_dn", 7.3),
              "cact_up_end": ("cact_up", 7.3)}
    meas = [f"meas tran {k} find v({o}) at={t * ns:.6e}" for k, (o, t) in checks.items()]
    meas.append(f"meas tran t_set when v(cact_up)={vdd / 2} rise=1 from={1.9 * ns:.6e}")
    meas.append(f"meas tran up_peak max v(upc) from={1.9 * ns:.6e} to={2.1 * ns:.6e}")
    deck = build_deck(hdr, vdd, T, T, 0.5, tstop, ctrl, meas=meas)
    vals = run_deck(deck, workdir, name)
    out = {k: logic(need(vals, k, name), vdd, f"{name} {k}") for k in checks}
    out["cact_up_set_ps"] = (need(vals, "t_set", name) - 2.0 * ns) * 1e12
    out["upc_pulse_peak_v"] = need(vals, "up_peak", name)
    return out


def window_case(hdr, vdd, T, offset, workdir, name, edges=(3, 4, 5)):
    """inwin after each listed clk0 rising edge, clk360 moved `offset` against clk0 (D = T).

    Returns the first reading and whether inwin held that level over the whole span of the
    readings, so that a glitch between two samples is caught."""
    tstop = edge(max(edges), T) + 0.8 * T
    t_first = edge(min(edges), T) + 0.6 * T
    t_last = edge(max(edges), T) + 0.6 * T
    meas = [f"meas tran inwin_s{k} find v(inwin) at={edge(k, T) + 0.6 * T:.6e}" for k in edges]
    meas += [f"meas tran inwin_min min v(inwin) from={t_first:.6e} to={t_last:.6e}",
             f"meas tran inwin_max max v(inwin) from={t_first:.6e} to={t_last:.6e}"]
    deck = build_deck(hdr, vdd, T, T, 0.5, tstop, idle_ctrl(vdd), meas=meas, skew={"clk360": offset})
    vals = run_deck(deck, workdir, name)
    reads = [logic(need(vals, f"inwin_s{k}", name), vdd, f"{name} inwin after clk0 edge {k}")
             for k in edges]
    lo, hi = need(vals, "inwin_min", name), need(vals, "inwin_max", name)
    clean = int(len(set(reads)) == 1 and (lo > 0.8 * vdd if reads[0] else hi < 0.2 * vdd))
    return reads[0], clean


def offset_tag(offset_ps):
    if offset_ps == 0:
        return "0"
    return ("p" if offset_ps > 0 else "m") + f"{abs(offset_ps):g}".replace(".", "p")


def case_window(hdr, vdd, T, offset_ps, workdir):
    name = f"inwin_{offset_tag(offset_ps)}"
    read, clean = window_case(hdr, vdd, T, offset_ps * 1e-12, workdir, name)
    return {name: read, f"{name}_clean": clean}


def read_late(hdr, vdd, T, D, workdir, tag):
    r = case_main_raw(hdr, vdd, T, D, 0.5, workdir, tag, ("late",))
    return r["late"]


def case_main_raw(hdr, vdd, T, D, duty, workdir, tag, outs, skew=None):
    tstop = edge(5, T) + 0.8 * T
    meas = [f"meas tran {o}_s5 find v({o}) at={edge(5, T) + 0.6 * T:.6e}" for o in outs]
    deck = build_deck(hdr, vdd, T, D, duty, tstop, idle_ctrl(vdd), meas=meas, skew=skew)
    vals = run_deck(deck, workdir, tag)
    return {o: logic(need(vals, f"{o}_s5", tag), vdd, f"{tag} {o}") for o in outs}


def bisect(f, lo, hi, want_lo, steps=9):
    """f(lo) == want_lo, f(hi) != want_lo; returns the crossing."""
    if f(lo) != want_lo or f(hi) == want_lo:
        raise BenchError("threshold search: the ends do not bracket a change")
    for _ in range(steps):
        mid = (lo + hi) / 2
        if f(mid) == want_lo:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def thresholds(hdr, vdd, T, workdir):
    n = itertools.count()

    def late_at(D):
        return read_late(hdr, vdd, T, D, workdir, f"thr_{next(n)}")

    def late_2t(s):
        # D = 2T with clk180 alone moved s earlier: late rises once the set lands before the sample.
        return case_main_raw(hdr, vdd, T, 2 * T, 0.5, workdir, f"thr_{next(n)}", ("late",),
                             skew={"clk180": -s})["late"]

    def harm_at(x):
        # D = T, 50 %, clk90 alone moved T/4 + x later so that it falls x after clk0's rising edge:
        # harm0 reads 1 while the sample comes before that fall.
        return case_main_raw(hdr, vdd, T, T, 0.5, workdir, f"thr_{next(n)}", ("harm0",),
                             skew={"clk90": T / 4 + x})["harm0"]
    with cf.ThreadPoolExecutor(4) as ex:
        j_low = ex.submit(bisect, late_at, T - 250e-12, T, 0)
        j_high = ex.submit(bisect, late_at, 2 * T - 300e-12, 2 * T - 10e-12, 1)
        j_2t = ex.submit(bisect, late_2t, 0.0, 250e-12, 0)
        j_harm = ex.submit(bisect, harm_at, 0.0, 300e-12, 0)
        d_low, d_high, s2t, x = j_low.result(), j_high.result(), j_2t.result(), j_harm.result()
    return {"late_low_ps": (T - d_low) * 1e12, "late_high_ps": (T - d_high / 2) * 1e12,
            "late_2t_margin_ps": s2t * 1e12, "harm_sample_ps": x * 1e12}


def main(argv=None):
    ap = argparse.ArgumentParser(description="rq_retime samplers, pfd_en and catchers")
    ap.add_argument("corner")
    ap.add_argument("--header", help="model header file instead of runs/corner_header.py CORNER")
    ap.add_argument("--block", help="rq_retime netlist instead of spice/rq_retime.spice")
    ap.add_argument("--freq", type=float, default=600e6)
    ap.add_argument("--thresholds", action="store_true")
    ap.add_argument("--keep", help="directory for decks and logs (default: a temporary one)")
    ap.add_argument("-j", type=int, default=min(8, os.cpu_count() or 1))
    a = ap.parse_args(argv)
    global BLOCK
    if a.block:
        BLOCK = pathlib.Path(a.block).resolve()
    try:
        hdr = header_text(a.corner, a.header)
        vdd = vdd_of(hdr)
        T = 1 / a.freq
        with tempfile.TemporaryDirectory(prefix="r3r6_") as tmp:
            wd = a.keep or tmp
            os.makedirs(wd, exist_ok=True)
            jobs = []
            with cf.ThreadPoolExecutor(a.j) as ex:
                for dr in DELAYS:
                    for d in DUTIES:
                        jobs.append(ex.submit(case_main, hdr, vdd, T, dr, d, wd, dr == 1.0 and d == 50))
                for w in ("hi", "lo"):
                    jobs.append(ex.submit(case_pfd, hdr, vdd, T, w, wd))
                jobs.append(ex.submit(case_cact, hdr, vdd, T, wd))
                for e in WINDOW_PS:
                    jobs.append(ex.submit(case_window, hdr, vdd, T, e, wd))
                res = {}
                for j in jobs:
                    res.update(j.result())
            if a.thresholds:
                res.update(thresholds(hdr, vdd, T, wd))
    except (BenchError, subprocess.TimeoutExpired) as e:
        print("FAILED: " + str(e).replace("=", ":"), file=sys.stderr)   # no figure from a failure
        return 1
    print(f"corner {a.corner}, vdd {vdd} V, f {a.freq / 1e6:g} MHz")
    for k, v in res.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
