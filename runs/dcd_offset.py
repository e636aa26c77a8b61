#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dcd_offset.py  duty detector offset at a corner and mismatch seeds
# ------------------------------------------------------------------------------
import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "runs"))
import corner_header  # noqa: E402

EDGE = 75e-12             # a tap buffer's edge on 80 fF
SLOPE = 4 * 2 * 15e-6     # output current per unit of duty: four pumps of 15 uA each way

SPICEINIT = corner_header.SPICEINIT


def deck(corner, seed, freq, spice_dir):
    hdr = corner_header.header(corner)
    vdd = corner_header.vdd_of(hdr)
    if seed:
        hdr = hdr.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1") + f".option seed={seed}\n"
    T = 1.0 / freq
    pw = 0.5 * T - EDGE
    clocks = "\n".join(
        f"Vc{k} c{k}s 0 PULSE(0 {vdd} {0.2e-9 + ph / 360 * T:.6g} {EDGE:.3g} {EDGE:.3g} "
        f"{pw:.6g} {T:.6g})\nRc{k} c{k}s c{k} 100\nCc{k} c{k} 0 5f"
        for k, ph in enumerate((0, 90, 180, 270)))
    return f"""* dcd_offset: {corner}, seed {seed or 'none'}, {freq / 1e6:g} MHz
{hdr}
.include {spice_dir}/rq_bias.spice
.include {spice_dir}/rq_dcd.spice
Vdd vdd 0 {vdd}
Xbias vdd 0 ib_cpf ib_cpc ib_lck ib_dcd v_hi v_g rq_bias
Vdcc dcc_en 0 {vdd}
Vduty vduty 0 {vdd / 2}
Xdcd vdd 0 c0 c1 c2 c3 dcc_en vduty ib_dcd rq_dcd
{clocks}
.options method=trap
.control
tran 5p {12 * T:.6g} 0 5p
meas tran iav avg i(vduty) from={7 * T:.6g} to={12 * T:.6g}
echo "dcd_current $&iav"
.endc
.end
"""


def offset(corner, seed, freq, spice_dir, work):
    """Duty (%) at which the detector's output current is zero, from its current at 50 %."""
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    path = work / f"dcd_{corner}_{seed}.cir"
    path.write_text(deck(corner, seed, freq, spice_dir))
    p = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True, text=True)
    m = re.findall(r"^dcd_current (\S+)", p.stdout, re.M)
    if p.returncode != 0 or not m or "failed" in p.stdout.lower():
        raise RuntimeError(f"ngspice failed on {path}")
    # the source takes positive current while the pumps push vduty up (too little down charge)
    return 50.0 + float(m[-1]) / SLOPE * 100.0


def main():
    ap = argparse.ArgumentParser(description="offset of rq_dcd with ideal 50 % clocks")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--seeds", default="0", help="0 for no mismatch, or a list: 1,2,3")
    ap.add_argument("--freq", type=float, default=700e6)
    ap.add_argument("--spice", default=str(ROOT / "spice"))
    ap.add_argument("--work", default="build/dcd_offset")
    a = ap.parse_args()
    for seed in (int(s) for s in a.seeds.split(",")):
        d = offset(a.corner, seed, a.freq, a.spice, pathlib.Path(a.work))
        print(f"{a.corner} seed {seed} offset_pct {d - 50:+.3f}", flush=True)


if __name__ == "__main__":
    main()
