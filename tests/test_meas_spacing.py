# ------------------------------------------------------------------------------
# test_meas_spacing.py  tap spacing and duty measurements
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from meas import spacing as sp

T = 1 / 700e6


def taps(degrees, n=12, start=1e-9, jitter=None):
    """Rising edges of clk0..clk360 at the given phases (clk360 at 360 + its own offset)."""
    out = {}
    for name, deg in zip(sp.TAPS, degrees):
        e = start + deg / 360 * T + np.arange(n) * T
        if jitter is not None:
            e = e + jitter
        out[name] = e
    return out


# ---- spacing ----
def test_equal_quarters_give_zero():
    iv = sp.intervals(taps([0, 90, 180, 270, 360]), T, 0)
    errs = sp.spacing_errors_deg(iv, T)
    assert sp.worst_abs(errs.values()) == pytest.approx(0, abs=1e-9)


def test_one_late_tap_gives_its_offset_in_degrees():
    errs = sp.spacing_errors_deg(sp.intervals(taps([0, 90, 185, 270, 360]), T, 0), T)
    assert errs["clk90-clk180"] == pytest.approx(5.0)
    assert errs["clk180-clk270"] == pytest.approx(-5.0)
    assert errs["clk0-clk90"] == pytest.approx(0, abs=1e-9)
    assert sp.worst_abs(errs.values()) == pytest.approx(5.0)


def test_static_error_shows_in_the_lane_interval_only():
    # clk360 lands 10 ps late: the line is long, every stage a quarter of (T + 10 ps)
    late = 10e-12 / T * 360
    errs = sp.spacing_errors_deg(sp.intervals(
        taps([0, 90 + late / 4, 180 + late / 2, 270 + 3 * late / 4, 360 + late]), T, 0), T)
    assert errs["clk270-clk0"] == pytest.approx(-3 * late / 4)
    assert errs["clk270-clk360"] == pytest.approx(late / 4)
    assert errs["clk0-clk90"] == pytest.approx(late / 4)


def test_worst_is_a_magnitude_in_either_order():
    assert sp.worst_abs([1.0, -3.0, 2.0]) == 3.0
    assert sp.worst_abs([2.0, -3.0, 1.0]) == 3.0
    assert sp.worst_abs([-1.0, 3.0]) == 3.0
    assert sp.worst_abs([3.0, -1.0]) == 3.0


def test_edges_before_the_window_are_left_out():
    e = taps([0, 90, 180, 270, 360])
    e["clk90"][:3] += 20e-12      # a start-up transient before t_start
    iv = sp.intervals(e, T, 1e-9 + 3.5 * T)
    assert sp.worst_abs(sp.spacing_errors_deg(iv, T).values()) == pytest.approx(0, abs=1e-9)


def test_a_whole_period_offset_is_not_a_delay():
    # clk180 on a whole period behind (a swallowed first pulse): paired with the latest clk90
    # edge, it is still 90 degrees; the data end at the same time on every tap
    e = taps([0, 90, 180 + 360, 270 + 360, 360 + 360])
    e = {k: v[v < 1e-9 + 11.9 * T] for k, v in e.items()}
    iv = sp.intervals(e, T, 1e-9 + 2 * T)
    assert iv["clk90-clk180"] == pytest.approx(T / 4)


def test_a_lost_edge_fails():
    e = taps([0, 90, 180, 270, 360])
    e["clk180"] = np.delete(e["clk180"], 6)
    with pytest.raises(sp.MeasureError, match="lost or added"):
        sp.intervals(e, T, 0)


def test_missing_or_garbled_taps_fail():
    e = taps([0, 90, 180, 270, 360])
    del e["clk270"]
    with pytest.raises(sp.MeasureError, match="clk270"):
        sp.intervals(e, T, 0)
    e = taps([0, 90, 180, 270, 360])
    e["clk90"] = e["clk90"][::-1]
    with pytest.raises(sp.MeasureError, match="increasing"):
        sp.intervals(e, T, 0)
    e = taps([0, 90, 180, 270, 360])
    e["clk0"][4] = np.nan
    with pytest.raises(sp.MeasureError, match="finite"):
        sp.intervals(e, T, 0)
    with pytest.raises(sp.MeasureError, match="fewer than"):
        sp.intervals(taps([0, 90, 180, 270, 360], n=3), T, 0)
    with pytest.raises(sp.MeasureError):
        sp.worst_abs([])


# ---- duty ----
def test_duty_of_a_48_percent_clock_is_2_percent_off():
    r = 1e-9 + np.arange(10) * T
    series, starts = sp.duty_series(r, r + 0.48 * T)
    assert series == pytest.approx(np.full(9, 0.48))
    assert np.all(starts == r[:-1])
    assert sp.duty_error_pct(series) == pytest.approx(2.0)


def test_duty_error_takes_the_worst_side_in_either_order():
    assert sp.duty_error_pct([0.49, 0.53, 0.515]) == pytest.approx(3.0)
    assert sp.duty_error_pct([0.515, 0.53, 0.49]) == pytest.approx(3.0)
    assert sp.duty_error_pct([0.47, 0.51]) == pytest.approx(3.0)
    assert sp.duty_error_pct([0.51, 0.47]) == pytest.approx(3.0)


def test_swapped_edges_give_the_complement():
    r = 1e-9 + np.arange(10) * T
    f = r + 0.45 * T
    high, _ = sp.duty_series(r, f)
    low, _ = sp.duty_series(f, r[1:])
    assert high == pytest.approx(np.full(9, 0.45))
    assert low == pytest.approx(np.full(9, 0.55))


def test_a_missing_falling_edge_fails():
    r = 1e-9 + np.arange(10) * T
    f = np.delete(r + 0.5 * T, 4)
    with pytest.raises(sp.MeasureError, match="0 falling"):
        sp.duty_series(r, f)
    with pytest.raises(sp.MeasureError, match="no edges"):
        sp.duty_series(r, [])
    with pytest.raises(sp.MeasureError, match="two rising"):
        sp.duty_series(r[:1], f[:1])
