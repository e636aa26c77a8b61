# ------------------------------------------------------------------------------
# test_meas_integral.py  window integrals on signals with known answers
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas.integral import cumulative, window_integrals  # noqa: E402


def test_ramp_between_samples():
    t = np.array([0.0, 1.0, 3.0])
    y = np.array([0.0, 2.0, 2.0])
    # 1 over [0, 1], 0.25 over [0, 0.5], 1.75 over [0.5, 1.5], all exact
    assert cumulative(t, y, np.array([1.0, 0.5])) == pytest.approx([1.0, 0.25])
    assert window_integrals(t, y, [0.0, 0.5, 1.5]) == pytest.approx([0.25, 1.75])


def test_pulse_charge_and_its_sign():
    t = np.linspace(0, 2e-9, 2001)
    i = np.where((t > 0.5e-9) & (t < 0.7e-9), -100e-6, 0.0)
    q = window_integrals(t, i, [0.0, 1e-9, 2e-9])
    assert q[0] == pytest.approx(-20e-15, rel=1e-2)
    assert q[1] == 0.0


def test_unequal_windows_in_both_orders():
    t = np.linspace(0, 4, 401)
    y = np.where(t < 2, 1.0, 3.0)
    assert window_integrals(t, y, [0, 1, 3])[1] == pytest.approx(4.0, rel=1e-2)
    assert window_integrals(t, y, [1, 3, 4]) == pytest.approx([4.0, 3.0], rel=1e-2)


def test_refuses_garbled_input():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        window_integrals(t[::-1], t, [0, 1])
    with pytest.raises(ValueError):
        window_integrals(t, np.full_like(t, np.nan), [0, 1])
    with pytest.raises(ValueError):
        window_integrals(t, t[:-1], [0, 1])
    with pytest.raises(ValueError):
        window_integrals(t, t, [0.5, 0.2])
    with pytest.raises(ValueError):
        window_integrals(t, t, [0.5, 1.5])
    with pytest.raises(ValueError):
        window_integrals(t, t, [0.5])
    with pytest.raises(ValueError):
        window_integrals(t, t, [0.0, np.nan])
