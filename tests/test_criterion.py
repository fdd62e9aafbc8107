# ---------------------------------------------------------------------------
# test_criterion.py  disable criterion search
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from snag import criterion, deck, report
from snag.config import SnagError, load_corners
from snag.liberty import Table

from conftest import case_netlists, disable_library

EBUFN = criterion.CELL
TT = load_corners()["tt"]
CANDIDATE = criterion.Candidate(1, 10.25, criterion.Threshold("current", 10))

# Kit tables of two slews and two loads
SLEWS, LOADS = [0.01, 0.1], [0.001, 0.01]
KIT = {"cell_rise": Table(SLEWS, LOADS, [[0.1, 0.2], [0.4, 0.5]], 1),
       "cell_fall": Table(SLEWS, LOADS, [[0.05, 0.05], [0.2, 0.2]], 1)}


def kit_file(tmp_path, tables=None, **options):
    tables = tables or {name: (t.index_1, t.index_2, t.values) for name, t in KIT.items()}
    path = tmp_path / "kit.lib"
    path.write_text(disable_library(tables, **options))
    return path


def scored(medians, candidate=CANDIDATE):
    return criterion.score(candidate, medians)


# ---------------------------------------------------------------------------
# Kit tables
# ---------------------------------------------------------------------------

def test_kit_tables_read(tmp_path):
    tables = report.disable_tables(kit_file(tmp_path), EBUFN, "Z", "TE_B")
    assert list(tables) == ["cell_rise", "cell_fall"]
    assert tables["cell_rise"].index_1 == SLEWS
    assert tables["cell_rise"].index_2 == LOADS
    assert tables["cell_fall"].values == [[0.05, 0.05], [0.2, 0.2]]


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(SnagError, match="missing Liberty file .*absent.lib"):
        report.disable_tables(tmp_path / "absent.lib", EBUFN, "Z", "TE_B")


def test_missing_cell_fails(tmp_path):
    path = kit_file(tmp_path, cell="sky130_fd_sc_hd__ebufn_1")
    with pytest.raises(SnagError, match=r"kit.lib:1: no cell sky130_fd_sc_hd__ebufn_8"):
        report.disable_tables(path, EBUFN, "Z", "TE_B")


def test_missing_group_fails(tmp_path):
    path = kit_file(tmp_path, timing_type="three_state_enable")
    with pytest.raises(SnagError, match=r"kit.lib:4: .* has 0 three_state_disable groups from TE_B"):
        report.disable_tables(path, EBUFN, "Z", "TE_B")


def test_missing_table_fails(tmp_path):
    path = kit_file(tmp_path, {"cell_rise": (SLEWS, LOADS, KIT["cell_rise"].values)})
    with pytest.raises(SnagError, match=r"kit.lib:6: .* has no cell_fall table"):
        report.disable_tables(path, EBUFN, "Z", "TE_B")


def test_garbled_kit_file_fails(tmp_path):
    path = kit_file(tmp_path)
    path.write_text(path.read_text().replace('"0.4, 0.5"', '"0.4"'))
    with pytest.raises(SnagError, match=r"kit.lib:12: cell_rise table has 2 rows of 2/1 values"):
        report.disable_tables(path, EBUFN, "Z", "TE_B")
    path.write_text(path.read_text().replace('"0.4"', '"0.4, x"'))
    with pytest.raises(SnagError, match=r"kit.lib:13: bad number 'x'"):
        report.disable_tables(path, EBUFN, "Z", "TE_B")


# ---------------------------------------------------------------------------
# Error and median
# ---------------------------------------------------------------------------

def test_entry_errors_over_every_load():
    errors = criterion.entry_errors([0.11, 0.5], KIT["cell_rise"], "case")
    assert errors == pytest.approx([0.1, 0.45, 0.25, 0.0])


def test_negative_kit_entry_takes_its_magnitude():
    kit = Table([0.01], [0.001], [[-0.04]], 1)
    assert criterion.entry_errors([0.01], kit, "case") == pytest.approx([1.25])


def test_corner_median_pools_both_tables():
    ours = {"cell_rise": [0.11, 0.5], "cell_fall": [0.06, 0.1]}
    # 0, 0.1, 0.2, 0.2, 0.25, 0.45, 0.5, 0.5
    assert criterion.corner_median(ours, KIT, "case") == pytest.approx(0.225)


@pytest.mark.parametrize("ours, kit, message", [
    ([0.1], KIT["cell_rise"], "1 disable times for 2 kit slews"),
    ([0.1, math.nan], KIT["cell_rise"], "disable time nan at slew 0.1 ns"),
    ([0.1, 0.2], Table(SLEWS, LOADS, [[0.1, 0.0], [0.4, 0.5]], 1), "kit entry 0.0 at slew 0.01 ns"),
])
def test_unusable_entry_fails(ours, kit, message):
    with pytest.raises(SnagError, match=f"case: {message}"):
        criterion.entry_errors(ours, kit, "case")


def test_missing_table_of_a_level_fails():
    with pytest.raises(SnagError, match="case: no cell_fall"):
        criterion.corner_median({"cell_rise": [0.1, 0.4]}, KIT, "case")


# ---------------------------------------------------------------------------
# Pick and adoption
# ---------------------------------------------------------------------------

def test_missing_corner_fails():
    with pytest.raises(SnagError, match="no median at corner ss"):
        scored({"tt": 0.1, "ff": 0.1})


def test_largest_corner_median():
    assert scored({"tt": 0.1, "ss": 0.3, "ff": 0.2}).largest == 0.3


@pytest.mark.parametrize("reverse", [False, True])
def test_pick_least_largest_median(reverse):
    low = scored({"tt": 0.2, "ss": 0.2, "ff": 0.2}, criterion.Candidate(50, 0, criterion.Threshold("voltage", 20)))
    high = scored({"tt": 0.1, "ss": 0.21, "ff": 0.1})
    entries = [high, low][::-1] if reverse else [high, low]
    assert criterion.pick(entries) is low


@pytest.mark.parametrize("reverse", [False, True])
def test_tie_goes_to_the_search_order(reverse):
    medians = {"tt": 0.2, "ss": 0.2, "ff": 0.2}
    entries = [scored(medians, criterion.Candidate(kohm, load, criterion.Threshold(kind, percent)))
               for kohm, load, kind, percent in [(2, 0, "current", 1), (1, 5, "current", 1),
                                                 (1, 0, "voltage", 5), (1, 0, "current", 20)]]
    entries = entries[::-1] if reverse else entries
    best = criterion.pick(entries)
    assert best.candidate == criterion.Candidate(1, 0, criterion.Threshold("current", 20))
    ordered = [entry.candidate.order for entry in criterion.ranked(entries)]
    assert ordered == sorted(ordered)


def test_pick_of_nothing_fails():
    with pytest.raises(SnagError, match="no candidate"):
        criterion.pick([])


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("value, adopt", [(0.25 + 1e-9, False), (0.25, True), (0.25 - 1e-9, True)])
def test_adoption_bound(corner, value, adopt):
    medians = {"tt": 0.1, "ss": 0.1, "ff": 0.1, corner: value}
    assert criterion.adopted(scored(medians)) is adopt


def test_verdict_names_the_outcome():
    assert "would be adopted" in criterion.verdict_text(scored({"tt": 0.1, "ss": 0.2, "ff": 0.25}), True)
    text = criterion.verdict_text(scored({"tt": 0.1, "ss": 0.26, "ff": 0.1}), False)
    assert text.startswith("No candidate is adopted") and "26.0%" in text


# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------

STEPS = [criterion.Step(1, 0, 0.01), criterion.Step(2, 0, 0.01)]
ROW = "1e-4 1.7 " + " ".join(["2e-11"] * len(criterion.THRESHOLDS))


def test_results_in_ns(tmp_path):
    path = tmp_path / "search.txt"
    path.write_text(f"0 {ROW}\n1 {ROW}\n")
    results = criterion.read_results(path, STEPS)
    assert len(results) == 2
    assert results[1] == pytest.approx({t.name: 0.02 for t in criterion.THRESHOLDS})


def test_failed_measure_fails(tmp_path):
    # a failed measure leaves its field out of the echoed row
    path = tmp_path / "search.txt"
    path.write_text(f"0 {ROW}\n1 {ROW.rsplit(' ', 1)[0]}\n")
    with pytest.raises(SnagError, match="search.txt:2: expected 11 columns, found 10"):
        criterion.read_results(path, STEPS)


def test_missing_step_fails(tmp_path):
    path = tmp_path / "search.txt"
    path.write_text(f"0 {ROW}\n")
    with pytest.raises(SnagError, match="search.txt: no result for step 1"):
        criterion.read_results(path, STEPS)


@pytest.mark.parametrize("current", ["0", "-1e-4"])
def test_undriven_output_fails(tmp_path, current):
    path = tmp_path / "search.txt"
    path.write_text(f"0 {ROW}\n1 {current} {ROW.split(' ', 1)[1]}\n")
    with pytest.raises(SnagError, match="search.txt:2: enabled current .* is not positive"):
        criterion.read_results(path, STEPS)


def test_window_beyond_the_point_count_is_refused(monkeypatch):
    monkeypatch.setattr(deck, "MAX_TIME_POINTS", 1000)
    with pytest.raises(SnagError, match="tt A 1 step 0: .* time points, more than 1000"):
        criterion.step_text(0, criterion.Step(50, 10.25, 0.01), TT, True)


# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------
# Every candidate takes 1 ns except 2 kohm, 5 fF and voltage 10%, which takes
# the kit's first load at every slew and so has a median error of 0.

def fake_batch(corner, high, steps, folder):
    table = KIT[criterion.TABLE_OF_LEVEL[int(high)]]
    results = []
    for step in steps:
        exact = table.values[table.index_1.index(step.slew)][0]
        results.append({t.name: exact if (step.kohm, step.load_ff, t.name) == (2, 5, "voltage_10") else 1.0
                        for t in criterion.THRESHOLDS})
    return results, 0.5


def test_reports_of_a_search(tmp_path, monkeypatch):
    corners = load_corners()
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(criterion, "load_corners", lambda: corners)
    monkeypatch.setattr(criterion, "kit_tables", lambda found: {c.name: KIT for c in found})
    monkeypatch.setattr(criterion, "run_batch", fake_batch)
    best, adopt = criterion.build(2)
    assert adopt and best.candidate == criterion.Candidate(2, 5, criterion.Threshold("voltage", 10))

    lines = (tmp_path / criterion.CSV).read_text().splitlines()
    assert lines[0].startswith("# written by python3 -m snag criterion at commit ")
    assert lines[1].startswith("rank,pull_kohm,load_ff,threshold,tt_median_pct,ss_median_pct,ff_median_pct,")
    assert len(lines) == 2 + 6 * 3 * 8
    assert lines[2].startswith("1,2,5,voltage_10,0.0,0.0,0.0,0.0,100.00,400.00,50.00,200.00,")

    text = (tmp_path / criterion.SUMMARY).read_text()
    assert "ran 216 transients in 3.0 core-seconds" in text
    assert "| 1 | 2 | 5 | voltage 10% of the supply moved | 0.0 | 0.0 | 0.0 | 0.0 |" in text
    assert "would be adopted" in text


# ---------------------------------------------------------------------------
# One point in ngspice
# ---------------------------------------------------------------------------

@pytest.mark.flow
@pytest.mark.parametrize("high", [True, False])
def test_thresholds_in_order(tmp_path, monkeypatch, high):
    case_netlists(monkeypatch, tmp_path, "tt", [EBUFN])
    results, _ = criterion.run_batch(TT, high, [criterion.Step(5, 5, 0.05)], tmp_path / "run")
    times = results[0]
    currents = [times[f"current_{p:g}"] for p in criterion.CURRENT_PCT]
    voltages = [times[f"voltage_{p:g}"] for p in criterion.VOLTAGE_PCT]
    assert currents == sorted(currents, reverse=True)
    assert voltages == sorted(voltages)
    assert times["current_1"] > times["current_50"]
    assert times["voltage_20"] > times["voltage_5"]


@pytest.mark.flow
def test_threshold_past_the_window_fails(tmp_path, monkeypatch):
    case_netlists(monkeypatch, tmp_path, "tt", [EBUFN])
    monkeypatch.setattr(criterion, "SETTLE_NS", 0.0)
    monkeypatch.setattr(criterion, "TAU_COUNT", 1)
    with pytest.raises(SnagError, match=r"run\.log:\d+: ngspice reported 'Error: measure  current_1"):
        criterion.run_batch(TT, True, [criterion.Step(20, 10.25, 0.05)], tmp_path / "run")
