# ---------------------------------------------------------------------------
# test_second_calculation.py  built results checked by a second calculation
# ---------------------------------------------------------------------------
import math
import re

import pytest

from snag import liberty
from snag.config import SnagError, load_corners
from snag.plan import need_netlist
from snag.spice import model_include, run_deck

INV     = "sky130_fd_sc_hd__inv_1"
CORNERS = load_corners()


# ---------------------------------------------------------------------------
# Aged leakage by terminal
# ---------------------------------------------------------------------------
# With A high the PMOS of inv_1 is off. Its source current through VPWR
# falls with the aged threshold, while the n-well current through VPB, which
# carries most of the leakage, does not. The written leakage is the sum of
# both, so it hardly moves with age.

SUPPLIES      = ("vpwr", "vpb", "vgnd", "vnb")
SOURCE_FALL   = 5.0     # least ratio of the fresh VPWR current to the aged one
LEAKAGE_MATCH = 0.01    # written leakage against (|I(VPWR)| + |I(VPB)|) x VDD
BALANCE_MATCH = 0.01    # sum of the four supply currents against the supply current


def leakage_deck(corner):
    vdd = f"{corner.vdd:g}"
    return f"""* inv_1 supply currents with A high, {corner.name} netlist
{model_include(corner.process)}
.include {need_netlist(corner, INV).resolve()}
.temp {corner.temp:g}
.options gmin=1e-15
vpwr VPWR 0 {vdd}
vpb  VPB  0 {vdd}
vgnd VGND 0 0
vnb  VNB  0 0
va   A    0 {vdd}
x1 A VGND VNB VPB VPWR Y {INV}
.control
set num_threads=1
op
print i(vpwr) i(vpb) i(vgnd) i(vnb)
.endc
.end
"""


def supply_currents(log, path):
    """DC current of each supply source, in A, from the print lines of a log."""
    currents = {}
    for name in SUPPLIES:
        match = re.search(rf"^i\({name}\)\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if not match:
            raise SnagError(f"{path}: no current of {name}")
        try:
            value = float(match.group(1))
        except ValueError as err:
            raise SnagError(f"{path}: unreadable current of {name} '{match.group(1)}'") from err
        if not math.isfinite(value):
            raise SnagError(f"{path}: current of {name} is {value}")
        currents[name] = value
    return currents


def written_leakage(path, cell, when):
    """The leakage_power value of one state of a cell in a written library, in nW."""
    group = liberty.read(path).group("cell", cell)
    if group is None:
        raise SnagError(f"{path}: no cell {cell}")
    values = [g.attributes.get("value") for g in group.groups_of("leakage_power")
              if g.attributes.get("when") == when]
    if len(values) != 1 or not liberty.finite(values[0]):
        raise SnagError(f"{path}: cell {cell} has no single leakage_power value when \"{when}\"")
    return values[0]


def leakage_problems(currents, written, vdd):
    """What fails in the terminal currents of tt and tt_10y; an empty list passes."""
    problems = []
    fresh, aged = abs(currents["tt"]["vpwr"]), abs(currents["tt_10y"]["vpwr"])
    if not fresh >= SOURCE_FALL * aged:
        problems.append(f"I(VPWR) falls from {fresh:.4g} A to {aged:.4g} A, "
                        f"less than {SOURCE_FALL:g} times")
    for corner, values in currents.items():
        supply = abs(values["vpwr"]) + abs(values["vpb"])
        balance = sum(values[name] for name in SUPPLIES)
        if not abs(balance) <= BALANCE_MATCH * supply:
            problems.append(f"{corner}: the supply currents leave {balance:.4g} A unbalanced")
        power = supply * vdd * 1e9
        if not abs(written[corner] - power) <= LEAKAGE_MATCH * power:
            problems.append(f"{corner}: written leakage {written[corner]:.6g} nW against "
                            f"{power:.6g} nW from the terminals")
    return problems


def terminals(vpwr, vpb):
    return {"vpwr": -vpwr, "vpb": -vpb, "vgnd": vpwr + vpb, "vnb": 0.0}


def sample(fresh_vpwr=5e-15, aged_vpwr=5e-16, written_scale=1.0):
    """Terminal currents and written leakage near inv_1's, in A and nW."""
    currents = {"tt": terminals(fresh_vpwr, 1.5e-12), "tt_10y": terminals(aged_vpwr, 1.5e-12)}
    written = {name: (-values["vpwr"] - values["vpb"]) * 1.8e9 * written_scale
               for name, values in currents.items()}
    return currents, written


@pytest.mark.parametrize("ratio, passes", [(5.01, True), (4.99, False)])
def test_source_fall_limit(ratio, passes):
    currents, written = sample(fresh_vpwr=ratio * 5e-16)
    assert (leakage_problems(currents, written, 1.8) == []) == passes


@pytest.mark.parametrize("scale, passes", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_written_leakage_limit(scale, passes):
    currents, written = sample(written_scale=scale)
    assert (leakage_problems(currents, written, 1.8) == []) == passes


@pytest.mark.parametrize("scale, passes", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_balance_limit(scale, passes):
    currents, written = sample()
    currents["tt_10y"]["vgnd"] *= scale
    assert (leakage_problems(currents, written, 1.8) == []) == passes


@pytest.mark.parametrize("log, message", [
    ("i(vpwr) = -4.57e-15\ni(vgnd) = 1.5e-12\ni(vnb) = 0\n", "no current of vpb"),
    ("i(vpwr) = -4.57e-15\ni(vpb) = -1.5x-12\ni(vgnd) = 1.5e-12\ni(vnb) = 0\n", "unreadable current of vpb"),
    ("i(vpwr) = nan\ni(vpb) = -1.5e-12\ni(vgnd) = 1.5e-12\ni(vnb) = 0\n", "current of vpwr is nan"),
])
def test_unreadable_supply_current_fails(log, message):
    with pytest.raises(SnagError, match=message):
        supply_currents(log, "run.log")


def test_missing_leakage_state_fails(tmp_path):
    path = tmp_path / "tt.lib"
    path.write_text('library ("x") {\n cell ("c") {\n  leakage_power () {\n   value : 0.1;\n'
                    '   when : "!A";\n  }\n }\n}\n')
    assert written_leakage(path, "c", "!A") == 0.1
    with pytest.raises(SnagError, match='cell c has no single leakage_power value when "A"'):
        written_leakage(path, "c", "A")
    with pytest.raises(SnagError, match="no cell d"):
        written_leakage(path, "d", "A")
    with pytest.raises(SnagError, match="missing Liberty file"):
        written_leakage(tmp_path / "ss.lib", "c", "A")


@pytest.fixture(scope="module")
def inverter_currents(tmp_path_factory):
    """Supply currents of inv_1 with A high, from the flow's tt and tt_10y netlists."""
    root = tmp_path_factory.mktemp("leakage")
    currents = {}
    for name in ("tt", "tt_10y"):
        run = run_deck(root / name, {"run.sp": leakage_deck(CORNERS[name])})
        currents[name] = supply_currents(run.log, root / name / "run.log")
    return currents


def written_inverter_leakage():
    return {name: written_leakage(liberty.LIB / f"{name}.lib", INV, "A") for name in ("tt", "tt_10y")}


@pytest.mark.flow
def test_aged_leakage_by_terminal(inverter_currents):
    assert leakage_problems(inverter_currents, written_inverter_leakage(), CORNERS["tt"].vdd) == []


@pytest.mark.flow
def test_swapped_terminals_fail(inverter_currents):
    swapped = {name: dict(values, vpwr=values["vpb"], vpb=values["vpwr"])
               for name, values in inverter_currents.items()}
    problems = leakage_problems(swapped, written_inverter_leakage(), CORNERS["tt"].vdd)
    assert len(problems) == 1 and problems[0].startswith("I(VPWR) falls")
