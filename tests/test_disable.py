# ---------------------------------------------------------------------------
# test_disable.py  disable-arc accuracy gate
# ---------------------------------------------------------------------------
import json
import math
import os
from pathlib import Path
from types import SimpleNamespace

import pytest

from snag import batch, config, disable, grid, liberty, refine
from snag.config import BUILD, SnagError
from snag.plan import Point

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "disable" / "tt.lib"
EBUFN = "sky130_fd_sc_hd__ebufn_8"
INV = "sky130_fd_sc_hd__inv_1"
CORNERS = config.load_corners(ROOT / "signoff" / "snag.limits.toml")
TT = CORNERS["tt"]


def pending_file(tmp_path, rows=""):
    path = tmp_path / "pending"
    path.write_text("# rows of the test\n" + rows)
    return path


def library_folder(tmp_path, text):
    folder = tmp_path / "lib"
    folder.mkdir(exist_ok=True)
    (folder / "tt.lib").write_text(text)
    return folder


def without_group(text, marker, head):
    """text less the group, opened by a line holding head, that holds the line with marker."""
    lines = text.splitlines(keepends=True)
    hit = next(n for n, line in enumerate(lines) if marker in line)
    start = max(n for n in range(hit + 1) if head in lines[n] and lines[n].rstrip().endswith("{"))
    depth = 0
    for end in range(start, len(lines)):
        depth += lines[end].count("{") - lines[end].count("}")
        if depth == 0:
            break
    return "".join(lines[:start] + lines[end + 1:])


# ---------------------------------------------------------------------------
# Limit
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("direct, edge", [(0.1, 0.005), (0.01, 0.002)])
@pytest.mark.parametrize("side", [1, -1])
def test_judge_just_past_each_limit(direct, edge, side):
    # 5% of 0.1 ns is 5 ps; 5% of 0.01 ns is below the 2 ps floor
    for past, passed in ((1e-9, False), (-1e-9, True)):
        table = direct + side * (edge + past)
        error, limit, ok = disable.judge(table, direct)
        assert ok is passed, (table, direct)
        assert limit == pytest.approx(edge)
        assert error == pytest.approx(edge + past, abs=1e-12)


@pytest.mark.parametrize("table, direct", [(math.nan, 0.1), (0.1, math.nan), (math.inf, 0.1),
                                           (0.1, math.inf), (math.inf, math.inf)])
def test_judge_refuses_non_finite(table, direct):
    assert disable.judge(table, direct)[2] is False


# ---------------------------------------------------------------------------
# Points
# ---------------------------------------------------------------------------

def test_points_in_fixed_order():
    index_1 = [0.01, 0.1, 1.0]
    index_2 = [0.001, 0.01, 0.1, 1.0]
    assert disable.pick_points(index_1, index_2) == [
        (0.0199526, 0.00501187),
        (0.0199526, 0.0501187),
        (0.199526, 0.501187),
        (0.0199526, 0.501187),
        (0.199526, 0.00501187),
    ]
    assert disable.pick_points(index_1, index_2) == disable.pick_points(list(index_1), list(index_2))


def refined_axes():
    index_1 = grid.geometric(grid.SLEW_LOW_NS, grid.SLEW_HIGH_NS, grid.POINTS)
    index_2 = grid.geometric(grid.LOAD_LOW_PF, 0.42, grid.POINTS)
    index_1 = sorted(index_1 + [grid.midpoint(index_1[-2], index_1[-1])])
    index_2 = sorted(index_2 + [grid.midpoint(index_2[0], index_2[1])])
    return index_1, index_2


def test_points_inside_off_lines_and_centres():
    index_1, index_2 = refined_axes()
    points = disable.pick_points(index_1, index_2)
    assert len(points) == 5
    for slew, load in points:
        for axis, value in ((index_1, slew), (index_2, load)):
            k = grid.interval(axis, value)
            assert axis[k] < value < axis[k + 1]
            assert value not in axis
            assert value != grid.midpoint(axis[k], axis[k + 1])


def test_points_cover_last_intervals():
    index_1, index_2 = refined_axes()
    cells = [(grid.interval(index_1, s), grid.interval(index_2, c)) for s, c in disable.pick_points(index_1, index_2)]
    last_1, last_2 = len(index_1) - 2, len(index_2) - 2
    middle = (last_1 // 2, last_2 // 2)
    assert cells == [(0, 0), middle, (last_1, last_2), (0, last_2), (last_1, 0)]


def test_two_point_axes_give_one_interval():
    assert disable.pick_points([0.01, 0.1], [0.001, 0.01]) == [(0.0199526, 0.00501187)]


@pytest.mark.parametrize("index_1, index_2, message", [
    ([0.1], [0.001, 0.01], "index_1 .* fewer than two points"),
    ([0.01, 0.1], [0.01], "index_2 .* fewer than two points"),
    ([0.1, 0.01], [0.001, 0.01], "does not rise strictly"),
    ([0.0, 0.1], [0.001, 0.01], "not a positive number"),
])
def test_bad_axis_is_refused(index_1, index_2, message):
    with pytest.raises(SnagError, match=message):
        disable.pick_points(index_1, index_2)


def test_point_at_a_centre_is_refused():
    # 0.7 of the way in log space meets the arithmetic centre when the
    # interval spans a ratio of about 6.0561
    with pytest.raises(SnagError, match="centre"):
        disable.pick_points([0.01, 0.1], [1.0, 6.056134803538836])


# ---------------------------------------------------------------------------
# Libraries and runs, without ngspice
# ---------------------------------------------------------------------------

def test_case_library_gives_both_tables(tmp_path):
    tables, notes, problems = disable.library_tables([EBUFN], [TT], CASE.parent, pending_file(tmp_path))
    assert (notes, problems) == ([], [])
    assert [(t.pin, t.output, t.name) for t in tables] == [("TE_B", "Z", "cell_rise"), ("TE_B", "Z", "cell_fall")]
    assert tables[0].table.values[2][3] == 0.422


def test_missing_library_fails(tmp_path):
    report = tmp_path / "disable.md"
    with pytest.raises(SnagError, match=r"missing Liberty file .*tt\.lib"):
        disable.build([EBUFN], [TT], 1, lib_folder=tmp_path / "none", report=report,
                      pending=pending_file(tmp_path))
    assert "missing Liberty file" in report.read_text()


@pytest.mark.parametrize("row", ["plan:liberty:tt/present corner not built",
                                 f"plan:liberty:{EBUFN}/tt/present cell not built"])
def test_missing_library_on_pending_list(tmp_path, row):
    tables, notes, problems = disable.library_tables([EBUFN], [TT], tmp_path / "none",
                                                     pending_file(tmp_path, row + "\n"))
    assert (tables, problems) == ([], [])
    assert len(notes) == 1 and "left out" in notes[0]

    # with nothing left to check the gate still fails
    with pytest.raises(SnagError, match="no three_state_disable table was checked"):
        disable.build([EBUFN], [TT], 1, lib_folder=tmp_path / "none", report=tmp_path / "disable.md",
                      pending=pending_file(tmp_path, row + "\n"))


def test_gate_row_on_pending_list_fails(tmp_path):
    with pytest.raises(SnagError, match="accuracy gate stands on the pending list"):
        disable.build([EBUFN], [TT], 1, lib_folder=CASE.parent, report=tmp_path / "disable.md",
                      pending=pending_file(tmp_path, "ci:disable_accuracy:tt later\n"))


def test_removed_disable_group_fails(tmp_path):
    text = without_group(CASE.read_text(), '"three_state_disable"', "timing ()")
    assert "three_state_disable" not in text
    with pytest.raises(SnagError, match=r"pin Z has 0 three_state_disable groups from TE_B"):
        disable.build([EBUFN], [TT], 1, lib_folder=library_folder(tmp_path, text),
                      report=tmp_path / "disable.md", pending=pending_file(tmp_path))


def test_missing_cell_fall_fails(tmp_path):
    text = without_group(CASE.read_text(), "0.450, 0.450", "cell_fall (")
    assert text.count("cell_fall") == 0
    with pytest.raises(SnagError, match="three_state_disable from TE_B to Z has no cell_fall table"):
        disable.build([EBUFN], [TT], 1, lib_folder=library_folder(tmp_path, text),
                      report=tmp_path / "disable.md", pending=pending_file(tmp_path))


def test_missing_cell_fails(tmp_path):
    text = CASE.read_text().replace(f'cell ("{EBUFN}")', 'cell ("other")')
    with pytest.raises(SnagError, match=f"no cell {EBUFN}, and no row"):
        disable.build([EBUFN], [TT], 1, lib_folder=library_folder(tmp_path, text),
                      report=tmp_path / "disable.md", pending=pending_file(tmp_path))


def test_garbled_library_fails(tmp_path):
    text = CASE.read_text()
    folder = library_folder(tmp_path, text[:len(text) // 2])
    with pytest.raises(SnagError, match=r"tt\.lib:\d+: (.*never closed|bad argument 'end of file')"):
        disable.build([EBUFN], [TT], 1, lib_folder=folder, report=tmp_path / "disable.md",
                      pending=pending_file(tmp_path))


def test_no_three_state_cell_fails(tmp_path):
    with pytest.raises(SnagError, match="no three-state cell among inv_1"):
        disable.build([INV], [TT], 1, lib_folder=CASE.parent, report=tmp_path / "disable.md",
                      pending=pending_file(tmp_path))


@pytest.fixture
def case_runs(tt_netlists, monkeypatch):
    """The case library's tables with a grid file and run folders of the test's own."""
    grids = tt_netlists / "grid"
    monkeypatch.setattr(refine, "GRIDS", grids)
    estimate = {"intercept": 0.3, "slope": 2.0, "delay": 0.2, "fast_intercept": 0.3, "fast_slope": 2.0}
    (grids / "tt").mkdir(parents=True)
    (grids / "tt" / f"{EBUFN}.json").write_text(json.dumps({"arcs": [
        {"input": "A", "output": "Z", "estimate": estimate},
        {"input": "TE_B", "output": "Z", "estimate": estimate}]}))
    tables, _, _ = disable.library_tables([EBUFN], [TT], CASE.parent, ROOT / "signoff" / "pending")
    return tables


def write_run(name, keys):
    folder = batch.RUNS / "tt" / EBUFN / name
    folder.mkdir(parents=True)
    (folder / "result.json").write_text(json.dumps({"points": {key: {} for key in keys}}))


def test_batch_holds_both_levels_of_a(case_runs):
    write_run("round1", ["TE_B>Z|!A|0.01|0.0005"])
    job, checks = disable.cell_batch(TT, EBUFN, case_runs, CORNERS)
    assert job.name == "disable_check" and len(checks) == 10
    assert [dict(p.state) for p in checks[0].points] == [{"A": 0}]
    assert [dict(p.state) for p in checks[5].points] == [{"A": 1}]
    assert (checks[0].table.name, checks[5].table.name) == ("cell_rise", "cell_fall")
    assert len(job.points) == 10


def test_point_run_by_the_characterisation_fails(case_runs):
    slew, load = disable.pick_points(case_runs[0].table.index_1, case_runs[0].table.index_2)[2]
    key = Point("TE_B", "Z", (("A", 1),), slew, case_runs[0].external(load), "centre").key
    write_run("round2", [key])
    with pytest.raises(SnagError, match=r"point TE_B>Z\|A\|.* was run by the characterisation"):
        disable.cell_batch(TT, EBUFN, case_runs, CORNERS)


def test_no_characterisation_run_fails(case_runs):
    with pytest.raises(SnagError, match="no characterisation run under"):
        disable.cell_batch(TT, EBUFN, case_runs, CORNERS)


def test_point_without_result_fails(case_runs):
    write_run("round1", ["TE_B>Z|!A|0.01|0.0005"])
    _, checks = disable.cell_batch(TT, EBUFN, case_runs, CORNERS)
    values = {p.key: {"delay_2": 0.1} for check in checks for p in check.points}
    missing = checks[3].points[0].key
    values.pop(missing)
    rows, problems = disable.compare(checks, {"points": values})
    assert len(rows) == 9
    assert problems == [f"{batch.RUNS / 'tt' / EBUFN / 'disable_check'}: no disable time for point {missing}"]


def two_state_check():
    table = SimpleNamespace(index_1=[0.01, 0.1], index_2=[0.001, 0.01], values=[[0.15, 0.15], [0.15, 0.15]], line=1)
    disable_table = disable.DisableTable(TT, EBUFN, "Z", "TE_B", "cell_rise", table, Path("tt.lib"))
    points = [Point("TE_B", "Z", (("A", level),), 0.02, 0.005, "check") for level in (0, 1)]
    return disable.Check(disable_table, 0.02, 0.005, points)


@pytest.mark.parametrize("reverse_points", [False, True])
@pytest.mark.parametrize("delays", [(0.120, 0.150), (0.150, 0.120)])
def test_check_takes_the_slower_state(delays, reverse_points):
    check = two_state_check()
    if reverse_points:
        check.points.reverse()
    result = {"points": {point.key: {"delay_2": delay} for point, delay in zip(check.points, delays)}}

    rows, problems = disable.compare([check], result)
    assert problems == []
    assert [row.direct_ns for row in rows] == [0.150]
    assert rows[0].table_ns == pytest.approx(0.150) and rows[0].passed


@pytest.mark.parametrize("value", [math.nan, "0.150", None])
def test_garbled_disable_time_fails(value):
    check = two_state_check()
    result = {"points": {check.points[0].key: {"delay_2": 0.150}, check.points[1].key: {"delay_2": value}}}
    rows, problems = disable.compare([check], result)
    assert rows == []
    assert problems == [f"{batch.RUNS / 'tt' / EBUFN / 'disable_check'}: no disable time for point "
                        f"{check.points[1].key}"]


# ---------------------------------------------------------------------------
# Flow: ebufn_8 at tt
# ---------------------------------------------------------------------------

FLOW_INPUTS = [BUILD / "lib" / "tt.lib", BUILD / "netlists" / "tt" / f"{EBUFN}.spice",
               BUILD / "char" / "grid" / "tt" / f"{EBUFN}.json", BUILD / "shift.csv"]


def flow_library():
    missing = [str(path) for path in FLOW_INPUTS if not path.is_file()]
    assert not missing, f"missing {', '.join(missing)}: run python3 -m snag run first"
    library = liberty.read(FLOW_INPUTS[0])
    assert library.group("cell", EBUFN) is not None, f"{FLOW_INPUTS[0]} holds no {EBUFN}: run snag run first"
    return library


def jobs():
    return len(os.sched_getaffinity(0))


@pytest.mark.flow
def test_written_tt_library_passes(tmp_path):
    flow_library()
    report = tmp_path / "disable.md"
    rows = disable.build([EBUFN], [TT], jobs(), lib_folder=BUILD / "lib", report=report)
    assert len(rows) == 10 and all(row.passed for row in rows)
    text = report.read_text()
    assert "`python3 -m snag disable`" in text.splitlines()[2]
    assert text.count("| tt ") == 10


@pytest.mark.flow
def test_wrong_cell_rise_entry_fails(tmp_path):
    library = flow_library()
    timing = next(t for t in library.group("cell", EBUFN).group("pin", "Z").groups_of("timing")
                  if t.attributes.get("timing_type") == "three_state_disable")
    group = timing.group("cell_rise")
    table = group.table

    # the grid entry that weighs most in the first point, made 30% larger
    slew, load = disable.pick_points(table.index_1, table.index_2)[0]
    i, j = grid.interval(table.index_1, slew), grid.interval(table.index_2, load)
    x = (slew - table.index_1[i]) / (table.index_1[i + 1] - table.index_1[i])
    y = (load - table.index_2[j]) / (table.index_2[j + 1] - table.index_2[j])
    weights = {(i, j): (1 - x) * (1 - y), (i + 1, j): x * (1 - y), (i, j + 1): (1 - x) * y, (i + 1, j + 1): x * y}
    row, column = max(weights, key=weights.get)
    wrong = [list(values) for values in table.values]
    wrong[row][column] *= 1.3
    before = grid.interpolate(table.index_1, table.index_2, table.values, slew, load)
    after = grid.interpolate(table.index_1, table.index_2, wrong, slew, load)
    assert after - before > 2 * disable.judge(before, before)[1], "the change is too small to test the gate"

    values = group.complex_of("values")[-1]
    lines = FLOW_INPUTS[0].read_text().splitlines(keepends=True)
    old = ", ".join(liberty.number(v) for v in table.values[row])
    new = ", ".join(liberty.number(v) for v in wrong[row])
    line_no = values.arg_lines[row] - 1
    assert f'"{old}"' in lines[line_no]
    lines[line_no] = lines[line_no].replace(f'"{old}"', f'"{new}"')
    folder = library_folder(tmp_path, "".join(lines))

    report = tmp_path / "disable.md"
    with pytest.raises(SnagError, match=rf"tt ebufn_8 cell_rise at slew {slew:g} ns, load {load:g} pF"):
        disable.build([EBUFN], [TT], jobs(), lib_folder=folder, report=report)
    assert "| miss" in report.read_text()
