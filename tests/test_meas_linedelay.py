#------------------------------------------------------------------------------
# test_meas_linedelay.py  line delay stage by stage: known answers
#------------------------------------------------------------------------------
import numpy as np
import pytest

from meas.linedelay import LineDelayError, line_delay

T = 1 / 600e6
VDD = 1.8
RAMP = 80e-12
STEP = 5e-12
N = 16
T_SETTLE = 6 * T
START = 0.3e-9


def tap(t, first, ncyc=N, drop=(), duty=0.5):
    """A 50 % clock whose rising mid-points are first + k T, k < ncyc, less the pulses in drop."""
    v = np.zeros_like(t)
    for k in range(ncyc):
        if k in drop:
            continue
        r = first + k * T
        f = r + duty * T
        up = np.clip((t - r) / RAMP + 0.5, 0, 1)
        down = np.clip((t - f) / RAMP + 0.5, 0, 1)
        v += VDD * (up - down)
    return v


def line(stages, drop=None, t_end=None):
    """Five taps, each stages[k] after the tap before; drop = {tap index: pulses swallowed}."""
    t_end = t_end or START + (N + 1) * T
    t = np.arange(0, t_end, STEP)
    at = np.concatenate([[START], START + np.cumsum(stages)])
    drop = drop or {}
    return t, [tap(t, a, drop=drop.get(k, ())) for k, a in enumerate(at)]


def test_known_stage_delays():
    t, taps = line([300e-12] * 4)
    r = line_delay(t, taps, VDD / 2, T_SETTLE)
    assert r.complete
    np.testing.assert_allclose(r.stages, [300e-12] * 4, atol=0.2e-12)
    assert r.total == pytest.approx(1200e-12, abs=0.5e-12)
    assert len(set(r.counts)) == 1 and r.counts[0] >= 8


def test_line_longer_than_a_period_is_not_a_period_off():
    # 4 x 420 ps = 1.68 ns > T: the k-th t0 edge must not meet the k-th t360 edge
    t, taps = line([420e-12] * 4)
    r = line_delay(t, taps, VDD / 2, T_SETTLE)
    assert r.complete
    assert r.total == pytest.approx(1680e-12, abs=0.5e-12)


def test_dropped_first_pulse_at_a_later_tap():
    # the first two pulses die in S3 and S4 (before t_settle): the delay is still 1.68 ns
    t, taps = line([420e-12] * 4, drop={3: (0,), 4: (0, 1)})
    r = line_delay(t, taps, VDD / 2, T_SETTLE)
    assert r.complete
    np.testing.assert_allclose(r.stages, [420e-12] * 4, atol=0.2e-12)
    assert r.total == pytest.approx(1680e-12, abs=0.5e-12)


def test_pulse_swallowed_after_settling_is_incomplete():
    t, taps = line([300e-12] * 4, drop={2: (10,), 3: (10,), 4: (10,)})
    r = line_delay(t, taps, VDD / 2, T_SETTLE)
    assert not r.complete
    assert r.counts[1] == r.counts[0] and r.counts[2] == r.counts[0] - 1


def test_dead_tail_of_the_line_is_incomplete():
    t, taps = line([300e-12] * 4, drop={3: range(N), 4: range(N)})
    r = line_delay(t, taps, VDD / 2, T_SETTLE)
    assert not r.complete
    assert r.counts[3] == 0 and r.counts[0] > 0
    assert np.isnan(r.total)


def test_added_edge_is_incomplete():
    t, taps = line([300e-12] * 4)
    glitch = START + 900e-12 + 10.6 * T
    taps[3] = taps[3] + VDD * np.clip(1 - np.abs(t - glitch) / 60e-12, 0, 1)
    r = line_delay(t, taps, VDD / 2, T_SETTLE)
    assert not r.complete


def test_unequal_stages_both_orders():
    a = [250e-12, 310e-12, 360e-12, 400e-12]
    for stages in (a, a[::-1]):
        t, taps = line(stages)
        r = line_delay(t, taps, VDD / 2, T_SETTLE)
        assert r.complete
        np.testing.assert_allclose(r.stages, stages, atol=0.2e-12)
        assert r.total == pytest.approx(sum(a), abs=0.5e-12)


def test_swapped_taps_show():
    t, taps = line([300e-12] * 4)
    taps[1], taps[2] = taps[2], taps[1]
    r = line_delay(t, taps, VDD / 2, T_SETTLE)
    np.testing.assert_allclose(r.stages[:3], [600e-12, T - 300e-12, 600e-12], atol=0.3e-12)


def test_wrong_sign_shows():
    # a tap 300 ps early reads T - 300 ps late, never 300 ps
    t, taps = line([300e-12] * 4)
    taps[1] = tap(t, START - 300e-12)
    r = line_delay(t, taps, VDD / 2, T_SETTLE)
    assert r.stages[0] == pytest.approx(T - 300e-12, abs=0.3e-12)


def test_cycle_in_flight_at_the_end_is_not_a_loss():
    # data end between the last t0 edge and its arrival at t360
    t, taps = line([400e-12] * 4, t_end=START + (N - 1) * T + 900e-12)
    r = line_delay(t, taps, VDD / 2, T_SETTLE)
    assert r.complete
    assert r.total == pytest.approx(1600e-12, abs=0.5e-12)


def test_missing_tap_raises():
    t, taps = line([300e-12] * 4)
    with pytest.raises(LineDelayError):
        line_delay(t, taps[:4], VDD / 2, T_SETTLE)
    with pytest.raises(LineDelayError):
        line_delay(t, taps[:2] + [None] + taps[3:], VDD / 2, T_SETTLE)


def test_empty_and_garbled_raise():
    t, taps = line([300e-12] * 4)
    with pytest.raises(LineDelayError):
        line_delay([], [[]] * 5, VDD / 2, 0.0)
    bad = [x.copy() for x in taps]
    bad[2][100] = np.nan
    with pytest.raises(LineDelayError):
        line_delay(t, bad, VDD / 2, T_SETTLE)
    with pytest.raises(LineDelayError):
        line_delay(t, [taps[0][:-5]] + taps[1:], VDD / 2, T_SETTLE)
    with pytest.raises(LineDelayError):
        line_delay(t[::-1], taps, VDD / 2, T_SETTLE)
    with pytest.raises(LineDelayError):
        line_delay(t, [np.zeros_like(t)] + taps[1:], VDD / 2, T_SETTLE)
    with pytest.raises(LineDelayError):
        line_delay(t, taps, VDD / 2, 2 * t[-1])
