# ---------------------------------------------------------------------------
# write_library.py  nine-cell report_dcalc case from tt.lib
# ---------------------------------------------------------------------------
# Written by the SNAG project. Run from this folder with python3
# write_library.py; library.lib is committed. It holds the CI cells of tt.lib
# as they are and project-written 2x2 tables of the other four cells of the
# default library, every group with its own values so that a figure matched
# to the wrong group is seen.
from pathlib import Path

PREFIX = "sky130_fd_sc_hd__"
SLEWS  = [0.01, 1.5]
LOADS  = [0.0005, 0.1]

SUM_SAME  = {"A": "(!B&!CIN)|(B&CIN)", "B": "(!A&!CIN)|(A&CIN)", "CIN": "(!A&!B)|(A&B)"}
SUM_OTHER = {"A": "(!B&CIN)|(B&!CIN)", "B": "(!A&CIN)|(A&!CIN)", "CIN": "(!A&B)|(A&!B)"}

# cell: (inputs, {output: (function, [(related pin, sense, when)])})
CELLS = {
    "mux2i_1": (["A0", "A1", "S"], {"Y": ("!((A0&!S)|(A1&S))", [
        ("A0", "negative_unate", None),
        ("A1", "negative_unate", None),
        ("S", "positive_unate", "A0&!A1"),
        ("S", "negative_unate", "!A0&A1")])}),
    "a2bb2o_4": (["A1_N", "A2_N", "B1", "B2"], {"X": ("(!A1_N&!A2_N)|(B1&B2)", [
        ("A1_N", "negative_unate", None),
        ("A2_N", "negative_unate", None),
        ("B1", "positive_unate", None),
        ("B2", "positive_unate", None)])}),
    "fa_1": (["A", "B", "CIN"], {
        "COUT": ("(A&B)|(A&CIN)|(B&CIN)", [(pin, "positive_unate", None) for pin in ("A", "B", "CIN")]),
        "SUM": ("A^B^CIN", [group for pin in ("A", "B", "CIN")
                            for group in ((pin, "positive_unate", SUM_SAME[pin]),
                                          (pin, "negative_unate", SUM_OTHER[pin]))])}),
    "o311ai_2": (["A1", "A2", "A3", "B1", "C1"], {"Y": ("!((A1|A2|A3)&B1&C1)", [
        (pin, "negative_unate", None) for pin in ("A1", "A2", "A3", "B1", "C1")])}),
}

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def rows(number, table):
    """2x2 values of one table, unlike those of every other group and table."""
    base = 0.02 + 0.004 * number + 0.001 * table
    return [[base, base + 0.5], [base + 0.1, base + 0.6]]


def text_of(values):
    return ", ".join(f"{v:.10g}" for v in values)


def cell_lines(name, inputs, outputs, first):
    lines = [f'    cell ("{PREFIX}{name}") {{']
    for pin in inputs:
        lines += [f'        pin ("{pin}") {{', '            direction : "input";',
                  "            capacitance : 0.002;", "        }"]
    number = first
    for output, (function, groups) in outputs.items():
        lines += [f'        pin ("{output}") {{', '            direction : "output";',
                  f'            function : "{function}";']
        for pin, sense, when in groups:
            lines += ["            timing () {", f'                related_pin : "{pin}";',
                      f'                timing_sense : "{sense}";',
                      '                timing_type : "combinational";']
            if when:
                lines.append(f'                when : "{when}";')
            for k, table in enumerate(TABLES):
                values = rows(number, k)
                lines += [f'                {table} ("delay_template_2x2") {{',
                          f'                    index_1 ("{text_of(SLEWS)}");',
                          f'                    index_2 ("{text_of(LOADS)}");',
                          f'                    values ("{text_of(values[0])}", \\',
                          f'                            "{text_of(values[1])}");',
                          "                }"]
            lines.append("            }")
            number += 1
        lines.append("        }")
    lines.append("    }")
    return lines, number


def main():
    folder = Path(__file__).parent
    text = (folder / "tt.lib").read_text()
    end = text.rstrip().rindex("}")
    template = ['    lu_table_template ("delay_template_2x2") {', '        variable_1 : "input_net_transition";',
                '        variable_2 : "total_output_net_capacitance";', f'        index_1 ("{text_of(SLEWS)}");',
                f'        index_2 ("{text_of(LOADS)}");', "    }"]
    added, number = [], 0
    for name, (inputs, outputs) in CELLS.items():
        lines, number = cell_lines(name, inputs, outputs, number)
        added += lines
    first_line = text.index("\n") + 1
    head = ("/* Written by the SNAG project with write_library.py: the cells of tt.lib, which `snag liberty` "
            "wrote from SNAG's own ngspice runs, and 2x2 tables of four more cells. */\n" + text[first_line:end])
    cells_start = head.index('    cell ("')
    out = head[:cells_start] + "\n".join(template) + "\n" + head[cells_start:] + "\n".join(added) + "\n}\n"
    (folder / "library.lib").write_text(out)


if __name__ == "__main__":
    main()
