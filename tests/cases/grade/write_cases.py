# ---------------------------------------------------------------------------
# write_cases.py  fresh and aged Liberty cases of the grader
# ---------------------------------------------------------------------------
# Written by the SNAG project. Run from this folder with python3
# write_cases.py; the .lib files are committed.
from pathlib import Path

PREFIX = "sky130_fd_sc_hd__"
SLEWS  = [0.01, 1.5]
LOADS  = [0.0005, 0.05]

# Pin capacitance of the three-state Z, fresh and aged
Z_FRESH = 0.0122541
Z_AGED  = 0.0116897


def scaled(rows, factor):
    return [[v * factor for v in row] for row in rows]


def shifted(rows, step):
    return [[v + step for v in row] for row in rows]


SLOW   = [[0.05, 0.1], [0.2, 0.3]]
FLAT   = [[0.1, 0.1], [0.1, 0.1]]
FALL   = [[0.02, 0.05], [0.06, 0.09]]
SLEW   = [[0.01, 0.04], [0.1, 0.3]]
DRIVER = [[0.1, 0.2], [0.3, 0.4]]
OFF    = [[0.03, 0.03], [0.05, 0.05]]


def group(pin, sense, kind="combinational", fresh=None, aged=None, when=None, output=None):
    """A timing group as {table name: (fresh rows, aged rows)}; None marks a scalar zero transition.
    output is the cell's first output unless given."""
    return {"pin": pin, "sense": sense, "kind": kind, "when": when, "output": output,
            "tables": dict(zip(("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
                               zip(fresh, aged)))}


CELLS = {
    "inv_1": ("Y", None, [
        # rise: 0.5 ps fresh at the fastest point; fall: a negative delay that gets more negative
        group("A", "negative_unate",
              fresh=[[[0.0005, 0.030], [0.100, 0.200]], [[-0.121, 0.010], [0.020, 0.080]],
                     SLEW, [[0.008, 0.03], [0.09, 0.25]]],
              aged=[[[0.0035, 0.031], [0.101, 0.201]], [[-0.130, 0.010], [0.020, 0.080]],
                    [[0.011, 0.043], [0.101, 0.302]], [[0.008, 0.03], [0.09, 0.25]]]),
    ]),
    "nand2_1": ("Y", None, [
        # 0.19 ps and 0.21 ps past a 5% derate, either side of the 0.2 ps noise
        group("A", "negative_unate", fresh=[FLAT, FALL, SLEW, SLEW],
              aged=[[[0.10519, 0.104], [0.103, 0.102]], FALL, SLEW, SLEW]),
        group("B", "negative_unate", fresh=[FLAT, FALL, SLEW, SLEW],
              aged=[[[0.10521, 0.104], [0.103, 0.102]], FALL, SLEW, SLEW]),
    ]),
    "buf_1": ("X", None, [
        # internal node: rise passes the plain tables, fall misses by 15 ps
        group("A", "positive_unate", fresh=[SLOW, SLOW, SLEW, SLEW],
              aged=[scaled(SLOW, 1.04), scaled(SLOW, 1.10), SLEW, SLEW]),
    ]),
    "nand3b_1": ("Y", None, [
        group("A_N", "positive_unate", fresh=[SLOW, SLOW, SLEW, SLEW],
              aged=[shifted(SLOW, 0.0003), scaled(SLOW, 1.08), SLEW, SLEW]),
        group("B", "negative_unate", fresh=[SLOW, FALL, SLEW, SLEW], aged=[SLOW, FALL, SLEW, SLEW]),
        group("C", "negative_unate", fresh=[SLOW, FALL, SLEW, SLEW], aged=[SLOW, FALL, SLEW, SLEW]),
    ]),
    "ebufn_8": ("Z", "TE_B", [
        group("A", "positive_unate", fresh=[DRIVER, DRIVER, SLEW, SLEW],
              aged=[shifted(DRIVER, 0.01), DRIVER, shifted(SLEW, 0.002), SLEW]),
        group("TE_B", "negative_unate", "three_state_enable", fresh=[DRIVER, DRIVER, SLEW, SLEW],
              aged=[shifted(DRIVER, 0.02), DRIVER, SLEW, SLEW]),
        group("TE_B", "positive_unate", "three_state_disable", fresh=[OFF, OFF, None, None],
              aged=[OFF, OFF, None, None]),
    ]),
    "mux2i_1": ("Y", None, [
        # two negative groups of A0, one state 3% slower rising and the other 9%
        group("A0", "negative_unate", fresh=[FLAT, FALL, SLEW, SLEW], aged=[scaled(FLAT, 1.03), FALL, SLEW, SLEW],
              when="!A1&!S"),
        group("A0", "negative_unate", fresh=[FLAT, FALL, SLEW, SLEW], aged=[scaled(FLAT, 1.09), FALL, SLEW, SLEW],
              when="A1&!S"),
        group("A1", "negative_unate", fresh=[FLAT, FALL, SLEW, SLEW], aged=[FLAT, FALL, SLEW, SLEW], when="!A0&S"),
        group("A1", "negative_unate", fresh=[FLAT, FALL, SLEW, SLEW], aged=[FLAT, FALL, SLEW, SLEW], when="A0&S"),
        # one sense 8% slower rising, the other 2%
        group("S", "positive_unate", fresh=[SLOW, SLOW, SLEW, SLEW], aged=[scaled(SLOW, 1.08), SLOW, SLEW, SLEW],
              when="A0&!A1"),
        group("S", "negative_unate", fresh=[SLOW, SLOW, SLEW, SLEW], aged=[scaled(SLOW, 1.02), SLOW, SLEW, SLEW],
              when="!A0&A1"),
    ]),
    "fa_1": ("COUT", None, [
        group("A", "positive_unate", fresh=[SLOW, SLOW, SLEW, SLEW], aged=[SLOW, SLOW, SLEW, SLEW], when="!B&CIN"),
        group("A", "positive_unate", fresh=[SLOW, SLOW, SLEW, SLEW], aged=[SLOW, SLOW, SLEW, SLEW], when="B&!CIN"),
        # the states of SUM: 2% and 4% slower falling with A following, 10% and 6% with A inverted
        group("A", "positive_unate", fresh=[DRIVER, DRIVER, SLEW, SLEW],
              aged=[DRIVER, scaled(DRIVER, 1.02), SLEW, SLEW], when="!B&!CIN", output="SUM"),
        group("A", "negative_unate", fresh=[DRIVER, DRIVER, SLEW, SLEW],
              aged=[DRIVER, scaled(DRIVER, 1.10), SLEW, SLEW], when="!B&CIN", output="SUM"),
        group("A", "negative_unate", fresh=[DRIVER, DRIVER, SLEW, SLEW],
              aged=[DRIVER, scaled(DRIVER, 1.06), SLEW, SLEW], when="B&!CIN", output="SUM"),
        group("A", "positive_unate", fresh=[DRIVER, DRIVER, SLEW, SLEW],
              aged=[DRIVER, scaled(DRIVER, 1.04), SLEW, SLEW], when="B&CIN", output="SUM"),
    ]),
}


def text_of(values):
    return ", ".join(f"{v:.10g}" for v in values)


def table_lines(name, index_1, index_2, rows):
    if rows is None:
        return [f'{name} ("scalar") {{', '    values ("0.0");', "}"]
    quoted = [f'"{text_of(row)}"' for row in rows]
    values = [f"    values ({quoted[0]}, \\"] + [f"            {row}, \\" for row in quoted[1:-1]]
    values = values + [f"            {quoted[-1]});"] if len(quoted) > 1 else [f"    values ({quoted[0]});"]
    return ([f'{name} ("delay_template_2x2") {{', f'    index_1 ("{text_of(index_1)}");',
             f'    index_2 ("{text_of(index_2)}");'] + values + ["}"])


def library(corner, side, changes=None):
    """Liberty text of every case cell at one corner; side picks the fresh or aged tables.
    A group is named (cell, pin, kind) and its condition, if it has one. changes maps a group and a
    table name to (index_1, index_2, rows) to replace, a group, or a group and its output, to None to
    drop it, a group and "when" to another condition, (cell, output, "order") to the order of that
    output's groups, and a cell name to None to drop the cell."""
    changes = changes or {}
    lines = [f"/* Grading case {corner}, written by the SNAG project with write_cases.py. */",
             f'library ("case_{corner}") {{',
             '    delay_model : "table_lookup";', '    time_unit : "1ns";',
             '    capacitive_load_unit (1, "pf");']
    for short, (output, enable, groups) in CELLS.items():
        if changes.get(short, "keep") is None:
            continue
        offset = (Z_FRESH if side == 0 else Z_AGED) if enable else 0.0
        pins = [g["pin"] for g in groups]
        lines += [f'    cell ("{PREFIX}{short}") {{']
        for pin in dict.fromkeys(pins):
            lines += [f'        pin ("{pin}") {{', '            direction : "input";',
                      "            capacitance : 0.002;", "        }"]
        outputs = dict.fromkeys(g["output"] or output for g in groups)
        for name in outputs:
            lines += pin_lines(short, name, enable, offset, [g for g in groups if (g["output"] or output) == name],
                               side, changes)
        lines.append("    }")
    lines.append("}")
    return "\n".join(lines) + "\n"


def pin_lines(short, output, enable, offset, groups, side, changes):
    lines = [f'        pin ("{output}") {{', '            direction : "output";']
    if enable:
        lines += [f"            capacitance : {offset:.10g};", '            function : "A";',
                  f'            three_state : "{enable}";']
    if (short, output, "order") in changes:
        groups = [groups[k] for k in changes[(short, output, "order")]]
    for entry in groups:
        key = (short, entry["pin"], entry["kind"]) + ((entry["when"],) if entry["when"] else ())
        if changes.get(key, "keep") is None or changes.get(key + (output,), "keep") is None:
            continue
        when = changes.get(key + ("when",), entry["when"])
        lines += ["            timing () {", f'                related_pin : "{entry["pin"]}";',
                  f'                timing_sense : "{entry["sense"]}";',
                  f'                timing_type : "{entry["kind"]}";']
        if when:
            lines.append(f'                when : "{when}";')
        for name, pair in entry["tables"].items():
            index_1, index_2, rows = SLEWS, [load + offset for load in LOADS], pair[side]
            if key + (name,) in changes:
                index_1, index_2, rows = changes[key + (name,)]
            lines += ["                " + line for line in table_lines(name, index_1, index_2, rows)]
        lines.append("            }")
    lines.append("        }")
    return lines


def main():
    folder = Path(__file__).parent
    fresh_z = [load + Z_FRESH for load in LOADS]
    cases = {
        "tt.lib":               library("tt", 0),
        "tt_10y.lib":           library("tt_10y", 1),
        "tt_10y_index_1.lib":    library("tt_10y", 1, {("inv_1", "A", "combinational", "cell_rise"):
                                                       ([0.01, 1.4], LOADS, [[0.0035, 0.031], [0.101, 0.201]])}),
        "tt_10y_index_2.lib":    library("tt_10y", 1, {("nand2_1", "B", "combinational", "cell_fall"):
                                                       (SLEWS, [0.0005, 0.06], FALL)}),
        "tt_10y_external.lib":   library("tt_10y", 1, {("ebufn_8", "TE_B", "three_state_enable", "cell_rise"):
                                                       (SLEWS, fresh_z, DRIVER)}),
        "tt_10y_no_group.lib":   library("tt_10y", 1, {("nand2_1", "B", "combinational"): None}),
        "tt_10y_no_nand3b.lib":  library("tt_10y", 1, {"nand3b_1": None}),
        "tt_10y_reordered.lib":  library("tt_10y", 1, {("fa_1", "SUM", "order"): [3, 2, 1, 0],
                                                       ("mux2i_1", "Y", "order"): [5, 4, 3, 2, 1, 0]}),
        "tt_10y_swapped_when.lib": library("tt_10y", 1, {
            ("mux2i_1", "S", "combinational", "A0&!A1", "when"): "!A0&A1",
            ("mux2i_1", "S", "combinational", "!A0&A1", "when"): "A0&!A1"}),
        "tt_10y_no_sense.lib":   library("tt_10y", 1, {("fa_1", "A", "combinational", "!B&CIN", "SUM"): None}),
    }
    for name, text in cases.items():
        (folder / name).write_text(text)

    # a value that is not a number, kept at its own line for the reader's message
    garbled = cases["tt_10y.lib"].replace('"0.0035, 0.031"', '"0.0035, 0.O31"', 1)
    (folder / "tt_10y_garbled.lib").write_text(garbled)


if __name__ == "__main__":
    main()
