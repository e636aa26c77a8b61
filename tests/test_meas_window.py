# ------------------------------------------------------------------------------
# test_meas_window.py  lock-window reads at clk0's edges
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from meas import window

VDD, T = 1.8, 1 / 700e6


def levels(bits, delay=0.2e-9, edge=30e-12):
    """inwin switching to bits[k] at k * T + delay (the flop's update after clk0's edge k)."""
    t = np.linspace(0, len(bits) * T, 40 * len(bits) + 1)
    v = np.full_like(t, bits[0] * VDD)
    for k in range(1, len(bits)):
        step = np.clip((t - (k * T + delay)) / edge, 0, 1)
        v += (bits[k] - bits[k - 1]) * VDD * step
    return t, v


def test_each_read_holds_the_cycle_before():
    bits = [1, 1, 0, 1, 0, 0, 1, 1]
    t, v = levels(bits)
    at = np.arange(1, len(bits)) * T          # clk0 edges 1 to 7, before each update
    assert window.reads(t, v, at, VDD).tolist() == bits[:-1]


def test_a_read_caught_mid_switch_fails():
    t, v = levels([0, 1, 1])
    with pytest.raises(ValueError, match="between logic levels"):
        window.reads(t, v, [T + 0.2e-9 + 15e-12], VDD)   # halfway up the edge


def test_missing_or_garbled_input_fails():
    t, v = levels([1, 1, 1])
    with pytest.raises(ValueError, match="no clk0 edge"):
        window.reads(t, v, [], VDD)
    with pytest.raises(ValueError, match="outside the waveform"):
        window.reads(t, v, [4 * T], VDD)
    with pytest.raises(ValueError, match="no waveform"):
        window.reads(t[:1], v[:1], [0.0], VDD)
    with pytest.raises(ValueError, match="between logic levels"):
        window.reads(t, np.full_like(t, VDD / 2), [T], VDD)   # never reached a level


def test_in_window_needs_every_read_of_every_input():
    ones, one_out = np.ones(16, int), np.array([1] * 8 + [0] + [1] * 7)
    assert window.in_window([ones, ones]) == 1
    assert window.in_window([ones, one_out]) == 0
    assert window.in_window([one_out, ones]) == 0
    with pytest.raises(ValueError, match="no inwin"):
        window.in_window([ones, np.array([], int)])
    with pytest.raises(ValueError, match="no inwin"):
        window.in_window([])
