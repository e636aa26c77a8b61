# ------------------------------------------------------------------------------
# test_datasheet_table.py  results table of the datasheet
# ------------------------------------------------------------------------------
import pytest

from tools import datasheet_table as dt

HEAD = "row,where,value,unit,netlist\n"
LIMITS = {"spec": [{"name": "settle", "figure": "loop.settle_cycles", "max": 60, "unit": "cycles"},
                   {"name": "band_high", "figure": "tune.f_high_mhz", "min": 700, "unit": "MHz"}]}


def write(tmp_path, body):
    p = tmp_path / "values.csv"
    p.write_text(HEAD + body)
    return p


@pytest.mark.parametrize("order", [(10.0, 30.0), (30.0, 10.0)])
def test_worst_under_a_max_is_the_largest(order):
    entries = [("tt temp=-40", order[0], ""), ("tt temp=125", order[1], "")]
    assert dt.worst(entries, LIMITS["spec"][0])[1] == 30.0
    assert dt.worst(entries, LIMITS["spec"][1])[1] == 10.0


def test_table_cells_and_status(tmp_path):
    v = dt.read_values(write(tmp_path, "settle,tt,16,cycles,schematic\n"
                                       "settle,ss_hot,70,cycles,schematic\n"
                                       "band_high,ff_cold temp=-40,1193,MHz,schematic\n"
                                       "band_high,ff_cold temp=125,690,MHz,schematic\n"))
    rows = dt.table(v, LIMITS, {"settle"}).splitlines()
    assert rows[2].startswith("| settle | <= 60 cycles | 16 | 70 |  |")
    assert rows[2].endswith("| missed, pending |")
    assert "| 690 (125 C) |" in rows[3]
    assert rows[3].endswith("| missed |")


def test_detail_of_a_sample():
    assert dt.detail("tt fin=700000000.0 sample 12") == "700 MHz sample 12"


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError):
        dt.read_values(write(tmp_path, "settle,tt,abc,cycles,schematic\n"))


def test_not_a_values_file_fails(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text("a,b\n1,2\n")
    with pytest.raises(ValueError):
        dt.read_values(p)


def test_unknown_corner_fails(tmp_path):
    v = dt.read_values(write(tmp_path, "settle,nokit,16,cycles,schematic\n"))
    with pytest.raises(ValueError):
        dt.table(v, LIMITS, set())


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        dt.read_values(tmp_path / "none.csv")
