# ------------------------------------------------------------------------------
# test_meas_loop.py  whole-loop figures on signals with known answers
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas.loop import (NotSettled, coarse_charge, dj_pp, overshoot_pct, phase_error,  # noqa: E402
                       power, settle_cycles, static_error, tie, tie_pp)

T = 1 / 600e6
PS = 1e-12
T_START = 2.345e-6  # edges late in a run, as the bench sees them


def approach(n=200, e0=-400 * PS, final=5 * PS, r=0.85):
    """First-order approach: e_k = final + (e0 - final) r^k (|e_k - final| <= 10 ps from k = 23)."""
    return final + (e0 - final) * r ** np.arange(n)


# ---- phase_error ----

def test_phase_error_recovers_known_series_and_sign():
    e = approach(100)
    t0 = T_START + np.arange(101) * T
    t360 = t0[1:] + e  # each clk360 edge near the next clk0 edge
    got = phase_error(t0, t360, T)
    np.testing.assert_allclose(got, e, rtol=0, atol=1e-18)
    assert got[0] < 0 < got[-1]  # short delay first (feedback early), then late


def test_phase_error_swapped_clocks_flip_sign():
    e = approach(100)
    t0 = T_START + np.arange(1, 101) * T
    t360 = t0 + e
    np.testing.assert_allclose(phase_error(t360, t0, T), -e, rtol=0, atol=1e-18)


def test_phase_error_preset_90_degrees_short_is_minus_quarter_period():
    t0 = T_START + np.arange(20) * T
    got = phase_error(t0, t0[:-1] + 0.75 * T, T)  # line delay 3T/4
    assert got.size == 19
    np.testing.assert_allclose(got, -T / 4, rtol=0, atol=1e-18)
    # a line 90 degrees long: +T/4
    got = phase_error(t0, t0[:-1] + 1.25 * T, T)
    np.testing.assert_allclose(got, T / 4, rtol=0, atol=1e-18)


def test_phase_error_half_period_is_positive():
    tb = 2.0 ** -29  # 1.86 ns, so that every edge time and difference is exact: a true tie
    t0 = np.arange(10) * tb
    np.testing.assert_array_equal(phase_error(t0, t0[:-2] + 1.5 * tb, tb), tb / 2)


def test_phase_error_drops_edges_without_reference_and_catches_gaps():
    t0 = T_START + np.arange(10) * T
    t360 = np.concatenate(([t0[0] - 0.8 * T], t0[1:] + 3 * PS, [t0[-1] + 0.9 * T]))
    got = phase_error(t0, t360, T)
    assert got.size == 9
    np.testing.assert_allclose(got, 3 * PS, rtol=0, atol=1e-18)
    with pytest.raises(ValueError, match="no clk0 edge"):
        phase_error(np.delete(t0, 5), t360, T)


# ---- settle_cycles, overshoot_pct, static_error ----

def test_settle_of_plain_approach():
    e = approach()
    assert settle_cycles(e) == 23  # 405 ps * 0.85^23 = 9.6 ps; 0.85^22 gives 11.3 ps
    assert settle_cycles(e, tol=20 * PS) == 19  # 405 * 0.85^19 = 18.9 ps; ^18 = 22.3 ps
    assert overshoot_pct(e) == pytest.approx(0, abs=1e-6)


def test_overshoot_and_settle_with_one_overshoot():
    e = approach()
    e[30] = 5 * PS + 40.5 * PS  # 10 % of the 405 ps step, past the final value
    assert overshoot_pct(e) == pytest.approx(10.0, rel=1e-9)
    assert settle_cycles(e) == 31
    assert static_error(e) == pytest.approx(5 * PS, rel=1e-9)


def test_overshoot_from_above_is_mirrored():
    e = -approach()
    e[30] = -5 * PS - 40.5 * PS
    assert overshoot_pct(e) == pytest.approx(10.0, rel=1e-9)
    assert settle_cycles(e) == 31
    assert static_error(e) == pytest.approx(-5 * PS, rel=1e-9)


def test_excursion_back_toward_start_is_no_overshoot():
    e = approach()
    e[30] = 5 * PS - 40.5 * PS  # below the final value, on the side the run came from
    assert overshoot_pct(e) == pytest.approx(0, abs=1e-6)
    assert settle_cycles(e) == 31


def test_static_error_is_mean_of_final_window():
    e = approach()
    e[-48:] = 5 * PS + np.tile([2 * PS, -2 * PS], 24)
    e[-49] = 50 * PS  # just outside the window: must not count
    assert static_error(e) == pytest.approx(5 * PS, abs=1e-20)
    assert static_error(e, final_window=2) == pytest.approx(5 * PS, abs=1e-20)
    with pytest.raises(ValueError):
        static_error(e[:47])


def test_never_settles_raises():
    e = approach()
    e[-48:] += np.tile([20 * PS, -20 * PS], 24)  # ringing +-20 ps to the end
    with pytest.raises(NotSettled):
        settle_cycles(e)
    e = approach()
    e[-10] += 15 * PS  # one excursion inside the final window
    with pytest.raises(NotSettled):
        settle_cycles(e)
    e = approach()
    e[-49] += 15 * PS  # the same just before the window: settled at the window's start
    assert settle_cycles(e) == e.size - 48


def test_overshoot_needs_a_step():
    with pytest.raises(ValueError):
        overshoot_pct(np.full(60, 5 * PS))


# ---- tie, tie_pp, dj_pp ----

def sine_tie_edges(pp, n=47, cycle=12, start=T_START, phase=0.0):
    """n edges of period T with a sinusoidal TIE of the given p-p, a crest on the middle edge."""
    m = np.arange(n) - (n - 1) // 2
    return start + np.arange(n) * T + pp / 2 * np.cos(2 * np.pi * m / cycle + phase)


def test_tie_pp_of_sinusoidal_tie():
    assert tie_pp(sine_tie_edges(6 * PS), T) == pytest.approx(6 * PS, abs=1e-3 * PS)
    t = tie(sine_tie_edges(6 * PS), T)
    assert abs(t.mean()) < 1e-20 and t.argmax() == 23


def test_tie_of_a_linear_drift_is_the_drift():
    # clk90 drifting 10 ps over the 48-cycle window: no slope is fitted away
    k = np.arange(48)
    rises = T_START + k * T + 10 * PS * k / 47
    falls = rises + 0.5 * T
    assert dj_pp(rises, falls, T) == pytest.approx(10 * PS, abs=1e-3 * PS)
    assert dj_pp(falls, rises - 20 * PS * k / 47, T) == pytest.approx(10 * PS, abs=1e-3 * PS)
    t = tie(rises, T)
    assert t[0] == pytest.approx(-5 * PS, abs=1e-3 * PS)     # early first, late last
    assert t[-1] == pytest.approx(5 * PS, abs=1e-3 * PS)


def test_tie_sees_a_frequency_error():
    edges = T_START + np.arange(48) * T * (1 + 1e-4)
    assert tie_pp(edges, T) == pytest.approx(47 * T * 1e-4, rel=1e-6)  # 7.83 ps


def test_tie_refuses_missing_edges_and_short_trains():
    edges = T_START + np.arange(48) * T
    with pytest.raises(ValueError, match="missing"):
        tie(np.delete(edges, 20), T)
    with pytest.raises(ValueError, match="missing"):
        tie(np.sort(np.append(edges, edges[10] + T / 3)), T)
    with pytest.raises(ValueError, match="three"):
        tie(edges[:2], T)
    with pytest.raises(ValueError):
        tie(edges, 0.0)


def test_dj_of_48_percent_duty_clock_is_zero():
    rises = T_START + np.arange(48) * T
    falls = rises + 0.48 * T
    assert dj_pp(rises, falls, T) == pytest.approx(0, abs=0.01 * PS)
    # pooling both edge types would count the 2 % duty error (33 ps) as jitter (R10)
    assert tie_pp(np.sort(np.concatenate((rises, falls))), T / 2) > 30 * PS


def test_dj_picks_the_worse_edge_type_in_both_orders():
    rises = sine_tie_edges(6 * PS)
    falls = sine_tie_edges(3 * PS, start=T_START + 0.5 * T)
    assert dj_pp(rises, falls, T) == pytest.approx(6 * PS, abs=1e-3 * PS)
    assert dj_pp(falls, rises, T) == pytest.approx(6 * PS, abs=1e-3 * PS)
    falls = sine_tie_edges(7 * PS, start=T_START + 0.48 * T)
    assert dj_pp(rises, falls, T) == pytest.approx(7 * PS, abs=1e-3 * PS)
    assert dj_pp(falls, rises, T) == pytest.approx(7 * PS, abs=1e-3 * PS)


# ---- power ----

def triangle_current(periods=20, period=1e-9, peak=2e-3):
    """ngspice-signed supply current: -(0 to 2 mA triangle), mean -1 mA, on an uneven time grid."""
    corners = np.arange(2 * periods + 1) * period / 2
    level = np.where(np.arange(corners.size) % 2, peak, 0.0)
    rng = np.random.default_rng(3)
    t = np.union1d(corners, rng.uniform(0, corners[-1], 3000))
    return t, -np.interp(t, corners, level)


def test_power_of_triangle_current():
    t, i = triangle_current()
    # ten whole periods starting a quarter period in (mid-ramp, between samples)
    assert power(t, 1.8, i, 0.25e-9, 10.25e-9) == pytest.approx(1.8e-3, rel=1e-12)
    v = np.full(t.size, 1.71)
    assert power(t, v, i, 0.25e-9, 10.25e-9) == pytest.approx(1.71e-3, rel=1e-12)
    # first half of a rising ramp: mean current 0.5 mA
    assert power(t, 1.8, i, 0, 0.25e-9) == pytest.approx(0.9e-3, rel=1e-12)
    # a source that absorbs current has negative power
    assert power(t, 1.8, -i, 0.25e-9, 10.25e-9) == pytest.approx(-1.8e-3, rel=1e-12)


def test_power_window_outside_data_or_empty_raises():
    t, i = triangle_current()
    for start, stop in [(-1e-9, 5e-9), (1e-9, 21e-9), (5e-9, 5e-9), (6e-9, 5e-9)]:
        with pytest.raises(ValueError, match="window"):
            power(t, 1.8, i, start, stop)


# ---- coarse_charge ----

def test_coarse_charge_per_cycle():
    # cycles from t_start: 0 quiet, 1 an UP pulse, 2 a DN pulse,
    # 3 an UP pulse running over into 4, 5 quiet
    t_start = 1e-9

    def pulse(at, amp):  # trapezoid: 5 ps edges, 20 ps flat, area amp * 25 ps
        return [(at, 0), (at + 5 * PS, amp), (at + 25 * PS, amp), (at + 30 * PS, 0)]

    pts = [(0, 0)] + pulse(t_start + 1.3 * T, 100e-6) + pulse(t_start + 2.5 * T, -100e-6) \
        + pulse(t_start + 4 * T - 15 * PS, 100e-6) + [(t_start + 6.5 * T, 0)]
    ct, ci = np.array(pts).T
    t = np.union1d(ct, np.arange(0, ct[-1], 11 * PS))
    q = coarse_charge(t, np.interp(t, ct, ci), T, t_start)
    assert q.size == 6
    want = np.array([0, 2.5, -2.5, 1.25, 1.25, 0]) * 1e-15
    np.testing.assert_allclose(q, want, rtol=0, atol=1e-24)
    assert coarse_charge(t, np.interp(t, ct, ci), T, t_start, t_start + 3.5 * T).size == 3


def test_coarse_charge_in_lock_is_zero_and_bad_window_raises():
    t = np.linspace(0, 20 * T, 4001)
    np.testing.assert_array_equal(coarse_charge(t, np.zeros_like(t), T, 2 * T), np.zeros(18))
    with pytest.raises(ValueError):
        coarse_charge(t, np.zeros_like(t), T, 19.5 * T)
    with pytest.raises(ValueError):
        coarse_charge(t, np.zeros_like(t), T, -T)
