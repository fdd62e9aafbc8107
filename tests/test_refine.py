# ---------------------------------------------------------------------------
# test_refine.py  top-load search and window estimate
# ---------------------------------------------------------------------------
import pytest

from snag import grid, logic, plan, refine
from snag.config import SnagError, load_corners
from snag.deck import Estimate

LOADS = [0.001, 0.01, 0.1]
ARC = logic.cell_arcs({"Y": "!(!A_N&B&C)"}, ["A_N", "B", "C"])[0]
TT_10Y = load_corners()["tt_10y"]


def row(slew_1, slew_2, delay_1=0.1, delay_2=0.1, sense=-1):
    return {"slew_1": slew_1, "slew_2": slew_2, "delay_1": delay_1, "delay_2": delay_2, "sense": sense}


def state(slews_1, slews_2, delays=(0.1, 0.1), sense=-1):
    """Probe values of one side state: output slews of edge 1 and edge 2 at each load."""
    return [row(a, b, delays[0], delays[1], sense) for a, b in zip(slews_1, slews_2)]


# ---------------------------------------------------------------------------
# Least crossing
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_least_crossing_over_states(order):
    # state one reaches 1.5 ns at 0.055 pF on edge 2, state two first at 0.0743 pF on edge 1
    one = state([0.1, 0.5, 1.6], [0.1, 1.0, 2.0])
    two = state([0.1, 0.5, 1.9], [0.1, 0.5, 1.6])
    rows = [one, two] if order == 0 else [two, one]
    top, _ = refine.top_load("nand3b_1", ARC, LOADS, rows)
    assert top == pytest.approx(0.055)


@pytest.mark.parametrize("order", [0, 1])
def test_least_crossing_over_edges(order):
    early, late = [0.1, 1.0, 2.0], [0.1, 0.5, 1.6]
    slews = (early, late) if order == 0 else (late, early)
    top, _ = refine.top_load("inv_1", ARC, LOADS, [state(*slews)])
    assert top == pytest.approx(0.055)


def test_slew_just_short_of_the_limit_asks_for_more_loads():
    assert refine.top_load("inv_1", ARC, LOADS, [state([0.1, 0.5, 1.4999], [0.1, 0.5, 1.4999])]) is None
    top, _ = refine.top_load("inv_1", ARC, LOADS, [state([0.1, 0.5, 1.4999], [0.1, 0.5, 1.5])])
    assert top == pytest.approx(0.1)


@pytest.mark.parametrize("order", [0, 1])
def test_one_state_reaching_the_limit_sets_the_top_load(order):
    # ebufn_8 at tt_10y: the rising output reaches 1.5 ns near 0.45 pF, the
    # falling one not below 1 pF, and the top load follows the rising one
    reaching = state([0.1, 1.0, 2.0], [0.1, 1.0, 2.0])
    short = state([0.1, 0.5, 1.0], [0.1, 0.5, 1.0])
    rows = [reaching, short] if order == 0 else [short, reaching]
    top, _ = refine.top_load("nand3b_1", ARC, LOADS, rows)
    assert top == pytest.approx(0.055)
    assert refine.top_load("nand3b_1", ARC, LOADS, [short, short]) is None


def test_top_load_just_above_the_axis_floor():
    # the axis starts at 0.5 fF, so a top load of 1 fF or less leaves no axis
    floor = grid.LOAD_LOW_PF * 2
    loads = [0.0001, floor * 1.01, 0.01]
    top, _ = refine.top_load("inv_1", ARC, loads, [state([0.1, 1.5, 2.0], [0.1, 1.5, 2.0])])
    assert top == pytest.approx(floor * 1.01)
    loads = [0.0001, floor * 0.99, 0.01]
    with pytest.raises(SnagError, match=r"inv_1: output slew reaches 1.5 ns at 0.99 fF, below the load axis"):
        refine.top_load("inv_1", ARC, loads, [state([0.1, 1.5, 2.0], [0.1, 1.5, 2.0])])


# ---------------------------------------------------------------------------
# Window estimate
# ---------------------------------------------------------------------------
# Edge 1 of a negative-unate state is a falling output. Slopes are over the
# whole probe span, 0.099 pF.

def test_slower_edge_sets_the_window_and_faster_the_step():
    # rise: intercept 0.2, slope (2.2 - 0.2) / 0.099; fall: intercept 0.1, slope (1.6 - 0.1) / 0.099
    rows = [state([0.1, 0.5, 1.6], [0.2, 1.0, 2.2])]
    _, estimate = refine.top_load("inv_1", ARC, LOADS, rows)
    assert estimate == Estimate(0.2, round(2.0 / 0.099, 3), 0.1, 0.1, round(1.5 / 0.099, 3))


def test_slower_edge_in_the_other_order():
    rows = [state([0.2, 1.0, 2.2], [0.1, 0.5, 1.6])]
    _, estimate = refine.top_load("inv_1", ARC, LOADS, rows)
    assert estimate == Estimate(0.2, round(2.0 / 0.099, 3), 0.1, 0.1, round(1.5 / 0.099, 3))


@pytest.mark.parametrize("order", [0, 1])
def test_greatest_slope_and_intercept_over_states(order):
    # falling edge: state one has the larger intercept, state two the larger slope
    one = state([0.3, 0.6, 1.6], [0.1, 1.5, 3.0], delays=(0.05, 0.2))
    two = state([0.1, 0.7, 2.1], [0.1, 1.5, 3.0], delays=(0.4, -0.3))
    rows = [one, two] if order == 0 else [two, one]
    _, estimate = refine.top_load("nand3b_1", ARC, LOADS, rows)
    # rising edge (slope 2.9 / 0.099) is the slower one
    assert estimate.intercept == pytest.approx(0.1)
    assert estimate.slope == pytest.approx(round(2.9 / 0.099, 3))
    assert estimate.fast_intercept == pytest.approx(0.3)
    assert estimate.fast_slope == pytest.approx(round(2.0 / 0.099, 3))
    # greatest delay over states and edges
    assert estimate.delay == pytest.approx(0.4)


def test_negative_delays_give_no_delay_allowance():
    rows = [state([0.1, 1.0, 2.0], [0.1, 1.0, 2.0], delays=(-0.12, -0.05))]
    assert refine.top_load("inv_1", ARC, LOADS, rows)[1].delay == 0.0


def test_positive_unate_edges():
    # edge 1 rises for a positive-unate state, so the slower rise is edge 1 here
    rows = [state([0.2, 1.0, 2.2], [0.1, 0.5, 1.6], sense=1)]
    _, estimate = refine.top_load("buf_1", ARC, LOADS, rows)
    assert (estimate.intercept, estimate.fast_intercept) == (0.2, 0.1)


# ---------------------------------------------------------------------------
# Search runs
# ---------------------------------------------------------------------------

class FakeRunner:
    """Answers search batches with slews that grow with load at a given rate."""

    def __init__(self, slope):
        self.slope = slope
        self.batches = []

    def run_all(self, batches):
        results = []
        for batch in batches:
            self.batches.append(batch)
            points = {p.key: row(0.05 + self.slope * p.load, 0.05 + self.slope * p.load) for p in batch.points}
            results.append({"points": points})
        return results


def inverter():
    return plan.CellPlan("sky130_fd_sc_hd__inv_1", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A"], ["Y"],
                         {"Y": "!A"}, logic.cell_arcs({"Y": "!A"}, ["A"]))


def test_search_extends_the_probe_loads():
    # 1.5 ns at 7.25 pF: beyond the first probes (to 1 pF), reached in the second round
    runner = FakeRunner(0.2)
    record = {"batches": []}
    found = refine.search_top_load(inverter(), TT_10Y, runner, record)
    assert found["A>Y"][0] == pytest.approx(7.25, rel=1e-3)
    assert [b.name for b in runner.batches] == ["search", "search2"]
    assert [p.load for p in runner.batches[1].points] == pytest.approx([1.0, 3.0, 10.0])
    assert len(record["batches"]) == 2


def test_search_gives_up_after_its_rounds():
    runner = FakeRunner(0.001)
    with pytest.raises(SnagError, match=r"inv_1 at tt_10y: output slew stays below 1.5 ns up to 100 pF on A>Y"):
        refine.search_top_load(inverter(), TT_10Y, runner, {"batches": []})
    assert len(runner.batches) == refine.PROBE_ROUNDS


def test_flag_record_names_its_corner_and_point():
    flag = grid.Flag("ff_vdm_10y B cell_fall", 9, 4, 0.047460, 0.044848, 2.2013, 0, 0.924899, 0.00618355)
    record = refine.flag_record(flag)
    assert record == {"table": "ff_vdm_10y B cell_fall", "corner": "ff_vdm_10y", "i": 9, "j": 4,
                      "slew": 0.924899, "load": 0.00618355, "direct": 0.04746, "estimate": 0.044848,
                      "excess": 2.201, "axis": "index_1"}
