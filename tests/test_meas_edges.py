# ------------------------------------------------------------------------------
# test_meas_edges.py  crossings with hysteresis and edge-train periods
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas.edges import crossings, period  # noqa: E402

T = 1 / 600e6
VDD = 1.8
RAMP = 80e-12


def clock(rises, falls, t_end, step=7e-12, extra=()):
    """Return (t, v) of a 0 / 1.8 V clock of 80 ps ramps centred on the given times, with extra
    (time, volts) corners."""
    pts = [(0.0, 0.0)]
    for t, v0, v1 in sorted([(r, 0, VDD) for r in rises] + [(f, VDD, 0) for f in falls]):
        pts += [(t - RAMP / 2, v0), (t + RAMP / 2, v1)]
    pts += list(extra)
    pts.sort()
    pts.append((t_end, pts[-1][1]))
    ct, cv = np.array(pts).T
    tt = np.union1d(np.arange(0, t_end, step), ct)
    return tt, np.interp(tt, ct, cv)


def jittered(n, start, amp=3e-12, seed=1):
    rng = np.random.default_rng(seed)
    return start + np.arange(n) * T + rng.uniform(-amp, amp, n)


def test_rising_and_falling_times_exact():
    rises = jittered(20, 0.5e-9)
    falls = jittered(20, 0.5e-9 + 0.48 * T, seed=2)
    t, v = clock(rises, falls, 21 * T)
    np.testing.assert_allclose(crossings(t, v, VDD / 2), rises, rtol=0, atol=1e-18)
    np.testing.assert_allclose(crossings(t, v, VDD / 2, rising=False), falls, rtol=0, atol=1e-18)


def test_level_off_middle_moves_crossing_along_the_ramp():
    rises = 0.5e-9 + np.arange(5) * T
    t, v = clock(rises, rises + T / 2, 6 * T)
    # 1.35 V is three quarters up an 80 ps ramp, 20 ps from the mid-point
    np.testing.assert_allclose(crossings(t, v, 1.35), rises + 20e-12, rtol=0, atol=1e-18)
    np.testing.assert_allclose(crossings(t, v, 1.35, rising=False), rises + T / 2 - 20e-12,
                               rtol=0, atol=1e-18)


def test_glitches_are_ignored_with_hysteresis():
    rises = 0.5e-9 + np.arange(6) * T
    falls = rises + T / 2
    a, b = rises[1] + 0.7 * T, rises[3] + 0.2 * T
    # a glitch while low (past the level, short of level + hyst) and a dip while high
    glitches = [(a, 0.0), (a + 20e-12, 0.97), (a + 40e-12, 0.0),
                (b, VDD), (b + 20e-12, 0.83), (b + 40e-12, VDD)]
    t, v = clock(rises, falls, 7 * T, extra=glitches)
    np.testing.assert_allclose(crossings(t, v, VDD / 2), rises, rtol=0, atol=1e-18)
    np.testing.assert_allclose(crossings(t, v, VDD / 2, rising=False), falls, rtol=0, atol=1e-18)
    # without hysteresis each glitch is one more edge of each kind
    assert crossings(t, v, VDD / 2, hyst=0).size == rises.size + 2
    assert crossings(t, v, VDD / 2, rising=False, hyst=0).size == falls.size + 2


def test_ringing_edge_counts_once_at_its_last_crossing():
    # up through 0.9 V to 0.95 V, back to 0.85 V (inside the band), then up to 1.8 V
    t = np.array([0, 0.5, 0.6, 0.7, 0.96, 1.04, 2.0]) * 1e-9
    v = np.array([0, 0, 0.95, 0.85, 0.85, VDD, VDD])
    got = crossings(t, v, VDD / 2)
    assert got.size == 1
    # last upward crossing of 0.9 V: between 0.96 ns (0.85 V) and 1.04 ns (1.8 V)
    assert got[0] == pytest.approx(0.96e-9 + 0.05 / 0.95 * 0.08e-9, abs=1e-20)


def test_edge_before_data_is_not_counted():
    # starts high, so the first rising edge needs a low first
    rises = 0.5e-9 + np.arange(1, 5) * T
    t, v = clock(rises, rises - T / 2, 5 * T)
    v[t < rises[0] - T / 2 - RAMP] = VDD
    np.testing.assert_allclose(crossings(t, v, VDD / 2), rises, rtol=0, atol=1e-18)
    assert crossings(t, v, VDD / 2, rising=False).size == rises.size


def test_no_edges_and_bad_input():
    t = np.linspace(0, 1e-9, 50)
    assert crossings(t, np.full(50, 0.2), 0.9).size == 0
    with pytest.raises(ValueError):
        crossings(t, np.zeros(49), 0.9)
    with pytest.raises(ValueError):
        crossings(t, np.zeros(50), 0.9, hyst=-0.1)


def test_period():
    edges = 3.3e-6 + np.arange(40) * T
    assert period(edges) == pytest.approx(T, rel=1e-12)
    # jitter symmetric about the middle edge does not move the fitted period
    edges[::2] += 2e-12
    edges[1::2] -= 2e-12
    assert period(edges[:-1]) == pytest.approx(T, rel=1e-9)
    with pytest.raises(ValueError):
        period([1e-9])
