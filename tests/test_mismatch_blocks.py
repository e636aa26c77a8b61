# ------------------------------------------------------------------------------
# test_mismatch_blocks.py  mismatch confined to one block, static error
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from meas import spacing as sp
from runs import mismatch_blocks as mb

T = 1 / 700e6
VDD = 1.8

DECK = """* two blocks
.subckt blk_a vdd vss in out
XM1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM2 out in vdd vdd sky130_fd_pr__pfet_01v8
+ w=2 l=0.15
Xsub vdd vss in out blk_b
.ends blk_a
.subckt blk_b vdd vss in out
XM1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ; note
.ends blk_b
XTOP n1 n2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
"""

KIT = """* kit
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1
+ swx_vth = {0.1+3e-3*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
Msky130_fd_pr__nfet_01v8 d g s b nshort_model l = {l} w = {w}
.ends sky130_fd_pr__nfet_01v8
.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
.param  l = 1 w = 1
.ends sky130_fd_pr__nfet_01v8_lvt
"""


# ---- confining ----
def test_confine_keeps_one_block_and_renames_the_rest():
    text, renamed = mb.confine(DECK, {"blk_a"})
    lines = text.splitlines()
    assert "sky130_fd_pr__nfet_01v8 w=1" in lines[2]
    assert lines[4] == "+ w=2 l=0.15" and lines[3].endswith("sky130_fd_pr__pfet_01v8")
    assert "sky130_fd_pr__nfet_01v8__nom w=1 l=0.15 ; note" in lines[8]
    assert "sky130_fd_pr__nfet_01v8__nom" in lines[10]
    assert renamed == {"sky130_fd_pr__nfet_01v8"}


def test_confine_reaches_a_continued_line_and_single_devices():
    text, _ = mb.confine(DECK, {"blk_b", "BLK_A:XM1", "bench"})
    lines = text.splitlines()
    assert "sky130_fd_pr__nfet_01v8 w=1" in lines[2]
    assert lines[3].endswith("sky130_fd_pr__pfet_01v8__nom")
    assert "__nom" not in lines[8] and "__nom" not in lines[10]


def test_confine_fails_on_a_broken_netlist():
    with pytest.raises(ValueError):
        mb.confine(DECK.replace(".ends blk_b", ""), set())
    with pytest.raises(ValueError):
        mb.confine(".ends blk_a\n", set())


# ---- nominal copies ----
def test_nominal_copy_is_renamed_and_has_no_mismatch():
    body = mb.kit_subckt(KIT, "sky130_fd_pr__nfet_01v8")
    assert "_lvt" not in body
    out = mb.nominal_copy(body, "sky130_fd_pr__nfet_01v8")
    assert out.splitlines()[0].split()[1] == "sky130_fd_pr__nfet_01v8__nom"
    assert out.splitlines()[-1] == ".ends sky130_fd_pr__nfet_01v8__nom"
    assert "MC_MM_SWITCH" not in out and "3e-3*0*AGAUSS" in out


def test_nominal_copy_fails_without_the_switch_or_the_device():
    with pytest.raises(ValueError):
        mb.nominal_library({"sky130_fd_pr__nfet_01v8_lvt"}, [KIT])
    with pytest.raises(ValueError):
        mb.nominal_library({"sky130_fd_pr__pfet_01v8"}, [KIT])


# ---- static error ----
def waves(offsets_ps, n=40, dt=2e-12, duties=(0.5,) * 5):
    """Square clocks at 700 MHz, clk0..clk360 at 0, 90, 180, 270, 360 degrees plus offsets,
    each with its duty."""
    t = np.arange(0, n * T, dt)
    w = {"time": t}
    for k, name in enumerate(sp.TAPS):
        shift = 1e-9 + k * T / 4 + offsets_ps[k] * 1e-12
        phase = ((t - shift) % T) / T
        w[f"v({name})"] = np.where((t >= shift) & (phase < duties[k]), VDD, 0.0)
    return w


@pytest.mark.parametrize("late", [6.0, -9.0])
def test_static_error_has_its_size_and_sign(late):
    err, spacing = mb.static_error(waves([0, 0, 0, 0, late]), 700e6, VDD, 2e-9)
    assert err * 1e12 == pytest.approx(late, abs=0.3)
    assert spacing == pytest.approx(abs(late) / (T * 1e12) * 360, abs=0.1)


def test_static_error_fails_without_clk360_edges():
    w = waves([0, 0, 0, 0, 0])
    w["v(clk360)"] = np.zeros_like(w["time"])
    with pytest.raises(ValueError):
        mb.static_error(w, 700e6, VDD, 2e-9)


# ---- statistics and seeds ----
@pytest.mark.parametrize("duties", [(0.5, 0.49, 0.5, 0.475, 0.5), (0.5, 0.51, 0.5, 0.525, 0.5)])
def test_tap_duties_known_answer_each_tap(duties):
    d = mb.tap_duties(waves([0] * 5, duties=duties), VDD)
    assert list(d) == list(sp.TAPS[:4])
    for k, n in enumerate(sp.TAPS[:4]):
        assert d[n] == pytest.approx(duties[k], abs=0.002)


def test_tap_duties_fail_on_a_stopped_tap_or_too_few_cycles():
    w = waves([0] * 5)
    w["v(clk270)"] = np.zeros_like(w["time"])
    with pytest.raises(ValueError):
        mb.tap_duties(w, VDD)
    with pytest.raises(ValueError):
        mb.tap_duties(waves([0] * 5, n=10), VDD)


def test_summary_known_answer_in_either_order():
    assert mb.summary([-4.0, 2.0, 8.0]) == pytest.approx((6.0, -4.0, 8.0))
    assert mb.summary([8.0, -4.0, 2.0]) == pytest.approx((6.0, -4.0, 8.0))
    with pytest.raises(ValueError):
        mb.summary([1.0])
    with pytest.raises(ValueError):
        mb.summary([1.0, float("nan")])


def test_seed_lists():
    assert mb.parse_seeds("1-3,7") == [1, 2, 3, 7]
    for bad in ("3-1", "0", "1,1", "a", ""):
        with pytest.raises(ValueError):
            mb.parse_seeds(bad)


def test_trial_cells(tmp_path):
    trial = tmp_path / "rq_pfd_f.spice"
    trial.write_text(".subckt rq_pfd_f a\n.ends rq_pfd_f\n")
    assert mb.parse_swaps([f"rq_pfd_f={trial}"]) == {"rq_pfd_f": str(trial)}
    assert ".subckt rq_pfd_f a" in mb.cells_text({"rq_pfd_f": str(trial)})
    for bad in (f"rq_nokit={trial}", "rq_pfd_f", f"rq_pfd_f={tmp_path}/none.spice"):
        with pytest.raises(ValueError):
            mb.parse_swaps([bad])
