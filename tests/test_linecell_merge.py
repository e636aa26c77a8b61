#------------------------------------------------------------------------------
# test_linecell_merge.py  Magic's netlist against the merged one
#------------------------------------------------------------------------------
import pathlib

import pytest

from runs import linecell_merge as lm

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "linecell_values.csv"


def test_values_are_read_by_figure_and_point():
    v = lm.read_values(CASE)
    assert v[("f_high_mhz", "tt temp=27")] == 1572.0
    assert v[("f_low_mhz", "tt temp=-40")] == 220.8
    assert len(v) == 4


def test_equal_runs_pass_and_a_gap_over_half_a_percent_fails_either_way():
    v = lm.read_values(CASE)
    rows, over = lm.compare(v, dict(v))
    assert len(rows) == 4 and not over
    slow = {**v, ("f_low_mhz", "tt temp=27"): 192.9 * 1.006}
    assert [r[:2] for r in lm.compare(v, slow)[1]] == [("f_low_mhz", "tt temp=27")]
    assert [r[:2] for r in lm.compare(slow, v)[1]] == [("f_low_mhz", "tt temp=27")]
    near = {**v, ("f_high_mhz", "tt temp=-40"): 1615.0 * 1.004}
    rows, over = lm.compare(v, near)
    assert not over and max(r[4] for r in rows) == pytest.approx(0.004)


def test_runs_with_other_points_fail():
    v = lm.read_values(CASE)
    fewer = {k: x for k, x in v.items() if k[1] != "tt temp=27"}
    with pytest.raises(lm.CompareError):
        lm.compare(v, fewer)
    with pytest.raises(lm.CompareError):
        lm.compare({}, {})


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(lm.CompareError):
        lm.read_values(tmp_path / "none.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text(CASE.read_text().replace("1572.0", "fast"))
    with pytest.raises(lm.CompareError):
        lm.read_values(bad)
    empty = tmp_path / "empty.csv"
    empty.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(lm.CompareError):
        lm.read_values(empty)
