#------------------------------------------------------------------------------
# test_bench_linecell.py  the linecell bench's measures and lock search
#------------------------------------------------------------------------------
import math
import pathlib
import re
from types import SimpleNamespace

import numpy as np
import pytest

from benches import linecell as lc

VDD = 1.8
RAMP = 60e-12
START = 0.2e-9
CYCLES = lc.SETTLE + lc.MEASURE


def square(t, first, period, drop=(), extra=()):
    """50 % clock with rising mid-points at first + k period, less the pulses in drop, plus
    100 ps pulses at the times in extra."""
    v = np.zeros_like(t)
    pulses = [(first + k * period, period / 2) for k in range(CYCLES) if k not in drop]
    for r, width in pulses + [(x, 100e-12) for x in extra]:
        v += VDD * (np.clip((t - r) / RAMP + 0.5, 0, 1)
                    - np.clip((t - r - width) / RAMP + 0.5, 0, 1))
    return v


def waves(period, to_clk0, stages, drop=None, extra=None):
    """pre, then clk0 to_clk0 after it and each later clock stages[k] after the one before;
    drop and extra map a column to its lost pulses and added glitches."""
    t = np.arange(0, START + (CYCLES + 1) * period, period / 200)
    at = START + np.concatenate([[0.0, to_clk0], to_clk0 + np.cumsum(stages)])
    drop, extra = drop or {}, extra or {}
    return {"time": t, **{c: square(t, a, period, drop.get(c, ()), extra.get(c, ()))
                          for c, a in zip(lc.WAVES, at)}}


T_SETTLE = START + lc.SETTLE * 1e-9


def test_every_edge_gives_the_line_delay_stage_by_stage():
    r = lc.every_edge(waves(1e-9, 250e-12, [100e-12, 120e-12, 140e-12, 160e-12]), VDD, T_SETTLE)
    np.testing.assert_allclose(r.stages, [100e-12, 120e-12, 140e-12, 160e-12], atol=0.5e-12)
    assert r.total == pytest.approx(520e-12, abs=1e-12)
    assert r.counts[0] >= lc.MEASURE - 1


def test_a_line_longer_than_a_period_is_measured_whole():
    r = lc.every_edge(waves(1e-9, 250e-12, [400e-12] * 4), VDD, T_SETTLE)
    assert r.total == pytest.approx(1.6e-9, abs=1e-12)


@pytest.mark.parametrize("lost", [
    {"v(clk180)": (8,), "v(clk270)": (8,), "v(clk360)": (8,)},
    {"v(clk360)": (10,)},
    # S0 or clk0's buffer drops a pulse that every later tap then lacks as well
    {c: (9,) for c in lc.WAVES[1:]},
])
def test_a_lost_pulse_anywhere_fails(lost):
    with pytest.raises(lc.LinecellError, match="lost or added"):
        lc.every_edge(waves(1e-9, 250e-12, [150e-12] * 4, drop=lost), VDD, T_SETTLE)


def test_an_added_glitch_fails():
    w = waves(1e-9, 250e-12, [150e-12] * 4, extra={"v(clk90)": (START + 10.1e-9,)})
    with pytest.raises(lc.LinecellError, match="lost or added"):
        lc.every_edge(w, VDD, T_SETTLE)


def test_garbled_waves_fail():
    w = waves(1e-9, 250e-12, [150e-12] * 4)
    w["v(clk270)"] = w["v(clk270)"].copy()
    w["v(clk270)"][100] = math.nan
    with pytest.raises(lc.LinecellError):
        lc.every_edge(w, VDD, T_SETTLE)
    w = waves(1e-9, 250e-12, [150e-12] * 4)
    w["v(clk90)"] = w["v(clk90)"][:-5]
    with pytest.raises(lc.LinecellError):
        lc.every_edge(w, VDD, T_SETTLE)
    with pytest.raises(lc.LinecellError):
        lc.every_edge(waves(1e-9, 250e-12, [150e-12] * 4), VDD, 30e-9)


def test_next_period_solves_a_linear_line_in_two_runs():
    # delay = a + b period: one period is a / (1 - b)
    a, b = 500e-12, 0.1
    delay = lambda p: a + b * p  # noqa: E731
    h = [(1 / 650e6, delay(1 / 650e6))]
    assert lc.next_period(h) == pytest.approx(delay(1 / 650e6))
    h.append((lc.next_period(h), delay(lc.next_period(h))))
    assert lc.next_period(h) == pytest.approx(a / (1 - b), rel=1e-9)
    assert lc.next_period(h[::-1]) == pytest.approx(a / (1 - b), rel=1e-9)


def test_next_period_falls_back_on_the_delay_and_refuses_garbage():
    assert lc.next_period([(1e-9, 0.8e-9), (0.8e-9, 0.6e-9)]) == pytest.approx(0.6e-9)
    assert lc.next_period([(1e-9, 0.5e-9), (0.9e-9, 0.45e-9)]) == pytest.approx(0.45e-9)
    for h in ([], [(1e-9, -1e-12)], [(1e-9, math.nan)], [(0.0, 1e-9)]):
        with pytest.raises(lc.LinecellError):
            lc.next_period(h)


def test_locked_within_the_tolerance_on_both_sides():
    assert lc.locked(1e-9, 1.004e-9) and lc.locked(1e-9, 0.996e-9)
    assert not lc.locked(1e-9, 1.006e-9) and not lc.locked(1e-9, 0.994e-9)
    assert not lc.locked(1e-9, 2e-9) and not lc.locked(2e-9, 1e-9)


def test_parse_v_hi_reads_one_line_and_refuses_the_rest():
    assert lc.parse_v_hi("x\nLINECELL_OP 1.476\n", 1.8) == 1.476
    for log in ["", "LINECELL_OP\n", "LINECELL_OP abc\n", "LINECELL_OP nan\n",
                "LINECELL_OP 1.4\nLINECELL_OP 1.4\n", "LINECELL_OP 0.5\n", "LINECELL_OP 1.9\n"]:
        with pytest.raises(lc.LinecellError):
            lc.parse_v_hi(log, 1.8)


HIER = """.subckt rq_line_stg vdd vss in out
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends rq_line_stg
.subckt rq_line vdd vss pre vctl band0 band1 clk0 clk90
+ clk180 clk270 clk360
XS0 vdd vss pre clk0 rq_line_stg ; S0
Cw_vctl vctl vss 42f
.ends rq_line
"""

FLAT = """.subckt rq_line vdd vss pre vctl band0 band1 clk0 clk90 clk180 clk270 clk360
X0 clk0 pre vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 clk0 pre vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
C0 clk0 vss 1.2f
.ends
"""


def test_view_tells_a_schematic_from_a_flat_extraction():
    assert lc.view_of(HIER) == "schematic"
    assert lc.view_of(FLAT) == "extracted"


def test_view_refuses_ideal_elements_and_a_missing_line():
    for bad in (FLAT.replace("C0 clk0", "R0 clk0"), FLAT.replace("C0 clk0 vss 1.2f", "V0 clk0 vss 1"),
                HIER.replace("Cw_vctl", "Cbig"), FLAT.replace("rq_line", "rq_other")):
        with pytest.raises(lc.rb.BenchError):
            lc.view_of(bad)


ENV = SimpleNamespace(vdd=VDD, corner="tt", header=pathlib.Path("h.spice"),
                      netlist=pathlib.Path("n.spice"))


def test_deck_wires_rq_line_by_port_name_and_sets_the_band():
    ports = ["vdd", "vss", "clk0", "clk90", "clk180", "clk270", "clk360", "pre", "vctl", "band1",
             "band0"]
    deck = lc.line_deck(ENV, ports, 2, 0.55, 5e-9, "x")
    assert re.search(r"^Xline vdd 0 clk0 clk90 clk180 clk270 clk360 pre vctl band1 band0 rq_line$",
                     deck, re.M)
    assert re.search(r"^Vb0 band0 0 0$", deck, re.M) and re.search(r"^Vb1 band1 0 1.8$", deck, re.M)
    assert re.search(r"^Vpre pre_src 0 PULSE\(0 1.8 \S+ 8e-11 8e-11 \S+ 5e-09\)$", deck, re.M)
    assert re.search(r"^Rpre pre_src pre 100(\.0)?$", deck, re.M)
    assert re.search(r"^tran 1e-10 ", deck, re.M)
    assert all(f"Xsmp_{c} vdd_lane 0 {c} rq_sampler_load" in deck for c in lc.CLOCKS)
    with pytest.raises(lc.LinecellError, match="no node for port"):
        lc.line_deck(ENV, ports + ["vbias"], 0, 1.4, 1e-9, "x")


def fake_line(a, b, lose_at=None):
    """simulate() for a line whose delay is a + b period, losing clk360's pulses above lose_at."""
    def simulate(env, deck, name):
        period = float(re.search(r"PULSE\(\S+ \S+ \S+ \S+ \S+ \S+ (\S+)\)", deck).group(1))
        lost = {"v(clk360)": (9,)} if lose_at and 1 / period > lose_at else None
        return waves(period, 200e-12, [(a + b * period) / 4] * 4, drop=lost)
    return simulate


def test_lock_frequency_finds_one_period_of_delay(monkeypatch):
    monkeypatch.setattr(lc, "simulate", fake_line(500e-12, 0.1))
    f = lc.lock_frequency(ENV, [], "f_high_mhz", 1.4, "test:")
    assert f == pytest.approx((1 - 0.1) / 500e-12, rel=lc.TOLERANCE)


def test_lock_frequency_fails_where_the_line_loses_edges(monkeypatch):
    monkeypatch.setattr(lc, "simulate", fake_line(500e-12, 0.1, lose_at=1e9))
    with pytest.raises(lc.LinecellError, match="lost or added"):
        lc.lock_frequency(ENV, [], "f_high_mhz", 1.4, "test:")
