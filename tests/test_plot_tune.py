# ------------------------------------------------------------------------------
# test_plot_tune.py  tuning curves read from the loop bench's log
# ------------------------------------------------------------------------------
import pytest

from doc.plot_tune import curves

HEAD = "line delay band {}, ps stage by stage at vctl 0.55 to 1.4 V: "
ROW = "2000 1000 lost 500 500 500 500 500 500 500"


def log(rows):
    return "\n".join(["control window 0.550 to 1.476 V"]
                     + [HEAD.format(b) + r for b, r in enumerate(rows)])


def test_known_points_in_vctl_order():
    c = curves(log([ROW] * 4))
    assert c[2][0] == (0.55, 500.0)
    assert c[2][1] == (0.65, 1000.0)
    assert len(c[2]) == 9
    assert all(v != 0.7 for v, _ in c[2])


def test_missing_band_fails():
    with pytest.raises(ValueError):
        curves(log([ROW] * 3))


def test_short_row_fails():
    with pytest.raises(ValueError):
        curves(log([ROW] * 3 + ["500 500"]))


def test_garbled_point_fails():
    with pytest.raises(ValueError):
        curves(log([ROW] * 3 + [ROW.replace("2000", "x")]))
