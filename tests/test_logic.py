# ---------------------------------------------------------------------------
# test_logic.py  Liberty functions, side states and senses
# ---------------------------------------------------------------------------
import itertools

import pytest

from snag import logic
from snag.config import CELLS, SnagError, short


def arcs_by_input(function, inputs, output="Y"):
    return {arc.input: arc for arc in logic.cell_arcs({output: function}, inputs)}


# ---------------------------------------------------------------------------
# Parsing and evaluation
# ---------------------------------------------------------------------------

def truth(function, pins):
    tree = logic.parse(function)
    return [logic.evaluate(tree, state) for state in logic.states(pins)]


def test_operators_and_constants():
    assert truth("!A", ["A"]) == [1, 0]
    assert truth("A&B", ["A", "B"]) == [0, 0, 0, 1]
    assert truth("A|B", ["A", "B"]) == [0, 1, 1, 1]
    assert truth("A^B", ["A", "B"]) == [0, 1, 1, 0]
    assert truth("A&1", ["A"]) == [0, 1]
    assert truth("A|0", ["A"]) == [0, 1]
    assert truth("!(A&B)", ["A", "B"]) == [1, 1, 1, 0]


def test_precedence_follows_liberty():
    # & binds tighter than |, and ^ tighter than &
    assert truth("A|B&C", ["A", "B", "C"]) == truth("A|(B&C)", ["A", "B", "C"])
    assert truth("A&B^C", ["A", "B", "C"]) == truth("A&(B^C)", ["A", "B", "C"])
    assert truth("A&B^C", ["A", "B", "C"]) != truth("(A&B)^C", ["A", "B", "C"])
    assert truth("!A&B", ["A", "B"]) == [0, 1, 0, 0]


def test_spaces_are_ignored():
    assert truth(" ( A & ! B ) ", ["A", "B"]) == [0, 0, 1, 0]


@pytest.mark.parametrize("text", ["", "A&", "&A", "(A|B", "A|B)", "A B", "A$B", "!", "A&&B", "()"])
def test_garbled_expression_fails(text):
    with pytest.raises(SnagError, match="function"):
        logic.parse(text)


def test_unknown_pin_fails():
    with pytest.raises(SnagError, match="not input pins"):
        logic.cell_arcs({"Y": "A&Q"}, ["A", "B"])


# ---------------------------------------------------------------------------
# Configured cells against their documented logic
# ---------------------------------------------------------------------------

DOCUMENTED = {
    ("mux2i_1", "Y"):      (["A0", "A1", "S"], lambda a0, a1, s: 1 - (a1 if s else a0)),
    ("a2bb2o_4", "X"):     (["A1_N", "A2_N", "B1", "B2"],
                            lambda a1_n, a2_n, b1, b2: int((not a1_n and not a2_n) or (b1 and b2))),
    ("fa_1", "COUT"):      (["A", "B", "CIN"], lambda a, b, cin: int(a + b + cin >= 2)),
    ("fa_1", "SUM"):       (["A", "B", "CIN"], lambda a, b, cin: (a + b + cin) % 2),
    ("o311ai_2", "Y"):     (["A1", "A2", "A3", "B1", "C1"],
                            lambda a1, a2, a3, b1, c1: 0 if (a1 or a2 or a3) and b1 and c1 else 1),
    ("ebufn_8", "Z"):      (["A"], lambda a: a),
    ("nand3b_1", "Y"):     (["A_N", "B", "C"], lambda a_n, b, c: 0 if a_n == 0 and b and c else 1),
    ("inv_1", "Y"):        (["A"], lambda a: 1 - a),
    ("buf_1", "X"):        (["A"], lambda a: a),
    ("nand2_1", "Y"):      (["A", "B"], lambda a, b: 1 - a * b),
}


def configured(table):
    return {(short(cell.name), output): text
            for cell in CELLS.values() for output, text in getattr(cell, table).items()}


def truth_table(text, pins):
    tree = logic.parse(text)
    assert logic.names(tree) == set(pins)
    rows = [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]
    return {tuple(row.values()): logic.evaluate(tree, row) for row in rows}


def test_configured_outputs_are_documented():
    assert set(configured("functions")) == set(DOCUMENTED)
    assert set(configured("three_state")) == {("ebufn_8", "Z")}


@pytest.mark.parametrize("cell, output", list(DOCUMENTED))
def test_configured_function_truth_table(cell, output):
    pins, documented = DOCUMENTED[cell, output]
    table = truth_table(configured("functions")[cell, output], pins)
    assert table == {bits: documented(*bits) for bits in table}


def test_configured_three_state_truth_table():
    # ebufn_8 leaves Z at high impedance while TE_B is high
    table = truth_table(configured("three_state")["ebufn_8", "Z"], ["TE_B"])
    assert table == {(0,): 0, (1,): 1}


# ---------------------------------------------------------------------------
# Side states and senses
# ---------------------------------------------------------------------------

def test_nand3b_side_states_and_senses():
    arcs = arcs_by_input("!(!A_N&B&C)", ["A_N", "B", "C"])
    assert arcs["A_N"].states == [{"B": 1, "C": 1}]
    assert arcs["A_N"].sense == "positive_unate"
    assert arcs["B"].states == [{"A_N": 0, "C": 1}]
    assert arcs["B"].sense == "negative_unate"
    assert arcs["C"].states == [{"A_N": 0, "B": 1}]
    assert arcs["C"].sense == "negative_unate"
    groups = arcs["A_N"].groups()
    assert [(g.sense, g.when) for g in groups] == [("positive_unate", None)]


def test_inverter_has_one_empty_state():
    arcs = arcs_by_input("!A", ["A"])
    assert arcs["A"].states == [{}]
    assert arcs["A"].sense == "negative_unate"


def test_xor_is_non_unate_with_a_group_per_sense():
    arcs = arcs_by_input("A^B", ["A", "B"])
    assert arcs["A"].sense == "non_unate"
    groups = arcs["A"].groups()
    assert [(g.sense, g.when, g.states) for g in groups] == [
        ("positive_unate", "!B", [{"B": 0}]),
        ("negative_unate", "B", [{"B": 1}]),
    ]


def test_three_input_xor_conditions():
    arcs = arcs_by_input("(A^B)^CIN", ["A", "B", "CIN"], output="SUM")
    positive, negative = arcs["A"].groups()
    assert positive.when == "(!B&!CIN)|(B&CIN)"
    assert negative.when == "(!B&CIN)|(B&!CIN)"
    assert len(arcs["A"].states) == 4


def test_unate_arc_with_several_states_has_no_condition():
    arcs = arcs_by_input("!((A1|A2|A3)&B1&C1)", ["A1", "A2", "A3", "B1", "C1"])
    assert len(arcs["B1"].states) == 7
    assert arcs["B1"].sense == "negative_unate"
    assert [g.when for g in arcs["B1"].groups()] == [None]


def test_pin_that_never_steers_has_no_arc():
    arcs = arcs_by_input("A|1", ["A", "B"])
    assert arcs == {}


def test_side_state_count_of_the_default_library():
    counts = {}
    for cell in CELLS.values():
        if cell.three_state:
            continue
        inputs = sorted({name for text in cell.functions.values()
                         for name in logic.names(logic.parse(text))})
        counts[cell.name] = sum(len(arc.states) for arc in logic.cell_arcs(cell.functions, inputs))
    assert counts["sky130_fd_sc_hd__mux2i_1"] == 6
    assert counts["sky130_fd_sc_hd__a2bb2o_4"] == 12
    assert counts["sky130_fd_sc_hd__fa_1"] == 18
    assert counts["sky130_fd_sc_hd__o311ai_2"] == 17
    assert counts["sky130_fd_sc_hd__nand3b_1"] == 3


def test_conditions():
    assert logic.when([{"A": 1, "B": 0}]) == "A&!B"
    assert logic.when([{"A": 1}, {"A": 0}]) == "A|!A"
    assert logic.when([{}]) is None
    assert logic.when([]) is None
