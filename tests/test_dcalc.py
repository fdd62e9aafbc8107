# ---------------------------------------------------------------------------
# test_dcalc.py  report_dcalc reader, sta runs and a direct run
# ---------------------------------------------------------------------------
import bisect
import re
import shutil
from pathlib import Path

import pytest

from snag import dcalc, liberty, logic, tristate
from snag.config import CI_CELLS, DEFAULT_CELLS, SnagError, load_corners
from snag.plan import need_netlist
from snag.spice import model_include, run_deck

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "dcalc"
DESIGN  = ROOT / "tests" / "cases" / "designs" / "grade_ci.v"
LIBRARY = ROOT / "tests" / "cases" / "designs" / "grade.v"
INV     = "sky130_fd_sc_hd__inv_1"
NAND3B  = "sky130_fd_sc_hd__nand3b_1"
EBUFN   = "sky130_fd_sc_hd__ebufn_8"
MUX2I   = "sky130_fd_sc_hd__mux2i_1"
FA      = "sky130_fd_sc_hd__fa_1"
NEW     = [cell for cell in DEFAULT_CELLS if cell not in CI_CELLS]
CORNERS = load_corners(ROOT / "signoff" / "snag.limits.toml")
TT      = CORNERS["tt"]

# tt.lib is build/lib/tt.lib of the flow, equal to that of the CI run at
# commit 0c87ba6, and tt.rpt is what `sta -no_init -no_splash -exit
# sta/dcalc.tcl` wrote from it.
CASE_LIB    = CASES / "tt.lib"
CASE_REPORT = CASES / "tt.rpt"

# library.lib holds the cells of tt.lib and project-written tables of the
# other four cells of the default library (write_library.py), and
# library.rpt is what sta/dcalc.tcl wrote from it on grade.v.
LIBRARY_LIB    = CASES / "library.lib"
LIBRARY_REPORT = CASES / "library.rpt"

# Gap allowed between a printed delay and the Liberty table at the printed
# slew and load, which are rounded to 1e-6 ns and 1e-6 pF
TABLE_MATCH_NS = 2e-5


@pytest.fixture(autouse=True)
def repository_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def case_text():
    return CASE_REPORT.read_text()


def case_blocks():
    return dcalc.parse(case_text(), CASE_REPORT)


def collect(blocks, cells=CI_CELLS, library_path=CASE_LIB, design=DESIGN, report=CASE_REPORT):
    return dcalc.collect("tt", cells, liberty.read(library_path), library_path, blocks, report,
                         dcalc.placed_cells(design))


def library_text():
    return LIBRARY_REPORT.read_text()


def library_collect(text=None, cells=DEFAULT_CELLS, library_path=LIBRARY_LIB):
    blocks = dcalc.parse(library_text() if text is None else text, LIBRARY_REPORT)
    return collect(blocks, cells, library_path, LIBRARY, LIBRARY_REPORT)


def lines_of(text):
    return text.splitlines(keepends=True)


def without_lines(text, first, last):
    lines = lines_of(text)
    return "".join(lines[:first - 1] + lines[last:])


def replace_line(text, line_no, new):
    lines = lines_of(text)
    assert lines[line_no - 1].strip(), "the case edits an empty line"
    lines[line_no - 1] = new + "\n" if new is not None else ""
    return "".join(lines)


# ---------------------------------------------------------------------------
# Liberty tables
# ---------------------------------------------------------------------------

def bracket(axis, value):
    k = max(0, min(len(axis) - 2, bisect.bisect_right(axis, value) - 1))
    return k, (value - axis[k]) / (axis[k + 1] - axis[k])


def interpolate(table, slew, load):
    """Bilinear value of a two-axis table, extrapolated from the end intervals."""
    i, s = bracket(table.index_1, slew)
    j, t = bracket(table.index_2, load)
    v = table.values
    return ((1 - s) * (1 - t) * v[i][j] + s * (1 - t) * v[i + 1][j]
            + (1 - s) * t * v[i][j + 1] + s * t * v[i + 1][j + 1])


def timing_groups(library, cell, related, output, kind):
    pin = library.group("cell", cell).group("pin", output)
    return [g for g in pin.groups_of("timing") if g.attributes.get("related_pin") == related
            and g.attributes.get("timing_type", "combinational") == kind]


def timing_group(library, cell, related, output, kind, sense):
    groups = [g for g in timing_groups(library, cell, related, output, kind)
              if g.attributes.get("timing_sense") == sense]
    assert len(groups) == 1
    return groups[0]


def table_misses(library, block):
    """Problems of a block against the Liberty tables of its edge, of the other edge and of the other
    sense's group of the same pins, if there is one."""
    timing = timing_group(library, block.cell, block.related_pin, block.output, block.timing_type, block.sense)
    other = {"rise": "fall", "fall": "rise"}[block.edge]
    delay = block.delay
    problems = []
    for group in timing_groups(library, block.cell, block.related_pin, block.output, block.timing_type):
        if group is not timing:
            value = interpolate(group.group(f"cell_{block.edge}").table, delay.input_slew_ns, delay.load_pf)
            if abs(value - delay.delay_ns) <= TABLE_MATCH_NS:
                problems.append(f"delay {delay.delay_ns} also matches the group at line {group.line}")
    value = interpolate(timing.group(f"cell_{block.edge}").table, delay.input_slew_ns, delay.load_pf)
    if abs(value - delay.delay_ns) > TABLE_MATCH_NS:
        problems.append(f"delay {delay.delay_ns} is not cell_{block.edge} {value:.6f}")
    wrong = interpolate(timing.group(f"cell_{other}").table, delay.input_slew_ns, delay.load_pf)
    if abs(wrong - delay.delay_ns) <= TABLE_MATCH_NS:
        problems.append(f"delay {delay.delay_ns} also matches cell_{other}")
    if block.timing_type == "three_state_disable":
        if delay.slew_ns is not None:
            problems.append(f"disable slew {delay.slew_ns} is not the constant zero")
    else:
        value = interpolate(timing.group(f"{block.edge}_transition").table, delay.input_slew_ns, delay.load_pf)
        if abs(value - delay.slew_ns) > TABLE_MATCH_NS:
            problems.append(f"slew {delay.slew_ns} is not {block.edge}_transition {value:.6f}")
    return problems


# ---------------------------------------------------------------------------
# Saved report
# ---------------------------------------------------------------------------

def test_saved_report_reads():
    found = collect(case_blocks())
    assert len(found) == 20
    rise = found[("tt", INV, "A", "Y", "combinational", "negative_unate", None, "rise")]
    assert (rise.delay_ns, rise.slew_ns, rise.input_slew_ns, rise.load_pf, rise.line) == (
        0.073875, 0.083336, 0.018522, 0.007365, 239)
    assert rise.path == CASE_REPORT
    disable = found[("tt", EBUFN, "TE_B", "Z", "three_state_disable", "positive_unate", None, "fall")]
    assert (disable.delay_ns, disable.slew_ns, disable.load_pf, disable.line) == (0.048496, None, 0.073321, 135)


def test_only_the_cells_asked_for():
    found = collect(case_blocks(), [NAND3B])
    assert sorted({key[2] for key in found}) == ["A_N", "B", "C"]
    assert {key[1] for key in found} == {NAND3B}


@pytest.mark.parametrize("kind, transition, edge", [
    ("combinational", "^", "rise"), ("combinational", "v", "fall"),
    ("three_state_enable", "Z1", "rise"), ("three_state_enable", "Z0", "fall"),
    ("three_state_disable", "0Z", "rise"), ("three_state_disable", "1Z", "fall")])
def test_each_transition_names_its_table(kind, transition, edge):
    library = liberty.read(CASE_LIB)
    blocks = [b for b in case_blocks() if (b.timing_type, b.transition) == (kind, transition)]
    assert blocks and all(b.edge == edge for b in blocks)
    for block in blocks:
        assert table_misses(library, block) == [], f"{block.cell} {block.related_pin} line {block.delay.line}"


def test_table_check_catches_a_swapped_edge():
    library = liberty.read(CASE_LIB)
    for block in case_blocks():
        block.transition = {"^": "v", "v": "^", "Z1": "Z0", "Z0": "Z1", "0Z": "1Z", "1Z": "0Z"}[block.transition]
        assert table_misses(library, block) != [], f"line {block.delay.line}"


@pytest.mark.parametrize("line_no, new, message", [
    (214, "A ^ -> Y Z1", r":214: output transition 'Z1' on a combinational arc"),
    (135, "TE_B ^ -> Z Z0", r":135: output transition 'Z0' on a three_state_disable arc"),
    (159, "TE_B v -> Z 1Z", r":159: output transition '1Z' on a three_state_enable arc"),
    (214, "A ^ -> Y ^^", r":214: output transition '\^\^'"),
    (213, "Arc type: tristate", r":213: unknown arc type 'tristate'"),
])
def test_transition_that_does_not_fit_the_arc_type_fails(line_no, new, message):
    with pytest.raises(SnagError, match=re.escape(str(CASE_REPORT)) + message):
        dcalc.parse(replace_line(case_text(), line_no, new), CASE_REPORT)


# ---------------------------------------------------------------------------
# Garbled and cut reports
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("line_no, new, message", [
    (224, None, r":224: expected 'Delay =', found ''"),
    (224, "Delay = 0.0423O7", r":224: bad number '0.0423O7' in Delay"),
    (224, "Delay = nan", r":224: bad number 'nan' in Delay"),
    (234, "Slew =", r":234: expected 'Slew =', found 'Slew ='"),
    (217, "|       total_output_net_capacitance = 0.00737.8", r":217: bad number '0.00737.8'"),
    (221, "0.041854 | 0.038263", r":221: table row has 1 values, the load index has 2"),
    (220, "0.020458 | 0.030271     0.04049O", r":220: bad number '0.04049O' in a table row"),
    (216, None, r":216: expected input_net_transition, found '|       total_output"),
    (232, None, r":232: expected 'Table value =', found 'PVT scale factor"),
    (211, "Library: snag_sky130_fd_sc_hd__tt", r":211: expected 'Cell:', found 'Library:"),
    (239, "Cell: sky130_fd_sc_hd__inv_1", r":239: expected a transition line 'A \^ -> Y v', found 'Cell:"),
    (210, "Cell: sky130_fd_sc_hd__inv_1", r":210: expected 'Library:', found 'Cell:"),
    (215, "P = 1.000000 V = 1.8x T = 25.000000", r":215: bad number '1.8x' in V"),
    (237, "A v -> Y ^", r":237: expected a row of dots, found 'A v -> Y \^'"),
    (239, "B v -> Y ^", r":239: arc B to Y under the edge line of A to Y"),
    (209, "dcalc g_inv_1/A g_buf_1/Y", r":209: edge from g_inv_1 to another instance g_buf_1"),
    (209, "report g_inv_1/A g_inv_1/Y", r":209: expected a transition line .*, found 'report g_inv_1"),
    (209, None, r":209: a second timing group under the edge line on line 154"),
    (154, None, r":154: a second timing group under the edge line on line 111"),
    (1, "Library: snag_sky130_fd_sc_hd__tt", r":1: expected an edge line"),
    (1, "dcalc g_buf_1/A g_buf_1/X when", r":1: expected an edge line"),
    (1, "dcalc g_buf_1/A g_buf_1/X when B*", r":1: unreadable condition 'B\*' \(function 'B&': expression ends"),
    (1, "dcalc g_buf_1/A g_buf_1/X when (B*!A", r":1: unreadable condition '\(B\*!A' \(function .*missing '\)'"),
    (1, "dcalc g_buf_1/A g_buf_1/X when B*?", r":1: unreadable condition 'B\*\?' \(function 'B&\?': cannot read '\?'"),
    (539, "dcalc end 9", r":539: closing line counts 9 edges, the report holds 10"),
    (539, "dcalc end 11", r":539: closing line counts 11 edges, the report holds 10"),
    (539, "dcalc end ten", r":539: closing line counts ten edges"),
])
def test_garbled_report_fails_with_line(line_no, new, message):
    with pytest.raises(SnagError, match=re.escape(str(CASE_REPORT)) + message):
        dcalc.parse(replace_line(case_text(), line_no, new), CASE_REPORT)


@pytest.mark.parametrize("keep, message", [
    (0, r":1: report cut short, no closing 'dcalc end' line"),
    (231, r":232: report cut short, expected 'Table value ='"),
    (224, r":225: report cut short, expected an empty line after the delay block"),
    (238, r":239: report cut short, no closing 'dcalc end' line"),
    (538, r":539: report cut short, no closing 'dcalc end' line"),
    (153, r":154: report cut short, no closing 'dcalc end' line"),
    (154, r":155: report cut short, expected 'Library:'"),
    (208, r":209: report cut short, no closing 'dcalc end' line"),
    (209, r":210: report cut short, expected 'Library:'"),
    (213, r":214: report cut short, expected a transition line"),
])
def test_cut_report_fails_with_line(keep, message):
    text = "".join(lines_of(case_text())[:keep])
    with pytest.raises(SnagError, match=re.escape(str(CASE_REPORT)) + message):
        dcalc.parse(text, CASE_REPORT)


@pytest.mark.parametrize("tail, line_no", [("A ^ -> Y v\n", 540), ("\n\nA ^ -> Y v\n", 542)])
def test_text_after_the_end_fails(tail, line_no):
    with pytest.raises(SnagError, match=rf"tt.rpt:{line_no}: text after the closing 'dcalc end' line"):
        dcalc.parse(case_text() + tail, CASE_REPORT)


def test_empty_lines_after_the_end_pass():
    assert len(dcalc.parse(case_text() + "\n\n", CASE_REPORT)) == 20


def test_zero_slew_of_a_driven_arc_fails():
    lines = lines_of(case_text())
    # the constant zero slew block of the 0Z arc in place of the slew table of inv_1 A rise
    text = "".join(lines[:250] + lines[127:131] + lines[260:])
    with pytest.raises(SnagError, match=r"tt.rpt:239: constant zero slew on a combinational arc"):
        dcalc.parse(text, CASE_REPORT)


def test_missing_report_fails(tmp_path):
    with pytest.raises(SnagError, match="missing report_dcalc report .*none.rpt"):
        dcalc.read(tmp_path / "none.rpt")


# ---------------------------------------------------------------------------
# Expected arcs
# ---------------------------------------------------------------------------

def test_missing_arc_fails():
    # the 1Z arc of TE_B, from its transition line to the empty line after its dots
    blocks = dcalc.parse(without_lines(case_text(), 135, 153), CASE_REPORT)
    with pytest.raises(SnagError, match=rf"tt.rpt: no report_dcalc arc {EBUFN} TE_B Z three_state_disable "
                                        r"positive_unate fall"):
        collect(blocks)


def test_missing_call_fails():
    # the edge of nand3b_1 C to Y, counted out of the closing line too
    text = without_lines(case_text(), 484, 539) + "dcalc end 9\n"
    blocks = dcalc.parse(text, CASE_REPORT)
    with pytest.raises(SnagError, match=rf"no report_dcalc arc {NAND3B} C Y combinational negative_unate fall; "
                                        rf"{NAND3B} C Y combinational negative_unate rise"):
        collect(blocks)
    assert len(collect(blocks, [INV])) == 2


def test_arc_reported_twice_fails():
    lines = lines_of(case_text())
    text = "".join(lines[:263] + lines[238:263] + lines[263:])
    with pytest.raises(SnagError, match=rf"tt.rpt:264: {INV} A Y combinational negative_unate rise reported "
                                        r"twice, first on line 239"):
        collect(dcalc.parse(text, CASE_REPORT))


def test_arc_without_a_library_table_fails(tmp_path):
    text = CASE_LIB.read_text()
    start = text.index('cell ("sky130_fd_sc_hd__inv_1")')
    head, tail = text[:start], text[start:]
    tail = tail.replace("cell_rise (", "cell_rose (", 1)
    path = tmp_path / "tt.lib"
    path.write_text(head + tail)
    with pytest.raises(SnagError, match=rf"tt.rpt:239: arc {INV} A Y combinational negative_unate rise has no "
                                        r"delay table"):
        collect(case_blocks(), [INV], path)


def test_other_library_name_fails(tmp_path):
    path = tmp_path / "tt.lib"
    path.write_text(CASE_LIB.read_text().replace('library ("snag_sky130_fd_sc_hd__tt")',
                                                 'library ("snag_sky130_fd_sc_hd__ss")'))
    with pytest.raises(SnagError, match="tt.rpt:6: library snag_sky130_fd_sc_hd__tt, not "
                                        "snag_sky130_fd_sc_hd__ss"):
        collect(case_blocks(), CI_CELLS, path)


def test_instance_of_another_cell_fails():
    text = case_text().replace("dcalc g_inv_1/A g_inv_1/Y", "dcalc g_buf_1/A g_buf_1/Y")
    with pytest.raises(SnagError, match=f"tt.rpt:214: instance g_buf_1 holds {INV}, which the design "
                                        "grades as g_inv_1"):
        collect(dcalc.parse(text, CASE_REPORT))


def two_groups(senses, whens=("B", "!B")):
    groups = "".join(f"""            timing () {{
                related_pin : "A";
                timing_sense : "{sense}";
                when : "{when}";
                cell_rise ("t") {{ values ("0.1"); }}
            }}
""" for sense, when in zip(senses, whens))
    text = f'''library ("x") {{
    cell ("c") {{
        pin ("A") {{ direction : "input"; }}
        pin ("B") {{ direction : "input"; }}
        pin ("Y") {{
            direction : "output";
{groups}        }}
    }}
}}
'''
    return liberty.parse(text, "x.lib")


@pytest.mark.parametrize("senses", [("positive_unate", "negative_unate"), ("negative_unate", "negative_unate")])
def test_groups_keep_their_condition(senses):
    arcs = dcalc.library_arcs(two_groups(senses), "c", "x.lib")
    assert arcs == {("A", "Y", "combinational", senses[0], "B", "rise"),
                    ("A", "Y", "combinational", senses[1], "!B", "rise")}


@pytest.mark.parametrize("sense", ["non_unate", None])
def test_group_without_a_single_sense_fails(sense):
    library = two_groups(("positive_unate", sense or "x"))
    if sense is None:
        del library.group("cell", "c").group("pin", "Y").groups_of("timing")[1].attributes["timing_sense"]
    with pytest.raises(SnagError, match=f"x.lib:13: c combinational group from A to Y has timing_sense "
                                        f"{re.escape(repr(sense))}"):
        dcalc.library_arcs(library, "c", "x.lib")


def test_ungraded_timing_type_fails():
    library = liberty.parse('library ("x") {\n cell ("c") {\n  pin ("Y") {\n   timing () {\n'
                            '    related_pin : "A";\n    timing_type : "setup_rising";\n   }\n  }\n }\n}\n',
                            "x.lib")
    with pytest.raises(SnagError, match="x.lib:4: c timing_type setup_rising is not graded"):
        dcalc.library_arcs(library, "c", "x.lib")


# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("printed, when, same", [
    ("(!A2_N*B1)*!B2", "!A2_N&B1&!B2", True),
    ("(!A2_N*B1)*!B2", "!B2&B1&!A2_N", True),
    ("(!A2_N*B1)*!B2", "!A2_N&!B1&!B2", False),
    ("(!A2_N*B1)*!B2", "!A2_N&B1", False),
    ("(!B*CIN)+(B*!CIN)", "(B&!CIN)|(!B&CIN)", True),
    ("(!B*CIN)+(B*!CIN)", "B^CIN", True),
    ("(!B*CIN)+(B*!CIN)", "(!B&!CIN)|(B&CIN)", False),
    ("!(A2_N+B1)", "!A2_N&!B1", True),
])
def test_sta_and_liberty_forms_compare_as_functions(printed, when, same):
    inputs = ["A1_N", "A2_N", "B", "B1", "B2", "CIN"]
    sta = dcalc.truth_table(dcalc.condition_tree(printed), inputs, "printed")
    lib = dcalc.truth_table(logic.parse(when), inputs, "when")
    assert (sta == lib) is same


def test_condition_of_an_unknown_pin_fails():
    with pytest.raises(SnagError, match=r"condition names C, which are not inputs \(A, B\)"):
        dcalc.truth_table(dcalc.condition_tree("A*!C"), ["A", "B"], "condition")


# ---------------------------------------------------------------------------
# Non-unate arcs
# ---------------------------------------------------------------------------
# library.lib holds one group of each sense for fa_1's SUM arcs and mux2i_1's
# S arc, each with a when that covers every state of its sense.

def group_lines(text, cell, related, sense):
    """First and last line (1-based) of one group in a report, its edge line to the empty line after its
    last row of dots."""
    lines = text.splitlines()
    short_name = cell.split("__")[1]
    start = f"dcalc g_{short_name}/{related} g_{short_name}/{ {MUX2I: 'Y', FA: 'SUM'}[cell]}"
    edges = [k for k, line in enumerate(lines) if line.startswith("dcalc ")]
    for first, after in zip(edges, edges[1:]):
        if (lines[first] == start or lines[first].startswith(start + " when ")) and \
                lines[first + 3] == f"Arc sense: {sense}":
            return first + 1, after
    raise AssertionError(f"no {sense} group of {cell} {related}")


def test_library_report_keys_every_group_once():
    found = library_collect()
    library = liberty.read(LIBRARY_LIB)
    expected = {("tt", cell) + arc for cell in DEFAULT_CELLS
                for arc in dcalc.library_arcs(library, cell, LIBRARY_LIB)}
    assert set(found) == expected
    assert len(found) == 64
    assert len(dcalc.parse(library_text(), LIBRARY_REPORT)) == 64


@pytest.mark.parametrize("cell, related, output, when", [
    (MUX2I, "S", "Y", {"positive_unate": "A0&!A1", "negative_unate": "!A0&A1"}),
    (FA, "A", "SUM", {"positive_unate": "(!B&!CIN)|(B&CIN)", "negative_unate": "(!B&CIN)|(B&!CIN)"}),
    (FA, "B", "SUM", {"positive_unate": "(!A&!CIN)|(A&CIN)", "negative_unate": "(!A&CIN)|(A&!CIN)"}),
    (FA, "CIN", "SUM", {"positive_unate": "(!A&!B)|(A&B)", "negative_unate": "(!A&B)|(A&!B)"}),
])
def test_both_groups_of_a_non_unate_arc_are_matched(cell, related, output, when):
    found = library_collect()
    keys = sorted((key[5], key[6], key[7]) for key in found if key[1:4] == (cell, related, output))
    assert keys == sorted((sense, condition, edge) for sense, condition in when.items()
                          for edge in ("rise", "fall"))
    values = {found[key].delay_ns for key in found if key[1:4] == (cell, related, output)}
    assert len(values) == 4


def test_each_group_matches_its_own_table():
    library = liberty.read(LIBRARY_LIB)
    blocks = [b for b in dcalc.parse(library_text(), LIBRARY_REPORT) if b.cell in NEW]
    assert len(blocks) == 44
    for block in blocks:
        assert table_misses(library, block) == [], f"{block.cell} {block.related_pin} line {block.delay.line}"


def test_table_check_catches_a_swapped_sense():
    library = liberty.read(LIBRARY_LIB)
    swapped = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
    blocks = [b for b in dcalc.parse(library_text(), LIBRARY_REPORT)
              if (b.cell, b.related_pin, b.output) in ((MUX2I, "S", "Y"), (FA, "A", "SUM"), (FA, "B", "SUM"),
                                                       (FA, "CIN", "SUM"))]
    assert len(blocks) == 16
    for block in blocks:
        block.sense = swapped[block.sense]
        assert table_misses(library, block) != [], f"line {block.delay.line}"


@pytest.mark.parametrize("cell, related", [(MUX2I, "S"), (FA, "CIN")])
def test_groups_in_either_order_give_the_same_figures(cell, related):
    text = library_text()
    lines = lines_of(text)
    negative = group_lines(text, cell, related, "negative_unate")
    positive = group_lines(text, cell, related, "positive_unate")
    (first, last), (second, end) = sorted([negative, positive])
    assert last + 1 == second
    reordered = "".join(lines[:first - 1] + lines[second - 1:end] + lines[first - 1:last] + lines[end:])
    assert reordered != text
    before, after = library_collect(), library_collect(reordered)
    assert {key: value.delay_ns for key, value in before.items()} == {key: value.delay_ns
                                                                        for key, value in after.items()}


def test_group_missing_from_the_report_fails():
    text = library_text()
    first, last = group_lines(text, MUX2I, "S", "positive_unate")
    text = without_lines(text, first, last).replace("dcalc end 32", "dcalc end 31")
    with pytest.raises(SnagError, match=rf"library.rpt: no report_dcalc arc {MUX2I} S Y combinational "
                                        rf"positive_unate when A0&!A1 fall; {MUX2I} S Y combinational "
                                        rf"positive_unate when A0&!A1 rise of "):
        library_collect(text)


def test_sense_and_condition_of_different_groups_fail():
    text = library_text()
    first, _ = group_lines(text, MUX2I, "S", "positive_unate")
    edited = replace_line(text, first + 3, "Arc sense: negative_unate")
    with pytest.raises(SnagError, match=rf"library.rpt:{first + 5}: {MUX2I} S to Y combinational negative_unate "
                                        r"condition 'A0\*!A1' matches 0 timing groups of .*library.lib$"):
        library_collect(edited)


def test_sense_without_a_group_fails():
    text = library_text()
    first, _ = group_lines(text, FA, "A", "positive_unate")
    edited = replace_line(text, first + 3, "Arc sense: non_unate")
    with pytest.raises(SnagError, match=rf"library.rpt:{first + 5}: {FA} A to SUM combinational non_unate has "
                                        r"no timing group in .*library.lib"):
        library_collect(edited)


# ---------------------------------------------------------------------------
# Groups of one sense, one for each side state
# ---------------------------------------------------------------------------
# states.lib is what tests/cases/states/write_states.py wrote from its planted
# tables with SNAG's own writer, and states.rpt is what sta/dcalc.tcl wrote
# from it on tests/cases/designs/states.v. a2bb2o_4 has three negative_unate
# groups from A1_N to X, scaled 1.0, 1.5 and 1.2, and fa_1 two groups of each
# sense from A to SUM.

STATES_LIB    = CASES / "states.lib"
STATES_REPORT = CASES / "states.rpt"
STATES_DESIGN = ROOT / "tests" / "cases" / "designs" / "states.v"
A2BB2O        = "sky130_fd_sc_hd__a2bb2o_4"
A1_N_WHENS    = ["!A2_N&!B1&!B2", "!A2_N&!B1&B2", "!A2_N&B1&!B2"]


def states_collect(text=None, library_path=STATES_LIB):
    text = STATES_REPORT.read_text() if text is None else text
    return collect(dcalc.parse(text, STATES_REPORT), [A2BB2O, FA], library_path, STATES_DESIGN, STATES_REPORT)


def group_of(library, key):
    """The timing group of a delay key, found by its when text."""
    _, cell, related, output, kind, sense, when, _ = key
    groups = [g for g in timing_groups(library, cell, related, output, kind)
              if g.attributes.get("timing_sense") == sense and g.attributes.get("when") == when]
    assert len(groups) == 1, key
    return groups[0]


def state_misses(library, key, delay):
    """Problems of a delay against the table of its own group and against every other group of its pins."""
    edge = key[-1]
    own = group_of(library, key)
    problems = []
    value = interpolate(own.group(f"cell_{edge}").table, delay.input_slew_ns, delay.load_pf)
    if abs(value - delay.delay_ns) > TABLE_MATCH_NS:
        problems.append(f"delay {delay.delay_ns} is not cell_{edge} {value:.6f} of line {own.line}")
    for group in timing_groups(library, *key[1:5]):
        if group is not own and group.group(f"cell_{edge}") is not None:
            other = interpolate(group.group(f"cell_{edge}").table, delay.input_slew_ns, delay.load_pf)
            if abs(other - delay.delay_ns) <= TABLE_MATCH_NS:
                problems.append(f"delay {delay.delay_ns} also matches the group at line {group.line}")
    return problems


def edge_lines(text, start):
    """(first, last) lines (1-based) of every edge whose line begins with start, in report order."""
    lines = text.splitlines()
    edges = [k for k, line in enumerate(lines) if line.startswith("dcalc ")]
    return [(first + 1, after) for first, after in zip(edges, edges[1:]) if lines[first].startswith(start)]


def test_every_state_group_matches_its_own_table_only():
    found = states_collect()
    library = liberty.read(STATES_LIB)
    assert len(found) == sum(len(dcalc.library_arcs(library, cell, STATES_LIB)) for cell in (A2BB2O, FA)) == 60
    for key, delay in found.items():
        assert state_misses(library, key, delay) == [], f"{key} line {delay.line}"


def test_three_groups_of_one_sense_are_keyed_by_their_when():
    found = states_collect()
    for edge in ("rise", "fall"):
        delays = [found[("tt", A2BB2O, "A1_N", "X", "combinational", "negative_unate", when, edge)].delay_ns
                  for when in A1_N_WHENS]
        # scaled 1.0, 1.5 and 1.2 in file order
        assert delays[0] < delays[2] < delays[1]


def test_state_delays_lie_off_the_grid():
    library = liberty.read(STATES_LIB)
    for key, delay in states_collect().items():
        table = group_of(library, key).group(f"cell_{key[-1]}").table
        assert delay.input_slew_ns not in table.index_1 and delay.load_pf not in table.index_2


def test_swapped_states_are_caught():
    library = liberty.read(STATES_LIB)
    found = states_collect()
    for edge in ("rise", "fall"):
        keys = [("tt", A2BB2O, "A1_N", "X", "combinational", "negative_unate", when, edge) for when in A1_N_WHENS]
        for key, other in zip(keys, keys[1:] + keys[:1]):
            assert state_misses(library, key, found[other]) != []


@pytest.mark.parametrize("start", ["dcalc g_a2bb2o_4/A1_N g_a2bb2o_4/X", "dcalc g_fa_1/A g_fa_1/SUM"])
def test_groups_of_either_order_in_the_report_give_the_same_figures(start):
    text = STATES_REPORT.read_text()
    lines = lines_of(text)
    spans = edge_lines(text, start)
    assert len(spans) in (3, 4) and all(b[0] == a[1] + 1 for a, b in zip(spans, spans[1:]))
    reordered = "".join(lines[:spans[0][0] - 1] + [line for first, last in reversed(spans)
                                                     for line in lines[first - 1:last]] + lines[spans[-1][1]:])
    assert reordered != text
    before, after = states_collect(), states_collect(reordered)
    assert {key: value.delay_ns for key, value in before.items()} == {key: value.delay_ns
                                                                        for key, value in after.items()}


def reversed_groups(text, cell, related, output):
    """Liberty text with the timing groups of one pin pair of a cell in reversed order (they stand together)."""
    lines = lines_of(text)
    cell_line = lines.index(f'    cell ("{cell}") {{\n')
    pin = lines.index(f'        pin ("{output}") {{\n', cell_line)
    starts = [k for k, line in enumerate(lines) if k > pin and line.strip() == "timing () {"
              and lines[k + 1].strip() == f'related_pin : "{related}";']
    assert max(k for k, line in enumerate(lines[:starts[-1]]) if line.strip().startswith("pin (")) == pin
    ends = []
    for start in starts:
        depth = 0
        for k in range(start, len(lines)):
            depth += lines[k].count("{") - lines[k].count("}")
            if depth == 0:
                ends.append(k + 1)
                break
    assert all(end == start for end, start in zip(ends, starts[1:]))
    groups = [lines[start:end] for start, end in zip(starts, ends)]
    return "".join(lines[:starts[0]] + [line for group in reversed(groups) for line in group] + lines[ends[-1]:])


@pytest.mark.parametrize("related, output", [("A1_N", "X"), ("A", "SUM")])
def test_groups_of_either_order_in_the_library_give_the_same_figures(tmp_path, related, output):
    path = tmp_path / "states.lib"
    cell = A2BB2O if related == "A1_N" else FA
    path.write_text(reversed_groups(STATES_LIB.read_text(), cell, related, output))
    library = liberty.read(path)
    before = [g.attributes["when"] for g in timing_groups(liberty.read(STATES_LIB), cell, related, output,
                                                           "combinational")]
    after = [g.attributes["when"] for g in timing_groups(library, cell, related, output, "combinational")]
    assert after == before[::-1] and len(after) in (3, 4)
    found = states_collect(library_path=path)
    assert {key: value.delay_ns for key, value in found.items()} == {
        key: value.delay_ns for key, value in states_collect().items()}


def edited_state(old, new, count=1):
    text = STATES_REPORT.read_text()
    assert text.count(old) == count
    return text.replace(old, new)


def test_condition_that_matches_no_group_fails():
    text = edited_state("X when (!A2_N*B1)*!B2\n", "X when (!A2_N*B1)*B2\n")
    with pytest.raises(SnagError, match=rf"states.rpt:6: {A2BB2O} A1_N to X combinational negative_unate "
                                        r"condition '\(!A2_N\*B1\)\*B2' matches 0 timing groups of "
                                        r".*states.lib$"):
        states_collect(text)


def test_edge_without_a_condition_of_a_state_group_fails():
    text = edited_state("X when (!A2_N*!B1)*B2\n", "X\n")
    with pytest.raises(SnagError, match=rf"states.rpt:61: {A2BB2O} A1_N to X combinational negative_unate "
                                        r"no condition matches 0 timing groups"):
        states_collect(text)


def test_condition_of_a_pin_that_is_no_input_fails():
    text = edited_state("X when (!A2_N*B1)*!B2\n", "X when (!A2_N*B1)*!B3\n")
    with pytest.raises(SnagError, match=rf"states.rpt:6: {A2BB2O} A1_N to X combinational negative_unate: "
                                        r"condition '\(!A2_N\*B1\)\*!B3' names B3, which are not inputs"):
        states_collect(text)


def test_garbled_condition_fails_with_file_and_line():
    text = edited_state("X when (!A2_N*!B1)*B2\n", "X when (!A2_N*!B1)*B2)\n")
    with pytest.raises(SnagError, match=r"states.rpt:56: unreadable condition '\(!A2_N\*!B1\)\*B2\)'"):
        dcalc.parse(text, STATES_REPORT)


def test_edge_line_taken_out_fails():
    text = edited_state("dcalc g_a2bb2o_4/A1_N g_a2bb2o_4/X when (!A2_N*!B1)*B2\n", "")
    with pytest.raises(SnagError, match=r"states.rpt:56: a second timing group under the edge line on line 1"):
        dcalc.parse(text, STATES_REPORT)


@pytest.mark.parametrize("when, message", [("!A2_N&!B1&C3", r"when '!A2_N&!B1&C3' names C3, which are not inputs"),
                                           ("!A2_N&!B1&", r"function '!A2_N&!B1&': expression ends early")])
def test_when_that_cannot_be_read_fails(tmp_path, when, message):
    path = tmp_path / "states.lib"
    # the timing group's when, which comes before that of its internal power
    text = STATES_LIB.read_text()
    assert text.splitlines()[651].strip() == 'when : "!A2_N&!B1&B2";'
    path.write_text(text.replace('when : "!A2_N&!B1&B2";', f'when : "{when}";', 1))
    with pytest.raises(SnagError, match=rf"states.lib:648: {A2BB2O} group from A1_N to X: {message}"):
        states_collect(library_path=path)


def test_condition_that_matches_two_groups_fails(tmp_path):
    # a fourth A1_N group whose when is the first group's function written otherwise
    text = STATES_LIB.read_text()
    start = text.index('                when : "!A2_N&!B1&!B2";')
    group_start = text.rindex("            timing () {", 0, start)
    group_end = text.index("            timing () {", start)
    copy = text[group_start:group_end].replace('when : "!A2_N&!B1&!B2";', 'when : "!(A2_N|B1|B2)";')
    path = tmp_path / "states.lib"
    path.write_text(text[:group_end] + copy + text[group_end:])
    with pytest.raises(SnagError, match=rf"states.rpt:\d+: {A2BB2O} A1_N to X combinational negative_unate "
                                        r"condition '\(!A2_N\*!B1\)\*!B2' matches 2 timing groups of "
                                        r".*states.lib \(lines 605, 648\)"):
        states_collect(library_path=path)


# ---------------------------------------------------------------------------
# Design and library before sta
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("design, cells, top", [(DESIGN, CI_CELLS, "grade_ci"), (LIBRARY, DEFAULT_CELLS, "grade")])
def test_design_grades_every_cell_once(design, cells, top):
    assert dcalc.placed_cells(design) == {cell: "g_" + cell.split("__")[1] for cell in cells}
    assert dcalc.design_cells(design) == sorted(cells)
    assert dcalc.top_module(design) == top


def test_library_design_places_the_ci_sample_as_grade_ci():
    body = DESIGN.read_text().split(");", 1)[1].split("endmodule")[0]
    blocks = [block.strip() for block in body.split("\n\n") if block.strip().startswith("// ")]
    assert len(blocks) == 5
    text = LIBRARY.read_text()
    assert all(block in text for block in blocks)


def test_ci_figures_equal_in_both_designs():
    ci = {key: (d.delay_ns, d.slew_ns, d.input_slew_ns, d.load_pf) for key, d in collect(case_blocks()).items()}
    whole = library_collect(cells=CI_CELLS)
    assert ci == {key: (d.delay_ns, d.slew_ns, d.input_slew_ns, d.load_pf) for key, d in whole.items()}


def graded_of(text):
    return sorted(dcalc.placed_cells(LIBRARY, text))


@pytest.mark.parametrize("cells", [CI_CELLS, CI_CELLS[::-1], [NAND3B, INV], [MUX2I], DEFAULT_CELLS, []])
def test_graded_design_keeps_the_graded_instances_of_its_cells(cells):
    text = LIBRARY.read_text()
    kept = dcalc.graded_design(text, cells, LIBRARY)
    assert graded_of(kept) == sorted(cells)

    # one statement per dropped cell, two lines for the cells with long port lists
    long = (NAND3B, FA, "sky130_fd_sc_hd__a2bb2o_4", "sky130_fd_sc_hd__o311ai_2")
    dropped = [cell for cell in DEFAULT_CELLS if cell not in cells]
    assert text.count(" g_") - kept.count(" g_") == len(dropped)
    assert len(text.splitlines()) - len(kept.splitlines()) == sum(2 if cell in long else 1 for cell in dropped)

    # drivers and loads of every cell stay
    assert kept.count(" d_") == text.count(" d_") and kept.count(" l_") == text.count(" l_")


@pytest.mark.parametrize("cells, named", [
    (["sky130_fd_sc_hd__nor2_1"], "sky130_fd_sc_hd__nor2_1"),
    ([INV, "sky130_fd_sc_hd__nor2_1", MUX2I, "sky130_fd_sc_hd__xor2_1"],
     "sky130_fd_sc_hd__nor2_1, sky130_fd_sc_hd__xor2_1$"),
])
def test_cell_that_the_design_does_not_grade_fails_with_its_name(cells, named):
    with pytest.raises(SnagError, match=rf"grade.v places no graded instance of {named}"):
        dcalc.graded_design(LIBRARY.read_text(), cells, LIBRARY)


def test_graded_statement_given_twice_fails():
    text = LIBRARY.read_text()
    statement = "    sky130_fd_sc_hd__inv_1    g_inv_1   (.A(inv_1_a), .Y(inv_1_y));\n"
    assert statement in text
    doubled = text.replace(statement, statement + statement.replace("g_inv_1  ", "g_inv_1_b"))
    with pytest.raises(SnagError, match="inv_1 is graded twice"):
        dcalc.graded_design(doubled, [NAND3B], LIBRARY)


def test_ci_sample_on_the_graded_design_gives_the_figures_of_grade_ci(tmp_path):
    # grade.v reduced to the CI sample times each CI cell as grade_ci.v does
    design = tmp_path / "grade.v"
    design.write_text(dcalc.graded_design(LIBRARY.read_text(), CI_CELLS, LIBRARY))
    report = dcalc.run_sta(LIBRARY_LIB, tmp_path / "run", design)
    reduced = dcalc.collect("tt", CI_CELLS, liberty.read(LIBRARY_LIB), LIBRARY_LIB, dcalc.read(report), report,
                            dcalc.placed_cells(design))
    ci = collect(case_blocks())
    assert {key: (d.delay_ns, d.slew_ns) for key, d in reduced.items()} == {
        key: (d.delay_ns, d.slew_ns) for key, d in ci.items()}


def test_delays_run_each_corner_on_grade_v(tmp_path, monkeypatch):
    used = []
    monkeypatch.setattr(dcalc, "corner_delays", lambda corner, cells, lib_folder, folder, rows, design:
                        used.append((corner.name, folder, design)) or {})
    dcalc.delays(CI_CELLS, [TT, CORNERS["tt_10y"]], tmp_path)
    assert used == [("tt", dcalc.DCALC / "tt", dcalc.DESIGN), ("tt_10y", dcalc.DCALC / "tt_10y", dcalc.DESIGN)]
    assert dcalc.DESIGN == LIBRARY.relative_to(ROOT)


def test_cell_graded_twice_fails(tmp_path):
    design = tmp_path / "grade_ci.v"
    design.write_text(DESIGN.read_text().replace("l_inv_1_0 (", "g_inv_1_again ("))
    with pytest.raises(SnagError, match=f"{INV} is graded twice"):
        dcalc.placed_cells(design)


def test_missing_design_fails(tmp_path):
    with pytest.raises(SnagError, match="missing grading design"):
        dcalc.placed_cells(tmp_path / "grade_ci.v")
    with pytest.raises(SnagError, match="missing grading design .*grade.v"):
        dcalc.corner_delays(TT, [INV], CASES, tmp_path / "run", design=tmp_path / "grade.v")


def test_cell_not_in_the_design_fails(tmp_path):
    with pytest.raises(SnagError, match="places no graded instance of sky130_fd_sc_hd__mux2i_1"):
        dcalc.corner_delays(TT, ["sky130_fd_sc_hd__mux2i_1"], CASES, tmp_path, design=DESIGN)


def library_without(tmp_path, cell, source=LIBRARY_LIB):
    """source without one cell, written as tmp_path/tt.lib."""
    text = source.read_text()
    order = [g.name for g in liberty.read(source).groups_of("cell")]
    start = text.index(f'    cell ("{cell}")')
    following = order.index(cell) + 1
    end = text.index(f'    cell ("{order[following]}")') if following < len(order) else text.rindex("}")
    path = tmp_path / "tt.lib"
    path.write_text(text[:start] + text[end:])
    return path


def test_cell_missing_from_the_library_without_a_row_fails(tmp_path, monkeypatch):
    library_without(tmp_path, NAND3B, CASE_LIB)
    monkeypatch.setattr(dcalc, "run_sta", lambda *args: pytest.fail("sta ran"))
    with pytest.raises(SnagError, match=f"tt.lib: no cell {NAND3B}, and no row NAME:liberty:{NAND3B}/tt/present"):
        dcalc.corner_delays(TT, CI_CELLS, tmp_path, tmp_path / "run")


def test_support_cell_missing_from_the_library_fails_whatever_the_rows(tmp_path, monkeypatch):
    library_without(tmp_path, "sky130_fd_sc_hd__nand2_1", CASE_LIB)
    monkeypatch.setattr(dcalc, "run_sta", lambda *args: pytest.fail("sta ran"))
    rows = [(3, "ci:liberty:sky130_fd_sc_hd__nand2_1/tt/present", "a support cell has no row of its own")]
    with pytest.raises(SnagError, match="tt.lib: no support cell sky130_fd_sc_hd__nand2_1, which leaves out"):
        dcalc.corner_delays(TT, [INV], tmp_path, tmp_path / "run", rows)


def test_cell_outside_the_set_may_be_missing(tmp_path):
    # a library without nand3b_1 grades inv_1 alone; grade.v places nand3b_1,
    # but its graded instance is dropped
    library_without(tmp_path, NAND3B, CASE_LIB)
    found = dcalc.corner_delays(TT, [INV], tmp_path, tmp_path / "run")
    assert {key[1] for key in found} == {INV}
    assert len(found) == 2
    copy = (tmp_path / "run" / "grade.v").read_text()
    assert " g_nand3b_1 " not in copy and " d_nand3b_1_a_n " in copy and " g_inv_1 " in copy


@pytest.mark.parametrize("key", [f"snag:liberty:{MUX2I}/tt/present", f"*:liberty:{MUX2I}/*/present",
                                 "snag:liberty:*/tt/present"])
def test_graded_cell_missing_on_an_exact_or_a_wildcard_row_is_taken_out_of_the_design(tmp_path, key):
    # a graded cell that the library lacks is timed nowhere, and every other
    # cell is timed as placed
    library_without(tmp_path, MUX2I)
    rows = [(4, key, "path replay off by 11.77%")]
    found = dcalc.corner_delays(TT, DEFAULT_CELLS, tmp_path, tmp_path / "run", rows, LIBRARY)
    assert {key[1] for key in found} == set(DEFAULT_CELLS) - {MUX2I}
    copy = (tmp_path / "run" / "grade.v").read_text()
    assert "g_mux2i_1" not in copy and "d_mux2i_1_s" in copy
    assert copy.count(" g_") == LIBRARY.read_text().count(" g_") - 1


@pytest.mark.parametrize("key, graded", [(f"snag:liberty:{MUX2I}/tt/present", False),
                                         (f"snag:liberty:{MUX2I}/*/present", True),
                                         ("snag:liberty:*/tt/present", True)])
def test_only_an_exact_row_takes_out_a_cell_that_the_library_holds(tmp_path, key, graded):
    rows = [(4, key, "path replay off by 11.77%")]
    found = dcalc.corner_delays(TT, [INV, MUX2I], library_folder(tmp_path), tmp_path / "run", rows)
    assert {key[1] for key in found} == ({INV, MUX2I} if graded else {INV})


def library_folder(tmp_path):
    folder = tmp_path / "lib"
    folder.mkdir()
    shutil.copy(LIBRARY_LIB, folder / "tt.lib")
    return folder


def test_graded_cell_missing_without_its_row_fails(tmp_path):
    library_without(tmp_path, MUX2I)
    rows = [(4, "snag:liberty:*/ss/present", "a row of another corner")]
    with pytest.raises(SnagError, match=f"no cell {MUX2I}, and no row"):
        dcalc.corner_delays(TT, DEFAULT_CELLS, tmp_path, tmp_path / "run", rows)


def test_corner_left_out_gives_no_delays(tmp_path, monkeypatch):
    monkeypatch.setattr(dcalc, "run_sta", lambda *args: pytest.fail("sta ran"))
    rows = [(2, "ci:liberty:tt/present", "support cell failed at tt")]
    assert dcalc.corner_delays(TT, CI_CELLS, tmp_path, tmp_path / "run", rows) == {}
    rows = [(2, "library:corner:tt", "kit median missed at tt")]
    shutil.copy(LIBRARY_LIB, tmp_path / "tt.lib")
    assert dcalc.corner_delays(TT, DEFAULT_CELLS, tmp_path, tmp_path / "run", rows) == {}


def test_missing_library_fails(tmp_path):
    with pytest.raises(SnagError, match="missing Liberty file .*tt.lib"):
        dcalc.delays(CI_CELLS, [TT], tmp_path)


# ---------------------------------------------------------------------------
# sta runs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("library, design, saved", [(CASE_LIB, DESIGN, CASE_REPORT),
                                                    (LIBRARY_LIB, LIBRARY, LIBRARY_REPORT),
                                                    (STATES_LIB, STATES_DESIGN, STATES_REPORT)])
def test_script_writes_the_saved_report(tmp_path, library, design, saved):
    report = dcalc.run_sta(library, tmp_path, design)
    assert report.read_text() == saved.read_text()
    assert (tmp_path / "sta.log").read_text() == ""


def test_missing_design_stops_sta(tmp_path, monkeypatch):
    monkeypatch.setattr(dcalc, "tool", lambda name: pytest.fail("sta ran"))
    with pytest.raises(SnagError, match="missing grading design .*none.v"):
        dcalc.run_sta(CASE_LIB, tmp_path, tmp_path / "none.v")


def test_library_warning_fails(tmp_path):
    path = tmp_path / "tt.lib"
    path.write_text(CASE_LIB.read_text().replace('related_pin : "A";', 'related_pin : "AX";', 1))
    with pytest.raises(SnagError, match=r"sta.log:1: sta reported 'Warning \d+: .*port AX not found"):
        dcalc.run_sta(path, tmp_path / "run", DESIGN)


def test_sta_error_fails(tmp_path):
    with pytest.raises(SnagError, match=r"sta exited with 1: .*sta.log"):
        dcalc.run_sta(tmp_path / "none.lib", tmp_path / "run", DESIGN)


@pytest.mark.parametrize("text, returncode, message", [
    ("", 2, r"sta exited with 2: .*sta.log"),
    ("read\nError: no such file\n", 0, r"sta.log:2: sta reported 'Error: no such file'"),
    ("read\n  warning: late\n", 0, r"sta.log:2: sta reported 'warning: late'"),
])
def test_sta_log_problems_fail(tmp_path, text, returncode, message):
    log = tmp_path / "sta.log"
    log.write_text(text)
    with pytest.raises(SnagError, match=message):
        dcalc.check_log(log, returncode)


def test_clean_sta_log_passes(tmp_path):
    log = tmp_path / "sta.log"
    log.write_text("OpenSTA 3.1.0\nlink_design grade_ci\n")
    dcalc.check_log(log, 0)


def fake_sta(tmp_path, body):
    path = tmp_path / "sta"
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(0o755)
    return str(path)


def test_sta_without_a_report_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(dcalc, "tool", lambda name: fake_sta(tmp_path, "exit 0"))
    with pytest.raises(SnagError, match=r"sta wrote no report .*dcalc.rpt"):
        dcalc.run_sta(CASE_LIB, tmp_path / "run", DESIGN)


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SnagError, match="missing tool 'sta'"):
        dcalc.run_sta(CASE_LIB, tmp_path / "run", DESIGN)


def test_missing_script_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(dcalc, "SCRIPT", tmp_path / "dcalc.tcl")
    with pytest.raises(SnagError, match="missing OpenSTA script"):
        dcalc.run_sta(CASE_LIB, tmp_path / "run", DESIGN)


def test_stale_report_is_not_read(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(CASE_REPORT, folder / "dcalc.rpt")
    monkeypatch.setattr(dcalc, "tool", lambda name: fake_sta(tmp_path, "exit 0"))
    with pytest.raises(SnagError, match="sta wrote no report"):
        dcalc.run_sta(CASE_LIB, folder, DESIGN)


# ---------------------------------------------------------------------------
# Built library
# ---------------------------------------------------------------------------

def built_cells():
    """Cells of the default library in the built tt library; the CI sample must be among them."""
    library = liberty.read(ROOT / liberty.LIB / "tt.lib")
    cells = [cell for cell in DEFAULT_CELLS if library.group("cell", cell) is not None]
    assert set(CI_CELLS) <= set(cells), "the built tt library lacks a cell of the CI sample"
    return cells


@pytest.fixture(scope="module")
def built_delays():
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        return dcalc.delays(built_cells(), [TT])


@pytest.mark.flow
def test_built_tt_library_against_its_tables(built_delays):
    library = liberty.read(ROOT / liberty.LIB / "tt.lib")
    cells = built_cells()
    assert len(built_delays) == sum(len(dcalc.library_arcs(library, cell, "tt.lib")) for cell in cells)
    blocks = dcalc.read(ROOT / dcalc.DCALC / "tt" / dcalc.REPORT)
    assert {(b.cell, b.related_pin, b.output, b.timing_type, b.sense, b.edge) for b in blocks} == {
        key[1:6] + key[7:] for key in built_delays}
    for block in blocks:
        assert table_misses(library, block) == [], f"{block.cell} {block.related_pin} line {block.delay.line}"


# ---------------------------------------------------------------------------
# report_dcalc delay by a direct run
# ---------------------------------------------------------------------------
# inv_1 A falling to Y rising at tt, at the input slew and lumped load that
# OpenSTA used. Its rise and fall delays differ by about 30 ps, far more than
# the 5% or 2 ps bound.

SECOND_ARC = ("tt", INV, "A", "Y", "combinational", "negative_unate", None, "rise")
OPPOSITE   = ("tt", INV, "A", "Y", "combinational", "negative_unate", None, "fall")


def direct_deck(corner, slew, load):
    vdd = corner.vdd
    ramp = slew / 0.6
    return f"""* inv_1 A fall to Y rise at the slew and load of report_dcalc, {corner.name}
{model_include(corner.process)}
.include {need_netlist(corner, INV).resolve()}
.temp {corner.temp:g}
vpwr VPWR 0 {vdd:g}
vpb  VPB  0 {vdd:g}
vgnd VGND 0 0
vnb  VNB  0 0
vin  A    0 pwl(0 {vdd:g} 0.1n {vdd:g} {0.1 + ramp:.6g}n 0)
cy   Y    0 {load * 1000:.6g}f
x1 A VGND VNB VPB VPWR Y {INV}
.control
set num_threads=1
tran 0.2p 1.5n 0 0.2p
meas tran rise_delay trig v(A) val={vdd / 2:g} fall=1 targ v(Y) val={vdd / 2:g} rise=1
meas tran rise_slew trig v(Y) val={0.2 * vdd:g} rise=1 targ v(Y) val={0.8 * vdd:g} rise=1
.endc
.end
"""


def log_value(log, name, path):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise SnagError(f"{path}: no {name}")
    return float(match.group(1))


@pytest.fixture(scope="module")
def direct_run(built_delays, tmp_path_factory):
    folder = tmp_path_factory.mktemp("dcalc_direct")
    arc = built_delays[SECOND_ARC]
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        log = run_deck(folder, {"run.sp": direct_deck(TT, arc.input_slew_ns, arc.load_pf)}).log
    return {name: log_value(log, name, folder / "run.log") * 1e9 for name in ("rise_delay", "rise_slew")}


@pytest.mark.flow
def test_dcalc_delay_against_direct_run(built_delays, direct_run):
    arc = built_delays[SECOND_ARC]
    error, limit, passed = tristate.judge(arc.delay_ns, direct_run["rise_delay"])
    assert passed, f"dcalc {arc.delay_ns:.6f} ns, direct {direct_run['rise_delay']:.6f} ns, limit {limit:.6f} ns"


@pytest.mark.flow
def test_dcalc_slew_against_direct_run(built_delays, direct_run):
    arc = built_delays[SECOND_ARC]
    error, limit, passed = tristate.judge(arc.slew_ns, direct_run["rise_slew"])
    assert passed, f"dcalc {arc.slew_ns:.6f} ns, direct {direct_run['rise_slew']:.6f} ns, limit {limit:.6f} ns"


@pytest.mark.flow
def test_swapped_or_doubled_dcalc_delay_misses(built_delays, direct_run):
    direct = direct_run["rise_delay"]
    assert not tristate.judge(built_delays[OPPOSITE].delay_ns, direct)[2]
    assert not tristate.judge(2 * built_delays[SECOND_ARC].delay_ns, direct)[2]
