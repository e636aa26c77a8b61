#------------------------------------------------------------------------------
# test_model_step.py  the model against recorded transistor steps
#------------------------------------------------------------------------------
import json
import pathlib

import numpy as np
import pytest

from model import Fit, step_response

CASES = pathlib.Path(__file__).resolve().parent / "cases"
CORNERS = ["tt", "ss_hot", "ff_cold"]


def recorded(corner):
    """The agree bench's fit and transistor step at the corner, from one run."""
    record = json.loads((CASES / "agree" / f"step_{corner}.json").read_text())
    return record, Fit.from_json(CASES / "agree" / f"fit_{corner}.json")


def model_gap(record, fit):
    """Largest gap between the recorded transistor errors and the model's, cycle by cycle, as a
    share of the step, as the agree bench takes it."""
    e_tr = np.asarray(record["err_transistor_s"])
    f_ref = record["f_ref"]
    v0 = fit.vctl_for(record["band"], 1 / f_ref + e_tr[0], f_ref)
    assert v0 is not None
    e_m = step_response(fit, f_ref, record["band"], v0, e_tr.size, thr=record["thr"],
                        release_after_fb=True)
    return float(np.max(np.abs(e_tr - e_m)) / abs(e_tr[0]))


@pytest.mark.parametrize("corner", CORNERS)
def test_records_are_of_one_run(corner):
    record, fit = recorded(corner)
    assert record["corner"] == fit.corner == corner
    assert f"commit {record['commit']}" in fit.source


@pytest.mark.parametrize("corner", CORNERS)
def test_model_matches_the_bench(corner):
    # the model of this tree reproduces the model errors that the bench recorded
    record, fit = recorded(corner)
    e_tr = np.asarray(record["err_transistor_s"])
    v0 = fit.vctl_for(record["band"], 1 / record["f_ref"] + e_tr[0], record["f_ref"])
    e_m = step_response(fit, record["f_ref"], record["band"], v0, e_tr.size, thr=record["thr"],
                        release_after_fb=True)
    assert e_m == pytest.approx(record["err_model_s"], abs=1e-15)


@pytest.mark.parametrize("corner", CORNERS)
def test_model_agreement_row_is_met(corner):
    # model_agreement: within 20 % of the step at every corner
    record, fit = recorded(corner)
    assert model_gap(record, fit) < 0.20


@pytest.mark.xfail(strict=False, reason="listed miss: the model parts from the recorded steps by "
                   "9.27 % (tt), 7.49 % (ss_hot) and 6.85 % (ff_cold) of the step against 5 % "
                   "(agree bench, commit 4a33209; doc/model.md, section 3.3)")
@pytest.mark.parametrize("corner", CORNERS)
def test_model_reproduces_the_recorded_step(corner):
    record, fit = recorded(corner)
    assert model_gap(record, fit) < 0.05


def test_step_gap_sees_a_wrong_gain():
    # the same fit with half the coarse current parts from the recording by far more
    record, fit = recorded("tt")
    gap = model_gap(record, fit)
    fit.i_c = [i / 2 for i in fit.i_c]
    assert model_gap(record, fit) > gap + 0.05


def test_step_gap_sees_the_landing_without_s0():
    # every charge landing whole in the next cycle but for its time (s = 0) parts by more
    record, fit = recorded("tt")
    gap = model_gap(record, fit)
    fit.ref_share = 0.0
    assert model_gap(record, fit) > gap + 0.05


def test_step_gap_sees_the_line_at_its_lock_clocks():
    # the line taken at each point's lock clock in place of the loop's 600 MHz parts by more
    record, fit = recorded("tt")
    gap = model_gap(record, fit)
    fit.line_by_clock = None
    assert model_gap(record, fit) > gap + 0.05
