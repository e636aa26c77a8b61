#------------------------------------------------------------------------------
# test_pump_benches.py  measurements of the pump benches
#------------------------------------------------------------------------------
import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def bench(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "runs" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


ramp = bench("pump_ramp")
cpc = bench("cpc_enable")
gain = bench("pump_gain")
r7 = bench("r7_leakage")
from runs import pumpdeck  # noqa: E402


# ---- pump_ramp ----

def test_cycle_mean_of_known_steps():
    t = np.linspace(0, 4e-9, 4001)
    y = np.where(t < 2e-9, 1.0, 3.0)
    m = ramp.cycle_mean(t, y, 0.0, 1e-9, 4)
    np.testing.assert_allclose(m, [1, 1, 3, 3], atol=2e-3)


def test_cycle_mean_ramp_and_offset_start():
    t = np.linspace(0, 3e-9, 301)
    m = ramp.cycle_mean(t, t * 1e9, 0.5e-9, 1e-9, 2)
    np.testing.assert_allclose(m, [1.0, 2.0], atol=1e-9)


def test_cycle_mean_refuses_bad_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        ramp.cycle_mean(t, t, 0, 1e-9, 2)
    with pytest.raises(ValueError):
        ramp.cycle_mean(t[::-1], t, 0, 1e-10, 2)
    with pytest.raises(ValueError):
        ramp.cycle_mean(t, np.full_like(t, np.nan), 0, 1e-10, 2)


def test_mismatch_sign_and_scale():
    mm = ramp.mismatch_pct([102e-6, 98e-6], [100e-6, 100e-6])
    np.testing.assert_allclose(mm, [2.0, -2.0])
    np.testing.assert_allclose(ramp.mismatch_pct([-51e-6], [50e-6]), [2.0])
    with pytest.raises(ValueError):
        ramp.mismatch_pct([1e-6], [0.0])


def test_recovery_counts_from_the_first_cycle():
    mm = [0, 0, 5, 3, 2, 0.5, 0.2, -0.9, 0.1]
    assert ramp.recovery_cycle(mm, 2, 1.0) == 3
    assert ramp.recovery_cycle(mm, 5, 1.0) == 0
    assert ramp.recovery_cycle([0, 3, 0.5, -2], 1, 1.0) is None
    with pytest.raises(ValueError):
        ramp.recovery_cycle(mm, 9, 1.0)


# ---- cpc_enable ----

def test_charge_of_a_rectangle_and_window():
    t = np.linspace(0, 1e-9, 1001)
    i = np.where((t >= 0.2e-9) & (t < 0.4e-9), 100e-6, 0.0)
    assert cpc.charge(t, i, 0, 1e-9) == pytest.approx(20e-15, rel=1e-2)
    assert cpc.charge(t, i, 0.3e-9, 1e-9) == pytest.approx(10e-15, rel=2e-2)
    with pytest.raises(ValueError):
        cpc.charge(t, i, 0.5e-9, 2e-9)


def test_pulse_widths_known_and_missing():
    t = np.linspace(0, 4e-9, 4001)
    v = np.zeros_like(t)
    v[(t > 0.5e-9) & (t < 0.7e-9)] = 1.8
    v[(t > 2.5e-9) & (t < 2.8e-9)] = 1.8
    w = cpc.pulse_widths(t, v, 0.9, [0.0, 2.0e-9])
    np.testing.assert_allclose(w, [0.2e-9, 0.3e-9], atol=2e-12)
    with pytest.raises(ValueError):
        cpc.pulse_widths(t, v, 0.9, [0.0, 1.0e-9, 2.0e-9])


# ---- pump_gain ----

def test_step_gains_known_line():
    vctl = [1.2, 1.1, 1.0]
    delays = [1.0e-9, 1.2e-9, 1.5e-9]
    mid, kdl, cap, g = gain.step_gains(delays, vctl, 250e-15)
    np.testing.assert_allclose(mid, [1.15, 1.05])
    np.testing.assert_allclose(kdl, [-2e-9, -3e-9])
    np.testing.assert_allclose(cap, [2.5e-12, 2.5e-12])
    np.testing.assert_allclose(g * 1e-3, [0.8, 1.2])        # ps/fC


def test_step_gains_refuses_rising_vctl_and_short_input():
    with pytest.raises(ValueError):
        gain.step_gains([1e-9, 1.1e-9], [1.0, 1.1], 1e-13)
    with pytest.raises(ValueError):
        gain.step_gains([1e-9], [1.0], 1e-13)


# ---- r7_leakage ----

def test_r7_sweep_and_worst(tmp_path):
    f = tmp_path / "s.txt"
    f.write_text(" v-sweep i(vctl)\n 0.4 1e-10\n 0.9 -3e-10\n 1.4 2e-10\n 1.6 -9e-6\n")
    v, i = r7.sweep(f)
    leak_na, pct, i_f, v_worst = r7.figures({"ifine": 50e-6, "vh": 1.42}, v, i)
    assert v_worst == 0.9 and leak_na == pytest.approx(0.3)
    assert pct == pytest.approx(100 * 3e-10 / 50e-6)


def test_r7_sweep_refuses_garbled(tmp_path):
    f = tmp_path / "s.txt"
    f.write_text(" v-sweep i(vctl)\n 0.4 1e-10\n 0.5\n")
    with pytest.raises(ValueError):
        r7.sweep(f)
    f.write_text(" time i(vctl)\n 0.4 1e-10\n 0.5 1e-10\n")
    with pytest.raises(ValueError):
        r7.sweep(f)


# ---- pumpdeck ----

def test_bias_wired_by_port_name(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "rq_bias.spice").write_text(
        ".subckt rq_bias vdd vss ibp_a ibp_b v_hi\n+ v_x\n.ends\n")
    text = pumpdeck.bias("7", {"vdd": "vdd", "vss": "0", "ibp_b": "ib"}, root=tmp_path)
    first = text.splitlines()[0].split()
    assert first == ["Xb7", "vdd", "0", "ibp_a_7", "ib", "v_hi_7", "v_x_7", "rq_bias"]
    assert "XDibp_a_7 ibp_a_7 ibp_a_7 0 0" in text
    with pytest.raises(ValueError):
        pumpdeck.bias("7", {"vdd": "vdd"}, root=tmp_path)


def test_lock_points_band_choice_and_gain():
    # two bands, delay falling with vctl; v_g 1.0 V: band 0 reads 1.0 ns there, band 1 1.6 ns
    vctl = [1.2, 1.0, 0.8, 0.6]
    curves = {0: (vctl, [0.8e-9, 1.0e-9, 1.4e-9, 2.0e-9], [1.1, 0.9, 0.7], [1e3, 2e3, 3e3]),
              1: (vctl, [1.3e-9, 1.6e-9, 2.2e-9, 3.0e-9], [1.1, 0.9, 0.7], [4e3, 5e3, 6e3])}
    pts = gain.lock_points(curves, 1.0, [1 / 1.2e-9, 1 / 2.0e-9, 1 / 0.9e-9], delta=40e-12)
    f, band, v, g = pts[0]
    assert band == 0 and v == pytest.approx(0.9) and g == pytest.approx(2e3)
    f, band, v, g = pts[1]
    assert band == 1 and v == pytest.approx(1.0 - 0.2 * 0.4 / 0.6)
    assert g == pytest.approx(5e3 + (0.9 - v) / 0.2 * 1e3)
    assert pts[2][1] is None                     # band 0 already late: no band


def test_run_deck_fails_without_data_or_marker(tmp_path):
    deck = "* empty deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho run end\n.endc\n.end\n"
    wr = tmp_path / "never.txt"
    with pytest.raises(SystemExit, match="see .*t1.log"):
        pumpdeck.run_deck("pump_test", "t1", deck, tmp_path, wr, marker="run end")
    wr.write_text("x\n")
    with pytest.raises(SystemExit):
        pumpdeck.run_deck("pump_test", "t2", deck, tmp_path, wr, marker="other marker")
    assert "run end" in pumpdeck.run_deck("pump_test", "t3", deck, tmp_path, wr, marker="run end")
