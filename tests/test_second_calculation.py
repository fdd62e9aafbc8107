# ---------------------------------------------------------------------------
# test_second_calculation.py  built results checked by a second calculation
# ---------------------------------------------------------------------------
import json
import math
import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

import pytest

from snag import liberty, report
from snag.batch import load_seconds
from snag.config import CHAR, SnagError, load_corners, tool
from snag.plan import need_netlist
from snag.spice import ERRORS, model_include, run_deck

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


# ---------------------------------------------------------------------------
# Batch cost timed from outside
# ---------------------------------------------------------------------------
# The flow takes each batch's CPU time from os.wait4 on its own ngspice
# process. Here the batch's deck runs again under subprocess.run, timed by
# the change in getrusage(RUSAGE_CHILDREN) around it.

COST_BATCH = CHAR / "run" / "tt" / INV / "round2"
COST_MATCH = 0.20          # recorded core_seconds against the CPU time timed here
LOAD_SHARE = (0.1, 1.0)    # parsed load time over the CPU time of a load-only run

# The first lines of COST_BATCH's run.log from the flow run at commit 92b9445
EXCERPT = Path(__file__).parent / "cases" / "logs" / "run_excerpt.log"


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed_ngspice(folder, deck):
    """(CPU seconds, log) of one ngspice run of a deck that is already in folder with its .spiceinit."""
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))
    log_path = folder / (Path(deck).stem + ".log")
    before = child_seconds()
    with open(log_path, "w") as log:
        completed = subprocess.run([tool("ngspice"), "-b", deck], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=env)
    seconds = child_seconds() - before
    text = log_path.read_text(errors="replace")
    if completed.returncode != 0:
        raise SnagError(f"ngspice exited with {completed.returncode}: {log_path}")
    match = ERRORS.search(text)
    if match:
        raise SnagError(f"{log_path}: ngspice reported '{text[match.start():].splitlines()[0].strip()}'")
    return seconds, text


def local_deck(text, corner, cell, path):
    """A batch deck with its netlist include pointed at this checkout's build.

    The flow writes the include as an absolute path, which names the
    checkout that ran it.
    """
    netlist = f"netlists/{corner}/{cell}.spice"
    lines = text.splitlines()
    found = [k for k, line in enumerate(lines)
             if line.lower().startswith(".include") and line.rstrip().strip('"').endswith(netlist)]
    if len(found) != 1:
        raise SnagError(f"{path}: {len(found)} includes of {netlist}, not one")
    lines[found[0]] = f".include {need_netlist(CORNERS[corner], cell).resolve()}"
    return "\n".join(lines) + "\n"


def cost_problems(recorded, outside):
    if not abs(recorded - outside) <= COST_MATCH * outside:
        return [f"recorded {recorded:.4g} core-s against {outside:.4g} s timed from outside"]
    return []


def load_problems(parsed, outside):
    low, high = LOAD_SHARE
    if not low * outside <= parsed <= high * outside:
        return [f"model load time {parsed:.4g} s is not within {low:g} and {high:g} of the "
                f"{outside:.4g} s that a load-only run took"]
    return []


def read_excerpt(path=EXCERPT):
    if not Path(path).is_file():
        raise SnagError(f"missing log excerpt {path}")
    return load_seconds(Path(path).read_text(), path)


def load_deck(corner):
    vdd = f"{corner.vdd:g}"
    return f"""* model load only, {corner.name} models and inv_1
{model_include(corner.process)}
.include {need_netlist(corner, INV).resolve()}
.temp {corner.temp:g}
vpwr VPWR 0 {vdd}
x1 VPWR 0 0 VPWR VPWR Y {INV}
.control
rusage netloadtime
quit
.endc
.end
"""


@pytest.mark.parametrize("scale, passes", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_cost_limit(scale, passes):
    assert (cost_problems(4.0 * scale, 4.0) == []) == passes


@pytest.mark.parametrize("share, passes", [(0.101, True), (0.099, False), (0.999, True), (1.001, False)])
def test_load_share_limit(share, passes):
    assert (load_problems(0.2 * share, 0.2) == []) == passes


@pytest.mark.parametrize("runs, message", [
    (None, "has no runs entry"),
    ({"model_loads": 1, "transients": 88, "model_load_seconds": 0.19, "peak_memory_mb": 57.1},
     "runs entry core_seconds is None"),
    ({"model_loads": 1, "transients": 88, "core_seconds": "4.9", "model_load_seconds": 0.19,
      "peak_memory_mb": 57.1}, "runs entry core_seconds is '4.9'"),
])
def test_unreadable_recorded_cost_fails(tmp_path, runs, message):
    path = tmp_path / "result.json"
    path.write_text(json.dumps({"runs": runs}))
    with pytest.raises(SnagError, match=message):
        report.read_runs(path)


def test_unreadable_load_time_fails(tmp_path):
    assert read_excerpt() == pytest.approx(0.187811)
    garbled = tmp_path / "garbled.log"
    garbled.write_text(EXCERPT.read_text().replace("= 0.187811", "= 0.18.7811"))
    with pytest.raises(SnagError, match="unreadable model load time '0.18.7811'"):
        read_excerpt(garbled)
    cut = tmp_path / "cut.log"
    cut.write_text("".join(line for line in EXCERPT.read_text().splitlines(True) if "loading" not in line))
    with pytest.raises(SnagError, match="no 'Netlist loading time' line"):
        read_excerpt(cut)
    with pytest.raises(SnagError, match="missing log excerpt"):
        read_excerpt(tmp_path / "run.log")


def test_batch_deck_include_is_found(tmp_path):
    text = ".include \"/pdk/models_fet.spice\"\n.include /elsewhere/build/netlists/tt/x.spice\n"
    with pytest.raises(SnagError, match="0 includes of netlists/tt/.*inv_1.spice, not one"):
        local_deck(text, "tt", INV, "run.sp")


@pytest.fixture(scope="module")
def batch_cost(tmp_path_factory):
    """Recorded and outside CPU time of COST_BATCH, and the outside CPU time of a model load."""
    root = tmp_path_factory.mktemp("cost")
    deck_path = COST_BATCH / "run.sp"
    if not deck_path.is_file():
        raise SnagError(f"missing batch deck {deck_path}")
    recorded = report.read_runs(COST_BATCH / "result.json")["core_seconds"]
    shutil.copy(COST_BATCH / ".spiceinit", root / ".spiceinit")
    (root / "run.sp").write_text(local_deck(deck_path.read_text(), "tt", INV, deck_path))
    outside, _ = timed_ngspice(root, "run.sp")

    # the same deck and netlist must give the batch's own results
    if (root / "points.txt").read_text() != (COST_BATCH / "points.txt").read_text():
        raise SnagError(f"{root / 'points.txt'} differs from {COST_BATCH / 'points.txt'}")

    (root / "load.sp").write_text(load_deck(CORNERS["tt"]))
    load, _ = timed_ngspice(root, "load.sp")
    return recorded, outside, load


@pytest.mark.flow
def test_recorded_cost_against_outside_timing(batch_cost):
    recorded, outside, _ = batch_cost
    assert cost_problems(recorded, outside) == []


@pytest.mark.flow
@pytest.mark.parametrize("factor", [1000.0, 0.001])
def test_cost_off_by_1000_fails(batch_cost, factor):
    recorded, outside, _ = batch_cost
    assert cost_problems(recorded * factor, outside) != []


@pytest.mark.flow
def test_load_time_against_outside_timing(batch_cost):
    assert load_problems(read_excerpt(), batch_cost[2]) == []


@pytest.mark.flow
@pytest.mark.parametrize("factor", [1000.0, 0.001])
def test_load_time_off_by_1000_fails(batch_cost, factor):
    assert load_problems(read_excerpt() * factor, batch_cost[2]) != []
