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


def test_xor_is_non_unate_with_a_group_per_state():
    arcs = arcs_by_input("A^B", ["A", "B"])
    assert arcs["A"].sense == "non_unate"
    groups = arcs["A"].groups()
    assert [(g.sense, g.when, g.state) for g in groups] == [
        ("positive_unate", "!B", {"B": 0}),
        ("negative_unate", "B", {"B": 1}),
    ]


def test_three_input_xor_has_two_groups_of_each_sense():
    arcs = arcs_by_input("(A^B)^CIN", ["A", "B", "CIN"], output="SUM")
    assert [(g.sense, g.when) for g in arcs["A"].groups()] == [
        ("positive_unate", "!B&!CIN"), ("negative_unate", "!B&CIN"),
        ("negative_unate", "B&!CIN"), ("positive_unate", "B&CIN")]


def test_unate_arc_with_several_states_gets_a_group_per_state():
    arcs = arcs_by_input("!((A1|A2|A3)&B1&C1)", ["A1", "A2", "A3", "B1", "C1"])
    assert len(arcs["B1"].states) == 7
    assert arcs["B1"].sense == "negative_unate"
    groups = arcs["B1"].groups()
    assert [g.when for g in groups] == [logic.term(state) for state in arcs["B1"].states]
    assert {g.sense for g in groups} == {"negative_unate"}
    assert groups[0].when == "!A1&!A2&A3&C1"
    assert [(g.sense, g.when) for g in arcs["A1"].groups()] == [("negative_unate", None)]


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


def test_terms():
    assert logic.term({"A": 1, "B": 0}) == "A&!B"
    assert logic.term({}) is None


GROUPS = {
    "mux2i_1":  {("A0", "Y"): 2, ("A1", "Y"): 2, ("S", "Y"): 2},
    "a2bb2o_4": {("A1_N", "X"): 3, ("A2_N", "X"): 3, ("B1", "X"): 3, ("B2", "X"): 3},
    "fa_1":     {(pin, output): 2 if output == "COUT" else 4 for pin in ("A", "B", "CIN")
                 for output in ("COUT", "SUM")},
    "o311ai_2": {("A1", "Y"): 1, ("A2", "Y"): 1, ("A3", "Y"): 1, ("B1", "Y"): 7, ("C1", "Y"): 7},
}


@pytest.mark.parametrize("cell", list(GROUPS))
def test_group_count_of_the_default_library(cell):
    definition = CELLS["sky130_fd_sc_hd__" + cell]
    pins, _ = DOCUMENTED[cell, next(iter(definition.functions))]
    arcs = logic.cell_arcs(definition.functions, pins)
    assert {(arc.input, arc.output): len(arc.groups()) for arc in arcs} == GROUPS[cell]
    for arc in arcs:
        groups = arc.groups()
        if len(groups) == 1:
            assert groups[0].when is None
        else:
            assert [g.when for g in groups] == [logic.term(state) for state in arc.states]
            assert [g.sense for g in groups] == [logic.SENSES[sense] for sense in arc.senses]


@pytest.mark.parametrize("cell", ["inv_1", "buf_1", "nand2_1", "nand3b_1", "ebufn_8"])
def test_ci_sample_keeps_one_group_without_when(cell):
    definition = CELLS["sky130_fd_sc_hd__" + cell]
    inputs = sorted({name for text in list(definition.functions.values()) + list(definition.three_state.values())
                     for name in logic.names(logic.parse(text))})
    for arc in logic.cell_arcs(definition.functions, inputs, definition.three_state):
        if not arc.three_state:
            assert [(g.sense, g.when) for g in arc.groups()] == [(arc.sense, None)], arc


# ---------------------------------------------------------------------------
# Conditions of one side state
# ---------------------------------------------------------------------------

A2BB2O = "(!A1_N&!A2_N)|(B1&B2)"
A2BB2O_PINS = ["A1_N", "A2_N", "B1", "B2"]


def a2bb2o_arc():
    return arcs_by_input(A2BB2O, A2BB2O_PINS, output="X")["A1_N"]


@pytest.mark.parametrize("text, index", [("!A2_N&!B1&!B2", 0), ("!B2&!B1&!A2_N", 0), ("!(A2_N|B1|B2)", 0),
                                         ("!A2_N&!B1&B2", 1), ("!A2_N&B1&!B2", 2), ("B1&!B2&!A2_N", 2)])
def test_condition_of_one_state_in_any_spelling(text, index):
    arc = a2bb2o_arc()
    assert [logic.term(state) for state in arc.states] == ["!A2_N&!B1&!B2", "!A2_N&!B1&B2", "!A2_N&B1&!B2"]
    assert logic.condition_state(text, arc) == index


@pytest.mark.parametrize("text, message", [
    ("!A2_N&B1&B2", r"holds in !A2_N&B1&B2, in which A1_N does not steer X"),
    ("A2_N&!B1&!B2", r"holds in A2_N&!B1&!B2, in which A1_N does not steer X"),
    ("!A2_N&!B1", r"holds in 2 side states \(!A2_N&!B1&!B2, !A2_N&!B1&B2\), not in exactly one"),
    ("!A2_N&!B1&!Q", r"names Q, which is not an input pin"),
    ("!A1_N&!A2_N&!B1&!B2", r"depends on A1_N, the pin of the arc itself"),
    ("B1&!B1", r"holds in no state"),
])
def test_condition_that_is_not_one_sensitising_state_fails(text, message):
    with pytest.raises(SnagError, match=message):
        logic.condition_state(text, a2bb2o_arc())
