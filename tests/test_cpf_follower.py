#------------------------------------------------------------------------------
# test_cpf_follower.py  measurements of the dummy node bench
#------------------------------------------------------------------------------
import importlib.util
import pathlib

import numpy as np
import pytest

from meas import wave

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("cpf_follower", ROOT / "runs" / "cpf_follower.py")
cpf = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpf)


# ---- worst offset ----

def test_worst_offset_known_dip_and_sign():
    t = np.linspace(0, 10e-9, 10001)
    dmy = 0.6 + 2e-3 * np.sin(2 * np.pi * t / 1e-9)
    dmy[(t > 4.7e-9) & (t < 4.8e-9)] -= 8e-3                 # on the sine's trough: -10 mV
    off = cpf.worst_offset(t, dmy, 0.6, 1e-9, 9e-9)
    assert off == pytest.approx(-10e-3, abs=0.01e-3)
    assert cpf.worst_offset(t, 1.2 - dmy, 0.6, 1e-9, 9e-9) == pytest.approx(-off, abs=1e-9)


def test_worst_offset_ignores_outside_window():
    t = np.linspace(0, 10e-9, 1001)
    dmy = np.full_like(t, 0.4 + 1e-3)
    dmy[t < 2e-9] = 0.5                                      # start-up, outside the window
    assert cpf.worst_offset(t, dmy, 0.4, 2.5e-9, 9e-9) == pytest.approx(1e-3)


def test_worst_offset_refuses_bad_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        cpf.worst_offset(t, t[:-1], 0.5, 0, 1e-9)
    with pytest.raises(ValueError):
        cpf.worst_offset(t, np.full_like(t, np.nan), 0.5, 0, 1e-9)
    with pytest.raises(ValueError):
        cpf.worst_offset(t, t, 0.5, 0, 2e-9)
    with pytest.raises(ValueError):
        cpf.worst_offset(t[::-1], t, 0.5, 0, 1e-9)


# ---- supply current and worst point ----

def test_mean_current_of_known_pulse():
    t = np.linspace(0, 2e-9, 2001)
    i = np.where((t >= 0.5e-9) & (t < 1.0e-9), -200e-6, -100e-6)
    assert cpf.mean_current(t, i, 0, 2e-9) == pytest.approx(-125e-6, rel=1e-3)
    with pytest.raises(ValueError):
        cpf.mean_current(t, i, 1e-9, 3e-9)


def test_worst_point_both_orders():
    assert cpf.worst_point({"a": 2.0, "b": -7.0}) == ("b", -7.0)
    assert cpf.worst_point({"b": -7.0, "a": 2.0}) == ("b", -7.0)
    assert cpf.worst_point({"a": 6.0, "b": -3.0}) == ("a", 6.0)
    with pytest.raises(ValueError):
        cpf.worst_point({})


def test_point_names():
    assert cpf.point_name("ss_hot", 0, 0.4) == "ss_hot_b0_0p4"
    assert cpf.point_name("ff_cold", 3, 1.25) == "ff_cold_b3_1p25"


# ---- waveform file to figures ----

def test_judge_from_file_and_garbled(tmp_path):
    t0, t1 = cpf.window()
    t = np.linspace(0, t1 + 0.1e-9, 500)
    dmy0 = np.full_like(t, 0.4 - 20e-3)
    dmy1 = np.full_like(t, 1.2 + 1e-3)
    f = tmp_path / "w.txt"
    rows = ["time v(xf0.dmy) i(vddf0) v(xf1.dmy) i(vddf1)"]
    rows += [f"{a:.6e} {b:.6e} {-150e-6:.6e} {c:.6e} {-120e-6:.6e}" for a, b, c in zip(t, dmy0, dmy1)]
    f.write_text("\n".join(rows) + "\n")
    saves = ["v(xf0.dmy)", "i(vddf0)", "v(xf1.dmy)", "i(vddf1)"]
    res = cpf.judge(wave.load(f, saves), saves, [0.4, 1.2])
    assert res[0][0] == 0.4 and res[0][1] == pytest.approx(-20.0, abs=1e-3)
    assert res[0][2] == pytest.approx(-20.0, abs=1e-3)
    assert res[0][3] == pytest.approx(150.0, rel=1e-6)
    assert res[1][1] == pytest.approx(1.0, abs=1e-3) and res[1][3] == pytest.approx(120.0, rel=1e-6)

    f.write_text("\n".join(rows[:5] + ["1e-9 0.4 nan 1.2"] + rows[5:]) + "\n")
    with pytest.raises(wave.WaveError):
        wave.load(f, saves)
    f.write_text("\n".join(r.rsplit(" ", 2)[0] for r in rows) + "\n")
    with pytest.raises(wave.WaveError):
        wave.load(f, saves)


# ---- offsets at the clock edges ----

def test_edge_offsets_read_at_edges_not_between():
    t = np.linspace(0, 4e-9, 4001)
    dmy = 0.8 + 1e-3 * t / 1e-9                               # drifts 1 mV a ns
    dmy[(t > 1.1e-9) & (t < 1.2e-9)] -= 15e-3                 # hand-over dip between edges
    off = cpf.edge_offsets(t, dmy, 0.8, [1e-9, 2e-9, 3e-9])
    np.testing.assert_allclose(off, [1e-3, 2e-3, 3e-3], atol=1e-9)
    assert cpf.worst_of(off) == pytest.approx(3e-3)
    assert cpf.worst_of(-off) == pytest.approx(-3e-3)
    with pytest.raises(ValueError):
        cpf.edge_offsets(t, dmy, 0.8, [5e-9])
    with pytest.raises(ValueError):
        cpf.edge_offsets(t, dmy, 0.8, [])


def test_worst_of_both_orders_and_empty():
    assert cpf.worst_of([2.0, -7.0]) == -7.0
    assert cpf.worst_of([-7.0, 2.0]) == -7.0
    assert cpf.worst_of([6.0, -3.0]) == 6.0
    with pytest.raises(ValueError):
        cpf.worst_of([])
    with pytest.raises(ValueError):
        cpf.worst_of([1.0, np.nan])
