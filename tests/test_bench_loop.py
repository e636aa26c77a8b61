"""The loop bench's own measurement and checking code (benches/loop.py, benches/rqbench.py)."""
import numpy as np
import pytest

from benches import loop, rqbench as rb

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


def test_parse_points_drops_failed_and_inconsistent_measures():
    text = "\n".join(["point 0 0.95 1.5e-09 1.5e-09",      # good
                      "point 0 1.05 1.2e-09 1.6e-09",      # third and fourth edge disagree: lost edge
                      "point 0 1.15 0 0",                  # failed measure left at its preset 0
                      "point 1 0.95 garbled 1e-9",
                      "other text"])
    assert loop.parse_points(text) == {(0, 0.95): 1.5e-09}


GOOD = """* cells
.subckt rq_line vdd vss in out
XM1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1 out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Cw_out out vss 5f ; est. wire
Xsub vdd vss in out rq_tapbuf
.ends rq_line
.subckt rq_tapbuf vdd vss in out
XM1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends rq_tapbuf
"""


def test_transistor_check_passes_kit_devices_and_wire_estimates():
    rb.check_transistor_cells(GOOD, blocks=["rq_line", "rq_tapbuf"])


@pytest.mark.parametrize("bad", ["Bx out vss V=v(in)", "E1 out vss in vss 10", "S1 out vss in vss sw",
                                 "V1 out vss 0.9", "R1 out vss 1k", "C1 out vss 5f",
                                 "a1 [in] [out] buf"])
def test_transistor_check_refuses_ideal_elements(bad):
    text = GOOD.replace("Cw_out out vss 5f ; est. wire", bad)
    with pytest.raises(rb.BenchError):
        rb.check_transistor_cells(text, blocks=["rq_line", "rq_tapbuf"])


def test_transistor_check_refuses_a_missing_block():
    with pytest.raises(rb.BenchError):
        rb.check_transistor_cells(GOOD, blocks=["rq_line", "rq_tapbuf", "rq_lf"])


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


def test_figures_not_locked_when_lock_drops():
    w = synthetic_run(lambda k: -T / 4 * 0.5 ** k, lock_at=50 * T)
    t = w["time"]
    w["v(locked)"] = np.where((t > 50 * T) & (t < 120 * T), 1.8, 0.0)
    assert loop.figures(w, 1.8, 0.5 * T)["locked"] == 0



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
