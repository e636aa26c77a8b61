# ------------------------------------------------------------------------------
# test_r3r6_retime.py  rq_retime bench code, then one run at tt
# ------------------------------------------------------------------------------
import pathlib
import re
import subprocess
import sys

import pytest

from runs import r3r6_retime as rt

ROOT = pathlib.Path(__file__).resolve().parents[1]
T = 1 / 600e6


# ---- the bench's own code -------------------------------------------------------------------

def crossings(pts, level):
    """Times where a PWL list crosses `level`, with direction (+1 rising, -1 falling)."""
    out = []
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if (v0 - level) * (v1 - level) < 0:
            out.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), 1 if v1 > v0 else -1))
    return out


@pytest.mark.parametrize("duty", [0.45, 0.55])
def test_clock_pwl_edges_and_duty(duty):
    pts = rt.clock_pwl(1.8, 1e-9, 0.3e-9, duty, 5e-9)
    xs = crossings(pts, 0.9)
    rises = [t for t, d in xs if d > 0]
    falls = [t for t, d in xs if d < 0]
    assert rises[:3] == pytest.approx([0.3e-9, 1.3e-9, 2.3e-9], abs=1e-15)
    assert falls[0] == pytest.approx(0.3e-9 + duty * 1e-9, abs=1e-15)
    # 0-100 % ramps of TR: the segment around a rising crossing spans exactly TR
    i = next(k for k, (t, v) in enumerate(pts) if t > rises[0]) - 1
    assert pts[i + 1][0] - pts[i][0] == pytest.approx(rt.TR, abs=1e-15)


def test_clock_pwl_starts_in_steady_state():
    # high from -0.2 ns to +0.25 ns: the source must start high, and fall at 0.25 ns
    pts = rt.clock_pwl(1.8, 1e-9, -0.2e-9, 0.45, 3e-9)
    assert pts[0] == (0.0, 1.8)
    assert crossings(pts, 0.9)[0][0] == pytest.approx(0.25e-9, abs=1e-15)
    # an edge whose ramp straddles t = 0 starts from the interpolated value
    pts = rt.clock_pwl(1.8, 1e-9, 0.0, 0.5, 3e-9)
    assert pts[0] == (0.0, pytest.approx(0.9))


def test_clock_pwl_stops():
    pts = rt.clock_pwl(1.8, 1e-9, 0.3e-9, 0.5, 6e-9, stop=2.5e-9)
    assert max(t for t, _ in crossings(pts, 0.9)) < 2.5e-9 + rt.TR


def test_logic_levels():
    assert rt.logic(0.1, 1.8, "x") == 0
    assert rt.logic(1.7, 1.8, "x") == 1
    with pytest.raises(rt.BenchError):
        rt.logic(0.9, 1.8, "x")


@pytest.mark.parametrize("edge", [0.37, 0.81])
def test_bisect_finds_a_step_either_way(edge):
    rising = lambda x: int(x > edge)
    falling = lambda x: int(x < edge)
    assert rt.bisect(rising, 0.0, 1.0, 0, steps=20) == pytest.approx(edge, abs=1e-5)
    assert rt.bisect(falling, 0.0, 1.0, 1, steps=20) == pytest.approx(edge, abs=1e-5)
    with pytest.raises(rt.BenchError):
        rt.bisect(rising, 0.9, 1.0, 0)          # both ends on the same side


def test_offset_tags_keep_sign_and_size():
    assert [rt.offset_tag(e) for e in (0, 15, -15, 40, -40, 2.5)] == ["0", "p15", "m15", "p40", "m40", "p2p5"]


def test_missing_or_failed_measure_fails(tmp_path):
    with pytest.raises(rt.BenchError):
        rt.need({"a": 1.0}, "b", "case")
    deck = "* garbled\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1n 10n\nmeas tran x find v(nope) at=5n\n.endc\n.end\n"
    with pytest.raises(rt.BenchError):
        rt.run_deck(deck, tmp_path, "garbled")


# ---- one run at tt ----------------------------------------------------------------------------
# late reads 1 exactly when T - delta < D < 2 (T - delta), delta about 40 ps; the harmonic samplers
# read (0, 1) at D = T and anything else at 2 T; inwin reads 1 where clk360 is within about 22 ps
# of clk0, so also at 2 T, where the harmonic samplers catch the lock.

@pytest.fixture(scope="module")
def tt_run():
    r = subprocess.run([sys.executable, str(ROOT / "runs" / "r3r6_retime.py"), "tt"],
                       capture_output=True, text=True, timeout=900)
    assert r.returncode == 0, r.stdout + r.stderr
    vals = {k: float(v) for k, v in re.findall(r"^(\w+) = ([-+\d.eE]+)$", r.stdout, re.M)}
    assert vals, r.stdout
    return vals


LATE = {0.9: 0, 1.0: 1, 1.1: 1, 2.0: 0}
INWIN = {0.9: 0, 1.0: 1, 1.1: 0, 2.0: 1}


@pytest.mark.parametrize("dr", sorted(LATE))
@pytest.mark.parametrize("duty", [45, 50, 55])
def test_late_and_harm(tt_run, dr, duty):
    case = f"D{dr:.1f}".replace(".", "p") + f"_d{duty}"
    assert tt_run[f"late_{case}"] == LATE[dr]
    assert tt_run[f"inwin_{case}"] == INWIN[dr]
    for o in ("late", "harm0", "harm1", "inwin"):
        assert tt_run[f"{o}_{case}_stable"] == 1, f"{o} changed between clk0 edges 3, 4 and 5"
    harm = (tt_run[f"harm0_{case}"], tt_run[f"harm1_{case}"])
    if dr == 1.0:
        assert harm == (0, 1)
    if dr == 2.0:
        assert harm != (0, 1)
    assert tt_run[f"pfd_en_{case}"] == 1


@pytest.mark.parametrize("offset", ["p40", "m40"])
def test_inwin_out_of_window(tt_run, offset):
    assert tt_run[f"inwin_{offset}"] == 0
    assert tt_run[f"inwin_{offset}_clean"] == 1, "inwin left its level between clk0 edges 3 and 5"


@pytest.mark.parametrize("which", ["hi", "lo"])
def test_pfd_en(tt_run, which):
    assert tt_run[f"pfd_en_before_release_{which}"] == 0
    # released by the next clk0 rising edge, not before it and not one edge later
    assert 0 < tt_run[f"pfd_en_release_after_clk0_ps_{which}"] < T * 1e12
    assert tt_run[f"pfd_en_high_before_drop_{which}"] == 1
    # clk0 stopped (high for hi, low for lo): pfd_req's fall still drops pfd_en within 1 ns
    assert 0 < tt_run[f"pfd_en_fall_ps_{which}"] < 1000
    assert tt_run[f"pfd_en_end_{which}"] == 0


def test_catchers(tt_run):
    want = {"cact_up_idle": 0, "cact_up_after_pulse": 1, "cact_dn_idle": 0, "cact_up_after_clr": 0,
            "cact_dn_masked": 0, "cact_dn_held": 1, "cact_dn_during_clr": 0, "cact_dn_after_clr": 1,
            "cact_up_end": 0}
    assert {k: tt_run[k] for k in want} == want
    assert tt_run["upc_pulse_peak_v"] > 0.9 * 1.8    # the 20 ps pulse reached the input whole
