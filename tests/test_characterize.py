# ---------------------------------------------------------------------------
# test_characterize.py  batches, results and ngspice cross-checks
# ---------------------------------------------------------------------------
import io
import math
import re
import shutil
from pathlib import Path

import pytest

from snag import characterize as ch
from snag import grid, logic
from snag.config import SnagError, load_corners
from snag.spice import model_include, run_ngspice

CASES = Path(__file__).parent / "cases" / "netlists"
INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand3b_1"
CORNERS = load_corners()
TT = CORNERS["tt"]


@pytest.fixture
def build(tmp_path, monkeypatch):
    """Netlists of the tt corner from tests/cases and a run folder of the test's own."""
    folder = tmp_path / "netlists" / "tt"
    folder.mkdir(parents=True)
    for cell in (INV, NAND):
        shutil.copy(CASES / f"{cell}.spice", folder / f"{cell}.spice")
    monkeypatch.setattr(ch, "NETLISTS", tmp_path / "netlists")
    monkeypatch.setattr(ch, "RUNS", tmp_path / "run")
    monkeypatch.setattr(ch, "DECKS", Path(__file__).parent.parent / "snag" / "decks")
    return tmp_path


def runner():
    return ch.Runner(2, ch.Progress(io.StringIO()))


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    """inv_1 at tt with the window estimate of its own top-load search."""
    root = tmp_path_factory.mktemp("inverter")
    (root / "netlists" / "tt").mkdir(parents=True)
    shutil.copy(CASES / f"{INV}.spice", root / "netlists" / "tt" / f"{INV}.spice")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(ch, "NETLISTS", root / "netlists")
        patch.setattr(ch, "RUNS", root / "run")
        patch.setattr(ch, "DECKS", Path(__file__).parent.parent / "snag" / "decks")
        plan = ch.plan_cell(INV, TT)
        work = runner()
        estimate = ch.search_top_load(plan, TT, work, {"batches": []})["A>Y"][1]
        yield plan, {"A>Y": estimate}, work, root
        work.close()


def xor_plan():
    arcs = logic.cell_arcs({"Y": "A^B"}, ["A", "B"])
    return ch.CellPlan("xor", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A", "B"], ["Y"],
                       {"Y": "A^B"}, arcs)


# ---------------------------------------------------------------------------
# ngspice output files
# ---------------------------------------------------------------------------

def test_rows_in_order(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("1 2.0 3.0\n\n0 4.0 5.0\n")
    assert ch.numbered_rows(path, 2, 2) == [[4.0, 5.0], [2.0, 3.0]]


def test_missing_output_fails(tmp_path):
    with pytest.raises(SnagError, match="missing ngspice output"):
        ch.numbered_rows(tmp_path / "points.txt", 2, 1)


@pytest.mark.parametrize("text, message", [
    ("0 1.0 2.0\n1 1.0 oops\n", r"points.txt:2: .*oops"),
    ("0 1.0 2.0\n1 1.0\n", r"points.txt:2: expected 3 columns"),
    ("0 1.0 2.0\n0 1.0 2.0\n", r"points.txt:2: row 0 repeats"),
    ("0 1.0 2.0\n\n7 1.0 2.0\n", r"points.txt:3: row index 7"),
    ("0 1.0 2.0\n1.5 1.0 2.0\n", r"points.txt:2: row index 1.5"),
])
def test_garbled_output_names_file_and_line(tmp_path, text, message):
    path = tmp_path / "points.txt"
    path.write_text(text)
    with pytest.raises(SnagError, match=message):
        ch.numbered_rows(path, 2, 2)


def test_short_output_fails(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("0 1.0 2.0\n")
    with pytest.raises(SnagError, match="no result for step 1"):
        ch.numbered_rows(path, 2, 3)


def test_model_load_time():
    assert ch.load_seconds("x\nNetlist loading time= 8.06064\n", "run.log") == pytest.approx(8.06064)
    with pytest.raises(SnagError, match="run.log: no 'Netlist loading time'"):
        ch.load_seconds("Total elapsed time (seconds) = 8.2\n", "run.log")


def one_point_batch(plan, corner, slew=0.01, load=0.0005):
    point = ch.Point("A", "Y", (), slew, load, "grid")
    return ch.Batch(plan, corner, "test", [point], {"A>Y": ch.Estimate()})


def inverter_plan():
    return ch.CellPlan(INV, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A"], ["Y"], {"Y": "!A"},
                       logic.cell_arcs({"Y": "!A"}, ["A"]))


@pytest.mark.parametrize("level_1, level_2, settled", [
    (0.035, 1.765, True),      # within 2% of the rails
    (0.037, 1.765, False),     # output not yet low at the second edge
    (0.035, 1.763, False),     # output not yet high at the end
])
def test_unsettled_edge_is_a_window_error(tmp_path, level_1, level_2, settled):
    batch = one_point_batch(inverter_plan(), TT)
    (tmp_path / "points.txt").write_text(f"0 1e-11 5e-12 1.7e-11 1.1e-11 1e-15 -3e-15 {level_1} {level_2}\n")
    if settled:
        values = ch.point_results(batch, tmp_path)
        point = values[batch.points[0].key]
        assert point["delay_1"] == pytest.approx(0.010)
        assert point["energy_2"] == pytest.approx(1.8 * 3e-15 / 1e-12)
    else:
        with pytest.raises(ch.WindowError, match="ends its window"):
            ch.point_results(batch, tmp_path)


def test_negative_slew_fails(tmp_path):
    batch = one_point_batch(inverter_plan(), TT)
    (tmp_path / "points.txt").write_text("0 1e-11 -5e-12 1.7e-11 1.1e-11 1e-15 -3e-15 0 1.8\n")
    with pytest.raises(SnagError, match="slew"):
        ch.point_results(batch, tmp_path)


# ---------------------------------------------------------------------------
# Windows and steps
# ---------------------------------------------------------------------------

def test_step_limits():
    fast = ch.Estimate(0.0, 20.0, 0.0, 0.0, 20.0)
    # expected slews of 9.8 ps and 10.2 ps under a 0.6 ns ramp, just either side of the floor
    assert ch.timing(fast, 0.36, 0.00039)[2] == pytest.approx(0.0005)
    assert ch.timing(fast, 0.36, 0.00041)[2] == pytest.approx(0.0102 / 20)
    slow = ch.Estimate(0.0, 10.0, 0.0, 0.0, 10.0)
    assert ch.timing(slow, 1.5, 0.0198)[2] == pytest.approx(0.010)
    assert ch.timing(slow, 1.5, 0.0196)[2] == pytest.approx(0.198 / 20)
    # the step follows the faster output edge and the window the slower one
    both = ch.Estimate(0.0, 10.0, 0.0, 0.0, 4.0)
    assert ch.timing(both, 1.5, 0.0196)[2] == pytest.approx((4.0 * 0.0196 + 0.002) / 20)
    assert ch.timing(both, 1.5, 0.0196)[1] == pytest.approx(4 * 0.198 + 0.03)
    # the retry scale stretches the window, never the step
    assert ch.timing(slow, 1.5, 0.01, scale=3)[1] == pytest.approx(3 * ch.timing(slow, 1.5, 0.01)[1])
    assert ch.timing(slow, 1.5, 0.01, scale=3)[2] == ch.timing(slow, 1.5, 0.01)[2]


# ---------------------------------------------------------------------------
# Corners and cells
# ---------------------------------------------------------------------------

def test_most_aged_corner():
    assert ch.most_aged(CORNERS["tt"], CORNERS).name == "tt_10y"
    assert ch.most_aged(CORNERS["ss"], CORNERS).name == "ss_cdm_10y"
    assert ch.most_aged(CORNERS["ff"], CORNERS).name == "ff_vdm_10y"
    fresh_only = {name: corner for name, corner in CORNERS.items() if corner.fresh}
    assert ch.most_aged(CORNERS["tt"], fresh_only) is None


def test_three_state_cell_is_refused():
    with pytest.raises(SnagError, match="three-state output Z"):
        ch.plan_cell("sky130_fd_sc_hd__ebufn_8", TT)


def test_missing_netlist_is_named(build):
    with pytest.raises(SnagError, match=r"missing netlist .*tt_10y.*inv_1"):
        ch.need_netlist(CORNERS["tt_10y"], INV)


def test_nand3b_plan(build):
    plan = ch.plan_cell(NAND, TT)
    assert plan.inputs == ["A_N", "B", "C"]
    assert plan.outputs == ["Y"]
    assert [(a.input, a.sense) for a in plan.arcs] == [
        ("A_N", "positive_unate"), ("B", "negative_unate"), ("C", "negative_unate")]


# ---------------------------------------------------------------------------
# Decks and batches
# ---------------------------------------------------------------------------

def test_batch_deck(build):
    plan = ch.plan_cell(NAND, TT)
    points = ch.arc_points(plan, plan.arcs[1], [0.01, 1.5], [0.0005], "grid")
    batch = ch.Batch(plan, TT, "test", points, {ch.arc_key(a): ch.Estimate() for a in plan.arcs},
                     capacitance=True, leakage=True)
    texts = ch.deck_texts(batch)
    run = texts["run.sp"]
    assert run.startswith("* arc.sp")
    assert model_include("tt") in run
    assert "set num_threads=1" in run
    assert run.count("\nreset\n") == 2 and run.count("\ntran ") == 2
    assert ".include cap.sp" in run and ".include leak.sp" in run
    assert "xcell A_N B C VGND VNB VPB VPWR Y sky130_fd_sc_hd__nand3b_1" in run
    # B switches with A_N low and C high, so Y falls on the rising edge
    first = run[run.index("* point 0"):run.index("* point 1")]
    assert "alterparam hi_A_N=0\n" in first and "alterparam hi_C=1.8\n" in first
    assert "alterparam lo_B=0\n" in first and "alterparam hi_B=1.8\n" in first
    assert re.search(r"meas tran delay_1 trig v\(B\) .* rise=1 .* targ v\(Y\) .* fall=1", first)
    assert texts["cap.sp"].startswith("* cap.sp") and texts["cap.sp"].count("\ntran ") == 3
    assert texts["leak.sp"].startswith("* leak.sp") and texts["leak.sp"].count("\nop\n") == 8


def test_template_with_a_missing_field_fails(build, tmp_path, monkeypatch):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "arc.sp").write_text("* arc.sp\n$unknown_field\n")
    monkeypatch.setattr(ch, "DECKS", decks)
    with pytest.raises(SnagError, match="arc.sp: cannot fill"):
        ch.render("arc.sp", models="")
    with pytest.raises(SnagError, match="missing deck template"):
        ch.render("cap.sp")


class FakeNgspice:
    """Writes the echo files that a batch expects, with unsettled edges on request."""

    def __init__(self, unsettled=0):
        self.calls = 0
        self.unsettled = unsettled

    def __call__(self, folder, texts):
        self.calls += 1
        folder.mkdir(parents=True, exist_ok=True)
        for name, text in texts.items():
            (folder / name).write_text(text)
        count = texts["run.sp"].count("* point ")
        level = 0.5 if self.calls <= self.unsettled else 0.0
        (folder / "points.txt").write_text("".join(
            f"{k} 1e-11 5e-12 1.7e-11 1.1e-11 1e-15 -3e-15 {level} 1.8\n" for k in range(count)))
        (folder / "run.log").write_text("Netlist loading time= 7.0\n")
        return "Netlist loading time= 7.0\n", 9.5, 80.0


def test_finished_batch_is_not_run_again(build, monkeypatch):
    fake = FakeNgspice()
    monkeypatch.setattr(ch, "run_deck", fake)
    plan = inverter_plan()
    batch = one_point_batch(plan, TT)
    first = ch.execute(batch)
    assert first["reused"] is False and fake.calls == 1
    assert (batch.folder / "result.json").is_file()
    assert not (batch.folder / "result.tmp").exists()
    again = ch.execute(one_point_batch(plan, TT))
    assert again["reused"] is True and fake.calls == 1
    assert again["points"] == first["points"]

    # a changed netlist makes the batch stale
    netlist = ch.netlist_path(TT, INV)
    netlist.write_text(netlist.read_text() + "* edited\n")
    assert ch.execute(one_point_batch(plan, TT))["reused"] is False
    assert fake.calls == 2


def test_window_retry_is_logged(build, monkeypatch):
    fake = FakeNgspice(unsettled=1)
    monkeypatch.setattr(ch, "run_deck", fake)
    batch = one_point_batch(inverter_plan(), TT)
    result = ch.execute(batch)
    assert fake.calls == 2
    assert result["runs"]["retries"] == 1
    assert "ends its window" in (batch.folder / "retry.log").read_text()


def test_second_failure_fails_the_batch(build, monkeypatch):
    monkeypatch.setattr(ch, "run_deck", FakeNgspice(unsettled=2))
    batch = one_point_batch(inverter_plan(), TT)
    with pytest.raises(SnagError, match=r"retry with windows x3: .*points.txt"):
        ch.execute(batch)
    assert not (batch.folder / "result.json").exists()


def test_progress_line():
    stream = io.StringIO()
    progress = ch.Progress(stream)
    progress.add(5)
    for _ in range(3):
        progress.finish("tt inv_1 round1")
    line = stream.getvalue().split("\r")[-1]
    assert "3/5 batches, 2 left" in line
    assert line.count("#") == ch.Progress.WIDTH * 3 // 5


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


def xor_values(plan, index_1, index_2, base):
    """Point values whose delays encode the state and edge, so a swap shows."""
    values = {}
    for arc in plan.arcs:
        for state, sense in zip(arc.states, arc.senses):
            offset = base[(arc.input, logic.term(state))]
            for slew in index_1:
                for load in index_2:
                    key = ch.point_key(arc.input, arc.output, state, slew, load)
                    values[key] = {"window": 1.0, "delay_1": offset + 0.001, "slew_1": offset + 0.002,
                                   "delay_2": offset + 0.003, "slew_2": offset + 0.004,
                                   "energy_1": 0.01, "energy_2": 0.02, "sense": sense}
    return values


def test_non_unate_groups_and_edges(tmp_path):
    plan = xor_plan()
    index_1, index_2 = [0.01, 1.5], [0.0005, 0.1]
    base = {("A", "!B"): 0.1, ("A", "B"): 0.2, ("B", "!A"): 0.3, ("B", "A"): 0.4}
    settled = {"arcs": {ch.arc_key(a): {"index_1": index_1, "index_2": index_2} for a in plan.arcs},
               "estimates": {ch.arc_key(a): ch.Estimate() for a in plan.arcs},
               "path": tmp_path / "grid.json"}
    leakage = [{"state": state, "power": 1.0} for state in logic.states(["A", "B"])]
    capacitance = {pin: {"rise_capacitance": 0.002, "fall_capacitance": 0.002} for pin in "AB"}
    document = ch.assemble(plan, TT, settled, xor_values(plan, index_1, index_2, base),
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


def test_run_totals():
    results = [{"runs": {"model_loads": 1, "transients": 100, "core_seconds": 15.0,
                         "model_load_seconds": 7.0}, "reused": True},
               {"runs": {"model_loads": 1, "transients": 50, "core_seconds": 12.0,
                         "model_load_seconds": 8.0, "retries": 1}, "reused": False}]
    totals = ch.run_totals(results)
    assert totals["model_loads"] == 2 and totals["transients"] == 150
    assert totals["core_seconds"] == pytest.approx(27.0)
    assert totals["model_load_seconds"] == pytest.approx(7.5)
    assert totals["reused"] == 1 and totals["retries"] == 1


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------

def measured(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    assert match, f"no {name} in the log"
    return float(match.group(1))


@pytest.mark.flow
def test_failed_measure_names_log_and_line(tmp_path):
    deck = "\n".join(["* failing measure", "vin a 0 pulse(0 1 1n 1n 1n 5n 20n)", "r1 a 0 1k",
                      ".control", "tran 0.1n 10n",
                      "meas tran never trig v(a) val=2 rise=1 targ v(a) val=0.5 fall=1", ".endc", ".end"])
    with pytest.raises(SnagError, match=r"run.log:\d+: ngspice reported 'Error"):
        ch.run_deck(tmp_path, {"run.sp": deck})


@pytest.mark.flow
def test_fastest_point_step_halving(inverter):
    # R7: at 10 ps and 0.5 fF the step sits at its 0.5 ps floor
    plan, estimates, work, _ = inverter
    assert ch.timing(estimates["A>Y"], 0.01, 0.0005)[2] == pytest.approx(0.0005)
    point = ch.Point("A", "Y", (), 0.01, 0.0005, "grid")
    normal = ch.Batch(plan, TT, "step", [point], estimates)
    halved = ch.Batch(plan, TT, "half_step", [point], estimates, step_scale=0.5)
    first, second = [r["points"][point.key] for r in work.run_all([normal, halved])]
    for name in ("delay_1", "slew_1", "delay_2", "slew_2"):
        assert abs(first[name] - second[name]) < 0.0002, name


def inverter_header(title):
    """Title, tt models, the inv_1 netlist and its supplies for a hand-written deck."""
    return f"""* {title}
{model_include("tt")}
.include {ch.netlist_path(TT, INV).resolve()}
.temp 25
vpwr VPWR 0 1.8
vpb VPB 0 1.8
vgnd VGND 0 0
vnb VNB 0 0"""


@pytest.mark.flow
def test_grid_point_against_direct_deck(inverter):
    plan, estimates, work, root = inverter
    slew = grid.geometric(0.01, 1.5, 8)[2]
    load = grid.geometric(0.0005, 0.1267, 8)[3]
    point = ch.Point("A", "Y", (), slew, load, "grid")
    result = work.run_all([ch.Batch(plan, TT, "direct", [point], estimates)])[0]
    tables = ch.edge_values(result["points"][point.key])

    # hand deck: one ramp up at 0.1 ns and one down at 2 ns, a fixed 0.2 ps step
    ramp = slew / 0.6
    deck = f"""{inverter_header("inv_1 direct transient")}
vin A 0 pwl(0 0 0.1n 0 {0.1 + ramp}n 1.8 2n 1.8 {2 + ramp}n 0)
cy Y 0 {load * 1000}f
x1 A VGND VNB VPB VPWR Y {INV}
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
    log = run_ngspice(deck, root / "direct", "direct")
    hand = {"cell_fall": measured(log, "fall_delay"), "cell_rise": measured(log, "rise_delay"),
            "fall_transition": measured(log, "fall_slew"), "rise_transition": measured(log, "rise_slew")}
    for name, value in hand.items():
        assert tables[name] == pytest.approx(value * 1e9, abs=0.0005), name
    # the two edges differ by far more than the bound, so a swap cannot pass
    assert abs(hand["cell_rise"] - hand["cell_fall"]) * 1e9 > 0.005


@pytest.mark.flow
def test_capacitance_against_ac(inverter):
    plan, estimates, work, root = inverter
    result = work.run_all([ch.Batch(plan, TT, "capacitance", [], estimates, capacitance=True)])[0]
    charge = result["capacitance"]["A"]

    # small-signal capacitance at 1 MHz over 37 bias points, averaged over the swing
    biases = [round(0.05 * k, 2) for k in range(37)]
    deck = f"""{inverter_header("inv_1 input capacitance by AC analysis")}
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
    run_ngspice(deck, root / "ac", "ac")
    rows = [[float(w) for w in line.split()] for line in (root / "ac" / "ac.txt").read_text().splitlines()]
    assert [row[0] for row in rows] == biases
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(rows, rows[1:]))
    average = area / 1.8 / 1e-12
    # charge over swing equals the bias average of the quasi-static capacitance; 10% catches a factor of 2
    assert charge["rise_capacitance"] == pytest.approx(average, rel=0.10)
    assert charge["fall_capacitance"] == pytest.approx(average, rel=0.10)
    assert 0.0005 < average < 0.01
