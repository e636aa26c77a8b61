#------------------------------------------------------------------------------
# test_flow.py  the flow bench's report reading
#------------------------------------------------------------------------------
import importlib.util
import pathlib

import pytest

from meas import orfs
from meas.orfs import ReportError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def bench():
    spec = importlib.util.spec_from_file_location("rq_flow_bench", ROOT / "benches" / "flow.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def two_corners(corner_a, setup_a, hold_a, corner_b, setup_b, hold_b):
    text = case("finish_two_corners.rpt")
    for key, value in (("CORNER_A", corner_a), ("CORNER_B", corner_b),
                       ("SETUP_A", f"{setup_a:.2f}"), ("SETUP_B", f"{setup_b:.2f}"),
                       ("HOLD_A", f"{hold_a:.2f}"), ("HOLD_B", f"{hold_b:.2f}")):
        text = text.replace(key, value)
    return text


# ---- violations ----
def test_route_drc_reads_the_last_pass():
    text = case("route.log")
    assert orfs.route_drc(text) == 0
    assert orfs.route_drc(text.replace("violations = 0.", "violations = 3.")) == 3


def test_antenna_nets_and_pins():
    text = case("route.log")
    assert orfs.antenna(text) == (0, 0)
    lines = text.splitlines()
    last_net = max(i for i, s in enumerate(lines) if "ANT-0002" in s)
    lines[last_net] = "[INFO ANT-0002] Found 2 net violations."
    assert orfs.antenna("\n".join(lines)) == (2, 0)


def test_placement_sums_every_check():
    text = case("place_dp.log")
    assert orfs.placement(text) == 0
    text = text.replace("Found 0 overlaps", "Found 3 overlaps")
    text = text.replace("and 0 padding", "and 1 padding")
    assert orfs.placement(text) == 4


# ---- slack ----
def test_worst_slack_of_the_flow_run():
    text = case("finish.rpt")
    assert orfs.worst_slack(text, "setup")[0] == pytest.approx(3.65)
    assert orfs.worst_slack(text, "hold")[0] == pytest.approx(0.08)


@pytest.mark.parametrize("worse", ["slow", "fast"])
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_of_either_corner(order, worse):
    values = {c: (1.25, 0.05) if c == worse else (2.50, 0.30) for c in ("slow", "fast")}
    a, b = order
    text = two_corners(a, *values[a], b, *values[b])
    assert orfs.worst_slack(text, "setup")[0] == pytest.approx(1.25)
    assert orfs.worst_slack(text, "hold")[0] == pytest.approx(0.05)


def test_negative_slack_is_kept():
    text = two_corners("slow", -0.40, 0.20, "fast", 1.00, -0.02)
    text = text.replace("-0.40   slack (MET)", "-0.40   slack (VIOLATED)")
    text = text.replace("-0.02   slack (MET)", "-0.02   slack (VIOLATED)")
    assert orfs.worst_slack(text, "setup")[0] == pytest.approx(-0.40)
    assert orfs.worst_slack(text, "hold")[0] == pytest.approx(-0.02)


def test_unknown_corner_fails():
    with pytest.raises(ReportError, match="corner"):
        orfs.worst_slack(two_corners("slow", 1, 1, "tt", 1, 1), "setup")


# ---- missing and garbled input ----
def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="missing report"):
        orfs.read(tmp_path / "6_finish.rpt")


def test_missing_section_fails():
    text = case("finish.rpt")
    text = text.replace("finish report_checks -path_delay min\n", "finish report_tns\n")
    with pytest.raises(ReportError, match="no section"):
        orfs.worst_slack(text, "hold")
    with pytest.raises(ReportError, match="no line"):
        orfs.route_drc(case("place_dp.log"))
    with pytest.raises(ReportError, match="no line"):
        orfs.placement(case("place_dp.log").replace("DPL-0311", "DPL-9999")
                       .replace("overlaps between adjacent", "x"))


@pytest.mark.parametrize("old, new, reader", [
    ("0.08   slack (MET)", "0.0.8   slack (MET)", lambda t: orfs.worst_slack(t, "hold")),
    ("0.08   slack (MET)", "-0.08   slack (MET)", lambda t: orfs.worst_slack(t, "hold")),
    ("Corner: fast\n", "Corner fast\n", lambda t: orfs.worst_slack(t, "hold")),
    ("Corner: fast\n", "", lambda t: orfs.worst_slack(t, "hold")),
])
def test_garbled_finish_report_fails(old, new, reader):
    text = case("finish.rpt")
    assert old in text
    with pytest.raises(ReportError):
        reader(text.replace(old, new, 1))


@pytest.mark.parametrize("name, old, new, reader", [
    ("route.log", "violations = 0.", "violations = O.", orfs.route_drc),
    ("route.log", "Found 0 pin violations.", "Found  pin violations.", orfs.antenna),
    ("place_dp.log", "Found 0 cells in wrong regions.", "Found 0 cells in wrong regions",
     orfs.placement),
    ("power_tt.rpt", "5.633640e-04", "5.63364O-04", orfs.power_total),
])
def test_garbled_log_fails(name, old, new, reader):
    text = case(name)
    assert old in text
    with pytest.raises(ReportError):
        reader(text.replace(old, new, 1))


# ---- power ----
def test_power_total_at_typical():
    assert orfs.power_total(case("power_tt.rpt")) == pytest.approx(5.633640e-04, rel=1e-6)


def test_power_parts_must_add_up():
    text = case("power_tt.rpt").replace("4.343799e-04", "8.343799e-04")
    with pytest.raises(ReportError, match="add up"):
        orfs.power_total(text)


def test_power_needs_one_table():
    text = case("power_tt.rpt")
    with pytest.raises(ReportError):
        orfs.power_total(text + text)
    with pytest.raises(ReportError, match="no line"):
        orfs.power_total(text.replace("Total", "Sum"))


def test_activity_annotation():
    assert orfs.annotation(case("activity.rpt")) == (1827, 0)
    with pytest.raises(ReportError):
        orfs.annotation(case("activity.rpt").replace("unannotated     0", "unannotated"))


# ---- the bench on a run folder of cases ----
def run_folder(tmp_path, module, skip=None):
    dirs = module.folders(tmp_path)
    files = {"LOG_DIR": ["route.log", "place_dp.log"], "REPORTS_DIR": ["finish.rpt"]}
    names = {"route.log": "5_2_route.log", "place_dp.log": "3_5_place_dp.log",
             "finish.rpt": "6_finish.rpt"}
    for key, cases in files.items():
        dirs[key].mkdir(parents=True)
        for name in cases:
            if name != skip:
                (dirs[key] / names[name]).write_text(case(name))
    return dirs


def test_bench_figures(tmp_path):
    module = bench()
    assert module.figures(run_folder(tmp_path, module)) == (0, pytest.approx(3.65),
                                                            pytest.approx(0.08))


@pytest.mark.parametrize("skip", ["route.log", "place_dp.log", "finish.rpt"])
def test_bench_missing_report_fails(tmp_path, skip):
    module = bench()
    with pytest.raises(ReportError, match="missing report"):
        module.figures(run_folder(tmp_path, module, skip))


def test_bench_refuses_the_source_tree(monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", "/nonexistent")
    module = bench()
    with pytest.raises(SystemExit) as exc:
        module.main(["--work", str(ROOT / "flow")])
    assert exc.value.code == 1
    assert "source tree" in capsys.readouterr().err


def test_bench_failure_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", "/nonexistent")
    module = bench()
    dirs = run_folder(tmp_path, module)
    log = dirs["LOG_DIR"] / "5_2_route.log"
    log.write_text(log.read_text().replace("violations = 0.", "violations = O."))
    monkeypatch.setattr(module, "place_and_route", lambda work, dirs: None)
    with pytest.raises(SystemExit) as exc:
        module.main(["--work", str(tmp_path)])
    assert exc.value.code == 1
    err = capsys.readouterr().err
    assert "unparsed line" in err and "=" not in err
