# ---------------------------------------------------------------------------
# test_report.py  cost and kit median reports
# ---------------------------------------------------------------------------
import json
import re
import shutil
from pathlib import Path

import pytest

from snag import report
from snag.config import SnagError

from conftest import disable_library

INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand3b_1"
ROOT = Path(__file__).resolve().parents[1]
HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"

# Errors of 10, 20, 30 and 5 %
ROWS = [
    (INV,  "cell_rise",       110.0, 100.0),
    (INV,  "cell_fall",       80.0,  100.0),
    (NAND, "rise_transition", 130.0, 100.0),
    (NAND, "fall_transition", 95.0,  100.0),
]


def table(tmp_path, rows=ROWS, header=HEADER):
    path = tmp_path / "reference.tt.csv"
    path.write_text(header + "".join(f"{cell},A-Y,combinational,{name},0 0,{own},{kit}\n"
                                     for cell, name, own, kit in rows))
    return path


def signoff_run(tmp_path, monkeypatch, figures, rows=ROWS):
    monkeypatch.chdir(tmp_path)
    folder = tmp_path / "build" / "signoff" / "ci"
    (folder / "models").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN", "figures": figures}))
    table(folder / "models", rows)


# ---------------------------------------------------------------------------
# Medians by cell and edge
# ---------------------------------------------------------------------------

def test_medians_by_cell_and_edge(tmp_path):
    groups = report.medians(report.read_reference(table(tmp_path)))
    assert list(groups) == ["inv_1", "nand3b_1", "output rising", "output falling"]
    assert [count for count, _ in groups.values()] == [2, 2, 2, 2]
    assert [median for _, median in groups.values()] == pytest.approx([15.0, 17.5, 20.0, 12.5])


@pytest.mark.parametrize("rising, falling", [(10.0, 40.0), (40.0, 10.0)])
def test_edge_groups_follow_the_table(tmp_path, rising, falling):
    rows = [(INV, "cell_rise", 100.0 + rising, 100.0),
            (INV, "rise_transition", 100.0 - rising, 100.0),
            (INV, "cell_fall", 100.0 + falling, 100.0),
            (NAND, "fall_transition", 100.0 - falling, 100.0)]
    groups = report.medians(report.read_reference(table(tmp_path, rows)))
    assert groups["output rising"] == pytest.approx((2, rising))
    assert groups["output falling"] == pytest.approx((2, falling))
    assert groups["inv_1"] == pytest.approx((3, rising))
    assert groups["nand3b_1"] == pytest.approx((1, falling))


def test_odd_count_takes_the_middle_entry(tmp_path):
    rows = ROWS + [(INV, "cell_rise", 150.0, 100.0)]
    groups = report.medians(report.read_reference(table(tmp_path, rows)))
    assert groups["inv_1"] == pytest.approx((3, 20.0))
    assert groups["output rising"] == pytest.approx((3, 30.0))


def test_report_prints_signoff_figure(tmp_path, monkeypatch):
    signoff_run(tmp_path, monkeypatch, {"kit_median_error_tt_plain_pct": 7.79})
    report.reference([INV, NAND], ["tt"])
    text = (tmp_path / "reports" / "kit_median.md").read_text()
    assert "pooled median error of 7.79% at tt" in text
    assert "from the 4 entries" in text
    assert "| inv_1 | 2 | 15.00 |" in text
    assert "| output falling | 2 | 12.50 |" in text


# ---------------------------------------------------------------------------
# Missing and garbled signoff results
# ---------------------------------------------------------------------------

def test_missing_report_fails(tmp_path, monkeypatch):
    signoff_run(tmp_path, monkeypatch, {"kit_median_error_tt_plain_pct": 7.79})
    (tmp_path / "build" / "signoff" / "ci" / "report.json").unlink()
    with pytest.raises(SnagError, match="missing build/signoff/ci/report.json"):
        report.reference([INV], ["tt"])


def test_garbled_report_fails(tmp_path, monkeypatch):
    signoff_run(tmp_path, monkeypatch, {})
    (tmp_path / "build" / "signoff" / "ci" / "report.json").write_text('{"figures": {\n')
    with pytest.raises(SnagError, match="report.json:2: garbled JSON"):
        report.reference([INV], ["tt"])


@pytest.mark.parametrize("figures", [{}, {"kit_median_error_ss_plain_pct": 7.79},
                                     {"kit_median_error_tt_plain_pct": "7.79"},
                                     {"kit_median_error_tt_plain_pct": None}, []])
def test_missing_figure_fails(tmp_path, monkeypatch, figures):
    signoff_run(tmp_path, monkeypatch, figures)
    with pytest.raises(SnagError, match="report.json: figure kit_median_error_tt_plain_pct"):
        report.reference([INV], ["tt"])


def test_nan_figure_fails():
    with pytest.raises(SnagError, match="not a number"):
        report.pooled_median({"figures": {"kit_median_error_tt_plain_pct": float("nan")}},
                             "tt", "report.json")


def test_missing_table_fails(tmp_path, monkeypatch):
    signoff_run(tmp_path, monkeypatch, {"kit_median_error_tt_plain_pct": 7.79})
    (tmp_path / "build" / "signoff" / "ci" / "models" / "reference.tt.csv").unlink()
    with pytest.raises(SnagError, match="missing signoff reference table"):
        report.reference([INV], ["tt"])


def test_header_only_table_fails(tmp_path):
    with pytest.raises(SnagError, match="reference.tt.csv: no rows"):
        report.read_reference(table(tmp_path, []))


def test_empty_table_fails(tmp_path):
    with pytest.raises(SnagError, match="reference.tt.csv:1: header has no cell"):
        report.read_reference(table(tmp_path, [], header=""))


def test_header_without_column_fails(tmp_path):
    header = HEADER.replace("kit_ps", "table_ps")
    with pytest.raises(SnagError, match="csv:1: header has no kit_ps"):
        report.read_reference(table(tmp_path, header=header))


@pytest.mark.parametrize("row, message", [
    ((INV, "cell_fall", "abc", 100.0), "cannot read own_ps 'abc'"),
    ((INV, "cell_fall", 80.0, ""), "cannot read own_ps '80.0' or kit_ps ''"),
    ((INV, "cell_fall", "nan", 100.0), "give no error"),
    ((INV, "cell_fall", 80.0, 0.0), "give no error"),
    ((INV, "rise_constraint", 80.0, 100.0), "table 'rise_constraint'"),
    (("", "cell_fall", 80.0, 100.0), "cannot read cell ''"),
])
def test_garbled_row_fails(tmp_path, row, message):
    path = table(tmp_path, ROWS[:2] + [row] + ROWS[2:])
    with pytest.raises(SnagError, match=f"reference.tt.csv:4: .*{message}"):
        report.read_reference(path)


def test_short_and_long_rows_fail(tmp_path):
    path = table(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2] + [lines[2].rsplit(",", 1)[0]] + lines[3:]) + "\n")
    with pytest.raises(SnagError, match="csv:3: row has fewer fields"):
        report.read_reference(path)
    path.write_text("\n".join(lines[:3] + [lines[3] + ",1.0"] + lines[4:]) + "\n")
    with pytest.raises(SnagError, match="csv:4: row has more fields"):
        report.read_reference(path)


def test_quoted_row_reports_its_own_line(tmp_path):
    path = table(tmp_path)
    lines = path.read_text().splitlines()
    lines[1] = lines[1].replace("A-Y", '"A\nY"')
    lines[3] = lines[3].replace("130.0", "x")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SnagError, match="csv:5: cannot read own_ps 'x'"):
        report.read_reference(path)


# ---------------------------------------------------------------------------
# Characterisation cost
# ---------------------------------------------------------------------------

def cost_run(tmp_path, monkeypatch, wall_text=None, **changes):
    wall_text = WALL if wall_text is None else wall_text
    monkeypatch.chdir(tmp_path)
    folder = tmp_path / "build" / "char" / "tt"
    folder.mkdir(parents=True, exist_ok=True)
    runs = {"model_loads": 3, "transients": 300, "core_seconds": 44.9, "model_load_seconds": 8.0,
            "peak_memory_mb": 120.0}
    runs.update(changes)
    (folder / f"{INV}.json").write_text(json.dumps({"runs": runs}))
    wall = tmp_path / "ci_wall.csv"
    wall.write_text(wall_text)
    report.cost([INV], ["tt"], wall)
    return (tmp_path / "reports" / "cost.md").read_text()


WALL = "# timed runs\ncommit,cores,wall_s,exit,verdict,timed_by\nabc1234,2,600,0,SIGNOFF OPEN,tests/time_ci\n"


def test_cost_table(tmp_path, monkeypatch):
    text = cost_run(tmp_path, monkeypatch)
    assert text.startswith("# Characterisation cost\n")
    assert "`snag report cost`" in text
    assert "| tt | inv_1 | 3 | 300 | 44.9 | 8.00 | 0.070 | 120 |" in text
    assert "Total: 44.9 core-seconds" in text
    assert "| abc1234 | 2 | 10.0 min | 0 | SIGNOFF OPEN | tests/time_ci |" in text


@pytest.mark.parametrize("wall_text, message", [
    ("", "header is not"),
    ("commit,cores,wall_s,exit,verdict,timed_by\n", "no timed run"),
    ("commit,cores,wall_s,exit,verdict,timed_by\nabc,2,600,0,SIGNOFF OPEN\n", ":2: expected 6 fields, found 5"),
    ("commit,cores,wall_s,exit,verdict,timed_by\nabc,two,600,0,SIGNOFF OPEN,x\n", ":2: invalid literal"),
    ("commit,cores,wall_s,exit,verdict,timed_by\nabc,2,0,0,SIGNOFF OPEN,x\n", ":2: 2 cores and 0.0 s is no timed run"),
    ("commit,cores,wall_s,exit,verdict,timed_by\nabc,2,600,0,SIGNOFF OPEN, \n", ":2: the row does not say how"),
])
def test_cost_with_garbled_ci_times_fails(tmp_path, monkeypatch, wall_text, message):
    with pytest.raises(SnagError, match=re.escape(message)):
        cost_run(tmp_path, monkeypatch, wall_text)


def test_cost_without_ci_times_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SnagError, match="missing .*none.csv"):
        report.read_ci_wall(tmp_path / "none.csv")


def test_cost_just_above_model_loads_passes(tmp_path, monkeypatch):
    text = cost_run(tmp_path, monkeypatch, core_seconds=24.003)
    assert "| tt | inv_1 | 3 | 300 | 24.0 | 8.00 | 0.000 | 120 |" in text


@pytest.mark.parametrize("changes", [{"core_seconds": 24.0}, {"model_load_seconds": 16.3},
                                     {"transients": 0}])
def test_cost_without_transient_time_fails(tmp_path, monkeypatch, changes):
    with pytest.raises(SnagError, match="leave no time for"):
        cost_run(tmp_path, monkeypatch, **changes)


@pytest.mark.parametrize("changes", [{"core_seconds": None}, {"core_seconds": float("nan")},
                                     {"model_loads": 2.5}, {"transients": "300"},
                                     {"model_load_seconds": -1.0}, {"peak_memory_mb": None}])
def test_cost_with_garbled_runs_fails(tmp_path, monkeypatch, changes):
    with pytest.raises(SnagError, match=f"runs entry {next(iter(changes))} is"):
        cost_run(tmp_path, monkeypatch, **changes)


def test_cost_without_runs_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    folder = tmp_path / "build" / "char" / "tt"
    folder.mkdir(parents=True)
    (folder / f"{INV}.json").write_text(json.dumps({"cell": INV}))
    with pytest.raises(SnagError, match="has no runs entry"):
        report.cost([INV], ["tt"])
    (folder / f"{INV}.json").unlink()
    with pytest.raises(SnagError, match=f"missing build/char/tt/{INV}.json"):
        report.cost([INV], ["tt"])


def test_unknown_report_fails():
    with pytest.raises(SnagError, match="unknown report 'characterisation'"):
        report.build("characterisation", [INV], ["tt"])


# ---------------------------------------------------------------------------
# Disable tables against the kit
# ---------------------------------------------------------------------------
# Our table's four corners differ in every cell, and the kit points lie 0.3
# and 0.7 of the way along the first and last intervals, so swapped axes or
# a wrong interval would move the result. Kit slew 2.0 and load 0.2 lie
# outside our ranges. Bilinear values by hand: 0.1311, 0.1656, 0.4307, 0.5282.

EBUFN = "sky130_fd_sc_hd__ebufn_8"
OURS = ([0.01, 0.1, 1.0], [0.001, 0.01, 0.1], [[0.10, 0.12, 0.20], [0.15, 0.18, 0.30], [0.50, 0.56, 0.90]])
THEIRS = ([0.037, 0.73, 2.0], [0.0073, 0.037, 0.2], [[0.1261, 0.1756, 0.3], [0.4507, 0.5032, 0.9], [1, 1, 1]])


def disable_case(tmp_path, ours=OURS, theirs=THEIRS):
    folder = tmp_path / "lib"
    folder.mkdir(exist_ok=True)
    (folder / "tt.lib").write_text(disable_library({"cell_rise": ours, "cell_fall": ours}))
    kit = tmp_path / "kit.lib"
    kit.write_text(disable_library({"cell_rise": theirs, "cell_fall": theirs}))
    return folder, lambda name: kit


def test_offsets_at_kit_points_inside_our_ranges(tmp_path):
    folder, kit = disable_case(tmp_path)
    rows = report.disable_rows([EBUFN], ["tt"], folder, kit)
    assert [row[:5] for row in rows] == [("tt", "ebufn_8", "cell_rise", 4, 5), ("tt", "ebufn_8", "cell_fall", 4, 5)]
    # ours - kit: +5, -10, -20 and +25 ps
    assert rows[0][5:7] == pytest.approx((-2.5, 25.0))
    # +3.965, -5.695, -4.438 and +4.968 %
    assert rows[0][7:9] == pytest.approx((-0.2362, -5.6948), abs=1e-4)


def test_section_states_the_sign(tmp_path):
    folder, kit = disable_case(tmp_path)
    text = "\n".join(report.disable_section([EBUFN], ["tt"], folder, kit))
    assert text.startswith("## Disable tables")
    assert "ours minus the kit's" in text
    assert "| tt | ebufn_8 | cell_fall | 4 | 5 | -2.50 | 25.00 | -0.24 | -5.69 |" in text


def test_no_three_state_cell_gives_no_section(tmp_path):
    assert report.disable_section([INV, NAND], ["tt"], tmp_path / "absent") == []


@pytest.mark.parametrize("values, expected", [([5.0, -7.0], -7.0), ([-5.0, 7.0], 7.0),
                                              ([5.0, -5.0], 5.0), ([-5.0, 5.0], -5.0)])
def test_largest_keeps_its_sign(values, expected):
    assert report.largest(values) == expected


def test_kit_point_on_our_edge_is_compared(tmp_path):
    theirs = ([0.01, 1.0], [0.001, 0.1], [[0.2, 0.3], [0.6, 1.8]])
    folder, kit = disable_case(tmp_path, theirs=theirs)
    rows = report.disable_rows([EBUFN], ["tt"], folder, kit)
    assert rows[0][3:5] == (4, 0)
    assert rows[0][6] == pytest.approx(-900.0)


def test_no_kit_point_inside_fails(tmp_path):
    folder, kit = disable_case(tmp_path, theirs=([2.0, 3.0], [0.2, 0.3], [[1, 1], [1, 1]]))
    with pytest.raises(SnagError, match="no kit point lies inside our index ranges"):
        report.disable_rows([EBUFN], ["tt"], folder, kit)


def test_zero_kit_entry_fails(tmp_path):
    folder, kit = disable_case(tmp_path, theirs=(THEIRS[0], THEIRS[1], [[0.1, 0.0, 0.3]] + THEIRS[2][1:]))
    with pytest.raises(SnagError, match="kit value 0 at slew 0.037 ns and load 0.037 pF"):
        report.disable_rows([EBUFN], ["tt"], folder, kit)


def test_garbled_table_fails(tmp_path):
    folder, kit = disable_case(tmp_path)
    path = folder / "tt.lib"
    path.write_text(path.read_text().replace('"0.5, 0.56, 0.9"', '"0.5, 0.56"', 1))
    with pytest.raises(SnagError, match=r"tt.lib:\d+: cell_rise table has 3 rows of 3/3/2 values"):
        report.disable_rows([EBUFN], ["tt"], folder, kit)


def test_unsorted_axis_fails(tmp_path):
    folder, kit = disable_case(tmp_path, ours=([0.1, 0.01, 1.0],) + OURS[1:])
    with pytest.raises(SnagError, match=r"tt.lib:\d+: .* cell_rise index_1 does not rise strictly"):
        report.disable_rows([EBUFN], ["tt"], folder, kit)


def test_missing_library_fails(tmp_path):
    folder, kit = disable_case(tmp_path)
    (folder / "tt.lib").unlink()
    with pytest.raises(SnagError, match="missing Liberty file .*tt.lib"):
        report.disable_rows([EBUFN], ["tt"], folder, kit)


def test_missing_table_in_ours_fails(tmp_path):
    folder, kit = disable_case(tmp_path)
    (folder / "tt.lib").write_text(disable_library({"cell_rise": OURS}))
    with pytest.raises(SnagError, match=r"tt.lib:6: .* has no cell_fall table"):
        report.disable_rows([EBUFN], ["tt"], folder, kit)


def test_reference_report_holds_the_section(tmp_path, monkeypatch):
    signoff_run(tmp_path, monkeypatch, {"kit_median_error_tt_plain_pct": 7.79})
    folder, kit = disable_case(tmp_path)
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "snag.limits.toml", tmp_path / "signoff")
    monkeypatch.setattr(report.liberty, "LIB", folder)
    monkeypatch.setattr(report, "kit_library", kit)
    report.reference([INV, EBUFN], ["tt"])
    text = (tmp_path / "reports" / "kit_median.md").read_text()
    assert "## Disable tables" in text
    assert "| tt | ebufn_8 | cell_rise | 4 | 5 |" in text


def test_table_flat_in_load_is_read_at_the_nearest_load(tmp_path):
    # rows constant along load: the kit's load 0.2 pF, beyond our 0.1 pF, is
    # read at 0.1 pF, while the kit's slew of 2.0 ns stays out
    flat = (OURS[0], OURS[1], [[0.10] * 3, [0.15] * 3, [0.50] * 3])
    folder, kit = disable_case(tmp_path, ours=flat)
    rows = report.disable_rows([EBUFN], ["tt"], folder, kit)
    assert rows[0][3:5] == (6, 3)

    # ours at slew 0.037: 0.115, at 0.73: 0.395; offsets -11.1, -60.6, -185.0, -55.7, -108.2, -505.0 ps
    assert rows[0][5:7] == pytest.approx((-84.4, -505.0), abs=1e-6)


def test_table_not_quite_flat_keeps_its_load_range(tmp_path):
    almost = (OURS[0], OURS[1], [[0.10, 0.10, 0.10], [0.15, 0.15, 0.15], [0.50, 0.50, 0.5001]])
    folder, kit = disable_case(tmp_path, ours=almost)
    assert report.disable_rows([EBUFN], ["tt"], folder, kit)[0][3:5] == (4, 5)
