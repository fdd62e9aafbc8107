# ---------------------------------------------------------------------------
# test_report.py  cost and kit median reports
# ---------------------------------------------------------------------------
import json
import re
import shutil
from pathlib import Path

import pytest

from snag import cli, report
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


def skeleton(path, title, ci="Kept CI text.", library="Kept library text."):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"{title}\n\nOld intro.\n\n## 1. CI sample\n\n{ci}\n\n### 1.1 tt\n\nKept table.\n\n"
                    f"## 2. Whole library\n\n{library}\n")
    return path


def signoff_run(tmp_path, monkeypatch, figures, rows=ROWS, name="ci"):
    monkeypatch.chdir(tmp_path)
    folder = tmp_path / "build" / "signoff" / name
    (folder / "models").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN", "figures": figures}))
    table(folder / "models", rows)
    path = tmp_path / "reports" / "kit_median.md"
    if not path.exists():
        skeleton(path, "# Kit median error")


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
    report.reference("ci", [INV, NAND], ["tt"])
    text = (tmp_path / "reports" / "kit_median.md").read_text()
    assert "pooled median error of 7.79% at tt" in text
    assert "from the 4 entries" in text
    assert "| inv_1 | 2 | 15.00 |" in text
    assert "| output falling | 2 | 12.50 |" in text


# ---------------------------------------------------------------------------
# One section for each signoff configuration
# ---------------------------------------------------------------------------

def sections_of(text):
    ci, library = text.split("\n## 2. Whole library\n")
    return ci, library


def test_ci_section_keeps_the_library_section(tmp_path, monkeypatch):
    signoff_run(tmp_path, monkeypatch, {"kit_median_error_tt_plain_pct": 7.79})
    monkeypatch.setattr(report, "commit", lambda: "abc1234")
    report.reference("ci", [INV, NAND], ["tt"])
    ci, library = sections_of((tmp_path / "reports" / "kit_median.md").read_text())
    assert "`snag report reference --cells ci`" in ci
    assert "`signoff run signoff/ci.toml` at commit abc1234" in ci
    assert "### 1.1 tt" in ci and "Kept CI text." not in ci and "Old intro." not in ci
    assert library == "\nKept library text.\n"


def measured(monkeypatch):
    """The measurement's subsection stands in a line; tests/test_reference_rule.py holds its tests."""
    monkeypatch.setattr(report, "measurement_section", lambda corners, heading: [heading, "", "Measured.", ""])


def test_library_section_keeps_the_ci_section(tmp_path, monkeypatch):
    signoff_run(tmp_path, monkeypatch, {"kit_median_error_tt_plain_pct": 21.5}, name="snag")
    monkeypatch.setattr(report, "commit", lambda: "abc1234")
    measured(monkeypatch)
    report.reference("library", [INV, NAND, EBUFN], ["tt"])
    ci, library = sections_of((tmp_path / "reports" / "kit_median.md").read_text())
    assert ci.endswith("## 1. CI sample\n\nKept CI text.\n\n### 1.1 tt\n\nKept table.\n")
    assert "`snag report reference --cells library`" in library
    assert "`build/signoff/snag/report.json`" in library
    assert "`signoff run signoff/snag.toml` at commit abc1234" in library
    assert "### 2.1 tt" in library and "pooled median error of 21.50% at tt" in library
    # the disable tables stay with the CI sample, and the measurement of every cell with the library
    assert "Disable tables" not in library and "Every characterised cell" not in ci
    assert "### 2.2 Every characterised cell\n\nMeasured.\n" in library


def test_missing_library_report_fails(tmp_path, monkeypatch):
    signoff_run(tmp_path, monkeypatch, {"kit_median_error_tt_plain_pct": 7.79})
    with pytest.raises(SnagError, match="missing build/signoff/snag/report.json"):
        report.reference("library", [INV], ["tt"])


TITLE = "# Kit median error"
GOOD = [TITLE, "", "Intro.", "", "## 1. CI sample", "", "### 1.1 tt", "", "## 2. Whole library", "", "Text."]


@pytest.mark.parametrize("change, message", [
    (lambda lines: ["# Kit median errors"] + lines[1:], ":1: first line is not '# Kit median error'"),
    (lambda lines: [], ":1: first line is not"),
    (lambda lines: lines[:4] + ["## 1. CI samples"] + lines[5:],
     ":5: heading '## 1. CI samples' where '## 1. CI sample' was expected"),
    (lambda lines: lines[:4] + ["##1. CI sample"] + lines[5:], ":5: heading '##1. CI sample'"),
    (lambda lines: lines[:8] + ["## 2.  Whole library"] + lines[9:],
     ":9: heading '## 2.  Whole library' where '## 2. Whole library' was expected"),
    (lambda lines: lines[:8] + lines[9:], ":10: no heading '## 2. Whole library' by the end of the file"),
    (lambda lines: lines[:4] + lines[5:], ":8: heading '## 2. Whole library' where '## 1. CI sample' was expected"),
    (lambda lines: lines[:4] + lines[8:9] + lines[5:8] + lines[4:5] + lines[9:],
     ":5: heading '## 2. Whole library' where '## 1. CI sample' was expected"),
    (lambda lines: lines + ["## 2. Whole library"], ":12: heading '## 2. Whole library' where no further"),
    (lambda lines: lines[:6] + ["# Findings"] + lines[7:], ":7: heading '# Findings' where '## 2. Whole library'"),
])
def test_missing_or_garbled_heading_fails(tmp_path, change, message):
    path = tmp_path / "kit_median.md"
    text = "\n".join(change(list(GOOD))) + "\n"
    path.write_text(text)
    with pytest.raises(SnagError, match=re.escape(f"{path}{message}")):
        report.renew_section(path, TITLE, ["Intro."], "ci", ["## 1. CI sample", ""])
    assert path.read_text() == text


def test_sub_headings_and_blank_lines_are_kept(tmp_path):
    path = tmp_path / "kit_median.md"
    path.write_text("\n".join(GOOD[:8] + ["### 1.2 ss", "", "", ""] + GOOD[8:]) + "\n\n")
    sections = report.read_sections(path, TITLE)
    assert sections["ci"] == ["## 1. CI sample", "", "### 1.1 tt", "", "### 1.2 ss", ""]
    assert sections["library"] == ["## 2. Whole library", "", "Text.", ""]


def test_missing_report_file_fails(tmp_path):
    with pytest.raises(SnagError, match="missing .*kit_median.md, whose other section is kept"):
        report.renew_section(tmp_path / "kit_median.md", TITLE, [], "ci", ["## 1. CI sample", ""])


def test_committed_reports_have_both_sections():
    report.read_sections(ROOT / "reports" / "kit_median.md", report.MEDIAN_TITLE)
    report.read_sections(ROOT / "reports" / "cost.md", report.COST_TITLE)


@pytest.mark.parametrize("cells, name", [(report.CELL_SETS["ci"], "ci"),
                                         (report.CELL_SETS["library"], "library"),
                                         (list(reversed(report.CELL_SETS["ci"])), "ci")])
def test_cell_set_names_the_section(cells, name):
    assert report.cell_set(cells) == name


@pytest.mark.parametrize("cells", [[INV], report.CELL_SETS["ci"][:-1],
                                   report.CELL_SETS["ci"] + ["sky130_fd_sc_hd__fa_1"]])
def test_other_cells_are_refused(cells):
    with pytest.raises(SnagError, match="--cells ci or --cells library"):
        report.cell_set(cells)


def test_some_corners_are_refused():
    with pytest.raises(SnagError, match="covers all eight corners, not tt, ss"):
        report.build("cost", report.CELL_SETS["ci"], ["tt", "ss"])


# ---------------------------------------------------------------------------
# Missing and garbled signoff results
# ---------------------------------------------------------------------------

def test_missing_report_fails(tmp_path, monkeypatch):
    signoff_run(tmp_path, monkeypatch, {"kit_median_error_tt_plain_pct": 7.79})
    (tmp_path / "build" / "signoff" / "ci" / "report.json").unlink()
    with pytest.raises(SnagError, match="missing build/signoff/ci/report.json"):
        report.reference("ci", [INV], ["tt"])


def test_garbled_report_fails(tmp_path, monkeypatch):
    signoff_run(tmp_path, monkeypatch, {})
    (tmp_path / "build" / "signoff" / "ci" / "report.json").write_text('{"figures": {\n')
    with pytest.raises(SnagError, match="report.json:2: garbled JSON"):
        report.reference("ci", [INV], ["tt"])


@pytest.mark.parametrize("figures", [{}, {"kit_median_error_ss_plain_pct": 7.79},
                                     {"kit_median_error_tt_plain_pct": "7.79"},
                                     {"kit_median_error_tt_plain_pct": None}, []])
def test_missing_figure_fails(tmp_path, monkeypatch, figures):
    signoff_run(tmp_path, monkeypatch, figures)
    with pytest.raises(SnagError, match="report.json: figure kit_median_error_tt_plain_pct"):
        report.reference("ci", [INV], ["tt"])


def test_nan_figure_fails():
    with pytest.raises(SnagError, match="not a number"):
        report.pooled_median({"figures": {"kit_median_error_tt_plain_pct": float("nan")}},
                             "tt", "report.json")


def test_missing_table_fails(tmp_path, monkeypatch):
    signoff_run(tmp_path, monkeypatch, {"kit_median_error_tt_plain_pct": 7.79})
    (tmp_path / "build" / "signoff" / "ci" / "models" / "reference.tt.csv").unlink()
    with pytest.raises(SnagError, match="missing signoff reference table"):
        report.reference("ci", [INV], ["tt"])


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

def char_result(root, corner, cell, **changes):
    folder = root / "build" / "char" / corner
    folder.mkdir(parents=True, exist_ok=True)
    runs = {"model_loads": 3, "transients": 300, "core_seconds": 44.9, "model_load_seconds": 8.0,
            "peak_memory_mb": 120.0, "batches": 3, "reused": 0}
    runs.update(changes)
    (folder / f"{cell}.json").write_text(json.dumps({"runs": runs}))


def cost_run(tmp_path, monkeypatch, wall_text=None, **changes):
    wall_text = WALL if wall_text is None else wall_text
    monkeypatch.chdir(tmp_path)
    char_result(tmp_path, "tt", INV, **changes)
    wall = tmp_path / "ci_wall.csv"
    wall.write_text(wall_text)
    path = tmp_path / "reports" / "cost.md"
    if not path.exists():
        skeleton(path, "# Characterisation cost")
    report.cost("ci", [INV], ["tt"], wall)
    return path.read_text()


WALL = "# timed runs\ncommit,cores,wall_s,exit,verdict,timed_by\nabc1234,2,600,0,SIGNOFF OPEN,tests/time_ci\n"


def test_cost_table(tmp_path, monkeypatch):
    text = cost_run(tmp_path, monkeypatch)
    assert text.startswith("# Characterisation cost\n")
    assert "`snag report cost --cells ci`" in text
    assert text.endswith("## 2. Whole library\n\nKept library text.\n")
    assert "| tt | inv_1 | 3 | 0 | 3 | 300 | 44.9 | 8.00 | 0.070 | 120 |" in text
    assert "Total: 44.9 core-seconds" in text
    assert "All 3 batches were run in ngspice by this flow run, none reused." in text
    assert "| abc1234 | 2 | 10.0 min | 0 | SIGNOFF OPEN | tests/time_ci |" in text


@pytest.mark.parametrize("reused, passes", [(3, True), (4, False)])
def test_reused_batches_in_the_cost(tmp_path, monkeypatch, reused, passes):
    if not passes:
        with pytest.raises(SnagError, match="4 of 3 batches reused"):
            cost_run(tmp_path, monkeypatch, reused=reused)
        return
    text = cost_run(tmp_path, monkeypatch, reused=reused)
    assert "3 of 3 batches were reused from an earlier run" in text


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
    assert "| tt | inv_1 | 3 | 0 | 3 | 300 | 24.0 | 8.00 | 0.000 | 120 |" in text


@pytest.mark.parametrize("changes", [{"core_seconds": 24.0}, {"model_load_seconds": 16.3},
                                     {"transients": 0}])
def test_cost_without_transient_time_fails(tmp_path, monkeypatch, changes):
    with pytest.raises(SnagError, match="leave no time for"):
        cost_run(tmp_path, monkeypatch, **changes)


@pytest.mark.parametrize("changes", [{"core_seconds": None}, {"core_seconds": float("nan")},
                                     {"model_loads": 2.5}, {"transients": "300"},
                                     {"model_load_seconds": -1.0}, {"peak_memory_mb": None},
                                     {"batches": None}, {"reused": -1}])
def test_cost_with_garbled_runs_fails(tmp_path, monkeypatch, changes):
    with pytest.raises(SnagError, match=f"runs entry {next(iter(changes))} is"):
        cost_run(tmp_path, monkeypatch, **changes)


def test_cost_names_the_memory_figure(tmp_path, monkeypatch):
    text = cost_run(tmp_path, monkeypatch)
    assert "Peak memory is ngspice's own figure, the \"Maximum ngspice program size\" that `rusage`" in text
    assert "ngspice process must stay under 400 MB" in text
    _, ci = text.split("## 1. CI sample", 1)
    assert "Peak memory is ngspice's own \"Maximum ngspice program size\" of each batch. The cost of each" in ci


@pytest.mark.parametrize("memory, passes", [(399.9, True), (400.0, False), (400.1, False)])
def test_memory_budget_just_either_side(tmp_path, monkeypatch, memory, passes):
    if passes:
        assert "| tt | inv_1 | 3 | 0 | 3 | 300 | 44.9 | 8.00 | 0.070 | 400 |" in cost_run(tmp_path, monkeypatch,
                                                                               peak_memory_mb=memory)
        return
    with pytest.raises(SnagError, match=f"inv_1 at tt: ngspice's own peak of {memory:.1f} MB is not under "
                                        f"the budget of 400 MB"):
        cost_run(tmp_path, monkeypatch, peak_memory_mb=memory)
    assert "Kept CI text" in (tmp_path / "reports" / "cost.md").read_text()


def cost_row(corner, cell, memory):
    return report.Cost(corner, cell, 1, 100, 10.0, 0.2, 0.098, memory)


@pytest.mark.parametrize("memories, where", [((400.1, 399.9), "inv_1 at tt"), ((399.9, 400.1), "fa_1 at ss")])
def test_memory_budget_in_both_orders(memories, where):
    rows = [cost_row("tt", "inv_1", memories[0]), cost_row("ss", "fa_1", memories[1])]
    with pytest.raises(SnagError, match=f"{where}: ngspice's own peak of 400.1 MB"):
        report.memory_budget(rows)


@pytest.mark.parametrize("memories, cell", [((399.9, 120.0), "inv_1"), ((120.0, 399.9), "fa_1")])
def test_memory_under_budget_in_both_orders(memories, cell):
    rows = [cost_row("tt", "inv_1", memories[0]), cost_row("ss", "fa_1", memories[1])]
    assert report.memory_budget(rows).cell == cell


def test_cost_without_runs_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    folder = tmp_path / "build" / "char" / "tt"
    folder.mkdir(parents=True)
    (folder / f"{INV}.json").write_text(json.dumps({"cell": INV}))
    with pytest.raises(SnagError, match="has no runs entry"):
        report.cost("ci", [INV], ["tt"])
    (folder / f"{INV}.json").unlink()
    with pytest.raises(SnagError, match=f"missing build/char/tt/{INV}.json"):
        report.cost("ci", [INV], ["tt"])


def test_unknown_report_fails():
    with pytest.raises(SnagError, match="unknown report 'characterisation'"):
        report.build("characterisation", [INV], ["tt"])


# ---------------------------------------------------------------------------
# Cost of the whole library
# ---------------------------------------------------------------------------

FA = "sky130_fd_sc_hd__fa_1"
LIBRARY_WALL = ("# timed runs\ncommit,cores,flow_s,signoff_s,exit,last_line\n"
                'abc1234,8,2400,600,0,"SIGNOFF OPEN snag (not signed off): 5 passed; open: arcs, spec"\n')


def library_run(tmp_path, monkeypatch, seconds, wall_text=LIBRARY_WALL, memory=None):
    """cost.md of a library whose core-seconds are {(corner, cell): seconds}."""
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(report, "commit", lambda: "abc1234")
    memory = memory or {}
    for (corner, cell), value in seconds.items():
        char_result(tmp_path, corner, cell, core_seconds=value, model_loads=2, model_load_seconds=0.5,
                    transients=100, peak_memory_mb=memory.get((corner, cell), 50.0))
    wall = tmp_path / "library_wall.csv"
    wall.write_text(wall_text)
    path = skeleton(tmp_path / "reports" / "cost.md", "# Characterisation cost")
    cells = list(dict.fromkeys(cell for _, cell in seconds))
    corners = list(dict.fromkeys(corner for corner, _ in seconds))
    report.cost("library", cells, corners, wall)
    return path.read_text()


def test_library_cost_by_cell_and_corner(tmp_path, monkeypatch):
    # 6000 core-s in all: fa_1 3600 (60%), inv_1 2400 (40%)
    text = library_run(tmp_path, monkeypatch, {("tt", FA): 1200.0, ("tt", INV): 600.0,
                                               ("ss", FA): 2400.0, ("ss", INV): 1800.0})
    ci, library = sections_of(text)
    assert ci.endswith("## 1. CI sample\n\nKept CI text.\n\n### 1.1 tt\n\nKept table.\n")
    assert "`snag report cost --cells library`" in library
    assert "commit abc1234. Peak memory is ngspice's own \"Maximum ngspice program size\" of each batch." in library
    assert "| fa_1  | 20.00 | 40.00 | 60.0  | 60.0      |" in library
    assert "| inv_1 | 10.00 | 30.00 | 40.0  | 40.0      |" in library
    assert "| total | 30.00 | 70.00 | 100.0 | 100.0     |" in library
    # fa_1: 4 loads of 0.5 s, 200 transients, (3600 - 2) / 200 core-s each
    assert "| fa_1  | 4           | 0.50       | 200        | 17.990               | 50      |" in library
    assert "The whole library took 6000.0 core-seconds (100.0 core-minutes) in 8 model loads" in library
    assert "within the plan's budget of 300 core-minutes" in library
    assert "fa_1 dominates the cost, with 60.0 of 100.0 core-minutes (60.0%) in 4 model loads and 200 " \
           "transients. The plan expected it to take about half." in library


@pytest.mark.parametrize("seconds, sentence", [
    (17994.0, "That is within the plan's budget of 300 core-minutes"),
    (18006.0, "That is 0.1 core-minutes over the plan's budget of 300 core-minutes"),
])
def test_budget_just_either_side(tmp_path, monkeypatch, seconds, sentence):
    text = library_run(tmp_path, monkeypatch, {("tt", FA): seconds})
    assert sentence in text


@pytest.mark.parametrize("minutes, sentence", [
    (300.0, "within the plan's budget"), (299.9, "within the plan's budget"), (300.1, "0.1 core-minutes over"),
])
def test_budget_limit(minutes, sentence):
    assert sentence in report.budget_sentence(minutes)


@pytest.mark.parametrize("seconds, sentence", [
    ({("tt", FA): 501.0, ("tt", INV): 499.0}, "fa_1 dominates the cost, with 8.3 of 16.7 core-minutes (50.1%)"),
    ({("tt", FA): 499.0, ("tt", INV): 300.0, ("tt", NAND): 201.0},
     "The largest share is fa_1's, 8.3 of 16.7 core-minutes (49.9%). The plan expected it"),
])
def test_dominant_share_just_either_side(tmp_path, monkeypatch, seconds, sentence):
    assert sentence in library_run(tmp_path, monkeypatch, seconds)


@pytest.mark.parametrize("first, second, name, share", [(600.0, 400.0, "fa_1", 60.0),
                                                         (400.0, 600.0, "inv_1", 60.0)])
def test_largest_share_in_both_orders(tmp_path, monkeypatch, first, second, name, share):
    text = library_run(tmp_path, monkeypatch, {("tt", FA): first, ("tt", INV): second})
    assert f"{name} dominates the cost, with 10.0 of 16.7 core-minutes ({share:.1f}%)" in text
    if name == "inv_1":
        assert "The plan expected fa_1 to take about half, and it took 40.0%." in text


@pytest.mark.parametrize("memory, where", [({("tt", FA): 130.0, ("ss", INV): 120.0}, "130 MB (fa_1 at tt)"),
                                           ({("tt", FA): 120.0, ("ss", INV): 130.0}, "130 MB (inv_1 at ss)")])
def test_peak_memory_in_both_orders(tmp_path, monkeypatch, memory, where):
    seconds = {("tt", FA): 600.0, ("tt", INV): 100.0, ("ss", FA): 600.0, ("ss", INV): 100.0}
    text = library_run(tmp_path, monkeypatch, seconds, memory=memory)
    assert f"The largest ngspice process took {where}." in text


def test_timed_runs_of_the_library(tmp_path, monkeypatch):
    wall = LIBRARY_WALL + "def5678,2,9000,,1,none\n"
    text = library_run(tmp_path, monkeypatch, {("tt", FA): 600.0}, wall)
    assert "| abc1234 | 8     | 40.0  | 10.0    | 0    | SIGNOFF OPEN snag (not signed off): 5 passed; open: " \
           "arcs, spec |" in text
    assert "| def5678 | 2     | 150.0 | not run | 1    | none" in text
    assert "The timed run of commit abc1234 took 40.0 minutes for the flow and 10.0 minutes for signoff " \
           "on 8 cores, and exited 0." in text


def test_library_without_a_timed_run_of_its_commit(tmp_path, monkeypatch):
    wall = LIBRARY_WALL.replace("abc1234", "def5678")
    text = library_run(tmp_path, monkeypatch, {("tt", FA): 600.0}, wall)
    assert "No timed run of commit abc1234 stands in the table." in text


HEADER_LIBRARY = "commit,cores,flow_s,signoff_s,exit,last_line\n"


@pytest.mark.parametrize("wall_text, message", [
    ("", ":1: header is not commit,cores,flow_s,signoff_s,exit,last_line"),
    ("# only a comment\ncommit,cores,flow_s,signoff_s,exit\n", ":2: header is not"),
    (HEADER_LIBRARY, ": no timed run"),
    (HEADER_LIBRARY + "abc,8,2400,600,0\n", ":2: expected 6 fields, found 5"),
    (HEADER_LIBRARY + 'abc,8,2400,600,0,"SIGNOFF OPEN, x",y\n', ":2: expected 6 fields, found 7"),
    (HEADER_LIBRARY + 'abc,8,2400,600,0,"SIGNOFF OPEN\n', ":2: unexpected end of data"),
    (HEADER_LIBRARY + "abc,eight,2400,600,0,SIGNOFF OPEN\n", ":2: invalid literal for int()"),
    (HEADER_LIBRARY + "abc,8,2400,ten,0,SIGNOFF OPEN\n", ":2: could not convert string to float: 'ten'"),
    (HEADER_LIBRARY + " ,8,2400,600,0,SIGNOFF OPEN\n", ":2: the row names no commit"),
    (HEADER_LIBRARY + "abc,0,2400,600,0,SIGNOFF OPEN\n", ":2: 0 cores and a flow of 2400.0 s is no timed run"),
    (HEADER_LIBRARY + "abc,8,0,600,0,SIGNOFF OPEN\n", ":2: 8 cores and a flow of 0.0 s is no timed run"),
    (HEADER_LIBRARY + "abc,8,nan,600,0,SIGNOFF OPEN\n", ":2: 8 cores and a flow of nan s"),
    (HEADER_LIBRARY + "abc,8,2400,0,0,SIGNOFF OPEN\n", ":2: a signoff run of 0.0 s is no timed run"),
    (HEADER_LIBRARY + "abc,8,2400,600,0,none\n", ":2: exit 0 without signoff's last line"),
    (HEADER_LIBRARY + "abc,8,2400,600,0,Traceback\n", ":2: last line 'Traceback' is neither"),
    (HEADER_LIBRARY + "abc,8,2400,,0,SIGNOFF OPEN\n", ":2: signoff's last line without its run time"),
])
def test_garbled_library_times_fail(tmp_path, wall_text, message):
    path = tmp_path / "library_wall.csv"
    path.write_text(wall_text)
    with pytest.raises(SnagError, match=re.escape(f"{path}{message}")):
        report.read_library_wall(path)


@pytest.mark.parametrize("row", ["abc,8,2400,,1,none", "abc,8,2400,600,2,none", "abc,8,2400,600,1,SIGNOFF FAIL snag"])
def test_failed_library_runs_are_read(tmp_path, row):
    path = tmp_path / "library_wall.csv"
    path.write_text(HEADER_LIBRARY + row + "\n")
    assert report.read_library_wall(path)[0]["exit"] > 0


def test_missing_library_times_fail(tmp_path):
    with pytest.raises(SnagError, match="missing .*none.csv .run bash tests/time_library"):
        report.read_library_wall(tmp_path / "none.csv")


def test_committed_library_times_have_the_header():
    lines = (ROOT / "reports" / "library_wall.csv").read_text().splitlines()
    assert HEADER_LIBRARY.strip() in lines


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
    text = "\n".join(report.disable_section([EBUFN], ["tt"], folder, kit, rows=[]))
    assert text.startswith("### Disable tables")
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
    (tmp_path / "signoff" / "pending").write_text("# no rows\n")
    monkeypatch.setattr(report.liberty, "LIB", folder)
    monkeypatch.setattr(report, "kit_library", kit)
    report.reference("ci", [INV, EBUFN], ["tt"])
    text = (tmp_path / "reports" / "kit_median.md").read_text()
    assert "### 1.2 Disable tables" in text
    assert "| tt | ebufn_8 | cell_rise | 4 | 5 |" in text


@pytest.mark.parametrize("key", [f"ci:liberty:{EBUFN}/tt/present", f"ci:liberty:{EBUFN}/*/present"])
def test_disable_tables_of_a_cell_left_out_on_its_row(tmp_path, key):
    folder, kit = disable_case(tmp_path)
    (folder / "tt.lib").write_text(disable_library({"cell_rise": OURS, "cell_fall": OURS}, cell=INV))
    rows = [(3, key, "misses at tt")]
    text = "\n".join(report.disable_section([EBUFN], ["tt"], folder, kit, rows=rows))
    assert "| tt | ebufn_8 |" not in text
    assert f"- ebufn_8 at tt left out, {key} on {report.pending.PENDING}:3: misses at tt" in text
    with pytest.raises(SnagError, match=f"tt.lib: no cell {EBUFN}, and no row"):
        report.disable_rows([EBUFN], ["tt"], folder, kit)


def test_disable_tables_of_a_held_cell_stay_on_a_wildcard_row(tmp_path):
    folder, kit = disable_case(tmp_path)
    rows = [(3, f"ci:liberty:{EBUFN}/*/present", "failed at ss")]
    assert len(report.disable_rows([EBUFN], ["tt"], folder, kit, rows)) == 2
    assert report.disable_rows([EBUFN], ["tt"], folder, kit, [(3, f"ci:liberty:{EBUFN}/tt/present", "x")]) == []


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


# ---------------------------------------------------------------------------
# Release sign-off
# ---------------------------------------------------------------------------

RING = "the ring bench (five-stage FO4 ring of inv_1 aged to 1e8 s) is not built yet"
TOOL = "tool: signoff drives the load index of a three-state output as the external load"
PENDING = f"""# open items
ci:spec:ring_cdm                 {RING}
snag:spec:ring_cdm               {RING}
snag:spec:ring_vdm               {RING}
snag:arcs:sky130_fd_sc_hd__ebufn_8/*/delay/*   {TOOL}
plan:path-replay                 not built
"""
LAST = "SIGNOFF OPEN snag (not signed off): 3 passed; open: arcs, spec; not applicable: goals"


def item(name, status="pass", pending=None):
    return {"name": name, "status": status, "text": "x"} | ({"pending": pending} if pending else {})


def signoff_report(**changes):
    checks = {
        "liberty": {"status": "pass", "items": [item("tt/opensta"), item("tt/yosys")]},
        "arcs": {"status": "open", "items": [item("inv_1/tt/delay/A-Y/rise"),
                                             item("ebufn_8/tt/delay/A-Z/fall", "fail", TOOL),
                                             item("ebufn_8/ss/delay/A-Z/fall", "fail", TOOL)]},
        "spec": {"status": "open", "items": [item("pmos_shift"), item("ring_cdm", "fail", RING),
                                             item("ring_vdm", "fail", RING)]},
        "faults": {"status": "pass", "items": [item("reversed_sign")]},
        "goals": {"status": "n/a", "items": []},
    }
    return {"version": "1.6c", "name": "snag", "verdict": "OPEN", "checks": checks} | changes


def release_case(tmp_path, data=None, log=LAST, pending_text=PENDING):
    source = tmp_path / "report.json"
    source.write_text(json.dumps(signoff_report() if data is None else data, indent=1))
    saved = tmp_path / "snag.log"
    saved.write_text(f"signoff 1.6c: snag (models, sky130hd)\nOPEN  arcs  1 of 3 items passed\n{log}\n")
    rows = tmp_path / "pending"
    rows.write_text(pending_text)
    out = tmp_path / "reports" / "release.md"
    return source, saved, rows, out


def release_text(tmp_path, **case):
    source, saved, rows, out = release_case(tmp_path, **case)
    report.release(source, saved, rows, out)
    return out.read_text()


def test_release_report(tmp_path, monkeypatch):
    monkeypatch.setattr(report, "commit", lambda: "abc1234")
    text = release_text(tmp_path)
    assert text.startswith("# Release sign-off\n")
    assert "`signoff run signoff/snag.toml` (signoff 1.6c) at commit abc1234" in text
    assert f"\n    {LAST}\n" in text
    assert "| liberty | pass   | 2     | 2      | 0      | 0       |" in text
    assert "| arcs    | open   | 3     | 1      | 2      | 2       |" in text
    assert "| spec    | open   | 3     | 1      | 2      | 2       |" in text
    assert "| goals   | n/a    | 0     | 0      | 0      | 0       |" in text
    # the ci row of the same reason is another configuration's, and plan rows are the project's own
    assert "ci:spec:ring_cdm" not in text and "plan:path-replay" not in text
    rows = re.sub(" +", " ", text)
    assert f"| snag:spec:ring_cdm, snag:spec:ring_vdm | spec | 2 | {RING} |" in rows
    assert f"| snag:arcs:sky130_fd_sc_hd__ebufn_8/*/delay/* | arcs | 2 | {TOOL} |" in rows


def test_failed_item_off_the_list_is_counted(tmp_path):
    data = signoff_report(verdict="FAIL")
    data["checks"]["liberty"] = {"status": "fail", "items": [item("tt/opensta", "error"), item("tt/yosys", "fail")]}
    text = release_text(tmp_path, data=data, log=LAST.replace("OPEN", "FAIL"))
    assert "| liberty | fail   | 2     | 0      | 2      | 0       |" in text


def test_passing_run_has_no_open_rows(tmp_path):
    checks = {"liberty": {"status": "pass", "items": [item("tt/opensta")]}}
    text = release_text(tmp_path, data=signoff_report(verdict="PASS", checks=checks),
                        log="SIGNOFF PASS snag: 1 passed")
    assert "No failed item of this run stands on" in text


def test_open_item_without_its_row_fails(tmp_path):
    source, saved, rows, out = release_case(tmp_path, pending_text=PENDING.replace("snag:spec:ring_", "ci:spec:ring_"))
    with pytest.raises(SnagError, match=re.escape(f"{source}: 2 spec items (ring_cdm first) stand open under a "
                                                  f"reason that no snag:spec row of {rows} gives")):
        report.release(source, saved, rows, out)
    assert not out.exists()


def test_changed_reason_fails(tmp_path):
    source, saved, rows, out = release_case(tmp_path, pending_text=PENDING.replace(TOOL, TOOL + " (mended)"))
    with pytest.raises(SnagError, match="2 arcs items .* no snag:arcs row"):
        report.release(source, saved, rows, out)


def test_missing_report_json_fails(tmp_path):
    source, saved, rows, out = release_case(tmp_path)
    source.unlink()
    with pytest.raises(SnagError, match=f"missing {re.escape(str(source))}"):
        report.release(source, saved, rows, out)


def test_garbled_report_json_fails(tmp_path):
    source, saved, rows, out = release_case(tmp_path)
    source.write_text('{"name": "snag",\n "checks": {\n')
    with pytest.raises(SnagError, match=re.escape(f"{source}:3: garbled JSON")):
        report.release(source, saved, rows, out)


@pytest.mark.parametrize("change, message", [
    (lambda data: [data], "garbled report, not an object"),
    (lambda data: data | {"name": ""}, "no configuration name"),
    (lambda data: data | {"verdict": "MAYBE"}, "verdict 'MAYBE' is none of"),
    (lambda data: data | {"checks": {}}, "no checks"),
    (lambda data: data | {"checks": {"arcs": {"status": "late", "items": []}}}, "check arcs has status 'late'"),
    (lambda data: data | {"checks": {"arcs": {"status": "pass"}}}, "check arcs has no item list"),
    (lambda data: data | {"checks": {"arcs": {"status": "pass", "items": [item("a"), item("b", "skipped")]}}},
     "item 1 of check arcs is garbled"),
    (lambda data: data | {"checks": {"arcs": {"status": "pass", "items": [{"status": "pass"}]}}},
     "item 0 of check arcs is garbled"),
    (lambda data: data | {"checks": {"arcs": {"status": "open", "items": [item("a", "fail") | {"pending": 3}]}}},
     "item 0 of check arcs is garbled"),
])
def test_garbled_report_structure_fails(tmp_path, change, message):
    source, saved, rows, out = release_case(tmp_path, data=change(signoff_report()))
    with pytest.raises(SnagError, match=re.escape(f"{source}: {message}")):
        report.release(source, saved, rows, out)


@pytest.mark.parametrize("log, message", [
    ("SIGNOFF OPEN snag (not signed off)\nTraceback (most recent call last):", ":4: last line 'Traceback"),
    ("SIGNOFF FAIL snag (not signed off): 3 passed; failed: arcs", ":3: signoff's last line names FAIL snag, while"),
    ("SIGNOFF OPEN ci (not signed off): 3 passed", ":3: signoff's last line names OPEN ci"),
    ("signoff open snag", ":3: last line 'signoff open snag' is not signoff's verdict"),
])
def test_garbled_saved_output_fails(tmp_path, log, message):
    source, saved, rows, out = release_case(tmp_path, log=log)
    with pytest.raises(SnagError, match=re.escape(f"{saved}{message}")):
        report.release(source, saved, rows, out)


def test_missing_or_empty_saved_output_fails(tmp_path):
    source, saved, rows, out = release_case(tmp_path)
    saved.write_text("\n\n")
    with pytest.raises(SnagError, match=re.escape(f"{saved}:1: empty")):
        report.release(source, saved, rows, out)
    saved.unlink()
    with pytest.raises(SnagError, match=re.escape(f"missing {saved}, the saved output of signoff run")):
        report.release(source, saved, rows, out)


def test_release_takes_no_cells(capsys):
    assert cli.main(["report", "release", "--cells", "ci"]) == 1
    assert "takes no --cells" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Corner left out of a configuration
# ---------------------------------------------------------------------------

LEFT_OUT = "library:corner:ss   ss misses the 25% bound: pooled median 26.1% at ss\n"


def left_out_run(tmp_path, monkeypatch, figures, pending_text=LEFT_OUT):
    signoff_run(tmp_path, monkeypatch, figures, name="snag")
    measured(monkeypatch)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text(pending_text)
    report.reference("library", [INV, NAND], ["tt", "ss"])
    return (tmp_path / "reports" / "kit_median.md").read_text()


def test_left_out_corner_is_listed_with_its_row(tmp_path, monkeypatch):
    text = left_out_run(tmp_path, monkeypatch, {"kit_median_error_tt_plain_pct": 21.5})
    assert "### 2.1 tt\n\nsignoff reports a pooled median error of 21.50% at tt" in text
    assert "### 2.2 ss\n\nss is left out of `signoff/snag.toml`" in text
    assert "`library:corner:ss` of `signoff/pending` reads: ss misses the 25% bound: pooled median 26.1%" in text


@pytest.mark.parametrize("figures, pending_text", [
    ({"kit_median_error_tt_plain_pct": 21.5}, LEFT_OUT.replace("library:", "snag:")),
    ({"kit_median_error_tt_plain_pct": 21.5}, LEFT_OUT.replace("corner:ss", "corner:tt")),
    ({"kit_median_error_tt_plain_pct": 21.5, "kit_median_error_ss_plain_pct": None}, LEFT_OUT),
])
def test_missing_figure_without_its_row_fails(tmp_path, monkeypatch, figures, pending_text):
    with pytest.raises(SnagError, match="report.json: figure kit_median_error_ss_plain_pct is missing or not a number"):
        left_out_run(tmp_path, monkeypatch, figures, pending_text)


def test_rows_of_both_configurations_are_found(tmp_path):
    # A row named * holds items of any configuration
    text = release_text(tmp_path, pending_text=PENDING.replace("snag:arcs:", "*:arcs:"))
    assert f"| *:arcs:sky130_fd_sc_hd__ebufn_8/*/delay/* | arcs | 2 | {TOOL} |" in re.sub(" +", " ", text)


def test_corners_left_out_are_listed(tmp_path):
    left = "library:corner:ss   kit median at ss is 28.40% for the nine cells\n"
    text = release_text(tmp_path, pending_text=PENDING + left)
    assert "## 4. Corners left out" in text
    assert "| library:corner:ss | kit median at ss is 28.40% for the nine cells |" in re.sub(" +", " ", text)
    (tmp_path / "none").mkdir()
    assert "No row of" in release_text(tmp_path / "none")


def test_library_cost_counts_reused_batches(tmp_path, monkeypatch):
    text = library_run(tmp_path, monkeypatch, {("tt", FA): 1200.0, ("tt", INV): 600.0})
    _, library = sections_of(text)
    assert "All 6 batches were run in ngspice by this flow run, none reused." in library
    char_result(tmp_path, "tt", INV, core_seconds=600.0, model_loads=2, model_load_seconds=0.5, transients=100,
                peak_memory_mb=50.0, reused=3)
    report.cost("library", [FA, INV], ["tt"], tmp_path / "library_wall.csv")
    _, library = sections_of((tmp_path / "reports" / "cost.md").read_text())
    assert "3 of 6 batches were reused from an earlier run, so their cost is that of the run that made them." \
        in library
