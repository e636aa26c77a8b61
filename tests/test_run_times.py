# ------------------------------------------------------------------------------
# test_run_times.py  minutes by bench from run folders
# ------------------------------------------------------------------------------
import os

import pytest

from tools import run_times as rt


def run(root, rel, start, end):
    d = root / rel
    d.mkdir(parents=True)
    (d / "command.log.cmd").write_text("cmd\n")
    os.utime(d / "command.log.cmd", (start, start))
    if end is not None:
        (d / "command.log").write_text("log\n")
        os.utime(d / "command.log", (end, end))


def test_minutes_by_bench_and_fault(tmp_path):
    run(tmp_path, "spec/loop/tt", 1000, 1000 + 8 * 60)
    run(tmp_path, "spec/loop/ss_hot", 1000, 1000 + 12 * 60)
    run(tmp_path, "spec/line/tt_fin_700000000.0", 1000, 1000 + 60)
    run(tmp_path, "faults/dcd_source_decimal/run/spec/line/tt_fin_4e8", 5000, 5000 + 90)
    g = rt.run_minutes(tmp_path)
    assert sorted(m for _, m in g["loop"]) == [8.0, 12.0]
    assert g["fault dcd_source_decimal (line)"] == [("tt_fin_4e8", 1.5)]
    rows = rt.table(g).splitlines()
    assert "| loop | 2 | 8.0 to 12.0 | 20.0 |" in rows
    assert rows[-1] == "| all | 4 | | 22.5 |"


def test_a_run_that_did_not_end_fails(tmp_path):
    run(tmp_path, "spec/loop/tt", 1000, None)
    with pytest.raises(ValueError):
        rt.run_minutes(tmp_path)


def test_a_log_older_than_its_command_fails(tmp_path):
    run(tmp_path, "spec/loop/tt", 2000, 1000)
    with pytest.raises(ValueError):
        rt.run_minutes(tmp_path)


def test_a_folder_with_no_run_fails(tmp_path):
    with pytest.raises(ValueError):
        rt.run_minutes(tmp_path)
    with pytest.raises(ValueError):
        rt.bench_of(tmp_path.relative_to(tmp_path.parent))
