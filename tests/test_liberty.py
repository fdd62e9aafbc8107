# ---------------------------------------------------------------------------
# test_liberty.py  Liberty writer, reader and lookup
# ---------------------------------------------------------------------------
import json
import re
import subprocess
from pathlib import Path

import pytest

from snag import config, liberty
from snag.config import SnagError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"
INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand3b_1"
EBUFN = "sky130_fd_sc_hd__ebufn_8"
PROBLEM = re.compile(r"warning|error", re.IGNORECASE)


@pytest.fixture(scope="module")
def corners():
    return config.load_corners(ROOT / "signoff" / "snag.limits.toml")


@pytest.fixture
def libs(tmp_path, corners):
    written = liberty.build([INV, NAND], [corners["tt"], corners["tt_10y"]],
                            char_folder=CASES, lib_folder=tmp_path / "lib")
    return {name: entry.path for name, entry in written.items()}


def case(corner, cell):
    return json.loads((CASES / corner / f"{cell}.json").read_text())


def char_folder(tmp_path, entries):
    """A char folder holding the given {(corner, cell): data} entries."""
    folder = tmp_path / "char"
    for (corner, cell), data in entries.items():
        path = folder / corner / f"{cell}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(data if isinstance(data, str) else json.dumps(data))
    return folder


# ---------------------------------------------------------------------------
# Names and numbers
# ---------------------------------------------------------------------------

def test_condition_names(corners):
    assert liberty.condition_name(corners["tt"]) == "tt_025C_1v80"
    assert liberty.condition_name(corners["ss"]) == "ss_100C_1v60"
    assert liberty.condition_name(corners["ff_vdm_10y"]) == "ff_n40C_1v95"


def test_numbers_keep_ten_digits_without_exponent():
    assert liberty.number(0.000123456789123) == "0.0001234567891"
    assert liberty.number(-1.234567891e-7) == "-0.0000001234567891"
    assert liberty.number(1234.567891234) == "1234.567891"
    assert liberty.number(0.0001) == "0.0001"
    assert liberty.number(0) == "0.0"
    assert liberty.number(1.5) == "1.5"
    with pytest.raises(ValueError):
        liberty.number(float("nan"))


# ---------------------------------------------------------------------------
# Round trip and header
# ---------------------------------------------------------------------------

def test_round_trip_tables(libs):
    library = liberty.read(libs["tt"])
    for cell in (INV, NAND):
        data = case("tt", cell)
        group = library.group("cell", cell)
        for arc in data["arcs"]:
            pin = group.group("pin", arc["output"])
            timing = [g for g in pin.groups_of("timing") if g.attributes["related_pin"] == arc["input"]]
            power = [g for g in pin.groups_of("internal_power") if g.attributes["related_pin"] == arc["input"]]
            assert len(timing) == 1 and len(power) == 1
            assert timing[0].attributes.get("when") == arc["when"]
            assert timing[0].attributes["timing_sense"] == arc["sense"]
            for name in liberty.DELAY_TABLES + liberty.POWER_TABLES:
                owner = timing[0] if name in liberty.DELAY_TABLES else power[0]
                table = owner.group(name).table
                assert table.index_1 == arc["index_1"]
                assert table.index_2 == arc["index_2"]
                assert table.values == arc[name]


def test_nand3b_when_and_sdf_cond(libs):
    pin = liberty.read(libs["tt"]).group("cell", NAND).group("pin", "Y")
    timing = [g for g in pin.groups_of("timing") if g.attributes["related_pin"] == "B"][0]
    assert timing.attributes["when"] == "!A_N&C"
    assert timing.attributes["sdf_cond"] == "!A_N && C"
    templates = [g.name for g in liberty.read(libs["tt"]).groups_of("lu_table_template")]
    assert templates == ["delay_template_3x4", "delay_template_4x5", "delay_template_5x6"]


def test_header_tt(libs):
    library = liberty.read(libs["tt"])
    attributes = library.attributes
    assert library.name == "snag_sky130_fd_sc_hd__tt"
    assert attributes["nom_voltage"] == 1.8
    assert attributes["nom_temperature"] == 25.0
    assert attributes["nom_process"] == 1.0
    assert attributes["default_operating_conditions"] == "tt_025C_1v80"
    conditions = library.group("operating_conditions", "tt_025C_1v80")
    assert conditions.attributes["voltage"] == 1.8
    assert conditions.attributes["temperature"] == 25.0
    assert attributes["time_unit"] == "1ns"
    assert attributes["leakage_power_unit"] == "1nW"
    assert library.complex_of("capacitive_load_unit")[0].args == [1.0, "pf"]
    assert {c.args[0]: c.args[1] for c in library.complex_of("voltage_map")} == \
        {"VPWR": 1.8, "VGND": 0.0, "VPB": 1.8, "VNB": 0.0}
    for edge in ("rise", "fall"):
        assert attributes[f"input_threshold_pct_{edge}"] == 50.0
        assert attributes[f"output_threshold_pct_{edge}"] == 50.0
        assert attributes[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert attributes[f"slew_upper_threshold_pct_{edge}"] == 80.0
    assert attributes["default_max_transition"] == 1.5
    assert any("snag liberty" in c and "ngspice" in c for c in library.comments)
    assert not any("NBTI" in c for c in library.comments)


def test_cell_attributes(libs):
    cell = liberty.read(libs["tt"]).group("cell", INV)
    data = case("tt", INV)
    assert cell.attributes["area"] == pytest.approx(1.38 * 2.72, abs=1e-9)
    pin = cell.group("pin", "A")
    assert pin.attributes["capacitance"] == pytest.approx((0.00236 + 0.00221) / 2, rel=1e-9)
    assert pin.attributes["rise_capacitance"] == 0.00236
    out = cell.group("pin", "Y")
    assert out.attributes["function"] == "!A"
    assert out.attributes["max_capacitance"] == 0.12
    assert {g.name: g.attributes["pg_type"] for g in cell.groups_of("pg_pin")} == \
        {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
    leakage = [(g.attributes["when"], g.attributes["value"], g.attributes["related_pg_pin"])
               for g in cell.groups_of("leakage_power")]
    assert leakage == [("!A", 0.0027, "VPWR"), ("A", 0.0118, "VPWR")]
    assert cell.attributes["cell_leakage_power"] == data["cell_leakage_power"]


def test_aged_comments(libs):
    library = liberty.read(libs["tt_10y"])
    text = " ".join(library.comments)
    assert library.name == "snag_sky130_fd_sc_hd__tt_10y"
    assert "scheme cdm" in text
    assert "315576000.0 s (10 years)" in text
    assert "duty cycle 0.5" in text
    assert "snag liberty" in text
    assert library.attributes["default_operating_conditions"] == "tt_025C_1v80"


def ebufn_data():
    data = case("tt", INV)
    data["cell"] = EBUFN
    data["pins"] = {"A": data["pins"]["A"], "TE_B": dict(data["pins"]["A"]),
                    "Z": {"direction": "output", "max_capacitance": 0.5}}
    enable = dict(data["arcs"][0], input="TE_B", output="Z", sense="negative_unate",
                  timing_type="three_state_enable")
    for name in liberty.POWER_TABLES:
        enable.pop(name)
    data["arcs"] = [dict(data["arcs"][0], output="Z", sense="positive_unate"), enable]
    return data


def ebufn_library(tmp_path, corners):
    data = ebufn_data()
    data["pins"]["Z"]["capacitance"] = 0.0171
    folder = char_folder(tmp_path, {("tt", EBUFN): data})
    written = liberty.build([EBUFN], [corners["tt"]], char_folder=folder, lib_folder=tmp_path / "lib")
    return written["tt"].path


def test_three_state_pin(tmp_path, corners):
    folder = char_folder(tmp_path, {("tt", EBUFN): ebufn_data()})
    with pytest.raises(SnagError, match="three-state pin Z has no capacitance"):
        liberty.build([EBUFN], [corners["tt"]], char_folder=folder, lib_folder=tmp_path / "lib")

    pin = liberty.read(ebufn_library(tmp_path, corners)).group("cell", EBUFN).group("pin", "Z")
    assert pin.attributes["three_state"] == "TE_B"
    assert pin.attributes["capacitance"] == 0.0171
    kinds = [g.attributes["timing_type"] for g in pin.groups_of("timing")]
    assert kinds == ["combinational", "three_state_enable"]


# ---------------------------------------------------------------------------
# Missing and garbled characterisation
# ---------------------------------------------------------------------------

def test_missing_json_leaves_cell_out(tmp_path, corners, capsys):
    folder = char_folder(tmp_path, {("tt_10y", INV): case("tt_10y", INV)})
    written = liberty.build([NAND, INV], [corners["tt_10y"]], char_folder=folder, lib_folder=tmp_path / "lib")
    assert written["tt_10y"].cells == [INV]
    assert written["tt_10y"].missing == [NAND]
    assert NAND in capsys.readouterr().err
    library = liberty.read(written["tt_10y"].path)
    assert [g.name for g in library.groups_of("cell")] == [INV]


def test_corner_without_cells_fails_and_drops_old_file(tmp_path, corners):
    stale = tmp_path / "lib" / "tt.lib"
    stale.parent.mkdir()
    stale.write_text("old")
    with pytest.raises(SnagError, match="no characterised cell for corner tt"):
        liberty.build([INV], [corners["tt"]], char_folder=tmp_path / "char", lib_folder=tmp_path / "lib")
    assert not stale.exists()


def test_garbled_json_names_file_and_line(tmp_path, corners):
    text = json.dumps(case("tt", INV), indent=1).replace('"sense"', '"sense" "', 1)
    folder = char_folder(tmp_path, {("tt", INV): text})
    line = text.count("\n", 0, text.index('"sense" "')) + 1
    with pytest.raises(SnagError) as err:
        liberty.build([INV], [corners["tt"]], char_folder=folder, lib_folder=tmp_path / "lib")
    assert str(err.value).startswith(f"{folder / 'tt' / (INV + '.json')}:{line}:")


@pytest.mark.parametrize("change, message", [
    (lambda d: d.update(corner="tt_10y"), "holds corner tt_10y"),
    (lambda d: d.update(vdd=1.6), "vdd 1.6 differs"),
    (lambda d: d["units"].update(time="ps"), "units must be"),
    (lambda d: d["arcs"][0]["cell_rise"][2].pop(), "cell_rise row 2 has 5 values"),
    (lambda d: d["arcs"][0]["cell_fall"].pop(), "cell_fall has 4 rows"),
    (lambda d: d["arcs"][0]["index_2"].reverse(), "index_2 must rise strictly"),
    (lambda d: d["arcs"][0]["rise_transition"][0].__setitem__(1, float("nan")), "not a number"),
    (lambda d: d["arcs"][0].pop("fall_power"), "has no fall_power"),
    (lambda d: d["arcs"][0].update(timing_type="three_state_disable", rise_power=None) or
     d["arcs"][0].pop("rise_power"), "only one power table"),
    (lambda d: d["arcs"][0].update(timing_type="clear"), "has timing_type 'clear'"),
    (lambda d: d["arcs"].append(d["arcs"][0]), "repeats the timing group"),
    (lambda d: d["arcs"][0].update(when="A&&A"), "unreadable condition"),
    (lambda d: d["leakage"][0].update(when="!B"), "unreadable condition"),
    (lambda d: d["pins"].pop("Y"), "differ from the LEF pins"),
    (lambda d: d["pins"]["A"].pop("fall_capacitance"), "no positive fall_capacitance"),
    (lambda d: d.pop("leakage"), "missing 'leakage'"),
])
def test_bad_json_content_fails(tmp_path, corners, change, message):
    data = case("tt", INV)
    change(data)
    folder = char_folder(tmp_path, {("tt", INV): data})
    with pytest.raises(SnagError, match=re.escape(message)) as err:
        liberty.build([INV], [corners["tt"]], char_folder=folder, lib_folder=tmp_path / "lib")
    assert str(folder / "tt" / f"{INV}.json") in str(err.value)


# ---------------------------------------------------------------------------
# Garbled Liberty
# ---------------------------------------------------------------------------

def garble(path, tmp_path, old, new, count=1):
    """A copy of a Liberty file with one edit, and the line of that edit."""
    text = path.read_text()
    position = text.index(old)
    line = text.count("\n", 0, position) + 1
    bad = tmp_path / "bad.lib"
    bad.write_text(text.replace(old, new, count))
    return bad, line


def table_row(name, row):
    return ", ".join(liberty.number(v) for v in case("tt", INV)["arcs"][0][name][row])


def test_garbled_bad_number(libs, tmp_path):
    row = table_row("cell_rise", 1)
    first, rest = row.split(", ", 1)
    bad, line = garble(libs["tt"], tmp_path, row, f"{first}, 0.0x1, {rest.split(', ', 1)[1]}")
    with pytest.raises(SnagError, match=re.escape(f"{bad}:{line}: bad number '0.0x1'")):
        liberty.read(bad)


def test_garbled_missing_semicolon(libs, tmp_path):
    bad, line = garble(libs["tt"], tmp_path, "area : 3.7536;", "area : 3.7536")
    with pytest.raises(SnagError, match=re.escape(f"{bad}:{line}: missing ';' after attribute area")):
        liberty.read(bad)


def test_garbled_table_size(libs, tmp_path):
    text = libs["tt"].read_text()
    row = table_row("cell_rise", 1)
    values_start = text.rindex("values (", 0, text.index(row))
    line = text.count("\n", 0, values_start) + 1
    bad, _ = garble(libs["tt"], tmp_path, row, row.rsplit(",", 1)[0])
    with pytest.raises(SnagError, match=re.escape(f"{bad}:{line}: cell_rise table has 5 rows of 6/5/6/6/6")):
        liberty.read(bad)


def test_garbled_unclosed_group(libs, tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text(libs["tt"].read_text().rstrip().rstrip("}"))
    with pytest.raises(SnagError, match=re.escape(f"{bad}:2: group library (snag_sky130_fd_sc_hd__tt) is never")):
        liberty.read(bad)


def test_garbled_extra_brace(libs, tmp_path):
    bad, line = garble(libs["tt"], tmp_path, "    cell (", "}\n    cell (")
    with pytest.raises(SnagError, match=re.escape(f"{bad}:{line + 1}: 'cell' after the end of group library")):
        liberty.read(bad)
    text = libs["tt"].read_text()
    bad.write_text(text + "}\n")
    with pytest.raises(SnagError, match=re.escape(f"{bad}:{text.count(chr(10)) + 1}: '}}' without an open group")):
        liberty.read(bad)


def test_garbled_unterminated_string_and_comment(libs, tmp_path):
    bad, line = garble(libs["tt"], tmp_path, '"table_lookup";', '"table_lookup;')
    with pytest.raises(SnagError, match=re.escape(f"{bad}:{line}: unterminated string")):
        liberty.read(bad)
    bad, line = garble(libs["tt"], tmp_path, "/* Generated", "/ * Generated")
    with pytest.raises(SnagError, match=re.escape(f"{bad}:{line}:")):
        liberty.read(bad)
    bad = tmp_path / "bad.lib"
    bad.write_text(libs["tt"].read_text() + "/* open\n")
    with pytest.raises(SnagError, match="unterminated comment"):
        liberty.read(bad)


def test_missing_liberty_file(tmp_path):
    with pytest.raises(SnagError, match="missing Liberty file"):
        liberty.read(tmp_path / "none.lib")


def test_read_back_catches_a_changed_table(libs, corners):
    cell = liberty.load_cell(CASES / "tt" / f"{INV}.json", INV, corners["tt"])
    cell.data["arcs"][0]["cell_fall"][4][5] *= 1.0001
    with pytest.raises(SnagError, match="cell_fall differs"):
        liberty.compare(liberty.read(libs["tt"]), [cell], libs["tt"])


# ---------------------------------------------------------------------------
# Lookup
# ---------------------------------------------------------------------------
# Uneven axes and a table whose four corners differ in every cell, so a swapped
# axis or a wrong interval gives another value.

TABLE = {"index_1": [0.1, 0.3, 1.0],
         "index_2": [0.01, 0.05, 0.2],
         "values": [[1.0, 2.0, 4.0],
                    [3.0, 5.0, 9.0],
                    [6.0, 10.0, 17.0]]}


@pytest.mark.parametrize("slew, load, value, outside", [
    (0.1, 0.05, 2.0, False),     # on the grid
    (0.2, 0.03, 2.75, False),    # middle of the first cell, (1+2+3+5)/4
    (0.2, 0.01, 2.0, False),     # off grid in slew only
    (0.1, 0.02, 1.25, False),    # off grid in load only
    (0.65, 0.125, 10.25, False),  # middle of the last cell, (5+9+10+17)/4
    (0.44, 0.08, 6.92, False),   # t = u = 0.2, 0.64*5 + 0.16*9 + 0.16*10 + 0.04*17
    (1.35, 0.2, 21.0, True),     # beyond the last slew, 9 + 1.5 * (17 - 9)
    (0.1, 0.0, 0.75, True),      # below the first load, 1 - 0.25 * (2 - 1)
])
def test_lookup(slew, load, value, outside):
    result = liberty.lookup(TABLE, slew, load)
    assert result.value == pytest.approx(value, abs=1e-12)
    assert result.outside is outside


def test_lookup_on_a_read_table(libs):
    timing = liberty.read(libs["tt"]).group("cell", INV).group("pin", "Y").group("timing")
    table = timing.group("cell_rise").table
    data = case("tt", INV)["arcs"][0]
    # index_1 0.2 to 0.6 and index_2 0.03 to 0.07, a quarter into each
    corners = [data["cell_rise"][2][3], data["cell_rise"][2][4], data["cell_rise"][3][3], data["cell_rise"][3][4]]
    hand = (0.75 * 0.75 * corners[0] + 0.75 * 0.25 * corners[1]
            + 0.25 * 0.75 * corners[2] + 0.25 * 0.25 * corners[3])
    assert liberty.lookup(table, 0.3, 0.04).value == pytest.approx(hand, rel=1e-12)


# ---------------------------------------------------------------------------
# Tools
# ---------------------------------------------------------------------------

def run_tool(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    print(output)
    return result.returncode, output


def sta_read(paths, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text("".join(f"read_liberty {path}\n" for path in paths) +
                      "puts \"libraries read: [llength [get_libs *]]\"\n")
    code, output = run_tool([config.tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], tmp_path)
    assert code == 0
    assert not [line for line in output.splitlines() if PROBLEM.search(line)]
    assert f"libraries read: {len(paths)}" in output


@pytest.mark.flow
def test_opensta_reads_without_warning(libs, tmp_path):
    sta_read(list(libs.values()), tmp_path)


@pytest.mark.flow
def test_opensta_reads_three_state_without_warning(tmp_path, corners):
    sta_read([ebufn_library(tmp_path, corners)], tmp_path)


@pytest.mark.flow
def test_opensta_delay_matches_lookup(libs, tmp_path):
    (tmp_path / "top.v").write_text("module top (in, out);\n  input in;\n  output out;\n"
                                    f"  {INV} u1 (.A(in), .Y(out));\nendmodule\n")
    script = tmp_path / "dcalc.tcl"
    script.write_text(f"read_liberty {libs['tt']}\nread_verilog top.v\nlink_design top\n"
                      "set_input_transition 0.33 [get_ports in]\nset_load 0.05 [get_ports out]\n"
                      "report_dcalc -from u1/A -to u1/Y -digits 6\n")
    code, output = run_tool([config.tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], tmp_path)
    assert code == 0
    values = [float(v) for v in re.findall(r"Table value = ([-0-9.]+)", output)]
    timing = liberty.read(libs["tt"]).group("cell", INV).group("pin", "Y").group("timing")
    expected = [liberty.lookup(timing.group(name).table, 0.33, 0.05).value
                for name in ("cell_fall", "fall_transition", "cell_rise", "rise_transition")]
    assert values == pytest.approx(expected, abs=2e-6)


@pytest.mark.flow
def test_yosys_reads(libs, tmp_path):
    for path in libs.values():
        code, output = run_tool([config.tool("yosys"), "-p", f"read_liberty -lib {path}"], tmp_path)
        assert code == 0
        assert not [line for line in output.splitlines() if PROBLEM.search(line)]
        assert re.search(r"Imported [12] cell types from liberty file", output)
