#------------------------------------------------------------------------------
# test_bench_model_points.py  the model bench's line points and unrun reads
#------------------------------------------------------------------------------
import dataclasses
import json
import math

import pytest

from model import Fit, FitError, UnrunPoint
from model import fit as mf
from model.sweep import fine_bandwidth, frequencies

NS = 1e-9
POINTS = [round(0.4 + 0.1 * i, 2) for i in range(12)]
SPARSE = [0, 2, 4, 6, 8, 10, 11]
READ = (1 / 700e6, 1 / 400e6)


def halving_first_pass():
    """Band b halves its delay every 0.2 V from 8 ns / 2^b at 0.4 V, on the sparse points."""
    return [[8 * NS / 2 ** b * 0.5 ** ((POINTS[i] - 0.4) / 0.2) if i in SPARSE else None
             for i in range(12)] for b in range(4)]


# ---- estimates and the point choice ----
def test_estimates_are_log_linear_between_the_first_pass_points():
    first = halving_first_pass()
    est = mf.estimates(first, SPARSE, POINTS)
    assert est[0][1] == pytest.approx(8 * NS / math.sqrt(2))
    assert est[2][5] == pytest.approx(2 * NS * 0.5 ** 2.5)
    assert est[3][11] == first[3][11]
    first[1][0] = None
    est = mf.estimates(first, SPARSE, POINTS)
    assert est[1][0] is None and est[1][1] is None
    assert est[1][2] == pytest.approx(first[1][2])


def test_figure_points_take_the_read_delays_and_their_neighbours():
    # near 1.43 to 2.5 ns within 25 %: 1.143 to 3.333 ns
    est = mf.estimates(halving_first_pass(), SPARSE, POINTS)
    need = mf.figure_points(est, READ)
    # band 0: 8 ns at 0.4 V, 2.83 ns at 0.8 V (point 3) .. 1.19 ns at 1.05 (none): points 3 to 5
    near0 = [i for i, d in enumerate(est[0]) if 1.1428 * NS <= d <= 3.3334 * NS]
    assert near0 == [3, 4, 5]
    assert need[0] == [2, 3, 4, 5, 6]
    assert need[1] == [0, 1, 2, 3, 4]
    assert need[2] == [0, 1, 2]
    # band 3 starts at 1 ns, short of every delay read
    assert need[3] == []
    # a point without an estimate is always run
    est[2][9] = None
    assert {8, 9, 10} <= set(mf.figure_points(est, READ)[2])


def test_first_needs_add_the_search_the_probe_and_the_preset_path():
    import types
    from benches import model
    runs = types.SimpleNamespace(pump={"v_lo": 0.3, "v_hi": 1.4, "v_g": 0.9}, sparse=SPARSE,
                                 estimate=mf.estimates(halving_first_pass(), SPARSE, POINTS))
    need = model.first_needs(runs)
    # the search at 0.9 V reads 0.8 .. 1.0 V in every band, the probe band 1 at 0.9 V, and the
    # preset band 0 from 0.4 V (the window's bottom held at the curve's end) to 1.0 V
    assert need == {0: set(range(7)), 1: set(range(7)), 2: {0, 1, 2, 4, 5, 6}, 3: {4, 5, 6}}


def test_with_neighbours_adds_the_first_pass_points_either_side():
    need = mf.with_neighbours(SPARSE, {0: [5], 1: [4, 6], 2: [], 3: [9, 11]})
    assert need == {0: [4, 5, 6], 1: [4, 6], 2: [], 3: [8, 9, 10, 11]}


def test_run_table_holds_estimates_at_the_points_not_run():
    from test_model import twelve_point_runs
    first, lock, loop, freq, low_clock = twelve_point_runs()
    args = (first, lock, loop, freq, SPARSE, POINTS, low_clock, 600e6)
    est = mf.estimates(first, SPARSE, POINTS)
    measured = [[4, 5, 6], None, [4, 5, 6], [2, 3, 4]]
    table, lost, by_clock, run = mf.run_table(*args, measured, est)
    full, _, full_by_clock = mf.line_table(*args)
    assert run[1] == [True] * 12 and run[0] == [i in (4, 5, 6) for i in range(12)]
    assert table[0][5] == full[0][5] and by_clock[0][5] == full_by_clock[0][5]
    assert table[0][0] == est[0][0] != full[0][0]
    assert by_clock[3][11] == [[low_clock[3], est[3][11]]]
    est[3][11] = None
    with pytest.raises(FitError, match="no first-pass estimate"):
        mf.run_table(*args, measured, est)


def test_run_table_holds_a_lost_point_only_where_its_neighbour_is_certain():
    from test_model import twelve_point_runs
    first, lock, loop, freq, low_clock = twelve_point_runs()
    args = (first, lock, loop, freq, SPARSE, POINTS, low_clock, 600e6)
    est = mf.estimates(first, SPARSE, POINTS)
    # band 0 loses its edges at 0.4 and 0.5 V: both are held at 0.6 V in the table of every point
    first[0][0] = lock[0][0] = lock[0][1] = None
    loop[0][0] = loop[0][1] = None
    full, full_lost, full_by_clock = mf.line_table(*args)
    table, lost, by_clock, _ = mf.run_table(*args, [[0, 1, 2, 3, 4], None, None, None], est)
    assert table[0][:3] == full[0][:3] == [full[0][2]] * 3
    assert by_clock[0][1] == full_by_clock[0][1]
    assert lost == full_lost == [(0, 0.4), (0, 0.5)]
    # 0.5 V is held at 0.6 V only where 0.4 V was run and shown lost as well
    with pytest.raises(FitError, match="lost edges"):
        mf.run_table(*args, [[1, 2, 3, 4], None, None, None], est)


def test_off_pass_point_takes_its_clock_change_past_a_first_pass_point_without_one():
    from test_model import twelve_point_runs
    first, lock, loop, freq, low_clock = twelve_point_runs()
    args = (first, lock, loop, freq, SPARSE, POINTS, low_clock, 600e6)
    # 0.6 V's lock clock is its low clock, so 0.7 V takes its change with the clock from 0.4 V
    freq[(1, 2)] = low_clock[1]
    full, _, full_by_clock = mf.line_table(*args)
    part, _, part_by_clock = mf.partial_table(*args, [None, [0, 2, 3, 4], None, None])
    assert part_by_clock[1][3] == full_by_clock[1][3]
    with pytest.raises(FitError, match="first-pass points not run"):
        mf.partial_table(*args, [None, [2, 3, 4], None, None])


# ---- reads of points not run ----
def run_fit(run, **changes):
    """The nominal fit with line_run set from {band: [index run]}."""
    fit = Fit.nominal()
    n = len(fit.vctl_points)
    marks = [[i in run.get(b, range(n)) for i in range(n)] for b in range(4)]
    return dataclasses.replace(fit, line_run=marks, **changes)


def test_delay_and_slope_fail_on_a_point_not_run():
    fit = run_fit({1: [3, 4, 5, 6]})
    assert fit.delay(1, 0.9) == pytest.approx(Fit.nominal().delay(1, 0.9))
    assert fit.kdl(1, 0.95) == pytest.approx(Fit.nominal().kdl(1, 0.95))
    with pytest.raises(UnrunPoint) as err:
        fit.delay(1, 0.7)
    assert (err.value.band, err.value.points) == (1, [1, 2])
    # 1.12 V lies past the midpoint of 1.05 .. 1.15, so the slope reads 1.25 V as well
    with pytest.raises(UnrunPoint, match=r"band 1, points \[7\]"):
        fit.kdl(1, 1.12)
    assert fit.delay(2, 0.6) == Fit.nominal().delay(2, 0.6)


def test_vctl_for_passes_only_estimates_beyond_the_spread():
    nominal = Fit.nominal()
    # band 1 falls from 2222 ps at 0.55 V to 1210 ps at 1.35 V
    # 1450 ps lies between 0.95 and 1.05 V; 1990 ps at 0.75 V lies 25 % beyond it
    fit = run_fit({1: [3, 4, 5, 6]})
    assert fit.vctl_for(1, 1450e-12) == nominal.vctl_for(1, 1450e-12)
    # 1390 ps at 1.05 V lies within 25 % of 1450 ps
    with pytest.raises(UnrunPoint, match=r"band 1, points \[5\]"):
        run_fit({1: [2, 3, 4]}).vctl_for(1, 1450e-12)
    # no segment brackets 3 ns: run points exactly, the rest beyond 25 %
    assert run_fit({1: [0, 1, 2]}).vctl_for(1, 3.0e-9) is None
    with pytest.raises(UnrunPoint):
        run_fit({1: [5, 6, 7, 8]}).vctl_for(1, 2.5e-9)


def test_fine_bandwidth_of_the_chosen_points_is_that_of_every_point():
    nominal = Fit.nominal()
    freqs = frequencies()
    sparse = [0, 2, 4, 6, 8]
    first = [[row[i] if i in sparse else None for i in range(9)] for row in nominal.line_delay]
    est = mf.estimates(first, sparse, nominal.vctl_points)
    # the estimates stand in for the line where not run
    need = mf.with_neighbours(sparse, mf.figure_points(est, (1 / freqs.max(), 1 / freqs.min())))
    marks = [[i in need[b] for i in range(9)] for b in range(4)]
    line = [[d if marks[b][i] else est[b][i] for i, d in enumerate(row)]
            for b, row in enumerate(nominal.line_delay)]
    fit = dataclasses.replace(nominal, line_delay=line, line_run=marks)
    assert fine_bandwidth(fit, freqs) == fine_bandwidth(nominal, freqs)
    assert not all(all(m) for m in marks)


# ---- the estimate's check, worst first ----
@pytest.mark.parametrize("short, worst_first", [((0, 0), [(3, 8), (0, 0)]),
                                                ((0, 8), [(0, 8), (3, 8)])])
def test_estimate_misses_are_listed_worst_first(short, worst_first):
    # at 600 MHz (1667 ps): band 0 runs 1482 ps at 0.55 V and 773 ps at 1.35 V, 11 % and 54 %
    # short, and band 3 2109 ps at 1.35 V, 27 % long; each estimate puts it on the other side
    fit = run_fit({b: range(9) for b in range(4)})
    est = [list(row) for row in fit.line_delay]
    est[short[0]][short[1]] *= 3.0
    est[3][8] *= 0.5
    misses = mf.estimate_misses(fit, est, [600e6])
    assert [(b, i) for b, i, _, _ in misses] == worst_first
    true = {(0, 0): 1 - 1482e-12 * 600e6, (0, 8): 1 - 773e-12 * 600e6,
            (3, 8): 2109e-12 * 600e6 - 1}
    assert [x[3] for x in misses] == pytest.approx([true[k] for k in worst_first])
    assert all(f == 600e6 for _, _, f, _ in misses)
    # an estimate within the spread of the delay read is not judged, nor a point not run or lost
    est[short[0]][short[1]] = 1.1 * fit.line_delay[short[0]][short[1]] * 1667e-12 / 1482e-12
    assert [(b, i) for b, i, *_ in mf.estimate_misses(fit, est, [600e6])] == [(3, 8)]
    assert mf.estimate_misses(run_fit({3: range(8)}), est, [600e6]) == []
    assert mf.estimate_misses(fit, est, [600e6], lost=[(3, 1.35)]) == []
    est[3][8] = None
    assert mf.estimate_misses(fit, est, [600e6]) == []


# ---- fit files ----
def test_line_run_round_trip(tmp_path):
    fit = run_fit({0: [1, 2, 3]})
    fit.to_json(tmp_path / "fit.json")
    assert Fit.from_json(tmp_path / "fit.json") == fit


@pytest.mark.parametrize("garble", [
    lambda d: d.pop("line_run"),
    lambda d: d.update(line_run=[[True] * 9] * 3),
    lambda d: d.update(line_run=[[True] * 8] * 4),
    lambda d: d.update(line_run=[[1] * 9] * 4),
    lambda d: d.update(line_run=True),
])
def test_garbled_line_run_fails(tmp_path, garble):
    data = dataclasses.asdict(Fit.nominal())
    garble(data)
    (tmp_path / "fit.json").write_text(json.dumps(data))
    with pytest.raises(FitError):
        Fit.from_json(tmp_path / "fit.json")


# ---- the cold start's log ----
def test_unrun_read_named_by_the_logic_bench_log():
    from benches.model import unrun_read
    e = unrun_read("Traceback ...\nmodel.dll.UnrunPoint: line point not run: band 2, points "
                   "[3, 7]\n")
    assert isinstance(e, UnrunPoint) and (e.band, e.points) == (2, [3, 7])
    assert unrun_read("FAILED: cocotb: 1 of 1 tests failed") is None
    assert unrun_read("line point not run: band 5, points [3]") is None
    assert unrun_read("line point not run: band 1, points []") is None
