#!/usr/bin/env python3
"""Sizing tables for the delay line and its neighbours, swept in ngspice on the kit's models.

    python3 runs/tables.py [--corner tt] [--out build/tables] [--run /tmp/tables]

Writes, under --out (build/tables by default; not committed):
  gmid_<dev>_L<l>_<corner>.csv  vgs_v, id_per_um_a (A per um of W), gm_id_per_v; one file per
                        device (nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt) and length
                        (0.15, 0.5, 0.85 um; pfet_01v8_lvt from its minimum, 0.35 um), W = 2 um,
                        |Vds| = vdd/2, source and bulk at the rail, |Vgs| 0..vdd in 10 mV steps
  inv_fo_<flavour>_<corner>.csv  fanout, tpd_ps (mean of the 50 % delays), tphl_ps, tplh_ps,
                        tr_ps, tf_ps (10-90 %) of a minimum inverter (n 0.42 / p 0.84, L 0.15)
                        driving `fanout` copies of itself, each loaded the same way; flavours svt
                        and nlvt (nfet_01v8_lvt with an svt pfet)
and prints a short summary. One ngspice process at a time, run folder --run (outside the repository).
Exits non-zero if a simulation or a measure fails.
"""
import argparse
import csv
import math
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "runs"))
import corner_header  # noqa: E402

DEVICES = ["nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"]
LENGTHS = [0.15, 0.5, 0.85]
LMIN = {"pfet_01v8_lvt": 0.35}  # the kit's pfet_01v8_lvt starts at L = 0.35 um
W_SWEEP = 2.0
FANOUTS = [1, 2, 4, 8]


def jn(w):
    """Junction geometry from W and a 0.29 um diffusion extension (um, um2)."""
    a = w * 0.29
    p = 2 * (w + 0.29)
    return f"ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g}"


def run_ngspice(deck, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    r = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                       timeout=600)
    (folder / f"{name}.log").write_text(r.stdout + r.stderr)
    bad = [x for x in (r.stdout + r.stderr).split("\n") if x.lower().startswith(("error", "fatal"))]
    if r.returncode != 0 or bad:
        sys.exit(f"tables: ngspice failed on {name} (see {folder / (name + '.log')})")
    return r.stdout + r.stderr


def gmid_deck(header, dev, l, vdd):
    pch = dev.startswith("p")
    # sweep |Vgs| 0..vdd with |Vds| = vdd/2; the pfet has its source and bulk at vdd
    if pch:
        body = (f"Vs s 0 {vdd}\nVd d 0 {vdd / 2}\nVg g 0 {vdd}\n"
                f"X1 d g s s sky130_fd_pr__{dev} w={W_SWEEP} l={l} {jn(W_SWEEP)}\n")
        sweep = f"dc Vg {vdd} 0 -0.01"
        vgs = f"{vdd} - v(g)"
        idv = "-i(Vd)"
    else:
        body = (f"Vd d 0 {vdd / 2}\nVg g 0 0\n"
                f"X1 d g 0 0 sky130_fd_pr__{dev} w={W_SWEEP} l={l} {jn(W_SWEEP)}\n")
        sweep = f"dc Vg 0 {vdd} 0.01"
        vgs = "v(g)"
        idv = "-i(Vd)"
    if pch:
        idv = "i(Vd)"
    return f"""* gm/ID sweep {dev} L={l}
{header}
{body}
.control
set num_threads=1
{sweep}
let vgs = {vgs}
let idd = {idv}
wrdata out.txt vgs idd
.endc
.end
"""


def parse_wrdata(path, ncols):
    rows = []
    for line in path.read_text().split("\n"):
        f = line.split()
        if not f:
            continue
        vals = [float(x) for x in f]
        # wrdata writes a (sweep, value) pair for each vector
        rows.append([vals[2 * i + 1] for i in range(ncols)])
    return rows


def gmid_table(header, dev, l, vdd, run):
    name = f"gmid_{dev}_L{l}"
    run_ngspice(gmid_deck(header, dev, l, vdd), run, name)
    out = run / "out.txt"
    rows = parse_wrdata(out, 2)
    out.unlink()
    rows.sort(key=lambda r: r[0])
    res = []
    for i in range(1, len(rows) - 1):
        v0, i0 = rows[i - 1]
        v1, i1 = rows[i]
        v2, i2 = rows[i + 1]
        gm = (i2 - i0) / (v2 - v0)
        if i1 <= 0:
            continue
        res.append((v1, i1 / W_SWEEP, gm / i1))
    if len(res) < 50:
        sys.exit(f"tables: {name}: too few points")
    return res


def inv(name, a, y, wn, wp, flav):
    # flavour nlvt: nfet_01v8_lvt with an svt pfet (the kit's pfet_01v8_lvt needs L >= 0.35 um)
    sfx = "_lvt" if flav == "nlvt" else ""
    return (f"Xn{name} {y} {a} 0 0 sky130_fd_pr__nfet_01v8{sfx} w={wn} l=0.15 {jn(wn)}\n"
            f"Xp{name} {y} {a} vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 {jn(wp)}\n")


def fo_deck(header, flav, fo, vdd):
    wn, wp = 0.42, 0.84
    s = [f"* minimum inverter delay vs fanout, {flav}, FO{fo}", header,
         f"Vdd vdd 0 {vdd}",
         f"Vin in 0 pulse(0 {vdd} 100p 50p 50p 1.45n 3n)"]
    # shaping stage -> device under test (a) -> load of fo copies, each itself loaded by fo copies
    s.append(inv("sh", "in", "a", wn * fo, wp * fo, flav))
    s.append(inv("dut", "a", "y", wn, wp, flav))
    for k in range(fo):
        s.append(inv(f"l{k}", "y", f"z{k}", wn, wp, flav))
        # second-level load keeps the load inverters' edges realistic
        for j in range(fo):
            s.append(inv(f"m{k}_{j}", f"z{k}", f"w{k}_{j}", wn, wp, flav))
    h = vdd / 2
    s.append(f"""
.control
set num_threads=1
tran 1p 6n
meas tran tphl trig v(a) val={h} rise=2 targ v(y) val={h} fall=2
meas tran tplh trig v(a) val={h} fall=2 targ v(y) val={h} rise=2
meas tran tf trig v(y) val={0.9 * vdd} fall=2 targ v(y) val={0.1 * vdd} fall=2
meas tran tr trig v(y) val={0.1 * vdd} rise=2 targ v(y) val={0.9 * vdd} rise=2
echo RESULT $&tphl $&tplh $&tf $&tr
.endc
.end
""")
    return "\n".join(s)


def fo_table(header, flav, vdd, run):
    res = []
    for fo in FANOUTS:
        name = f"fo_{flav}_{fo}"
        log = run_ngspice(fo_deck(header, flav, fo, vdd), run, name)
        line = [x for x in log.split("\n") if x.startswith("RESULT")]
        if not line or "failed" in log:
            sys.exit(f"tables: {name}: a measure failed")
        vals = [float(x) for x in line[-1].split()[1:]]
        if len(vals) != 4 or any(v <= 0 or not math.isfinite(v) for v in vals):
            sys.exit(f"tables: {name}: bad measure {vals}")
        tphl, tplh, tf, tr = (v * 1e12 for v in vals)
        res.append((fo, (tphl + tplh) / 2, tphl, tplh, tr, tf))
    return res


def at_gmid(rows, target):
    """(Vgs, ID/W) where gm/ID first reaches `target` coming down from the highest Vgs."""
    for k in range(len(rows) - 1, 0, -1):
        hi, lo = rows[k], rows[k - 1]
        if hi[2] < target <= lo[2]:
            x = (target - hi[2]) / (lo[2] - hi[2])
            return hi[0] + x * (lo[0] - hi[0]), hi[1] + x * (lo[1] - hi[1])
    return float("nan"), float("nan")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out", default=str(ROOT / "build" / "tables"))
    ap.add_argument("--run", default="/tmp/tables")
    a = ap.parse_args()
    out = pathlib.Path(a.out)
    run = pathlib.Path(a.run) / a.corner
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    out.mkdir(parents=True, exist_ok=True)
    c = corner_header.corners()[a.corner]
    vdd = float(c["vdd"])
    header = corner_header.header(a.corner)
    print(f"tables: corner {a.corner}, vdd {vdd} V, temp {c['temp']} C; W = {W_SWEEP} um, "
          f"|Vds| = vdd/2")
    print(f"{'device':16s} {'L':>5s} {'Vgs@gm/ID=15':>12s} {'ID/W@15':>9s} "
          f"{'Vgs@gm/ID=10':>12s} {'ID/W@10':>9s} {'ID/W@vdd':>9s}")
    for dev in DEVICES:
        for l in sorted({max(l, LMIN.get(dev, 0)) for l in LENGTHS}):
            rows = gmid_table(header, dev, l, vdd, run)
            f = out / f"gmid_{dev}_L{l}_{a.corner}.csv"
            with f.open("w", newline="") as fh:
                w = csv.writer(fh)
                w.writerow(["vgs_v", "id_per_um_a", "gm_id_per_v"])
                for r in rows:
                    w.writerow([f"{r[0]:.4f}", f"{r[1]:.6e}", f"{r[2]:.4f}"])
            # strong-inversion branch: walk down from vdd to the first point at or above the
            # target gm/ID (the pfet's gm/ID is not monotonic in weak inversion)
            v15, i15 = at_gmid(rows, 15)
            v10, i10 = at_gmid(rows, 10)
            print(f"{dev:16s} {l:5.2f} {v15:12.3f} {i15 * 1e6:7.2f}uA {v10:12.3f} "
                  f"{i10 * 1e6:7.2f}uA {rows[-1][1] * 1e6:7.1f}uA")
    print(f"{'inverter':10s} {'FO':>3s} {'tpd_ps':>7s} {'tphl':>6s} {'tplh':>6s} {'tr':>6s} {'tf':>6s}")
    for flav in ("svt", "nlvt"):
        rows = fo_table(header, flav, vdd, run)
        f = out / f"inv_fo_{flav}_{a.corner}.csv"
        with f.open("w", newline="") as fh:
            w = csv.writer(fh)
            w.writerow(["fanout", "tpd_ps", "tphl_ps", "tplh_ps", "tr_ps", "tf_ps"])
            for r in rows:
                w.writerow([r[0]] + [f"{x:.2f}" for x in r[1:]])
                print(f"{flav:10s} {r[0]:3d} " + " ".join(f"{x:6.1f}" for x in r[1:]))
    print(f"tables: written to {out}")


if __name__ == "__main__":
    main()
