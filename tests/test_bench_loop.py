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
