#------------------------------------------------------------------------------
# test_model.py  the z-domain loop against hand-computed answers
#------------------------------------------------------------------------------
import dataclasses
import json
import math

import numpy as np
import pytest

from model import Fit, FitError, Loop, step_response

PS = 1e-12
F_REF = 600e6
T = 1 / F_REF


def straight_fit(**changes):
    """A line of constant slope, -2 ns/V around T, on 2 pF: G = 1000 s/C, beta_F 0.1,
    beta_C 0.4, with no mismatch, dead zone, offset, lag or leakage."""
    points = [0.5, 0.7, 0.9, 1.1, 1.3]
    line = [T + (0.9 - v) * 2e-9 for v in points]
    fit = dataclasses.replace(
        Fit.nominal(), vctl_points=points, line_delay=[line] * 4, c_vctl=[2e-12] * 5,
        tau_p=[2e-9] * 5, v_lo=0.5, v_hi=1.3, v_g=1.1, i_f=[100e-6] * 4, i_c=[400e-6] * 4,
        mismatch_f=[0.0] * 4, mismatch_c=[0.0] * 4, td=[60 * PS, 70 * PS, 80 * PS, 90 * PS],
        dead_zone=0.0, q_offset=0.0, p_share=0.0, i_leak=0.0, ref_share=0.0)
    return dataclasses.replace(fit, **changes)


def loop_at(fit, error):
    loop = Loop(fit, F_REF, vctl=0.9 - error / 2e-9)
    loop.release_after_fb = error > 0
    return loop


# ---- the equation ----
def test_one_cycle_matches_the_equation():
    # e1 = e0 - G (I_F e0 + I_C (e0 - Td)) = 100 - 0.1 * 100 - 0.4 * (100 - 60) = 74 ps
    loop = loop_at(straight_fit(), 100 * PS)
    first = loop.cycle(False, True, True, 1, 0)
    assert first["err_s"] == pytest.approx(100 * PS, abs=1e-15)
    assert loop.cycle(False, True, True, 1, 0)["err_s"] == pytest.approx(74 * PS, abs=1e-15)


def test_fine_loop_alone_is_first_order():
    errors = step_response(straight_fit(), F_REF, 1, 0.9 - 50 * PS / 2e-9, 6, coarse_en=False)
    assert errors / errors[0] == pytest.approx([0.9 ** k for k in range(6)], rel=1e-9)


def test_gain_is_delay_slope_over_capacitance():
    fit = straight_fit()
    assert fit.gain(2, 0.8) == pytest.approx(1000.0)
    assert fit.beta_f(2, 0.8) == pytest.approx(0.1)
    assert fit.beta_c(2, 0.8) == pytest.approx(0.4)


def test_vctlp_lag_delays_half_the_correction():
    # with p_share 0.5 and a very slow pole, only the n side moves in the first cycle
    fit = straight_fit(p_share=0.5, tau_p=[1e-6] * 5)
    loop = loop_at(fit, 100 * PS)
    loop.cycle(False, True, False, 1, 0)
    assert loop.cycle(False, True, False, 1, 0)["err_s"] == pytest.approx(95 * PS, abs=0.05 * PS)


def test_reference_stage_shows_a_change_one_cycle_late():
    # S0 a quarter of the line: the first correction of 26 ps reads 6.5 ps smaller
    loop = loop_at(straight_fit(ref_share=0.25), 100 * PS)
    loop.cycle(False, True, True, 1, 0)
    assert loop.cycle(False, True, True, 1, 0)["err_s"] == pytest.approx(80.5 * PS, abs=1e-15)


# ---- signs ----
def test_long_line_makes_up_charge_and_shortens():
    loop = loop_at(straight_fit(), 150 * PS)
    v0 = loop.vctl
    out = loop.cycle(False, True, True, 1, 0)
    assert out["upc"] and not out["dnc"]
    assert loop.vctl > v0
    assert loop.delay_s(1) < T + 150 * PS


def test_short_line_makes_dn_charge_and_lengthens():
    loop = loop_at(straight_fit(), -150 * PS)
    v0 = loop.vctl
    out = loop.cycle(False, True, True, 1, 0)
    assert out["dnc"] and not out["upc"]
    assert loop.vctl < v0
    assert loop.delay_s(1) > T - 150 * PS


def test_mismatch_sets_the_up_and_down_currents():
    up = loop_at(straight_fit(mismatch_f=[0.2] * 4), 50 * PS)
    up.cycle(False, True, False, 1, 0)
    dn = loop_at(straight_fit(mismatch_f=[0.2] * 4), -50 * PS)
    dn.cycle(False, True, False, 1, 0)
    # UP at 1.1 I_F, DN at 0.9 I_F
    assert up.delay_s(1) - T == pytest.approx(50 * PS * (1 - 0.11), abs=1e-15)
    assert dn.delay_s(1) - T == pytest.approx(-50 * PS * (1 - 0.09), abs=1e-15)


def test_lasting_offset_is_held():
    loop = Loop(straight_fit(), F_REF, vctl=0.9)
    loop.offset_s = 40 * PS
    for _ in range(200):
        out = loop.cycle(False, True, False, 1, 0)
    assert out["err_s"] == pytest.approx(40 * PS, abs=0.01 * PS)


def test_measured_laws_replace_the_ideal_ones():
    # a fine law of 2 I_F and a coarse law of I_C beyond 60 ps, measured in band 0; band 2
    # runs at half the current
    errors = [-300e-12, -60e-12, 0.0, 60e-12, 300e-12]
    fine = {"band": 0, "err": errors, "charge": [2 * 100e-6 * x for x in errors]}
    coarse = {"band": 0, "err": errors,
              "charge": [[400e-6 * math.copysign(max(abs(x) - 60e-12, 0), x) for x in errors]] * 4}
    fit = straight_fit(fine_charge=fine, coarse_charge=coarse, i_f=[100e-6, 100e-6, 50e-6, 50e-6],
                       i_c=[400e-6, 400e-6, 200e-6, 200e-6])
    loop = loop_at(fit, 100 * PS)
    loop.cycle(False, True, True, 2, 0)
    # e1 = 100 - 0.1 * 100 - 0.2 * 40 = 82 ps
    assert loop.delay_s(2) - T == pytest.approx(82 * PS, abs=1e-15)


def test_fine_gain_near_lock_follows_the_measured_law():
    errors = [-100e-12, -10e-12, 0.0, 10e-12, 100e-12]
    # 3 fC at +-10 ps: 300 uA near lock, 100 uA in the ideal law
    fine = {"band": 1, "err": errors, "charge": [-12e-15, -3e-15, 0.0, 3e-15, 12e-15]}
    fit = straight_fit(fine_charge=fine)
    assert fit.i_f_lock(1) == pytest.approx(300e-6)
    assert fit.beta_f(1, 0.9) == pytest.approx(0.3)
    assert straight_fit().beta_f(1, 0.9) == pytest.approx(0.1)


def test_garbled_law_fails():
    with pytest.raises(FitError):
        straight_fit(fine_charge={"band": 0, "err": [0.0, 1e-12], "charge": [0.0, 1e-16]})
    with pytest.raises(FitError):
        straight_fit(fine_charge={"band": 0, "err": [1e-12, 0.0, 2e-12], "charge": [0, 0, 0]})


# ---- coarse gating ----
@pytest.mark.parametrize("thr", [0, 3])
def test_coarse_gate_off_below_td(thr):
    fit = straight_fit()
    below = loop_at(fit, fit.td[thr] - 1 * PS)
    out = below.cycle(False, True, True, 1, thr)
    assert not out["upc"] and not out["dnc"]
    # fine charge alone: 10 % of the error
    assert below.delay_s(1) - T == pytest.approx(0.9 * (fit.td[thr] - 1 * PS), abs=1e-15)
    above = loop_at(fit, -(fit.td[thr] + 10 * PS))
    assert above.cycle(False, True, True, 1, thr)["dnc"]


def test_coarse_enable_steers_charge_only():
    fit = straight_fit()
    loop = loop_at(fit, 100 * PS)
    out = loop.cycle(False, True, False, 1, 0)
    assert out["upc"]
    assert loop.delay_s(1) - T == pytest.approx(90 * PS, abs=1e-15)


def test_preset_pulls_vctl_to_the_guard_voltage():
    fit = straight_fit()
    loop = Loop(fit, F_REF, vctl=0.6)
    for _ in range(400):
        loop.cycle(True, False, False, 1, 0)
    assert loop.vctl == pytest.approx(fit.v_g, abs=1e-6)


def test_pfds_released_on_clk0_see_a_long_line_as_short():
    # 45 degrees long, released by the retime flop on clk0: paired with the next clk0 edge
    fit = straight_fit()
    on_clk0 = loop_at(fit, T / 8)
    on_clk0.release_after_fb = False
    assert on_clk0.cycle(False, True, True, 1, 0)["dnc"]
    after_fb = loop_at(fit, T / 8)
    after_fb.release_after_fb = True
    assert after_fb.cycle(False, True, True, 1, 0)["upc"]


def test_pause_droops_by_leakage():
    fit = straight_fit(i_leak=-1e-9)
    loop = Loop(fit, F_REF, vctl=0.9)
    loop.pause(20e-9)
    assert loop.vctl == pytest.approx(0.9 - 1e-9 * 20e-9 / 2e-12)


def test_new_reference_frequency():
    loop = Loop(straight_fit(), F_REF, vctl=0.9)
    loop.set_fref(400e6)
    assert loop.cycle(False, False, False, 1, 0)["err_s"] == pytest.approx(T - 2.5e-9)


# ---- retime ----
def test_retime_at_one_period():
    loop = Loop(straight_fit(), F_REF, vctl=0.9)
    assert loop.retime(1) == {"late": 1, "harm0": 0, "harm1": 1, "inwin": 1}


def test_retime_at_two_periods():
    fit = straight_fit(line_delay=[[2 * T] * 5] * 4)
    assert Loop(fit, F_REF, vctl=0.9).retime(0)[("harm0")] == 0
    assert Loop(fit, F_REF, vctl=0.9).retime(0)["harm1"] == 0


def test_late_and_window_thresholds():
    fit = straight_fit()
    short = Loop(fit, F_REF, vctl=0.9 + 45 * PS / 2e-9)         # 45 ps short
    assert short.retime(1)["late"] == 0 and short.retime(1)["inwin"] == 0
    near = Loop(fit, F_REF, vctl=0.9 + 15 * PS / 2e-9)           # 15 ps short
    assert near.retime(1)["late"] == 1 and near.retime(1)["inwin"] == 1
    long = Loop(fit, F_REF, vctl=0.9 - 30 * PS / 2e-9)           # 30 ps long
    assert long.retime(1)["inwin"] == 0


# ---- fit files ----
def test_fit_json_round_trip(tmp_path):
    fit = Fit.nominal()
    fit.to_json(tmp_path / "fit.json")
    back = Fit.from_json(tmp_path / "fit.json")
    assert back == fit
    assert back.delay(1, 0.887) == pytest.approx(1679e-12, abs=1e-12)


@pytest.mark.parametrize("garble", [
    lambda d: d.pop("td"),
    lambda d: d.update(td=[68e-12, 78e-12, 84e-12]),
    lambda d: d.update(i_f=[1e-4, float("nan"), 1e-4, 1e-4]),
    lambda d: d.update(vctl_points=list(reversed(d["vctl_points"]))),
    lambda d: d.update(v_g=2.0),
    lambda d: d.update(line_delay=d["line_delay"][:3]),
    lambda d: d.update(extra=1),
    lambda d: d.update(tau_p="2n"),
    lambda d: d.pop("ref_share"),
    lambda d: d.pop("line_by_clock"),
    lambda d: d.pop("i_f_edge"),
    lambda d: d.update(line_by_clock=[[[[6e8, 1.5e-9]]] * 8] * 4),
    lambda d: d.update(line_by_clock=[[[[6e8, 1.5e-9]]] * 9] * 3),
    lambda d: d.update(line_by_clock=[[[[6e8, 1.5e-9], [5e8, 1.6e-9]]] * 9] * 4),
    lambda d: d.update(line_by_clock=[[[[6e8, "1.5n"]]] * 9] * 4),
    lambda d: d.update(line_by_clock=[[[[6e8, 1.5e-9, 0.0]]] * 9] * 4),
    lambda d: d.update(line_by_clock=[[[]] * 9] * 4),
    lambda d: d.update(i_f_edge=[[8e-5, 9e-5]] * 3),
    lambda d: d.update(i_c_edge=[[3e-4, float("inf")]] * 4),
    lambda d: d.update(i_c_edge=[[3e-4]] * 4),
    lambda d: d.update(fine_charge={"band": 1, "err": [-1e-11, 0.0, 1e-11],
                                    "charge": [-1e-15, 0.0, 1e-15], "time": [3e-10, 3e-10]}),
    lambda d: d.update(fine_charge={"band": 1, "err": [-1e-11, 0.0, 1e-11],
                                    "charge": [-1e-15, 0.0, 1e-15], "when": [0, 0, 0]}),
])
def test_garbled_fit_fails(tmp_path, garble):
    data = dataclasses.asdict(Fit.nominal())
    garble(data)
    (tmp_path / "fit.json").write_text(json.dumps(data))
    with pytest.raises(FitError):
        Fit.from_json(tmp_path / "fit.json")


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", "null"])
def test_unreadable_fit_fails(tmp_path, text):
    (tmp_path / "fit.json").write_text(text)
    with pytest.raises(FitError):
        Fit.from_json(tmp_path / "fit.json")


def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(FitError):
        Fit.from_json(tmp_path / "none.json")


def test_fit_json_writes_numbers_only(tmp_path):
    Fit.nominal().to_json(tmp_path / "fit.json")
    data = json.loads((tmp_path / "fit.json").read_text())
    assert all(math.isfinite(x) for x in data["td"])


# ---- one error (review G5) ----
def test_pumps_act_on_the_reported_error():
    # S0 a quarter of the line: the first correction of 26 ps shows as 19.5 ps (80.5 ps), and
    # the pumps act on those 80.5 ps, not on the 74 ps that the line alone would read:
    # e2 = 80.5 - (0.75 * 16.25 + 0.25 * 26) = 61.8125 ps, with q1 = 8.05 + 8.2 fC
    loop = loop_at(straight_fit(ref_share=0.25), 100 * PS)
    errors = []
    for _ in range(3):
        out = loop.cycle(False, True, True, 1, 0)
        assert out["e_pfd_s"] == pytest.approx(out["err_s"], abs=1e-18)
        errors.append(out["err_s"])
    assert errors == pytest.approx([100 * PS, 80.5 * PS, 61.8125 * PS], abs=1e-16)


def test_offset_and_pairing_leave_one_error():
    # a lasting offset moves the pumps' zero, not the edges the error is read from
    loop = loop_at(straight_fit(ref_share=0.25), 100 * PS)
    loop.offset_s = 30 * PS
    for _ in range(4):
        out = loop.cycle(False, True, True, 1, 0)
        assert out["e_pfd_s"] == pytest.approx(out["err_s"] - 30 * PS, abs=1e-18)


def test_idle_pfds_act_on_nothing():
    out = loop_at(straight_fit(), 100 * PS).cycle(False, False, False, 1, 0)
    assert out["e_pfd_s"] is None and out["err_s"] == pytest.approx(100 * PS, abs=1e-16)


# ---- the two-cycle landing ----
def fine_only_with_time(t_q, ref_share):
    """The straight line with a measured fine law of I_F e (100 uA) whose charge arrives t_q
    after clk0 at every error, and no coarse charge."""
    errors = [-300e-12, -100e-12, 0.0, 100e-12, 300e-12]
    fine = {"band": 1, "err": errors, "charge": [100e-6 * x for x in errors],
            "time": [t_q] * len(errors)}
    return straight_fit(fine_charge=fine, ref_share=ref_share)


def test_charge_lands_over_two_cycles_without_times():
    # beta_F 0.1, a = 1 - s = 0.75: q0 = 10 fC, e1 = 100 - 7.5, q1 = 9.25 fC,
    # e2 = 92.5 - (0.75 * 9.25 + 0.25 * 10) = 83.0625 ps
    errors = step_response(straight_fit(ref_share=0.25), F_REF, 1, 0.85, 3,
                           coarse_en=False, release_after_fb=True)
    assert errors == pytest.approx([100 * PS, 92.5 * PS, 83.0625 * PS], abs=1e-16)


def landed(t_q, ref_share, first, second, cycles=6):
    """e[k+1] = e[k] - G (first(a_k) q_k + second(a_{k-1}) q_{k-1}) for the fine law of
    `fine_only_with_time`, a_k = 1 - s - t_q / D_k with D_k the delay the edges saw, G 1000 s/C."""
    want, carry = [100 * PS], 0.0
    for _ in range(cycles - 1):
        e = want[-1]
        q = 100e-6 * e
        a = 1 - ref_share - t_q / (T + e)
        want.append(e - 1000 * first(a) * q - carry)
        carry = 1000 * second(a) * q
    return np.array(want)


@pytest.mark.parametrize("t_q, ref_share", [(0.0, 0.0), (400e-12, 0.0), (200e-12, 0.25),
                                             (900e-12, 0.1)])
def test_charge_lands_as_a_and_one_minus_a(t_q, ref_share):
    fit = fine_only_with_time(t_q, ref_share)
    got = step_response(fit, F_REF, 1, 0.85, 6, coarse_en=False, release_after_fb=True)
    assert got == pytest.approx(landed(t_q, ref_share, lambda a: a, lambda a: 1 - a),
                                abs=1e-16)
    # a swapped a and 1 - a, or a factor of 2 in either share, misses by more than 1 ps (a is
    # 1, 0.78, 0.64 and 0.40 here)
    wrong = [(lambda a: 1 - a, lambda a: a), (lambda a: 2 * a, lambda a: 1 - a),
             (lambda a: a, lambda a: 2 * (1 - a))]
    for first, second in wrong:
        other = landed(t_q, ref_share, first, second)
        if np.allclose(other, got, atol=1e-16):
            continue                  # a share of zero: the variant is the same law
        assert np.max(np.abs(other - got)) > 1 * PS


def test_roots_stay_real_up_to_beta_044():
    # z^2 - (1 - a beta) z + (1 - a) beta = 0 with a = 0.75: a real double root at beta 4/9,
    # so the fine loop alone at beta 0.4 falls without a sign change, and at 0.6 rings
    for beta, rings in ((0.4, False), (0.6, True)):
        fit = straight_fit(ref_share=0.25, i_f=[beta * 1e-3] * 4)
        errors = step_response(fit, F_REF, 1, 0.85, 40, coarse_en=False,
                               release_after_fb=True)
        assert bool(min(errors) < -1e-3 * PS) is rings


def test_vctlp_lag_adds_to_the_landing():
    # p side at half the slope with a very slow pole: of the n side's 10 ps, 0.75 shows at
    # once and the rest a cycle later; the p side's 10 ps stays out
    fit = straight_fit(p_share=0.5, tau_p=[1e-6] * 5, ref_share=0.25)
    errors = step_response(fit, F_REF, 1, 0.85, 3, coarse_en=False,
                           release_after_fb=True)
    assert errors[1] == pytest.approx(100 * PS - 0.75 * 5 * PS, abs=0.05 * PS)
    assert errors[2] == pytest.approx(errors[1] - 0.75 * 0.05 * 96.25 * PS - 0.25 * 5 * PS,
                                      abs=0.05 * PS)


# ---- held at the window's edges ----
def windowed_fit(**changes):
    """The straight line (0.5 to 1.3 V) with a window of 0.6 to 1.2 V and fine currents of 80
    and 90 uA at its edges against 100 uA mid-window (coarse: 300 and 350 against 400)."""
    return straight_fit(v_lo=0.6, v_hi=1.2, v_g=1.0, i_f_edge=[[80e-6, 90e-6]] * 4,
                        i_c_edge=[[300e-6, 350e-6]] * 4, **changes)


@pytest.mark.parametrize("vctl, edge", [(1.25, 1.2), (1.29, 1.2), (1.7, 1.2), (0.55, 0.6),
                                        (0.1, 0.6), (0.0, 0.6)])
def test_delay_and_currents_held_beyond_the_window(vctl, edge):
    fit = windowed_fit()
    out, at = Loop(fit, F_REF, vctl=vctl), Loop(fit, F_REF, vctl=edge)
    assert out.delay_s(1) == pytest.approx(at.delay_s(1), abs=1e-18)
    assert out.delay_s(1) == pytest.approx(fit.delay(1, edge, F_REF), abs=1e-18)
    for e in (50 * PS, -50 * PS, 150 * PS, -150 * PS):
        assert out._fine_charge(e, 1)[0] == pytest.approx(at._fine_charge(e, 1)[0], rel=1e-12)
        assert out._coarse(e, 1, 0)[0] == pytest.approx(at._coarse(e, 1, 0)[0], rel=1e-12)
    i_edge = 90e-6 if edge > 1 else 80e-6
    assert out._fine_charge(50 * PS, 1)[0] == pytest.approx(i_edge * 50 * PS, rel=1e-12)
    c_edge = 350e-6 if edge > 1 else 300e-6
    assert out._coarse(-150 * PS, 1, 0)[0] == pytest.approx(-c_edge * 90 * PS, rel=1e-12)


def test_currents_follow_the_window_inside_it():
    fit = windowed_fit()
    assert fit.current_scale("f", 1, 0.9) == pytest.approx(1.0)
    assert fit.current_scale("f", 1, 1.05) == pytest.approx(0.95)
    assert fit.current_scale("c", 1, 0.75) == pytest.approx(0.875)
    assert straight_fit().current_scale("f", 1, 1.7) == 1.0


def test_held_at_the_curves_ends_where_the_window_is_wider():
    # the window reaching past the measured curve holds the delay at the curve's ends
    fit = straight_fit(v_lo=0.3, v_hi=1.5, v_g=1.0)
    assert Loop(fit, F_REF, vctl=0.35).delay_s(1) == pytest.approx(fit.delay(1, 0.5), abs=1e-18)
    assert Loop(fit, F_REF, vctl=1.45).delay_s(1) == pytest.approx(fit.delay(1, 1.3), abs=1e-18)


@pytest.mark.parametrize("period", [T * 0.6, T * 1.4])
def test_no_lock_outside_the_window(period):
    # a period of 0.6 T needs 1.23 V on the straight line, 1.4 T needs 0.57 V, both inside the
    # measured curve and outside the window: the loop runs to the window's edge and on, the
    # error stays that of the edge's delay, and nothing locks there
    fit = windowed_fit()
    loop = Loop(fit, 1 / period, vctl=0.9)
    loop.release_after_fb = period < T
    for _ in range(400):
        out = loop.cycle(False, True, True, 1, 0)
    edge = 1.2 if period < T else 0.6
    assert abs(out["err_s"]) > 50 * PS
    assert out["err_s"] == pytest.approx(fit.delay(1, edge, 1 / period) - period, abs=1e-15)
    assert (loop.vctl > 1.2) if period < T else (loop.vctl < 0.6)


# ---- the line at the loop's clock ----
def clocked_fit():
    """The straight line measured at 250 and 500 MHz as well as at its own clock: 40 ps and
    20 ps longer there than at 600 MHz, where it is the straight line."""
    fit = straight_fit()
    by_clock = [[[[250e6, d + 40 * PS], [500e6, d + 20 * PS], [600e6, d]] for d in row]
                for row in fit.line_delay]
    return dataclasses.replace(fit, line_by_clock=by_clock)


def test_line_follows_its_clock():
    fit = clocked_fit()
    assert fit.delay(1, 0.9, 600e6) == pytest.approx(T, abs=1e-16)
    assert fit.delay(1, 0.9, 550e6) == pytest.approx(T + 10 * PS, abs=1e-16)
    assert fit.delay(1, 0.9, 375e6) == pytest.approx(T + 30 * PS, abs=1e-16)
    # along the end segments beyond the measured clocks
    assert fit.delay(1, 0.9, 700e6) == pytest.approx(T - 20 * PS, abs=1e-16)
    assert fit.delay(1, 0.9, 200e6) == pytest.approx(T + 44 * PS, abs=1e-16)
    # without a clock the table as measured; the loop at its own clock
    assert fit.delay(1, 0.9) == pytest.approx(T, abs=1e-16)
    assert Loop(fit, 500e6, vctl=0.9).delay_s(1) == pytest.approx(T + 20 * PS, abs=1e-16)
    assert fit.vctl_for(1, T + 20 * PS, 500e6) == pytest.approx(0.9)
    # the slope at a fixed clock: here the same at every clock
    assert fit.kdl(1, 0.9, 500e6) == pytest.approx(-2e-9)


def test_one_clock_holds_the_delay():
    fit = dataclasses.replace(straight_fit(),
                              line_by_clock=[[[[6e8, d]] for d in row]
                                             for row in straight_fit().line_delay])
    assert fit.delay(1, 0.9, 300e6) == pytest.approx(T, abs=1e-16)


def test_new_clock_reads_no_landing_shift():
    # a clock change between two cycles moves the line's delay by its change with the clock,
    # and S0's share of that is no correction of the last cycle
    fit = clocked_fit()
    loop = Loop(fit, 600e6, vctl=0.9)
    loop.cycle(False, True, False, 1, 0)
    loop.set_fref(500e6)
    out = loop.cycle(False, False, False, 1, 0)
    assert out["err_s"] == pytest.approx(loop.delay_s(1) - 2e-9, abs=1e-16)


# ---------------------------------------------------------------- corner fit

from model import fit as mf  # noqa: E402


def test_pole_known_answer_and_no_follow():
    f = np.logspace(6, 10, 161)
    m = 0.8 / np.abs(1 + 1j * f / 100e6)
    assert 1 / (2 * math.pi * mf.pole(f, m)) == pytest.approx(100e6, rel=0.03)
    m2 = 0.8 / np.abs(1 + 1j * f / 200e6)
    assert mf.pole(f, m) / mf.pole(f, m2) == pytest.approx(2, rel=0.05)
    assert mf.pole(f, 0.01 / np.abs(1 + 1j * f / 100e6)) is None
    with pytest.raises(FitError):
        mf.pole(f, np.full(f.size, 0.8))


def test_poles_held_at_the_nearest_point():
    assert mf.hold_poles([None, 2e-9, None, None, 4e-9]) == [2e-9, 2e-9, 2e-9, 4e-9, 4e-9]
    with pytest.raises(FitError):
        mf.hold_poles([None, None])


def test_lock_clock_is_one_over_the_delay_and_limited():
    points = [0.4, 0.6, 0.8, 1.0]
    first = [[4e-9, None, 2e-9, 1e-9]]
    freq = mf.lock_clocks(first, [0, 2, 3], points, (200e6,), (150e6, 750e6))
    assert freq[(0, 0)] == pytest.approx(250e6)
    assert freq[(0, 1)] == pytest.approx(1 / math.sqrt(8e-18))
    assert freq[(0, 3)] == pytest.approx(750e6)
    with pytest.raises(FitError):
        mf.lock_clocks([[4e-9, None, None, None]], [0, 2, 3], points, (200e6,), (150e6, 750e6))


def test_line_table_holds_lost_points_and_orders_clocks():
    points = [0.4, 0.6, 0.8, 1.0]
    sparse = [0, 2, 3]
    freq = {(0, 0): 250e6, (0, 1): 350e6, (0, 2): 500e6, (0, 3): 600e6}
    first = [[4.2e-9, None, 2.1e-9, 1.7e-9]]
    lock = [[4.0e-9, None, 2.0e-9, 1.66e-9]]
    loop = [[None, None, 1.9e-9, 1.66e-9]]
    table, lost, by_clock = mf.line_table(first, lock, loop, freq, sparse, points, (200e6,),
                                          600e6)
    assert lost == [(0, 0.6)]
    assert table[0] == [4.0e-9, 4.0e-9, 2.0e-9, 1.66e-9]
    assert by_clock[0][2] == [[200e6, 2.1e-9], [500e6, 2.0e-9], [600e6, 1.9e-9]]
    assert by_clock[0][3] == [[200e6, 1.7e-9], [600e6, 1.66e-9]]
    assert by_clock[0][1] == by_clock[0][0]


POINTS_12 = [round(0.4 + 0.1 * i, 2) for i in range(12)]
SPARSE_12 = [0, 2, 4, 6, 8, 10, 11]


@pytest.mark.parametrize("v_hold, need", [(0.85, [4, 5, 6]), (0.95, [4, 5, 6]),
                                          (0.8, [2, 3, 4]), (1.45, [8, 10, 11]),
                                          (0.3, [0, 1, 2]), (1.7, [8, 10, 11])])
def test_search_points_hold_the_pair_and_its_first_pass_neighbours(v_hold, need):
    assert mf.search_points(POINTS_12, SPARSE_12, v_hold) == need


@pytest.mark.parametrize("need, points", [([4, 5, 6], [4, 6]), ([2, 3, 4], [2, 4]),
                                           ([8, 10, 11], [8, 10, 11]), ([9], [8, 10])])
def test_clock_points_are_the_first_pass_points_around(need, points):
    assert mf.clock_points(SPARSE_12, need) == points


def test_lock_clocks_from_the_clock_points_alone_match_every_point():
    first, *_ = twelve_point_runs()
    freq = mf.lock_clocks(first, SPARSE_12, POINTS_12, (400e6,) * 4, (150e6, 750e6))
    some = [[d if i in (4, 6) else None for i, d in enumerate(row)] for row in first]
    part = mf.lock_clocks(some, SPARSE_12, POINTS_12, (400e6,) * 4, (150e6, 750e6))
    assert all(part[(b, i)] == freq[(b, i)] for b in range(4) for i in (4, 5, 6))
    mf.check_clock_points(some, {b: [4, 6] for b in range(4)})
    some[2][6] = None
    with pytest.raises(FitError, match="band 2.*lost edges"):
        mf.check_clock_points(some, {b: [4, 6] for b in range(4)})


def twelve_point_runs():
    """A falling curve at four clocks per band, with its low clock on the first pass only."""
    n = len(POINTS_12)
    low_clock = (400e6, 250e6, 200e6, 150e6)
    freq = {(b, i): 300e6 + 40e6 * i + 10e6 * b for b in range(4) for i in range(n)}
    first = [[(3.0 - 0.15 * i - 0.3 * b) * 1e-9 * (1 + 0.01 * i * i) if i in SPARSE_12 else None
              for i in range(n)] for b in range(4)]
    lock = [[(2.9 - 0.16 * i - 0.3 * b) * 1e-9 for i in range(n)] for b in range(4)]
    loop = [[(2.8 - 0.16 * i - 0.3 * b) * 1e-9 if i > 3 else None for i in range(n)]
            for b in range(4)]
    return first, lock, loop, freq, low_clock


def test_partial_table_reads_its_points_as_the_whole_table_does():
    first, lock, loop, freq, low_clock = twelve_point_runs()
    args = (first, lock, loop, freq, SPARSE_12, POINTS_12, low_clock, 600e6)
    table, lost, by_clock = mf.line_table(*args)
    measured = [[4, 5, 6], None, [4, 5, 6], [2, 3, 4]]
    part, part_lost, part_by_clock = mf.partial_table(*args, measured)
    assert lost == part_lost == []
    for b, keep in enumerate(measured):
        for i in range(len(POINTS_12)) if keep is None else keep:
            assert part[b][i] == table[b][i]
            assert part_by_clock[b][i] == by_clock[b][i]
    # the points not run take a run point's delays, never the first pass's alone
    assert part[0][0] == table[0][4] and part[0][11] == table[0][6]
    assert by_clock[1][5][0][1] != by_clock[1][4][0][1]


def test_partial_table_fails_where_a_point_depends_on_points_not_run():
    first, lock, loop, freq, low_clock = twelve_point_runs()
    args = (first, lock, loop, freq, SPARSE_12, POINTS_12, low_clock, 600e6)
    with pytest.raises(FitError, match="first-pass points not run"):
        mf.partial_table(*args, [[4, 5, 8], None, None, None])
    lock[0][5] = None
    with pytest.raises(FitError, match="lost edges"):
        mf.partial_table(*args, [[4, 5, 6], None, None, None])
    # a first-pass point that lost edges at its lock clock keeps its low-clock delay
    lock[0][5] = 2e-9
    lock[2][4] = None
    table, lost, _ = mf.partial_table(*args, [None, None, [2, 4, 6], None])
    assert table[2][4] == first[2][4] and lost == []
    first[2][4] = None
    with pytest.raises(FitError, match="lost edges"):
        mf.partial_table(*args, [None, None, [2, 4, 6], None])


def test_agree_band_takes_only_a_band_run_at_every_point():
    from benches import model
    from benches.rqbench import BenchError
    fit = Fit.nominal()
    band, v_lock, v_start = model.agree_band(fit, [1])
    assert band == 1 and v_start < v_lock
    assert model.agree_band(fit, [0, 1, 2, 3]) == (band, v_lock, v_start)
    with pytest.raises(BenchError, match="cannot choose"):
        model.agree_band(fit, [0, 2, 3])
    # the start outside the window: the next band tried was not run
    narrow = dataclasses.replace(fit, v_lo=v_start + 0.01)
    with pytest.raises(BenchError, match="band 0 holds no curve"):
        model.agree_band(narrow, [1])


def test_p_share_from_the_probe_runs():
    # vctl +-50 mV moves vctlp by 100 mV and the delay by 200 ps; vctlp alone by 20 mV, 10 ps
    share = mf.p_share((2.1e-9, 0.85), (1.9e-9, 0.95), (1.99e-9, 0.92), (2.0e-9, 0.90))
    assert share == pytest.approx(0.25)
    with pytest.raises(FitError):
        mf.p_share((1.9e-9, 0.85), (2.1e-9, 0.95), (1.99e-9, 0.92), (2.0e-9, 0.90))
    with pytest.raises(FitError):
        mf.p_share((None, 0.85), (1.9e-9, 0.95), (1.99e-9, 0.92), (2.0e-9, 0.90))


def test_capacitance_from_known_steps():
    T, q = 1 / 600e6, 0.2e-12
    levels = mf.plateaus(6 * T, 2, T, 8, 2e-9)
    t = np.linspace(0, 40 * T, 4001)
    # 2 pF, then 1 pF: 0.1 V and 0.2 V steps at the injections, a slow droop throughout
    v = 0.5 - 1e3 * t + 0.1 * (t > levels[0][2]) + 0.2 * (t > levels[1][2])
    points, caps, gains = mf.capacitance(t, v, levels, [2.0e-9, 1.9e-9, 1.7e-9], q)
    assert caps == pytest.approx([2e-12, 1e-12], rel=1e-3)
    assert gains == pytest.approx([0.1e-9 / q, 0.2e-9 / q])
    assert points[0] == pytest.approx(0.5 - 1e3 * levels[0][2] + 0.05, abs=1e-4)
    with pytest.raises(FitError):
        mf.capacitance(t, v[::-1], levels, [0, 0, 0], q)


def test_pump_window_and_currents():
    x = np.arange(0.2, 1.701, 0.05)
    up = 100e-6 * np.clip((x - 0.2) / 0.3, 0, 1)
    dn = 100e-6 * np.clip((1.6 - x) / 0.3, 0, 1)
    fine = {(b, s): (x, i * (1 - 0.1 * b)) for b in range(4) for s, i in (("up", up), ("dn", dn))}
    coarse = {(b, s): (x, 2.5 * i) for (b, s), (_, i) in fine.items()}
    pump = mf.pump_window(fine, coarse, 1.25, 1)
    assert pump["v_lo"] == pytest.approx(0.5, abs=1e-9)
    assert pump["i_f"] == pytest.approx([100e-6, 90e-6, 80e-6, 70e-6])
    assert pump["i_c"] == pytest.approx([250e-6, 225e-6, 200e-6, 175e-6])
    assert pump["mismatch_f"] == pytest.approx([0] * 4, abs=1e-9)
    with pytest.raises(FitError):
        mf.pump_window({k: (x, 0 * i + (1e-6 if k[1] == "up" else 2e-6)) for k, (_, i)
                        in fine.items()}, coarse, 1.25, 1)


def chain_run(td_up=58e-12, td_dn=77e-12, i_f=100e-6, i_c=400e-6, dead=3e-12):
    errs = [0.0] * 2 + [e * PS for e in (0, 0, 10, -10, 20, -20, 40, -40)]
    codes = [0] * len(errs)
    for code in range(2):
        for sign in (1, -1):
            errs += [0, 0] + [sign * e * PS for e in (60, 80, 100, 150, 200)]
            codes += [code] * 7
    e = np.array(errs)
    q_f = np.sign(e) * i_f * np.maximum(np.abs(e) - dead, 0)
    td = np.where(e > 0, td_up, td_dn) + 20e-12 * np.array(codes)
    q_c = np.sign(e) * i_c * np.maximum(np.abs(e) - td, 0)
    when = {"fine": np.full(e.size, 300e-12), "coarse": np.full(e.size, 600e-12)}
    return errs, codes, range(2, 10), e, q_f, q_c, when


def test_chain_fit_reads_td_dead_zone_and_slopes():
    errs, codes, fine, e, q_f, q_c, when = chain_run()
    ch = mf.chain_fit(errs, codes, fine, e, q_f, q_c, when, 400e-6, 5e-12, 1)
    assert ch["dead_zone"] == pytest.approx(3e-12, abs=1e-15)
    # Td + 5 ps, where the run below it already carries some coarse charge
    assert ch["td_sides"] == pytest.approx([63e-12, 82e-12, 83e-12, 102e-12], abs=1e-15)
    assert ch["td"] == pytest.approx([72.5e-12, 92.5e-12])
    assert ch["i_c_up"] == pytest.approx(400e-6) and ch["i_c_dn"] == pytest.approx(400e-6)
    assert ch["q_offset"] == 0
    assert ch["coarse_charge"]["err"][0] == pytest.approx(-200e-12)


def test_chain_fit_fails_on_coarse_charge_of_the_wrong_sign():
    errs, codes, fine, e, q_f, q_c, when = chain_run()
    with pytest.raises(FitError):
        mf.chain_fit(errs, codes, fine, e, q_f, -q_c, when, 400e-6, 5e-12, 1)


def test_model_chain_takes_the_schematic_tap_buffer_beside_a_flat_line():
    from benches import model
    flat = "* rq_line, extracted by magic\n.subckt rq_line vdd vss t0\n.ends\n" \
           ".subckt rq_line_tap vdd vss a y\n.ends rq_line_tap\n"
    lines = model.tap_buffer(flat.replace("rq_line_tap", "rq_other"))
    assert lines[0].lower().startswith(".subckt rq_line_tap")
    assert lines[-1].lower().startswith(".ends")
    assert any("sky130_fd_pr__pfet_01v8" in line for line in lines)
    assert model.tap_buffer(flat) == []


# ---------------------------------------------------------------- shortened runs

def line_wave(path, period, delays, cycles, step=5e-12):
    """Taps of a line whose t0 -> t360 delay is delays[k] for the edge entering in cycle k."""
    t = np.arange(0, cycles * period, step)
    cols = []
    for tap in range(5):
        v = np.zeros_like(t)
        for k in range(cycles):
            rise = 0.3e-9 + k * period + tap * delays[min(k, len(delays) - 1)] / 4
            v += 1.8 * (np.clip((t - rise) / 40e-12, 0, 1) - np.clip((t - rise - period / 2) / 40e-12, 0, 1))
        cols.append(v)
    cols.append(np.full_like(t, 0.9))
    names = "time v(clk0) v(clk90) v(clk180) v(clk270) v(clk360) v(xline.vctlp)"
    np.savetxt(path, np.column_stack([t] + cols), header=names, comments="")


def line_env(tmp_path):
    return type("E", (), {"dir": tmp_path, "vdd": 1.8})()


def test_settled_line_reads_its_delay(tmp_path):
    from benches import model
    T = 2e-9
    line_wave(tmp_path / "run.txt", T, [1.5e-9], 8)
    delay, vp = model.read_line(line_env(tmp_path), "run.txt", 1 / T, 5)
    assert delay == pytest.approx(1.5e-9, abs=1e-12)
    assert vp == pytest.approx(0.9)


@pytest.mark.parametrize("first", [1.8e-9, 1.2e-9])
def test_line_read_in_its_start_up_fails(tmp_path, first):
    from benches import model
    from benches.rqbench import BenchError
    T = 2e-9
    # three cycles of start-up, then 1.5 ns: a read from cycle 4 is past it, one from 3 is not
    line_wave(tmp_path / "run.txt", T, [first] * 3 + [1.5e-9], 8)
    delay, _ = model.read_line(line_env(tmp_path), "run.txt", 1 / T, 4)
    assert delay == pytest.approx(1.5e-9, abs=1e-12)
    with pytest.raises(BenchError, match="too short"):
        model.read_line(line_env(tmp_path), "run.txt", 1 / T, 3)


def test_line_pass_refuses_a_run_that_leaves_too_few_cycles():
    from benches import model
    from benches.rqbench import BenchError
    runs = [("a.txt", 0, 0.9, 0.0, 600e6, (8, 50, 5)), ("b.txt", 1, 0.9, 0.0, 600e6, (4, 50, 3))]
    with pytest.raises(BenchError, match="b.txt.*fewer than"):
        model.line_pass(None, "lock", None, None, runs)
    with pytest.raises(BenchError, match="fewer than"):
        model.line_pass(None, "lock", None, None, [("c.txt", 0, 0.9, 0.0, 600e6, (6, 50, 0))])


def test_every_line_pass_reads_past_its_start_up():
    from benches import model
    assert sorted(model.LOCK_PASS) == [0, 1, 2, 3]
    for cycles, steps, settle in [model.FIRST_PASS, model.LOOP_PASS, *model.LOCK_PASS.values()]:
        assert settle >= 1 and cycles - settle >= model.READ_CYCLES


def test_step_mismatch_is_the_largest_gap_over_the_step():
    from benches import model
    e_tr = np.array([200.0, 150, 80, 40, 20, 10, 5, 2, 1, 0, 0, 0]) * PS
    e_m = np.array([200.0, 140, 60, 35, 20, 12, 6, 2, 1, 0, 0, 0]) * PS
    assert model.step_mismatch(e_tr, e_m) == pytest.approx(10.0)
    assert model.step_mismatch(e_m, e_tr) == pytest.approx(10.0)


def test_step_mismatch_fails_where_the_largest_gap_is_at_the_end():
    from benches import model
    from benches.rqbench import BenchError
    e_tr = np.array([200.0, 150, 80, 40, 20, 10, 5, 2, 1, 0, 0, 0]) * PS
    e_m = e_tr.copy()
    e_m[-model.STEP_TAIL] += 30 * PS
    with pytest.raises(BenchError, match="too short"):
        model.step_mismatch(e_tr, e_m)
    e_m[-model.STEP_TAIL] -= 30 * PS
    e_m[-model.STEP_TAIL - 1] += 30 * PS
    assert model.step_mismatch(e_tr, e_m) == pytest.approx(15.0)


@pytest.mark.parametrize("n", [1, 3, 4, 7])
def test_split_runs_keeps_every_run_in_order(n):
    from benches import model as model_bench
    runs = list(range(10))
    parts = model_bench.split_runs(runs, n)
    assert [r for p in parts for r in p] == runs
    assert len(parts) == min(n, 10) and all(parts)
    assert max(map(len, parts)) - min(map(len, parts)) <= 1
    assert model_bench.split_runs([5], 4) == [[5]]


def test_pass_decks_takes_the_idle_cores_at_most_four(tmp_path, monkeypatch):
    from benches import model as model_bench
    monkeypatch.setattr(model_bench.os, "sched_getaffinity", lambda pid: set(range(8)))
    f = tmp_path / "loadavg"
    # this process alone running: four decks; seven others: one; five others: three
    for running, want in ((1, 4), (8, 1), (6, 3), (12, 1), (4, 4)):
        f.write_text(f"7.79 4.98 5.76 {running}/175 7457\n")
        assert model_bench.pass_decks(f) == want
    monkeypatch.setattr(model_bench.os, "sched_getaffinity", lambda pid: {0, 1})
    f.write_text("1.0 1.0 1.0 1/100 1\n")
    assert model_bench.pass_decks(f) == 2
    f.write_text("1.0 1.0 1.0 2/100 1\n")
    assert model_bench.pass_decks(f) == 1


def test_pass_decks_is_one_where_the_running_tasks_cannot_be_read(tmp_path):
    from benches import model as model_bench
    assert model_bench.pass_decks(tmp_path / "missing") == 1
    (tmp_path / "garbled").write_text("0.1 0.2\n")
    assert model_bench.pass_decks(tmp_path / "garbled") == 1
