# ---------------------------------------------------------------------------
# test_characterize.py  tables, plans and ngspice cross-checks
# ---------------------------------------------------------------------------
import io
import math
import os
import re
import shutil
from pathlib import Path

import pytest

from snag import batch as bt
from snag import characterize as ch
from snag import deck, grid, logic, plan, refine
from snag.config import NETLISTS, SnagError, load_corners
from snag.grade import NOISE_PS
from snag.spice import included_files, model_include, run_deck, run_ngspice

from conftest import case_netlists

CASES = Path(__file__).parent / "cases" / "netlists"
INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand3b_1"
CORNERS = load_corners()
TT = CORNERS["tt"]


def runner():
    return bt.Runner(2, bt.Progress(io.StringIO()))


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    """inv_1 at tt with the window estimate of its own top-load search."""
    root = tmp_path_factory.mktemp("inverter")
    with pytest.MonkeyPatch.context() as patch:
        case_netlists(patch, root, "tt", [INV])
        cell_plan = plan.plan_cell(INV, TT)
        work = runner()
        estimate = refine.search_top_load(cell_plan, TT, work, {"batches": []})["A>Y"][1]
        yield cell_plan, {"A>Y": estimate}, work, root
        work.close()


def xor_plan():
    arcs = logic.cell_arcs({"Y": "A^B"}, ["A", "B"])
    return plan.CellPlan("xor", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A", "B"], ["Y"],
                       {"Y": "A^B"}, arcs)


# ---------------------------------------------------------------------------
# Corners and cells
# ---------------------------------------------------------------------------

def test_most_aged_corner():
    assert plan.most_aged(CORNERS["tt"], CORNERS).name == "tt_10y"
    assert plan.most_aged(CORNERS["ss"], CORNERS).name == "ss_cdm_10y"
    assert plan.most_aged(CORNERS["ff"], CORNERS).name == "ff_vdm_10y"
    fresh_only = {name: corner for name, corner in CORNERS.items() if corner.fresh}
    assert plan.most_aged(CORNERS["tt"], fresh_only) is None


EBUFN = "sky130_fd_sc_hd__ebufn_8"


def test_three_state_plan(tt_netlists):
    cell_plan = plan.plan_cell(EBUFN, TT)
    assert [(a.input, a.states, a.senses, a.three_state) for a in cell_plan.arcs] == [
        ("A", [{"TE_B": 0}], [1], False),
        ("TE_B", [{"A": 0}, {"A": 1}], [-1, 1], True)]
    assert cell_plan.three_state == {"Z": "TE_B"}
    assert plan.off_capacitance_states(cell_plan) == [("Z", {"A": 0, "TE_B": 1}), ("Z", {"A": 1, "TE_B": 1})]
    assert [deck.cell_pin(cell_plan, port) for port in ("A", "TE_B", "Z")] == ["A", "TE_B", "pin_Z"]


def test_missing_netlist_is_named(tt_netlists):
    with pytest.raises(SnagError, match=r"missing netlist .*tt_10y.*inv_1"):
        plan.need_netlist(CORNERS["tt_10y"], INV)


def test_nand3b_plan(tt_netlists):
    cell_plan = plan.plan_cell(NAND, TT)
    assert cell_plan.inputs == ["A_N", "B", "C"]
    assert cell_plan.outputs == ["Y"]
    assert [(a.input, a.sense) for a in cell_plan.arcs] == [
        ("A_N", "positive_unate"), ("B", "negative_unate"), ("C", "negative_unate")]


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_worst_state_in_both_orders(order):
    low = [[0.1, 0.5], [0.3, 0.2]]
    high = [[0.2, 0.4], [0.3, 0.9]]
    tables = [low, high] if order == 0 else [high, low]
    assert ch.worst(tables) == [[0.2, 0.5], [0.3, 0.9]]


def test_internal_energy():
    point = {"energy_1": 0.010, "energy_2": 0.002, "sense": 1}
    # edge 1 rises for a positive arc: less C*V^2 = 0.005 * 1.8^2 and 10 nW over 2 ns
    assert ch.internal_energy(point, "1", 0.005, 1.8, 10.0, 2.0) == pytest.approx(
        0.010 - 0.005 * 3.24 - 20e-6)
    assert ch.internal_energy(point, "2", 0.005, 1.8, 10.0, 2.0) == pytest.approx(0.002 - 20e-6)
    negative = dict(point, sense=-1)
    assert ch.internal_energy(negative, "2", 0.005, 1.8, 0.0, 2.0) == pytest.approx(0.002 - 0.005 * 3.24)


def test_max_capacitance_rule():
    index_2 = [0.001, 0.01, 0.1]
    reaching = {"index_2": index_2, "states": [{
        "rise_transition": [[0.1, 0.5, 1.0], [0.2, 1.0, 2.0]],
        "fall_transition": [[0.1, 0.4, 0.9], [0.2, 0.6, 1.2]]}]}
    # the slew reaches 1.5 ns half way along the last interval of the second row
    assert ch.max_capacitance("Y", [reaching]) == pytest.approx(0.055)
    below = {"index_2": index_2, "states": [{
        "rise_transition": [[0.1, 0.5, 1.0]], "fall_transition": [[0.1, 0.4, 1.49]]}]}
    assert ch.max_capacitance("Y", [below]) == 0.1
    # the lower of two arcs wins in either order
    assert ch.max_capacitance("Y", [below, reaching]) == pytest.approx(0.055)
    assert ch.max_capacitance("Y", [reaching, below]) == pytest.approx(0.055)


def xor_values(cell_plan, index_1, index_2, base):
    """Point values whose delays encode the state and edge, so a swap shows."""
    values = {}
    for arc in cell_plan.arcs:
        for state, sense in zip(arc.states, arc.senses):
            offset = base[(arc.input, logic.term(state))]
            for slew in index_1:
                for load in index_2:
                    key = plan.point_key(arc.input, arc.output, state, slew, load)
                    values[key] = {"window": 1.0, "delay_1": offset + 0.001, "slew_1": offset + 0.002,
                                   "delay_2": offset + 0.003, "slew_2": offset + 0.004,
                                   "energy_1": 0.01, "energy_2": 0.02, "sense": sense}
    return values


def test_non_unate_groups_and_edges(tmp_path):
    cell_plan = xor_plan()
    index_1, index_2 = [0.01, 1.5], [0.0005, 0.1]
    base = {("A", "!B"): 0.1, ("A", "B"): 0.2, ("B", "!A"): 0.3, ("B", "A"): 0.4}
    cell_grid = {"arcs": {plan.arc_key(a): {"index_1": index_1, "index_2": index_2, "misses": []} for a in cell_plan.arcs},
                 "estimates": {plan.arc_key(a): deck.Estimate() for a in cell_plan.arcs},
                 "path": tmp_path / "grid.json"}
    leakage = [{"state": state, "power": 1.0} for state in logic.states(["A", "B"])]
    capacitance = {pin: {"rise_capacitance": 0.002, "fall_capacitance": 0.002} for pin in "AB"}
    document = ch.assemble(cell_plan, TT, cell_grid, xor_values(cell_plan, index_1, index_2, base),
                           capacitance, leakage, {})
    groups = {(a["input"], a["sense"]): a for a in document["arcs"]}
    assert set(groups) == {("A", "positive_unate"), ("A", "negative_unate"),
                           ("B", "positive_unate"), ("B", "negative_unate")}

    # A rises with B low, so Y rises on the first edge
    positive = groups[("A", "positive_unate")]
    assert positive["when"] == "!B"
    assert positive["cell_rise"][0][0] == pytest.approx(0.101)
    assert positive["rise_transition"][0][0] == pytest.approx(0.102)
    assert positive["cell_fall"][0][0] == pytest.approx(0.103)
    # with B high, Y falls on the first edge
    negative = groups[("A", "negative_unate")]
    assert negative["when"] == "B"
    assert negative["cell_fall"][0][0] == pytest.approx(0.201)
    assert negative["cell_rise"][0][0] == pytest.approx(0.203)
    assert [s["state"] for s in negative["states"]] == [{"B": 1}]
    assert document["pins"]["Y"]["function"] == "A^B"
    assert document["cell_leakage_power"] == pytest.approx(1.0)
    assert [entry["when"] for entry in document["leakage"]] == ["!A&!B", "!A&B", "A&!B", "A&B"]


def sum_values(cell_plan, index_1, index_2, slow):
    """Point values in which the states in slow[(input, i, j)] are slower by their extra."""
    values = {}
    for arc in cell_plan.arcs:
        for state, sense in zip(arc.states, arc.senses):
            for i, slew in enumerate(index_1):
                for j, load in enumerate(index_2):
                    extra = slow[(arc.input, i, j)].get(logic.term(state), 0.0)
                    key = plan.point_key(arc.input, arc.output, state, slew, load)
                    values[key] = {"window": 1.0, "delay_1": 0.1 + extra, "slew_1": 0.2 + extra,
                                   "delay_2": 0.3 + extra, "slew_2": 0.4 + extra,
                                   "energy_1": 0.01, "energy_2": 0.02, "sense": sense}
    return values


@pytest.mark.parametrize("function, inputs", [("A^B^C", ["A", "B", "C"]),
                                             ("(!A1_N&!A2_N)|(B1&B2)", ["A1_N", "A2_N", "B1", "B2"])])
def test_each_side_state_keeps_its_own_tables(tmp_path, function, inputs):
    # A to Y of A^B^C has two states of each sense, as fa_1's SUM has, and
    # A1_N of the a2bb2o function three of one sense. The slowest state of
    # an arc moves from point to point, so a group that took another
    # state's values would show.
    arcs = logic.cell_arcs({"Y": function}, inputs)
    cell_plan = plan.CellPlan("case", inputs + ["VGND", "VNB", "VPB", "VPWR", "Y"], inputs, ["Y"],
                              {"Y": function}, arcs)
    index_1, index_2 = [0.01, 1.5], [0.0005, 0.1]
    slow = {}
    for arc in arcs:
        terms = [logic.term(s) for s in arc.states]
        for i in range(2):
            for j in range(2):
                first = (2 * i + j) % len(terms)
                slow[(arc.input, i, j)] = {terms[first]: 0.05, terms[(first + 1) % len(terms)]: 0.02}
    cell_grid = {"arcs": {plan.arc_key(a): {"index_1": index_1, "index_2": index_2, "misses": []} for a in arcs},
                 "estimates": {plan.arc_key(a): deck.Estimate() for a in arcs},
                 "path": tmp_path / "grid.json"}
    leakage = [{"state": state, "power": 1.0} for state in logic.states(inputs)]
    capacitance = {pin: {"rise_capacitance": 0.002, "fall_capacitance": 0.002} for pin in inputs}
    document = ch.assemble(cell_plan, TT, cell_grid, sum_values(cell_plan, index_1, index_2, slow),
                           capacitance, leakage, {})

    # one group per state, in the arc's state order, with its own sense and when
    groups = document["arcs"]
    expected = [(arc.input, logic.term(state), logic.SENSES[sense])
                for arc in arcs for state, sense in zip(arc.states, arc.senses)]
    assert [(g["input"], g["when"], g["sense"]) for g in groups] == expected
    assert all(len(g["states"]) == 1 and g["states"][0]["when"] == g["when"] for g in groups)

    # the output edge of the input's first edge takes that edge's delay
    for group in groups:
        first, second = ("cell_rise", "cell_fall") if group["sense"] == "positive_unate" \
            else ("cell_fall", "cell_rise")
        for i in range(2):
            for j in range(2):
                extra = slow[(group["input"], i, j)].get(group["when"], 0.0)
                assert group[first][i][j] == pytest.approx(0.1 + extra), (group["when"], i, j)
                assert group[second][i][j] == pytest.approx(0.3 + extra), (group["when"], i, j)
                assert group["rise_power"][i][j] == group["states"][0]["rise_power"][i][j]


def nand3b_document(tmp_path, misses=lambda arc: []):
    """assemble's result for nand3b_1's function on a 2 by 2 grid, each arc with the misses given."""
    arcs = logic.cell_arcs({"Y": "!(!A_N&B&C)"}, ["A_N", "B", "C"])
    cell_plan = plan.CellPlan("case", ["A_N", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A_N", "B", "C"],
                              ["Y"], {"Y": "!(!A_N&B&C)"}, arcs)
    index_1, index_2 = [0.01, 1.5], [0.0005, 0.1]
    slow = {(arc.input, i, j): {} for arc in arcs for i in range(2) for j in range(2)}
    cell_grid = {"arcs": {plan.arc_key(a): {"index_1": index_1, "index_2": index_2, "misses": misses(a)}
                          for a in arcs},
                 "estimates": {plan.arc_key(a): deck.Estimate() for a in arcs},
                 "path": tmp_path / "grid.json"}
    leakage = [{"state": state, "power": 1.0} for state in logic.states(["A_N", "B", "C"])]
    capacitance = {pin: {"rise_capacitance": 0.002, "fall_capacitance": 0.002} for pin in ("A_N", "B", "C")}
    return ch.assemble(cell_plan, TT, cell_grid, sum_values(cell_plan, index_1, index_2, slow),
                       capacitance, leakage, {})


def test_single_state_arc_keeps_one_group_without_when(tmp_path):
    document = nand3b_document(tmp_path)
    assert [(g["input"], g["sense"], g["when"], [s["when"] for s in g["states"]]) for g in document["arcs"]] == [
        ("A_N", "positive_unate", None, ["B&C"]), ("B", "negative_unate", None, ["!A_N&C"]),
        ("C", "negative_unate", None, ["!A_N&B"])]
    assert document["misses"] == []


def test_result_keeps_the_misses_of_its_own_corner(tmp_path):
    own = {"table": "tt B&C cell_fall", "corner": "tt", "slew": 0.7, "load": 0.05, "direct": 0.05,
           "estimate": 0.047}
    other = {**own, "table": "tt_10y B&C cell_fall", "corner": "tt_10y"}
    document = nand3b_document(tmp_path, lambda arc: [own, other] if arc.input == "A_N" else [other])
    assert document["misses"] == [{"input": "A_N", "output": "Y", **own}]


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------

def measured(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    assert match, f"no {name} in the log"
    return float(match.group(1))


@pytest.mark.flow
def test_failed_measure_names_log_and_line(tmp_path):
    text = "\n".join(["* failing measure", "vin a 0 pulse(0 1 1n 1n 1n 5n 20n)", "r1 a 0 1k",
                      ".control", "tran 0.1n 10n",
                      "meas tran never trig v(a) val=2 rise=1 targ v(a) val=0.5 fall=1", ".endc", ".end"])
    with pytest.raises(SnagError, match=r"run.log:\d+: ngspice reported 'Error"):
        run_deck(tmp_path, {"run.sp": text})


def inverter_header(title):
    """Title, tt models, the inv_1 netlist and its supplies for a hand-written deck."""
    return f"""* {title}
{model_include("tt")}
.include {plan.netlist_path(TT, INV).resolve()}
.temp 25
vpwr VPWR 0 1.8
vpb VPB 0 1.8
vgnd VGND 0 0
vnb VNB 0 0"""


def inverter_pulse(title, slew, load, fall_ns):
    """A hand-written deck of inv_1 whose input rises at 0.1 ns and falls at fall_ns."""
    ramp = slew / 0.6
    return f"""{inverter_header(title)}
vin A 0 pwl(0 0 0.1n 0 {0.1 + ramp}n 1.8 {fall_ns}n 1.8 {fall_ns + ramp}n 0)
cy Y 0 {load * 1000}f
x1 A VGND VNB VPB VPWR Y {INV}"""


@pytest.mark.flow
def test_grid_point_against_direct_deck(inverter):
    cell_plan, estimates, work, root = inverter
    slew = grid.geometric(0.01, 1.5, 8)[2]
    load = grid.geometric(0.0005, 0.1267, 8)[3]
    point = plan.Point("A", "Y", (), slew, load, "grid")
    result = work.run_all([bt.Batch(cell_plan, TT, "direct", [point], estimates)])[0]
    tables = refine.edge_values(result["points"][point.key])

    # hand deck: one ramp up at 0.1 ns and one down at 2 ns, a fixed 0.2 ps step
    text = f"""{inverter_pulse("inv_1 direct transient", slew, load, 2)}
.control
set num_threads=1
tran 0.2p 4n 0 0.2p
meas tran fall_delay trig v(A) val=0.9 rise=1 targ v(Y) val=0.9 fall=1
meas tran rise_delay trig v(A) val=0.9 fall=1 targ v(Y) val=0.9 rise=1
meas tran fall_slew trig v(Y) val=1.44 fall=1 targ v(Y) val=0.36 fall=1
meas tran rise_slew trig v(Y) val=0.36 rise=1 targ v(Y) val=1.44 rise=1
.endc
.end
"""
    log = run_ngspice(text, root / "direct", "direct")
    hand = {"cell_fall": measured(log, "fall_delay"), "cell_rise": measured(log, "rise_delay"),
            "fall_transition": measured(log, "fall_slew"), "rise_transition": measured(log, "rise_slew")}
    for name, value in hand.items():
        assert tables[name] == pytest.approx(value * 1e9, abs=0.0005), name
    # the two edges differ by far more than the bound, so a swap cannot pass
    assert abs(hand["cell_rise"] - hand["cell_fall"]) * 1e9 > 0.005


@pytest.mark.flow
def test_capacitance_against_ac(inverter):
    cell_plan, estimates, work, root = inverter
    result = work.run_all([bt.Batch(cell_plan, TT, "capacitance", [], estimates, capacitance=True)])[0]
    charge = result["capacitance"]["A"]

    # small-signal capacitance at 1 MHz over 37 bias points, averaged over the swing
    biases = [round(0.05 * k, 2) for k in range(37)]
    text = f"""{inverter_header("inv_1 input capacitance by AC analysis")}
vin A 0 dc 0 ac 1
x1 A VGND VNB VPB VPWR Y {INV}
.control
set num_threads=1
foreach bias {' '.join(str(b) for b in biases)}
alter vin dc = $bias
ac lin 1 1meg 1meg
let cin = -imag(i(vin)) / (2 * pi * 1e6)
echo "$bias $&cin" >> ac.txt
destroy all
end
.endc
.end
"""
    run_ngspice(text, root / "ac", "ac")
    rows = [[float(w) for w in line.split()] for line in (root / "ac" / "ac.txt").read_text().splitlines()]
    assert [row[0] for row in rows] == biases
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(rows, rows[1:]))
    average = area / 1.8 / 1e-12
    # charge over swing equals the bias average of the quasi-static capacitance; 10% catches a factor of 2
    assert charge["rise_capacitance"] == pytest.approx(average, rel=0.10)
    assert charge["fall_capacitance"] == pytest.approx(average, rel=0.10)
    assert 0.0005 < average < 0.01


@pytest.mark.flow
def test_energy_and_leakage_against_direct_deck(inverter):
    cell_plan, estimates, work, root = inverter
    slew, load = 0.1, 0.01
    point = plan.Point("A", "Y", (), slew, load, "grid")
    result = work.run_all([bt.Batch(cell_plan, TT, "energy", [point], estimates,
                                    capacitance=True, leakage=True)])[0]
    cell_grid = {"arcs": {"A>Y": {"index_1": [slew], "index_2": [load], "misses": []}}, "path": root / "grid.json"}
    document = ch.assemble(cell_plan, TT, cell_grid, result["points"], result["capacitance"],
                           result["leakage"], {})
    arc = document["arcs"][0]
    leakage = {entry["when"]: entry["power"] for entry in document["leakage"]}

    # hand deck: input up at 0.1 ns and down at 3 ns, supply charge of each
    # output edge over 2.9 ns, then the DC supply power of each input state
    text = f"""{inverter_pulse("inv_1 supply charge and leakage", slew, load, 3)}
.options gmin=1e-15
.control
set num_threads=1
tran 1p 5.9n 0 1p
let supply = -1.8 * (i(vpwr) + i(vpb))
meas tran energy_fall integ supply from=0.1n to=3n
meas tran energy_rise integ supply from=3n to=5.9n
alter vin dc = 0
op
print -1.8 * (i(vpwr) + i(vpb))
alter vin dc = 1.8
op
print -1.8 * (i(vpwr) + i(vpb))
.endc
.end
"""
    log = run_ngspice(text, root / "energy", "energy")
    powers = [float(value) for value in re.findall(r"^-1\.8 \* \(i\(vpwr\) \+ i\(vpb\)\)\s*=\s*(\S+)",
                                                   log, re.MULTILINE)]
    assert len(powers) == 2
    low_nw, high_nw = powers[0] * 1e9, powers[1] * 1e9

    # leakage per state, which differ by far more than 1%
    assert leakage["!A"] == pytest.approx(low_nw, rel=0.01)
    assert leakage["A"] == pytest.approx(high_nw, rel=0.01)
    assert abs(low_nw - high_nw) > 0.1 * max(low_nw, high_nw)
    assert document["cell_leakage_power"] == pytest.approx((low_nw + high_nw) / 2, rel=0.01)

    # internal energy in pJ: a rising output less the load's C*V^2, both less
    # the leakage of the state after the edge over the 2.9 ns window
    rise = measured(log, "energy_rise") * 1e12 - load * 1.8 ** 2 - low_nw * 2.9 * 1e-6
    fall = measured(log, "energy_fall") * 1e12 - high_nw * 2.9 * 1e-6
    assert arc["rise_power"][0][0] == pytest.approx(rise, rel=0.05, abs=0.0002)
    assert arc["fall_power"][0][0] == pytest.approx(fall, rel=0.05, abs=0.0002)
    # the edges differ by far more than the bound, so a swap cannot pass
    assert abs(rise - fall) > 0.001


# ---------------------------------------------------------------------------
# Step halving at the fastest point
# ---------------------------------------------------------------------------
# R7: the fastest point of the library is inv_1 at ff, 10 ps and 0.5 fF,
# where the step sits at its 0.5 ps floor. The fresh and the most aged ff
# netlists run there at the normal and at half the step, with the window
# estimate of the aged top-load search, as the flow's shared grid uses it.

HALVING_LIMIT_NS = 0.0002
FAST_SLEW_NS     = 0.01
FAST_LOAD_PF     = 0.0005


def built_netlist(root, corner, cell, folder=NETLISTS):
    """Copy the flow's netlist of a cell at a corner under root/netlists, with the files it includes."""
    source = folder / corner.name / f"{cell}.spice"
    if not source.is_file():
        raise SnagError(f"missing netlist {source} (run python3 -m snag netlists and python3 -m snag age)")
    target = root / "netlists" / corner.name / source.name
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(source, target)
    for included in included_files(source):
        copy = target.parent / os.path.relpath(included, source.parent)
        copy.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(included, copy)
    return target


def halving_figures(fresh, aged):
    """Change in ps at half the step of each fresh and aged value and of aged - fresh.

    fresh and aged each hold the tables of the point at the normal step and
    at half the step, in ns.
    """
    names = set(fresh[0])
    if not names or any(set(values) != names for values in (fresh[1], *aged)):
        raise SnagError("the fresh and aged runs do not give the same tables")
    figures = {}
    for name in sorted(names):
        values = [fresh[0][name], fresh[1][name], aged[0][name], aged[1][name]]
        if not all(isinstance(v, float) and math.isfinite(v) for v in values):
            raise SnagError(f"{name} holds a value that is not a finite number: {values}")
        fresh_normal, fresh_halved, aged_normal, aged_halved = values
        figures[name] = {
            "fresh": abs(fresh_normal - fresh_halved) * 1000,
            "aged":  abs(aged_normal - aged_halved) * 1000,
            "delta": abs((aged_normal - fresh_normal) - (aged_halved - fresh_halved)) * 1000,
        }
    return figures


def noise_problems(figures, limit=NOISE_PS):
    return [f"{name}: aged - fresh moves by {figure['delta']:.4g} ps at half the step, more than {limit:g} ps"
            for name, figure in figures.items() if not figure["delta"] <= limit]


def halving_lines(figures):
    """The measured figures as a small table, in ps."""
    lines = [f"{'table':<16} {'fresh':>8} {'aged':>8} {'delta':>8}"]
    for name, figure in figures.items():
        lines.append(f"{name:<16} {figure['fresh']:8.4f} {figure['aged']:8.4f} {figure['delta']:8.4f}")
    return lines


def pair(value):
    return [{"cell_rise": 0.020}, {"cell_rise": 0.020 + value}]


@pytest.mark.parametrize("change, passes", [(NOISE_PS + 0.001, False), (NOISE_PS - 0.001, True)])
@pytest.mark.parametrize("side", ["fresh", "aged"])
def test_noise_limit(change, passes, side):
    fresh, aged = (pair(change / 1000), pair(0.0)) if side == "fresh" else (pair(0.0), pair(change / 1000))
    figures = halving_figures(fresh, aged)
    assert figures["cell_rise"]["delta"] == pytest.approx(change)
    assert (noise_problems(figures) == []) == passes


def test_shared_shift_is_not_noise():
    figures = halving_figures(pair(0.0005), pair(0.0005))
    assert figures["cell_rise"] == {"fresh": pytest.approx(0.5), "aged": pytest.approx(0.5),
                                    "delta": pytest.approx(0.0)}
    assert noise_problems(figures) == []


@pytest.mark.parametrize("aged, message", [
    ([{"cell_rise": 0.02}, {"cell_fall": 0.02}], "do not give the same tables"),
    ([{"cell_rise": 0.02}, {}], "do not give the same tables"),
    ([{"cell_rise": 0.02}, {"cell_rise": float("nan")}], "cell_rise holds a value that is not a finite number"),
    ([{"cell_rise": 0.02}, {"cell_rise": "0.02"}], "cell_rise holds a value that is not a finite number"),
])
def test_unreadable_halving_values_fail(aged, message):
    with pytest.raises(SnagError, match=message):
        halving_figures(pair(0.0), aged)


def test_missing_aged_netlist_is_named(tmp_path):
    with pytest.raises(SnagError, match=r"missing netlist .*empty/ff_vdm_10y/.*inv_1.spice"):
        built_netlist(tmp_path, CORNERS["ff_vdm_10y"], INV, tmp_path / "empty")


@pytest.fixture(scope="module")
def fastest_point(inverter):
    """Tables of inv_1 at the fastest point, by corner, at the normal and at half the step."""
    _, _, work, root = inverter
    ff = CORNERS["ff"]
    aged = plan.most_aged(ff, CORNERS)
    with pytest.MonkeyPatch.context() as patch:
        case_netlists(patch, root, "ff", [INV])
        built_netlist(root, aged, INV)
        cell_plan = plan.plan_cell(INV, ff)
        estimates = {"A>Y": refine.search_top_load(cell_plan, aged, work, {"batches": []})["A>Y"][1]}
        point = plan.Point("A", "Y", (), FAST_SLEW_NS, FAST_LOAD_PF, "grid")
        batches = [bt.Batch(cell_plan, corner, name, [point], estimates, step_scale=scale)
                   for corner in (ff, aged) for name, scale in (("step", 1.0), ("half_step", 0.5))]
        tables = [refine.edge_values(result["points"][point.key]) for result in work.run_all(batches)]
    return {"step": deck.timing(estimates["A>Y"], FAST_SLEW_NS, FAST_LOAD_PF)[2],
            "fresh": tables[:2], "aged": tables[2:]}


@pytest.mark.flow
def test_fastest_point_step_halving(fastest_point):
    assert fastest_point["step"] == pytest.approx(deck.STEP_MIN_NS)
    normal, halved = fastest_point["fresh"]
    for name in normal:
        assert abs(normal[name] - halved[name]) < HALVING_LIMIT_NS, name


@pytest.mark.flow
def test_fastest_point_delta_step_halving(fastest_point):
    figures = halving_figures(fastest_point["fresh"], fastest_point["aged"])
    print("\n".join(["fastest point at half the step, ff against ff_vdm_10y (ps)"] + halving_lines(figures)))
    assert noise_problems(figures) == []


# ---------------------------------------------------------------------------
# Three-state groups
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_off_state_capacitance_takes_the_larger_state(order):
    low = {"output": "Z", "state": {"A": 0, "TE_B": 1}, "rise_capacitance": 0.010, "fall_capacitance": 0.012}
    high = {"output": "Z", "state": {"A": 1, "TE_B": 1}, "rise_capacitance": 0.013, "fall_capacitance": 0.010}
    measured = [low, high] if order == 0 else [high, low]
    pin = ch.off_state_capacitance("Z", measured)
    assert pin["capacitance"] == pytest.approx(0.0115)
    assert sorted(entry["when"] for entry in pin["off_capacitance"]) == ["!A&TE_B", "A&TE_B"]
    with pytest.raises(SnagError, match="three-state output Z has no capacitance measured with the driver off"):
        ch.off_state_capacitance("Z", [])


def test_three_state_groups_take_each_edge_from_its_state():
    arc = logic.cell_arcs({"Z": "A"}, ["A", "TE_B"], {"Z": "TE_B"})[1]
    per_state = {
        "!A": {"state": {"A": 0}, "when": "!A", "sense": "negative_unate", "cell_fall": [[0.11]],
               "fall_transition": [[0.12]], "disable_rise": [[0.13]]},
        "A": {"state": {"A": 1}, "when": "A", "sense": "positive_unate", "cell_rise": [[0.21]],
              "rise_transition": [[0.22]], "disable_fall": [[0.23]]},
    }
    enable, disable = ch.three_state_entries(arc, per_state, [0.01], [0.001], "TE_B")
    assert enable["when"] is None and disable["when"] is None
    assert (enable["timing_type"], enable["sense"]) == ("three_state_enable", "negative_unate")
    assert (enable["cell_rise"], enable["rise_transition"]) == ([[0.21]], [[0.22]])
    assert (enable["cell_fall"], enable["fall_transition"]) == ([[0.11]], [[0.12]])
    assert (disable["timing_type"], disable["sense"]) == ("three_state_disable", "positive_unate")
    assert (disable["cell_rise"], disable["cell_fall"]) == ([[0.13]], [[0.23]])
    assert disable["zero_transitions"] and "rise_transition" not in disable
    per_state["A"].pop("disable_fall")
    with pytest.raises(SnagError, match="no state gives disable_fall"):
        ch.three_state_entries(arc, per_state, [0.01], [0.001], "TE_B")


def test_enable_high_pin():
    data, enable = logic.cell_arcs({"Z": "A"}, ["A", "EN"], {"Z": "!EN"})
    assert data.states == [{"EN": 1}]
    assert (enable.input, enable.states, enable.senses) == ("EN", [{"A": 0}, {"A": 1}], [-1, 1])
    assert logic.enabling_level(enable, "!EN") == 1
    per_state = {
        "!A": {"state": {"A": 0}, "cell_fall": [[0.31]], "fall_transition": [[0.32]], "disable_rise": [[0.33]]},
        "A": {"state": {"A": 1}, "cell_rise": [[0.41]], "rise_transition": [[0.42]], "disable_fall": [[0.43]]},
    }
    enable_group, disable_group = ch.three_state_entries(enable, per_state, [0.01], [0.001], "!EN")

    assert (enable_group["timing_type"], enable_group["sense"]) == ("three_state_enable", "positive_unate")
    assert (enable_group["cell_rise"], enable_group["rise_transition"]) == ([[0.41]], [[0.42]])
    assert (enable_group["cell_fall"], enable_group["fall_transition"]) == ([[0.31]], [[0.32]])
    assert (disable_group["timing_type"], disable_group["sense"]) == ("three_state_disable", "negative_unate")
    assert (disable_group["cell_rise"], disable_group["cell_fall"]) == ([[0.33]], [[0.43]])
    assert "rise_transition" not in disable_group and "fall_transition" not in disable_group


def test_total_load_offset_moves_only_the_three_state_tables():
    arcs = [{"output": "Z", "index_2": [0.0005, 0.01, 0.2]},
            {"output": "Z", "index_2": [0.0005, 0.02]},
            {"output": "Y", "index_2": [0.0005, 0.01]}]
    offset = ch.total_load_offset("Z", {"capacitance": 0.0122534}, arcs)
    assert offset == 0.0122534
    assert arcs[0]["external_loads"] == [0.0005, 0.01, 0.2]
    assert arcs[0]["index_2"] == pytest.approx([0.0127534, 0.0222534, 0.2122534], rel=1e-12)
    assert arcs[1]["index_2"] == pytest.approx([0.0127534, 0.0322534], rel=1e-12)
    assert arcs[2] == {"output": "Y", "index_2": [0.0005, 0.01]}
