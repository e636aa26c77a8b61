#------------------------------------------------------------------------------
# test_fine_charge.py  measurements of the fine-charge bench
#------------------------------------------------------------------------------
import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("fine_charge", ROOT / "runs" / "fine_charge.py")
fc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fc)

T = fc.T


# ---- charge per cycle ----

def pulses(widths, amp=81e-6, t0=1e-9, offset=0.2e-9, step=1e-12):
    """A current pulse of each width (s, signed) a cycle, starting `offset` after each edge."""
    n = len(widths)
    t = np.arange(0, t0 + (n + 1) * T, step)
    i = np.zeros_like(t)
    for k, w in enumerate(widths):
        a = t0 + k * T + offset
        i[(t >= a) & (t < a + abs(w))] = np.sign(w) * amp
    return t, i, t0 + T * np.arange(n)


def test_charge_of_known_pulses():
    t, i, e = pulses([100e-12, -50e-12, 0.0])
    q = fc.cycle_charge(t, i, e, T)
    np.testing.assert_allclose(q, [8.1e-15, -4.05e-15, 0.0], atol=0.05e-15)


def test_charge_window_starts_a_third_ahead():
    # a pulse 0.65 ns ahead of its edge falls in the cycle before, 0.5 ns ahead in its own
    t, i, e = pulses([0.0, 50e-12], offset=-0.65e-9)
    np.testing.assert_allclose(fc.cycle_charge(t, i, e, T), [4.05e-15, 0.0], atol=0.05e-15)
    t, i, e = pulses([0.0, 50e-12], offset=-0.5e-9)
    np.testing.assert_allclose(fc.cycle_charge(t, i, e, T), [0.0, 4.05e-15], atol=0.05e-15)


def test_charge_refuses_bad_input():
    t, i, e = pulses([100e-12])
    with pytest.raises(ValueError):
        fc.cycle_charge(t, i, e + 10e-9, T)
    with pytest.raises(ValueError):
        fc.cycle_charge(t[::-1], i, e, T)
    with pytest.raises(ValueError):
        fc.cycle_charge(t, np.full_like(i, np.nan), e, T)
    with pytest.raises(ValueError):
        fc.cycle_charge(t, i[:-1], e, T)
    with pytest.raises(ValueError):
        fc.cycle_charge(t, i, [], T)


# ---- slope ----

def test_slope_of_a_known_law():
    err = np.array(fc.ERRORS_PS) * 1e-12
    q = 81e-6 * err + 0.3e-15 + 13.6e-15 * (np.abs(err) > 50e-12)
    a, b = fc.slope(err, q)
    assert a == pytest.approx(81e-6, rel=1e-6)
    assert b == pytest.approx(0.3e-15, abs=1e-20)


def test_slope_keeps_its_sign():
    err = np.linspace(-30e-12, 30e-12, 31)
    a, _ = fc.slope(err, -160e-6 * err)
    assert a == pytest.approx(-160e-6, rel=1e-6)


def test_slope_needs_both_sides():
    err = np.linspace(0, 30e-12, 16)
    with pytest.raises(ValueError):
        fc.slope(err, 81e-6 * err)
    with pytest.raises(ValueError):
        fc.slope([1e-12, -1e-12], [0.0])
    with pytest.raises(ValueError):
        fc.slope([-2e-12, -1e-12, 1e-12, np.nan], [0.0, 0.0, 0.0, 0.0])


# ---- pass rule ----

def test_judge_passes_and_fails_at_the_limits():
    assert fc.judge(1.0, {0.4: 0.2e-15, 1.2: -0.2e-15}) == []
    assert fc.judge(2.0, {0.9: 0.0})
    assert fc.judge(0.5, {0.9: 0.0})
    bad = fc.judge(1.0, {0.4: 0.1e-15, 1.2: -0.3e-15})
    assert len(bad) == 1 and "1.20 V" in bad[0]


def test_judge_refuses_missing_or_garbled():
    with pytest.raises(ValueError):
        fc.judge(1.0, {})
    with pytest.raises(ValueError):
        fc.judge(float("nan"), {0.9: 0.0})
    with pytest.raises(ValueError):
        fc.judge(1.0, {0.9: float("nan")})


# ---- DC currents from the log ----

def test_dc_currents_sign_and_count():
    log = "i(vu) = 8.1e-05\ni(vd) = -8.2e-05\ni(vu) = 7.0e-05\ni(vd) = -7.1e-05\n"
    dc = fc._log_dc(log, [0.4, 0.5])
    assert dc[0.4] == pytest.approx((8.1e-05, 8.2e-05))
    assert dc[0.5] == pytest.approx((7.0e-05, 7.1e-05))
    with pytest.raises(SystemExit):
        fc._log_dc(log, [0.4, 0.5, 0.6])
    with pytest.raises(SystemExit):
        fc._log_dc("no currents here", [0.4])
