# ---------------------------------------------------------------------------
# test_grade.py  grading of aged against fresh Liberty tables
# ---------------------------------------------------------------------------
import csv
import re
import shutil
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from snag import cli, config, dcalc, grade, liberty
from snag import path as replay
from snag.config import SnagError
from snag.spice import parse_subckts

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "grade"
NETLISTS = ROOT / "tests" / "cases" / "netlists"
CORNERS = config.load_corners(ROOT / "signoff" / "snag.limits.toml")
TT, TT_10Y = CORNERS["tt"], CORNERS["tt_10y"]
PREFIX = "sky130_fd_sc_hd__"
CELLS = [PREFIX + name for name in ("inv_1", "nand2_1", "buf_1", "nand3b_1", "ebufn_8")]
NON_UNATE = [PREFIX + "mux2i_1", PREFIX + "fa_1"]


def folders(tmp_path, aged="tt_10y.lib", fresh="tt.lib", rows=""):
    """Library, netlist and pending folders of one case under tmp_path."""
    lib = tmp_path / "build" / "lib"
    lib.mkdir(parents=True, exist_ok=True)
    for source, name in ((fresh, "tt.lib"), (aged, "tt_10y.lib")):
        if source:
            shutil.copy(CASES / source, lib / name)
    netlists = tmp_path / "build" / "netlists" / "tt"
    netlists.mkdir(parents=True, exist_ok=True)
    for path in NETLISTS.glob("*.spice"):
        shutil.copy(path, netlists / path.name)
    pending = tmp_path / "signoff" / "pending"
    pending.parent.mkdir(parents=True, exist_ok=True)
    pending.write_text("# rows of the test\n" + rows)
    return {"lib_folder": lib, "netlists": netlists.parent, "pending": pending}


def run(tmp_path, cells=CELLS, derate=grade.DERATE, delays=None, **case):
    return grade.grade(cells, [TT_10Y], CORNERS, derate, delays, **folders(tmp_path, **case))


def row_of(findings, cell, arc, edge):
    found = [row for row in findings.rows if row.cell == PREFIX + cell and row.arc == arc and row.edge == edge]
    assert len(found) == 1, (cell, arc, edge)
    return found[0]


# ---------------------------------------------------------------------------
# Figures of one table pair
# ---------------------------------------------------------------------------

SLEWS, LOADS = [0.01, 1.5], [0.0005, 0.05]


@pytest.mark.parametrize("fresh_ps, has_percent", [(10.0, True), (9.999, False), (0.5, False), (-121.0, False)])
def test_percentage_only_from_ten_ps(fresh_ps, has_percent):
    assert (grade.percent(1.0, fresh_ps) is not None) is has_percent


@pytest.mark.parametrize("swap", [False, True])
def test_worst_change_in_both_orders(swap):
    fresh = [[0.100, 0.200], [0.300, 0.400]]
    aged = [[0.101, 0.208], [0.303, 0.404]]
    if swap:
        fresh, aged = [row[::-1] for row in fresh[::-1]], [row[::-1] for row in aged[::-1]]
    found = grade.figures(fresh, aged, SLEWS, LOADS)
    point = (1.5, 0.0005) if swap else (0.01, 0.05)
    assert found.worst_ps == pytest.approx(8.0)
    assert found.worst_point == point
    assert found.worst_pct == pytest.approx(4.0)
    assert found.top_pct == pytest.approx(4.0)
    assert found.top_point == point


@pytest.mark.parametrize("swap", [False, True])
def test_worst_percentage_apart_from_worst_change(swap):
    # 3 ps on 20 ps is the worst share, 6 ps on 300 ps the worst change
    fresh = [[0.020, 0.300]]
    aged = [[0.023, 0.306]]
    slews, loads = [0.01], [0.0005, 0.05]
    if swap:
        fresh, aged, loads = [fresh[0][::-1]], [aged[0][::-1]], [0.05, 0.0005]
    found = grade.figures(fresh, aged, slews, loads)
    assert found.worst_ps == pytest.approx(6.0)
    assert found.worst_point == (0.01, 0.05)
    assert found.worst_pct == pytest.approx(2.0)
    assert found.top_pct == pytest.approx(15.0)
    assert found.top_point == (0.01, 0.0005)


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0], [2, 0, 3, 1]])
def test_median_of_even_and_odd_counts_in_any_order(order):
    deltas = [1.0, 2.0, 4.0, 9.0]
    fresh = [[0.1] * 4]
    aged = [[0.1 + deltas[k] / 1000 for k in order]]
    found = grade.figures(fresh, aged, [0.01], [1.0, 2.0, 3.0, 4.0])
    assert found.median_ps == pytest.approx(3.0)
    assert found.median_pct == pytest.approx(3.0)
    odd = grade.figures([[0.1] * 3], [[0.1 + deltas[k] / 1000 for k in order if k < 3]], [0.01], [1.0, 2.0, 3.0])
    assert odd.median_ps == pytest.approx(2.0)


def test_median_percentage_skips_small_fresh_values():
    found = grade.figures([[0.0005, 0.1, 0.2]], [[0.0105, 0.101, 0.206]], [0.01], [1.0, 2.0, 3.0])
    assert found.median_ps == pytest.approx(6.0)
    assert found.median_pct == pytest.approx(2.0)
    none = grade.figures([[0.0005]], [[0.0015]], [0.01], [1.0])
    assert none.top_pct is None and none.top_point is None and none.median_pct is None


@pytest.mark.parametrize("swap", [False, True])
def test_margin_in_both_orders(swap):
    fresh = [[0.100, 0.200]]
    aged = [[0.110, 0.212]]
    if swap:
        fresh, aged = [fresh[0][::-1]], [aged[0][::-1]]
    excess, point = grade.margin(fresh, aged, [0.01], LOADS[::-1] if swap else LOADS, 0.05)
    assert excess == pytest.approx(5.0)
    assert point == (0.01, 0.0005)


def test_negative_delay_is_scaled_by_the_derate():
    # (1 + D)·fresh of −121 ps is −127.05 ps: −130 ps is covered, −125 ps is not
    assert grade.margin([[-0.121]], [[-0.130]], [1.5], [0.0005], 0.05)[0] == pytest.approx(-2.95)
    assert grade.margin([[-0.121]], [[-0.125]], [1.5], [0.0005], 0.05)[0] == pytest.approx(2.05)


@pytest.mark.parametrize("past, expected", [(1e-9, grade.NOT_COVERED), (-1e-9, grade.COVERED)])
def test_verdict_just_past_the_noise(past, expected):
    assert grade.verdict(grade.NOISE_PS + past, wired=False) == expected
    assert grade.verdict(grade.NOISE_PS + past, wired=True) == (
        grade.NOT_COVERED if expected == grade.NOT_COVERED else grade.OPEN_WIRED)


def test_sort_order_in_both_orders():
    def row(top_pct, worst_ps):
        return SimpleNamespace(order=grade.Row.order.fget(SimpleNamespace(
            delay=SimpleNamespace(top_pct=top_pct, worst_ps=worst_ps))))
    rows = [row(None, 50.0), row(2.0, 1.0), row(None, 80.0), row(9.0, 0.5)]
    for ordered in (rows, rows[::-1]):
        keys = sorted(r.order for r in ordered)
        assert keys == [(0, -9.0, -0.5), (0, -2.0, -1.0), (1, -80.0, 0.0), (1, -50.0, 0.0)]


# ---------------------------------------------------------------------------
# Library pairs
# ---------------------------------------------------------------------------

def test_negative_fresh_delay_getting_more_negative_is_covered(tmp_path):
    fall = row_of(run(tmp_path), "inv_1", "A to Y", "fall")
    assert fall.verdict == grade.COVERED
    assert fall.margin_ps == pytest.approx(-0.5)
    assert fall.delay.median_ps == pytest.approx(0.0)


def test_half_ps_fresh_delay_has_no_percentage(tmp_path):
    rise = row_of(run(tmp_path), "inv_1", "A to Y", "rise")
    assert rise.delay.worst_ps == pytest.approx(3.0)
    assert rise.delay.worst_point == (0.01, 0.0005)
    assert rise.delay.worst_pct is None
    assert rise.delay.top_pct == pytest.approx(100 / 30)
    assert rise.delay.top_point == (0.01, 0.05)
    assert rise.delay.median_ps == pytest.approx(1.0)
    assert rise.delay.median_pct == pytest.approx(1.0)
    assert rise.slew.worst_ps == pytest.approx(3.0)
    assert rise.slew.worst_pct == pytest.approx(7.5)
    assert rise.verdict == grade.NOT_COVERED
    assert rise.margin_ps == pytest.approx(2.975)


def test_just_past_the_noise_on_each_side(tmp_path):
    findings = run(tmp_path)
    under = row_of(findings, "nand2_1", "A to Y", "rise")
    over = row_of(findings, "nand2_1", "B to Y", "rise")
    assert under.verdict == grade.COVERED
    assert under.margin_ps == pytest.approx(0.19)
    assert over.verdict == grade.NOT_COVERED
    assert over.margin_ps == pytest.approx(0.21)
    assert over.margin_point == (0.01, 0.0005)


def test_every_group_and_edge_is_graded(tmp_path):
    findings = run(tmp_path)
    arcs = {(row.cell[len(PREFIX):], row.arc, row.edge) for row in findings.rows}
    expected = {("inv_1", "A to Y"), ("nand2_1", "A to Y"), ("nand2_1", "B to Y"), ("buf_1", "A to X"),
                ("nand3b_1", "A_N to Y"), ("nand3b_1", "B to Y"), ("nand3b_1", "C to Y"),
                ("ebufn_8", "A to Z"), ("ebufn_8", "TE_B to Z enable"), ("ebufn_8", "TE_B to Z disable")}
    assert arcs == {(cell, arc, edge) for cell, arc in expected for edge in ("rise", "fall")}
    assert all(row.corner == "tt_10y" and row.fresh == "tt" and row.scheme == "cdm" for row in findings.rows)
    assert all(row.life_years == pytest.approx(10.0) for row in findings.rows)
    keys = [row.order for row in findings.rows]
    assert keys == sorted(keys)


def test_three_state_loads_compared_as_external_load(tmp_path):
    findings = run(tmp_path)
    data = row_of(findings, "ebufn_8", "A to Z", "rise")
    assert data.external
    assert data.delay.worst_ps == pytest.approx(10.0)
    assert data.delay.top_point == (0.01, 0.0005)
    assert data.slew.worst_ps == pytest.approx(2.0)
    enable = row_of(findings, "ebufn_8", "TE_B to Z enable", "rise")
    assert enable.delay.worst_ps == pytest.approx(20.0)
    assert enable.verdict == grade.NOT_COVERED
    disable = row_of(findings, "ebufn_8", "TE_B to Z disable", "fall")
    assert disable.slew is None
    assert disable.verdict == grade.OPEN_WIRED


@pytest.mark.parametrize("aged, cell, arc, table", [
    ("tt_10y_index_1.lib", "inv_1", "A to Y", "cell_rise index_1"),
    ("tt_10y_index_2.lib", "nand2_1", "B to Y", "cell_fall index_2"),
    ("tt_10y_external.lib", "ebufn_8", "TE_B to Z enable", "cell_rise external loads"),
])
def test_different_indices_are_refused(tmp_path, aged, cell, arc, table):
    with pytest.raises(SnagError) as err:
        run(tmp_path, aged=aged)
    message = str(err.value)
    name, axis = table.split(" ", 1)
    assert f"{cell} {arc} {name}" in message
    assert axis in message
    assert str(tmp_path / "build" / "lib" / "tt_10y.lib") in message
    assert str(tmp_path / "build" / "lib" / "tt.lib") in message


@pytest.mark.parametrize("fresh, aged, side", [("tt.lib", "tt_10y_no_group.lib", "tt_10y.lib"),
                                               ("tt_10y_no_group.lib", "tt.lib", "tt.lib")])
def test_group_on_one_side_only_fails(tmp_path, fresh, aged, side):
    with pytest.raises(SnagError, match=rf"nand2_1 B to Y.*no such timing group in .*{side}"):
        run(tmp_path, fresh=fresh, aged=aged)


def test_missing_aged_library_fails(tmp_path):
    with pytest.raises(SnagError, match=r"missing Liberty file .*tt_10y\.lib"):
        run(tmp_path, aged=None)


def test_missing_aged_library_on_pending_is_noted(tmp_path):
    rows = "ci:liberty:tt_10y/present  the case leaves the corner out\n"
    with pytest.raises(SnagError, match="no arc was graded"):
        run(tmp_path, aged=None, rows=rows)
    found = liberty.corner_cells(TT_10Y, CELLS, tmp_path / "build" / "lib",
                                 [(2, "ci:liberty:tt_10y/present", "the case leaves the corner out")], "pending")
    assert (found.library, set(found.left_out)) == (None, set(CELLS))
    assert found.notes() == ["corner tt_10y left out, ci:liberty:tt_10y/present on pending:2: "
                             "the case leaves the corner out"]


def test_garbled_table_fails_with_file_and_line(tmp_path):
    with pytest.raises(SnagError, match=r"tt_10y\.lib:20: bad number '0\.O31'"):
        run(tmp_path, aged="tt_10y_garbled.lib")


def edited_aged(tmp_path, old, new):
    """The aged case with one piece of text replaced, as a case name under tmp_path."""
    text = (CASES / "tt_10y.lib").read_text()
    assert old in text
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, 1))
    return path


def test_group_without_related_pin_fails(tmp_path):
    aged = edited_aged(tmp_path, 'related_pin : "A";\n', "")
    with pytest.raises(SnagError, match=r"tt_10y\.lib:13: a timing group of inv_1 pin Y has no related_pin"):
        run(tmp_path, aged=aged)


def test_scalar_transition_on_one_side_fails(tmp_path):
    table = ('rise_transition ("delay_template_2x2") {\n index_1 ("0.01, 1.5");\n index_2 ("0.0121897, 0.0616897");\n'
             ' values ("0.01, 0.01", "0.01, 0.01");\n')
    aged = edited_aged(tmp_path, 'rise_transition ("scalar") {\n                    values ("0.0");\n', table)
    with pytest.raises(SnagError, match=r"ebufn_8 TE_B to Z disable rise_transition is scalar in .*tt\.lib only"):
        run(tmp_path, aged=aged)


def test_cell_left_out_on_pending_is_noted(tmp_path):
    rows = f"ci:liberty:{PREFIX}nand3b_1/tt_10y/present  the case leaves it out\n"
    findings = run(tmp_path, aged="tt_10y_no_nand3b.lib", rows=rows)
    assert not any(row.cell == PREFIX + "nand3b_1" for row in findings.rows)
    assert len(findings.notes) == 1 and findings.notes[0].startswith("nand3b_1 at tt_10y left out")


def test_cell_missing_without_pending_row_fails(tmp_path):
    with pytest.raises(SnagError, match=rf"tt_10y\.lib: no cell {PREFIX}nand3b_1, and no row"):
        run(tmp_path, aged="tt_10y_no_nand3b.lib")


def test_bad_derate_is_refused(tmp_path):
    for derate in (-0.01, 1.0, float("nan")):
        with pytest.raises(SnagError, match="derate"):
            run(tmp_path, derate=derate)


# ---------------------------------------------------------------------------
# Wired view
# ---------------------------------------------------------------------------

# Plain netlists of tests/cases/netlists. Every arc of a two-stage cell passes
# through its first stage: buf_1 a_27_47, nand3b_1 a_53_93 (A_N only), ebufn_8
# a_116_47 (A) and a_301_47 (TE_B), a2bb2o_4 a_415_21 (A1_N, A2_N) and a_193_47
# (every input), fa_1 a_76_199 (every input, before COUT and SUM) and a_995_47
# (before SUM). mux2i_1 S passes through its inverter a_283_205 (X0, X6), and A0
# and A1 drive Y in one stage. o311ai_2 is one stage, and the nodes a_51_297 and
# a_301_297 of its A1-A2-A3 PMOS stack gate nothing.
WIRED = {
    "inv_1":    set(),
    "buf_1":    {("A", "X")},
    "nand2_1":  set(),
    "nand3b_1": {("A_N", "Y")},
    "ebufn_8":  {("A", "Z"), ("TE_B", "Z")},
    "mux2i_1":  {("S", "Y")},
    "a2bb2o_4": {("A1_N", "X"), ("A2_N", "X"), ("B1", "X"), ("B2", "X")},
    "fa_1":     {(pin, output) for pin in ("A", "B", "CIN") for output in ("COUT", "SUM")},
    "o311ai_2": set(),
}


@pytest.mark.parametrize("cell", WIRED)
def test_arcs_that_age_on_an_internal_node(cell):
    assert grade.internal_arcs(PREFIX + cell, NETLISTS / f"{PREFIX}{cell}.spice") == WIRED[cell]


def subckt_of(text):
    return next(iter(parse_subckts(text, "case.spice").values()))


def test_stack_node_and_nmos_only_stages_do_not_count():
    # n1 and n2 are driven by NMOS-only stages, and the PMOS stack node n3 gates nothing
    chain = subckt_of(""".subckt chain A VGND VNB VPB VPWR Y
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 VPWR n2 n3 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 n3 A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
""")
    assert grade.internal_outputs(chain, "A", {"Y"}) == set()
    plain = subckt_of(""".subckt plain A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
""")
    assert grade.internal_outputs(plain, "A", {"Y"}) == set()


def test_pmos_stage_behind_an_nmos_only_stage_counts():
    # n2 is charged by the PMOS X1 and gates the output stage
    chain = subckt_of(""".subckt chain A VGND VNB VPB VPWR Y
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 Y n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
""")
    assert grade.internal_outputs(chain, "A", {"Y"}) == {"Y"}


TWO_OUTPUTS = """.subckt two A B VGND VNB VPB VPWR Y Z
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 Z n1 n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X6 Z n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X7 Z B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
"""


def test_each_output_of_a_pin_is_judged_on_its_own():
    # A drives Y in one stage and Z through the inverter n1; B drives Z in one stage
    two = subckt_of(TWO_OUTPUTS)
    assert grade.internal_outputs(two, "A", {"Y", "Z"}) == {"Z"}
    assert grade.internal_outputs(two, "B", {"Y", "Z"}) == set()


def test_output_that_feeds_another_stage_is_no_internal_node():
    # Y is a pin, so the stage behind it is reached through no internal node
    chain = subckt_of(""".subckt chain A VGND VNB VPB VPWR Y Z
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Z Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 Z Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
""")
    assert grade.internal_outputs(chain, "A", {"Y", "Z"}) == set()


def test_garbled_or_missing_netlist_fails(tmp_path):
    subckt = parse_subckts(".subckt odd A VPWR Y\nX0 Y A sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n",
                           "odd.spice")["odd"]
    with pytest.raises(SnagError, match=r"odd\.spice:2: X0 has 2 nodes"):
        grade.internal_outputs(subckt, "A", {"Y"})
    with pytest.raises(SnagError, match="has no port B"):
        grade.internal_outputs(subckt, "B", {"Y"})
    with pytest.raises(SnagError, match="missing netlist"):
        grade.internal_arcs(PREFIX + "inv_1", tmp_path / "none.spice")
    with pytest.raises(SnagError, match=r"none\.spice: no \.subckt sky130_fd_sc_hd__fa_1"):
        path = tmp_path / "none.spice"
        path.write_text(TWO_OUTPUTS)
        grade.internal_arcs(PREFIX + "fa_1", path)


def test_internal_arc_reads_open_when_plain_passes_and_not_covered_when_it_misses(tmp_path):
    findings = run(tmp_path)
    rise = row_of(findings, "buf_1", "A to X", "rise")
    fall = row_of(findings, "buf_1", "A to X", "fall")
    assert rise.wired and rise.verdict == grade.OPEN_WIRED
    assert fall.wired and fall.verdict == grade.NOT_COVERED
    assert fall.margin_ps == pytest.approx(15.0)
    assert row_of(findings, "nand3b_1", "A_N to Y", "rise").verdict == grade.OPEN_WIRED
    assert row_of(findings, "nand3b_1", "A_N to Y", "fall").verdict == grade.NOT_COVERED
    assert row_of(findings, "nand3b_1", "B to Y", "rise").verdict == grade.COVERED
    assert findings.wired == [("buf_1", "A to X"), ("ebufn_8", "A to Z"), ("ebufn_8", "TE_B to Z"),
                              ("nand3b_1", "A_N to Y")]


# ---------------------------------------------------------------------------
# report_dcalc column
# ---------------------------------------------------------------------------

def stub_delays(findings_rows, fresh_ps, aged_ps, leave_out=None):
    delays = {}
    for row in findings_rows:
        for corner, value in (("tt", fresh_ps), ("tt_10y", aged_ps)):
            key = (corner, row.cell, row.pin, row.output, row.kind, row.sense, row.when, row.edge)
            if key != leave_out:
                delays[key] = SimpleNamespace(delay_ns=value / 1000)
    return delays


def test_dcalc_percentage_from_a_mapping(tmp_path):
    rows = run(tmp_path).rows
    findings = run(tmp_path / "again", delays=stub_delays(rows, 100.0, 112.0))
    assert all(row.dcalc_pct == pytest.approx(12.0) for row in findings.rows)
    small = run(tmp_path / "small", delays=stub_delays(rows, 9.0, 12.0))
    assert all(row.dcalc and row.dcalc_pct is None for row in small.rows)


def test_row_missing_from_dcalc_fails(tmp_path):
    rows = run(tmp_path).rows
    key = ("tt_10y", PREFIX + "ebufn_8", "TE_B", "Z", "three_state_disable", "positive_unate", None, "fall")
    with pytest.raises(SnagError, match="report_dcalc gives no fall delay of ebufn_8 TE_B to Z disable at tt_10y"):
        run(tmp_path / "again", delays=stub_delays(rows, 100.0, 112.0, leave_out=key))


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def command_folder(tmp_path, monkeypatch, rows="plan:dcalc  report_dcalc is not built\n"):
    folders(tmp_path, rows=rows)
    shutil.copy(ROOT / "signoff" / "snag.limits.toml", tmp_path / "signoff" / "snag.limits.toml")
    shutil.copytree(ROOT / "tests" / "cases" / "designs", tmp_path / "tests" / "cases" / "designs")
    monkeypatch.chdir(tmp_path)


def dcalc_module(fresh_ps=100.0, aged_ps=104.0, designs=None):
    """report_dcalc delays of every delay table of the case library, one value per corner."""
    library = liberty.read(CASES / "tt.lib")

    def delays(cells, corners, lib_folder, rows=(), design=dcalc.DESIGN):
        assert [corner.name for corner in corners] == ["tt", "tt_10y"]
        if designs is not None:
            designs.append(design)
        found = {}
        for cell in cells:
            for timing in grade.cell_timings(library.group("cell", cell), cell, CASES / "tt.lib").values():
                for edge in grade.EDGES:
                    arc = (timing.pin, timing.output, timing.kind, timing.sense, timing.when, edge)
                    found[("tt", cell) + arc] = SimpleNamespace(delay_ns=fresh_ps / 1000)
                    found[("tt_10y", cell) + arc] = SimpleNamespace(delay_ns=aged_ps / 1000)
        return found
    return SimpleNamespace(delays=delays)


@pytest.mark.parametrize("derate, strict, code", [("0.2", False, 0), ("0.05", False, 0), ("0.05", True, 1),
                                                  ("0.2", True, 1)])
def test_strict_exit_codes(tmp_path, monkeypatch, derate, strict, code):
    # inv_1 and buf_1 come with nand2_1; buf_1 A to X is open (wired view) at best
    command_folder(tmp_path, monkeypatch)
    monkeypatch.setattr(dcalc, "delays", dcalc_module().delays)
    argv = ["grade", "--cells", "nand2_1", "--corners", "tt,tt_10y", "--derate", derate]
    argv += ["--strict"] if strict else []
    assert cli.main(argv) == code


@pytest.mark.parametrize("verdicts, code", [([grade.COVERED] * 2, 0),
                                            ([grade.COVERED, grade.NOT_COVERED], 1),
                                            ([grade.OPEN_WIRED, grade.COVERED], 1)])
def test_strict_exits_1_on_any_row_not_covered(tmp_path, monkeypatch, verdicts, code):
    command_folder(tmp_path, monkeypatch)
    monkeypatch.setattr(dcalc, "delays", dcalc_module().delays)
    rows = [SimpleNamespace(verdict=verdict) for verdict in verdicts]
    monkeypatch.setattr(grade, "build", lambda *args, **kwargs: grade.Findings(rows=rows))
    assert cli.main(["grade", "--cells", "nand2_1", "--corners", "tt_10y", "--strict"]) == code
    assert cli.main(["grade", "--cells", "nand2_1", "--corners", "tt_10y"]) == 0


@pytest.mark.parametrize("derate, refused", [("-0.01", True), ("0", False), ("0.99", False), ("1.0", True),
                                             ("-1", True), ("nan", True)])
def test_derate_is_refused_before_anything_else(tmp_path, monkeypatch, capsys, derate, refused):
    # below 0 or from 1 up is refused in a folder that holds nothing else to
    # fail on, so no other error can come first
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(dcalc, "delays", lambda *args, **kwargs: pytest.fail("report_dcalc ran"))
    code = cli.main(["grade", "--cells", "nand3b_1", "--corners", "tt_10y", "--derate", derate])
    assert code == 1
    error = capsys.readouterr().err
    assert ("must be at least 0 and below 1" in error) is refused
    if not refused:
        assert "missing specification file" in error


@pytest.mark.parametrize("derate", ["0", "0.99"])
def test_derate_at_the_limits_grades(tmp_path, monkeypatch, derate):
    command_folder(tmp_path, monkeypatch)
    monkeypatch.setattr(dcalc, "delays", dcalc_module().delays)
    assert cli.main(["grade", "--cells", "nand2_1", "--corners", "tt_10y", "--derate", derate]) == 0
    assert f"derate {float(derate):g}," in (tmp_path / "reports" / "findings.csv").read_text().splitlines()[0]


def test_command_writes_findings(tmp_path, monkeypatch, capsys):
    command_folder(tmp_path, monkeypatch)
    monkeypatch.setattr(dcalc, "delays", dcalc_module().delays)
    assert cli.main(["grade", "--cells", "nand2_1,buf_1", "--corners", "tt_10y"]) == 0
    output = capsys.readouterr()
    printed = output.out.splitlines()
    assert printed[0].split()[:3] == ["cell", "arc", "edge"]
    assert len(printed) == 1 + 8
    assert ("snag: --cells nand2_1,buf_1 gets the support cells inv_1 added, because every written library "
            "holds them") in output.err

    lines = (tmp_path / "reports" / "findings.csv").read_text().splitlines()
    assert lines[0].startswith("# written by python3 -m snag grade at commit ")
    table = list(csv.DictReader(lines[1:]))
    assert len(table) == 8
    assert {row["scheme"] for row in table} == {"cdm"} and {row["life_years"] for row in table} == {"10"}
    assert all(row["dcalc_pct"] == "4.000" for row in table)
    assert [row["verdict"] for row in table if row["arc"] == "B to Y" and row["edge"] == "rise"] == ["not covered"]

    text = (tmp_path / "reports" / "findings.md").read_text()
    for heading in ("# Ageing findings", "## 1. Rule", "## 2. Findings", "## 3. Notes", "ε = 0.2 ps", "D = 0.05"):
        assert heading in text
    assert "- buf_1 A to X" in text
    assert (tmp_path / "reports" / "findings.png").read_bytes()[:4] == b"\x89PNG"


def test_command_needs_an_aged_corner(tmp_path, monkeypatch, capsys):
    command_folder(tmp_path, monkeypatch)
    assert cli.main(["grade", "--corners", "tt"]) == 1
    assert "no aged corner among tt" in capsys.readouterr().err


@pytest.mark.parametrize("argv, graded", [(["run"], True), (["run", "--no-grade"], False)])
def test_run_ends_by_grading_unless_told_not_to(monkeypatch, argv, graded):
    called = []
    for name in ("step_netlists", "step_vth", "step_law", "step_age", "step_characterize", "step_liberty"):
        monkeypatch.setattr(cli, name, lambda args: None)
    monkeypatch.setattr(cli, "step_grade", lambda args: called.append(args) or 0)
    assert cli.main(argv) == 0
    assert bool(called) is graded


def test_run_on_fresh_corners_only_grades_nothing(monkeypatch, capsys):
    called = []
    for name in ("step_netlists", "step_vth", "step_law", "step_age", "step_characterize", "step_liberty"):
        monkeypatch.setattr(cli, name, lambda args: None)
    monkeypatch.setattr(cli, "step_grade", lambda args: called.append(args) or 0)
    assert cli.main(["run", "--corners", "tt,ss"]) == 0
    assert not called
    assert "no aged corner selected" in capsys.readouterr().out


# ---------------------------------------------------------------------------
# Non-unate arcs
# ---------------------------------------------------------------------------

MUX_POSITIVE = "S to Y when A0&!A1"
MUX_NEGATIVE = "S to Y when !A0&A1"
MUX_FAST     = "A0 to Y when !A1&!S"
MUX_SLOW     = "A0 to Y when A1&!S"
SUM_SAME     = "A to SUM when !B&!CIN"
SUM_OTHER    = "A to SUM when !B&CIN"


def test_each_sense_group_is_graded_on_its_own(tmp_path):
    findings = run(tmp_path, cells=NON_UNATE)
    positive = row_of(findings, "mux2i_1", MUX_POSITIVE, "rise")
    negative = row_of(findings, "mux2i_1", MUX_NEGATIVE, "rise")
    assert (positive.sense, positive.when) == ("positive_unate", "A0&!A1")
    assert (negative.sense, negative.when) == ("negative_unate", "!A0&A1")
    assert positive.delay.worst_ps == pytest.approx(24.0)
    assert positive.verdict == grade.NOT_COVERED and positive.margin_ps == pytest.approx(9.0)
    assert negative.delay.worst_ps == pytest.approx(6.0)
    assert negative.verdict == grade.OPEN_WIRED
    same, other = row_of(findings, "fa_1", SUM_SAME, "fall"), row_of(findings, "fa_1", SUM_OTHER, "fall")
    assert same.delay.worst_ps == pytest.approx(8.0) and same.verdict == grade.OPEN_WIRED
    assert other.delay.worst_ps == pytest.approx(40.0) and other.verdict == grade.NOT_COVERED
    assert other.margin_ps == pytest.approx(20.0)
    assert row_of(findings, "fa_1", "A to COUT when !B&CIN", "rise").verdict == grade.OPEN_WIRED
    assert row_of(findings, "mux2i_1", "A1 to Y when A0&S", "rise").verdict == grade.COVERED
    assert findings.wired == [("fa_1", "A to COUT"), ("fa_1", "A to SUM"), ("mux2i_1", "S to Y")]


@pytest.mark.parametrize("aged", ["tt_10y.lib", "tt_10y_reordered.lib"])
def test_same_sense_groups_are_graded_apart(tmp_path, aged):
    # the reordered case lists the A0 groups of mux2i_1 the other way round
    findings = run(tmp_path, cells=NON_UNATE, aged=aged)
    fast, slow = row_of(findings, "mux2i_1", MUX_FAST, "rise"), row_of(findings, "mux2i_1", MUX_SLOW, "rise")
    assert (fast.sense, fast.when, slow.sense, slow.when) == ("negative_unate", "!A1&!S", "negative_unate", "A1&!S")
    assert fast.delay.top_pct == pytest.approx(3.0) and fast.verdict == grade.COVERED
    assert slow.delay.top_pct == pytest.approx(9.0) and slow.verdict == grade.NOT_COVERED
    assert slow.margin_ps == pytest.approx(4.0)
    assert len([row for row in findings.rows if row.cell == PREFIX + "mux2i_1" and row.pin == "A0"]) == 4

    # the summary names the slower group with its condition, whichever row comes first
    for rows in (findings.rows, findings.rows[::-1]):
        lines = {line[0]: line for line in grade.summary(rows)}
        assert lines["mux2i_1"][1:5] == [MUX_SLOW, "rise", "tt_10y", "9.0"]
        assert lines["fa_1"][1:5] == [SUM_OTHER, "fall", "tt_10y", "10.0"]


def test_internal_node_marks_every_group_of_its_arc(tmp_path):
    findings = run(tmp_path, cells=NON_UNATE)
    sum_rows = [row for row in findings.rows if row.cell == PREFIX + "fa_1" and row.output == "SUM"]
    assert len(sum_rows) == 8 and all(row.wired for row in sum_rows)
    verdicts = {(row.when, row.edge): row.verdict for row in sum_rows}
    assert verdicts[("!B&!CIN", "fall")] == grade.OPEN_WIRED
    assert verdicts[("!B&CIN", "fall")] == grade.NOT_COVERED
    assert not any(row.wired for row in findings.rows if row.cell == PREFIX + "mux2i_1" and row.pin == "A0")


def figures_of(findings):
    return {(row.cell, row.arc, row.edge): (row.delay, row.slew, row.margin_ps, row.verdict)
            for row in findings.rows}


def test_groups_in_another_order_give_the_same_rows(tmp_path):
    # the aged case lists the groups of mux2i_1 Y and fa_1 SUM in reverse order
    plain = run(tmp_path / "plain", cells=NON_UNATE)
    reordered = run(tmp_path / "reordered", cells=NON_UNATE, aged="tt_10y_reordered.lib")
    assert figures_of(plain) == figures_of(reordered)
    assert len(plain.rows) == 2 * 12


def test_condition_on_the_other_sense_fails(tmp_path):
    with pytest.raises(SnagError, match=r"tt\.lib:\d+: mux2i_1 S to Y when A0&!A1, positive_unate: no such "
                                        r"timing group in .*tt_10y\.lib"):
        run(tmp_path, cells=NON_UNATE, aged="tt_10y_swapped_when.lib")


@pytest.mark.parametrize("fresh, aged, side", [("tt.lib", "tt_10y_no_sense.lib", "tt_10y.lib"),
                                               ("tt_10y_no_sense.lib", "tt.lib", "tt.lib")])
def test_sense_group_on_one_side_only_fails(tmp_path, fresh, aged, side):
    with pytest.raises(SnagError, match=rf"fa_1 {re.escape(SUM_OTHER)}, negative_unate: no such timing group "
                                        rf"in .*{side}"):
        run(tmp_path, cells=NON_UNATE, fresh=fresh, aged=aged)


def sense_delays(rows, positive_ps, negative_ps, leave_out=None):
    """100 ps fresh, and the given aged delay of each sense."""
    delays = {}
    for row in rows:
        aged = positive_ps if row.sense == "positive_unate" else negative_ps
        for corner, value in (("tt", 100.0), ("tt_10y", aged)):
            key = (corner, row.cell, row.pin, row.output, row.kind, row.sense, row.when, row.edge)
            if key != leave_out:
                delays[key] = SimpleNamespace(delay_ns=value / 1000)
    return delays


@pytest.mark.parametrize("positive_ps, negative_ps", [(108.0, 102.0), (102.0, 108.0)])
def test_dcalc_column_of_each_sense_in_both_orders(tmp_path, positive_ps, negative_ps):
    rows = run(tmp_path, cells=NON_UNATE).rows
    findings = run(tmp_path / "again", cells=NON_UNATE, delays=sense_delays(rows, positive_ps, negative_ps))
    for arc, expected in ((MUX_POSITIVE, positive_ps), (MUX_NEGATIVE, negative_ps), (SUM_SAME, positive_ps),
                          (SUM_OTHER, negative_ps)):
        for edge in ("rise", "fall"):
            cell = "mux2i_1" if arc.startswith("S") else "fa_1"
            assert row_of(findings, cell, arc, edge).dcalc_pct == pytest.approx(expected - 100.0)


def test_sense_missing_from_dcalc_fails(tmp_path):
    rows = run(tmp_path, cells=NON_UNATE).rows
    key = ("tt", PREFIX + "mux2i_1", "S", "Y", "combinational", "negative_unate", "!A0&A1", "rise")
    with pytest.raises(SnagError, match="report_dcalc gives no rise delay of mux2i_1 S to Y when !A0&A1 at tt$"):
        run(tmp_path / "again", cells=NON_UNATE, delays=sense_delays(rows, 108.0, 102.0, leave_out=key))


@pytest.mark.parametrize("fast_ps, slow_ps", [(103.0, 109.0), (109.0, 103.0)])
def test_dcalc_column_of_same_sense_groups_in_both_orders(tmp_path, fast_ps, slow_ps):
    rows = run(tmp_path, cells=NON_UNATE).rows
    delays = sense_delays(rows, 100.0, 100.0)
    for row in rows:
        if row.cell == PREFIX + "mux2i_1" and row.pin == "A0":
            aged = fast_ps if row.when == "!A1&!S" else slow_ps
            delays[("tt_10y", row.cell, row.pin, row.output, row.kind, row.sense, row.when, row.edge)] = \
                SimpleNamespace(delay_ns=aged / 1000)
    findings = run(tmp_path / "again", cells=NON_UNATE, delays=delays)
    for edge in ("rise", "fall"):
        assert row_of(findings, "mux2i_1", MUX_FAST, edge).dcalc_pct == pytest.approx(fast_ps - 100.0)
        assert row_of(findings, "mux2i_1", MUX_SLOW, edge).dcalc_pct == pytest.approx(slow_ps - 100.0)


# ---------------------------------------------------------------------------
# Grading design
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cells, graded", [("nand2_1,buf_1", ["nand2_1", "buf_1", "inv_1"]),
                                           ("nand3b_1,inv_1", ["nand3b_1", "inv_1", "buf_1", "nand2_1"]),
                                           ("mux2i_1,fa_1", ["mux2i_1", "fa_1", "inv_1", "buf_1", "nand2_1"])])
def test_command_grades_its_cells_and_the_support_cells_on_grade_v(tmp_path, monkeypatch, cells, graded):
    command_folder(tmp_path, monkeypatch)
    used, asked = [], []
    stub = dcalc_module(designs=used).delays
    monkeypatch.setattr(dcalc, "delays", lambda cells, *args, **kwargs: asked.append(cells) or stub(
        cells, *args, **kwargs))
    assert cli.main(["grade", "--cells", cells, "--corners", "tt_10y"]) == 0
    assert used == [Path("tests/cases/designs/grade.v")]
    assert asked == [[PREFIX + name for name in graded]]
    text = (tmp_path / "reports" / "findings.md").read_text()
    assert "and edge in grade.v, where each input" in text
    assert "keeps the graded instances of the cells graded there" in text


@pytest.mark.parametrize("cells, asked", [("nand2_1,mux2i_1", []), ("nand2_1,buf_1", ["tt", "tt_10y"])])
def test_command_leaves_out_a_corner_of_the_library(tmp_path, monkeypatch, capsys, cells, asked):
    # A row library:corner:tt leaves tt out of the whole library only, so
    # report_dcalc is not asked for tt or its aged corner there
    command_folder(tmp_path, monkeypatch, rows="library:corner:tt  kit median 30.00% at tt for the library\n")
    names = []

    def delays(cells, corners, lib_folder, rows=(), design=dcalc.DESIGN):
        names.extend(corner.name for corner in corners)
        return dcalc_module().delays(cells, corners, lib_folder, rows, design) if corners else {}
    monkeypatch.setattr(dcalc, "delays", delays)
    code = cli.main(["grade", "--cells", cells, "--corners", "tt_10y"])
    assert names == asked
    if not asked:
        assert code == 1
        assert capsys.readouterr().err.strip().splitlines()[-1] == "snag: error: no arc was graded"
    else:
        assert code == 0


def test_command_fails_on_a_cell_that_grade_v_does_not_grade(tmp_path, monkeypatch, capsys):
    command_folder(tmp_path, monkeypatch)
    design = tmp_path / "tests" / "cases" / "designs" / "grade.v"
    design.write_text(design.read_text().replace(" g_fa_1 ", " x_fa_1 "))
    monkeypatch.setattr(dcalc, "run_sta", lambda *args: pytest.fail("report_dcalc ran"))
    assert cli.main(["grade", "--cells", "nand2_1,fa_1,mux2i_1", "--corners", "tt_10y"]) == 1
    assert capsys.readouterr().err.strip().endswith(f"grade.v places no graded instance of {PREFIX}fa_1")


# ---------------------------------------------------------------------------
# Cells left out, subsets and the CI sample, with OpenSTA
# ---------------------------------------------------------------------------
# tests/cases/dcalc/tt.lib is the tt library of the CI flow. Its aged twin
# has every delay table scaled by 1.04, so every arc grades 4% slower by
# its tables and by report_dcalc on the reduced grade.v.

FLOW_LIB = ROOT / "tests" / "cases" / "dcalc" / "tt.lib"
NAND3B   = PREFIX + "nand3b_1"
EBUFN    = PREFIX + "ebufn_8"
SUPPORT  = [PREFIX + name for name in ("inv_1", "buf_1", "nand2_1")]
AGED_BY  = 1.04


def cut(text, cell):
    """Liberty text without one cell."""
    order = re.findall(r'^    cell \("(\w+)"\)', text, re.MULTILINE)
    start = text.index(f'    cell ("{cell}")')
    after = order.index(cell) + 1
    end = text.index(f'    cell ("{order[after]}")') if after < len(order) else text.rindex("}")
    return text[:start] + text[end:]


def scaled(text, factor):
    """Liberty text with every cell_rise and cell_fall value scaled by factor."""
    out, inside = [], False
    for line in text.splitlines():
        if re.match(r"^\s*(cell_rise|cell_fall) \(", line):
            inside = True
        if inside and ("values (" in line or line.strip().startswith('"')):
            body = line.split("values (", 1) if "values (" in line else ["", line]
            body[1] = re.sub(r"-?\d+\.?\d*(?:e-?\d+)?", lambda m: f"{float(m.group()) * factor:.10g}", body[1])
            line = "values (".join(body) if "values (" in line else body[1]
            if line.rstrip().endswith(");"):
                inside = False
        out.append(line)
    return "\n".join(out) + "\n"


def flow_folder(tmp_path, monkeypatch, rows="", fresh_without=(), aged_without=()):
    """A run folder with the flow's tt library, its aged twin, netlists, designs, scripts and rows."""
    text = FLOW_LIB.read_text()
    fresh, aged = text, scaled(text, AGED_BY)
    for cell in fresh_without:
        fresh = cut(fresh, cell)
    for cell in aged_without:
        aged = cut(aged, cell)
    lib = tmp_path / "build" / "lib"
    lib.mkdir(parents=True)
    (lib / "tt.lib").write_text(fresh)
    (lib / "tt_10y.lib").write_text(aged)
    shutil.copytree(NETLISTS, tmp_path / "build" / "netlists" / "tt")
    shutil.copytree(ROOT / "tests" / "cases" / "designs", tmp_path / "tests" / "cases" / "designs")
    shutil.copytree(ROOT / "sta", tmp_path / "sta")
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "snag.limits.toml", tmp_path / "signoff")
    (tmp_path / "signoff" / "pending").write_text("# rows of the test\n" + rows)
    monkeypatch.chdir(tmp_path)


def findings_table(tmp_path):
    lines = (tmp_path / "reports" / "findings.csv").read_text().splitlines()
    return list(csv.DictReader(lines[1:]))


def graded_instances(tmp_path, corner):
    return sorted(dcalc.placed_cells(tmp_path / "build" / "dcalc" / corner / "grade.v"))


def test_ci_sample_grades_on_grade_v_with_opensta(tmp_path, monkeypatch):
    flow_folder(tmp_path, monkeypatch)
    assert cli.main(["grade", "--cells", "ci", "--corners", "tt_10y"]) == 0
    table = findings_table(tmp_path)
    assert {row["cell"] for row in table} == set(config.CI_CELLS)
    # every arc is 4% slower by its tables and by report_dcalc
    for row in table:
        assert float(row["dcalc_pct"]) == pytest.approx(100 * (AGED_BY - 1), abs=0.01), row["arc"]
    for corner in ("tt", "tt_10y"):
        assert graded_instances(tmp_path, corner) == sorted(config.CI_CELLS)


def test_two_cell_set_grades_what_its_libraries_hold(tmp_path, monkeypatch, capsys):
    # a subset run writes libraries of its cells and the support cells only,
    # and grade_ci.v would place ebufn_8, which they lack
    flow_folder(tmp_path, monkeypatch, fresh_without=[EBUFN], aged_without=[EBUFN])
    assert cli.main(["grade", "--cells", "inv_1,nand3b_1", "--corners", "tt,tt_10y"]) == 0
    assert "gets the support cells buf_1, nand2_1 added" in capsys.readouterr().err
    cells = [PREFIX + "inv_1", NAND3B, PREFIX + "buf_1", PREFIX + "nand2_1"]
    table = findings_table(tmp_path)
    assert {row["cell"] for row in table} == set(cells)
    assert [row for row in table if row["cell"] == NAND3B and row["dcalc_pct"] != "n/a"]
    for corner in ("tt", "tt_10y"):
        assert graded_instances(tmp_path, corner) == sorted(cells)


LEFT_OUT_ROWS = {
    "exact":    f"ci:liberty:{NAND3B}/tt_10y/present  the path of nand3b_1 misses the gate at tt_10y\n",
    "wildcard": f"ci:liberty:{NAND3B}/*/present  nand3b_1 failed to characterise at tt_10y\n",
}


def path_results(tmp_path, kept):
    """paths.csv and stages.csv of snag path at tt and tt_10y, with the paths kept at tt_10y."""
    run = ("# written by python3 -m snag path at commit abc1234, design tests/cases/designs/path_ci.v, "
           "limit 10%\n")
    rows, stages = [], []
    for corner, scale in (("tt", 1.0), ("tt_10y", AGED_BY)):
        for module, cell, pin, output in (("path_nand3b_1", NAND3B, "A_N", "Y"), ("path_ebufn_8", EBUFN, "A", "Z")):
            if corner == "tt_10y" and module not in kept:
                continue
            for edge in ("rise", "fall"):
                sta = 300.0 * scale
                rows.append(f"{corner},{module},{cell},{edge},{edge},{sta:.3f},{sta * 1.01:.3f},1.000,pass")
                stages.append(f"{corner},{module},{edge},s3,{cell},{pin},{output},{edge},{edge},{sta / 5:.3f}")
    folder = tmp_path / "build" / "path"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "paths.csv").write_text(run + ",".join(replay.RESULT_COLUMNS) + "\n" + "\n".join(rows) + "\n")
    (folder / "stages.csv").write_text(run + ",".join(replay.STAGE_COLUMNS) + "\n" + "\n".join(stages) + "\n")
    (tmp_path / "reports" / "path.md").write_text("# Path replay\n\n## 1. CI sample\n\nold\n\n"
                                                  "## 2. Whole library\n\nkept\n")
    return dict(results=folder / "paths.csv", stages_path=folder / "stages.csv",
                findings_path=tmp_path / "reports" / "findings.csv", md_path=tmp_path / "reports" / "path.md",
                csv_path=tmp_path / "reports" / "path.csv")


@pytest.mark.parametrize("kind", LEFT_OUT_ROWS)
def test_graded_cell_left_out_by_each_kind_of_row(tmp_path, monkeypatch, capsys, kind):
    # nand3b_1 is missing from tt_10y on its row; grading, the path step's
    # choice of paths and the reports carry on with the rest
    key = LEFT_OUT_ROWS[kind].split()[0]
    flow_folder(tmp_path, monkeypatch, rows=LEFT_OUT_ROWS[kind], aged_without=[NAND3B])

    # grading, report_dcalc on grade.v without nand3b_1 at tt_10y
    assert cli.main(["grade", "--cells", "ci", "--corners", "tt_10y"]) == 0
    assert f"snag grade: nand3b_1 at tt_10y left out, {key} on signoff/pending:2" in capsys.readouterr().err
    table = findings_table(tmp_path)
    assert {row["cell"] for row in table} == set(config.CI_CELLS) - {NAND3B}
    assert all(float(row["dcalc_pct"]) == pytest.approx(4.0, abs=0.01) for row in table)
    assert graded_instances(tmp_path, "tt_10y") == sorted(set(config.CI_CELLS) - {NAND3B})
    assert graded_instances(tmp_path, "tt") == sorted(config.CI_CELLS)
    text = (tmp_path / "reports" / "findings.md").read_text()
    assert f"- nand3b_1 at tt_10y left out, {key} on signoff/pending:2" in text

    # the path step's choice of paths
    _, paths = replay.choose_design(config.CI_CELLS)
    rows = liberty.read_pending()
    notes = []
    kept = {corner: sorted(path.module for path in replay.corner_paths(CORNERS[corner], config.CI_CELLS, paths,
                                                                       liberty.LIB, rows, notes)[1])
            for corner in ("tt", "tt_10y")}
    assert kept == {"tt": ["path_ebufn_8", "path_nand3b_1"], "tt_10y": ["path_ebufn_8"]}
    assert notes == [f"tt_10y: path path_nand3b_1 left out with its cell, {key}"]

    # the path report beside the findings
    files = path_results(tmp_path, ["path_ebufn_8"])
    written = replay.report(config.CI_CELLS, CORNERS, ["tt", "tt_10y"], **files)
    assert [row[1] for row in written] == ["path_ebufn_8", "path_ebufn_8"]
    assert f"- tt_10y: path path_nand3b_1 left out with its cell, {key}" in files["md_path"].read_text()


def test_graded_cell_held_by_the_library_stays_on_a_wildcard_row(tmp_path, monkeypatch):
    # a wildcard row leaves out only a cell that the library lacks
    flow_folder(tmp_path, monkeypatch, rows=LEFT_OUT_ROWS["wildcard"])
    assert cli.main(["grade", "--cells", "ci", "--corners", "tt_10y"]) == 0
    assert NAND3B in {row["cell"] for row in findings_table(tmp_path)}


def test_graded_cell_held_by_the_library_leaves_on_an_exact_row(tmp_path, monkeypatch):
    flow_folder(tmp_path, monkeypatch, rows=LEFT_OUT_ROWS["exact"])
    assert cli.main(["grade", "--cells", "ci", "--corners", "tt_10y"]) == 0
    assert NAND3B not in {row["cell"] for row in findings_table(tmp_path)}
    assert graded_instances(tmp_path, "tt_10y") == sorted(set(config.CI_CELLS) - {NAND3B})


# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------

def summary_row(cell, top_pct, worst_ps, verdict):
    delay = SimpleNamespace(top_pct=top_pct, worst_ps=worst_ps)
    row = SimpleNamespace(cell=PREFIX + cell, arc="A to Y", edge="rise", corner="tt_10y", delay=delay,
                          verdict=verdict)
    row.order = grade.Row.order.fget(row)
    return row


@pytest.mark.parametrize("reverse", [False, True])
def test_summary_takes_the_worst_row_of_each_cell_in_both_orders(reverse):
    rows = [summary_row("inv_1", 4.0, 2.0, grade.COVERED), summary_row("inv_1", 9.0, 1.0, grade.NOT_COVERED),
            summary_row("inv_1", None, 30.0, grade.COVERED), summary_row("nand2_1", 12.0, 0.5, grade.NOT_COVERED),
            summary_row("nand2_1", 11.9, 50.0, grade.NOT_COVERED)]
    table = grade.summary(rows[::-1] if reverse else rows)
    assert [line[0] for line in table] == ["nand2_1", "inv_1"]
    assert table[0][4:] == ["12.0", "0.50", grade.NOT_COVERED, "2", "2"]
    assert table[1][4:] == ["9.0", "1.00", grade.NOT_COVERED, "3", "1"]


def test_summary_of_rows_without_a_percentage():
    rows = [summary_row("buf_1", None, 3.0, grade.COVERED), summary_row("buf_1", None, 3.5, grade.OPEN_WIRED)]
    for ordered in (rows, rows[::-1]):
        assert grade.summary(ordered) == [["buf_1", "A to Y", "rise", "tt_10y", "", "3.50", grade.OPEN_WIRED,
                                           "2", "0"]]
