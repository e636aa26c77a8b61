#------------------------------------------------------------------------------
# test_logic_bench.py  the logic bench's harness, runner and reset test
#------------------------------------------------------------------------------
import dataclasses
import importlib.util
import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
TB = ROOT / "benches" / "logic_tb"
sys.path.insert(0, str(TB))

import harness as hn  # noqa: E402
from model import Fit  # noqa: E402

PS = 1e-12


def _logic_module():
    spec = importlib.util.spec_from_file_location("rq_logic_bench",
                                                  ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ---- the search rule ----
def test_expected_band_nominal():
    fit = Fit.nominal()
    assert [hn.expected_band(fit, f) for f in (400e6, 550e6, 700e6)] == [2, 1, 0]


def test_expected_band_edges_of_late():
    # band 1 at v_g is 1390 ps: late from T - 40 ps < 1390 ps, i.e. above 699.3 MHz, until
    # 2 (T - 40 ps) > 1390 ps, i.e. below 1379 MHz
    fit = Fit.nominal()
    assert hn.expected_band(fit, 1 / 1435e-12) == 1
    assert hn.expected_band(fit, 1 / 1425e-12) == 0
    # band 0 late (903 ps at v_g): calibration cannot succeed
    assert hn.expected_band(fit, 1 / 930e-12) is None
    assert hn.expected_band(fit, 1 / 950e-12) == 0


def test_expected_band_none_late_is_band_3():
    assert hn.expected_band(Fit.nominal(), 300e6) == 3


# ---- catchers ----
def test_catchers_sticky_and_cleared():
    c = hn.Catchers()
    assert c.cycle(0, True, False) == (1, 0)
    assert c.cycle(0, False, False) == (1, 0)
    assert c.cycle(0, False, True) == (1, 1)
    assert c.cycle(1, True, True) == (0, 0)
    assert c.cycle(0, False, True) == (0, 1)


# ---- test fits ----
def test_window_limited_is_flat_outside():
    fit = hn.window_limited(Fit.nominal())
    for band in range(4):
        assert fit.delay(band, 0.1) == pytest.approx(fit.delay(band, 0.55))
        assert fit.delay(band, 1.7) == pytest.approx(fit.delay(band, 1.35))
        assert fit.delay(band, 0.95) == pytest.approx(Fit.nominal().delay(band, 0.95))


def test_narrow_fit_misses_350_and_800():
    fit = hn.narrow_fit()
    assert hn.expected_band(fit, 800e6) is None
    assert hn.expected_band(fit, 350e6) == 3
    assert fit.delay(3, 0.0) < 1 / 350e6 - 200 * PS
    assert hn.expected_band(fit, 550e6) == 1


def test_short_band_falls_short_by_more_and_less_than_td():
    period = 1 / 515e6
    for scale, beyond_td in ((0.75, True), (0.85, False)):
        fit = hn.short_band_fit(scale)
        assert hn.expected_band(fit, 515e6) == 1
        gap = period - fit.delay(1, 0.0)
        assert gap > 0
        assert (gap > max(fit.td)) is beyond_td
        assert fit.delay(2, fit.v_g) > period


def test_above_band0_is_past_td_and_within_the_release():
    fit = hn.window_limited(Fit.nominal())
    f_ref = hn.above_band0(fit)
    excess = fit.delay(0, fit.v_hi) - 1 / f_ref
    # 773 ps at the window's top, Td 68 ps at code 0, release 100 ps after clk0
    assert excess == pytest.approx(84 * PS, abs=0.01 * PS)
    assert fit.td[0] < excess < 100 * PS
    assert hn.expected_band(fit, f_ref) is None


def test_above_band0_loop_pushes_up():
    from model import Loop
    fit = hn.window_limited(Fit.nominal())
    loop = Loop(fit, hn.above_band0(fit), vctl=fit.v_hi)
    pulses = [loop.cycle(False, True, True, 0, 0) for _ in range(40)]
    assert all(p["upc"] and not p["dnc"] for p in pulses)
    assert loop.delay_s(0) == pytest.approx(fit.delay(0, fit.v_hi))


# ---- runner ----
def _run(args, cwd, env=None, timeout=120):
    return subprocess.run([sys.executable] + args, cwd=cwd, capture_output=True, text=True,
                          timeout=timeout, env=env)


def test_cold_start_known_answer(tmp_path):
    fit = tmp_path / "nominal.json"
    Fit.nominal().to_json(fit)
    r = _run([str(TB / "run.py"), "cold_start", "--fit", str(fit), "--fref", "400e6",
              "--work", str(tmp_path / "work")], tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    m = re.findall(r"^cold_start_us = ([0-9.eE+-]+)$", r.stdout, re.M)
    assert len(m) == 1, r.stdout
    # 75 clk_ctl cycles of 20 ns: 3 reset and straps, 1 idle, 8 settle, 8 preset, 32 search,
    # then acquisition and 16 quiet cycles with the synchroniser
    assert 1.2 < float(m[0]) < 1.8


def test_cold_start_garbled_fit_fails(tmp_path):
    fit = tmp_path / "bad.json"
    fit.write_text('{"corner": "tt", "vdd": ')
    r = _run([str(TB / "run.py"), "cold_start", "--fit", str(fit), "--work",
              str(tmp_path / "work")], tmp_path)
    assert r.returncode != 0
    assert "cold_start_us" not in r.stdout


def test_cold_start_missing_fit_fails(tmp_path):
    r = _run([str(TB / "run.py"), "cold_start", "--fit", str(tmp_path / "none.json"),
              "--work", str(tmp_path / "work")], tmp_path)
    assert r.returncode != 0


def test_fit_out_of_range_fails(tmp_path):
    fit = tmp_path / "neg.json"
    dataclasses.replace(Fit.nominal()).to_json(fit)
    fit.write_text(fit.read_text().replace('"v_g": 1.05', '"v_g": 2.5'))
    r = _run([str(TB / "run.py"), "cold_start", "--fit", str(fit), "--work",
              str(tmp_path / "work")], tmp_path)
    assert r.returncode != 0


# ---- the command bench ----
def test_logic_bench_without_environment_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = _run([str(ROOT / "benches" / "logic.py")], ROOT, env=env)
    assert r.returncode != 0
    assert "failures =" not in r.stdout


def test_reset_test_counts_and_fails_when_missing(tmp_path, monkeypatch):
    logic = _logic_module()
    assert logic.reset_test(tmp_path) == 0
    monkeypatch.setattr(logic, "RESET_TB", tmp_path / "none.sv")
    with pytest.raises(logic.rb.BenchError):
        logic.reset_test(tmp_path)


def test_reset_test_finds_a_register_without_reset(tmp_path, monkeypatch):
    logic = _logic_module()
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    for f in logic.RTL:
        (copy / "rtl" / f.name).write_text(f.read_text())
    patch = ROOT / "tests" / "cases" / "unreset_thr.patch"
    r = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True,
                       text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    monkeypatch.setattr(logic, "RTL", [copy / "rtl" / f.name for f in logic.RTL])
    assert logic.reset_test(tmp_path) > 0


def _suite_misses(tmp_path, monkeypatch, patch_name):
    """The bench's misses on a copy of the logic with a planted slip."""
    import run
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    for f in run.SOURCES:
        (copy / "rtl" / f.name).write_text(f.read_text())
    patch = ROOT / "tests" / "cases" / patch_name
    r = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True,
                       text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    monkeypatch.setattr(run, "SOURCES", [copy / "rtl" / f.name for f in run.SOURCES])
    out = run.run("suite", tmp_path / "work")
    return {(c[0], c[1]) for c in out["checks"] if not c[2]}


def test_bench_finds_lol_that_ignores_harmonics(tmp_path, monkeypatch):
    misses = _suite_misses(tmp_path, monkeypatch, "lol_ignores_harmonics.patch")
    assert ("clock returns at 800 MHz, PFDs paired at 2T",
            "lol from the harmonic samplers at 2T") in misses


def test_bench_finds_lol_that_waits_four_windows(tmp_path, monkeypatch):
    misses = _suite_misses(tmp_path, monkeypatch, "lol_waits_four_windows.patch")
    for corner in ("fit_tt", "fit_ss_hot", "fit_ff_cold"):
        assert (f"clock stops at 400 MHz, returns at 700 MHz, {corner}",
                "lol after the clock returns at 700 MHz") in misses


def test_bench_finds_a_step_between_windows(tmp_path, monkeypatch):
    misses = _suite_misses(tmp_path, monkeypatch, "step_reads_catchers.patch")
    assert ("pinned acquisition at band 0, input above its range",
            "no band step from band 0") in misses
