# ---------------------------------------------------------------------------
# test_second_calculation.py  built results checked by a second calculation
# ---------------------------------------------------------------------------
import json
import math
import os
import re
import resource
import shutil
import statistics
import subprocess
import time
from pathlib import Path

import pytest

from snag import batch, deck, liberty, plan, report
from snag.batch import load_seconds
from snag.config import CHAR, MAX_TRANSITION_NS, SnagError, load_corners, tool
from snag.plan import need_netlist
from snag.spice import ERRORS, model_include, read_subckt, run_deck

from conftest import cell_library

INV     = "sky130_fd_sc_hd__inv_1"
EBUFN   = "sky130_fd_sc_hd__ebufn_8"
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
# process. Here the batch's deck runs again through the flow's own run_deck,
# timed from outside by the change in getrusage(RUSAGE_CHILDREN) around it,
# so that both figures count the same process.
#
# The recorded figure of the flow run is also set beside the median of three
# outside runs. That comparison is a listed miss, not a gate: a batch that
# ran beside others on shared cores takes more CPU time than the same deck
# run alone. The CI run at dbc252e recorded 4.592 core-s against 3.591 s.
# ngspice's netloadtime is elapsed time, so a load-only run is checked
# against its own elapsed time, taken with time.monotonic around the same
# subprocess.

COST_BATCH  = CHAR / "run" / "tt" / INV / "round2"
COST_MATCH  = 0.05          # run_deck's core_seconds against the CPU time timed around it
RERUN_MATCH = 0.20          # recorded core_seconds against the median of the outside runs
COST_RUNS   = 3             # outside runs of the batch deck, of which the median is taken
LOAD_SHARE  = (0.1, 1.0)    # parsed load time over the elapsed time of the same load-only run

# The first lines of COST_BATCH's run.log from the flow run at commit 92b9445
EXCERPT = Path(__file__).parent / "cases" / "logs" / "run_excerpt.log"


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed_ngspice(folder, deck):
    """(CPU seconds, elapsed seconds, log) of one ngspice run of a deck in folder with its .spiceinit."""
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))
    log_path = folder / (Path(deck).stem + ".log")
    with open(log_path, "w") as log:
        before, started = child_seconds(), time.monotonic()
        completed = subprocess.run([tool("ngspice"), "-b", deck], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=env)
        elapsed, seconds = time.monotonic() - started, child_seconds() - before
    text = log_path.read_text(errors="replace")
    if completed.returncode != 0:
        raise SnagError(f"ngspice exited with {completed.returncode}: {log_path}")
    match = ERRORS.search(text)
    if match:
        raise SnagError(f"{log_path}: ngspice reported '{text[match.start():].splitlines()[0].strip()}'")
    return seconds, elapsed, text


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


def cost_problems(recorded, outside, match=COST_MATCH):
    if not abs(recorded - outside) <= match * outside:
        return [f"recorded {recorded:.4g} core-s against {outside:.4g} s timed from outside"]
    return []


def load_problems(parsed, elapsed):
    low, high = LOAD_SHARE
    if not low * elapsed <= parsed <= high * elapsed:
        return [f"model load time {parsed:.4g} s is not within {low:g} and {high:g} of the "
                f"{elapsed:.4g} s that the load-only run took"]
    return []


def median_seconds(runs):
    if len(runs) != COST_RUNS:
        raise SnagError(f"{len(runs)} outside runs of the batch deck, not {COST_RUNS}")
    return statistics.median(runs)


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


@pytest.mark.parametrize("runs, middle", [
    ([3.0, 4.0, 9.0], 4.0), ([9.0, 4.0, 3.0], 4.0), ([4.0, 9.0, 3.0], 4.0), ([3.0, 9.0, 4.0], 4.0),
])
def test_median_of_outside_runs(runs, middle):
    assert median_seconds(runs) == middle


@pytest.mark.parametrize("runs", [[4.0, 4.1], [4.0, 4.1, 4.2, 4.3]])
def test_wrong_count_of_outside_runs_fails(runs):
    with pytest.raises(SnagError, match=f"{len(runs)} outside runs of the batch deck, not 3"):
        median_seconds(runs)


def batch_folder(root, deck_path):
    """A run folder holding COST_BATCH's deck with this checkout's netlist."""
    if not deck_path.is_file():
        raise SnagError(f"missing batch deck {deck_path}")
    shutil.copy(COST_BATCH / ".spiceinit", root / ".spiceinit")
    return local_deck(deck_path.read_text(), "tt", INV, deck_path)


def same_points(root):
    if (root / "points.txt").read_text() != (COST_BATCH / "points.txt").read_text():
        raise SnagError(f"{root / 'points.txt'} differs from {COST_BATCH / 'points.txt'}")


@pytest.fixture(scope="module")
def flow_cost(tmp_path_factory):
    """CPU time of one run of COST_BATCH's deck as run_deck gives it, and as timed around it."""
    root = tmp_path_factory.mktemp("flow_cost")
    text = batch_folder(root, COST_BATCH / "run.sp")
    before = child_seconds()
    run = run_deck(root, {"run.sp": text})
    outside = child_seconds() - before
    same_points(root)
    return run.core_seconds, outside


@pytest.fixture(scope="module")
def batch_cost(tmp_path_factory):
    """Recorded CPU time of COST_BATCH and the median CPU time of its deck run again here."""
    root = tmp_path_factory.mktemp("cost")
    recorded = report.read_runs(COST_BATCH / "result.json")["core_seconds"]
    (root / "run.sp").write_text(batch_folder(root, COST_BATCH / "run.sp"))
    runs = []
    for _ in range(COST_RUNS):
        (root / "points.txt").unlink(missing_ok=True)
        seconds, _, _ = timed_ngspice(root, "run.sp")
        runs.append(seconds)
        same_points(root)
    return recorded, median_seconds(runs)


@pytest.fixture(scope="module")
def model_load(tmp_path_factory):
    """Parsed netloadtime and outside elapsed time of one load-only run, in s."""
    root = tmp_path_factory.mktemp("load")
    shutil.copy(COST_BATCH / ".spiceinit", root / ".spiceinit")
    (root / "load.sp").write_text(load_deck(CORNERS["tt"]))
    _, elapsed, log = timed_ngspice(root, "load.sp")
    return load_seconds(log, root / "load.log"), elapsed


@pytest.mark.flow
def test_flow_cost_against_outside_timing(flow_cost):
    recorded, outside = flow_cost
    assert cost_problems(recorded, outside) == []


@pytest.mark.flow
@pytest.mark.parametrize("factor", [2.0, 0.5, 1000.0, 0.001])
def test_flow_cost_off_by_a_factor_fails(flow_cost, factor):
    recorded, outside = flow_cost
    assert cost_problems(recorded * factor, outside) != []


@pytest.mark.parametrize("recorded, outside, passes", [
    (4.19, 4.0, True), (3.81, 4.0, True), (4.21, 4.0, False), (3.79, 4.0, False),
])
def test_cost_limit(recorded, outside, passes):
    assert (cost_problems(recorded, outside) == []) == passes


# Listed miss: the recorded figure comes from a run beside other batches,
# the outside runs from runs alone, so the two differ by the load of the
# machine and not only by the measurement.
@pytest.mark.flow
@pytest.mark.xfail(strict=False, reason="listed miss: the CI run at dbc252e recorded 4.592 core-s against "
                                        "3.591 s timed alone (1.28 times), because batches share cores")
def test_recorded_cost_against_outside_runs(batch_cost):
    recorded, outside = batch_cost
    assert cost_problems(recorded, outside, RERUN_MATCH) == []


@pytest.mark.flow
def test_load_time_against_outside_timing(model_load):
    parsed, elapsed = model_load
    assert load_problems(parsed, elapsed) == []


@pytest.mark.flow
@pytest.mark.parametrize("factor", [1000.0, 0.001])
def test_load_time_off_by_1000_fails(model_load, factor):
    parsed, elapsed = model_load
    assert load_problems(parsed * factor, elapsed) != []


# ---------------------------------------------------------------------------
# max_capacitance by a direct run
# ---------------------------------------------------------------------------
# signoff does not check max_capacitance. The transition row that is slowest
# at the written limit runs again in a hand-written deck at the load that the
# limit stands for, beside a second instance at 1.2 times the limit.

LIMIT_CORNER = "ff_vdm_10y"
SLEW_MATCH   = 0.03    # direct output slew at the limit against 1.5 ns
OVER_LIMIT   = 1.2     # the limit of the wrong input, as a multiple of the written one
STEP_NS      = 0.001
TAIL_NS      = 8.0     # simulated time after the input ramp


def table_slew(axis, values, load):
    """One table row at a load on its axis, by linear interpolation."""
    if not axis[0] <= load <= axis[-1]:
        raise SnagError(f"load {load:g} pF is off the axis {axis[0]:g} to {axis[-1]:g} pF")
    for k in range(len(axis) - 1):
        if load <= axis[k + 1]:
            share = (load - axis[k]) / (axis[k + 1] - axis[k])
            return values[k] + share * (values[k + 1] - values[k])
    return values[-1]


def slowest_row(arcs, load):
    """(table slew, arc, state, edge, input slew) of the transition row slowest at a load.

    When a row reaches 1.5 ns inside every arc's load axis, the row slowest
    at max_capacitance is the one that reaches it first. When max_capacitance
    is capped at an arc's top load, it is the row that comes closest.
    """
    best = None
    for arc in arcs:
        for state in arc["states"]:
            for edge in ("rise_transition", "fall_transition"):
                for slew, row in zip(arc["index_1"], state.get(edge, [])):
                    value = table_slew(arc["index_2"], row, load)
                    if best is None or value > best[0]:
                        best = (value, arc, state, edge, slew)
    if best is None:
        raise SnagError("no transition table to the output")
    return best


def output_pin(library, cell, path):
    group = library.group("cell", cell)
    if group is None:
        raise SnagError(f"{path}: no cell {cell}")
    pins = [pin for pin in group.groups_of("pin") if pin.attributes.get("direction") == "output"]
    if len(pins) != 1:
        raise SnagError(f"{path}: cell {cell} has {len(pins)} output pins, not one")
    return pins[0]


def external_load(pin, limit, where):
    """The load outside the pin that a max_capacitance of limit stands for, in pF.

    The limit of a three-state output must count the pin's own capacitance,
    because OpenSTA sums the net, so the pin's capacitance attribute is
    taken off.
    """
    if not liberty.finite(limit) or limit <= 0:
        raise SnagError(f"{where}: pin {pin.name} max_capacitance is {limit!r}")
    if "three_state" not in pin.attributes:
        return limit
    own = pin.attributes.get("capacitance")
    if not liberty.finite(own) or not 0 < own < limit:
        raise SnagError(f"{where}: three-state pin {pin.name} capacitance is {own!r}")
    return limit - own


def enabling_level(three_state, pin):
    """The level of pin that enables a three-state output ('EN' or '!EN' only)."""
    if three_state == pin:
        return 0
    if three_state == f"!{pin}":
        return 1
    raise SnagError(f"three_state \"{three_state}\" is not {pin} or !{pin}")


def log_value(log, name, path):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise SnagError(f"{path}: no {name}")
    try:
        value = float(match.group(1))
    except ValueError as err:
        raise SnagError(f"{path}: unreadable {name} '{match.group(1)}'") from err
    if not math.isfinite(value):
        raise SnagError(f"{path}: {name} is {value}")
    return value


def slew_problems(slew):
    if not abs(slew - MAX_TRANSITION_NS) <= SLEW_MATCH * MAX_TRANSITION_NS:
        return [f"output slew {slew:.4g} ns at max_capacitance, not within "
                f"{SLEW_MATCH:.0%} of {MAX_TRANSITION_NS:g} ns"]
    return []


def limit_deck(corner, cell, pin, row, loads):
    """Two instances driven by the row's input edge, the first at loads[0] and the second at loads[1]."""
    _, arc, state, edge, slew = row
    vdd = corner.vdd
    netlist = need_netlist(corner, cell).resolve()
    ports = read_subckt(netlist, cell).ports
    output, rising = pin.name, edge == "rise_transition"
    if arc.get("timing_type", "combinational") == "three_state_enable":
        enabling = enabling_level(pin.attributes.get("three_state"), arc["input"])
        start, end = (1 - enabling) * vdd, enabling * vdd
    elif arc.get("timing_type", "combinational") == "combinational":
        input_rises = rising == (state["sense"] == "positive_unate")
        start, end = (0.0, vdd) if input_rises else (vdd, 0.0)
    else:
        raise SnagError(f"{cell}: no input edge for a {arc['timing_type']} arc")

    # inputs
    ramp = slew / 0.6
    sources = [f"v{arc['input']} {arc['input']} 0 pwl(0 {start:g} 0.1n {start:g} {0.1 + ramp:.6g}n {end:g})"]
    for name in ports:
        if name in (arc["input"], output) or name in ("VGND", "VNB", "VPB", "VPWR"):
            continue
        if name not in state["state"]:
            raise SnagError(f"{cell}: state {state['when']} holds no level of {name}")
        sources.append(f"v{name} {name} 0 {state['state'][name] * vdd:g}")

    # instances and loads
    nets = [output, f"{output}_over"]
    instances = [f"x{k} {' '.join(net if port == output else port for port in ports)} {cell}"
                 for k, net in enumerate(nets)]
    capacitors = [f"c{k} {net} 0 {load:.6g}p" for k, (net, load) in enumerate(zip(nets, loads))]
    initial = ""
    if arc.get("timing_type") == "three_state_enable":
        rail = 0.0 if rising else vdd
        initial = ".ic " + " ".join(f"v({net})={rail:g}" for net in nets)

    # 20% to 80% output slew of each instance
    low, high = 0.2 * vdd, 0.8 * vdd
    span, direction = ((low, high), "rise") if rising else ((high, low), "fall")
    measures = [f"meas tran slew_{k} trig v({net}) val={span[0]:.6g} {direction}=1 "
                f"targ v({net}) val={span[1]:.6g} {direction}=1" for k, net in enumerate(nets)]
    stop = 0.1 + ramp + TAIL_NS
    return "\n".join([
        f"* {cell} {arc['input']} to {output} {edge} at max_capacitance, {corner.name}",
        model_include(corner.process),
        f".include {netlist}",
        f".temp {corner.temp:g}",
        f"vpwr VPWR 0 {vdd:g}", f"vpb  VPB  0 {vdd:g}", "vgnd VGND 0 0", "vnb  VNB  0 0",
        *sources, *instances, *capacitors, initial,
        ".control", "set num_threads=1", f"tran {STEP_NS}n {stop:.6g}n 0 {STEP_NS}n", *measures,
        ".endc", ".end", ""])


def table_arc(index_2, rows, edge="rise_transition"):
    return {"index_1": [0.01 * (k + 1) for k in range(len(rows))], "index_2": index_2,
            "states": [{"when": None, edge: rows}]}


@pytest.mark.parametrize("slew, passes", [(1.5 * 1.0299, True), (1.5 * 1.0301, False),
                                          (1.5 * 0.9701, True), (1.5 * 0.9699, False)])
def test_slew_limit(slew, passes):
    assert (slew_problems(slew) == []) == passes


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_row_in_both_orders(order):
    slow = table_arc([0.01, 0.1], [[0.2, 1.6]])
    fast = table_arc([0.01, 0.1], [[0.2, 1.2]], "fall_transition")
    arcs = [slow, fast] if order == 0 else [fast, slow]
    value, found, _, edge, _ = slowest_row(arcs, 0.055)
    assert (value, found, edge) == (pytest.approx(0.9), slow, "rise_transition")
    rows = table_arc([0.01, 0.1], [[0.2, 1.2], [0.3, 1.6]] if order == 0 else [[0.3, 1.6], [0.2, 1.2]])
    assert slowest_row([rows], 0.1)[4] == (0.02 if order == 0 else 0.01)


def test_slowest_row_refuses_a_load_off_the_axis():
    with pytest.raises(SnagError, match="load 0.2 pF is off the axis 0.01 to 0.1 pF"):
        slowest_row([table_arc([0.01, 0.1], [[0.2, 1.6]])], 0.2)
    with pytest.raises(SnagError, match="no transition table"):
        slowest_row([{"index_1": [0.01], "index_2": [0.01], "states": [{"when": None}]}], 0.01)


def pin_group(text):
    library = liberty.parse(f'library ("x") {{\n cell ("c") {{\n  pin ("Z") {{\n{text}  }}\n }}\n}}\n')
    return output_pin(library, "c", "x.lib")


def test_external_load_of_each_pin_kind():
    plain = pin_group("   direction : output;\n   capacitance : 0.01;\n   max_capacitance : 0.4;\n")
    assert external_load(plain, 0.4, "x.lib") == 0.4
    three_state = pin_group('   direction : output;\n   three_state : "TE_B";\n   capacitance : 0.01;\n'
                            '   max_capacitance : 0.4;\n')
    assert external_load(three_state, 0.4, "x.lib") == pytest.approx(0.39)
    assert external_load(three_state, 0.48, "x.lib") == pytest.approx(0.47)


@pytest.mark.parametrize("text, limit, message", [
    ('   direction : output;\n   three_state : "TE_B";\n   max_capacitance : 0.4;\n', 0.4,
     "three-state pin Z capacitance is None"),
    ('   direction : output;\n   three_state : "TE_B";\n   capacitance : 0.5;\n', 0.4,
     "three-state pin Z capacitance is 0.5"),
    ('   direction : output;\n   max_capacitance : big;\n', "big", "pin Z max_capacitance is 'big'"),
    ("   direction : output;\n", None, "pin Z max_capacitance is None"),
])
def test_unreadable_limit_fails(text, limit, message):
    with pytest.raises(SnagError, match=message):
        external_load(pin_group(text), limit, "x.lib")


def test_unreadable_measure_fails():
    line = "slew_0              =  1.499027e-09 targ=  3.968888e-09 trig=  2.469860e-09\n"
    assert log_value(line, "slew_0", "run.log") == 1.499027e-09
    with pytest.raises(SnagError, match="run.log: no slew_1"):
        log_value("slew_0 = 1.49e-09\n", "slew_1", "run.log")
    with pytest.raises(SnagError, match="unreadable slew_0 'failed'"):
        log_value("slew_0 = failed\n", "slew_0", "run.log")


def test_enabling_level():
    assert (enabling_level("TE_B", "TE_B"), enabling_level("!EN", "EN")) == (0, 1)
    with pytest.raises(SnagError, match='three_state "TE_B&A" is not TE_B or !TE_B'):
        enabling_level("TE_B&A", "TE_B")


@pytest.fixture(scope="module")
def limit_runs(tmp_path_factory):
    """Direct output slew of each cell at its written max_capacitance and 1.2 times it, in ns."""
    root = tmp_path_factory.mktemp("limit")
    corner = CORNERS[LIMIT_CORNER]
    runs = {}
    for cell in (INV, EBUFN):
        path, library = cell_library(corner, cell, root)
        pin = output_pin(library, cell, path)
        limit = pin.attributes.get("max_capacitance")
        loads = [external_load(pin, limit, path), external_load(pin, OVER_LIMIT * limit, path)]
        data = report.load_json(CHAR / LIMIT_CORNER / f"{cell}.json")
        row = slowest_row([entry for entry in data["arcs"] if entry["output"] == pin.name], limit)
        folder = root / cell
        log = run_deck(folder, {"run.sp": limit_deck(corner, cell, pin, row, loads)}).log
        runs[cell] = {"limit": limit, "loads": loads, "row": row,
                      "slews": [log_value(log, f"slew_{k}", folder / "run.log") * 1e9 for k in range(2)]}
    return runs


@pytest.mark.flow
@pytest.mark.parametrize("cell", [INV, EBUFN])
def test_max_capacitance_against_direct_run(limit_runs, cell):
    assert slew_problems(limit_runs[cell]["slews"][0]) == []


@pytest.mark.flow
@pytest.mark.parametrize("cell", [INV, EBUFN])
def test_max_capacitance_too_high_fails(limit_runs, cell):
    assert slew_problems(limit_runs[cell]["slews"][1]) != []


# ---------------------------------------------------------------------------
# Ageing change by two direct runs
# ---------------------------------------------------------------------------
# The change Δ = aged - fresh of inv_1 A to Y at the middle grid point of
# the written tt and tt_10y tables runs again in hand-written decks of the
# fresh and the aged netlist. As in the flow's point deck, the input rises
# and then falls once the output has settled, so cell_fall is timed from
# the rising input and cell_rise from the falling one. inv_1 has no side
# state, so each written value is that of its one simulated state.

DELTA_CORNERS = ("tt", "tt_10y")
DELTA_MATCH   = 0.5       # ps, direct change against the written change
DELTA_LEAST   = 2.0       # ps, least written rise change at the chosen point
EDGE_GAP      = 1.0       # ps, least gap between the rise and the fall change
DELTA_STEP_NS = 0.0002
SETTLE_NS     = 2.0       # time after each input ramp
DELAY_TABLES  = ("cell_rise", "cell_fall")


def written_delays(path, cell, pin, related):
    """cell_rise and cell_fall of the one timing group from related to pin, as liberty.Table."""
    group = liberty.read(path).group("cell", cell)
    if group is None:
        raise SnagError(f"{path}: no cell {cell}")
    output = group.group("pin", pin)
    if output is None:
        raise SnagError(f"{path}: cell {cell} has no pin {pin}")
    timings = [t for t in output.groups_of("timing") if t.attributes.get("related_pin") == related]
    if len(timings) != 1:
        raise SnagError(f"{path}: cell {cell} has {len(timings)} timing groups from {related} to {pin}, not one")
    label = f"{cell} {related} to {pin}"
    return {name: liberty.table_of(timings[0], name, path, label) for name in DELAY_TABLES}


def written_change(fresh, aged, where):
    """(slew, load, {table: (fresh, aged, aged - fresh)}) at the middle grid point, in ns, pF and ps.

    Tables whose indices differ are refused.
    """
    first = fresh[DELAY_TABLES[0]]
    for name in DELAY_TABLES:
        for axis in ("index_1", "index_2"):
            if not getattr(fresh[name], axis) == getattr(aged[name], axis) == getattr(first, axis):
                raise SnagError(f"{where}: {name} {axis} differs between the fresh and the aged table")
    i, j = len(first.index_1) // 2, len(first.index_2) // 2
    change = {}
    for name in DELAY_TABLES:
        before, after = fresh[name].values[i][j], aged[name].values[i][j]
        change[name] = (before, after, (after - before) * 1000)
    return first.index_1[i], first.index_2[j], change


def delta_deck(corner, slew, load):
    """inv_1 at one slew and load, the input rising at 0.1 ns and falling after the output settles."""
    vdd, ramp = corner.vdd, slew / 0.6
    fall = 0.1 + ramp + SETTLE_NS
    stop = fall + ramp + SETTLE_NS
    half = vdd / 2
    return f"""* inv_1 A to Y at {slew:g} ns and {load:g} pF, {corner.name} netlist
{model_include(corner.process)}
.include {need_netlist(corner, INV).resolve()}
.temp {corner.temp:g}
vpwr VPWR 0 {vdd:g}
vpb  VPB  0 {vdd:g}
vgnd VGND 0 0
vnb  VNB  0 0
vin  A    0 pwl(0 0 0.1n 0 {0.1 + ramp:.9g}n {vdd:g} {fall:.9g}n {vdd:g} {fall + ramp:.9g}n 0)
cy   Y    0 {load:.9g}p
x1 A VGND VNB VPB VPWR Y {INV}
.control
set num_threads=1
tran {DELTA_STEP_NS}n {stop:.9g}n 0 {DELTA_STEP_NS}n
meas tran cell_fall trig v(A) val={half:g} rise=1 targ v(Y) val={half:g} fall=1
meas tran cell_rise trig v(A) val={half:g} fall=1 targ v(Y) val={half:g} rise=1
.endc
.end
"""


def delta_problems(direct, written, match=DELTA_MATCH):
    if not abs(direct - written) <= match:
        return [f"direct change {direct:.4g} ps against {written:.4g} ps from the written tables, "
                f"more than {match:g} ps apart"]
    return []


def point_problems(change):
    """Why a grid point cannot show a factor of 2 or a swapped edge; an empty list is a usable point."""
    rise, fall = change["cell_rise"][2], change["cell_fall"][2]
    problems = []
    if not rise >= DELTA_LEAST:
        problems.append(f"cell_rise changes by {rise:.4g} ps, less than {DELTA_LEAST:g} ps")
    if not abs(rise - fall) > EDGE_GAP:
        problems.append(f"cell_rise and cell_fall change by {rise:.4g} and {fall:.4g} ps, "
                        f"not more than {EDGE_GAP:g} ps apart")
    return problems


def delay_table(rows, index_1=(0.01, 0.1, 1.0), index_2=(0.001, 0.01, 0.1)):
    return liberty.Table(list(index_1), list(index_2), rows, 1)


def delay_tables(rise_middle, fall_middle):
    return {"cell_rise": delay_table([[0.01] * 3, [0.02, rise_middle, 0.03], [0.04] * 3]),
            "cell_fall": delay_table([[0.01] * 3, [0.02, fall_middle, 0.03], [0.04] * 3])}


@pytest.mark.parametrize("direct, passes", [(10.501, False), (10.499, True), (9.499, False), (9.501, True)])
def test_delta_limit(direct, passes):
    assert (delta_problems(direct, 10.0) == []) == passes


def test_written_change_at_the_middle_point():
    slew, load, change = written_change(delay_tables(0.050, 0.040), delay_tables(0.0625, 0.0395), "x.lib")
    assert (slew, load) == (0.1, 0.01)
    assert change["cell_rise"] == (0.050, 0.0625, pytest.approx(12.5))
    assert change["cell_fall"] == (0.040, 0.0395, pytest.approx(-0.5))
    assert point_problems(change) == []


@pytest.mark.parametrize("rise, fall, passes", [
    (0.05201, 0.040, True), (0.05199, 0.040, False),
    (0.053, 0.04199, True), (0.053, 0.04201, False),
])
def test_point_limits(rise, fall, passes):
    _, _, change = written_change(delay_tables(0.050, 0.040), delay_tables(rise, fall), "x.lib")
    assert (point_problems(change) == []) == passes


def test_point_that_cannot_show_a_swap_is_named():
    _, _, change = written_change(delay_tables(0.050, 0.040), delay_tables(0.0519, 0.0411), "x.lib")
    assert point_problems(change) == ["cell_rise changes by 1.9 ps, less than 2 ps",
                                      "cell_rise and cell_fall change by 1.9 and 1.1 ps, not more than 1 ps apart"]


def test_written_change_refuses_different_indices():
    aged = delay_tables(0.06, 0.04)
    aged["cell_fall"] = delay_table(aged["cell_fall"].values, index_2=(0.001, 0.011, 0.1))
    with pytest.raises(SnagError, match="x.lib: cell_fall index_2 differs between the fresh and the aged table"):
        written_change(delay_tables(0.05, 0.04), aged, "x.lib")


def arc_library(tables, related="A"):
    lines = ['library ("x") {', ' cell ("c") {', '  pin ("Y") {', '   direction : output;',
             '   timing () {', f'    related_pin : "{related}";']
    for name, rows in tables.items():
        lines += [f'    {name} ("t") {{', '     index_1 ("0.01, 0.1");', '     index_2 ("0.001, 0.01");',
                  '     values (' + ", ".join(f'"{row}"' for row in rows) + ');', '    }']
    return "\n".join(lines + ['   }', '  }', ' }', '}', ''])


def test_unreadable_written_delays_fail(tmp_path):
    path = tmp_path / "tt.lib"
    path.write_text(arc_library({"cell_rise": ["0.1, 0.2", "0.3, 0.4"], "cell_fall": ["0.1, 0.2", "0.3, 0.4"]}))
    assert written_delays(path, "c", "Y", "A")["cell_fall"].values == [[0.1, 0.2], [0.3, 0.4]]
    with pytest.raises(SnagError, match="no cell d"):
        written_delays(path, "d", "Y", "A")
    with pytest.raises(SnagError, match="cell c has no pin Z"):
        written_delays(path, "c", "Z", "A")
    with pytest.raises(SnagError, match="cell c has 0 timing groups from B to Y, not one"):
        written_delays(path, "c", "Y", "B")
    path.write_text(arc_library({"cell_rise": ["0.1, 0.2", "0.3, 0.4"]}))
    with pytest.raises(SnagError, match="c A to Y has no cell_fall table"):
        written_delays(path, "c", "Y", "A")
    path.write_text(arc_library({"cell_rise": ["0.1, 0.2", "0.3"], "cell_fall": ["0.1, 0.2", "0.3, 0.4"]}))
    with pytest.raises(SnagError, match=r"tt.lib:\d+: cell_rise table has 2 rows of 2/1 values"):
        written_delays(path, "c", "Y", "A")
    with pytest.raises(SnagError, match="missing Liberty file"):
        written_delays(tmp_path / "tt_10y.lib", "c", "Y", "A")


@pytest.fixture(scope="module")
def ageing_change(tmp_path_factory):
    """Written and direct fresh and aged delays of inv_1 at the middle grid point, in ns."""
    root = tmp_path_factory.mktemp("delta")
    paths = [liberty.LIB / f"{name}.lib" for name in DELTA_CORNERS]
    fresh, aged = [written_delays(path, INV, "Y", "A") for path in paths]
    slew, load, written = written_change(fresh, aged, f"{paths[0]} and {paths[1]}")
    direct = {}
    for name in DELTA_CORNERS:
        folder = root / name
        log = run_deck(folder, {"run.sp": delta_deck(CORNERS[name], slew, load)}).log
        direct[name] = {table: log_value(log, table, folder / "run.log") for table in DELAY_TABLES}
    return slew, load, written, direct


def direct_change(direct, table):
    fresh, aged = (direct[name][table] * 1e9 for name in DELTA_CORNERS)
    return (aged - fresh) * 1000


@pytest.mark.flow
def test_ageing_change_against_direct_runs(ageing_change):
    slew, load, written, direct = ageing_change
    print(f"\ninv_1 A to Y at {slew:g} ns and {load:g} pF (ns, change in ps)")
    for table in DELAY_TABLES:
        before, after, change = written[table]
        print(f"{table:<10} written {before:.6f} {after:.6f} {change:8.3f}   direct "
              f"{direct['tt'][table] * 1e9:.6f} {direct['tt_10y'][table] * 1e9:.6f} "
              f"{direct_change(direct, table):8.3f}")
    assert point_problems(written) == []
    assert delta_problems(direct_change(direct, "cell_rise"), written["cell_rise"][2]) == []
    assert delta_problems(direct_change(direct, "cell_fall"), written["cell_fall"][2]) == []


@pytest.mark.flow
def test_doubled_or_swapped_change_fails(ageing_change):
    _, _, written, direct = ageing_change
    rise = direct_change(direct, "cell_rise")
    assert delta_problems(rise, 2 * written["cell_rise"][2]) != []
    assert delta_problems(rise, written["cell_fall"][2]) != []
    assert delta_problems(direct_change(direct, "cell_fall"), written["cell_rise"][2]) != []


# ---------------------------------------------------------------------------
# Peak memory against ngspice's own figure
# ---------------------------------------------------------------------------
# The child's ru_maxrss counts the resident size of the Python parent at the
# fork (inv_1 read 147 MB in the whole-library run at c0080cf, against 42 MB
# for its first batch), so a batch records ngspice's own peak instead. Here a
# one-point inv_1 batch runs under a Python ballast, and its recorded figure
# is set beside the log's line, read with a pattern of this test's own.

BALLAST_MB = 300
PEAK_MATCH = 0.05      # MB, the record keeps one decimal
OWN_PEAK   = re.compile(r"Maximum ngspice program size =\s*([0-9.]+) MB")


def resident_mb():
    for line in Path("/proc/self/status").read_text().splitlines():
        if line.startswith("VmRSS:"):
            return int(line.split()[1]) / 1024
    raise SnagError("/proc/self/status has no VmRSS line")


@pytest.mark.flow
def test_peak_memory_of_a_run_against_ngspice_own(tt_netlists):
    ballast = bytearray(BALLAST_MB * 1024 * 1024)
    for index in range(0, len(ballast), 4096):
        ballast[index] = 1
    assert resident_mb() > BALLAST_MB

    cell_plan = plan.plan_cell(INV, CORNERS["tt"])
    points = plan.arc_points(cell_plan.arcs[0], [0.01], [0.0005], "grid")
    probe = batch.Batch(cell_plan, CORNERS["tt"], "peak", points,
                        {plan.arc_key(arc): deck.Estimate() for arc in cell_plan.arcs})
    recorded = batch.execute(probe)["runs"]["peak_memory_mb"]
    found = OWN_PEAK.findall((probe.folder / "run.log").read_text())
    assert len(found) == 1
    print(f"\nrecorded {recorded} MB, ngspice's own {found[0]} MB, Python parent {resident_mb():.0f} MB")
    assert recorded == pytest.approx(float(found[0]), abs=PEAK_MATCH)
    assert recorded < BALLAST_MB


@pytest.mark.parametrize("memory, passes", [(399.9, True), (400.1, False)])
def test_peak_memory_just_past_the_budget(memory, passes):
    rows = [report.Cost("tt", "inv_1", 1, 2, 1.0, 0.2, 0.4, memory)]
    if passes:
        assert report.memory_budget(rows).memory_mb == memory
        return
    with pytest.raises(SnagError, match="inv_1 at tt: ngspice's own peak of 400.1 MB is not under"):
        report.memory_budget(rows)


# ---------------------------------------------------------------------------
# Path delay by a hand-written chain
# ---------------------------------------------------------------------------
# The nand3b_1 path of path_ci.v is chained here from the kit cells of the
# corner, without OpenSTA and without its net resistors, with the side inputs
# of the design, the 5 fF load and the 0.1 ns input slew of sta/path.tcl.

PATH_MATCH = 0.001      # ns, hand chain against the replay of snag path
PATH_ROWS  = Path("build/path/paths.csv")


def chain_deck(corner, edge):
    # the path has two inversions besides A_N's, so its output takes the input's edge
    vdd = corner.vdd
    start, end = (0, vdd) if edge == "rise" else (vdd, 0)
    ramp = 0.1e-9 / 0.6
    cells = ["buf_1", "inv_1", "nand3b_1", "nand2_1"]
    includes = "\n".join(f".include {need_netlist(corner, 'sky130_fd_sc_hd__' + cell).resolve()}"
                         for cell in cells)
    supply = "VGND VNB VPB VPWR"
    return f"""* nand3b_1 path chained by hand, {corner.name}, {edge} input
{model_include(corner.process)}
{includes}
.temp {corner.temp:g}
vpwr VPWR 0 {vdd:g}
vpb  VPB  0 {vdd:g}
vgnd VGND 0 0
vnb  VNB  0 0
vin  in   0 pwl(0 {start:g} {ramp:.6g} {end:g})
x1 in {supply} n1 sky130_fd_sc_hd__buf_1
x2 n1 {supply} n2 sky130_fd_sc_hd__inv_1
x3 n2 VPWR VPWR {supply} n3 sky130_fd_sc_hd__nand3b_1
x4 n3 VPWR {supply} n4 sky130_fd_sc_hd__nand2_1
x5 n4 {supply} out sky130_fd_sc_hd__buf_1
cload out 0 5f
.tran 1e-13 1.5e-9
.meas tran chain trig v(in) val={vdd / 2:g} {edge}=1 targ v(out) val={vdd / 2:g} {edge}=1
.end
"""


def replayed(corner, edge, path=PATH_ROWS):
    if not path.is_file():
        raise SnagError(f"missing {path} (run snag path --cells ci)")
    lines = path.read_text().splitlines()
    rows = [line.split(",") for line in lines[2:]]
    found = [row for row in rows if row[:2] == [corner, "path_nand3b_1"] and row[3] == edge]
    if len(found) != 1:
        raise SnagError(f"{path}: {len(found)} rows of path_nand3b_1 {edge} at {corner}, expected 1")
    return float(found[0][6]) / 1e3


def hand_chain(folder, corner, edge):
    log = run_deck(folder, {"chain.sp": chain_deck(CORNERS[corner], edge)}, "chain.sp").log
    match = re.search(r"^chain\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise SnagError(f"{folder}: ngspice printed no chain delay")
    return float(match.group(1)) * 1e9


@pytest.fixture(scope="module")
def chains(tmp_path_factory):
    folder = tmp_path_factory.mktemp("chain")
    return {(corner, edge): hand_chain(folder / f"{corner}_{edge}", corner, edge)
            for corner in ("tt", "tt_10y") for edge in ("rise", "fall")}


@pytest.mark.flow
@pytest.mark.parametrize("corner", ["tt", "tt_10y"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_path_delay_by_hand_chain(chains, corner, edge):
    assert abs(chains[(corner, edge)] - replayed(corner, edge)) <= PATH_MATCH


@pytest.mark.flow
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_path_slowdown_by_hand_chain(chains, edge):
    hand = chains[("tt_10y", edge)] - chains[("tt", edge)]
    replay = replayed("tt_10y", edge) - replayed("tt", edge)
    assert hand > 0.010 and abs(hand - replay) <= PATH_MATCH


@pytest.mark.flow
def test_swapped_edge_or_corner_misses_the_hand_chain(chains):
    assert abs(chains[("tt", "rise")] - replayed("tt", "fall")) > PATH_MATCH
    assert abs(chains[("tt", "rise")] - replayed("tt_10y", "rise")) > PATH_MATCH
