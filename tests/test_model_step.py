#------------------------------------------------------------------------------
# test_model_step.py  the model against a recorded transistor step
#------------------------------------------------------------------------------
import json
import pathlib

import numpy as np
import pytest

from model import Fit, step_response

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def recorded(corner):
    record = json.loads((CASES / f"step_{corner}.json").read_text())
    return record, Fit.from_json(CASES / f"fit_{corner}.json")


def model_gap(record, fit):
    """Largest gap between the recorded transistor errors and the model's, cycle by cycle, as a
    share of the step."""
    e_tr = np.asarray(record["err_transistor_s"])
    f_ref = record["f_ref"]
    v0 = fit.vctl_for(record["band"], 1 / f_ref + e_tr[0])
    assert v0 is not None
    e_m = step_response(fit, f_ref, record["band"], v0, e_tr.size, thr=record["thr"],
                        release_after_fb=True)
    return float(np.max(np.abs(e_tr - e_m)) / abs(e_tr[0]))


def test_recorded_step_is_45_degrees_long():
    record, _ = recorded("tt")
    assert record["err_transistor_s"][0] == pytest.approx(1 / record["f_ref"] / 8, rel=0.1)


@pytest.mark.xfail(strict=False, reason="listed miss: the model parts from the recorded tt step by "
                   "35 % of the step, against 5 %; the transistors show the first correction a "
                   "cycle late and overshoot 61 % (doc/model.md, Agreement)")
def test_model_reproduces_the_recorded_step():
    record, fit = recorded("tt")
    assert model_gap(record, fit) < 0.05


def test_step_gap_sees_a_wrong_gain():
    # the same fit with half the coarse current parts from the recording by far more
    record, fit = recorded("tt")
    fit.i_c = [i / 2 for i in fit.i_c]
    assert model_gap(record, fit) > 0.10
