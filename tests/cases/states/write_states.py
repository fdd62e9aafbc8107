# ---------------------------------------------------------------------------
# write_states.py  planted per-state cell results for the unit library
# ---------------------------------------------------------------------------
# Written by the SNAG project. Run from the repository root with
# build/venv/bin/python tests/cases/states/write_states.py; the files in
# tests/cases/states/tt and the library tests/cases/dcalc/states.lib, which
# SNAG's own writer makes of them, are committed. Every table is planted, not
# simulated. An arc with several sensitising side states gets one group per
# state, each with its own scale, and the three A1_N groups of a2bb2o_4 carry
# the scales 1.0, 1.5 and 1.2.
import json
from pathlib import Path

from snag import liberty, logic
from snag.config import CELLS, PREFIX, UNITS, load_corners

FOLDER  = Path(__file__).parent / "tt"
LIBRARY = Path(__file__).parents[1] / "dcalc" / "states.lib"
TITLE   = ("/* Written by the SNAG project with snag.liberty.library_text from the planted tables of "
           "tests/cases/states/tt (write_states.py), not from ngspice runs. */")
SLEWS   = [0.01, 0.05, 0.2, 0.8, 1.5]
LOADS   = [0.0005, 0.003, 0.012, 0.05]

# cell: (inputs in kit order, first scale number)
PLANTED = {
    "buf_1":    (["A"], 0),
    "inv_1":    (["A"], 1),
    "nand2_1":  (["A", "B"], 2),
    "a2bb2o_4": (["A1_N", "A2_N", "B1", "B2"], 4),
    "fa_1":     (["A", "B", "CIN"], 16),
}
PROBE_SCALES = {("a2bb2o_4", "A1_N"): [1.0, 1.5, 1.2]}

# Table kinds
# factor and offset (ns or pJ) of each kind, so that no two kinds share a value
KINDS = {
    "cell_rise":       (1.00, 0.0000),
    "cell_fall":       (0.83, 0.0011),
    "rise_transition": (1.37, 0.0023),
    "fall_transition": (1.19, 0.0037),
    "rise_power":      (0.011, 0.0001),
    "fall_power":      (0.009, 0.0002),
}


def scale_of(number):
    """Scale of the group with this number, unlike that of every other group of the cell.

    The scales are odd multiples of 0.025, so none equals a probe scale.
    """
    return 1.025 + 0.05 * ((7 * number) % 23)


def table(kind, scale, number):
    """Planted values, with a small step by group number so that two scales never meet on the grid."""
    factor, offset = KINDS[kind]
    return [[round(scale * factor * (0.021 + 0.31 * slew + 4.7 * load + 0.0013 * i + 0.0007 * j)
                   + offset + 0.000013 * number, 9)
             for j, load in enumerate(LOADS)] for i, slew in enumerate(SLEWS)]


def arcs_of(name, inputs, first):
    cell = CELLS[PREFIX + name]
    arcs, number = [], first
    for arc in logic.cell_arcs(cell.functions, inputs):
        scales = PROBE_SCALES.get((name, arc.input))
        for k, (state, sense) in enumerate(zip(arc.states, arc.senses)):
            scale = scales[k] if scales else scale_of(number)
            entry = {"input": arc.input, "output": arc.output, "sense": logic.SENSES[sense],
                     "when": logic.term(state) if len(arc.states) > 1 else None,
                     "index_1": SLEWS, "index_2": LOADS}
            for kind in KINDS:
                entry[kind] = table(kind, scale, number)
            entry["states"] = []
            arcs.append(entry)
            number += 1
    return arcs


def cell_data(name, inputs, first, corner):
    cell = CELLS[PREFIX + name]
    pins = {pin: {"direction": "input", "rise_capacitance": round(0.0021 + 0.00013 * k, 6),
                  "fall_capacitance": round(0.0019 + 0.00011 * k, 6)} for k, pin in enumerate(inputs)}
    for output, function in cell.functions.items():
        pins[output] = {"direction": "output", "function": function, "max_capacitance": 0.05}
    leakage = [{"when": logic.term(state), "power": round(0.0007 * (k + 1), 6)}
               for k, state in enumerate(logic.states(inputs))]
    return {"cell": PREFIX + name, "corner": corner.name, "process": corner.process, "vdd": corner.vdd,
            "temp": corner.temp, "units": UNITS, "pins": pins, "arcs": arcs_of(name, inputs, first),
            "leakage": leakage,
            "cell_leakage_power": round(sum(s["power"] for s in leakage) / len(leakage), 9), "misses": []}


def main():
    corner = load_corners()["tt"]
    FOLDER.mkdir(exist_ok=True)
    cells = []
    for name, (inputs, first) in PLANTED.items():
        path = FOLDER / f"{PREFIX}{name}.json"
        path.write_text(json.dumps(cell_data(name, inputs, first, corner), indent=1) + "\n")
        cells.append(liberty.load_cell(path, PREFIX + name, corner))

    # library, its generated title line replaced
    text = liberty.library_text(corner, cells, FOLDER)
    LIBRARY.write_text(TITLE + "\n" + text.split("\n", 1)[1])
    liberty.compare(liberty.read(LIBRARY), cells, LIBRARY)


if __name__ == "__main__":
    main()
