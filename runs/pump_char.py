#!/usr/bin/env python3
#------------------------------------------------------------------------------
# pump_char.py  pump currents, control window and mismatch
#------------------------------------------------------------------------------
"""Pump characterisation at one corner (schematic, design time).

For each band code, DC sweep of vctl with the switches held on (fine pump: up = dn = 1;
coarse pump: upc = dnc = 1, en = 1), both pumps fed from rq_bias as in the core. Reads the
current of the source devices (I_up, both parts of the fine pump's) and the sink device (I_dn) and prints, per band:
I_F at mid-window, the control window (the vctl range where both fine currents stay
within 90 % of their value at mid-window), the worst up/down mismatch over that window and
over the nominal window of the contract, and the coarse/fine current ratio.

    python3 runs/pump_char.py CORNER [--run-dir DIR]

Prints a table and `name = number` lines. Exits non-zero when ngspice fails or a figure
cannot be computed.
"""
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
NOMINAL_WINDOW = (0.55, 1.35)      # the contract's "about 0.55..1.35 V"
STEP = 0.01


sys.path.insert(0, str(ROOT))
from runs import pumpdeck  # noqa: E402
from runs.corner_header import header, vdd_of  # noqa: E402


def deck(corner, band, wrfile):
    hdr = header(corner)
    vdd = vdd_of(hdr)
    b0, b1 = band & 1, band >> 1
    lvl = lambda bit: f"{vdd if bit else 0}"
    return vdd, f"""* pump_char {corner} band {band}
{hdr}
.include {ROOT}/spice/rq_bias.spice
.include {ROOT}/spice/rq_cp_f.spice
.include {ROOT}/spice/rq_cp_c.spice
Vdd vdd 0 {vdd}
Vb0 band0 0 {lvl(b0)}
Vb1 band1 0 {lvl(b1)}
Von on 0 {vdd}
Voff off 0 0
Vctl vctl 0 0.9
{pumpdeck.bias("0", {"vdd": "vdd", "vss": "0", "ibp_cpf": "ibf", "ibp_cpc": "ibc", "v_hi": "vhi"})}
* fine pump: up = dn = 1 (upb = dnb = 0)
Xf vdd 0 on off on off vctl band0 band1 ibf rq_cp_f
* coarse pump on the same vctl, upc = dnc = en = 1 (currents read per device)
Xc vdd 0 on on vctl band0 band1 ibc on rq_cp_c
.control
set num_threads=1
save @m.xf.xmps.msky130_fd_pr__pfet_01v8[id] @m.xf.xmpt.msky130_fd_pr__pfet_01v8[id]
+ @m.xf.xmns.msky130_fd_pr__nfet_01v8[id]
+ @m.xc.xmps.msky130_fd_pr__pfet_01v8[id] @m.xc.xmns.msky130_fd_pr__nfet_01v8[id]
dc Vctl 0 {vdd:.3f} {STEP}
let iupf = @m.xf.xmps.msky130_fd_pr__pfet_01v8[id] + @m.xf.xmpt.msky130_fd_pr__pfet_01v8[id]
wrdata {wrfile} iupf @m.xf.xmns.msky130_fd_pr__nfet_01v8[id] @m.xc.xmps.msky130_fd_pr__pfet_01v8[id] @m.xc.xmns.msky130_fd_pr__nfet_01v8[id]
op
print v(vhi)
.endc
.end
"""


def run(corner, band, rundir):
    rundir.mkdir(parents=True, exist_ok=True)
    wr = rundir / f"pump_{corner}_b{band}.dat"
    if wr.exists():
        wr.unlink()
    vdd, text = deck(corner, band, wr)
    pumpdeck.run_deck("pump_char", f"pump_{corner}_b{band}", text, rundir, wr,
                      where=f" at {corner} band {band}")
    return vdd, parse(wr.read_text())


def parse(text):
    """wrdata: repeated (x, y) column pairs; returns rows (vctl, iup_f, idn_f, iup_c, idn_c)."""
    rows = []
    for line in text.splitlines():
        f = line.split()
        if not f:
            continue
        if len(f) != 8:
            raise ValueError(f"garbled wrdata line: {line!r}")
        v = [float(x) for x in f]
        rows.append((v[0], abs(v[1]), abs(v[3]), abs(v[5]), abs(v[7])))
    if len(rows) < 10:
        raise ValueError("too few sweep points")
    return rows


def interp(rows, col, x):
    for a, b in zip(rows, rows[1:]):
        if a[0] <= x <= b[0]:
            t = (x - a[0]) / (b[0] - a[0])
            return a[col] + t * (b[col] - a[col])
    raise ValueError(f"vctl {x} outside the sweep")


def window(rows, frac=0.9, mm_max=2.0, iters=8):
    """Control window: the connected vctl range around mid-window where both fine currents
    stay within 90 % of their values at mid-window and the up/down mismatch stays within
    mm_max percent. Mid-window is iterated to the centre of the range found, starting
    from the nominal centre."""
    mid = sum(NOMINAL_WINDOW) / 2
    for _ in range(iters):
        ref_up, ref_dn = interp(rows, 1, mid), interp(rows, 2, mid)
        good = {round(r[0] / STEP) for r in rows
                if r[1] >= frac * ref_up and r[2] >= frac * ref_dn
                and r[1] <= ref_up / frac and r[2] <= ref_dn / frac
                and 200 * abs(r[1] - r[2]) / (r[1] + r[2]) <= mm_max}
        k = round(mid / STEP)
        if k not in good:
            raise ValueError(f"mid-window {mid:.2f} V is outside its own window")
        lo = hi = k
        while lo - 1 in good:
            lo -= 1
        while hi + 1 in good:
            hi += 1
        new_k = (lo + hi) // 2
        if new_k == k:
            break
        mid = new_k * STEP
    lo, hi = lo * STEP, hi * STEP
    if hi - lo < 0.2:
        raise ValueError(f"no control window around {mid:.2f} V")
    return lo, hi, mid


def mismatch(rows, lo, hi):
    worst = 0.0
    for r in rows:
        if lo - 1e-9 <= r[0] <= hi + 1e-9:
            m = abs(r[1] - r[2]) / ((r[1] + r[2]) / 2)
            worst = max(worst, m)
    return 100 * worst


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("corner")
    ap.add_argument("--run-dir", default=None)
    a = ap.parse_args(argv)
    rundir = pathlib.Path(a.run_dir or f"/tmp/pump_char_{a.corner}")
    print(f"pump_char corner {a.corner} (schematic; DC, switches on; fed from rq_bias)")
    print("window: both fine currents within 90 % of mid-window and |up - dn| <= 2 %")
    print("band  I_F_mid_uA  win_lo_V  win_hi_V  mid_V  mism_win_pct  mism_nom_pct  I_C_uA  ratio_C_F")
    figs = {}
    for band in range(4):
        vdd, rows = run(a.corner, band, rundir)
        lo, hi, mid = window(rows)
        i_f = (interp(rows, 1, mid) + interp(rows, 2, mid)) / 2
        i_c = (interp(rows, 3, mid) + interp(rows, 4, mid)) / 2
        mw = mismatch(rows, lo, hi)
        mn = mismatch(rows, max(lo, NOMINAL_WINDOW[0]), min(hi, NOMINAL_WINDOW[1]))
        print(f"{band:4d}  {i_f*1e6:10.1f}  {lo:8.2f}  {hi:8.2f}  {mid:5.2f}  {mw:12.2f}  {mn:12.2f}"
              f"  {i_c*1e6:6.1f}  {i_c/i_f:9.2f}")
        figs[f"if_b{band}_ua"] = i_f * 1e6
        figs[f"win_lo_b{band}_v"] = lo
        figs[f"win_hi_b{band}_v"] = hi
        figs[f"mismatch_b{band}_pct"] = mw
        figs[f"ratio_cf_b{band}"] = i_c / i_f
    for k, v in figs.items():
        print(f"{k} = {v:.4g}")
    print(f"win_lo_v = {max(figs[f'win_lo_b{b}_v'] for b in range(4)):.3f}")
    print(f"win_hi_v = {min(figs[f'win_hi_b{b}_v'] for b in range(4)):.3f}")
    print(f"mismatch_pct = {max(figs[f'mismatch_b{b}_pct'] for b in range(4)):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
