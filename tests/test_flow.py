# ---------------------------------------------------------------------------
# test_flow.py  checks on what the flow built
# ---------------------------------------------------------------------------
import json

import pytest

from snag import config
from snag.config import BUILD

from conftest import cell_library

# These read build/ and so run after `snag run` (tests/run keeps that order);
# a missing result fails.


def characterised(corner, cell):
    path = BUILD / "char" / corner / f"{cell}.json"
    assert path.is_file(), f"{path} is missing: run snag run first"
    return json.loads(path.read_text())


def test_shared_grid():
    corners = config.load_corners()
    for name in config.DEFAULT_CORNERS:
        corner = corners[name]
        if corner.fresh:
            continue
        fresh = config.fresh_corner(corner, corners).name
        for cell in config.CI_CELLS:
            aged_arcs = {(a["input"], a["output"], a["when"]): a for a in characterised(name, cell)["arcs"]}
            fresh_arcs = {(a["input"], a["output"], a["when"]): a for a in characterised(fresh, cell)["arcs"]}
            assert aged_arcs.keys() == fresh_arcs.keys()
            for key, arc in aged_arcs.items():
                assert arc["index_1"] == fresh_arcs[key]["index_1"], (cell, key)
                assert simulated(arc) == simulated(fresh_arcs[key]), (cell, key)


def simulated(arc):
    """The simulated loads of an arc; a three-state output's index adds its own capacitance."""
    return arc.get("external_loads", arc["index_2"])


def test_three_state_index_is_simulated_load_plus_pin_capacitance(tmp_path):
    cell = "sky130_fd_sc_hd__ebufn_8"
    corners = config.load_corners()
    for name in config.DEFAULT_CORNERS:
        data = characterised(name, cell)
        grid_path = BUILD / "char" / "grid" / corners[name].process / f"{cell}.json"
        grids = {(a["input"], a["output"]): a for a in json.loads(grid_path.read_text())["arcs"]}
        _, library = cell_library(corners[name], cell, tmp_path)
        pin = library.group("cell", cell).group("pin", "Z")
        capacitance = pin.attributes["capacitance"]
        assert capacitance == data["pins"]["Z"]["capacitance"] > 0.005
        loads = {}
        for timing in pin.groups_of("timing"):
            table = timing.group("cell_rise").table
            loads[timing.attributes["related_pin"]] = [total - capacitance for total in table.index_2]
        assert set(loads) == {"A", "TE_B"}
        for related, external in loads.items():
            assert external == pytest.approx(grids[(related, "Z")]["index_2"], rel=1e-9, abs=1e-12), name

        # max_capacitance is on the same total as the index
        top = max(grids[key]["index_2"][-1] for key in grids)
        assert capacitance < pin.attributes["max_capacitance"] <= top + capacitance


def test_aged_pmos_slower_nmos_edge_unchanged():
    # inv_1: the aged PMOS slows the rising output, while the falling output,
    # driven by the unchanged NMOS, moves by well under the slowdown.
    cell = "sky130_fd_sc_hd__inv_1"
    fresh, aged = characterised("tt", cell)["arcs"][0], characterised("tt_10y", cell)["arcs"][0]
    rows, columns = len(fresh["index_1"]), len(fresh["index_2"])
    for i in range(rows):
        for j in range(columns):
            assert aged["cell_rise"][i][j] > fresh["cell_rise"][i][j]
    middle = (rows // 2, columns // 2)
    rise = aged["cell_rise"][middle[0]][middle[1]] / fresh["cell_rise"][middle[0]][middle[1]] - 1
    fall = aged["cell_fall"][middle[0]][middle[1]] / fresh["cell_fall"][middle[0]][middle[1]] - 1
    assert rise > 0.03
    assert abs(fall) < rise / 4


def test_top_load_reaches_the_slew_limit():
    # The grid's top load is where the most aged corner's output slew reaches
    # 1.5 ns; read back from the tables, whose points are direct runs.
    for cell in config.CI_CELLS:
        aged, fresh = characterised("tt_10y", cell), characterised("tt", cell)
        for data, low, high in ((aged, 1.47, 1.53), (fresh, 0.0, 1.5)):
            for arc in data["arcs"]:
                if arc.get("zero_transitions"):
                    continue
                worst = max(row[-1] for name in ("rise_transition", "fall_transition")
                            for row in arc[name])
                assert low <= worst <= high, (cell, data["corner"], arc["input"], worst)
                pin = data["pins"][arc["output"]]
                assert pin["max_capacitance"] <= arc["index_2"][-1]
