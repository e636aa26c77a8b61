#------------------------------------------------------------------------------
# test_bench_tune.py  the tune bench's reading and choice of its figures
#------------------------------------------------------------------------------
import math
import re
import types

import numpy as np
import pytest

from benches import rqbench as rb, tune

MHZ = 1e6


def rising(fs):
    return [f * MHZ for f in fs]


def test_f_high_is_the_cycle_before_lates_first_one():
    fs = rising([700, 705, 710, 715, 720, 725])
    assert tune.f_high(list(zip(fs, ["0", "0", "0", "1", "1", "1"]))) == pytest.approx(710 * MHZ)
    assert tune.f_high(list(zip(fs, ["0", "1", "1", "1", "1", "1"]))) == pytest.approx(700 * MHZ)


def test_f_high_where_the_line_stops_or_the_ceiling_is_a_floor():
    fs = rising([1100, 1150, 1200])
    r = list(zip(fs, ["0", "0", "0"]))
    assert tune.f_high(r, lost=True) == pytest.approx(1200 * MHZ)
    assert tune.f_high(r, ceiling=True) == pytest.approx(1200 * MHZ)
    assert tune.f_high(list(zip(fs, ["0", "0", "1"])), lost=True) == pytest.approx(1150 * MHZ)


def test_f_high_takes_a_cycle_on_the_threshold_and_leaves_what_lies_past_it():
    fs = rising([700, 705, 710, 715, 720, 725, 730])
    assert tune.f_high(list(zip(fs, ["0", "0", "mixed", "1", "1", "1", "1"]))) == \
        pytest.approx(705 * MHZ)
    assert tune.f_high(list(zip(fs, ["0", "0", "0", "1", "1", "1", "0"]))) == \
        pytest.approx(710 * MHZ)
    assert tune.f_high(list(zip(fs[:5], ["0", "mixed", "mixed", "1", "1"]))) == \
        pytest.approx(700 * MHZ)


def test_f_high_refuses_what_it_cannot_bracket():
    fs = rising([700, 705, 710])
    for states in (["0", "0", "0"], ["1", "1", "1"], ["0", "1", "0"], ["0", "mixed", "0"],
                   ["0", "mixed", "mixed"]):
        with pytest.raises(tune.TuneError):
            tune.f_high(list(zip(fs, states)))
    with pytest.raises(tune.TuneError):
        tune.f_high(list(zip(fs[::-1], ["0", "0", "1"])))
    with pytest.raises(tune.TuneError):
        tune.f_high(list(zip(rising([700, 705, 710, 715, 720]), ["0", "1", "1", "0", "1"])))
    with pytest.raises(tune.TuneError):
        tune.f_high([], lost=True)


def curves_of(ranges):
    """{band: {vctl: f}} from (lowest, highest) in MHz a band."""
    return {b: {0.55: lo * MHZ, 0.9: hi * MHZ} for b, (lo, hi) in enumerate(ranges)}


def test_f_low_is_band_threes_lowest_point():
    c = curves_of([(650, 1300), (390, 750), (230, 450), (190, 360)])
    assert tune.f_low(c) == pytest.approx(190 * MHZ)
    c[3] = {0.55: None, 0.7: 260 * MHZ, 0.9: 360 * MHZ}
    assert tune.f_low(c) == pytest.approx(260 * MHZ)
    c[3] = {0.55: None, 0.9: None}
    with pytest.raises(tune.TuneError):
        tune.f_low(c)


def test_overlap_takes_the_worst_pair_in_either_place():
    tops = lambda c: {b: max(v for v in c[b].values()) for b in c}  # noqa: E731
    c = curves_of([(700, 1300), (390, 735), (230, 450), (190, 360)])
    assert tune.overlap_pct(c, tops(c)) == pytest.approx(5.0)
    c = curves_of([(650, 1300), (390, 750), (230, 450), (190, 242)])
    assert tune.overlap_pct(c, tops(c)) == pytest.approx(100 * (242 / 230 - 1))
    c = curves_of([(650, 1300), (390, 750), (460, 900), (190, 414)])
    assert tune.overlap_pct(c, tops(c)) == pytest.approx(-10.0)


def test_search_top_adds_lates_threshold_and_never_subtracts_it():
    d = 1 / (700 * MHZ)
    assert tune.search_top(d, 40e-12) == pytest.approx(1 / (d + 40e-12))
    assert tune.search_top(d, 0.0) == pytest.approx(700 * MHZ)
    assert tune.search_top(d, -40e-12) == pytest.approx(700 * MHZ)


def test_parse_op_reads_one_line_and_refuses_the_rest():
    assert tune.parse_op("x\nTUNE_OP 1.43 0.91\n") == (1.43, 0.91)
    for log in ["", "TUNE_OP 1.43\n", "TUNE_OP 1.43 abc\n", "TUNE_OP 1.43 0.91\nTUNE_OP 1.4 0.9\n",
                "TUNE_OP 1.43 1.50\n", "TUNE_OP 1.43 0.40\n", "TUNE_OP nan 0.91\n"]:
        with pytest.raises(tune.TuneError):
            tune.parse_op(log)


def test_interpolate_delay_is_log_linear_inside_and_refuses_outside():
    c = {0.55: 2e-9, 0.95: 1e-9}
    assert tune.interpolate_delay(c, 0.75) == pytest.approx(math.sqrt(2) * 1e-9)
    assert tune.interpolate_delay(c, 0.95) == pytest.approx(1e-9)
    with pytest.raises(tune.TuneError):
        tune.interpolate_delay(c, 1.0)


def test_schedule_settles_by_time_and_steps_vctl_once():
    seg = tune.settled_segment(0, 0.9, 1e-9, 3)
    assert seg.settle == 8 and len(seg.periods) == 11
    seg = tune.settled_segment(3, 0.55, 7e-9, 2)
    assert seg.settle == 2
    s = tune.schedule([0.55, 0.9], lambda b, x: 2e-9, 2)
    assert [(x.band, x.vctl) for x in s] == [(3, 0.55), (2, 0.55), (1, 0.55), (0, 0.55),
                                            (0, 0.9), (1, 0.9), (2, 0.9), (3, 0.9)]
    end = tune.lay_out(s)
    assert s[0].start == tune.START and s[1].start == pytest.approx(s[0].end)
    assert end == pytest.approx(tune.START + sum(sum(x.periods) for x in s))


def test_a_band_step_up_settles_in_cycles_and_every_other_step_by_time():
    s = tune.schedule([0.55, 0.9], lambda b, x: 2e-9, 3)
    assert [x.settle for x in s] == [4, 4, 4, 4, 4, 2, 2, 2]
    assert [x.checked for x in s] == [False] * 5 + [True] * 3
    assert len(s[5].periods) == 5
    s = tune.chain([(2, 0.9), (3, 0.9), (1, 0.9), (2, 0.55)], lambda b, x: 1e-9, 3)
    assert [x.settle for x in s] == [8, 4, 8, 8]
    s = tune.chain([(0, 0.9), (1, 0.9)], lambda b, x: 3e-9, 3)
    assert [x.settle for x in s] == [3, 2]
    s = tune.schedule([0.55, 0.9], lambda b, x: 2e-9, 3, step_up=False)
    assert [x.settle for x in s] == [4] * 8 and not any(x.checked for x in s)


def test_clock_pwl_puts_each_edge_at_its_period():
    s = [tune.Segment(0, 0.9, [1e-9, 1e-9], 0), tune.Segment(0, 0.9, [2e-9], 0)]
    tune.lay_out(s)
    body = tune.clock_pwl(s, 1.8)
    nums = [float(x) for x in body[4:-1].split()]
    pts = list(zip(nums[::2], nums[1::2]))
    rises = [t for (t, v), (t2, v2) in zip(pts, pts[1:]) if v == 0.0 and v2 == 1.8]
    assert rises == pytest.approx([tune.START, tune.START + 1e-9, tune.START + 2e-9])


def write_scan(path, periods, late_at, vdd=1.8, dt=5e-12):
    """clk0 rising at the start of each period, late high from the given cycle on."""
    starts = tune.START + np.concatenate([[0], np.cumsum(periods[:-1])])
    t = np.arange(0, starts[-1] + periods[-1], dt)
    clk = np.zeros_like(t)
    late = np.zeros_like(t)
    for k, (a, T) in enumerate(zip(starts, periods)):
        clk += vdd * ((t >= a + 0.1e-9) & (t < a + 0.1e-9 + T / 2))
        if k >= late_at:
            late += vdd * ((t >= a + 0.2e-9) & (t < a + 0.2e-9 + T))
    late = np.clip(late, 0, vdd)
    cols = ["time"] + [f"v({c})" for c in tune.CLOCKS] + ["v(late)"]
    rows = [" ".join(cols)] + [" ".join(f"{x:.9e}" for x in [a, c, c, c, c, c, b])
                               for a, c, b in zip(t, clk, late)]
    path.write_text("\n".join(rows) + "\n")


def test_late_readings_follow_the_cycle_that_decided(tmp_path):
    periods = [1e-9] * 3 + [1e-9 / (1 + 0.01 * k) for k in range(8)]
    seg = tune.Segment(0, 0.9, periods, 3)
    tune.lay_out([seg])
    write_scan(tmp_path / "scan.txt", periods, late_at=7)
    w = tune.load(tmp_path / "scan.txt", ["v(late)"])
    r = tune.late_readings(w, seg, 1.8, 8)
    assert [s for _, s in r] == ["0"] * 4 + ["1"] * 4
    assert len(tune.late_readings(w, seg, 1.8, 5)) == 5
    assert r[0][0] == pytest.approx(1 / periods[1])
    assert r[5][0] == pytest.approx(1 / periods[6])


def test_garbled_scan_fails(tmp_path):
    p = tmp_path / "scan.txt"
    p.write_text("time v(clk0)\n0 0\n1e-9 nan\n")
    with pytest.raises(tune.TuneError):
        tune.load(p, ["v(late)"])
    p.write_text("")
    with pytest.raises(tune.TuneError):
        tune.load(p)


def test_vduty_at_half_interpolates_and_skips_lost_points():
    pts = [(0.6, None), (0.7, 0.40), (0.8, 0.48), (0.9, 0.56), (1.0, None)]
    assert tune.vduty_at_half(pts) == pytest.approx(0.825)
    with pytest.raises(tune.TuneError):
        tune.vduty_at_half([(0.7, 0.52), (0.8, 0.56)])
    with pytest.raises(tune.TuneError):
        tune.vduty_at_half([(0.7, None), (0.8, None)])


def test_duty_of_reads_clk0_and_gives_none_without_a_clock(tmp_path):
    T, dt = 2.5e-9, 5e-12
    t = np.arange(0, 12 * T, dt)
    clk = 1.8 * (((t - 0.3e-9) % T) < 0.48 * T) * (t > 0.3e-9)
    p = tmp_path / "duty.txt"
    p.write_text("time v(clk0)\n" + "\n".join(f"{a:.9e} {b:.4f}" for a, b in zip(t, clk)) + "\n")
    w = tune.load(p, clocks=["clk0"])
    assert tune.duty_of(w, 1 / T, 6, 1.8) == pytest.approx(0.48, abs=0.003)
    p.write_text("time v(clk0)\n" + "\n".join(f"{a:.9e} 0" for a in t) + "\n")
    assert tune.duty_of(tune.load(p, clocks=["clk0"]), 1 / T, 6, 1.8) is None


def deck_env(tmp_path):
    return types.SimpleNamespace(vdd=1.8, corner="tt", header=tmp_path / "h.spice",
                                 netlist=tmp_path / "n.spice", dir=tmp_path)


def control(deck):
    return deck.split(".control\n")[1].split(".endc")[0].splitlines()


def test_duty_walk_runs_mid_supply_first_and_turns_by_the_duty(tmp_path):
    lines = control(tune.duty_deck(deck_env(tmp_path)))
    walk = [l for l in lines if l.startswith(("wrdata", "if", "else", "end"))]
    assert walk == ["wrdata duty_2.txt v(clk0)", "if duty2 ge 0.5",
                    "wrdata duty_1.txt v(clk0)", "if duty1 ge 0.5",
                    "wrdata duty_0.txt v(clk0)", "end", "else",
                    "wrdata duty_3.txt v(clk0)", "end"]
    alters = [l for l in lines if l.startswith("alter")]
    assert alters[0] == "alter vvduty dc = 0.9000"
    assert alters[1:] == ["alter vvduty dc = 0.8000", "alter vvduty dc = 0.7000",
                          "alter vvduty dc = 1.0000"]
    rest = control(tune.duty_deck(deck_env(tmp_path), [3, 0]))
    assert [l for l in rest if l.startswith("wrdata")] == ["wrdata duty_3.txt v(clk0)",
                                                           "wrdata duty_0.txt v(clk0)"]
    assert not any(l.startswith("if") for l in rest)


def test_scan_deck_stops_only_from_the_readings_on(tmp_path):
    seg = tune.Segment(0, 0.9, [1e-9] * 20, 12)
    deck = tune.line_deck(deck_env(tmp_path), "", [seg], "lock", 40e-12, 0.9)
    assert not any(l.startswith("stop") for l in control(deck)) and "Blate" not in deck
    deck = tune.line_deck(deck_env(tmp_path), ".subckt rq_retime vdd vss clk0 late\n.ends\n",
                          [seg], "scan", 20e-12, 0.9, late=True, stop=(12.2e-9, 6e-9))
    assert "Blate late_gate 0 V = time > 1.22e-08 ? v(late) : 0" in deck
    lines = control(deck)
    assert lines.index("stop when v(late_gate) > 1.44") < lines.index(
        next(l for l in lines if l.startswith("tran")))
    assert "let t_stop = t_rise + 6e-09" in lines and "resume" in lines


STOPPED_LOG = """Circuit: * tune bench, scan, tt
1 : condition met: stop  when v(late_gate) > 1.44
doAnalyses: Too many iterations without convergence

tran simulation interrupted
Warning: command 'stop' would set breakpoint in the past, ignored!
2 : condition met: stop  when time > t_stop
doAnalyses: pause requested

simulation interrupted
TUNE_DONE
"""


def test_stopped_log_allows_each_stops_own_lines_and_nothing_else():
    assert rb.log_errors(STOPPED_LOG, stops=True) == []
    assert rb.log_errors("Circuit: * x\nTUNE_DONE\n", stops=True) == []
    bad = [STOPPED_LOG + "doAnalyses: Timestep too small\n",
           STOPPED_LOG.replace("TUNE_DONE", "Error: no such vector late"),
           STOPPED_LOG.replace("doAnalyses: pause requested\n", ""),
           "doAnalyses: Too many iterations without convergence\ntran simulation interrupted\n",
           "1 : condition met: stop  when v(x) > 1\n"]
    for log in bad:
        assert rb.log_errors(log, stops=True), log


def test_stopped_scan_must_hold_late_at_one_for_the_settled_readings():
    fs = rising([700, 705, 710, 715, 720, 725])
    tune.check_held(list(zip(fs, ["0", "0", "1", "1", "1"])))
    tune.check_held(list(zip(fs, ["0", "mixed", "1", "1", "1", "0"])))
    for states in (["0", "0", "1", "1"], ["0", "mixed", "1", "1"], ["0", "0", "0"],
                   ["0", "mixed", "mixed"], []):
        with pytest.raises(tune.TuneError):
            tune.check_held(list(zip(fs, states)))


def write_line(path, periods, vdd=1.8, dt=5e-12, stage=0.15e-9):
    """Five taps, each a stage later than the one before, clocked at the start of each period.
    stage is one delay or one a cycle."""
    starts = tune.START + np.concatenate([[0], np.cumsum(periods[:-1])])
    stages = np.broadcast_to(stage, len(periods))
    t = np.arange(0, starts[-1] + periods[-1], dt)
    taps = []
    for k in range(5):
        v = np.zeros_like(t)
        for a, T, d in zip(starts, periods, stages):
            v += vdd * ((t >= a + (k + 1) * d) & (t < a + (k + 1) * d + T / 2))
        taps.append(np.clip(v, 0, vdd))
    cols = ["time"] + [f"v({c})" for c in tune.CLOCKS]
    rows = [" ".join(cols)] + [" ".join(f"{x:.9e}" for x in row) for row in zip(t, *taps)]
    path.write_text("\n".join(rows) + "\n")


def test_passing_counts_only_the_cycles_inside_a_stopped_run(tmp_path):
    periods = [1e-9] * 3 + [1e-9 / (1 + 0.01 * k) for k in range(8)]
    seg = tune.Segment(0, 0.9, periods, 3)
    tune.lay_out([seg])
    write_line(tmp_path / "line.txt", periods)
    w = tune.load(tmp_path / "line.txt")
    assert tune.passing(w, seg, 1.8) == (8, 8)
    t_end = seg.start + sum(periods[:8])
    assert tune.passing(w, seg, 1.8, t_end + 1e-13) == (5, 5)
    assert tune.passing(w, seg, 1.8, t_end - 1e-13) == (4, 4)


def test_a_short_settle_that_reads_the_step_fails(tmp_path):
    periods = [2e-9] * 6
    seg = tune.chain([(0, 0.9), (1, 0.9)], lambda b, x: 2e-9, 3)[1]
    seg.start = tune.START
    assert seg.checked and seg.settle == 2
    write_line(tmp_path / "even.txt", periods, stage=0.2e-9)
    w = tune.load(tmp_path / "even.txt")
    read = tune.segment_delay(w, seg, 1.8)
    assert read.total == pytest.approx(0.8e-9, rel=0.01)
    tune.check_settled(w, seg, read, 1.8)
    for slow in (0.21e-9, 0.19e-9):
        write_line(tmp_path / "step.txt", periods, stage=[0.2e-9, slow] + [0.2e-9] * 4)
        w = tune.load(tmp_path / "step.txt")
        with pytest.raises(tune.TuneError):
            tune.check_settled(w, seg, tune.segment_delay(w, seg, 1.8), 1.8)
    seg.checked = False
    tune.check_settled(w, seg, tune.segment_delay(w, seg, 1.8), 1.8)


def test_a_scan_whose_settle_still_reads_late_fails(tmp_path):
    periods = [1e-9] * 6 + [1e-9 / (1 + 0.01 * k) for k in range(6)]
    seg = tune.Segment(0, 0.9, periods, 6)
    tune.lay_out([seg])
    write_scan(tmp_path / "quiet.txt", periods, late_at=9)
    tune.check_quiet(tune.load(tmp_path / "quiet.txt", ["v(late)"]), seg, 1.8)
    for late_at in (4, 5):
        write_scan(tmp_path / "early.txt", periods, late_at=late_at)
        with pytest.raises(tune.TuneError):
            tune.check_quiet(tune.load(tmp_path / "early.txt", ["v(late)"]), seg, 1.8)


def test_duty_of_fails_where_the_settle_reads_the_start(tmp_path):
    T, dt = 2.5e-9, 5e-12
    t = np.arange(0, 6 * T, dt)
    p = tmp_path / "duty.txt"
    for first, ok in ((0.48, True), (0.482, True), (0.46, False), (0.50, False)):
        duty = np.where(t < 2 * T, first, 0.48)
        clk = 1.8 * (((t - 0.3e-9) % T) < duty * T) * (t > 0.3e-9)
        p.write_text("time v(clk0)\n" + "\n".join(f"{a:.9e} {b:.4f}" for a, b in zip(t, clk))
                     + "\n")
        w = tune.load(p, clocks=["clk0"])
        if ok:
            assert tune.duty_of(w, 1 / T, 2, 1.8) == pytest.approx(0.48, abs=0.003)
        else:
            with pytest.raises(tune.TuneError):
                tune.duty_of(w, 1 / T, 2, 1.8)


def write_duty(path, duty, T=2.5e-9, dt=5e-12):
    t = np.arange(0, tune.DUTY_CYCLES * T, dt)
    clk = 1.8 * (((t - 0.3e-9) % T) < duty * T) * (t > 0.3e-9)
    path.write_text("time v(clk0)\n" + "\n".join(f"{a:.9e} {b:.4f}" for a, b in zip(t, clk))
                    + "\n")


def fake_ngspice(duties, walked, decks):
    """A stand-in for rb.run_ngspice that writes clk0 at the given duty for each step the deck
    runs: the walk's steps as listed, or the steps that a deck of given steps names."""
    def run(deck, log):
        text = deck.read_text()
        decks.append(deck.name)
        steps = walked if "if duty" in text else [
            int(k) for k in re.findall(r"^wrdata duty_(\d)\.txt", text, re.M)]
        for k in steps:
            write_duty(deck.parent / f"duty_{k}.txt", duties[k])
        return "TUNE_DONE\n"
    return run


def test_find_vduty_takes_the_walks_pair_and_runs_the_rest_where_it_brackets_nothing(
        tmp_path, monkeypatch):
    env = deck_env(tmp_path)
    decks = []
    monkeypatch.setattr(tune.rb, "run_ngspice",
                        fake_ngspice([0.40, 0.46, 0.52, 0.58], [2, 1], decks))
    assert tune.find_vduty(env) == pytest.approx(0.8 + 0.1 * 4 / 6, abs=0.003)
    assert decks == ["duty.cir"]

    # the walk went down from a duty that its own mean put above 50 %
    decks.clear()
    monkeypatch.setattr(tune.rb, "run_ngspice",
                        fake_ngspice([0.40, 0.46, 0.49, 0.55], [2, 1], decks))
    assert tune.find_vduty(env) == pytest.approx(0.9 + 0.1 * 1 / 6, abs=0.003)
    assert decks == ["duty.cir", "duty_rest.cir"]
    assert "wrdata duty_0.txt" in (tmp_path / "duty_rest.cir").read_text()

    decks.clear()
    monkeypatch.setattr(tune.rb, "run_ngspice",
                        fake_ngspice([0.30, 0.34, 0.38, 0.42], [2, 3], decks))
    with pytest.raises(tune.TuneError):
        tune.find_vduty(env)
    assert decks == ["duty.cir", "duty_rest.cir"]


def test_the_top_of_the_scan_reads_the_grid_of_the_whole_scan():
    whole, hi = tune.scan_segment(1.2e9, 0.9)
    top, hi_top = tune.scan_segment(1.2e9, 0.9, tune.SCAN_CYCLES - tune.SCAN_TOP)
    assert hi == hi_top == tune.F_CEILING
    assert whole.settle == math.ceil(tune.SCAN_SETTLE * 1.2e9 * tune.SCAN_FROM)
    assert len(whole.periods) == whole.settle + tune.SCAN_CYCLES
    assert len(top.periods) == top.settle + tune.SCAN_TOP
    assert top.periods[top.settle:] == pytest.approx(whole.periods[-tune.SCAN_TOP:])
    assert top.periods[:top.settle] == pytest.approx([whole.periods[-tune.SCAN_TOP]] * top.settle)
    # readings take the clock two periods back: the last one is the same in both
    assert 1 / top.periods[-3] == pytest.approx(1 / whole.periods[-3])
    assert 1 / whole.periods[-1] == pytest.approx(tune.F_CEILING)
