#!/usr/bin/env python3
"""R1 design-review run: the coarse path (rq_pfd_c + rq_lockctl) is quiet at zero error.

Deck: rq_pfd_c driving rq_lockctl (upx, dnx), each output of rq_lockctl loaded as in use by about
20 fF of CP_C switch gate (an nfet gate, W = 16 um) and a catcher input (a minimum inverter of the
retime block); ib takes 10 uA. Two 600 MHz clocks, PWL edges of 80 ps (0 to 100 %) through 100 ohm,
drive ref and fb. One transient per threshold code runs, in order:

  WARM cycles at zero error (not counted), ZERO_CYCLES (20) cycles at zero error (counted),
  the listed errors +-10, +-30, +-60, +-100 ps (one cycle each), then a sweep of the error from
  5 ps up to SWEEP_MAX_PS in 5 ps steps, first positive (ref leads: upc expected), then negative.

fb's rising edge of cycle k stands e_k after ref's (e > 0: ref leads, delay longer than T, UP).
Each cycle is judged alone: a pulse is a rising crossing of vdd/2 on upc or dnc inside the window
[t_k - T/3, t_k + 2T/3) around ref's edge t_k, and its width is its time above vdd/2. Td per code
and direction is the least swept error that gives a pulse of the right sign (5 ps steps); a second
transient per code then sweeps the 4 errors below it in 1 ps steps, so Td is given to 1 ps. That is
Td through PFD_C and LOCKCTL together (CP_C not included), the least error that moves coarse charge.

Prints `name = number` lines: upc_pulses_at_zero, dnc_pulses_at_zero (summed over the codes, 20
cycles each), per code the same, the least errors td_up_codeN_ps and td_dn_codeN_ps, the pulse
widths at the listed errors, wrong_sign_pulses (pulses of the wrong sign in every judged cycle),
and the supply power of each block over the zero-error cycles of code 0.

    python3 runs/r1_coarse_quiet.py tt|ss_hot|ff_cold [-j N]

The header comes from `python3 runs/corner_header.py CORNER`. With -j N the codes run as N
ngspice processes side by side (default one at a time).
The run exits non-zero on any failed simulation or measure (ngspice error, a waveform that does
not reach the stop time, a measure that did not resolve, or a sweep with no pulse at all).
"""
import argparse
import concurrent.futures as cf
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
F_REF = 600e6
T = 1.0 / F_REF
EDGE = 80e-12          # clock edge, 0 to 100 %
R_SRC = 100.0          # clock source impedance
WARM = 4               # cycles at zero error before the counted ones
ZERO_CYCLES = 20
LISTED_PS = [10, -10, 30, -30, 60, -60, 100, -100]
SWEEP_STEP_PS = 5
SWEEP_MAX_PS = 180
CODES = (0, 1, 2, 3)
T0 = 0.5e-9            # first ref rising edge starts here
TMAX_STEP = 5e-12      # transient step limit: pulses near Td are 40 ps wide or more; 5 ps
                       # gave the same least errors as 2 ps and widths within 1 ps at tt


class MeasureError(RuntimeError):
    """A simulation or a measure failed: the run must exit non-zero."""


# ---------------------------------------------------------------- stimulus and deck

def edge_times(errors_ps):
    """ref and fb rising-edge times for a list of per-cycle errors (ps)."""
    ref = [T0 + k * T for k in range(len(errors_ps))]
    fb = [r + e * 1e-12 for r, e in zip(ref, errors_ps)]
    return ref, fb


def pwl_clock(rises, vdd):
    """PWL text of a 50 % clock with linear EDGE-long edges, rising at each time in `rises`."""
    pts = [(0.0, 0.0)]
    for t in rises:
        pts += [(t, 0.0), (t + EDGE, vdd), (t + T / 2, vdd), (t + T / 2 + EDGE, 0.0)]
    for (a, _), (b, _) in zip(pts, pts[1:]):
        if b < a:
            raise ValueError("clock edges overlap: an error is too large for the period")
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in pts)


def vdd_of(header):
    m = re.search(r"^\.param\s+vdd\s*=\s*([0-9.]+)", header, re.M)
    if not m:
        raise MeasureError("no vdd parameter in the corner header")
    return float(m.group(1))


def deck(header, code, errors_ps, vdd, wave_file):
    ref, fb = edge_times(errors_ps)
    tstop = ref[-1] + T
    thr1, thr0 = (code >> 1) & 1, code & 1
    zero_from = T0 + (WARM - 0.25) * T
    zero_to = zero_from + ZERO_CYCLES * T
    return f"""* R1: rq_pfd_c + rq_lockctl, code {code}
{header}
.include {ROOT}/spice/rq_pfd_c.spice
.include {ROOT}/spice/rq_lockctl.spice
Vpc vdd_pc 0 {{vdd}}
Vlc vdd_lc 0 {{vdd}}
Vld vdd_ld 0 {{vdd}}
Ven en 0 {{vdd}}
Vt0 thr0 0 {vdd * thr0}
Vt1 thr1 0 {vdd * thr1}
Iib vdd_lc ib 10u
Vref refs 0 pwl({pwl_clock(ref, vdd)})
Vfb fbs 0 pwl({pwl_clock(fb, vdd)})
Rref refs ref {R_SRC}
Rfb fbs fb {R_SRC}
Xpfd vdd_pc 0 ref fb en upx dnx rq_pfd_c
Xlck vdd_lc 0 upx dnx thr0 thr1 upc dnc ib rq_lockctl
* loads as in use: CP_C switch gates (~20 fF each: an nfet gate of W = 16 um) and the retime
* block's catcher input (an nfet gate of W = 4 um, source held low)
XGu 0 upc 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XGd 0 dnc 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCu cu upc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCd cd dnc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Rcu vdd_ld cu 100k
Rcd vdd_ld cd 100k
.options method=trap
.control
set num_threads=1
tran 1p {tstop:.6e} 0 {TMAX_STEP:.1e}
wrdata {wave_file} v(upc) v(dnc)
meas tran i_pc avg i(vpc) from={zero_from:.6e} to={zero_to:.6e}
meas tran i_lc avg i(vlc) from={zero_from:.6e} to={zero_to:.6e}
.endc
.end
"""


def run_ngspice(text, wave_file, tstop):
    """Run one deck; return the averaged supply currents. Raise MeasureError on any failure."""
    p = subprocess.run(["ngspice", "-b"], input=text, capture_output=True, text=True)
    out = p.stdout + p.stderr
    bad = re.search(r"(?im)^.*(error|timestep too small|aborted|singular matrix).*$", out)
    if p.returncode != 0 or bad:
        raise MeasureError(f"ngspice failed (rc {p.returncode}): {bad.group(0) if bad else out[-400:]}")
    meas = {}
    for name in ("i_pc", "i_lc"):
        m = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", out, re.M)
        if not m:
            raise MeasureError(f"measure {name} did not resolve")
        meas[name] = float(m.group(1))
    t, up, dn = read_wave(wave_file)
    if not t or t[-1] < tstop * 0.999:
        raise MeasureError("waveform stops short of the stop time")
    return meas, (t, up, dn)


# ---------------------------------------------------------------- waveform analysis

def read_wave(path):
    """Read wrdata output of two vectors: columns t, v1, t, v2. Raise MeasureError if garbled."""
    t, a, b = [], [], []
    try:
        with open(path) as fh:
            for line in fh:
                f = line.split()
                if not f:
                    continue
                if len(f) != 4:
                    raise ValueError(f"expected 4 columns, got {len(f)}")
                x, y1, x2, y2 = (float(v) for v in f)
                if any(math.isnan(v) for v in (x, y1, y2)) or x2 != x:
                    raise ValueError("NaN or misaligned time columns")
                t.append(x)
                a.append(y1)
                b.append(y2)
    except (OSError, ValueError) as exc:
        raise MeasureError(f"waveform file unreadable: {exc}") from exc
    if len(t) < 10 or any(t2 <= t1 for t1, t2 in zip(t, t[1:])):
        raise MeasureError("waveform too short or time not increasing")
    return t, a, b


def pulses(t, v, level):
    """Pulses of v above `level`: list of (rise_time, width) with linearly interpolated crossings.
    A pulse still high at the end is closed at the last sample."""
    out = []
    start = None
    for i in range(1, len(t)):
        v0, v1 = v[i - 1], v[i]
        if v0 < level <= v1:
            start = t[i - 1] + (level - v0) / (v1 - v0) * (t[i] - t[i - 1])
        elif v0 >= level > v1 and start is not None:
            end = t[i - 1] + (v0 - level) / (v0 - v1) * (t[i] - t[i - 1])
            out.append((start, end - start))
            start = None
    if start is not None:
        out.append((start, t[-1] - start))
    return out


def per_cycle(plist, ref_edges):
    """Group pulses by cycle window [t_k - T/3, t_k + 2T/3): list of lists of widths."""
    cycles = [[] for _ in ref_edges]
    for start, width in plist:
        for k, tk in enumerate(ref_edges):
            if tk - T / 3 <= start < tk + 2 * T / 3:
                cycles[k].append(width)
                break
    return cycles


def least_error(errors_ps, up_cycles, dn_cycles, sign):
    """Least |error| of the given sign whose cycle has a right-sign pulse; None if none."""
    cands = [abs(e) for k, e in enumerate(errors_ps)
             if e != 0 and (e > 0) == (sign > 0) and (up_cycles if sign > 0 else dn_cycles)[k]]
    return min(cands) if cands else None


# ---------------------------------------------------------------- the run

def schedule():
    sweep = list(range(SWEEP_STEP_PS, SWEEP_MAX_PS + 1, SWEEP_STEP_PS))
    errs = [0] * (WARM + ZERO_CYCLES) + LISTED_PS + sweep + [-e for e in sweep]
    return errs


def simulate(header, vdd, code, errors_ps, tmpdir, tag):
    wave = os.path.join(tmpdir, f"wave_{tag}.txt")
    ref, _ = edge_times(errors_ps)
    tstop = ref[-1] + T
    meas, (t, up, dn) = run_ngspice(deck(header, code, errors_ps, vdd, wave), wave, tstop)
    up_c = per_cycle(pulses(t, up, vdd / 2), ref)
    dn_c = per_cycle(pulses(t, dn, vdd / 2), ref)
    return meas, up_c, dn_c


def run_code(header, vdd, code, errs, tmp):
    """One code: the counted zero-error cycles, wrong-sign pulses, Td each way to 1 ps and the
    widths at the listed errors."""
    zero = slice(WARM, WARM + ZERO_CYCLES)
    meas, up_c, dn_c = simulate(header, vdd, code, errs, tmp, f"c{code}")
    wrong = 0
    for k in range(WARM, len(errs)):
        if errs[k] > 0:
            wrong += len(dn_c[k])
        elif errs[k] < 0:
            wrong += len(up_c[k])
    td = {}
    for sign, name in ((1, "up"), (-1, "dn")):
        coarse = least_error(errs, up_c, dn_c, sign)
        if coarse is None:
            raise MeasureError(f"code {code}: no {name} pulse up to {SWEEP_MAX_PS} ps")
        # refinement: the 4 errors below the coarse hit, 1 ps apart
        fine_errs = [0] * WARM + [sign * (coarse - d) for d in range(4, 0, -1)]
        _, fu, fd = simulate(header, vdd, code, fine_errs, tmp, f"c{code}{name}")
        hit = least_error(fine_errs, fu, fd, sign)
        td[name] = hit if hit is not None else coarse
    listed = {}
    for k, e in enumerate(errs[WARM + ZERO_CYCLES: WARM + ZERO_CYCLES + len(LISTED_PS)]):
        idx = WARM + ZERO_CYCLES + k
        cyc = up_c[idx] if e > 0 else dn_c[idx]
        listed[e] = max(cyc) * 1e12 if cyc else 0.0
    return dict(zu=sum(len(c) for c in up_c[zero]), zd=sum(len(c) for c in dn_c[zero]),
                wrong=wrong, td=td, listed=listed, meas=meas)


def main(argv):
    ap = argparse.ArgumentParser(description="coarse path at zero error, Td per code")
    ap.add_argument("corner")
    ap.add_argument("-j", type=int, default=1, help="codes run side by side")
    a = ap.parse_args(argv[1:])
    corner = a.corner
    hdr = subprocess.run([sys.executable, str(ROOT / "runs/corner_header.py"), corner],
                         capture_output=True, text=True)
    if hdr.returncode != 0:
        sys.exit(hdr.stderr.strip() or "corner header failed")
    header = hdr.stdout
    vdd = vdd_of(header)
    errs = schedule()
    print(f"r1 run: corner {corner}, vdd {vdd} V, {F_REF / 1e6:.0f} MHz, clocks through {R_SRC:.0f} ohm "
          f"with {EDGE * 1e12:.0f} ps edges; one ngspice run per code, then a 1 ps refinement")
    with tempfile.TemporaryDirectory(prefix="r1_") as tmp:
        with cf.ThreadPoolExecutor(max(1, a.j)) as ex:
            jobs = {code: ex.submit(run_code, header, vdd, code, errs, tmp) for code in CODES}
            res = {code: job.result() for code, job in jobs.items()}
    tot_up = sum(r["zu"] for r in res.values())
    tot_dn = sum(r["zd"] for r in res.values())
    wrong = sum(r["wrong"] for r in res.values())
    print(f"upc_pulses_at_zero = {tot_up}")
    print(f"dnc_pulses_at_zero = {tot_dn}")
    print(f"wrong_sign_pulses = {wrong}")
    for code in CODES:
        r = res[code]
        print(f"code{code}_upc_pulses_at_zero = {r['zu']}")
        print(f"code{code}_dnc_pulses_at_zero = {r['zd']}")
        print(f"td_up_code{code}_ps = {r['td']['up']}")
        print(f"td_dn_code{code}_ps = {r['td']['dn']}")
        for e, w in r["listed"].items():
            tag = f"{'p' if e > 0 else 'm'}{abs(e)}"
            print(f"code{code}_e{tag}_{'upc' if e > 0 else 'dnc'}_width_ps = {w:.1f}")
    m = res[0]["meas"]
    print(f"pfd_c_power_uw = {-m['i_pc'] * vdd * 1e6:.1f}")
    print(f"lockctl_power_uw = {-m['i_lc'] * vdd * 1e6:.1f}")
    print("note: power is over the 20 zero-error cycles of code 0; lockctl's includes its 10 uA ib")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasureError as exc:
        print(f"r1 failed: {exc}", file=sys.stderr)
        sys.exit(2)
