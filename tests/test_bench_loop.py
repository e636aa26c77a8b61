# ------------------------------------------------------------------------------
# test_bench_loop.py  the loop bench's own measurement and checks
# ------------------------------------------------------------------------------
import pathlib
import re

import numpy as np
import pytest

from benches import loop, rqbench as rb
from meas import edges
from runs import loop_dev

T = loop.T


def curve(delay_at, band=1, xs=loop.VCTL_POINTS):
    return {(band, x): delay_at(x) for x in xs}


def test_vctl_for_interpolates_a_falling_curve():
    c = {0.5: 2000e-12, 1.0: 1000e-12}
    assert loop.vctl_for(c, 1500e-12) == pytest.approx(0.75)
    assert loop.vctl_for(c, 1200e-12) == pytest.approx(0.9)
    assert loop.vctl_for(c, 3000e-12) is None


def test_choose_band_picks_lock_nearest_mid_window():
    # band 1: delay T at 0.95 V (mid-window); band 2: delay T at 1.25 V; both hold 0.75 T inside
    pts = {}
    pts.update(curve(lambda x: T * (1 + 1.5 * (0.95 - x)), band=1))
    pts.update(curve(lambda x: T * (1 + 0.9 * (1.25 - x)), band=2))
    band, v_lock, v_start = loop.choose_band(pts)
    assert band == 1
    assert v_lock == pytest.approx(0.95, abs=1e-6)
    assert v_start == pytest.approx(0.95 + 0.25 / 1.5, abs=1e-6)
    # the same bands in the other order of preference: move band 1's lock to the window's edge
    pts = {}
    pts.update(curve(lambda x: T * (1 + 1.5 * (1.30 - x)), band=1))
    pts.update(curve(lambda x: T * (1 + 0.9 * (1.00 - x)), band=2))
    assert loop.choose_band(pts)[0] == 2


def test_choose_band_refuses_a_start_outside_the_window():
    # lock at 1.3 V, but 0.75 T needs 1.3 + 0.25/0.5 = 1.8 V: outside the window
    pts = curve(lambda x: T * (1 + 0.5 * (1.3 - x)), band=0)
    with pytest.raises(rb.BenchError):
        loop.choose_band(pts)


def write_band(path, delays_s, drop_first_at=None, drop_in_step=None, dt=10e-12):
    """A wrdata file of the five lane clocks over one band's vctl steps, for a line with the given
    stage delays; a tap may swallow the first pulse (start-up), or one settled pulse of a step
    (drop_in_step = (step, tap))."""
    n_steps = len(loop.VCTL_POINTS)
    t = np.arange(0, loop.step_start(n_steps), dt)
    rises = np.arange(int(loop.step_start(n_steps) / T)) * T + 0.2e-9
    cols, at = [], 0.0
    for k, _ in enumerate(loop.CLOCKS):
        at += delays_s[k - 1] if k else 0.0
        r = rises + at
        if drop_first_at is not None and k >= drop_first_at:
            r = r[1:]
        if drop_in_step is not None and k >= drop_in_step[1]:
            i = np.flatnonzero(r > loop.step_start(drop_in_step[0]) + 4.2 * T)[0]
            r = np.delete(r, i)
        cols.append(pulse_train(t, r, T / 2, 1.8))
    body = "\n".join(" ".join(f"{x:.9e}" for x in row) for row in zip(t, *cols))
    head = "time " + " ".join(f"v({c})" for c in loop.CLOCKS)
    path.write_text(head + "\n" + body + "\n")


STAGES = [280e-12, 300e-12, 290e-12, 310e-12]


def test_line_points_measure_stage_by_stage_through_a_swallowed_pulse(tmp_path):
    # 1180 ps in four stages; S4 swallows the first pulse, so the k-th edges of clk0 and clk360
    # are a period apart: the stage-by-stage delay is still 1180 ps, not 1180 ps + T
    for b in range(4):
        write_band(tmp_path / loop.line_file(b), [s * (1 + 0.1 * b) for s in STAGES],
                   drop_first_at=4 if b == 0 else None)
    pts = loop.line_points(tmp_path, 1.8)
    for x in loop.VCTL_POINTS:
        assert pts[(0, x)].complete
        assert pts[(0, x)].total == pytest.approx(1180e-12, abs=1e-12)
    assert pts[(2, loop.VCTL_POINTS[3])].total == pytest.approx(1.2 * 1180e-12, abs=1e-12)


def test_line_points_leave_out_a_step_that_loses_a_settled_edge(tmp_path):
    for b in range(4):
        write_band(tmp_path / loop.line_file(b), STAGES,
                   drop_in_step=(2, 3) if b == 1 else None)
    pts = loop.line_points(tmp_path, 1.8)
    assert not pts[(1, loop.VCTL_POINTS[2])].complete
    d = loop.delays(pts)
    assert (1, loop.VCTL_POINTS[2]) not in d and len(d) == 4 * len(loop.VCTL_POINTS) - 1


def test_line_points_fail_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(ValueError):
        loop.line_points(tmp_path, 1.8)
    for b in range(4):
        write_band(tmp_path / loop.line_file(b), STAGES)
    f = tmp_path / loop.line_file(3)
    f.write_text(f.read_text().replace("v(clk270)", "v(clkx)"))
    with pytest.raises(ValueError):
        loop.line_points(tmp_path, 1.8)


GOOD = """* cells
.subckt rq_line vdd vss in out
XM1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1 out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Cw_out out vss 5f ; est. wire
Xsub vdd vss in out rq_line_tap
.ends rq_line
.subckt rq_line_tap vdd vss in out
XM1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends rq_line_tap
"""


def test_transistor_check_passes_kit_devices_and_wire_estimates():
    rb.check_transistor_cells(GOOD, blocks=["rq_line", "rq_line_tap"])


@pytest.mark.parametrize("bad", ["Bx out vss V=v(in)", "E1 out vss in vss 10", "S1 out vss in vss sw",
                                 "V1 out vss 0.9", "R1 out vss 1k", "C1 out vss 5f",
                                 "a1 [in] [out] buf"])
def test_transistor_check_refuses_ideal_elements(bad):
    text = GOOD.replace("Cw_out out vss 5f ; est. wire", bad)
    with pytest.raises(rb.BenchError):
        rb.check_transistor_cells(text, blocks=["rq_line", "rq_line_tap"])


FLAT = """* The cells of bench tune
* rq_line, extracted by Magic
.subckt rq_line vdd vss in out
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 out cb sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw0 out vss 1.2e-15
Cw1 in out 4.17e-18
.ends
.subckt rq_line_tap vdd vss in out
XM1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends rq_line_tap
"""


def test_views_tell_the_extraction_from_the_schematic():
    assert rb.views(FLAT) == {"rq_line": "extracted", "rq_line_tap": "schematic"}
    assert rb.views(GOOD) == {"rq_line": "schematic", "rq_line_tap": "schematic"}
    assert rb.views(FLAT.replace("* rq_line, extracted", "* rq_other, extracted"))["rq_line"] == "schematic"
    project = FLAT.replace("extracted by Magic", "extracted by the project")
    assert rb.views(project)["rq_line"] == "extracted"
    assert rb.views(FLAT.replace("extracted by Magic", "extracted by hand"))["rq_line"] == "schematic"


def test_transistor_check_passes_an_extraction_and_its_wiring():
    rb.check_transistor_cells(FLAT, blocks=["rq_line", "rq_line_tap"])


@pytest.mark.parametrize("bad", ["C1 out vss 5f", "R0 out vss 12", "X2 in out rq_line_tap",
                                 "Bx out vss V=v(in)"])
def test_transistor_check_refuses_ideal_elements_in_an_extraction(bad):
    with pytest.raises(rb.BenchError):
        rb.check_transistor_cells(FLAT.replace("Cw1 in out 4.17e-18", bad),
                                  blocks=["rq_line", "rq_line_tap"])


def test_transistor_check_refuses_extraction_wiring_in_a_schematic():
    text = FLAT.replace("* rq_line, extracted by Magic\n", "")
    with pytest.raises(rb.BenchError):
        rb.check_transistor_cells(text, blocks=["rq_line", "rq_line_tap"])


def test_transistor_check_refuses_a_missing_block():
    with pytest.raises(rb.BenchError):
        rb.check_transistor_cells(GOOD, blocks=["rq_line", "rq_line_tap", "rq_lf"])


def test_clock_source_has_the_duty_at_mid_level():
    s = rb.clock_source("clk", "clk_in", 600e6, 0.45, 1.8)
    pw = float(s.split("PULSE(")[1].split()[5])
    edge = float(s.split("PULSE(")[1].split()[3])
    assert pw + edge == pytest.approx(0.45 / 600e6)
    assert "Rclk clk_src clk_in 100" in s


def test_env_fails_without_signoff_files(tmp_path):
    with pytest.raises(rb.BenchError):
        rb.Env({})
    e = {"SIGNOFF_HEADER": str(tmp_path / "h"), "SIGNOFF_NETLIST": str(tmp_path / "n"),
         "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
         "SIGNOFF_CORNER": "tt"}
    with pytest.raises(rb.BenchError):
        rb.Env(e)


def test_read_meas_fails_on_a_missing_measure():
    assert rb.read_meas("tp = 1.5e-10\n", ["tp"]) == {"tp": 1.5e-10}
    with pytest.raises(rb.BenchError):
        rb.read_meas("tp = 1.5e-10\n", ["tp", "tf"])


def pulse_train(t, rises, width, vdd, tr=20e-12):
    """Pulses with linear edges tr wide, centred on each rise and at rise + width."""
    k = np.clip(np.searchsorted(rises, t + tr) - 1, 0, len(rises) - 1)
    r = rises[k]
    up = np.clip((t - r) / tr + 0.5, 0, 1)
    down = np.clip((r + width - t) / tr + 0.5, 0, 1)
    return vdd * np.minimum(up, down)


def synthetic_run(e_of_k, n=200, vdd=1.8, dt=5e-12, lock_at=None, duty90=0.5, i_supply=-1e-3):
    """Waveforms of a loop whose clk360 edge k lands e_of_k(k) after clk0 edge k+1."""
    t = np.arange(0, (n + 2) * T, dt)
    r0 = np.arange(n + 3) * T + T / 3
    clk0 = pulse_train(t, r0, T / 2, vdd)
    e = np.array([e_of_k(k) for k in range(n)])
    clk360 = pulse_train(t, r0[1:n + 1] + e, T / 2, vdd)
    clk90 = pulse_train(t, r0 + T / 4, duty90 * T, vdd)
    locked = np.zeros_like(t) if lock_at is None else np.where(t > lock_at, vdd, 0.0)
    return {"time": t, "v(clk0)": clk0, "v(xcore.clk360)": clk360, "v(clk90)": clk90,
            "v(locked)": locked, "v(lol)": np.zeros_like(t), "i(vdd)": np.full_like(t, i_supply),
            "v(xcore.upc)": np.zeros_like(t), "v(xcore.dnc)": np.zeros_like(t)}


def test_figures_of_a_settling_run():
    # -T/4 start decaying by 0.8 a cycle to +3 ps, locked at cycle 100, 48 % duty on clk90
    e0, ef = -T / 4, 3e-12
    w = synthetic_run(lambda k: ef + (e0 - ef) * 0.8 ** k, lock_at=100 * T, duty90=0.48)
    f = loop.figures(w, 1.8, 0.5 * T)
    assert f["locked"] == 1
    assert f["static_error_ps"] == pytest.approx(3.0, abs=0.1)
    assert f["static_error_signed_ps"] > 0
    assert f["initial_error_ps"] == pytest.approx(e0 * 1e12, abs=0.5)
    k = int(np.ceil(np.log(10e-12 / abs(e0 - ef)) / np.log(0.8)))
    assert abs(f["settle_cycles"] - k) <= 1
    assert f["overshoot_pct"] == pytest.approx(0.0, abs=0.1)
    assert f["dj_pp_ps"] < 0.1                       # duty error is no jitter (R10)
    assert f["power_mw"] == pytest.approx(1.8, rel=1e-3)
    assert f["coarse_pulses_in_lock"] == 0


def test_figures_sign_follows_a_long_line():
    w = synthetic_run(lambda k: -7e-12 + (T / 8) * 0.7 ** k, lock_at=80 * T)
    f = loop.figures(w, 1.8, 0.5 * T)
    assert f["static_error_signed_ps"] == pytest.approx(-7.0, abs=0.1)
    assert f["static_error_ps"] == pytest.approx(7.0, abs=0.1)


def test_figures_not_locked_without_the_logic_lock():
    w = synthetic_run(lambda k: -T / 4 * 0.5 ** k, lock_at=None)
    assert loop.figures(w, 1.8, 0.5 * T)["locked"] == 0


def test_figures_not_locked_when_lock_comes_inside_the_window():
    w = synthetic_run(lambda k: -T / 4 * 0.5 ** k, lock_at=170 * T)
    f = loop.figures(w, 1.8, 0.5 * T)
    assert f["locked"] == 0 and f["cycles_in_lock"] < loop.WINDOW
    w = synthetic_run(lambda k: -T / 4 * 0.5 ** k, lock_at=140 * T)
    assert loop.figures(w, 1.8, 0.5 * T)["locked"] == 1


def test_figures_not_locked_when_lock_drops():
    w = synthetic_run(lambda k: -T / 4 * 0.5 ** k, lock_at=50 * T)
    t = w["time"]
    w["v(locked)"] = np.where((t > 50 * T) & (t < 120 * T), 1.8, 0.0)
    assert loop.figures(w, 1.8, 0.5 * T)["locked"] == 0



def test_length_check_passes_a_lock_and_a_settled_error_ahead_of_the_window():
    # 200 cycles, so the window of the last 48 starts near cycle 153
    w = synthetic_run(lambda k: -T / 4 * 0.97 ** k, lock_at=145 * T)
    loop.check_length(w, 1.8, 0.5 * T)


def test_length_check_fails_a_lock_declared_inside_the_window():
    w = synthetic_run(lambda k: -T / 4 * 0.97 ** k, lock_at=160 * T)
    with pytest.raises(rb.BenchError, match="too short"):
        loop.check_length(w, 1.8, 0.5 * T)
    with pytest.raises(rb.BenchError, match="not declared"):
        loop.check_length(synthetic_run(lambda k: -T / 4 * 0.97 ** k), 1.8, 0.5 * T)


def test_length_check_fails_a_window_that_starts_before_the_error_settles():
    # -417 ps decaying by 0.99 a cycle is 19 ps off the window's mean when the window starts; by
    # 0.97 a cycle it stays within 10 ps of it from cycle 115 on
    w = synthetic_run(lambda k: -T / 4 * 0.99 ** k, lock_at=100 * T)
    with pytest.raises(rb.BenchError, match="settled"):
        loop.check_length(w, 1.8, 0.5 * T)
    loop.check_length(synthetic_run(lambda k: -T / 4 * 0.97 ** k, lock_at=100 * T), 1.8, 0.5 * T)


def test_length_check_fails_a_run_shorter_than_the_window():
    w = synthetic_run(lambda k: -T / 4 * 0.5 ** k, n=40, lock_at=10 * T)
    with pytest.raises(rb.BenchError, match="too few"):
        loop.check_length(w, 1.8, 0.5 * T)


def test_clock_pwl_has_the_period_duty_and_pause():
    f, vdd = 600e6, 1.8
    text = rb.clock_pwl("clk", "clk_in", f, 0.5, vdd, 40 / f, gap=(10 / f, 20 / f))
    body = text.split("PWL(")[1].split(")")[0].split()
    pts = np.array(body, dtype=float).reshape(-1, 2)
    t, v = pts[:, 0], pts[:, 1]
    assert (np.diff(t) >= 0).all()
    rises = edges_of(t, v, vdd / 2, True)
    falls = edges_of(t, v, vdd / 2, False)
    assert np.allclose(np.diff(rises)[:5], 1 / f)
    assert np.allclose((falls - rises[: len(falls)])[:5], 0.5 / f)
    # no edge inside the pause, and the clock comes back after it
    assert not ((rises > 10 / f) & (rises < 20 / f)).any()
    assert (rises > 20 / f).sum() >= 15
    assert "Rclk clk_src clk_in 100" in text


def edges_of(t, v, level, rising):
    from meas import edges
    tt = np.linspace(t[0], t[-1], 200001)
    return edges.crossings(tt, np.interp(tt, t, v), level, rising=rising)


def test_law_fall_of_the_pump_law():
    # 417 ps short for five cycles, I_F 100 uA, I_C 400 uA, Td 68 ps, 2.3 pF:
    # (100 uA x 417 ps + 400 uA x 349 ps) / 2.3 pF = 78.8 mV a cycle
    e = np.full(8, -417e-12)
    got = loop.law_fall(e, 100e-6, 400e-6, 68e-12, 2.3e-12)
    assert got == pytest.approx(5 * (41.7e-15 + 139.6e-15) / 2.3e-12, rel=1e-9)
    assert loop.law_fall(-e, 100e-6, 400e-6, 68e-12, 2.3e-12) == pytest.approx(got, rel=1e-12)
    # below Td only the fine pump counts; the two currents are not interchangeable
    assert loop.law_fall(np.full(5, 50e-12), 100e-6, 400e-6, 68e-12, 1e-12) == \
        pytest.approx(5 * 100e-6 * 50e-12 / 1e-12, rel=1e-9)
    assert loop.law_fall(e, 400e-6, 100e-6, 68e-12, 2.3e-12) == \
        pytest.approx(5 * (166.8e-15 + 34.9e-15) / 2.3e-12, rel=1e-9)
    with pytest.raises(ValueError):
        loop.law_fall(e[:4], 100e-6, 400e-6, 68e-12, 2.3e-12)


def test_coarse_off_step_sign_and_size():
    r360 = 1e-6 + np.arange(40) * T
    e = np.full(40, 2e-12)
    e[21:] = -1e-12                        # the cycle after coarse_en falls and on
    t_off = r360[20] - 0.3 * T             # edge 20 is in flight across the fall
    assert loop.coarse_off_step(e, r360, t_off) == pytest.approx(-3e-12, abs=1e-18)
    assert loop.coarse_off_step(-e, r360, t_off) == pytest.approx(3e-12, abs=1e-18)
    e[20] = 50e-12                         # the cycle in flight is not counted
    assert loop.coarse_off_step(e, r360, t_off) == pytest.approx(-3e-12, abs=1e-18)
    with pytest.raises(ValueError):
        loop.coarse_off_step(e, r360, r360[2])
    with pytest.raises(ValueError):
        loop.coarse_off_step(e, r360, r360[-2])


def test_law_figures_from_the_law_run_text():
    slope = loop.LAW_SWING / (12 * T)
    text = "\n".join(["law idle_f 1e-9", "law up_f 1.21e-4", "law dn_f -1.19e-4",
                      "law idle_c 2e-9", "law up_c 4.82e-4", "law dn_c -4.78e-4",
                      "i_hold = 1.0e-6", f"i_ramp = {1.0e-6 - 2.3e-12 * slope:.9e}"])
    i_f, i_c, c = loop.law_figures(text)
    assert i_f == pytest.approx(120e-6, rel=1e-6)
    assert i_c == pytest.approx(480e-6, rel=1e-6)
    assert c == pytest.approx(2.3e-12, rel=1e-6)
    with pytest.raises(rb.BenchError):
        loop.law_figures(text.replace("law dn_c -4.78e-4", "law dn_c"))
    with pytest.raises(rb.BenchError):
        loop.law_figures(text.replace("i_ramp", "i_rmp"))


def test_figures_print_the_coarse_step_and_the_first_fall():
    w = synthetic_run(lambda k: -T / 4 * 0.8 ** k, lock_at=100 * T)
    t = w["time"]
    t_rel = 0.5 * T
    w["v(coarse_en)"] = np.where((t > t_rel) & (t < 100 * T), 1.8, 0.0)
    w["v(xcore.vctl)"] = 1.25 - 0.02 * np.clip((t - t_rel) / T, 0, 50)   # 20 mV a cycle
    f = loop.figures(w, 1.8, t_rel, law=(100e-6, 400e-6, 68e-12, 2.3e-12))
    assert f["vctl_fall_5_mv"] == pytest.approx(100.0, abs=0.5)
    assert f["coarse_off_step_ps"] == pytest.approx(0.0, abs=0.05)
    assert f["vctl_fall_5_law_mv"] > 0


def test_line_points_count_a_stage_near_a_period_as_lost(tmp_path):
    # a stage of 1.02 T reads as 0.02 T from the settled cycles: ambiguous, so no point
    for b in range(4):
        write_band(tmp_path / loop.line_file(b),
                   [280e-12, 1.02 * T, 290e-12, 310e-12] if b == 2 else STAGES)
    pts = loop.line_points(tmp_path, 1.8)
    assert not any(pts[(2, x)].complete for x in loop.VCTL_POINTS)
    assert all(pts[(1, x)].complete for x in loop.VCTL_POINTS)


def test_core_instances_follow_rq_core(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text("* core\n.subckt rq_core vdd vss a b\nXone vdd vss a n1 rq_x ; note\n"
                    "* Xtwo commented out\nXtwo vdd vss n1\n+ b rq_y\n.ends rq_core\n"
                    "Xone vdd vss q q rq_z\n")
    assert loop.core_instances(["Xtwo", "Xone"], core) == ["Xtwo vdd 0 n1 b rq_y",
                                                           "Xone vdd 0 a n1 rq_x"]
    with pytest.raises(rb.BenchError):
        loop.core_instances(["Xthree"], core)
    lines = loop.core_instances(["Xinb", "Xline", "Xcf", "Xcc", "Xlf", "Xbias"])
    assert all(" 0 " in l and " vss " not in l for l in lines)


def test_window_top_from_the_bias_run():
    assert loop.window_top("noise\nbias v_hi 1.426475e+00\n") == pytest.approx(1.426475)
    with pytest.raises(rb.BenchError):
        loop.window_top("bias v_g 0.86\n")
    deck = loop.bias_deck(type("E", (), {"corner": "tt", "header": "h", "netlist": "n",
                                         "vdd": 1.8})())
    assert "rq_bias" in deck and "v(v_hi)" in deck


def test_choose_band_takes_the_window_it_is_given():
    # lock at 1.0 V, 90 degrees short at 1.39 V: outside a window to 1.35 V, inside one to 1.43 V
    pts = curve(lambda x: T * (1 + 0.25 / 0.39 * (1.0 - x)), band=1)
    with pytest.raises(rb.BenchError):
        loop.choose_band(pts, (0.55, 1.35))
    band, v_lock, v_start = loop.choose_band(pts, (0.55, 1.43))
    assert band == 1 and v_start == pytest.approx(1.39, abs=1e-6)


# ---------------------------------------------------------------- reset from the deck

ROOT = rb.ROOT


def verilog_code(text):
    """Verilog source with its comments and strings removed."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return re.sub(r'"(\\.|[^"\\])*"', '""', text)


def timed_events(text):
    """Constructs that schedule an event at a time of their own: delays, initial blocks, waits."""
    code = verilog_code(text)
    found = [m.group(0) for m in re.finditer(r"#+\s*[\w.(]+", code)]
    found += [w for w in ("initial", "wait", "fork", "forever") if re.search(rf"\b{w}\b", code)]
    return found


def test_timed_events_found_in_a_wrapper_that_has_them():
    plain = "module m(input wire a, output wire b);\n  reg r = 1'b0; // a #0.5 here is text\n" \
            "  always @(negedge a) r <= 1'b1;\n  assign b = r;\nendmodule\n"
    assert timed_events(plain) == []
    assert timed_events(plain.replace("r <= 1'b1", "#0.3 r = 1'b1")) == ["#0.3"]
    assert timed_events(plain.replace("assign b = r;", "initial r = 1'b1;\n  assign b = r;")) \
        == ["initial"]
    assert timed_events(plain.replace("r <= 1'b1", "r <= #1 1'b1")) == ["#1"]
    assert timed_events(plain.replace("// a #0.5 here is text", '/* #2 */ initial $display("#3");'))\
        == ["initial"]


def test_the_cosim_wrapper_holds_no_timed_event():
    text = (ROOT / "rtl" / "rq_ctl_cosim.sv").read_text()
    assert "module rq_ctl_cosim" in text
    assert timed_events(text) == []


def test_timed_events_found_in_a_copy_of_the_wrapper_with_its_own_reset():
    text = (ROOT / "rtl" / "rq_ctl_cosim.sv").read_text()
    # deliberate test bug, in a copy: the wrapper's earlier power-on reset of its own
    anchor = "    always @(negedge rstb_core)"
    bad = text.replace(anchor, "    initial begin\n        #0.2 por_val = 1'b0;\n"
                               "        #0.3 por_force = 1'b0;\n    end\n\n" + anchor)
    assert bad != text
    assert timed_events(bad) == ["#0.2", "#0.3", "initial"]


def reset_pwl(deck, name):
    """(time, level) corners of the deck's PWL source `name` on rstb; raises on a missing,
    repeated or garbled source."""
    lines = [l for l in deck.splitlines()
             if l.split()[:3] and [w.lower() for w in l.split()[:3]] == [name.lower(), "rstb", "0"]]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} sources {name} on rstb")
    m = re.fullmatch(r"\S+\s+rstb\s+0\s+pwl\(([^()]*)\)\s*", lines[0], flags=re.I)
    if not m:
        raise ValueError(f"not a PWL source: {lines[0]!r}")
    values = [rb_number(x) for x in m.group(1).split()]
    if len(values) < 4 or len(values) % 2:
        raise ValueError(f"odd PWL: {lines[0]!r}")
    t, v = values[0::2], values[1::2]
    if t[0] != 0 or any(b <= a for a, b in zip(t, t[1:])):
        raise ValueError(f"PWL times not rising from 0: {lines[0]!r}")
    return list(zip(t, v))


def rb_number(word):
    m = re.fullmatch(r"([-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?)([a-z]*)", word.lower())
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    if not m or m.group(4) not in scale:
        raise ValueError(f"not a number: {word!r}")
    return float(m.group(1)) * scale[m.group(4)]


def reset_edges(pwl, vdd):
    """rstb's level at time 0, and the times of its first fall and of its release after it."""
    t = np.array([p[0] for p in pwl])
    v = np.array([p[1] for p in pwl])
    tt = np.linspace(0, t[-1], 100001)
    vv = np.interp(tt, t, v)
    falls = edges.crossings(tt, vv, vdd / 2, rising=False)
    rises = edges.crossings(tt, vv, vdd / 2, rising=True)
    if len(falls) != 1 or len(rises) != 1 or rises[0] < falls[0]:
        raise ValueError(f"rstb is not high, low, then high: {pwl}")
    return v[0], falls[0], rises[0]


class DeckEnv:
    corner, header, netlist, vdd = "tt", "h.spice", "n.spice", 1.8


def test_the_loop_deck_starts_rstb_high_and_pulls_it_low_near_1_ns():
    deck = loop.loop_deck(DeckEnv(), 1, 1.2, pathlib.Path("/r/rq_ctl_cosim.vvp"))
    start, fall, release = reset_edges(reset_pwl(deck, "Vrst"), 1.8)
    assert start == pytest.approx(1.8)
    assert 0.5e-9 <= fall <= 2e-9
    assert release - fall >= 2e-9 and release <= 10e-9


def test_the_smoke_deck_starts_rstb_high_and_pulls_it_low():
    deck = (ROOT / "tests" / "cases" / "cosim_smoke.cir").read_text()
    start, fall, release = reset_edges(reset_pwl(deck, "vrstb"), 1.8)
    assert start == pytest.approx(1.8)
    assert 0.5e-9 <= fall <= 2e-9 and release > 30e-9


@pytest.mark.parametrize("bad", [
    "",                                                        # no source
    "Vrst rstb 0 1.8",                                         # not a PWL
    "Vrst rstb 0 PWL(0 1.8 1n 1.8 1.2n)",                      # odd count
    "Vrst rstb 0 PWL(0 1.8 1n 1.8 1.2n 0 5x 0 5.2n 1.8)",      # garbled value
    "Vrst rstb 0 PWL(0 1.8 1.2n 1.8 1n 0 5n 0 5.2n 1.8)",      # time going back
    "Vrst rstb 0 PWL(0 1.8 1n 1.8 1.2n 0 5n 0 5.2n 1.8)\nVrst rstb 0 1.8",   # two sources
])
def test_reset_parser_fails_on_a_missing_or_garbled_source(bad):
    with pytest.raises(ValueError):
        reset_pwl("* deck\n" + bad + "\n.end\n", "Vrst")


def test_reset_edges_refuse_a_deck_that_starts_low_or_never_releases():
    good = "Vrst rstb 0 PWL(0 1.8 1n 1.8 1.2n 0 5n 0 5.2n 1.8)"
    assert reset_edges(reset_pwl(good, "Vrst"), 1.8)[1:] == pytest.approx((1.1e-9, 5.1e-9),
                                                                           abs=1e-12)
    # the old source: low from time 0, so no falling edge
    with pytest.raises(ValueError):
        reset_edges(reset_pwl("Vrst rstb 0 PWL(0 0 5n 0 5.2n 1.8)", "Vrst"), 1.8)
    with pytest.raises(ValueError):
        reset_edges(reset_pwl("Vrst rstb 0 PWL(0 1.8 1n 1.8 1.2n 0)", "Vrst"), 1.8)


def test_the_loop_deck_takes_its_frequency():
    # 400 MHz: 2.5 ns period, 25 ps step (100 a cycle), 100 cycles end at 250 ns
    deck = loop.loop_deck(DeckEnv(), 0, 1.2, pathlib.Path("x.vvp"), cycles=100, freq=400e6)
    tran = [l.split() for l in deck.splitlines() if l.startswith("tran ")]
    assert len(tran) == 1
    assert float(tran[0][1]) == pytest.approx(25e-12)
    assert float(tran[0][2]) == pytest.approx(250e-9)
    pulse = [l for l in deck.splitlines() if "PULSE(" in l][0]
    assert float(pulse.split("PULSE(")[1].split(")")[0].split()[6]) == pytest.approx(2.5e-9)
    deck = loop.loop_deck(DeckEnv(), 0, 1.2, pathlib.Path("x.vvp"), cycles=100)
    tran = [l.split() for l in deck.splitlines() if l.startswith("tran ")][0]
    assert float(tran[2]) == pytest.approx(100 / 600e6, rel=1e-3)


# ---------------------------------------------------------------- range summary

RUN_700 = """transistor blocks: [...]; run folder /tmp/rq_loop/range_700MHz
commit abc1234
700 MHz, band search picked band 0; PFDs released 1 time(s), last at 500.0 ns
locked = 1
settle_cycles = 12
overshoot_pct = 3.5
static_error_ps = 4.25
static_error_signed_ps = -4.25
dj_pp_ps = 0.31
power_mw = 6.4
freq_mhz = 700
band = 0
cal_fail = 0
"""


def test_summary_rows_follow_the_files(tmp_path):
    a, b = tmp_path / "loop_range_700.txt", tmp_path / "loop_range_400.txt"
    a.write_text(RUN_700)
    b.write_text(RUN_700.replace("= 700", "= 400").replace("band = 0", "band = 3")
                 .replace("= -4.25", "= 2.5"))
    text, failed = loop_dev.summary([a, b])
    rows = [l.split() for l in text.splitlines()[1:]]
    assert failed == 0
    assert rows[0] == ["700", "0", "1", "12", "3.50", "-4.25", "0.31", "6.40", "0", "abc1234"]
    assert rows[1][:2] == ["400", "3"] and rows[1][5] == "+2.50"
    text, _ = loop_dev.summary([b, a])
    assert [l.split()[0] for l in text.splitlines()[1:]] == ["400", "700"]


def test_summary_keeps_a_failed_run(tmp_path):
    a = tmp_path / "loop_range_550.txt"
    a.write_text("commit abc1234\nFAILED: ngspice: time reversal in Icarus Shim VPI\n")
    b = tmp_path / "loop_range_450.txt"
    b.write_text("commit abc1234\nTraceback (most recent call last):\n")
    text, failed = loop_dev.summary([a, b])
    assert failed == 2
    assert "loop_range_550  failed: ngspice: time reversal" in text
    assert "loop_range_450  failed: no figures" in text


@pytest.mark.parametrize("edit", [lambda s: s.replace("commit abc1234\n", ""),
                                  lambda s: s.replace("dj_pp_ps = 0.31", "dj_pp_ps = nan ps"),
                                  lambda s: s.replace("power_mw = 6.4\n", "")])
def test_summary_fails_on_a_garbled_run(tmp_path, edit):
    a = tmp_path / "loop_range_700.txt"
    a.write_text(edit(RUN_700))
    with pytest.raises(ValueError):
        loop_dev.summary([a])


def test_summary_fails_on_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        loop_dev.summary([tmp_path / "loop_range_500.txt"])


def test_the_loop_deck_saves_what_it_writes():
    deck = loop.loop_deck(DeckEnv(), 0, 1.2, pathlib.Path("x.vvp"), cycles=10)
    save = [l.split()[1:] for l in deck.splitlines() if l.startswith(".save ")]
    written = [l.split()[2:] for l in deck.splitlines() if l.startswith("wrdata loop.txt ")]
    assert len(save) == 1 and len(written) == 1
    assert save[0] == written[0] == loop.LOOP_WAVES
    assert "v(xcore.clk360)" in save[0] and "i(vdd)" in save[0]
