"""R1 (design review): the coarse path is quiet at zero error.

The pulse analysis of runs/r1_coarse_quiet.py is checked on waveforms with known answers, and on
missing or garbled input; then the bench itself runs at tt (transistors, its four codes side by
side, about a minute on four cores) and must show no coarse pulse at zero error, a pulse of the
right sign at +-100 ps for every code, and Td rising with the code in both directions.
"""
import importlib.util
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "runs" / "r1_coarse_quiet.py"

spec = importlib.util.spec_from_file_location("r1_coarse_quiet", BENCH)
r1 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(r1)


def square(t_edges, widths, tstop, step=1e-12, v=1.8):
    """A waveform at 1 ps steps, high for widths[i] from t_edges[i]."""
    t, y = [], []
    n = int(round(tstop / step))
    for i in range(n + 1):
        x = i * step
        hi = any(a <= x < a + w for a, w in zip(t_edges, widths))
        t.append(x)
        y.append(v if hi else 0.0)
    return t, y


def test_pulses_known_widths():
    t, y = square([100e-12, 400e-12], [30e-12, 75e-12], 1e-9)
    p = r1.pulses(t, y, 0.9)
    assert len(p) == 2
    # a sampled edge crosses half way between samples: widths within one step
    assert abs(p[0][1] - 30e-12) <= 1e-12
    assert abs(p[1][1] - 75e-12) <= 1e-12
    assert abs(p[0][0] - 100e-12) <= 1e-12


def test_pulses_below_level_not_counted():
    t = [i * 1e-12 for i in range(200)]
    y = [0.85 if 50 <= i < 120 else 0.0 for i in range(200)]   # a runt below vdd/2
    assert r1.pulses(t, y, 0.9) == []


def test_per_cycle_and_least_error_both_signs():
    T = r1.T
    ref = [r1.T0 + k * T for k in range(4)]
    errs = [0, 40, 60, -70]
    # up pulse in cycle 2 only (e = 60), dn pulse in cycle 3 (e = -70); cycle 1 (e = 40) quiet
    up = r1.per_cycle([(ref[2] + 50e-12, 20e-12)], ref)
    dn = r1.per_cycle([(ref[3] + 10e-12, 30e-12)], ref)
    assert [len(c) for c in up] == [0, 0, 1, 0]
    assert [len(c) for c in dn] == [0, 0, 0, 1]
    assert r1.least_error(errs, up, dn, +1) == 60
    assert r1.least_error(errs, up, dn, -1) == 70
    # a pulse of the wrong sign is not taken for the other direction
    assert r1.least_error(errs, dn, up, +1) is None


def test_least_error_takes_the_smallest_in_either_order():
    ref = [r1.T0 + k * r1.T for k in range(3)]
    for errs in ([80, 50, 0], [50, 80, 0]):
        hits = [[1e-11] if e else [] for e in errs]
        assert r1.least_error(errs, hits, [[], [], []], +1) == 50


def test_edge_times_sign():
    ref, fb = r1.edge_times([0, 25, -25])
    assert fb[0] == ref[0]
    assert fb[1] > ref[1] and abs(fb[1] - ref[1] - 25e-12) < 1e-15   # e > 0: ref leads
    assert fb[2] < ref[2]


def test_read_wave_missing_or_garbled(tmp_path):
    with pytest.raises(r1.MeasureError):
        r1.read_wave(tmp_path / "nothing.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("0 0 0\n1e-12 0.1 1e-12 0.2\n")
    with pytest.raises(r1.MeasureError):
        r1.read_wave(bad)
    nan = tmp_path / "nan.txt"
    nan.write_text("".join(f"{i}e-12 nan {i}e-12 0\n" for i in range(20)))
    with pytest.raises(r1.MeasureError):
        r1.read_wave(nan)


def test_read_wave_good(tmp_path):
    f = tmp_path / "ok.txt"
    f.write_text("".join(f"{i}e-12 {0.1 * i} {i}e-12 {0.2 * i}\n" for i in range(20)))
    t, a, b = r1.read_wave(f)
    assert len(t) == 20 and a[3] == pytest.approx(0.3) and b[3] == pytest.approx(0.6)


def test_bench_at_tt():
    p = subprocess.run([sys.executable, str(BENCH), "tt", "-j", "4"], capture_output=True, text=True,
                       cwd=ROOT, timeout=1800)
    assert p.returncode == 0, p.stderr[-2000:]
    fig = {m.group(1): float(m.group(2))
           for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)$", p.stdout, re.M)}
    assert fig["upc_pulses_at_zero"] == 0
    assert fig["dnc_pulses_at_zero"] == 0
    assert fig["wrong_sign_pulses"] == 0
    for code in range(4):
        assert fig[f"code{code}_ep100_upc_width_ps"] > 0, f"code {code}: no upc at +100 ps"
        assert fig[f"code{code}_em100_dnc_width_ps"] > 0, f"code {code}: no dnc at -100 ps"
    for d in ("up", "dn"):
        td = [fig[f"td_{d}_code{code}_ps"] for code in range(4)]
        assert all(b > a for a, b in zip(td, td[1:])), f"Td {d} not rising with the code: {td}"
