# ---------------------------------------------------------------------------
# test_path.py  path designs, OpenSTA reports, deck edits and the gate
# ---------------------------------------------------------------------------
import dataclasses
import os
import re
from pathlib import Path

import pytest

from snag import path as replay
from snag.config import CI_CELLS, DEFAULT_CELLS, PREFIX, SnagError, load_corners

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases" / "path"
DESIGNS  = ROOT / "tests" / "cases" / "designs"
CORNERS  = load_corners(ROOT / "signoff" / "snag.limits.toml")
NAND3B   = PREFIX + "nand3b_1"
EBUFN    = PREFIX + "ebufn_8"

# nand3b_1_tt_rise.sp and nand3b_1_tt.rpt are what sta/path.tcl wrote for
# path_nand3b_1 of path_ci.v with build/lib/tt.lib of the CI flow
DECK   = CASES / "nand3b_1_tt_rise.sp"
REPORT = CASES / "nand3b_1_tt.rpt"
CELLS  = [PREFIX + name for name in ("buf_1", "inv_1", "nand2_1", "nand3b_1")]


def netlists(tmp_path):
    return {cell: tmp_path / f"{cell}.spice" for cell in CELLS}


def edited(tmp_path, text=None, **changes):
    values = dict(temp=25.0, vdd=1.8, load_pf=0.005, arrival_ns=0.321257, ramp_ns=0.1 / 0.6)
    values.update(changes)
    return replay.edit_deck(DECK.read_text() if text is None else text, DECK, netlists(tmp_path), **values)


# ---------------------------------------------------------------------------
# Designs
# ---------------------------------------------------------------------------

def test_ci_design_holds_the_two_ci_paths():
    paths = replay.read_design(DESIGNS / "path_ci.v")
    assert sorted(paths) == ["path_ebufn_8", "path_nand3b_1"]
    assert paths["path_nand3b_1"].stages == tuple(PREFIX + name for name in
                                                   ("buf_1", "inv_1", "nand3b_1", "nand2_1", "buf_1"))
    assert paths["path_ebufn_8"].cell_of("s3") == EBUFN


def test_library_design_holds_one_path_per_graded_cell():
    paths = replay.read_design(DESIGNS / "path.v")
    graded = sorted(path.cell for path in paths.values())
    assert graded == sorted(cell for cell in DEFAULT_CELLS if cell not in replay.SUPPORT)
    ci = replay.read_design(DESIGNS / "path_ci.v")
    for module, path in ci.items():
        assert paths[module].stages == path.stages


def test_choose_design_by_cell_set():
    design, paths = replay.choose_design(CI_CELLS)
    assert design == replay.DESIGN and sorted(p.cell for p in paths) == [EBUFN, NAND3B]
    design, paths = replay.choose_design(DEFAULT_CELLS)
    assert design == replay.LIBRARY_DESIGN and len(paths) == 6


def ci_module(name):
    """One module of path_ci.v, from its module line to its endmodule."""
    text = (DESIGNS / "path_ci.v").read_text()
    start = text.index(f"module {name} ")
    return text[start:text.index("endmodule\n", start) + len("endmodule\n")]


MODULE = ci_module("path_nand3b_1")


@pytest.mark.parametrize("old, new, message", [
    ("  sky130_fd_sc_hd__buf_1    s5 (.A(n4), .X(path_out));\n", "", "has 4 stages"),
    ("sky130_fd_sc_hd__nand3b_1 s3", "sky130_fd_sc_hd__nand2_1 s3", "in the middle, not"),
    ("sky130_fd_sc_hd__nand2_1  s4", "sky130_fd_sc_hd__fa_1  s4", "neither its graded cell nor a support"),
    ("(path_in, path_out)", "(path_out, path_in)", "expected path_in, path_out"),
    ("module path_nand3b_1", "module nand3b_1", "is not named path_CELL"),
    ("endmodule", "", "has no endmodule"),
    (".B(1'b1), .C", ".B(n1), .C", r"s3 \(nand3b_1\) has 2 inputs on nets \(A_N, B\), expected the path's"),
    (".B(1'b1), .C", ".B(1'bx), .C", r"s3 \(nand3b_1\) has 2 inputs on nets \(A_N, B\)"),
    (".A_N(n2)", ".A_N(1'b0)", r"s3 \(nand3b_1\) has 0 inputs on nets"),
    (".C(1'b1), ", "", r"s3 \(nand3b_1\) leaves C unconnected"),
    (".C(1'b1)", ".C()", r"s3 \(nand3b_1\) leaves C unconnected"),
    (".C(1'b1)", ".C(1'b1), .D(1'b1)", r"s3 \(nand3b_1\) has no pin D"),
    (".C(1'b1)", ".C(1'b1), .C(1'b1)", r"s3 connects C twice"),
    (".C(1'b1)", ".C(1'b0)", r"s3 \(nand3b_1\) with B=1, C=0 does not pass A_N to an output"),
    (".A(n3), .B(1'b1)", ".A(n3), .B(1'b0)", r"s4 \(nand2_1\) with B=0 does not pass A to an output"),
])
def test_design_that_breaks_the_rules_fails(tmp_path, old, new, message):
    design = tmp_path / "path.v"
    design.write_text(MODULE.replace(old, new))
    with pytest.raises(SnagError, match=message):
        replay.read_design(design)


# Side inputs of each graded cell as its path ties them (R35)
GRADED_TIES = {
    "path_nand3b_1": {"B": 1, "C": 1},
    "path_ebufn_8":  {"TE_B": 0},
    "path_mux2i_1":  {"A1": 0, "S": 0},
    "path_a2bb2o_4": {"A2_N": 0, "B1": 0, "B2": 0},
    "path_fa_1":     {"B": 0, "CIN": 0},
    "path_o311ai_2": {"A2": 0, "A3": 0, "B1": 1, "C1": 1},
}


@pytest.mark.parametrize("design", ["path.v", "path_ci.v"])
def test_every_side_input_of_a_path_is_tied(design):
    paths = replay.read_design(DESIGNS / design)
    for module, path in paths.items():
        graded = path.instances[len(path.stages) // 2]
        assert path.tied(graded) == GRADED_TIES[module], module
        for instance, stage in zip(path.instances, path.stages):
            assert len(path.tied(instance)) == {PREFIX + "nand2_1": 1}.get(stage, 0) or instance == graded


def test_path_through_an_enable_keeps_its_data_input_tied():
    assert replay.read_design(DESIGNS / "path_te_b.v")["path_ebufn_8"].tied("s3") == {"A": 1}


def test_module_given_twice_fails(tmp_path):
    design = tmp_path / "path.v"
    design.write_text(MODULE + MODULE)
    with pytest.raises(SnagError, match="defined twice"):
        replay.read_design(design)


def test_missing_design_fails(tmp_path):
    with pytest.raises(SnagError, match="missing path design"):
        replay.read_design(tmp_path / "none.v")


# ---------------------------------------------------------------------------
# OpenSTA report
# ---------------------------------------------------------------------------

def test_report_reads_arrival_and_stages():
    timing = replay.read_report(REPORT, "path_nand3b_1")
    assert (timing.slew_ns, timing.load_pf) == (0.1, 0.005)
    assert timing.arrival_ns == {"rise": 0.321257, "fall": 0.280857}
    stages = timing.stages["rise"]
    assert [stage.instance for stage in stages] == ["s1", "s2", "s3", "s4", "s5"]
    assert (stages[2].pin, stages[2].input_edge, stages[2].output_edge) == ("A_N", "fall", "fall")
    assert stages[2].delay_ns == pytest.approx(0.194137 - 0.093170)
    assert sum(stage.delay_ns for stage in stages) == pytest.approx(0.321257)


@pytest.mark.parametrize("old, new, message", [
    ("paths rise 1", "paths rise 0", "found 0 paths of path_nand3b_1 from a rise input"),
    ("\npath end 2", "", "no end line"),
    ("path end 2", "path end 3", "end line counts 3"),
    ("arrival fall 0.280857", "arrival fall 0.28x", "is not a positive number|is not a number"),
    ("arrival fall 0.280857", "arrival fall -0.28", "is not a positive number"),
    ("point rise s3/Y v 0.194137", "point rise s3/Y v 0.19413 7", "cannot read"),
    ("point rise s3/A_N v 0.093170", "point rise s9/A_N v 0.093170", "are not the input and output of one"),
    ("point rise s3/A_N v 0.093170\n", "", "do not run from path_in through cell pins"),
    ("point fall path_out v 0.280857", "point fall path_out v 0.290857", "points end at"),
    ("boundary path_nand3b_1", "boundary path_ebufn_8", "report of path_ebufn_8"),
])
def test_garbled_report_fails(tmp_path, old, new, message):
    text = REPORT.read_text()
    assert old in text
    path = tmp_path / "path.rpt"
    path.write_text(text.replace(old, new))
    with pytest.raises(SnagError, match=message):
        replay.read_report(path, "path_nand3b_1")


def test_report_with_no_fall_path_fails(tmp_path):
    # OpenSTA's report of a path it could not time from one edge
    lines = REPORT.read_text().splitlines()
    cut = lines.index("paths fall 1")
    path = tmp_path / "path.rpt"
    path.write_text("\n".join(lines[:cut] + ["paths fall 0", "path end 1"]) + "\n")
    with pytest.raises(SnagError, match="found 0 paths of path_nand3b_1 from a fall input"):
        replay.read_report(path, "path_nand3b_1")


def test_missing_or_empty_report_fails(tmp_path):
    with pytest.raises(SnagError, match="missing OpenSTA path report"):
        replay.read_report(tmp_path / "none.rpt", "path_nand3b_1")
    (tmp_path / "empty.rpt").write_text("")
    with pytest.raises(SnagError, match="empty OpenSTA path report"):
        replay.read_report(tmp_path / "empty.rpt", "path_nand3b_1")


# ---------------------------------------------------------------------------
# Deck edits
# ---------------------------------------------------------------------------

def test_edit_adds_the_load_of_set_load(tmp_path):
    deck = edited(tmp_path)
    assert "cpath_load" not in DECK.read_text()
    assert deck.text.count("cpath_load path_out 0 0.005p\n") == 1


def test_edit_adds_the_corner_temperature(tmp_path):
    assert ".temp" not in DECK.read_text()
    deck = edited(tmp_path, temp=100.0)
    lines = deck.text.splitlines()
    assert lines[lines.index('.include "models.spice"') + 1] == ".temp 100"


def test_edit_raises_net_resistors_to_one_ohm(tmp_path):
    original = re.findall(r"^R\S+ \S+ \S+ (\S+)$", DECK.read_text(), re.MULTILINE)
    assert original and set(original) == {"1.000e-04"}
    deck = edited(tmp_path)
    raised = re.findall(r"^R\S+ \S+ \S+ (\S+)$", deck.text, re.MULTILINE)
    assert deck.raised == len(original) == len(raised) and set(raised) == {"1"}


def test_edit_keeps_resistors_of_one_ohm_or_more(tmp_path):
    text = DECK.read_text().replace("R1 s4/Y s5/A 1.000e-04", "R1 s4/Y s5/A 25")
    deck = edited(tmp_path, text=text)
    assert "R1 s4/Y s5/A 25\n" in deck.text and deck.raised == 5


def test_edit_sets_stop_time_with_room_for_twice_the_arrival(tmp_path):
    # OpenSTA's own stop leaves too little room for a path 50% slower
    arrival = 0.321257e-9
    ramp = 1.667e-10
    own_stop = float(re.search(r"^\.tran \S+ (\S+)$", DECK.read_text(), re.MULTILINE).group(1))
    assert ramp / 2 + 1.5 * arrival > own_stop
    deck = edited(tmp_path)
    assert deck.stop_s == pytest.approx(ramp + 2 * arrival)
    assert ramp / 2 + 2 * arrival < deck.stop_s
    assert f".tran 1e-13 {deck.stop_s:.6g}" in deck.text


def test_edit_points_at_the_corner_netlists(tmp_path):
    deck = edited(tmp_path)
    assert ".subckt\"" not in deck.text and "rise.sp_1.subckt" not in deck.text
    for cell in CELLS:
        assert deck.text.count(f'.include "{(tmp_path / f"{cell}.spice").resolve()}"') == 1


def test_edit_measures_the_edges_of_the_header(tmp_path):
    deck = edited(tmp_path)
    assert (deck.input_edge, deck.output_edge) == ("rise", "rise")
    assert ".meas tran path_delay trig v(path_in) val=0.9 rise=1 targ v(path_out) val=0.9 rise=1" in deck.text
    falling = DECK.read_text().replace("to path_out ^", "to path_out v")
    deck = edited(tmp_path, text=falling)
    assert "targ v(path_out) val=0.9 fall=1" in deck.text
    assert ".print" not in deck.text


@pytest.mark.parametrize("old, new, message", [
    ("* Path from path_in ^ to path_out ^", "* Path from a ^ to b ^", "expected '\\* Path from"),
    (".tran 1e-13 5.64e-10", ".tran 1e-13 5.64e-10\n.tran 1e-13 1e-9", "expected one .tran line, found 2"),
    (".include \"models.spice\"\n", "", "one include of models.spice"),
    (".include \"rise.sp_1.subckt\"", ".include \"other.lib\"", "unexpected include"),
    ("v4 s1/VPWR 0 1.800", "v4 s1/VPWR 0 1.600", "VPWR at 1.6 V, the corner's supply is 1.8 V"),
    ("+1.667e-10 1.800e+00\n", "", "input ramp of 563.50 ps, the timed input slew gives 166.67 ps"),
    ("+1.667e-10 1.800e+00\n+5.635e-10 1.800e+00\n", "", "fewer than two points"),
    ("+5.635e-10 1.800e+00", "+5.635e-10 1.600e+00", "does not run from one rail"),
    ("\n.end\n", "\n.end\nR9 a b 1\n", "after .end"),
    ("\n.end\n", "\n", "no .end line"),
])
def test_deck_not_as_written_fails(tmp_path, old, new, message):
    text = DECK.read_text()
    assert old in text
    with pytest.raises(SnagError, match=message):
        edited(tmp_path, text=text.replace(old, new, 1))


def test_input_ramp_must_be_the_timed_slew(tmp_path):
    edited(tmp_path, ramp_ns=0.1667 * 1.004)
    with pytest.raises(SnagError, match="input ramp of 166.70 ps"):
        edited(tmp_path, ramp_ns=0.1667 * 1.006)
    with pytest.raises(SnagError, match="input ramp of 166.70 ps"):
        edited(tmp_path, ramp_ns=0.1667 / 1.006)


def test_deck_with_a_cell_that_has_no_netlist_fails(tmp_path):
    given = netlists(tmp_path)
    del given[NAND3B]
    with pytest.raises(SnagError, match="no netlist given for sky130_fd_sc_hd__nand3b_1"):
        replay.edit_deck(DECK.read_text(), DECK, given, 25.0, 1.8, 0.005, 0.321257, 0.1 / 0.6)


# ---------------------------------------------------------------------------
# Library limits
# ---------------------------------------------------------------------------

CASE_LIB = ROOT / "tests" / "cases" / "dcalc" / "tt.lib"


@pytest.mark.parametrize("load, covered", [(0.0005, True), (0.005, True), (0.0004999, False), (2.0, False)])
def test_output_load_within_the_last_stage_tables(load, covered):
    library = replay.liberty.read(CASE_LIB)
    loads = [float(v) for v in re.search(r'index_2 \("([^"]+)"\)', CASE_LIB.read_text()).group(1).split(",")]
    assert min(loads) == 0.0005
    path = nand3b_path()
    if covered:
        replay.load_covered(library, path, load, CASE_LIB)
    else:
        with pytest.raises(SnagError, match="lies outside the tables of buf_1"):
            replay.load_covered(library, path, load, CASE_LIB)


def thresholds(lower_rise=20, upper_rise=80, lower_fall=20, upper_fall=80):
    text = (f"library (x) {{ slew_lower_threshold_pct_rise : {lower_rise}; slew_upper_threshold_pct_rise : "
            f"{upper_rise}; slew_lower_threshold_pct_fall : {lower_fall}; slew_upper_threshold_pct_fall : "
            f"{upper_fall}; }}")
    return replay.liberty.parse(text)


def test_slew_span_of_the_library():
    assert replay.slew_span(thresholds(), "x.lib") == pytest.approx(0.6)
    assert replay.slew_span(thresholds(10, 90, 10, 90), "x.lib") == pytest.approx(0.8)


@pytest.mark.parametrize("values, message", [((20, 80, 30, 70), "differ between edges"),
                                             ((80, 20, 80, 20), "out of range")])
def test_slew_span_that_cannot_be_used_fails(values, message):
    with pytest.raises(SnagError, match=message):
        replay.slew_span(thresholds(*values), "x.lib")


def test_slew_span_without_thresholds_fails():
    with pytest.raises(SnagError, match="no readable slew thresholds of the rise edge"):
        replay.slew_span(replay.liberty.parse("library (x) { time_unit : 1ns; }"), "x.lib")


# ---------------------------------------------------------------------------
# Gate
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("spice, passed", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_gate_just_inside_and_past_ten_per_cent(spice, passed):
    error, ok = replay.judge(1.0, spice)
    assert ok is passed and error == pytest.approx(spice - 1.0)


def test_gate_is_relative_to_the_arrival():
    # 10.1% of a 300 ps arrival is judged a miss, and the same ps against a longer arrival is not
    assert replay.judge(0.300, 0.3303)[1] is False
    assert replay.judge(0.3303, 0.300)[1] is True


@pytest.mark.parametrize("sta, spice", [(0.0, 0.3), (-0.3, 0.3), (float("nan"), 0.3), (0.3, float("inf"))])
def test_gate_refuses_what_it_cannot_judge(sta, spice):
    with pytest.raises(SnagError, match="cannot judge"):
        replay.judge(sta, spice)


def test_replay_row_verdict():
    row = replay.Replay("tt", "path_nand3b_1", NAND3B, "rise", "rise", 0.300, 0.3303)
    assert row.passed is False and row.error == pytest.approx(0.101)


@pytest.mark.parametrize("log, message", [
    ("path_delay          =  failed\n", "measure path_delay failed"),
    ("no measure here\n", "printed no path_delay"),
    ("path_delay = -1e-12 targ= 1 trig= 2\n", "is -1e-12"),
])
def test_measure_that_fails_fails(log, message):
    with pytest.raises(SnagError, match=message):
        replay.measured_delay(log, "replay.log")


def test_measure_read_in_ns():
    assert replay.measured_delay("path_delay          =  3.229859e-10 targ=  4.06e-10 trig=  8.3e-11\n",
                                 "replay.log") == pytest.approx(0.3229859)


# ---------------------------------------------------------------------------
# Corners and cells
# ---------------------------------------------------------------------------

class Library:
    """Stand-in for a parsed library holding some cells."""

    def __init__(self, cells):
        self.cells = set(cells)

    def group(self, kind, name=None):
        return object() if kind == "cell" and name in self.cells else None


@pytest.fixture
def one_corner(tmp_path, monkeypatch):
    (tmp_path / "tt.lib").write_text("library (x) {}\n")
    monkeypatch.setattr(replay.liberty, "read", lambda path: monkeypatch.library)
    _, paths = replay.choose_design(CI_CELLS)
    return tmp_path, paths


@pytest.mark.parametrize("key", [f"ci:liberty:{EBUFN}/tt/present", f"ci:liberty:{EBUFN}/*/present",
                                 "*:liberty:*/tt/present"])
def test_graded_cell_left_out_removes_only_its_path(one_corner, monkeypatch, key):
    folder, paths = one_corner
    monkeypatch.library = Library(cell for cell in CI_CELLS if cell != EBUFN)
    rows = [(3, key, "misses at tt")]
    notes = []
    _, kept = replay.corner_paths(CORNERS["tt"], CI_CELLS, paths, folder, rows, notes)
    assert [path.module for path in kept] == ["path_nand3b_1"]
    assert notes == [f"tt: path path_ebufn_8 left out with its cell, {key}"]


@pytest.mark.parametrize("key, replayed", [(f"ci:liberty:{EBUFN}/tt/present", ["path_nand3b_1"]),
                                           (f"ci:liberty:{EBUFN}/*/present", ["path_nand3b_1", "path_ebufn_8"])])
def test_only_an_exact_row_removes_the_path_of_a_cell_in_the_library(one_corner, monkeypatch, key, replayed):
    folder, paths = one_corner
    monkeypatch.library = Library(CI_CELLS)
    _, kept = replay.corner_paths(CORNERS["tt"], CI_CELLS, paths, folder, [(3, key, "misses at tt")], [])
    assert sorted(path.module for path in kept) == sorted(replayed)


def test_graded_cell_absent_without_a_row_fails(one_corner, monkeypatch):
    folder, paths = one_corner
    monkeypatch.library = Library(cell for cell in CI_CELLS if cell != EBUFN)
    with pytest.raises(SnagError, match="tt.lib: no cell sky130_fd_sc_hd__ebufn_8, and no row"):
        replay.corner_paths(CORNERS["tt"], CI_CELLS, paths, folder, [], [])


def test_support_cell_absent_fails_even_with_a_cell_row(one_corner, monkeypatch):
    folder, paths = one_corner
    monkeypatch.library = Library(cell for cell in CI_CELLS if cell != PREFIX + "nand2_1")
    rows = [(3, f"ci:liberty:{PREFIX}nand2_1/tt/present", "misses at tt")]
    with pytest.raises(SnagError, match="tt.lib: no support cell sky130_fd_sc_hd__nand2_1, which leaves out"):
        replay.corner_paths(CORNERS["tt"], CI_CELLS, paths, folder, rows, [])


def test_missing_library_needs_a_corner_row(one_corner, monkeypatch):
    folder, paths = one_corner
    monkeypatch.library = Library(CI_CELLS)
    with pytest.raises(SnagError, match=r"missing Liberty file .*ss.lib, and no row NAME:liberty:ss/present"):
        replay.corner_paths(CORNERS["ss"], CI_CELLS, paths, folder, [], [])
    notes = []
    rows = [(4, "ci:liberty:ss/present", "support cell misses")]
    _, kept = replay.corner_paths(CORNERS["ss"], CI_CELLS, paths, folder, rows, notes)
    assert kept == [] and "ss: left out" in notes[0]


def test_library_corner_row_leaves_out_only_the_library_set(one_corner, monkeypatch):
    folder, paths = one_corner
    monkeypatch.library = Library(CI_CELLS)
    rows = [(5, "library:corner:tt", "kit median misses")]
    _, kept = replay.corner_paths(CORNERS["tt"], CI_CELLS, paths, folder, rows, [])
    assert len(kept) == 2
    _, library_paths = replay.choose_design(DEFAULT_CELLS)
    _, kept = replay.corner_paths(CORNERS["tt"], DEFAULT_CELLS, library_paths, folder, rows, [])
    assert kept == []


# ---------------------------------------------------------------------------
# Findings beside the path
# ---------------------------------------------------------------------------

FINDINGS_HEAD = ("# written by python3 -m snag grade at commit abc1234, derate 0.05, noise 0.2 ps\n"
                 "cell,related_pin,output,timing_type,when,edge,corner,worst_delta_ps,median_delta_ps\n")
A2BB2O        = PREFIX + "a2bb2o_4"
INV           = PREFIX + "inv_1"


def findings_of(tmp_path, rows):
    path = tmp_path / "findings.csv"
    path.write_text(FINDINGS_HEAD + "".join(row + "\n" for row in rows))
    return replay.read_findings(path)[1]


def test_findings_keep_each_group(tmp_path):
    findings = findings_of(tmp_path, [f"{NAND3B},A_N,Y,combinational,,fall,tt_10y,3.0,1.5",
                                      f"{A2BB2O},A1_N,X,combinational,!A2_N&!B1&B2,fall,tt_10y,7.5,1.0",
                                      f"{A2BB2O},A1_N,X,combinational,!A2_N&!B1&!B2,fall,tt_10y,3.0,2.5",
                                      f"{EBUFN},TE_B,Z,three_state_enable,,rise,tt_10y,99,99"])
    assert findings == {(NAND3B, "A_N", "Y", "fall", "tt_10y"): {None: (3.0, 1.5)},
                        (A2BB2O, "A1_N", "X", "fall", "tt_10y"): {"!A2_N&!B1&B2": (7.5, 1.0),
                                                                   "!A2_N&!B1&!B2": (3.0, 2.5)}}


@pytest.mark.parametrize("text, message", [
    ("cell,edge\n", "not a findings file"),
    (FINDINGS_HEAD.replace(",worst_delta_ps", ""), "lack the columns worst_delta_ps"),
    (FINDINGS_HEAD.replace(",when", ""), "lack the columns when"),
    (FINDINGS_HEAD + f"{NAND3B},A_N,Y,combinational,,fall,tt_10y,n/a,1\n", ":3: worst_delta_ps 'n/a'"),
    (FINDINGS_HEAD + f"{NAND3B},A_N,Y,combinational,,fall,tt_10y,1,\n", ":3: median_delta_ps ''"),
    (FINDINGS_HEAD + f"{A2BB2O},A1_N,X,combinational,!B1,fall,tt_10y,1,1\n" * 2, ":4: .* when !B1 given twice"),
])
def test_garbled_findings_fail(tmp_path, text, message):
    path = tmp_path / "findings.csv"
    path.write_text(text)
    with pytest.raises(SnagError, match=message):
        replay.read_findings(path)


def a2bb2o_path():
    """path_a2bb2o_4 of path.v, whose s3 has A2_N, B1 and B2 tied low."""
    return replay.read_design(DESIGNS / "path.v")["path_a2bb2o_4"]


STAGES = [dict(instance="s3", cell=A2BB2O, pin="A1_N", output="X", output_edge="fall"),
          dict(instance="s2", cell=INV, pin="A", output="Y", output_edge="rise")]


@pytest.mark.parametrize("order", [1, -1])
def test_findings_sum_takes_the_group_of_the_tied_state_in_either_order(tmp_path, order):
    rows = [f"{A2BB2O},A1_N,X,combinational,!A2_N&!B1&B2,fall,tt_10y,9.5,4.0",
            f"{A2BB2O},A1_N,X,combinational,!A2_N&!B1&!B2,fall,tt_10y,7.5,2.0",
            f"{A2BB2O},A1_N,X,combinational,!A2_N&B1&!B2,fall,tt_10y,5.5,3.0",
            f"{INV},A,Y,combinational,,rise,tt_10y,2.25,0.5"]
    findings = findings_of(tmp_path, rows[::order])
    assert replay.findings_sum(STAGES, "tt_10y", findings, a2bb2o_path()) == pytest.approx((9.75, 2.5))
    assert replay.findings_sum(STAGES, "ff_vdm_10y", findings, a2bb2o_path()) is None
    assert replay.findings_sum([], "tt_10y", findings, a2bb2o_path()) is None


def test_findings_sum_without_the_group_of_the_tied_state_is_none(tmp_path):
    findings = findings_of(tmp_path, [f"{A2BB2O},A1_N,X,combinational,!A2_N&!B1&B2,fall,tt_10y,9.5,4.0",
                                      f"{INV},A,Y,combinational,,rise,tt_10y,2.25,0.5"])
    assert replay.findings_sum(STAGES, "tt_10y", findings, a2bb2o_path()) is None


@pytest.mark.parametrize("whens, message", [
    (("!A2_N&!B1&!B2", ""), "2 findings of .* fit the tied inputs"),
    (("!A2_N&!B1&!B2", "!A2_N&!B2"), "2 findings of .* fit the tied inputs"),
    (("!A2_N&!B1&!B3",), "when !A2_N&!B1&!B3 cannot be judged at the tied inputs .*no value for pin B3"),
])
def test_findings_sum_that_cannot_choose_a_group_fails(tmp_path, whens, message):
    findings = findings_of(tmp_path, [f"{A2BB2O},A1_N,X,combinational,{when},fall,tt_10y,1,1" for when in whens])
    with pytest.raises(SnagError, match=f"path_a2bb2o_4 stage s3: .*{message}"):
        replay.findings_sum(STAGES[:1], "tt_10y", findings, a2bb2o_path())


# ---------------------------------------------------------------------------
# OpenSTA runs
# ---------------------------------------------------------------------------

BUILD_LIB = ROOT / "build" / "lib"
TE_B      = DESIGNS / "path_te_b.v"


def fake_sta(tmp_path, monkeypatch, decks):
    """An sta on PATH that writes the case report and the given deck texts, and exits 0."""
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "sta"
    lines = ["#!/bin/sh", f'cp "{REPORT}" "$SNAG_PATH_REPORT"']
    lines += [f"printf '%s' '{text}' > \"$SNAG_DECKS/{edge}.sp_1.sp\"" for edge, text in decks.items()]
    script.write_text("\n".join(lines) + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")


def nand3b_path():
    return replay.read_design(DESIGNS / "path_ci.v")["path_nand3b_1"]


@pytest.mark.flow
def test_empty_deck_fails(tmp_path, monkeypatch):
    fake_sta(tmp_path, monkeypatch, {"rise": "* Path\n", "fall": ""})
    with pytest.raises(SnagError, match="OpenSTA wrote no deck .*fall.sp_1.sp for path_nand3b_1"):
        replay.run_sta(BUILD_LIB / "tt.lib", nand3b_path(), tmp_path / "run", "tt")


@pytest.mark.flow
def test_missing_deck_fails(tmp_path, monkeypatch):
    fake_sta(tmp_path, monkeypatch, {"fall": "* Path\n"})
    with pytest.raises(SnagError, match="OpenSTA wrote no deck .*rise.sp_1.sp for path_nand3b_1"):
        replay.run_sta(BUILD_LIB / "tt.lib", nand3b_path(), tmp_path / "run", "tt")


@pytest.mark.flow
def test_path_through_enable_fails(tmp_path):
    # R17: OpenSTA 3.1 stops with a segmentation fault and an empty deck
    path = replay.read_design(TE_B)["path_ebufn_8"]
    with pytest.raises(SnagError, match="sta exited with"):
        replay.run_sta(BUILD_LIB / "tt.lib", path, tmp_path, "tt")
    assert (tmp_path / "rise.sp_1.sp").read_text() == ""


# ---------------------------------------------------------------------------
# Replays
# ---------------------------------------------------------------------------

def scaled_library(source, target, cell, factor):
    """Liberty text of source with every cell_rise and cell_fall table of one cell scaled by factor."""
    lines, inside, table = source.read_text().splitlines(), False, False
    out = []
    for line in lines:
        if line.strip().startswith("cell (") and line.strip().endswith("{"):
            inside = f'cell ("{cell}")' in line
        if inside and re.match(r"^\s*(cell_rise|cell_fall) \(", line):
            table = True
        if table and "values (" in line or (table and line.strip().startswith('"')):
            line = re.sub(r"-?\d+\.?\d*(?:e-?\d+)?", lambda m: f"{float(m.group()) * factor:.6g}", line)
            if line.rstrip().endswith(");"):
                table = False
        out.append(line)
    target.write_text("\n".join(out) + "\n")
    return target


@pytest.mark.flow
def test_library_with_scaled_cell_fails_the_gate(tmp_path):
    # R30: the factor is sized from nand3b_1's share of each edge's path, so
    # that OpenSTA's arrival moves by at least 15%
    path, corner = nand3b_path(), CORNERS["tt"]
    rows = replay.run_path(corner, path, BUILD_LIB / "tt.lib", tmp_path / "plain")
    assert all(row.passed for row in rows)
    shares = [next(stage.delay_ns for stage in row.stages if stage.instance == "s3") / row.sta_ns for row in rows]
    factor = 1.0 + 1.1 * 0.15 / min(shares)
    library = scaled_library(BUILD_LIB / "tt.lib", tmp_path / "tt.lib", NAND3B, factor)

    scaled = replay.run_path(corner, path, library, tmp_path / "scaled")
    for before, after in zip(rows, scaled):
        assert after.sta_ns / before.sta_ns - 1.0 >= 0.15
        assert after.spice_ns == pytest.approx(before.spice_ns, abs=1e-6)
        assert after.passed is False


@pytest.mark.flow
def test_tables_scaled_by_1_3_move_the_path_too_little(tmp_path):
    # the review's first form of the test: nand3b_1's delay tables scaled by
    # 1.3 move the path by 9.4% and 6.3%, and the replays stay within the gate
    path, corner = nand3b_path(), CORNERS["tt"]
    library = scaled_library(BUILD_LIB / "tt.lib", tmp_path / "tt.lib", NAND3B, 1.3)
    text = library.read_text()
    plain = replay.run_path(corner, path, BUILD_LIB / "tt.lib", tmp_path / "plain")
    scaled = replay.run_path(corner, path, library, tmp_path / "scaled")
    moved = [after.sta_ns / before.sta_ns - 1.0 for before, after in zip(plain, scaled)]
    assert "cell_rise" in text and max(moved) < 0.10
    assert all(row.passed for row in scaled)


def edited_replay(corner, tmp_path, drop):
    """Replayed rise delay of the nand3b_1 path with one line of the edited deck taken out."""
    path = nand3b_path()
    timing, decks = replay.run_sta(BUILD_LIB / f"{corner.name}.lib", path, tmp_path, corner.process)
    library = replay.liberty.read(BUILD_LIB / f"{corner.name}.lib")
    deck = replay.edit_deck(decks["rise"].read_text(), decks["rise"],
                            replay.netlists_of(corner, sorted(set(path.stages))), corner.temp, corner.vdd,
                            timing.load_pf, timing.arrival_ns["rise"],
                            timing.slew_ns / replay.slew_span(library, BUILD_LIB / f"{corner.name}.lib"))
    kept = [line for line in deck.text.splitlines() if not line.startswith(drop)]
    assert len(kept) == len(deck.text.splitlines()) - 1
    full = replay.replay(deck, tmp_path / "full", corner.process)
    cut = replay.replay(dataclasses.replace(deck, text="\n".join(kept) + "\n"), tmp_path / "cut",
                        corner.process)
    return timing.arrival_ns["rise"], full, cut


@pytest.mark.flow
def test_replay_without_the_output_load_misses(tmp_path):
    # R29: 272 ps without the load against OpenSTA's 321 ps
    arrival, full, cut = edited_replay(CORNERS["tt"], tmp_path, "cpath_load")
    assert replay.judge(arrival, full)[1] and not replay.judge(arrival, cut)[1]
    assert cut < 0.9 * arrival


@pytest.mark.flow
def test_replay_without_the_temperature_runs_at_27_degrees(tmp_path):
    # R29: at ss the deck without .temp runs at 27 C, not at the corner's
    corner = CORNERS["ss"]
    assert corner.temp != 27
    arrival, full, cut = edited_replay(corner, tmp_path, ".temp")
    assert abs(cut / arrival - 1.0) > 2 * abs(full / arrival - 1.0)
    assert abs(cut - full) > 0.01


@pytest.mark.flow
def test_net_resistors_as_written_stop_the_ebufn_8_fall_path(tmp_path, monkeypatch):
    # R29: with the deck's own 1e-4 ohm the ss fall replay stops with
    # "Timestep too small"; at 1 ohm it runs and passes
    corner, path = CORNERS["ss"], replay.read_design(DESIGNS / "path_ci.v")["path_ebufn_8"]
    rows = replay.run_path(corner, path, BUILD_LIB / "ss.lib", tmp_path / "raised")
    assert all(row.passed for row in rows)
    monkeypatch.setattr(replay, "NET_OHMS", 1e-5)
    with pytest.raises(SnagError, match="ngspice exited with 1: .*fall/replay.log"):
        replay.run_path(corner, path, BUILD_LIB / "ss.lib", tmp_path / "written")
    assert "Timestep too small" in (tmp_path / "written" / "fall" / "replay.log").read_text()


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

RUN = "# written by python3 -m snag path at commit abc1234, design tests/cases/designs/path_ci.v, limit 10%\n"


def results_files(tmp_path, errors):
    """paths.csv and stages.csv of the CI paths at tt and tt_10y, with the given error per (path, edge)."""
    rows, stages = [], []
    for corner, scale in (("tt", 1.0), ("tt_10y", 1.1)):
        for module in ("path_nand3b_1", "path_ebufn_8"):
            for edge in ("rise", "fall"):
                sta = 300.0 * scale
                error = errors.get((module, edge), 0.0) if corner == "tt" else 0.0
                spice = sta * (1.0 + error / 100.0)
                rows.append(f"{corner},{module},x,{edge},{edge},{sta:.3f},{spice:.3f},{error:.3f},pass")
                stages.append(f"{corner},{module},{edge},s3,{NAND3B},A_N,Y,fall,fall,{sta:.3f}")
    results, stage_file = tmp_path / "paths.csv", tmp_path / "stages.csv"
    results.write_text(RUN + ",".join(replay.RESULT_COLUMNS) + "\n" + "\n".join(rows) + "\n")
    stage_file.write_text(RUN + ",".join(replay.STAGE_COLUMNS) + "\n" + "\n".join(stages) + "\n")
    findings = tmp_path / "findings.csv"
    findings.write_text(FINDINGS_HEAD + f"{NAND3B},A_N,Y,combinational,,fall,tt_10y,40,10\n")
    report = tmp_path / "path.md"
    report.write_text("# Path replay\n\n## 1. CI sample\n\nold\n\n## 2. Whole library\n\nkept\n")
    libraries = tmp_path / "lib"
    libraries.mkdir()
    for corner in ("tt", "tt_10y"):
        (libraries / f"{corner}.lib").write_text("library (x) {}\n")
    return dict(results=results, stages_path=stage_file, findings_path=findings, md_path=report,
                csv_path=tmp_path / "path.csv", lib_folder=libraries)


@pytest.fixture
def libraries(monkeypatch):
    """Libraries of the report tests, each holding the CI cells unless a test takes one out."""
    held = {"tt": set(CI_CELLS), "tt_10y": set(CI_CELLS)}
    monkeypatch.setattr(replay.liberty, "read", lambda path: Library(held[Path(path).stem]))
    monkeypatch.setattr(replay, "read_pending", lambda: [])
    return held


@pytest.mark.parametrize("first, second", [(-3.0, 2.0), (2.0, -3.0)])
def test_report_gives_the_worst_error_of_a_corner_in_either_order(tmp_path, libraries, first, second):
    files = results_files(tmp_path, {("path_nand3b_1", "rise"): first, ("path_ebufn_8", "fall"): second})
    replay.report(CI_CELLS, CORNERS, ["tt", "tt_10y"], **files)
    text = files["md_path"].read_text()
    worst = "path_nand3b_1 | rise" if first == -3.0 else "path_ebufn_8  | fall"
    assert re.search(rf"\| tt +\| 4 +\| -3.00 +\| {re.escape(worst)}", text)
    assert "kept" in text and "old" not in text
    assert "No replay misses the gate." in text


def test_report_slowdown_and_derate(tmp_path, libraries):
    files = results_files(tmp_path, {})
    rows = replay.report(CI_CELLS, CORNERS, ["tt", "tt_10y"], **files)
    assert len(rows) == 4
    row = dict(zip(replay.REPORT_COLUMNS, rows[0]))
    assert (row["corner"], row["fresh_corner"]) == ("tt_10y", "tt")
    assert float(row["sta_slowdown_ps"]) == pytest.approx(30.0)
    assert float(row["spice_slowdown_pct"]) == pytest.approx(10.0)
    assert row["derate_covers"] == "no"
    assert (row["findings_worst_sum_ps"], row["findings_median_sum_ps"]) == ("40.000", "10.000")


def test_report_lists_every_miss(tmp_path, libraries):
    files = results_files(tmp_path, {})
    text = files["results"].read_text()
    for old in ("tt,path_nand3b_1,x,rise,rise,300.000,300.000,0.000,pass",
                "tt,path_ebufn_8,x,fall,fall,300.000,300.000,0.000,pass"):
        assert old in text
        text = text.replace(old, old.replace(",300.000,0.000,pass", ",269.700,-10.100,miss"))
    files["results"].write_text(text)
    replay.report(CI_CELLS, CORNERS, ["tt", "tt_10y"], **files)
    assert ("Replays that miss the gate: path_nand3b_1 rise at tt (-10.10%), path_ebufn_8 fall at tt (-10.10%)."
            in files["md_path"].read_text())


def test_report_with_a_replay_missing_fails(tmp_path, libraries):
    files = results_files(tmp_path, {})
    lines = files["results"].read_text().splitlines()
    files["results"].write_text("\n".join(line for line in lines if not line.startswith("tt_10y,path_ebufn_8,x,fall"))
                                + "\n")
    with pytest.raises(SnagError, match="no replay of path_ebufn_8 fall tt_10y"):
        replay.report(CI_CELLS, CORNERS, ["tt", "tt_10y"], **files)


def test_report_leaves_out_the_path_of_a_cell_on_its_row(tmp_path, libraries, monkeypatch):
    files = results_files(tmp_path, {})
    lines = files["results"].read_text().splitlines()
    files["results"].write_text("\n".join(line for line in lines if not line.startswith("tt_10y,path_ebufn_8"))
                                + "\n")
    libraries["tt_10y"].discard(EBUFN)
    with pytest.raises(SnagError, match="tt_10y.lib: no cell sky130_fd_sc_hd__ebufn_8, and no row"):
        replay.report(CI_CELLS, CORNERS, ["tt", "tt_10y"], **files)

    key = f"ci:liberty:{EBUFN}/tt_10y/present"
    monkeypatch.setattr(replay, "read_pending", lambda: [(5, key, "misses at tt_10y")])
    rows = replay.report(CI_CELLS, CORNERS, ["tt", "tt_10y"], **files)
    assert [row[1] for row in rows] == ["path_nand3b_1", "path_nand3b_1"]
    assert f"- tt_10y: path path_ebufn_8 left out with its cell, {key}" in files["md_path"].read_text()


@pytest.mark.parametrize("old, new, message", [
    (",300.000,", ",3O0.000,", "sta_ps '3O0.000' is not a number"),
    ("tt,path_nand3b_1,x,rise", "tt,path_nand3b_1,rise", "fields, expected 9"),
    ("# written by python3 -m snag path", "# written by hand", "not a file written by snag path"),
])
def test_garbled_results_fail(tmp_path, libraries, old, new, message):
    files = results_files(tmp_path, {})
    text = files["results"].read_text()
    assert old in text
    files["results"].write_text(text.replace(old, new, 1))
    with pytest.raises(SnagError, match=message):
        replay.report(CI_CELLS, CORNERS, ["tt", "tt_10y"], **files)
