# ---------------------------------------------------------------------------
# test_states_library.py  per-state when groups through OpenSTA and Yosys
# ---------------------------------------------------------------------------
import bisect
import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from snag import dcalc, liberty, logic, mapping
from snag import path as replay
from snag.config import CELLS, PREFIX, load_corners

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases"
PLANTED  = CASES / "states" / "tt"
DESIGN   = CASES / "designs" / "states.v"
PATHS    = CASES / "designs" / "path.v"
MAP      = CASES / "designs" / "map.v"
NETLISTS = CASES / "netlists"
TT       = load_corners(ROOT / "signoff" / "snag.limits.toml")["tt"]
A2BB2O   = PREFIX + "a2bb2o_4"
FA       = PREFIX + "fa_1"
PLACED   = [PREFIX + name for name in ("buf_1", "inv_1", "nand2_1", "a2bb2o_4", "fa_1")]
GRADED   = [A2BB2O, FA]
ORDERS   = ("planted", "reversed")

# Arc of each tied path (path pin, output) and its groups as planted
ARCS = {A2BB2O: ("A1_N", "X"), FA: ("A", "SUM")}
STATES = [(A2BB2O, "!A2_N&!B1&!B2"), (A2BB2O, "!A2_N&!B1&B2"), (A2BB2O, "!A2_N&B1&!B2"),
          (FA, "!B&!CIN"), (FA, "!B&CIN"), (FA, "B&!CIN"), (FA, "B&CIN")]

# Gap allowed between an OpenSTA figure and the planted table at OpenSTA's
# slew and load, which are printed to 1e-6 ns and 1e-6 pF
TABLE_MATCH_NS = 2e-5


@pytest.fixture(autouse=True)
def repository_root(monkeypatch):
    monkeypatch.chdir(ROOT)


# ---------------------------------------------------------------------------
# Library
# ---------------------------------------------------------------------------

def planted_cells(order):
    """The planted cells as SNAG's writer takes them, with every cell's groups in the given order."""
    cells = [liberty.load_cell(PLANTED / f"{cell}.json", cell, TT) for cell in PLACED]
    if order == "reversed":
        cells = [replace(cell, data={**cell.data, "arcs": cell.data["arcs"][::-1]}) for cell in cells]
    return cells


def write_library(folder, order):
    folder.mkdir(parents=True)
    path = folder / "tt.lib"
    cells = planted_cells(order)
    path.write_text(liberty.library_text(TT, cells, PLANTED))
    liberty.compare(liberty.read(path), cells, path)
    return path


def timing_groups(library, cell, related, output):
    pin = library.group("cell", cell).group("pin", output)
    return [g for g in pin.groups_of("timing") if g.attributes.get("related_pin") == related]


def bracket(axis, value):
    k = max(0, min(len(axis) - 2, bisect.bisect_right(axis, value) - 1))
    return k, (value - axis[k]) / (axis[k + 1] - axis[k])


def interpolate(group, edge, slew, load):
    """Bilinear value of a group's cell_rise or cell_fall table."""
    table = group.group(f"cell_{edge}").table
    i, s = bracket(table.index_1, slew)
    j, t = bracket(table.index_2, load)
    v = table.values
    return ((1 - s) * (1 - t) * v[i][j] + s * (1 - t) * v[i + 1][j]
            + (1 - s) * t * v[i][j + 1] + s * t * v[i + 1][j + 1])


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """{order: (library path, report_dcalc delays on states.v)} of the library in both group orders."""
    out = {}
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        for order in ORDERS:
            folder = tmp_path_factory.mktemp(order)
            path = write_library(folder / "lib", order)
            out[order] = path, dcalc.corner_delays(TT, GRADED, path.parent, folder / "dcalc", (), DESIGN)
    return out


def test_planted_tables_are_all_unequal():
    for cell in planted_cells("planted"):
        values = [value for arc in cell.data["arcs"] for name in liberty.DELAY_TABLES
                  for row in arc[name] for value in row]
        assert len(set(values)) == len(values), cell.name


@pytest.mark.parametrize("order", ORDERS)
def test_library_holds_same_and_mixed_sense_groups_in_its_order(runs, order):
    library = liberty.read(runs[order][0])
    a2bb2o = timing_groups(library, A2BB2O, "A1_N", "X")
    full_adder = timing_groups(library, FA, "A", "SUM")
    whens = [[g.attributes["when"] for g in groups] for groups in (a2bb2o, full_adder)]
    planted = [[when for cell, when in STATES if cell == name] for name in GRADED]
    assert [sorted(found) for found in whens] == planted
    step = 1 if order == "planted" else -1
    assert whens[0] == ["!A2_N&!B1&!B2", "!A2_N&!B1&B2", "!A2_N&B1&!B2"][::step]
    assert {g.attributes["timing_sense"] for g in a2bb2o} == {"negative_unate"}
    assert sorted(g.attributes["timing_sense"] for g in full_adder) == ["negative_unate"] * 2 + ["positive_unate"] * 2
    assert all(g.attributes["sdf_cond"] == liberty.sdf_condition(g.attributes["when"]) for g in a2bb2o + full_adder)


# ---------------------------------------------------------------------------
# report_dcalc
# ---------------------------------------------------------------------------

def group_of(library, key):
    _, cell, related, output, _, sense, when, _ = key
    found = [g for g in timing_groups(library, cell, related, output)
             if g.attributes.get("timing_sense") == sense and g.attributes.get("when") == when]
    assert len(found) == 1, key
    return found[0]


@pytest.mark.parametrize("order", ORDERS)
def test_dcalc_gives_every_group_its_own_table_value(runs, order):
    path, delays = runs[order]
    library = liberty.read(path)
    expected = {("tt", cell) + arc for cell in GRADED for arc in dcalc.library_arcs(library, cell, path)}
    assert set(delays) == expected and len(expected) == 60
    for key, delay in delays.items():
        own = group_of(library, key)
        edge = key[-1]
        table = own.group(f"cell_{edge}").table
        assert delay.input_slew_ns not in table.index_1 and delay.load_pf not in table.index_2
        value = interpolate(own, edge, delay.input_slew_ns, delay.load_pf)
        assert abs(value - delay.delay_ns) <= TABLE_MATCH_NS, f"{key}: {delay.delay_ns} against {value}"
        for other in timing_groups(library, key[1], key[2], key[3]):
            if other is not own and other.group(f"cell_{edge}") is not None:
                value = interpolate(other, edge, delay.input_slew_ns, delay.load_pf)
                assert abs(value - delay.delay_ns) > TABLE_MATCH_NS, f"{key} also fits line {other.line}"


def test_both_group_orders_give_the_same_figures(runs):
    figures = [{key: (d.delay_ns, d.slew_ns) for key, d in runs[order][1].items()} for order in ORDERS]
    assert figures[0] == figures[1]


def test_a2bb2o_4_groups_keep_their_planted_scales(runs):
    # A1_N groups planted with the scales 1.0, 1.5 and 1.2 in file order
    delays = runs["reversed"][1]
    for edge in ("rise", "fall"):
        values = [delays[("tt", A2BB2O, "A1_N", "X", "combinational", "negative_unate", when, edge)].delay_ns
                  for _, when in STATES[:3]]
        assert values[0] < values[2] < values[1]


# ---------------------------------------------------------------------------
# Tied paths
# ---------------------------------------------------------------------------
# Each tied path is path.v's path of its cell with the side inputs set to
# one state. OpenSTA must time its graded stage with that state's group and
# write_path_spice must hold the side inputs at the same levels.

DECK_LEVEL = re.compile(r"^v\S*\s+s3/(\S+)\s+0\s+(\S+)\s*$", re.MULTILINE)


def state_of(when, cell):
    """{side input: level} of the one state in which a per-state when holds."""
    inputs = set().union(*(logic.names(logic.parse(text)) for text in CELLS[cell].functions.values()))
    sides = sorted(inputs - {ARCS[cell][0]})
    found = [state for state in logic.states(sides) if logic.evaluate(logic.parse(when), state)]
    assert len(found) == 1, when
    return found[0]


def tied_design(folder, cell, state):
    """path.v's module of a cell alone, its graded stage tied to the state."""
    text = PATHS.read_text()
    module = f"module path_{cell[len(PREFIX):]} "
    start = text.index(module)
    body = text[start:text.index("endmodule\n", start) + len("endmodule\n")]
    graded = next(line for line in body.splitlines() if re.match(rf"\s*{cell}\s+s3\s*\(", line))
    tied_line = graded
    for pin, level in state.items():
        tied_line, count = re.subn(rf"\.{pin}\(1'b[01]\)", f".{pin}(1'b{level})", tied_line)
        assert count == 1, pin
    body = body.replace(graded, tied_line)
    design = folder / "path.v"
    design.write_text(body)
    return replay.read_design(design)[f"path_{cell[len(PREFIX):]}"]


@pytest.fixture(scope="module")
def tied(runs, tmp_path_factory):
    """{(order, cell, when): (timing, {edge: deck text})} of every tied path through both libraries."""
    netlists = tmp_path_factory.mktemp("netlists")
    shutil.copytree(NETLISTS, netlists / "fresh")
    out = {}
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        patch.setattr(replay, "NETLISTS", netlists)
        for order in ORDERS:
            for cell, when in STATES:
                folder = tmp_path_factory.mktemp("tied")
                path = tied_design(folder, cell, state_of(when, cell))
                assert path.tied("s3") == state_of(when, cell)
                timing, decks = replay.run_sta(runs[order][0], path, folder / "sta", TT.process)
                out[(order, cell, when)] = timing, {edge: deck.read_text() for edge, deck in decks.items()}
    return out


def stage_group(library, delays, cell, stage):
    """(group whose planted value at the stage's slew and load matches its delay, the values of all groups).

    The slew and load are those that report_dcalc printed for the same
    instance on states.v, which drives and loads it as the path does.
    """
    related, output = ARCS[cell]
    edge = stage.output_edge
    sense = "positive_unate" if stage.input_edge == edge else "negative_unate"
    figures = [delay for key, delay in delays.items()
               if key[1:4] == (cell, related, output) and key[5] == sense and key[-1] == edge]
    assert len({(d.input_slew_ns, d.load_pf) for d in figures}) == 1
    slew, load = figures[0].input_slew_ns, figures[0].load_pf
    values = {g.attributes["when"]: interpolate(g, edge, slew, load) for g in timing_groups(library, cell, related,
                                                                                             output)}
    used = [when for when, value in values.items() if abs(value - stage.delay_ns) <= TABLE_MATCH_NS]
    return used, values


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("cell, when", STATES)
def test_tied_path_is_timed_with_its_state_group(runs, tied, order, cell, when):
    library_path, delays = runs[order]
    library = liberty.read(library_path)
    timing, _ = tied[(order, cell, when)]
    for input_edge in replay.EDGES:
        stage = next(stage for stage in timing.stages[input_edge] if stage.instance == "s3")
        assert (stage.pin, stage.output) == ARCS[cell]
        used, values = stage_group(library, delays, cell, stage)
        assert used == [when], f"{input_edge} input: stage {stage.delay_ns} ns, groups {values}"
        others = [value for other, value in values.items() if other != when]
        assert all(abs(value - stage.delay_ns) > TABLE_MATCH_NS for value in others)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("cell, when", STATES)
def test_tied_deck_holds_the_side_levels_of_the_group_used(runs, tied, order, cell, when):
    library_path, delays = runs[order]
    library = liberty.read(library_path)
    timing, decks = tied[(order, cell, when)]
    for input_edge in replay.EDGES:
        stage = next(stage for stage in timing.stages[input_edge] if stage.instance == "s3")
        used, _ = stage_group(library, delays, cell, stage)
        assert len(used) == 1
        levels = {}
        for pin, volts in DECK_LEVEL.findall(decks[input_edge]):
            if pin not in ("VGND", "VNB", "VPB", "VPWR"):
                assert pin not in levels, f"{pin} set twice"
                levels[pin] = round(float(volts) / TT.vdd, 6)
        assert levels == {pin: float(level) for pin, level in state_of(used[0], cell).items()}
        assert logic.evaluate(logic.parse(used[0]), levels) == 1


# ---------------------------------------------------------------------------
# Mapping
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", ORDERS)
def test_map_design_maps_onto_the_state_library(runs, tmp_path, order):
    counts = mapping.map_corner(runs[order][0], MAP, mapping.top_module(MAP), tmp_path)
    assert counts and set(counts) <= set(PLACED)
