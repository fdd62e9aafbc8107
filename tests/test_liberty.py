# ---------------------------------------------------------------------------
# test_liberty.py  Liberty writer, reader and read-back check
# ---------------------------------------------------------------------------
import json
import re
from pathlib import Path

import pytest

from snag import config, liberty, logic
from snag.config import SnagError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"
INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand3b_1"
EBUFN = "sky130_fd_sc_hd__ebufn_8"


@pytest.fixture(scope="module")
def corners():
    return config.load_corners(ROOT / "signoff" / "snag.limits.toml")


@pytest.fixture
def libs(tmp_path, corners):
    rows = f"ci:liberty:{NAND}/tt_10y/present  the cases hold no nand3b_1 at tt_10y\n"
    written = build([INV, NAND], [corners["tt"], corners["tt_10y"]], CASES, tmp_path, rows)
    return {name: entry.path for name, entry in written.items()}


def build(cells, corners, folder, tmp_path, rows=""):
    """liberty.build into tmp_path/lib with a pending list of the given rows."""
    pending = tmp_path / "pending"
    pending.write_text(rows)
    return liberty.build(cells, corners, char_folder=folder, lib_folder=tmp_path / "lib", pending=pending)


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


def total_index(data, capacitance=0.0171):
    """Index the Z tables by external load plus Z's capacitance, as the characterisation does."""
    data["pins"]["Z"]["capacitance"] = capacitance
    for arc in data["arcs"]:
        arc["external_loads"] = list(arc["index_2"])
        arc["index_2"] = [load + capacitance for load in arc["index_2"]]
    return data


def ebufn_library(tmp_path, corners):
    folder = char_folder(tmp_path, {("tt", EBUFN): total_index(ebufn_data())})
    return build([EBUFN], [corners["tt"]], folder, tmp_path)["tt"].path


def test_three_state_index_is_total_net_capacitance(tmp_path, corners):
    data = total_index(ebufn_data())
    library = liberty.read(ebufn_library(tmp_path, corners))
    pin = library.group("cell", EBUFN).group("pin", "Z")
    for timing, arc in zip(pin.groups_of("timing"), data["arcs"]):
        table = timing.group("cell_rise").table
        assert [total - pin.attributes["capacitance"] for total in table.index_2] == \
            pytest.approx(arc["external_loads"], rel=1e-9)
        assert table.index_2[0] == pytest.approx(arc["external_loads"][0] + 0.0171, rel=1e-12)


@pytest.mark.parametrize("error, passes", [(0.99e-9, True), (1.01e-9, False), (-1.01e-9, False)])
def test_total_index_just_past_its_tolerance(tmp_path, corners, error, passes):
    data = total_index(ebufn_data())
    last = data["arcs"][0]["index_2"][-1]
    data["arcs"][0]["index_2"][-1] = last * (1 + error)
    folder = char_folder(tmp_path, {("tt", EBUFN): data})
    if passes:
        build([EBUFN], [corners["tt"]], folder, tmp_path)
    else:
        with pytest.raises(SnagError, match="is not the external load .* plus the pin capacitance 0.0171"):
            build([EBUFN], [corners["tt"]], folder, tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda arc: arc.pop("external_loads"), "has no external load for each index_2 entry"),
    (lambda arc: arc["external_loads"].pop(), "has no external load for each index_2 entry"),
    (lambda arc: arc["external_loads"].__setitem__(0, "x"), "external load 'x' is not a positive number"),
])
def test_missing_or_garbled_external_loads_fail(tmp_path, corners, change, message):
    data = total_index(ebufn_data())
    change(data["arcs"][1])
    with pytest.raises(SnagError, match=message):
        build([EBUFN], [corners["tt"]], char_folder(tmp_path, {("tt", EBUFN): data}), tmp_path)


def test_external_loads_on_a_two_state_output_fail(tmp_path, corners):
    data = case("tt", INV)
    data["arcs"][0]["external_loads"] = list(data["arcs"][0]["index_2"])
    with pytest.raises(SnagError, match="has external loads but drives no three-state pin"):
        build([INV], [corners["tt"]], char_folder(tmp_path, {("tt", INV): data}), tmp_path)


def test_three_state_pin(tmp_path, corners):
    folder = char_folder(tmp_path, {("tt", EBUFN): ebufn_data()})
    with pytest.raises(SnagError, match="three-state pin Z has no capacitance"):
        build([EBUFN], [corners["tt"]], folder, tmp_path)

    pin = liberty.read(ebufn_library(tmp_path, corners)).group("cell", EBUFN).group("pin", "Z")
    assert pin.attributes["three_state"] == "TE_B"
    assert pin.attributes["capacitance"] == 0.0171
    kinds = [g.attributes["timing_type"] for g in pin.groups_of("timing")]
    assert kinds == ["combinational", "three_state_enable"]


# ---------------------------------------------------------------------------
# Side state groups
# ---------------------------------------------------------------------------

A2BB2O = "sky130_fd_sc_hd__a2bb2o_4"
A2BB2O_PINS = ["A1_N", "A2_N", "B1", "B2"]


def scaled(table, factor):
    return [[v * factor for v in row] for row in table]


def a2bb2o_data():
    """a2bb2o_4 with a group for each side state, each table the inverter's scaled by its own factor."""
    data = case("tt", INV)
    template = data["arcs"][0]
    data["cell"] = A2BB2O
    data["pins"] = {pin: dict(data["pins"]["A"]) for pin in A2BB2O_PINS}
    data["pins"]["X"] = {"direction": "output", "function": "(!A1_N&!A2_N)|(B1&B2)", "max_capacitance": 0.12}
    data["arcs"] = []
    arcs = logic.cell_arcs({"X": data["pins"]["X"]["function"]}, A2BB2O_PINS)
    for arc in arcs:
        for state, sense in zip(arc.states, arc.senses):
            factor = 1.0 + 0.01 * len(data["arcs"])
            entry = dict(template, input=arc.input, output="X", sense=logic.SENSES[sense], when=logic.term(state))
            for name in liberty.DELAY_TABLES + liberty.POWER_TABLES:
                entry[name] = scaled(template[name], factor)
            entry["states"] = [{"state": state, "when": entry["when"], "sense": entry["sense"],
                                **{name: entry[name] for name in liberty.DELAY_TABLES + liberty.POWER_TABLES}}]
            data["arcs"].append(entry)
    data["leakage"] = [{"when": logic.term(state), "power": 0.01} for state in logic.states(A2BB2O_PINS)]
    data["cell_leakage_power"] = 0.01
    return data


def a2bb2o_library(tmp_path, corners, data=None):
    folder = char_folder(tmp_path, {("tt", A2BB2O): data or a2bb2o_data()})
    return build([A2BB2O], [corners["tt"]], folder, tmp_path)["tt"].path


def test_one_group_for_each_side_state(tmp_path, corners):
    data = a2bb2o_data()
    pin = liberty.read(a2bb2o_library(tmp_path, corners)).group("cell", A2BB2O).group("pin", "X")
    timings, powers = pin.groups_of("timing"), pin.groups_of("internal_power")
    assert len(timings) == len(powers) == len(data["arcs"]) == 12
    assert [(g.attributes["related_pin"], g.attributes["when"]) for g in timings[:3]] == [
        ("A1_N", "!A2_N&!B1&!B2"), ("A1_N", "!A2_N&!B1&B2"), ("A1_N", "!A2_N&B1&!B2")]
    assert timings[0].attributes["sdf_cond"] == "!A2_N && !B1 && !B2"
    for timing, power, arc in zip(timings, powers, data["arcs"]):
        assert timing.attributes["when"] == power.attributes["when"] == arc["when"]
        assert timing.attributes["timing_sense"] == arc["sense"]
        for owner, name in ((timing, "cell_fall"), (power, "rise_power")):
            for read, written in zip(owner.group(name).table.values, arc[name]):
                assert read == pytest.approx(written, rel=1e-9)


def test_when_in_another_order_of_the_same_term_is_accepted(tmp_path, corners):
    data = a2bb2o_data()
    data["arcs"][1]["when"] = "B2&!B1&!A2_N"
    path = a2bb2o_library(tmp_path, corners, data)
    timing = liberty.read(path).group("cell", A2BB2O).group("pin", "X").groups_of("timing")[1]
    assert timing.attributes["when"] == "B2&!B1&!A2_N"
    assert timing.attributes["sdf_cond"] == "B2 && !B1 && !A2_N"


@pytest.mark.parametrize("change, message", [
    # B1 and B2 high hold X high, so A1_N steers nothing
    (lambda arcs: arcs[0].update(when="!A2_N&B1&B2"), "holds in !A2_N&B1&B2, in which A1_N does not steer X"),
    (lambda arcs: arcs[0].update(when="!A2_N&!B1"), "holds in 2 side states"),
    (lambda arcs: arcs[0].update(when="!A2_N&!B1&!Q"), "Q is not an input pin"),
    (lambda arcs: arcs[0].update(when="A1_N&!A2_N&!B1&!B2"), "depends on A1_N, the pin of the arc itself"),
    (lambda arcs: arcs[0].update(when=None), "has no when, but A1_N steers X in 3 side states"),
    (lambda arcs: arcs[0].update(sense="positive_unate"), "side state !A2_N&!B1&!B2 gives negative_unate"),
    (lambda arcs: arcs[1].update(when="!B1&!A2_N&!B2"), "repeats the timing group of an earlier arc"),
    (lambda arcs: arcs.pop(2), "arc A1_N to X has no timing group for side state !A2_N&B1&!B2"),
])
def test_when_that_is_not_one_sensitising_state_fails(tmp_path, corners, change, message):
    data = a2bb2o_data()
    change(data["arcs"])
    with pytest.raises(SnagError, match=re.escape(message)):
        a2bb2o_library(tmp_path, corners, data)


def read_back(tmp_path, corners, old, new):
    """compare on a copy of the a2bb2o_4 library with one edit."""
    path = a2bb2o_library(tmp_path, corners)
    bad, _ = garble(path, tmp_path, old, new)
    cell = liberty.load_cell(tmp_path / "char" / "tt" / f"{A2BB2O}.json", A2BB2O, corners["tt"])
    liberty.compare(liberty.read(bad), [cell], bad)


def test_read_back_matches_when_as_a_function(tmp_path, corners):
    read_back(tmp_path, corners, 'when : "!A2_N&!B1&B2";', 'when : "B2&!A2_N&!B1";')


@pytest.mark.parametrize("old, new, message", [
    ('when : "!A2_N&!B1&B2";', 'when : "!A2_N&B1&B2";', "in which A1_N does not steer X"),
    ('when : "!A2_N&!B1&B2";', 'when : "!A2_N&!B1";', "holds in 2 side states"),
    ('when : "!A2_N&!B1&B2";', 'when : "!A2_N&!B1&Q";', "names Q, which is not an input pin"),
    ('when : "!A2_N&!B1&B2";', 'when : "!A2_N&!B2&!B1";', "times the same side state as the group at line"),
    ('when : "!A2_N&!B1&B2";', 'when : "!A2_N&&B2";', "when '!A2_N&&B2': function '!A2_N&&B2': unexpected '&'"),
    ('related_pin : "A1_N";', 'related_pin : "B1";', "when '!A2_N&!B1&!B2': depends on B1"),
    ('sdf_cond : "!A2_N && !B1 && B2";', 'sdf_cond : "!A2_N && B1 && B2";', "in which A1_N does not steer X"),
    ('sdf_cond : "!A2_N && !B1 && B2";', 'sdf_cond : "!A2_N && !B1 && !B2";', "has sdf_cond '!A2_N && !B1 && !B2', "
                                                                             "which is not the state of its when"),
    ('sdf_cond : "!A2_N && !B1 && B2";\n', '', "has a when without an sdf_cond"),
])
def test_read_back_refuses_a_when_that_is_not_its_state(tmp_path, corners, old, new, message):
    with pytest.raises(SnagError, match=re.escape(message)):
        read_back(tmp_path, corners, old, new)


# ---------------------------------------------------------------------------
# Missing and garbled characterisation
# ---------------------------------------------------------------------------

def only_inverter(tmp_path):
    return char_folder(tmp_path, {("tt_10y", INV): case("tt_10y", INV)})


@pytest.mark.parametrize("rows", [
    "",
    f"ci:liberty:{NAND}/tt/present  listed for another corner\n",
    f"ci:liberty:{INV}/tt_10y/present  listed for another cell\n",
    "ci:liberty:*/tt/present  listed for another corner\n",
    f"ci:liberty:{NAND}/tt_10y  no /present\n",
    f"ci:logic:{NAND}/tt_10y/present  another check\n",
    "ci:liberty  the whole check, no item\n",
])
def test_missing_json_without_row_fails(tmp_path, corners, rows):
    with pytest.raises(SnagError, match=re.escape(f"{NAND} at corner tt_10y")):
        build([NAND, INV], [corners["tt_10y"]], only_inverter(tmp_path), tmp_path, rows)

    # the library of what was characterised is still written
    library = liberty.read(tmp_path / "lib" / "tt_10y.lib")
    assert [g.name for g in library.groups_of("cell")] == [INV]


@pytest.mark.parametrize("key", [f"ci:liberty:{NAND}/tt_10y/present",
                                 "*:liberty:*/tt_10y/present",
                                 "ci:liberty:*"])
def test_missing_json_with_row_leaves_cell_out(tmp_path, corners, capsys, key):
    rows = f"# open items\nci:spec:ring  not built\n{key}  nand3b_1 is not characterised at tt_10y\n"
    written = build([NAND, INV], [corners["tt_10y"]], only_inverter(tmp_path), tmp_path, rows)
    assert written["tt_10y"].cells == [INV]
    assert written["tt_10y"].missing == [NAND]
    err = capsys.readouterr().err
    assert f"{NAND} left out, {key} on {tmp_path / 'pending'}:3: nand3b_1 is not characterised at tt_10y" in err
    library = liberty.read(written["tt_10y"].path)
    assert [g.name for g in library.groups_of("cell")] == [INV]


def both_cells(tmp_path):
    return char_folder(tmp_path, {("tt", INV): case("tt", INV), ("tt", NAND): case("tt", NAND)})


def test_characterised_cell_named_on_a_row_is_left_out(tmp_path, corners, capsys):
    # a model that misses a gate stands on the list by name and is not written
    key = f"ci:liberty:{NAND}/tt/present"
    rows = f"{key}  path replay 12.00% off at tt\n"
    written = build([NAND, INV], [corners["tt"]], both_cells(tmp_path), tmp_path, rows)
    assert (written["tt"].cells, written["tt"].missing) == ([INV], [NAND])
    assert f"{NAND} left out, {key} on" in capsys.readouterr().err
    assert not (tmp_path / "lib" / "tt" / f"{NAND}.lib").exists()


@pytest.mark.parametrize("key", ["*:liberty:*/tt/present", "ci:liberty:*",
                                 f"ci:liberty:{NAND}/tt_10y/present", f"ci:liberty:{INV}/tt/present"])
def test_characterised_cell_stays_without_a_row_naming_it(tmp_path, corners, key):
    # a wildcard leaves out only what has no result, and a support cell
    # leaves out its whole corner on a corner row instead
    written = build([NAND, INV], [corners["tt"]], both_cells(tmp_path), tmp_path, f"{key}  open\n")
    assert sorted(written["tt"].cells) == sorted([NAND, INV]) and written["tt"].missing == []


def miss(table, slew, load, direct, estimate):
    return {"input": "C", "output": "Y", "table": table, "corner": "tt", "i": 9, "j": 4, "slew": slew,
            "load": load, "direct": direct, "estimate": estimate, "excess": 2.2, "axis": "index_1"}


def missing_between(tmp_path, cell, misses):
    data = {INV: case("tt", INV), NAND: case("tt", NAND)}
    data[cell]["misses"] = misses
    return char_folder(tmp_path, {("tt", name): value for name, value in data.items()})


@pytest.mark.parametrize("order", [1, -1])
def test_cell_that_misses_between_points_without_a_row_fails(tmp_path, corners, order):
    # the worst of two misses is named, in either order
    misses = [miss("tt B&!A_N cell_fall", 0.905, 0.00603, 0.0465, 0.0439),
              miss("tt B&!A_N cell_fall", 1.294, 0.00603, 0.0124, 0.0100)][::order]
    folder = missing_between(tmp_path, NAND, misses)
    with pytest.raises(SnagError, match=re.escape(
            "nand3b_1 at tt: 2 grid cell centres miss the bound after the refinement, the worst in C to Y "
            "B&!A_N cell_fall at slew 905 ps and load 6.03 fF, table 43.9 ps against ngspice 46.5 ps, "
            "2.6 ps apart against 2.33 ps")):
        build([NAND, INV], [corners["tt"]], folder, tmp_path)

    # the library of the rest is still written, without the cell
    library = liberty.read(tmp_path / "lib" / "tt.lib")
    assert [g.name for g in library.groups_of("cell")] == [INV]
    assert not (tmp_path / "lib" / "tt" / f"{NAND}.lib").exists()


def test_cell_that_misses_between_points_on_its_row_is_left_out(tmp_path, corners, capsys):
    folder = missing_between(tmp_path, NAND, [miss("tt B&!A_N cell_fall", 0.905, 0.00603, 0.0465, 0.0439)])
    key = f"ci:liberty:{NAND}/tt/present"
    written = build([NAND, INV], [corners["tt"]], folder, tmp_path, f"{key}  misses between grid points\n")
    assert (written["tt"].cells, written["tt"].missing) == ([INV], [NAND])
    assert f"{NAND} left out, {key} on" in capsys.readouterr().err


@pytest.mark.parametrize("key", ["ci:liberty:tt/present", f"ci:liberty:{INV}/tt/present"])
def test_support_cell_that_misses_between_points_fails_whatever_the_rows(tmp_path, corners, key):
    stale = tmp_path / "lib" / "tt.lib"
    stale.parent.mkdir(parents=True)
    stale.write_text("stale")
    folder = missing_between(tmp_path, INV, [miss("tt cell_fall", 0.905, 0.00603, 0.0465, 0.0439)])
    with pytest.raises(SnagError, match=re.escape("inv_1 at tt: 1 grid cell centres miss the bound")):
        build([NAND, INV], [corners["tt"]], folder, tmp_path, f"{key}  open\n")
    assert not stale.exists()


def only_nand(tmp_path):
    return char_folder(tmp_path, {("tt", NAND): case("tt", NAND)})


@pytest.mark.parametrize("rows", [
    "",
    f"ci:liberty:{INV}/tt/present  a cell row does not leave a support cell out\n",
    "ci:liberty:tt_10y/present  listed for another corner\n",
])
def test_missing_support_cell_without_corner_row_fails(tmp_path, corners, rows):
    stale = tmp_path / "lib" / "tt.lib"
    stale.parent.mkdir(parents=True)
    stale.write_text("stale")
    with pytest.raises(SnagError, match=re.escape(f"support cell {INV} at corner tt, which leaves the corner out")):
        build([NAND, INV], [corners["tt"]], only_nand(tmp_path), tmp_path, rows)
    assert not stale.exists()


@pytest.mark.parametrize("key", ["ci:liberty:tt/present", "ci:liberty:t*/present"])
def test_missing_support_cell_leaves_the_corner_out(tmp_path, corners, capsys, key):
    rows = f"{key}  inv_1 missed at tt\n"
    written = build([NAND, INV], [corners["tt"]], only_nand(tmp_path), tmp_path, rows)
    assert written == {}
    assert not (tmp_path / "lib" / "tt.lib").exists()
    assert f"tt: corner left out for support cell {INV}, {key} on" in capsys.readouterr().err


def test_missing_pending_list_fails(tmp_path, corners):
    with pytest.raises(SnagError, match=re.escape(f"missing pending list {tmp_path / 'none'}")):
        liberty.build([NAND, INV], [corners["tt_10y"]], char_folder=only_inverter(tmp_path),
                      lib_folder=tmp_path / "lib", pending=tmp_path / "none")


@pytest.mark.parametrize("rows, message", [
    (f"ci liberty {NAND}/tt_10y/present\n", ":1: cannot read key 'ci'"),
    (f"ci:spec:ring  not built\nci:liberty:{NAND}/tt_10y/present\n", ":2: row"),
])
def test_garbled_pending_list_fails(tmp_path, corners, rows, message):
    with pytest.raises(SnagError, match=re.escape(f"{tmp_path / 'pending'}{message}")):
        build([NAND, INV], [corners["tt_10y"]], only_inverter(tmp_path), tmp_path, rows)


def test_corner_without_cells_fails_and_drops_old_file(tmp_path, corners):
    stale = tmp_path / "lib" / "tt.lib"
    stale.parent.mkdir()
    stale.write_text("old")
    rows = f"ci:liberty:{NAND}/tt/present  listed, yet a corner needs one cell\n"
    with pytest.raises(SnagError, match="no characterised cell for corner tt"):
        build([NAND], [corners["tt"]], tmp_path / "char", tmp_path, rows)
    assert not stale.exists()


def test_garbled_json_names_file_and_line(tmp_path, corners):
    text = json.dumps(case("tt", INV), indent=1).replace('"sense"', '"sense" "', 1)
    folder = char_folder(tmp_path, {("tt", INV): text})
    line = text.count("\n", 0, text.index('"sense" "')) + 1
    with pytest.raises(SnagError) as err:
        build([INV], [corners["tt"]], folder, tmp_path)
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
    (lambda d: [d["arcs"][0].pop(name) for name in ("rise_power", "rise_transition", "fall_transition")]
     and d["arcs"][0].update(timing_type="three_state_disable", zero_transitions=True),
     "only one power table"),
    (lambda d: d["arcs"][0].update(timing_type="three_state_disable", zero_transitions=True),
     "must have zero transitions and no transition table"),
    (lambda d: [d["arcs"][0].pop(name) for name in ("rise_transition", "fall_transition")]
     and d["arcs"][0].update(timing_type="three_state_disable"),
     "must have zero transitions and no transition table"),
    (lambda d: d["arcs"][0].update(timing_type="clear"), "has timing_type 'clear'"),
    (lambda d: d["arcs"].append(d["arcs"][0]), "repeats the timing group"),
    (lambda d: d["arcs"][0].update(when="A&&A"), "unreadable condition"),
    (lambda d: d["leakage"][0].update(when="!B"), "unreadable condition"),
    (lambda d: d["pins"].pop("Y"), "differ from the LEF pins"),
    (lambda d: d["pins"]["A"].pop("fall_capacitance"), "no positive fall_capacitance"),
    (lambda d: d.pop("leakage"), "missing 'leakage'"),

    # non-finite measurements
    (lambda d: d["pins"]["A"].update(rise_capacitance=float("nan")), "no positive rise_capacitance"),
    (lambda d: d["pins"]["A"].update(capacitance=float("inf")), "pin A capacitance is not a positive number"),
    (lambda d: d["pins"]["Y"].update(max_capacitance=float("nan")), "no positive max_capacitance"),
    (lambda d: d["pins"]["Y"].update(capacitance=float("nan")), "pin Y capacitance is not a positive number"),
    (lambda d: d["pins"]["A"].update(max_capacitance=float("inf")), "pin A max_capacitance is not a positive"),
    (lambda d: d["arcs"][0]["index_1"].__setitem__(2, float("nan")), "index_1 must be a list of positive"),
    (lambda d: d["arcs"][0]["cell_fall"][4].__setitem__(5, float("inf")), "cell_fall row 4 holds a value"),
    (lambda d: d["arcs"][0]["rise_power"][0].__setitem__(0, float("nan")), "rise_power row 0 holds a value"),
    (lambda d: d["arcs"][0]["fall_power"][3].__setitem__(2, float("-inf")), "fall_power row 3 holds a value"),
    (lambda d: d["arcs"][0]["states"].append({"when": None, "cell_rise": [[float("nan")] * 6] * 5}),
     "state 0 cell_rise row 0 holds a value"),
    (lambda d: d["arcs"][0]["states"].append({"when": None, "fall_power": [[0.001] * 6] * 4}),
     "state 0 fall_power has 4 rows"),
    (lambda d: d["leakage"][1].update(power=float("nan")), "has no power"),
    (lambda d: d["leakage"][1].update(power="0.0118"), "has no power"),
    (lambda d: d.update(cell_leakage_power=float("inf")), "cell_leakage_power is not a number"),
    (lambda d: d.update(cell_leakage_power=None), "cell_leakage_power is not a number"),
    (lambda d: d.pop("misses"), "missing 'misses'"),
    (lambda d: d.update(misses={}), "misses is not a list"),
    (lambda d: d.update(misses=[{"input": "A", "output": "Y", "table": "tt cell_fall", "slew": 0.9,
                                 "load": 0.006, "direct": 0.04}]), "lacks its input, output, table, slew"),
    (lambda d: d.update(misses=[{"input": "A", "output": "Y", "table": "tt cell_fall", "slew": 0.9,
                                 "load": float("nan"), "direct": 0.04, "estimate": 0.043}]),
     "lacks its input, output, table, slew"),
    (lambda d: d.update(misses=[{"output": "Y", "table": "tt cell_fall", "slew": 0.9, "load": 0.006,
                                 "direct": 0.04, "estimate": 0.043}]), "lacks its input, output, table, slew"),

    # impossible leakage, just past each limit
    (lambda d: d["leakage"][0].update(power=0.0), "leakage state !A has power 0.0 nW, not positive"),
    (lambda d: d["leakage"][0].update(power=-0.0027), "not positive"),
    (lambda d: d.update(cell_leakage_power=0.00725 * (1 + 1.01e-5)), "is not the mean 0.00725 nW"),
    (lambda d: d.update(cell_leakage_power=0.00725 * (1 - 1.01e-5)), "is not the mean 0.00725 nW"),
    (lambda d: d.update(cell_leakage_power=-0.00725), "is not the mean"),
])
def test_bad_json_content_fails(tmp_path, corners, change, message):
    data = case("tt", INV)
    change(data)
    folder = char_folder(tmp_path, {("tt", INV): data})
    with pytest.raises(SnagError, match=re.escape(message)) as err:
        build([INV], [corners["tt"]], folder, tmp_path)
    assert str(folder / "tt" / f"{INV}.json") in str(err.value)


# Just inside each leakage limit, and values that physics allows: internal power
# slightly below zero and a negative delay at large slew and small load
@pytest.mark.parametrize("change", [
    lambda d: d["leakage"][0].update(power=1e-9) or d.update(cell_leakage_power=(1e-9 + 0.0118) / 2),
    lambda d: d.update(cell_leakage_power=0.00725 * (1 + 0.99e-5)),
    lambda d: d.update(cell_leakage_power=0.00725 * (1 - 0.99e-5)),
    lambda d: d["arcs"][0]["rise_power"][0].__setitem__(5, -0.00002),
    lambda d: d["arcs"][0]["cell_fall"][4].__setitem__(0, -0.0031),
])
def test_good_json_content_passes(tmp_path, corners, change):
    data = case("tt", INV)
    change(data)
    folder = char_folder(tmp_path, {("tt", INV): data})
    written = build([INV], [corners["tt"]], folder, tmp_path)
    assert written["tt"].cells == [INV]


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


def test_one_cell_libraries(libs):
    # Each one-cell file holds the same cell group as the corner's library
    for corner, path in libs.items():
        whole = liberty.read(path)
        for group in whole.groups_of("cell"):
            single_path = path.parent / corner / f"{group.name}.lib"
            single = liberty.read(single_path)
            assert [g.name for g in single.groups_of("cell")] == [group.name]
            assert single.name == whole.name
            text = single_path.read_text()
            cell_text = text[text.index("  cell ("):].rstrip()[:-1].rstrip()
            assert cell_text in path.read_text()


def test_one_cell_library_of_a_left_out_cell_is_removed(tmp_path, corners):
    stale = tmp_path / "lib" / "tt_10y" / f"{NAND}.lib"
    stale.parent.mkdir(parents=True)
    stale.write_text("stale")
    rows = f"ci:liberty:{NAND}/tt_10y/present  nand3b_1 is not characterised at tt_10y\n"
    build([NAND, INV], [corners["tt_10y"]], only_inverter(tmp_path), tmp_path, rows)
    assert not stale.exists()
    assert (tmp_path / "lib" / "tt_10y" / f"{INV}.lib").is_file()


LIBRARY = [NAND, INV, "sky130_fd_sc_hd__mux2i_1"]
LEFT_OUT = "# open items\nlibrary:corner:tt  kit median at tt 30.00% for the nine cells\n"


def test_corner_row_leaves_the_corner_out_of_the_library(tmp_path, corners, capsys):
    stale = tmp_path / "lib" / "tt.lib"
    single = tmp_path / "lib" / "tt" / f"{INV}.lib"
    single.parent.mkdir(parents=True)
    stale.write_text("stale")
    single.write_text("stale")
    rows = LEFT_OUT + "snag:liberty:*/tt_10y/present  mux2i_1 and nand3b_1 are not in the cases at tt_10y\n"
    written = build(LIBRARY, [corners["tt"], corners["tt_10y"]], CASES, tmp_path, rows)
    assert list(written) == ["tt_10y"]
    assert not stale.exists() and not single.exists()
    assert "tt: corner left out of the library, library:corner:tt on" in capsys.readouterr().err


def test_corner_row_does_not_apply_to_the_ci_sample(tmp_path, corners):
    rows = LEFT_OUT + f"ci:liberty:{NAND}/tt_10y/present  the cases hold no nand3b_1 at tt_10y\n"
    written = build([NAND, INV], [corners["tt"], corners["tt_10y"]], CASES, tmp_path, rows)
    assert list(written) == ["tt", "tt_10y"]


@pytest.mark.parametrize("key", ["library:corner:tt_10y", "library:corner:*", "snag:corner:tt",
                                 "library:liberty:tt"])
def test_other_rows_leave_no_corner_out(tmp_path, corners, key):
    rows = f"{key}  a row of another corner, name or check\n"
    rows += "snag:liberty:sky130_fd_sc_hd__mux2i_1/tt/present  not characterised in the cases\n"
    written = build(LIBRARY, [corners["tt"]], CASES, tmp_path, rows)
    assert list(written) == ["tt"]


def test_corner_cells_of_a_left_out_corner(tmp_path, corners):
    pending = tmp_path / "pending"
    pending.write_text(LEFT_OUT)
    found = liberty.corner_cells(corners["tt"], LIBRARY, tmp_path, liberty.read_pending(pending), pending)
    assert found.library is None and found.present == [] and set(found.left_out) == set(LIBRARY)
    assert found.notes() == [f"corner tt left out, library:corner:tt on {pending}:2: kit median at tt 30.00% "
                             f"for the nine cells"]
    assert found.problems == []


# ---------------------------------------------------------------------------
# Cells of a corner
# ---------------------------------------------------------------------------
# library.lib holds the nine cells of the default library at tt

NINE = ROOT / "tests" / "cases" / "dcalc" / "library.lib"
MUX2I = "sky130_fd_sc_hd__mux2i_1"
NAND2 = "sky130_fd_sc_hd__nand2_1"
SET = [INV, NAND2, NAND, MUX2I]


def library_folder(tmp_path, without=()):
    """tmp_path/lib/tt.lib from library.lib less some cells."""
    text = NINE.read_text()
    order = [group.name for group in liberty.read(NINE).groups_of("cell")]
    for cell in without:
        start = text.index(f'    cell ("{cell}")')
        after = order.index(cell) + 1
        end = text.index(f'    cell ("{order[after]}")') if after < len(order) else text.rindex("}")
        text = text[:start] + text[end:]
        order.remove(cell)
    folder = tmp_path / "lib"
    folder.mkdir(exist_ok=True)
    (folder / "tt.lib").write_text(text)
    return folder


def cells_of(tmp_path, corners, rows, without=()):
    return liberty.corner_cells(corners["tt"], SET, library_folder(tmp_path, without), rows, "pending")


@pytest.mark.parametrize("key", [f"snag:liberty:{MUX2I}/tt/present", f"snag:liberty:{MUX2I}/*/present",
                                 "*:liberty:*/tt/present", "s*:liberty:*"])
def test_cell_that_the_library_lacks_is_left_out_on_any_row_naming_it(tmp_path, corners, key):
    row = (3, key, "not characterised")
    found = cells_of(tmp_path, corners, [row], without=[MUX2I])
    assert found.present == [INV, NAND2, NAND]
    assert found.left_out == {MUX2I: row}
    assert found.notes() == [f"mux2i_1 at tt left out, {key} on pending:3: not characterised"]
    assert found.problems == [] and found.row is None


@pytest.mark.parametrize("key, left_out", [(f"snag:liberty:{MUX2I}/tt/present", True),
                                           (f"*:liberty:{MUX2I}/tt/present", True),
                                           (f"ci:liberty:{MUX2I}/tt/present", False),
                                           (f"snag:liberty:{MUX2I}/*/present", False),
                                           ("*:liberty:*/tt/present", False),
                                           (f"snag:liberty:{MUX2I}/tt_10y/present", False)])
def test_only_an_exact_row_leaves_out_a_cell_that_the_library_holds(tmp_path, corners, key, left_out):
    found = cells_of(tmp_path, corners, [(3, key, "path gate missed")])
    assert (MUX2I in found.left_out) is left_out
    assert (MUX2I in found.present) is not left_out
    assert found.problems == []


def test_cell_that_the_library_lacks_without_a_row_is_a_problem(tmp_path, corners):
    rows = [(3, f"ci:liberty:{MUX2I}/tt_10y/present", "another corner")]
    found = cells_of(tmp_path, corners, rows, without=[MUX2I, NAND])
    assert found.present == [INV, NAND2] and found.left_out == {}
    assert [problem.split(": ", 1)[1] for problem in found.problems] == [
        f"no cell {NAND}, and no row NAME:liberty:{NAND}/tt/present on pending",
        f"no cell {MUX2I}, and no row NAME:liberty:{MUX2I}/tt/present on pending"]


@pytest.mark.parametrize("key", [f"snag:liberty:{NAND2}/tt/present", "*:liberty:*/tt/present", None])
def test_support_cell_that_the_library_lacks_is_a_problem_whatever_the_rows(tmp_path, corners, key):
    rows = [] if key is None else [(3, key, "misses at tt")]
    found = cells_of(tmp_path, corners, rows, without=[NAND2])
    assert NAND2 not in found.present and NAND2 not in found.left_out
    assert len(found.problems) == 1 and f"no support cell {NAND2}, which leaves out the whole corner" in \
        found.problems[0]


def test_missing_library_needs_a_corner_row(tmp_path, corners):
    found = liberty.corner_cells(corners["tt"], SET, tmp_path, [(3, f"snag:liberty:{MUX2I}/tt/present", "x")],
                                 "pending")
    assert found.library is None and found.left_out == {}
    assert found.problems == [f"missing Liberty file {tmp_path / 'tt.lib'}, and no row NAME:liberty:tt/present "
                              f"on pending"]
    row = (4, "snag:liberty:tt/present", "support cell failed")
    found = liberty.corner_cells(corners["tt"], SET, tmp_path, [row], "pending")
    assert found.problems == [] and found.row == row and found.left_out == {cell: row for cell in SET}


def test_library_corner_row_applies_to_the_library_set_only(tmp_path, corners):
    row = (2, "library:corner:tt", "kit median missed")
    folder = library_folder(tmp_path)
    assert liberty.corner_cells(corners["tt"], SET, folder, [row]).row == row
    ci = liberty.corner_cells(corners["tt"], [INV, NAND2, NAND], folder, [row])
    assert ci.row is None and ci.present == [INV, NAND2, NAND]


def test_garbled_library_fails(tmp_path, corners):
    folder = library_folder(tmp_path)
    path = folder / "tt.lib"
    path.write_text(path.read_text().replace("cell (", "cell ((", 1))
    with pytest.raises(SnagError, match=r"tt.lib:\d+"):
        liberty.corner_cells(corners["tt"], SET, folder, [])


# ---------------------------------------------------------------------------
# Rows of each configuration
# ---------------------------------------------------------------------------
# A row's NAME is the configuration it belongs to: ci (the CI sample), snag
# (the whole library) or a pattern of both

SCOPES = [("snag", False, True), ("ci", True, False), ("*", True, True), ("s*", False, True), ("plan", False, False)]


@pytest.mark.parametrize("name, ci_out, library_out", SCOPES)
def test_cell_row_leaves_a_cell_out_of_its_own_configuration(tmp_path, corners, name, ci_out, library_out):
    rows = (f"{name}:liberty:{NAND}/tt/present  kit median: nand3b_1 25.01% at tt\n"
            f"*:liberty:{MUX2I}/tt/present  not characterised in the cases\n")
    ci = build([NAND, INV], [corners["tt"]], both_cells(tmp_path), tmp_path, rows)
    assert (NAND in ci["tt"].missing, NAND in ci["tt"].cells) == (ci_out, not ci_out)
    library = build([NAND, INV, MUX2I], [corners["tt"]], both_cells(tmp_path), tmp_path, rows)
    assert (NAND in library["tt"].missing, NAND in library["tt"].cells) == (library_out, not library_out)


@pytest.mark.parametrize("name, ci_out, library_out", SCOPES)
def test_held_cell_leaves_the_corner_cells_of_its_own_configuration(tmp_path, corners, name, ci_out, library_out):
    folder = library_folder(tmp_path)
    rows = [(3, f"{name}:liberty:{NAND}/tt/present", "kit median: nand3b_1 25.01% at tt")]
    ci = liberty.corner_cells(corners["tt"], [INV, NAND2, NAND], folder, rows)
    library = liberty.corner_cells(corners["tt"], SET, folder, rows)
    assert (NAND in ci.left_out, NAND in ci.present) == (ci_out, not ci_out)
    assert (NAND in library.left_out, NAND in library.present) == (library_out, not library_out)


@pytest.mark.parametrize("name, ci_out, library_out", SCOPES)
def test_missing_cell_needs_a_row_of_its_own_configuration(tmp_path, corners, name, ci_out, library_out):
    folder = library_folder(tmp_path, without=[NAND])
    rows = [(3, f"{name}:liberty:*/tt/present", "not characterised")]
    ci = liberty.corner_cells(corners["tt"], [INV, NAND2, NAND], folder, rows)
    library = liberty.corner_cells(corners["tt"], SET, folder, rows)
    assert (NAND in ci.left_out, bool(ci.problems)) == (ci_out, not ci_out)
    assert (NAND in library.left_out, bool(library.problems)) == (library_out, not library_out)


@pytest.mark.parametrize("name, ci_out, library_out", SCOPES)
def test_corner_row_of_each_configuration(name, ci_out, library_out):
    row = (3, f"{name}:liberty:tt/present", "support cell failed")
    assert (liberty.corner_row([row], "tt", [INV, NAND]) == row) is ci_out
    assert (liberty.corner_row([row], "tt", [INV, NAND, MUX2I]) == row) is library_out
    # without cells, as snag map asks, a row of any configuration counts
    assert liberty.corner_row([row], "tt") == row
