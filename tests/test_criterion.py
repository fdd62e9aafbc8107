# ---------------------------------------------------------------------------
# test_criterion.py  disable criterion search
# ---------------------------------------------------------------------------
import math

import pytest

from snag import criterion, deck, report
from snag.config import SnagError, load_corners
from snag.liberty import Table

from conftest import case_netlists, disable_library

EBUFN = criterion.CELL
TT = load_corners()["tt"]
UNREACHABLE = criterion.UNREACHABLE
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
    with pytest.raises(SnagError, match="no reachable candidate among 0"):
        criterion.pick([])


def test_unreachable_candidate_is_not_ranked():
    unreachable = scored({"tt": 0.01, "ss": None, "ff": 0.01},
                         criterion.Candidate(1, 0, criterion.Threshold("voltage", 20)))
    reachable = scored({"tt": 0.3, "ss": 0.3, "ff": 0.3})
    for entries in ([unreachable, reachable], [reachable, unreachable]):
        assert criterion.pick(entries) is reachable
        assert criterion.ranked(entries) == [reachable]
    with pytest.raises(SnagError, match="no reachable candidate among 1"):
        criterion.pick([unreachable])
    with pytest.raises(SnagError, match="no median where its threshold is unreachable"):
        unreachable.largest


def test_unreachable_time_gives_no_median():
    ours = {"cell_rise": [0.11, None], "cell_fall": [0.06, 0.1]}
    assert criterion.corner_median(ours, KIT, "case") is None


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
    results = criterion.read_results(path, STEPS, TT, True)
    assert len(results) == 2
    assert results[1] == pytest.approx({t.name: 0.02 for t in criterion.THRESHOLDS})


def test_failed_measure_fails(tmp_path):
    # a failed measure leaves its field out of the echoed row
    path = tmp_path / "search.txt"
    path.write_text(f"0 {ROW}\n1 {ROW.rsplit(' ', 1)[0]}\n")
    with pytest.raises(SnagError, match="search.txt:2: expected 11 columns, found 10"):
        criterion.read_results(path, STEPS, TT, True)


def test_missing_step_fails(tmp_path):
    path = tmp_path / "search.txt"
    path.write_text(f"0 {ROW}\n")
    with pytest.raises(SnagError, match="search.txt: no result for step 1"):
        criterion.read_results(path, STEPS, TT, True)


@pytest.mark.parametrize("current", ["0", "-1e-4"])
def test_undriven_output_fails(tmp_path, current):
    path = tmp_path / "search.txt"
    path.write_text(f"0 {ROW}\n1 {current} {ROW.split(' ', 1)[1]}\n")
    with pytest.raises(SnagError, match="search.txt:2: enabled current .* is not positive"):
        criterion.read_results(path, STEPS, TT, True)


# At tt the voltage thresholds move Z by 0.09, 0.18 and 0.36 V
CURRENTS = " ".join(["2e-11"] * len(criterion.CURRENT_PCT))


@pytest.mark.parametrize("high, level, text, reached", [
    (True, "0.3", "2e-11 2e-11 unreachable", [True, True, False]),
    (True, "0.36", "2e-11 2e-11 unreachable", [True, True, False]),
    (True, "0.360001", "2e-11 2e-11 2e-11", [True, True, True]),
    (False, "1.5", "2e-11 2e-11 unreachable", [True, True, False]),
    (False, "1.440001", "2e-11 2e-11 unreachable", [True, True, False]),
    (False, "1.439999", "2e-11 2e-11 2e-11", [True, True, True]),
])
def test_unreachable_voltage_threshold(tmp_path, high, level, text, reached):
    path = tmp_path / "search.txt"
    path.write_text(f"0 1e-4 {level} {CURRENTS} {text}\n")
    times = criterion.read_results(path, STEPS[:1], TT, high)[0]
    assert [times[f"voltage_{p}"] is not None for p in criterion.VOLTAGE_PCT] == reached
    assert times["current_1"] == pytest.approx(0.02)


@pytest.mark.parametrize("high, level, text, message", [
    (True, "0.3", "2e-11 2e-11 2e-11", "voltage_20 is measured, but from an enabled level of 0.3 V it is unreachable"),
    (True, "0.360001", "2e-11 2e-11 unreachable", "voltage_20 is unreachable, but .* it is reachable"),
    (False, "1.440001", "2e-11 2e-11 2e-11", "voltage_20 is measured, but from an enabled level of 1.44 V"),
])
def test_unreachable_word_must_match_the_level(tmp_path, high, level, text, message):
    path = tmp_path / "search.txt"
    path.write_text(f"0 1e-4 {level} {CURRENTS} {text}\n")
    with pytest.raises(SnagError, match=f"search.txt:1: {message}"):
        criterion.read_results(path, STEPS[:1], TT, high)


def test_unreachable_current_fails(tmp_path):
    path = tmp_path / "search.txt"
    path.write_text(f"0 1e-4 0.3 unreachable {CURRENTS.split(' ', 1)[1]} 2e-11 2e-11 unreachable\n")
    with pytest.raises(SnagError, match="search.txt:1: current_1 'unreachable' is not a number"):
        criterion.read_results(path, STEPS[:1], TT, True)


def test_repeated_row_fails(tmp_path):
    path = tmp_path / "search.txt"
    path.write_text(f"0 {ROW}\n0 {ROW}\n")
    with pytest.raises(SnagError, match="search.txt:2: row 0 repeats"):
        criterion.read_results(path, STEPS, TT, True)


def test_window_beyond_the_point_count_is_refused(monkeypatch):
    monkeypatch.setattr(deck, "MAX_TIME_POINTS", 1000)
    with pytest.raises(SnagError, match="tt A 1 step 0: .* time points, more than 1000"):
        criterion.step_text(0, criterion.Step(50, 10.25, 0.01), TT, True)


# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------
# Every candidate takes 1 ns except 2 kohm, 5 fF and voltage 10%, which takes
# the kit's first load at every slew and so has a median error of 0, and
# voltage 20% at 1 kohm, which Z never reaches with A high at ss.

def fake_batch(corner, high, steps, folder):
    table = KIT[criterion.TABLE_OF_LEVEL[int(high)]]
    results = []
    for step in steps:
        exact = table.values[table.index_1.index(step.slew)][0]
        times = {t.name: exact if (step.kohm, step.load_ff, t.name) == (2, 5, "voltage_10") else 1.0
                 for t in criterion.THRESHOLDS}
        if (corner.name, high, step.kohm) == ("ss", True, 1):
            times["voltage_20"] = None
        results.append(times)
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
    unranked = [line for line in lines[2:] if line.startswith(",")]
    assert [line.split(",")[1:4] for line in unranked] == [["1", load, "voltage_20"] for load in ("0", "5", "10.25")]
    assert unranked[0].split(",")[4:8] == ["400.0", UNREACHABLE, "400.0", UNREACHABLE]
    assert unranked[0].split(",")[-8:-4] == ["1000.00", "1000.00", UNREACHABLE, UNREACHABLE]

    text = (tmp_path / criterion.SUMMARY).read_text()
    assert "ran 216 transients in 3.0 core-seconds" in text
    assert "| 1 | 2 | 5 | voltage 10% of the supply moved | 0.0 | 0.0 | 0.0 | 0.0 |" in text
    assert "would be adopted" in text
    assert "## 4. Unreachable thresholds" in text
    assert "- voltage 20% of the supply moved at 1 kohm: ss cell_fall" in text
    assert "## 5. Verdict" in text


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


@pytest.mark.flow
def test_unreachable_threshold_in_ngspice(tmp_path, monkeypatch):
    # at ss a 1 kohm pull holds Z near 0.29 V, so it never falls by 0.32 V
    case_netlists(monkeypatch, tmp_path, "ss", [EBUFN])
    ss = load_corners()["ss"]
    times = criterion.run_batch(ss, True, [criterion.Step(1, 0, 0.01)], tmp_path / "run")[0][0]
    assert times["voltage_20"] is None
    assert times["voltage_10"] > times["voltage_5"]


def test_characterisation_uses_the_adopted_candidate():
    # The characterisation's criterion is the first of the committed search,
    # which the adoption rule accepted
    rows = [line.split(",") for line in report.REPORTS.joinpath("disable_criterion.csv").read_text().splitlines()
            if not line.startswith("#")]
    header, first = rows[0], dict(zip(rows[0], rows[1]))
    assert first["rank"] == "1" and float(first["largest_pct"]) <= 100 * criterion.BOUND
    assert float(first["pull_kohm"]) * 1000 == deck.DISABLE_PULL_OHM
    assert float(first["load_ff"]) / 1000 == pytest.approx(deck.DISABLE_LOAD_PF, rel=1e-12)
    assert first["threshold"] == f"current_{deck.DISABLE_CURRENT_SHARE * 100:g}"
    assert "would be adopted" in criterion.SUMMARY.read_text().split("## 5. Verdict")[1]
