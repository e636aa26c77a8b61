# ------------------------------------------------------------------------------
# test_results_table.py  results tables of the README and the datasheet
# ------------------------------------------------------------------------------
import json

import pytest

from tools import results_table as rt

HEAD = "row,where,value,unit,netlist\n"
LIMITS = {"spec": [{"name": "settle", "figure": "loop.settle_cycles", "max": 60, "unit": "cycles"},
                   {"name": "band_high", "figure": "tune.f_high_mhz", "min": 700, "unit": "MHz"}]}
LINE_LIMITS = {"spec": [{"name": "line_alone_high", "figure": "linecell.f_high_mhz", "min": 700,
                         "unit": "MHz"}]}


def write(tmp_path, body, name="values.csv"):
    p = tmp_path / name
    p.write_text(HEAD + body)
    return p


def report(checks, figures=None, verdict="OPEN"):
    return {"verdict": verdict, "figures": figures or {},
            "checks": {k: {"status": "pass", "items": v} for k, v in checks.items()}}


@pytest.mark.parametrize("order", [(10.0, 30.0), (30.0, 10.0)])
def test_worst_under_a_max_is_the_largest(order):
    entries = [("tt temp=-40", order[0], ""), ("tt temp=125", order[1], "")]
    assert rt.worst(entries, LIMITS["spec"][0])[1] == 30.0
    assert rt.worst(entries, LIMITS["spec"][1])[1] == 10.0


def test_table_cells_and_status(tmp_path):
    v = rt.read_values(write(tmp_path, "settle,tt,16,cycles,schematic\n"
                                       "settle,ss_hot,70,cycles,schematic\n"
                                       "band_high,ff_cold temp=-40,1193,MHz,schematic\n"
                                       "band_high,ff_cold temp=125,690,MHz,schematic\n"))
    rows = rt.table(v, LIMITS, {"settle"}).splitlines()
    assert rows[2].startswith("| settle | <= 60 cycles | 16 | 70 |  |")
    assert rows[2].endswith("| missed, pending |")
    assert "| 690 (125 C) |" in rows[3]
    assert rows[3].endswith("| missed |")


def test_detail_of_a_sample():
    assert rt.detail("tt fin=700000000.0 sample 12") == "700 MHz sample 12"


@pytest.mark.parametrize("order", [(1161.0, 1500.0), (1500.0, 1161.0)])
def test_line_table_takes_the_lowest_high_and_the_checks(tmp_path, order):
    v = rt.read_values(write(tmp_path, f"line_alone_high,ss_hot temp=125,{order[0]},MHz,layout\n"
                                       f"line_alone_high,tt temp=27,{order[1]},MHz,layout\n"))
    r = report({"drc": [{"name": "rq_line", "status": "pass", "text": "no violation"}],
                "lvs": [{"name": "rq_line", "status": "pass", "text": "185 devices match"}],
                "pex": [{"name": "rq_line", "status": "pass", "text": "1026 fF"}]},
               {"rq_line.area_um2": 9342.07})
    rows = rt.line_table(v, LINE_LIMITS, r, set()).splitlines()
    worst_place = "ss_hot, 125 C" if order[0] < order[1] else "tt, 27 C"
    assert rows[2] == f"| line_alone_high | >= 700 MHz | 1161 MHz | {worst_place} | met |"
    assert rows[3] == "| DRC | | no violation | rq_line | pass |"
    assert rows[-1] == "| area | | 9342.1 um2 | rq_line | |"


def test_line_table_without_an_lvs_check_fails(tmp_path):
    r = report({"drc": [], "pex": []}, {"rq_line.area_um2": 1.0})
    with pytest.raises(ValueError):
        rt.line_table({}, LINE_LIMITS, r, set())


def test_goal_rows_come_from_the_report():
    r = report({"goals": [{"name": "total_power_mw", "status": "pass", "text": "6.87 (at most 7)"}]})
    assert rt.goal_rows(r) == ["| total_power_mw (goal) | 6.87 (at most 7) | pass |"]
    with pytest.raises(ValueError):
        rt.goal_rows(report({"goals": []}))


def test_both_files_get_the_same_block():
    begin, end = rt.marks("results")
    text = f"intro\n{begin}\nold\n{end}\ntail\n"
    assert rt.replace(text, "results", "new") == f"intro\n{begin}\nnew\n{end}\ntail\n"
    with pytest.raises(ValueError):
        rt.replace("no block here", "results", "new")
    with pytest.raises(ValueError):
        rt.replace(text + text, "results", "new")


def test_a_folder_that_is_not_a_run_fails(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"name": "x"}))
    with pytest.raises(ValueError):
        rt.read_report(tmp_path / "report.json")
    with pytest.raises(OSError):
        rt.read_report(tmp_path / "none.json")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError):
        rt.read_values(write(tmp_path, "settle,tt,abc,cycles,schematic\n"))


def test_not_a_values_file_fails(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text("a,b\n1,2\n")
    with pytest.raises(ValueError):
        rt.read_values(p)


def test_unknown_corner_fails(tmp_path):
    v = rt.read_values(write(tmp_path, "settle,nokit,16,cycles,schematic\n"))
    with pytest.raises(ValueError):
        rt.table(v, LIMITS, set())


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        rt.read_values(tmp_path / "none.csv")
