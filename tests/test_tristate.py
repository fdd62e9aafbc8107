# ---------------------------------------------------------------------------
# test_tristate.py  three-state output accuracy gate
# ---------------------------------------------------------------------------
import json
import math
import os
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from snag import batch, config, grid, liberty, refine, tristate
from snag.config import BUILD, SnagError
from snag.plan import Point

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "tristate" / "tt.lib"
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


def group_lines(text, marker, head):
    """(lines of text, first and last line of the group opened by a line holding head that
    holds the line with marker)."""
    lines = text.splitlines(keepends=True)
    hit = next(n for n, line in enumerate(lines) if marker in line)
    start = max(n for n in range(hit + 1) if head in lines[n] and lines[n].rstrip().endswith("{"))
    depth = 0
    for end in range(start, len(lines)):
        depth += lines[end].count("{") - lines[end].count("}")
        if depth == 0:
            break
    return lines, start, end


def without_group(text, marker, head):
    lines, start, end = group_lines(text, marker, head)
    return "".join(lines[:start] + lines[end + 1:])


def with_group_twice(text, marker, head):
    lines, start, end = group_lines(text, marker, head)
    return "".join(lines[:end + 1] + lines[start:])


# ---------------------------------------------------------------------------
# Limit
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("direct, edge", [(0.1, 0.005), (0.01, 0.002)])
@pytest.mark.parametrize("side", [1, -1])
def test_judge_just_past_each_limit(direct, edge, side):
    # 5% of 0.1 ns is 5 ps; 5% of 0.01 ns is below the 2 ps floor
    for past, passed in ((1e-9, False), (-1e-9, True)):
        table = direct + side * (edge + past)
        error, limit, ok = tristate.judge(table, direct)
        assert ok is passed, (table, direct)
        assert limit == pytest.approx(edge)
        assert error == pytest.approx(edge + past, abs=1e-12)


@pytest.mark.parametrize("table, direct", [(math.nan, 0.1), (0.1, math.nan), (math.inf, 0.1),
                                           (0.1, math.inf), (math.inf, math.inf)])
def test_judge_refuses_non_finite(table, direct):
    assert tristate.judge(table, direct)[2] is False


# ---------------------------------------------------------------------------
# Points
# ---------------------------------------------------------------------------

def test_points_in_fixed_order():
    index_1 = [0.01, 0.1, 1.0]
    index_2 = [0.001, 0.01, 0.1, 1.0]
    assert tristate.pick_points(index_1, index_2) == [
        (0.0199526, 0.00501187),
        (0.0199526, 0.0501187),
        (0.199526, 0.501187),
        (0.0199526, 0.501187),
        (0.199526, 0.00501187),
    ]
    assert tristate.pick_points(index_1, index_2) == tristate.pick_points(list(index_1), list(index_2))


def refined_axes():
    index_1 = grid.geometric(grid.SLEW_LOW_NS, grid.SLEW_HIGH_NS, grid.POINTS)
    index_2 = grid.geometric(grid.LOAD_LOW_PF, 0.42, grid.POINTS)
    index_1 = sorted(index_1 + [grid.midpoint(index_1[-2], index_1[-1])])
    index_2 = sorted(index_2 + [grid.midpoint(index_2[0], index_2[1])])
    return index_1, index_2


def test_points_inside_off_lines_and_centres():
    index_1, index_2 = refined_axes()
    points = tristate.pick_points(index_1, index_2)
    assert len(points) == 5
    for slew, load in points:
        for axis, value in ((index_1, slew), (index_2, load)):
            k = grid.interval(axis, value)
            assert axis[k] < value < axis[k + 1]
            assert value not in axis
            assert value != grid.midpoint(axis[k], axis[k + 1])


def test_points_cover_last_intervals():
    index_1, index_2 = refined_axes()
    cells = [(grid.interval(index_1, s), grid.interval(index_2, c)) for s, c in tristate.pick_points(index_1, index_2)]
    last_1, last_2 = len(index_1) - 2, len(index_2) - 2
    middle = (last_1 // 2, last_2 // 2)
    assert cells == [(0, 0), middle, (last_1, last_2), (0, last_2), (last_1, 0)]


def test_two_point_axes_give_one_interval():
    assert tristate.pick_points([0.01, 0.1], [0.001, 0.01]) == [(0.0199526, 0.00501187)]


@pytest.mark.parametrize("index_1, index_2, message", [
    ([0.1], [0.001, 0.01], "index_1 .* fewer than two points"),
    ([0.01, 0.1], [0.01], "index_2 .* fewer than two points"),
    ([0.1, 0.01], [0.001, 0.01], "does not rise strictly"),
    ([0.0, 0.1], [0.001, 0.01], "not a positive number"),
])
def test_bad_axis_is_refused(index_1, index_2, message):
    with pytest.raises(SnagError, match=message):
        tristate.pick_points(index_1, index_2)


def test_point_at_a_centre_is_refused():
    # 0.7 of the way in log space meets the arithmetic centre when the
    # interval spans a ratio of about 6.0561
    with pytest.raises(SnagError, match="centre"):
        tristate.pick_points([0.01, 0.1], [1.0, 6.056134803538836])


# ---------------------------------------------------------------------------
# Libraries and runs, without ngspice
# ---------------------------------------------------------------------------

def test_case_library_gives_every_table(tmp_path):
    tables, notes, problems = tristate.library_tables([EBUFN], [TT], CASE.parent, pending_file(tmp_path))
    assert (notes, problems) == ([], [])
    assert [(t.kind, t.pin, t.name) for t in tables] == (
        [("combinational", "A", name) for name in tristate.DELAYS_AND_SLEWS]
        + [("three_state_enable", "TE_B", name) for name in tristate.DELAYS_AND_SLEWS]
        + [("three_state_disable", "TE_B", "cell_rise"), ("three_state_disable", "TE_B", "cell_fall")])
    assert {t.output for t in tables} == {"Z"} and {t.offset for t in tables} == {0.011}
    assert [t.source for t in tables[-2:]] == ["disable_rise", "disable_fall"]
    assert tables[3].table.values[2][3] == 0.93 and tables[-1].table.values[2][3] == 0.452


def test_missing_library_fails(tmp_path):
    report = tmp_path / "tristate.md"
    with pytest.raises(SnagError, match=r"missing Liberty file .*tt\.lib"):
        tristate.build([EBUFN], [TT], 1, lib_folder=tmp_path / "none", report=report,
                       pending=pending_file(tmp_path))
    assert "missing Liberty file" in report.read_text()


def test_missing_library_on_a_cell_row_alone_fails(tmp_path):
    # a library is missing only when its whole corner is left out, so a cell
    # row cannot account for it
    row = f"plan:liberty:{EBUFN}/tt/present cell not built"
    tables, notes, problems = tristate.library_tables([EBUFN], [TT], tmp_path / "none",
                                                      pending_file(tmp_path, row + "\n"))
    assert tables == [] and notes == []
    assert len(problems) == 1 and "missing Liberty file" in problems[0]
    assert "no row NAME:liberty:tt/present" in problems[0]


@pytest.mark.parametrize("row", ["ci:liberty:tt/present corner not built",
                                 "*:liberty:tt/present corner not built"])
def test_missing_library_on_pending_list(tmp_path, row):
    tables, notes, problems = tristate.library_tables([EBUFN], [TT], tmp_path / "none",
                                                      pending_file(tmp_path, row + "\n"))
    assert (tables, problems) == ([], [])
    assert len(notes) == 1 and "left out" in notes[0]

    # with nothing left to check the gate still fails
    with pytest.raises(SnagError, match="no three-state output table was checked"):
        tristate.build([EBUFN], [TT], 1, lib_folder=tmp_path / "none", report=tmp_path / "tristate.md",
                       pending=pending_file(tmp_path, row + "\n"))


def test_gate_row_on_pending_list_fails(tmp_path):
    with pytest.raises(SnagError, match="accuracy gate stands on the pending list"):
        tristate.build([EBUFN], [TT], 1, lib_folder=CASE.parent, report=tmp_path / "tristate.md",
                       pending=pending_file(tmp_path, "ci:tristate_accuracy:tt later\n"))


def case_fails(tmp_path, text, message):
    with pytest.raises(SnagError, match=message):
        tristate.build([EBUFN], [TT], 1, lib_folder=library_folder(tmp_path, text),
                       report=tmp_path / "tristate.md", pending=pending_file(tmp_path))


@pytest.mark.parametrize("kind, pin", [("three_state_disable", "TE_B"), ("three_state_enable", "TE_B"),
                                       ("combinational", "A")])
def test_removed_group_fails(tmp_path, kind, pin):
    text = without_group(CASE.read_text(), f'"{kind}"', "timing ()")
    assert f'"{kind}"' not in text
    if kind == "combinational":
        case_fails(tmp_path, text, "pin Z has no combinational group from A")
    else:
        case_fails(tmp_path, text, f"pin Z has 0 {kind} groups from TE_B")


def test_second_enable_group_fails(tmp_path):
    text = with_group_twice(CASE.read_text(), '"three_state_enable"', "timing ()")
    assert text.count('"three_state_enable"') == 2
    case_fails(tmp_path, text, "pin Z has 2 three_state_enable groups from TE_B, expected one")


@pytest.mark.parametrize("marker, head, message", [
    ("0.450, 0.450", "cell_fall (", "three_state_disable from TE_B to Z has no cell_fall table"),
    ("0.313, 0.323", "rise_transition (", "three_state_enable from TE_B to Z has no rise_transition table"),
    ("0.287, 0.297", "fall_transition (", "combinational from A to Z has no fall_transition table"),
])
def test_missing_table_fails(tmp_path, marker, head, message):
    text = without_group(CASE.read_text(), marker, head)
    assert marker not in text
    case_fails(tmp_path, text, message)


@pytest.mark.parametrize("line", ["", "            capacitance : 0.0;\n", "            capacitance : -0.011;\n"])
def test_pin_without_capacitance_fails(tmp_path, line):
    text = CASE.read_text().replace("            capacitance : 0.0110;\n", line)
    case_fails(tmp_path, text, "three-state pin Z of sky130_fd_sc_hd__ebufn_8 has no positive capacitance")


def test_missing_cell_fails(tmp_path):
    case_fails(tmp_path, CASE.read_text().replace(f'cell ("{EBUFN}")', 'cell ("other")'),
               f"no cell {EBUFN}, and no row")


def test_garbled_library_fails(tmp_path):
    text = CASE.read_text()
    half = text[:text.index("\n", len(text) // 2) + 1]
    case_fails(tmp_path, half, r"tt\.lib:\d+: (.*never closed|bad argument 'end of file')")


def test_no_three_state_cell_fails(tmp_path):
    with pytest.raises(SnagError, match="no three-state cell among inv_1"):
        tristate.build([INV], [TT], 1, lib_folder=CASE.parent, report=tmp_path / "tristate.md",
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
    tables, _, _ = tristate.library_tables([EBUFN], [TT], CASE.parent, ROOT / "signoff" / "pending")
    return tables


def write_run(name, keys):
    folder = batch.RUNS / "tt" / EBUFN / name
    folder.mkdir(parents=True)
    (folder / "result.json").write_text(json.dumps({"points": {key: {} for key in keys}}))


def test_batch_shares_points_between_tables(case_runs):
    write_run("round1", ["TE_B>Z|!A|0.01|0.0005"])
    job, checks = tristate.cell_batch(TT, EBUFN, case_runs, CORNERS)
    assert job.name == "tristate_check" and len(checks) == 50
    states = {(check.table.kind, check.table.name): [dict(p.state) for p in check.points] for check in checks}
    assert states[("combinational", "fall_transition")] == [{"TE_B": 0}]
    assert states[("three_state_enable", "cell_rise")] == [{"A": 0}, {"A": 1}]
    assert states[("three_state_disable", "cell_fall")] == [{"A": 0}, {"A": 1}]

    # five points of A to Z in one state, five of TE_B to Z in each level of A
    assert len(job.points) == 15
    assert {p.key for p in job.points} == {p.key for check in checks for p in check.points}


def test_external_load_is_the_index_less_the_pin_capacitance(case_runs):
    write_run("round1", ["TE_B>Z|!A|0.01|0.0005"])
    _, checks = tristate.cell_batch(TT, EBUFN, case_runs, CORNERS)
    for check in checks:
        assert {p.load for p in check.points} == {float(f"{check.load - 0.011:.6g}")}
    assert checks[0].load == 0.0169407 and checks[0].points[0].load == 0.0059407


def test_load_at_the_pin_capacitance_is_refused(case_runs):
    table = case_runs[0]
    assert table.external(0.0110001) == pytest.approx(1e-7)
    with pytest.raises(SnagError, match="less the pin capacitance 0.011 pF is not a positive load"):
        table.external(0.011)


def test_when_keeps_only_its_states(case_runs):
    write_run("round1", ["TE_B>Z|!A|0.01|0.0005"])
    enable = [replace(t, when="A") for t in case_runs if t.kind == "three_state_enable"]
    _, checks = tristate.cell_batch(TT, EBUFN, enable, CORNERS)
    assert len(checks) == 20
    assert all([dict(p.state) for p in check.points] == [{"A": 1}] for check in checks)


@pytest.mark.parametrize("when, message", [("A&!A", "no side state of TE_B>Z .* satisfies when 'A&!A'"),
                                           ("B", "when 'B': .*no value for pin B"),
                                           ("A&", "when 'A&': .*ends early")])
def test_when_that_no_state_meets_fails(case_runs, when, message):
    write_run("round1", ["TE_B>Z|!A|0.01|0.0005"])
    enable = [replace(t, when=when) for t in case_runs if t.kind == "three_state_enable"]
    with pytest.raises(SnagError, match=message):
        tristate.cell_batch(TT, EBUFN, enable, CORNERS)


def test_group_without_an_arc_fails(case_runs):
    write_run("round1", ["TE_B>Z|!A|0.01|0.0005"])
    wrong = [replace(case_runs[0], kind="three_state_enable")]
    with pytest.raises(SnagError, match="has no three-state arc from A to Z"):
        tristate.cell_batch(TT, EBUFN, wrong, CORNERS)


def test_point_run_by_the_characterisation_fails(case_runs):
    table = case_runs[-1]
    slew, load = tristate.pick_points(table.table.index_1, table.table.index_2)[2]
    key = Point("TE_B", "Z", (("A", 1),), slew, table.external(load), "centre").key
    write_run("round2", [key])
    with pytest.raises(SnagError, match=r"point TE_B>Z\|A\|.* was run by the characterisation"):
        tristate.cell_batch(TT, EBUFN, case_runs, CORNERS)


def test_own_earlier_runs_are_not_the_characterisation(case_runs):
    table = case_runs[-1]
    slew, load = tristate.pick_points(table.table.index_1, table.table.index_2)[2]
    key = Point("TE_B", "Z", (("A", 1),), slew, table.external(load), "check").key
    write_run("round1", ["TE_B>Z|!A|0.01|0.0005"])
    write_run("tristate_check", [key])
    write_run("disable_check", [key])
    assert len(tristate.cell_batch(TT, EBUFN, case_runs, CORNERS)[1]) == 50


def test_no_characterisation_run_fails(case_runs):
    with pytest.raises(SnagError, match="no characterisation run under"):
        tristate.cell_batch(TT, EBUFN, case_runs, CORNERS)


def three_state_result(sense, delay, slew, disable):
    return {"three_state": True, "sense": sense, "delay_1": delay, "slew_1": slew, "delay_2": disable}


def test_point_without_result_fails(case_runs):
    write_run("round1", ["TE_B>Z|!A|0.01|0.0005"])
    _, checks = tristate.cell_batch(TT, EBUFN, case_runs, CORNERS)
    disable = [check for check in checks if check.table.kind == "three_state_disable"]
    values = {p.key: three_state_result(1 if dict(p.state)["A"] else -1, 0.1, 0.05, 0.1)
              for check in disable for p in check.points}
    missing = disable[3].points[0].key
    values.pop(missing)
    rows, problems = tristate.compare(disable, {"points": values})

    # the point is shared by cell_rise and cell_fall, so both miss it
    assert len(rows) == 8
    assert problems == 2 * [f"{batch.RUNS / 'tt' / EBUFN / 'tristate_check'}: no result for point {missing}"]


def case_table(kind, pin, name, when=None):
    table = SimpleNamespace(index_1=[0.01, 0.1], index_2=[0.001, 0.01], values=[[0.15, 0.15], [0.15, 0.15]], line=1)
    return tristate.Table(TT, EBUFN, "Z", kind, pin, when, name, table, Path("tt.lib"))


def two_state_check(kind, name):
    points = [Point("TE_B", "Z", (("A", level),), 0.02, 0.005, "check") for level in (0, 1)]
    return tristate.Check(case_table(kind, "TE_B", name), 0.02, 0.005, points)


@pytest.mark.parametrize("reverse_points", [False, True])
@pytest.mark.parametrize("delays", [(0.120, 0.150), (0.150, 0.120)])
def test_disable_takes_the_slower_state(delays, reverse_points):
    # both states made to give disable_rise, so the larger must be taken
    check = two_state_check("three_state_disable", "cell_rise")
    if reverse_points:
        check.points.reverse()
    result = {"points": {point.key: three_state_result(-1, 0.1, 0.05, delay)
                         for point, delay in zip(check.points, delays)}}

    rows, problems = tristate.compare([check], result)
    assert problems == []
    assert [row.direct_ns for row in rows] == [0.150]
    assert rows[0].table_ns == pytest.approx(0.150) and rows[0].passed


@pytest.mark.parametrize("reverse_points", [False, True])
@pytest.mark.parametrize("rise, fall", [(0.120, 0.150), (0.150, 0.120)])
def test_enable_tables_take_their_own_state(rise, fall, reverse_points):
    # A high drives Z up (cell_rise), A low drives it down (cell_fall)
    checks = [two_state_check("three_state_enable", name)
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
    low, high = checks[0].points
    result = {"points": {high.key: three_state_result(1, rise, rise / 3, 0.09),
                         low.key: three_state_result(-1, fall, fall / 3, 0.08)}}
    for check in checks:
        if reverse_points:
            check.points.reverse()

    rows, problems = tristate.compare(checks, result)
    assert problems == []
    assert [row.direct_ns for row in rows] == [rise, fall, rise / 3, fall / 3]
    assert [(row.group, row.pin, row.table) for row in rows] == [
        ("three_state_enable", "TE_B", name) for name in ("cell_rise", "cell_fall", "rise_transition",
                                                           "fall_transition")]


@pytest.mark.parametrize("sense", [1, -1])
def test_combinational_table_reads_its_edge(sense):
    # a rising input gives edge 1; it is the output's rise when the arc follows the input
    point = Point("A", "Z", (("TE_B", 0),), 0.02, 0.005, "check")
    measured = {"sense": sense, "delay_1": 0.11, "slew_1": 0.031, "delay_2": 0.13, "slew_2": 0.047}
    checks = [tristate.Check(case_table("combinational", "A", name), 0.02, 0.005, [point])
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]

    rows, problems = tristate.compare(checks, {"points": {point.key: measured}})
    assert problems == []
    expected = [0.11, 0.13, 0.031, 0.047] if sense > 0 else [0.13, 0.11, 0.047, 0.031]
    assert [row.direct_ns for row in rows] == expected


@pytest.mark.parametrize("reverse_points", [False, True])
@pytest.mark.parametrize("kept, left", [(0.120, 0.150), (0.150, 0.120)])
def test_when_leaves_the_other_state_out(case_runs, kept, left, reverse_points):
    write_run("round1", ["TE_B>Z|!A|0.01|0.0005"])
    disable = [replace(t, when="!A") for t in case_runs if t.kind == "three_state_disable"]
    _, checks = tristate.cell_batch(TT, EBUFN, disable[:1], CORNERS)
    check = checks[0]
    other = Point("TE_B", "Z", (("A", 1),), check.slew, check.points[0].load, "check")
    assert [dict(p.state) for p in check.points] == [{"A": 0}]
    if reverse_points:
        check.points.reverse()
    result = {"points": {check.points[0].key: three_state_result(-1, 0.1, 0.05, kept),
                         other.key: three_state_result(-1, 0.1, 0.05, left)}}

    rows, problems = tristate.compare([check], result)
    assert problems == [] and [row.direct_ns for row in rows] == [kept]


def test_no_state_giving_the_table_fails():
    check = two_state_check("three_state_enable", "cell_rise")
    result = {"points": {point.key: three_state_result(-1, 0.1, 0.05, 0.1) for point in check.points}}
    rows, problems = tristate.compare([check], result)
    assert rows == []
    assert len(problems) == 1 and "no side state of TE_B>Z gives three_state_enable cell_rise" in problems[0]


@pytest.mark.parametrize("value", [math.nan, "0.150", None])
def test_garbled_disable_time_fails(value):
    check = two_state_check("three_state_disable", "cell_rise")
    result = {"points": {check.points[0].key: three_state_result(-1, 0.1, 0.05, 0.150),
                         check.points[1].key: three_state_result(-1, 0.1, 0.05, value)}}
    rows, problems = tristate.compare([check], result)
    assert rows == []
    assert problems == [f"{batch.RUNS / 'tt' / EBUFN / 'tristate_check'}: no disable_rise for point "
                        f"{check.points[1].key}"]


@pytest.mark.parametrize("damage", ["sense", "slew_1", "all"])
def test_garbled_point_result_fails(damage):
    check = two_state_check("three_state_enable", "rise_transition")
    good = three_state_result(1, 0.1, 0.05, 0.1)
    bad = "garbled" if damage == "all" else {k: v for k, v in good.items() if k != damage}
    result = {"points": {check.points[0].key: bad, check.points[1].key: good}}
    rows, problems = tristate.compare([check], result)
    assert rows == []
    assert problems == [f"{batch.RUNS / 'tt' / EBUFN / 'tristate_check'}: no result for point "
                        f"{check.points[0].key}"]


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
    report = tmp_path / "tristate.md"
    rows = tristate.build([EBUFN], [TT], jobs(), lib_folder=BUILD / "lib", report=report)
    assert len(rows) == 50 and all(row.passed for row in rows)
    assert {(row.group, row.pin) for row in rows} == {("combinational", "A"), ("three_state_enable", "TE_B"),
                                                      ("three_state_disable", "TE_B")}
    text = report.read_text()
    assert "`python3 -m snag tristate`" in text.splitlines()[2]
    assert "50 points were checked and 0 missed" in text
    assert text.count("| ebufn_8 ") == 10 and text.count("| tt ") == 11


def wrong_entry(tmp_path, library, kind, name, number):
    """A copy of the written tt library with the grid entry that weighs most in one
    checked point of a table made 30% larger, and that point."""
    timing = next(t for t in library.group("cell", EBUFN).group("pin", "Z").groups_of("timing")
                  if t.attributes.get("timing_type") == kind)
    group = timing.group(name)
    table = group.table

    slew, load = tristate.pick_points(table.index_1, table.index_2)[number]
    i, j = grid.interval(table.index_1, slew), grid.interval(table.index_2, load)
    x = (slew - table.index_1[i]) / (table.index_1[i + 1] - table.index_1[i])
    y = (load - table.index_2[j]) / (table.index_2[j + 1] - table.index_2[j])
    weights = {(i, j): (1 - x) * (1 - y), (i + 1, j): x * (1 - y), (i, j + 1): (1 - x) * y, (i + 1, j + 1): x * y}
    row, column = max(weights, key=weights.get)
    wrong = [list(values) for values in table.values]
    wrong[row][column] *= 1.3
    before = grid.interpolate(table.index_1, table.index_2, table.values, slew, load)
    after = grid.interpolate(table.index_1, table.index_2, wrong, slew, load)
    assert after - before > 2 * tristate.judge(before, before)[1], "the change is too small to test the gate"

    values = group.complex_of("values")[-1]
    lines = FLOW_INPUTS[0].read_text().splitlines(keepends=True)
    old = ", ".join(liberty.number(v) for v in table.values[row])
    new = ", ".join(liberty.number(v) for v in wrong[row])
    line_no = values.arg_lines[row] - 1
    assert f'"{old}"' in lines[line_no]
    lines[line_no] = lines[line_no].replace(f'"{old}"', f'"{new}"')
    return library_folder(tmp_path, "".join(lines)), slew, load


@pytest.mark.flow
@pytest.mark.parametrize("kind, pin, name, number", [("three_state_disable", "TE_B", "cell_rise", 0),
                                                     ("three_state_enable", "TE_B", "cell_fall", 0),
                                                     ("combinational", "A", "rise_transition", 1)])
def test_wrong_entry_fails(tmp_path, kind, pin, name, number):
    # A to Z's rise_transition is about 22 ps at the first point, where 30% moves it
    # less than twice the 2 ps floor, so its middle point is used
    folder, slew, load = wrong_entry(tmp_path, flow_library(), kind, name, number)
    report = tmp_path / "tristate.md"
    with pytest.raises(SnagError, match=rf"tt ebufn_8 {kind} {name} from {pin} at slew {slew:g} ns, "
                                        rf"load {load:g} pF"):
        tristate.build([EBUFN], [TT], jobs(), lib_folder=folder, report=report)
    text = report.read_text()
    assert "and 1 missed" in text and f"- tt ebufn_8 {kind} {name} from {pin}" in text
