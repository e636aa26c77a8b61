# ------------------------------------------------------------------------------
# test_bench_line.py  the line bench's own parsing and choices
# ------------------------------------------------------------------------------
import re
import types

import numpy as np
import pytest

from benches import line, rqbench as rb

FIN = 700e6
T = 1 / FIN
VDD = 1.8


# ---- band and start point ----
def test_vctl_for_interpolates_log_delay():
    c = {0.55: 2000e-12, 0.95: 1000e-12, 1.35: 800e-12}
    assert line.vctl_for(c, 1000e-12) == pytest.approx(0.95)
    v = line.vctl_for(c, np.sqrt(2000e-12 * 1000e-12))      # geometric mean: half way
    assert v == pytest.approx(0.75)
    assert line.vctl_for(c, 3000e-12) is None
    assert line.vctl_for(c, 500e-12) is None


def test_choose_band_takes_the_lock_nearest_mid_window():
    pts = {(0, 0.55): 1.2 * T, (0, 0.95): 0.8 * T, (0, 1.35): 0.6 * T,     # lock near 0.75 V
           (1, 0.55): 1.6 * T, (1, 0.95): 1.05 * T, (1, 1.35): 0.9 * T}    # lock near 1.07 V
    band, v = line.choose_band(pts, T, window=(0.55, 1.35))
    assert band == 1 and 0.95 < v < 1.35
    # the other order of preference
    pts[(0, 0.95)] = 1.0 * T
    band, v = line.choose_band(pts, T, window=(0.55, 1.35))
    assert band == 0 and v == pytest.approx(0.95)


def test_choose_band_refuses_a_lock_outside_the_window():
    pts = {(2, 0.55): 3 * T, (2, 0.95): 2 * T, (2, 1.35): 1.5 * T}
    with pytest.raises(rb.BenchError):
        line.choose_band(pts, T, window=(0.55, 1.35))
    with pytest.raises(rb.BenchError):
        line.choose_band({}, T)


def test_sweep_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(ValueError):
        line.sweep_delays(tmp_path, FIN, VDD)
    (tmp_path / "sweep_0.txt").write_text(" time v(clk0)\n 0 0\n 1e-12 garbled\n")
    with pytest.raises(ValueError):
        line.sweep_delays(tmp_path, FIN, VDD)


def sweep_file(path, delays):
    """One band's sweep waves with the line's delay at each step in delays, four equal stages;
    the file ends with the last step given."""
    seg = line.SWEEP_CYCLES * T
    t = np.arange(0, len(delays) * seg + T / 2, T / 100)
    clk0 = 0.3e-9 + np.arange(len(delays) * line.SWEEP_CYCLES + 1) * T
    step = np.minimum((clk0 // seg).astype(int), len(delays) - 1)
    stage = np.asarray(delays)[step] / 4
    cols = [t] + [clock(t, clk0 + k * stage, 0.5) for k in range(5)]
    np.savetxt(path, np.column_stack(cols), header=" ".join(["time"] + line.WAVES[:5]),
               comments="")


def test_sweep_cut_short_after_a_delay_past_one_period(tmp_path):
    delays = [0.6 * T, 0.7 * T, 0.8 * T, 0.9 * T, 1.1 * T]
    for b in range(4):
        sweep_file(tmp_path / f"sweep_{b}.txt", delays)
    pts, phases = line.sweep_delays(tmp_path, FIN, VDD)
    curve = {x: d for (b, x), d in pts.items() if b == 2}
    assert sorted(curve) == sorted(line.SWEEP_VCTL[:5])
    assert curve[line.SWEEP_VCTL[4]] == pytest.approx(1.1 * T, rel=1e-3)
    assert curve[line.SWEEP_VCTL[0]] == pytest.approx(0.6 * T, rel=1e-3)
    assert line.choose_band(pts, T, window=(0.55, 1.35))[1] == pytest.approx(
        line.vctl_for(curve, T))


def test_steps_run_counts_whole_steps_only():
    seg = line.SWEEP_CYCLES * T
    assert line.steps_run(3 * seg + 1e-12, FIN) == 3
    assert line.steps_run(3 * seg - 1e-12, FIN) == 2
    assert line.steps_run(len(line.SWEEP_VCTL) * seg, FIN) == len(line.SWEEP_VCTL)
    assert line.steps_run(len(line.SWEEP_VCTL) * seg * 1.01, FIN) == len(line.SWEEP_VCTL)


def test_sweep_cut_short_before_one_period_fails(tmp_path):
    for b in range(4):
        sweep_file(tmp_path / f"sweep_{b}.txt", [0.6 * T, 1.2 * T])
    sweep_file(tmp_path / "sweep_1.txt", [0.6 * T, 0.8 * T, 0.9 * T])
    with pytest.raises(rb.BenchError, match="band 1 ends after 3 of 8 steps"):
        line.sweep_delays(tmp_path, FIN, VDD)


def test_sweep_deck_cuts_each_band_only_when_asked(tmp_path):
    env = types.SimpleNamespace(vdd=VDD, corner="tt", header=tmp_path / "h.spice",
                                netlist=tmp_path / "c.spice")
    assert "stop when" not in line.sweep_deck(env, FIN)
    deck = line.sweep_deck(env, FIN, cut=True)
    seg = line.SWEEP_CYCLES * T
    assert len(re.findall(r"^\s*tran ", deck, re.M)) == 4
    assert deck.count(f"let t_step = {seg:.9g}") == 4
    band = re.split(r"\n\s*tran ", deck)[1]
    t_read = (line.SWEEP_CYCLES - line.SWEEP_SETTLE) * T
    assert f"let t_read = t_step - {t_read:.9g}" in band
    assert "meas tran e0 when v(clk0)=0.9 rise=1 td=$&t_read" in band
    assert "meas tran e4 when v(clk360)=0.9 rise=1 td=$&e3" in band
    assert f"(e4 lt t_step) * (e4 - e0 gt {T:.9g})" in band
    # no pause after the last step, and the old stop is deleted before each new one
    assert f"if t_step gt {7.5 * seg:.9g}" in band
    assert band.index("delete all") < band.index("let t_step = t_step")
    assert band.index("wrdata sweep_3.txt") > band.rindex("delete all")


def test_sweep_deck_runs_the_slowest_band_first_and_stops_below_mid_window(tmp_path):
    env = types.SimpleNamespace(vdd=VDD, corner="tt", header=tmp_path / "h.spice",
                                netlist=tmp_path / "c.spice")
    deck = line.sweep_deck(env, FIN, cut=True)
    order = [int(b) for b in re.findall(r"wrdata sweep_(\d)\.txt", deck)]
    assert order == [3, 2, 1, 0]
    assert deck.count("if $skip = 0") == 4 and deck.index("set skip = 0") < deck.index("if $skip")
    # mid-window (0.95 V) is the fourth step: a band that ran a fifth locks at or below it
    assert line.SWEEP_VCTL[3] == pytest.approx(0.95) and line.stop_steps() == 5
    seg = line.SWEEP_CYCLES * T
    assert deck.count(f"let below = past * (t_step gt {4.5 * seg:.9g})") == 4
    # the full sweep, for design-time runs, keeps every band in order and no stop
    full = line.sweep_deck(env, FIN)
    assert [int(b) for b in re.findall(r"wrdata sweep_(\d)\.txt", full)] == [0, 1, 2, 3]
    assert "skip" not in full


def test_band_stops_follows_the_rule_from_each_band_run(tmp_path):
    # band 3 passes one period at its second step, band 2 at its fourth (lock above 0.95 V),
    # band 1 at its sixth (lock between 0.85 and 0.75 V): band 0 is not run
    sweep_file(tmp_path / "sweep_3.txt", [0.9 * T, 1.1 * T])
    sweep_file(tmp_path / "sweep_2.txt", [0.6 * T, 0.7 * T, 0.9 * T, 1.1 * T])
    sweep_file(tmp_path / "sweep_1.txt", [0.4 * T, 0.5 * T, 0.6 * T, 0.7 * T, 0.9 * T, 1.1 * T])
    assert line.band_stops(tmp_path, FIN) == [1, 2, 3]
    pts, _ = line.sweep_delays(tmp_path, FIN, VDD, [1, 2, 3])
    assert {b for b, _ in pts} == {1, 2, 3}
    # a faster band run after one that locks at or below mid-window
    sweep_file(tmp_path / "sweep_0.txt", [0.3 * T, 0.4 * T])
    with pytest.raises(rb.BenchError, match="yet a faster band"):
        line.band_stops(tmp_path, FIN)
    (tmp_path / "sweep_0.txt").unlink()
    # a stop after a band that locks above mid-window
    (tmp_path / "sweep_1.txt").unlink()
    with pytest.raises(rb.BenchError, match="no lock point at or below"):
        line.band_stops(tmp_path, FIN)
    # a band that ran every step (never past one period, or its edges lost) stops nothing
    sweep_file(tmp_path / "sweep_1.txt", [2.5 * T] * len(line.SWEEP_VCTL))
    with pytest.raises(rb.BenchError, match="no lock point at or below"):
        line.band_stops(tmp_path, FIN)
    (tmp_path / "sweep_1.txt").unlink()
    # a gap, and no band at all
    sweep_file(tmp_path / "sweep_0.txt", [0.3 * T] * len(line.SWEEP_VCTL))
    with pytest.raises(rb.BenchError, match="without a gap"):
        line.band_stops(tmp_path, FIN)
    for b in (0, 2, 3):
        (tmp_path / f"sweep_{b}.txt").unlink()
    with pytest.raises(rb.BenchError, match="without a gap"):
        line.band_stops(tmp_path, FIN)


def test_band_stops_takes_band_0_after_every_band_locking_high(tmp_path):
    for b in (3, 2):
        sweep_file(tmp_path / f"sweep_{b}.txt", [0.9 * T, 1.1 * T])
    sweep_file(tmp_path / "sweep_1.txt", [0.5 * T] * len(line.SWEEP_VCTL))
    sweep_file(tmp_path / "sweep_0.txt", [0.5 * T, 0.6 * T, 1.1 * T])
    assert line.band_stops(tmp_path, FIN) == [0, 1, 2, 3]


def test_check_band_order_in_both_orders():
    pts = {(0, 0.95): 1.0e-9, (1, 0.95): 1.4e-9, (1, 1.2): 1.1e-9, (2, 1.2): 1.5e-9}
    line.check_band_order(pts)
    pts[(0, 0.95)], pts[(1, 0.95)] = 1.4e-9, 1.0e-9
    with pytest.raises(rb.BenchError, match="band 1 reads 1000 ps"):
        line.check_band_order(pts)
    pts = {(2, 1.2): 1.1e-9, (3, 1.2): 1.1e-9}
    with pytest.raises(rb.BenchError, match="not slower"):
        line.check_band_order(pts)


# ---- figures from waveforms ----
def clock(t, rises, duty):
    """0 / 1.8 V clock with 60 ps linear edges whose mid-points lie at rises and rises + duty T."""
    v = np.zeros_like(t)
    for r in rises:
        up = np.clip((t - r) / 60e-12 + 0.5, 0, 1)
        down = np.clip((t - r - duty * T) / 60e-12 + 0.5, 0, 1)
        v += VDD * (up - down)
    return v


def waves(phases_deg, duties, n=60):
    t = np.arange(0, n * T, T / 200)
    w = {"time": t, "v(vctl)": np.full_like(t, 1.0), "v(vduty)": np.full_like(t, 0.9)}
    for name, deg, d in zip(("clk0", "clk90", "clk180", "clk270", "clk360"), phases_deg, duties):
        w[f"v({name})"] = clock(t, 0.3e-9 + deg / 360 * T + np.arange(n - 2) * T, d)
    return w


def test_analyse_reads_spacing_duty_and_static_error():
    w = waves([0, 90, 185, 270, 361], [0.5, 0.49, 0.5, 0.52, 0.5])
    r = line.analyse(w, FIN, VDD, t_first=2 * T)
    assert r["spacing"]["clk90-clk180"] == pytest.approx(5.0, abs=0.01)
    assert r["spacing"]["clk270-clk0"] == pytest.approx(0.0, abs=0.01)
    assert r["static_error"] == pytest.approx(T / 360, rel=0.01)
    assert r["duty"]["clk90"] == pytest.approx(0.49, abs=1e-4)
    assert r["duty"]["clk270"] == pytest.approx(0.52, abs=1e-4)


def settling(n):
    """Waves of n cycles whose fine loop error falls from +22 ps to -8 ps, halving each cycle."""
    w = waves([0, 90, 180, 270, 360], [0.5] * 5, n=n)
    k = np.arange(n - 2)
    w["v(clk360)"] = clock(w["time"], 0.3e-9 + T + k * T - 8e-12 + 30e-12 * 0.5 ** k, 0.5)
    return w


def test_analyse_refuses_a_fine_loop_settling_inside_the_window():
    r = line.analyse(settling(23), FIN, VDD, t_first=2 * T)
    assert r["lock_settle"] == 3 and r["static_error"] == pytest.approx(-7.8e-12, abs=0.1e-12)
    # one cycle shorter, and the window reaches back to a cycle more than 2 ps off
    with pytest.raises(rb.BenchError, match="fine loop not settled"):
        line.analyse(settling(22), FIN, VDD, t_first=2 * T)


def test_analyse_refuses_a_duty_still_moving():
    w = waves([0, 90, 180, 270, 360], [0.5] * 5)
    t = w["time"]
    w["v(clk90)"] = np.zeros_like(t)
    for k in range(58):                         # duty creeping by 0.05 % a cycle
        r = 0.3e-9 + 0.25 * T + k * T
        up = np.clip((t - r) / 60e-12 + 0.5, 0, 1)
        down = np.clip((t - r - (0.45 + 0.0005 * k) * T) / 60e-12 + 0.5, 0, 1)
        w["v(clk90)"] += VDD * (up - down)
    with pytest.raises(rb.BenchError, match="not settled"):
        line.analyse(w, FIN, VDD, t_first=2 * T)


def test_report_prints_two_figures_from_the_worst_of_both_inputs():
    a = {"spacing": {"clk0-clk90": 0.5, "clk270-clk0": -1.5}, "static_error": 1e-12,
         "duty": {"clk0": 0.49, "clk90": 0.5, "clk180": 0.5, "clk270": 0.5, "clk360": 0.5},
         "duty_settle": 9, "lock_settle": 11, "cycles": 48, "vctl": 1.0, "vduty": 0.9,
         "inwin": np.ones(16, dtype=int)}
    b = dict(a, spacing={"clk0-clk90": -0.7}, duty=dict(a["duty"], clk180=0.515))
    for order in ([a, b], [b, a]):
        lines = line.report(order, FIN, 1, 1.02)
        figures = [s for s in lines if "=" in s]
        assert figures == ["spacing_error_deg = 1.5000", "duty_error_pct = 1.5000",
                           "in_window = 1"]
    # one read out of window in either input takes the figure to 0
    out = dict(b, inwin=np.array([1] * 15 + [0]))
    for order in ([a, out], [out, a]):
        assert "in_window = 0" in line.report(order, FIN, 1, 1.02)
        assert "in 55 % inwin_reads 15 in window of 16 at the last clk0 edges" in \
            line.report([a, out], FIN, 1, 1.02)
    # a transient without reads is refused, never read as in window
    with pytest.raises(rb.BenchError, match="no inwin"):
        line.report([a, {k: v for k, v in b.items() if k != "inwin"}], FIN, 1, 1.02)
    # clk360 drives no lane: its duty is printed, not judged
    c = dict(a, duty=dict(a["duty"], clk360=0.4))
    assert "duty_error_pct = 1.0000" in line.report([c], FIN, 1, 1.02)


# ---- decks ----
def test_lock_deck_runs_both_inputs_and_keeps_mismatch(tmp_path):
    env = types.SimpleNamespace(vdd=VDD, corner="tt", header=tmp_path / "h.spice",
                                netlist=tmp_path / "c.spice")
    env.netlist.write_text("".join((rb.ROOT / "spice" / f"{c}.spice").read_text()
                                   for c in ("rq_pfd_f", "rq_dcd", "rq_retime")))
    deck = line.lock_deck(env, FIN, 1, 1.0, 0.3e-9, 48)
    assert deck.count("\ntran ") == 2
    pws = [float(m) for m in re.findall(r"alter @vclk\[pulse\] = \[ 0 1.8 0.2n 80p 80p (\S+)",
                                        deck)]
    assert pws == pytest.approx([0.45 * T - 80e-12, 0.55 * T - 80e-12])
    # vctl held at the start point until release, then at the first transient's final vctl
    assert "Vhold vhold 0 1.0000" in deck and ".ic" not in deck
    t_en = line.release_time(FIN, 0.3e-9)
    assert re.search(rf"Vhc hold_c 0 PWL\(0 1.8 {t_en:.6g} 1.8 ", deck)
    first, second = deck.split("\ntran ")[1:3]
    assert float(first.split()[1]) == pytest.approx(48 * T, rel=1e-5)
    assert float(second.split()[1]) == pytest.approx(line.CYCLES_NEXT * T, rel=1e-5)
    assert first.index("set vctl_end") < first.index("destroy all") < first.index(
        "alter vhold dc = $vctl_end")
    assert "mc_mm_switch" not in deck.lower() and ".lib" not in deck.lower()
    # every tap carries rq_retime's input gates; the block itself is not in the lock deck
    for tap in ("clk0", "clk90", "clk180", "clk270", "clk360"):
        assert re.search(rf"^XRi_n_{tap} nc_ri_{tap} {tap} 0 0 sky130_fd_pr__nfet_01v8 w=0.42",
                         deck, re.M)
        assert re.search(rf"^XRi_p_{tap} nc_ri_{tap} {tap} vdd vdd sky130_fd_pr__pfet_01v8 "
                         "w=0.84", deck, re.M)
    assert "rq_retime" not in deck


def test_retime_deck_replays_the_taps_from_its_start(tmp_path):
    env = types.SimpleNamespace(vdd=VDD, corner="tt", header=tmp_path / "h.spice",
                                netlist=tmp_path / "c.spice")
    t = np.linspace(0, 30 * T, 3001)
    w = {"time": t}
    for k, tap in enumerate(("clk0", "clk90", "clk180", "clk270", "clk360")):
        w[f"v({tap})"] = VDD * (np.sin(2 * np.pi * (t / T - k / 4)) > 0)
    t_from = 10 * T
    deck = line.retime_deck(env, FIN, w, t_from, "window_0")
    xrt = next(s for s in deck.splitlines() if s.startswith("Xrt "))
    assert xrt.split()[3:8] == ["clk0", "clk90", "clk180", "clk270", "clk360"]
    assert xrt.split()[8:12] == ["0", "0", "0", "pfd_req"] and xrt.split()[16] == "inwin"
    src = next(s for s in deck.splitlines() if s.startswith("Vclk90 "))
    pts = [float(x) for x in src[src.index("PWL(") + 4:-1].split()]
    times, vals = pts[0::2], pts[1::2]
    keep = t >= t_from
    assert times[0] == pytest.approx(0.0, abs=1e-15)      # shifted to the replay's start
    assert times[-1] == pytest.approx(t[-1] - t_from, rel=1e-5)
    # the replay, linear between its points, is the lock run's tap at every written time point
    assert np.interp(t[keep] - t_from, times, vals) == pytest.approx(w["v(clk90)"][keep],
                                                                      abs=1e-3)
    assert len(times) < keep.sum() / 4                     # the rails' runs are not replayed
    with pytest.raises(rb.BenchError, match="no replay"):
        line.retime_deck(env, FIN, w, t[-1] + T, "window_0")


def test_replay_start_leaves_settled_cycles_before_every_read():
    rises = np.arange(40) * T + 0.3e-9
    t0 = line.replay_start(rises, FIN)
    first_read = rises[-line.INWIN_READS]
    assert first_read - t0 == pytest.approx((line.REPLAY_LEAD + 1.25) * T)
    assert line.INWIN_READS < line.WINDOW          # every read lies inside the settled window
    with pytest.raises(rb.BenchError, match="fewer than"):
        line.replay_start(rises[:line.INWIN_READS + line.REPLAY_LEAD], FIN)


def test_replay_points_drop_only_rail_runs():
    x = np.array([0, 0, 0, 0.9, 1.8, 1.8, 1.8, 1.8, 0.9, 0, 0])
    assert line.replay_points(x, 1.8).tolist() == [0, 2, 3, 4, 7, 8, 9, 10]
    assert line.replay_points(np.full(5, 0.9), 1.8).tolist() == [0, 1, 2, 3, 4]


def test_lock_step_is_10_ps_at_ff_cold_and_a_hundredth_of_700_mhz_elsewhere(tmp_path):
    assert line.step_max("ff_cold") == pytest.approx(10e-12)
    assert line.step_max("tt") == line.step_max("ss_hot") == pytest.approx(14.3e-12)
    steps = {}
    for corner, fin in (("tt", 700e6), ("tt", 400e6), ("ff_cold", 700e6), ("ss_hot", 400e6)):
        env = types.SimpleNamespace(vdd=VDD, corner=corner, header=tmp_path / "h.spice",
                                    netlist=tmp_path / "c.spice")
        env.netlist.write_text("".join((rb.ROOT / "spice" / f"{c}.spice").read_text()
                                       for c in ("rq_pfd_f", "rq_dcd", "rq_retime")))
        deck = line.lock_deck(env, fin, 1, 1.0, 0.3e-9, 48)
        steps[(corner, fin)] = [float(m) for m in re.findall(r"^tran (\S+) ", deck, re.M)]
    assert steps[("tt", 700e6)] == pytest.approx([1 / 700e6 / 100] * 2, rel=1e-3)
    assert steps[("tt", 400e6)] == pytest.approx([14.3e-12] * 2, rel=1e-3)
    assert steps[("ss_hot", 400e6)] == pytest.approx([14.3e-12] * 2, rel=1e-3)
    assert steps[("ff_cold", 700e6)] == pytest.approx([10e-12] * 2, rel=1e-3)


def test_lock_deck_stops_each_transient_once_settled(tmp_path):
    env = types.SimpleNamespace(vdd=VDD, corner="tt", header=tmp_path / "h.spice",
                                netlist=tmp_path / "c.spice")
    env.netlist.write_text("".join((rb.ROOT / "spice" / f"{c}.spice").read_text()
                                   for c in ("rq_pfd_f", "rq_dcd", "rq_retime")))
    deck = line.lock_deck(env, FIN, 1, 1.0, 0.3e-9, 200, 120, drift=(2e-5, 2e-4))
    first, second = deck.split("\ntran ")[1:3]
    assert float(first.split()[1]) == pytest.approx(200 * T, rel=1e-5)
    assert float(second.split()[1]) == pytest.approx(120 * T, rel=1e-5)
    t0 = line.check_time(FIN, 0.3e-9, line.CHECK_FIRST)
    assert t0 == pytest.approx(0.2e-9 + 0.3e-9 + (line.CHECK_FIRST + 0.625) * T)
    # an eighth of a period from each lane tap's edges, a quarter period apart after clk0's rise
    after = (t0 - 0.5e-9) % T
    assert min(abs(after - k * T / 4) for k in range(5)) == pytest.approx(T / 8)
    assert deck.count(f"let t_check = {t0:.9g}") == 2
    assert deck.count("stop when time > $&t_check") == 4
    assert "abs(vctl_now - vctl_back) lt 2e-05" in deck and "duty_moved lt 0.0002" in deck
    assert ("let duty_moved = abs(clk0_now - clk0_back + clk90_now - clk90_back + clk180_now - "
            "clk180_back + clk270_now - clk270_back) / 7.2") in deck
    assert f"let t_back = t_check - {line.WINDOW * T:.9g}" in deck
    assert "meas tran vctl_now avg v(vctl) from=$&t_now to=$&t_check" in deck
    assert "meas tran clk270_back avg v(clk270) from=$&t_first to=$&t_back" in deck
    times = line.check_times(FIN, 0.3e-9, 200)
    assert times[0] == pytest.approx(t0) and times[1] - times[0] == pytest.approx(4 * T)
    assert times[-1] <= 200 * T < times[-1] + 4 * T
    # each transient reports where it stopped before its waves are written
    assert first.index("echo line_bench_stop 0") < first.index("wrdata lock_0.txt")
    assert second.index("echo line_bench_stop 1") < second.index("wrdata lock_1.txt")
    assert "klu" in deck.split(".control")[0]
    # without drift the lengths are fixed
    assert "stop when" not in line.lock_deck(env, FIN, 1, 1.0, 0.3e-9, 48)


def stopped(cycles, vctl_slope, duty_slope=0.0):
    """vctl ramping by vctl_slope a cycle, and four taps whose duty ramps by duty_slope a cycle."""
    n = cycles + 2
    w = waves([0, 90, 180, 270, 360], [0.5] * 5, n=n)
    t = w["time"]
    w["v(vctl)"] = 0.9 + vctl_slope * t / T
    for deg, name in zip((0, 90, 180, 270), ("clk0", "clk90", "clk180", "clk270")):
        w[f"v({name})"] = sum(clock(t, np.array([0.3e-9 + deg / 360 * T + k * T]),
                                    0.5 + duty_slope * k) for k in range(n - 2))
    keep = t <= cycles * T
    return {k: v[keep] for k, v in w.items()}


def test_check_stop_reads_the_drift_as_the_deck_did():
    t_check = 39.5 * T
    tol = (2e-5, 1e-4)
    line.check_stop(stopped(40, 1e-6, 5e-6), FIN, VDD, t_check, tol)  # 16 uV, 0.008 % in 16
    # a stop that the waves do not bear out is a StopError, on which the bench runs to its caps
    with pytest.raises(line.StopError, match="vctl"):
        line.check_stop(stopped(40, 2e-6), FIN, VDD, t_check, tol)    # 32 uV
    with pytest.raises(line.StopError, match="duty"):
        line.check_stop(stopped(40, 0, 1e-5), FIN, VDD, t_check, tol)  # 0.016 %
    # waves that run on past the check, or begin inside the window, are not that transient's:
    # an error, and no rerun
    for w, tc in ((stopped(44, 0), t_check), (stopped(40, 0), 12.5 * T)):
        with pytest.raises(rb.BenchError, match="not just after") as e:
            line.check_stop(w, FIN, VDD, tc, tol)
        assert not isinstance(e.value, line.StopError)


def test_stops_reads_every_transient_or_fails():
    times = [[4.1e-8, 4.5000004e-8, 4.9e-8], [4.1e-8, 4.5e-8]]
    out = "x\nline_bench_stop 0 4.5E-08 1\nline_bench_done 0\nline_bench_stop 1 1.7E-07 0\n"
    assert line.stops(out, 2, times) == {0: (4.5000004e-8, True), 1: (1.7e-7, False)}
    with pytest.raises(rb.BenchError, match="not at a check"):
        line.stops(out.replace("4.5E-08 1", "4.7E-08 1"), 2, times)
    with pytest.raises(rb.BenchError):
        line.stops(out.replace("line_bench_stop 1", "line_bench_stop 3"), 2, times)
    with pytest.raises(rb.BenchError):
        line.stops("line_bench_stop 0 4.5E-08 1\n", 2, times)


def test_cycle_mean_removes_a_cycle_of_ripple():
    t = np.linspace(0, 10 * T, 10001)
    x = 1.0 + 1e-3 * np.sin(2 * np.pi * t / T) + 1e-6 * t / T
    assert line.cycle_mean(t, x, 3 * T, 4 * T) == pytest.approx(1.0 + 3.5e-6, abs=1e-9)
    assert line.cycle_mean(t, x, 3.2 * T, 4.2 * T) == pytest.approx(1.0 + 3.7e-6, abs=1e-9)


def test_delay_gain_is_the_slope_of_the_interpolation():
    c = {0.85: 2000e-12, 0.95: 1000e-12}
    g = line.delay_gain(c, 1000e-12 * np.sqrt(2))
    dv = 1e-6
    v = line.vctl_for(c, 1000e-12 * np.sqrt(2))
    slope = (np.exp(np.interp(v - dv, [0.85, 0.95], np.log([2000e-12, 1000e-12])))
             - np.exp(np.interp(v + dv, [0.85, 0.95], np.log([2000e-12, 1000e-12])))) / (2 * dv)
    assert g == pytest.approx(slope, rel=1e-4)
    with pytest.raises(rb.BenchError):
        line.delay_gain(c, 3000e-12)


def test_pauses_pass_only_after_a_met_stop():
    paused = ["1 : condition met: stop  when time > 2.5e-08", "doAnalyses: pause requested",
              "tran simulation interrupted", "x = 1",
              "2 : condition met: stop  when time > 4.5e-08", "doAnalyses: pause requested",
              "simulation interrupted"]
    assert rb.paused_lines(paused) == ["x = 1"]
    lone = paused + ["doAnalyses: pause requested", "simulation interrupted"]
    assert rb.paused_lines(lone) == ["x = 1", "doAnalyses: pause requested",
                                     "simulation interrupted"]
    # a pause on a step still iterating reports the limit; alone, the limit is an error
    limit = "doAnalyses: Too many iterations without convergence"
    assert rb.paused_lines([paused[0], limit, "tran simulation interrupted"]) == []
    assert rb.paused_lines([limit, "tran simulation interrupted"]) == [
        limit, "tran simulation interrupted"]


def test_reset_then_release_order():
    # dcc_en after four cycles of reset; PFD_F a quarter period after clk0's ninth edge
    assert line.dcc_time(FIN) == pytest.approx(0.2e-9 + 4 * T)
    assert line.release_time(FIN, 0.3e-9) == pytest.approx(0.2e-9 + 0.3e-9 + 8.25 * T)
    assert line.dcc_time(FIN) < line.release_time(FIN, 0.0)


# ---- input stand-ins ----
PFD = """.subckt rq_pfd_f vdd vss ref fb en up upb dn dnb
XMa ua ref us2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ; arms
XMb ub ref um vss sky130_fd_pr__nfet_01v8
+ w=1.89 l=0.15
XMc db fb dm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
.ends rq_pfd_f
.subckt other vdd ref
XMz o ref vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15
.ends other
"""


def test_input_gates_follow_the_cell():
    g = line.input_gates(PFD, "rq_pfd_f", "ref")
    assert g == {"p": "sky130_fd_pr__pfet_01v8 w=0.84 l=0.15",
                 "n": "sky130_fd_pr__nfet_01v8 w=1.89 l=0.15"}


def test_input_gates_match_rq_pfd_f_and_rq_dcd():
    text = (rb.ROOT / "spice" / "rq_pfd_f.spice").read_text()
    g = line.input_gates(text, "rq_pfd_f", "ref")
    assert g["p"].startswith("sky130_fd_pr__pfet_01v8 ") and g["n"].startswith("sky130_fd_pr__nfet_01v8 ")
    g = line.input_gates((rb.ROOT / "spice" / "rq_dcd.spice").read_text(), "rq_dcd", "c0")
    assert g["p"].startswith("sky130_fd_pr__pfet_01v8 w=0.84 ") and g["n"].startswith("sky130_fd_pr__nfet_01v8 w=0.42 ")


def test_input_gates_refuse_a_missing_or_odd_cell():
    with pytest.raises(rb.BenchError):
        line.input_gates(PFD, "rq_pfd_x", "ref")
    with pytest.raises(rb.BenchError):
        line.input_gates(PFD.replace("ua ref us2", "ua fb us2"), "rq_pfd_f", "ref")
    with pytest.raises(rb.BenchError):
        line.input_gates(PFD.replace("db fb dm", "db ref dm"), "rq_pfd_f", "ref")
