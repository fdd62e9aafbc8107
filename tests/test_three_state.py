# ---------------------------------------------------------------------------
# test_three_state.py  ebufn_8 enable, disable and off-state capacitance
# ---------------------------------------------------------------------------
import io
import json
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from snag import batch as bt
from snag import deck, grid, liberty, plan, tristate
from snag.config import CHAR, NETLISTS, SnagError, load_corners
from snag.spice import model_include, run_ngspice

from conftest import case_netlists, cell_library

CASES = Path(__file__).parent / "cases" / "netlists"
EBUFN = "sky130_fd_sc_hd__ebufn_8"
CORNERS = load_corners()
TT = CORNERS["tt"]
VDD = TT.vdd
SLEW, LOAD = 0.1, 0.01


@pytest.fixture(scope="module")
def buffer(tmp_path_factory):
    """ebufn_8 at tt with default window estimates and run folders of its own."""
    root = tmp_path_factory.mktemp("buffer")
    with pytest.MonkeyPatch.context() as patch:
        case_netlists(patch, root, "tt", [EBUFN])
        cell_plan = plan.plan_cell(EBUFN, TT)
        estimates = {plan.arc_key(arc): deck.Estimate() for arc in cell_plan.arcs}
        work = bt.Runner(2, bt.Progress(io.StringIO()))
        yield cell_plan, estimates, work, root
        work.close()


# The hand decks run at the gmin of signoff's direct runs and of every
# characterisation step. At ngspice's default of 1e-12 S the enable time of
# ebufn_8 at tt, 0.1 ns and 10 fF comes 1.07 ps early.
GMIN = "1e-15"


def hand_deck(title, lines, control, corner=TT, netlist=CASES / f"{EBUFN}.spice"):
    vdd = corner.vdd
    return "\n".join([f"* {title}", model_include(corner.process),
                      f".include {Path(netlist).resolve()}", f".temp {corner.temp:g}", f".options gmin={GMIN}",
                      f"vpwr VPWR 0 {vdd}", f"vpb VPB 0 {vdd}", "vgnd VGND 0 0", "vnb VNB 0 0",
                      *lines, f"x1 A TE_B VGND VNB VPB VPWR Z {EBUFN}",
                      ".control", "set num_threads=1", *control, ".endc", ".end", ""])


def crossing(times, values, level, rising, after):
    for k in range(1, len(times)):
        if times[k] <= after:
            continue
        a, b = values[k - 1], values[k]
        if (a < level <= b) if rising else (a > level >= b):
            return times[k - 1] + (level - a) * (times[k] - times[k - 1]) / (b - a)
    raise AssertionError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")


# ---------------------------------------------------------------------------
# Disable criterion
# ---------------------------------------------------------------------------

def disable_by_hand(root, level, slew):
    """Disable time in ns read from a hand deck's waveform: TE_B's 50% crossing
    to the current out of Z falling to 5% of its enabled value, against a
    1 kohm pull to the opposite rail and 5 fF."""
    ramp = slew / 0.6
    rail = 0 if level else VDD
    lines = [f"va A 0 {level * VDD}", f"vte TE_B 0 pwl(0 0 1n 0 {1 + ramp}n {VDD})",
             "vprobe Zcell Z 0", f"rpull Z pull 1k", f"vpull pull 0 {rail}", "cz Z 0 5f"]
    control = [f"tran 0.25p {1.5 + ramp}n 0 0.25p", "wrdata wave.txt v(TE_B) i(vprobe)"]
    folder = root / f"hand{level}_{slew:g}"
    text = hand_deck("ebufn_8 disable by hand", lines, control).replace(f"VPWR Z {EBUFN}", f"VPWR Zcell {EBUFN}")
    run_ngspice(text, folder, "hand")
    rows = [[float(w) for w in line.split()] for line in (folder / "wave.txt").read_text().splitlines()]
    times, pin, current = [r[0] for r in rows], [r[1] for r in rows], [r[3] for r in rows]
    enabled = current[max(k for k, t in enumerate(times) if t <= 1e-9)]
    start = crossing(times, pin, VDD / 2, True, 0.5e-9)
    stop = crossing(times, current, 0.05 * enabled, enabled < 0, 1e-9)
    return (stop - start) * 1e9, enabled


@pytest.mark.flow
def test_disable_against_hand_calculation(buffer):
    cell_plan, estimates, work, root = buffer
    points = [plan.Point("TE_B", "Z", (("A", level),), SLEW, LOAD, "grid") for level in (0, 1)]
    values = work.run_all([bt.Batch(cell_plan, TT, "disable", points, estimates)])[0]["points"]
    for point, level in zip(points, (0, 1)):
        by_hand, enabled = disable_by_hand(root, level, SLEW)

        # Z driven high sources current into the pull to ground, Z driven low sinks it
        assert (enabled > 0) == bool(level)
        assert values[point.key]["delay_2"] == pytest.approx(by_hand, abs=0.0005)

    # the two levels differ far more than the bound, so a swap cannot pass
    low, high = (values[p.key]["delay_2"] for p in points)
    assert low - high > 0.02


# ---------------------------------------------------------------------------
# 1 to Z at ff and ff_vdm_10y
# ---------------------------------------------------------------------------
# X1, gated by TE_B itself, cuts the pull-up once TE_B is about one X1
# threshold below VDD. Ageing raises that threshold by 0.25 V at ff_vdm_10y,
# so the aged time is negative at slow slews. Past the aged bump the current
# crosses the share, rebounds while the TE_B inverter's output falls, and
# crosses again. The table takes the first crossing.

ONE_TO_Z = {"ff":         (0.0527974, 0.358386, 1.5),
            "ff_vdm_10y": (0.0527974, 0.0637406, 0.358386, 1.5)}
REBOUND  = ("ff_vdm_10y", 0.0637406)

# a_116_47 gates X0 and X2, a_301_47 gates X8 and a_407_309 joins X1 to X0
PROBES = ("v(TE_B)", "i(vprobe)", "v(Z)", "v(x1.a_116_47)", "v(x1.a_301_47)", "v(x1.a_407_309)")
NAMES  = ("te_b", "current", "z", "gate_x0_x2", "gate_x8", "x1_drain")


def crossings(times, values, level, rising, after):
    found = []
    for k in range(1, len(times)):
        if times[k] <= after:
            continue
        a, b = values[k - 1], values[k]
        if (a < level <= b) if rising else (a > level >= b):
            found.append(times[k - 1] + (level - a) * (times[k] - times[k - 1]) / (b - a))
    return found


def at_time(times, values, when):
    k = next(k for k in range(1, len(times)) if times[k] >= when)
    return values[k - 1] + (values[k] - values[k - 1]) * (when - times[k - 1]) / (times[k] - times[k - 1])


def one_to_z_by_hand(root, corner, slew):
    """Criterion quantities of the 1 to Z edge from a hand deck's waveform, in ns, mA and V.

    TE_B rises from 1 ns with A high, while Z drives 5 fF and 1 kohm to
    ground through a 0 V probe.
    """
    vdd, ramp = corner.vdd, slew / 0.6
    lines = [f"va A 0 {vdd}", f"vte TE_B 0 pwl(0 0 1n 0 {1 + ramp}n {vdd})",
             "vprobe Zcell Z 0", "rpull Z 0 1k", "cz Z 0 5f"]
    control = [f"tran 0.25p {2 + ramp}n 0 0.25p", f"wrdata wave.txt {' '.join(PROBES)}"]
    # the buffer fixture points plan at the tt case netlists, so the build's are named here
    netlist = NETLISTS / corner.name / f"{EBUFN}.spice"
    if not netlist.is_file():
        raise SnagError(f"missing netlist {netlist}")
    text = hand_deck(f"ebufn_8 1 to Z by hand, {corner.name}, {slew:g} ns", lines, control, corner, netlist)
    folder = root / f"{corner.name}_{slew:g}"
    run_ngspice(text.replace(f"VPWR Z {EBUFN}", f"VPWR Zcell {EBUFN}"), folder, "hand")

    # wrdata writes a time column before each vector
    rows = [[float(w) for w in line.split()] for line in (folder / "wave.txt").read_text().splitlines()]
    if not rows or any(len(row) != 2 * len(PROBES) for row in rows):
        raise SnagError(f"{folder / 'wave.txt'}: not {len(PROBES)} vectors on every line")
    times = [row[0] for row in rows]
    waves = dict(zip(NAMES, ([row[2 * k + 1] for row in rows] for k in range(len(PROBES)))))

    enabled = waves["current"][max(k for k, t in enumerate(times) if t <= 1e-9)]
    share = 0.05 * enabled
    halves = crossings(times, waves["te_b"], vdd / 2, True, 0.5e-9)
    cuts = crossings(times, waves["current"], share, False, 1e-9)
    if enabled <= 0 or not halves or not cuts:
        raise SnagError(f"{folder}: enabled current {enabled:g} A, {len(halves)} TE_B crossings, "
                        f"{len(cuts)} crossings of the share")
    found = {"half": halves[0] * 1e9, "enabled": enabled * 1e3, "share": share * 1e3,
             "cut": cuts[0] * 1e9, "delay": (cuts[0] - halves[0]) * 1e9, "cuts": [t * 1e9 for t in cuts]}
    found.update({name: at_time(times, waves[name], cuts[0]) for name in NAMES if name != "current"})
    return found


def one_to_z_table(corner, folder):
    """cell_fall of the three_state_disable group of Z in the written tables of a corner."""
    path, library = cell_library(corner, EBUFN, folder)
    group = library.group("cell", EBUFN)
    tables = [t.table for t in tristate.cell_tables(group, EBUFN, corner, path)
              if t.kind == "three_state_disable" and t.name == "cell_fall"]
    if len(tables) != 1:
        raise SnagError(f"{path}: {len(tables)} three_state_disable cell_fall tables of {EBUFN} Z")
    return tables[0]


def table_row(table, slew):
    """The row of an index_1 slew; a disable row is constant along the load."""
    found = [k for k, value in enumerate(table.index_1) if math.isclose(value, slew, rel_tol=1e-6)]
    if len(found) != 1:
        raise SnagError(f"slew {slew:g} ns is not on the index {table.index_1}")
    row = table.values[found[0]]
    if max(row) != min(row):
        raise SnagError(f"row of slew {slew:g} ns is not constant along the load")
    return row[0]


def test_table_row_off_the_index_fails():
    table = SimpleNamespace(index_1=[0.01, 0.05], values=[[0.05, 0.05], [0.04, 0.041]])
    assert table_row(table, 0.01) == 0.05
    with pytest.raises(SnagError, match="slew 0.02 ns is not on the index"):
        table_row(table, 0.02)
    with pytest.raises(SnagError, match="not constant along the load"):
        table_row(table, 0.05)


@pytest.fixture(scope="module")
def one_to_z(tmp_path_factory):
    """(table, hand deck) of each corner and slew of ONE_TO_Z."""
    root = tmp_path_factory.mktemp("one_to_z")
    found = {}
    for name, slews in ONE_TO_Z.items():
        corner = CORNERS[name]
        table = one_to_z_table(corner, root)
        for slew in slews:
            value, by_hand = table_row(table, slew), one_to_z_by_hand(root, corner, slew)
            found[name, slew] = value, by_hand
            print(f"{name:<11} {slew:<9g} TE_B 50% {by_hand['half']:.4f} ns  enabled {by_hand['enabled']:.4f} mA  "
                  f"share {by_hand['share']:.4f} mA  cut {by_hand['cut']:.4f} ns  delay {by_hand['delay'] * 1e3:.2f} ps  "
                  f"table {value * 1e3:.2f} ps  crossings {' '.join(f'{t:.4f}' for t in by_hand['cuts'])}  at the cut "
                  + "  ".join(f"{key} {by_hand[key]:.3f} V" for key in NAMES if key != "current"))
    return found


@pytest.mark.flow
@pytest.mark.parametrize("name, slew", [(name, slew) for name, slews in ONE_TO_Z.items() for slew in slews])
def test_one_to_z_against_hand_deck(one_to_z, name, slew):
    value, by_hand = one_to_z[name, slew]
    _, limit, passed = tristate.judge(value, by_hand["delay"])
    assert passed, f"table {value:.6g} ns against {by_hand['delay']:.6g} ns by hand, limit {limit:.3g} ns"
    assert len(by_hand["cuts"]) == (2 if (name, slew) == REBOUND else 1)


@pytest.mark.flow
@pytest.mark.parametrize("slew", [0.358386, 1.5])
def test_one_to_z_of_the_other_corner_fails(one_to_z, slew):
    fresh, aged = one_to_z["ff", slew], one_to_z["ff_vdm_10y", slew]
    assert not tristate.judge(aged[0], fresh[1]["delay"])[2]
    assert not tristate.judge(fresh[0], aged[1]["delay"])[2]


@pytest.mark.flow
def test_aged_one_to_z_is_cut_before_te_b_half(one_to_z):
    fresh, aged = one_to_z["ff", 1.5][1], one_to_z["ff_vdm_10y", 1.5][1]
    assert aged["delay"] < 0 < fresh["delay"]
    assert aged["te_b"] < CORNERS["ff_vdm_10y"].vdd / 2 < fresh["te_b"]


# The aged first crossing steps down by about 13 ps between the grid slews
# 0.05485 and 0.05553 ns, which no table interpolates, so ebufn_8 is left out
# of ff_vdm_10y and its characterised table is read here. 0.056 ns lay in
# the step's interval before the refinement split it and lies past it now.
STEP_MISS = "listed miss: the aged 1 to Z table at ff_vdm_10y interpolates across the step of the first crossing"


@pytest.mark.flow
@pytest.mark.parametrize("slew", [0.056, pytest.param(0.0552, marks=pytest.mark.xfail(strict=False, reason=STEP_MISS))])
def test_one_to_z_between_the_slews_of_the_step(tmp_path, slew):
    corner = CORNERS["ff_vdm_10y"]
    table = one_to_z_table(corner, tmp_path)
    value = grid.interpolate(table.index_1, table.index_2, table.values, slew, table.index_2[0])
    by_hand = one_to_z_by_hand(tmp_path, corner, slew)
    print(f"ff_vdm_10y {slew} ns: table {value * 1e3:.2f} ps, hand {by_hand['delay'] * 1e3:.2f} ps")
    _, limit, passed = tristate.judge(value, by_hand["delay"])
    assert passed, f"table {value:.6g} ns against {by_hand['delay']:.6g} ns by hand, limit {limit:.3g} ns"


@pytest.mark.flow
def test_refinement_miss_against_hand_deck(tmp_path):
    # the worst centre of ebufn_8's grid that still misses at ff_vdm_10y, as
    # the characterisation recorded it, against the hand deck at its slew
    corner = CORNERS["ff_vdm_10y"]
    path = CHAR / corner.name / f"{EBUFN}.json"
    misses = json.loads(path.read_text())["misses"]
    if not misses:
        raise SnagError(f"{path}: no miss recorded")
    worst = max(misses, key=lambda m: abs(m["direct"] - m["estimate"]))
    assert worst["table"] == "ff_vdm_10y A disable_fall"
    by_hand = one_to_z_by_hand(tmp_path, corner, worst["slew"])
    print(f"ff_vdm_10y {worst['slew']} ns: recorded {worst['direct'] * 1e3:.2f} ps, "
          f"hand {by_hand['delay'] * 1e3:.2f} ps, table {worst['estimate'] * 1e3:.2f} ps")
    assert abs(worst["direct"] - by_hand["delay"]) <= 0.0005
    assert abs(worst["estimate"] - by_hand["delay"]) > 0.0005


# ---------------------------------------------------------------------------
# Enable start
# ---------------------------------------------------------------------------

@pytest.mark.flow
def test_enable_starts_at_the_other_rail(buffer):
    cell_plan, estimates, work, root = buffer
    points = [plan.Point("TE_B", "Z", (("A", level),), SLEW, LOAD, "grid") for level in (0, 1)]
    values = work.run_all([bt.Batch(cell_plan, TT, "enable", points, estimates)])[0]["points"]
    ramp = SLEW / 0.6
    for point, level in zip(points, (0, 1)):
        edge = "rise" if level else "fall"
        delays = {}
        for start in ("ic", "free"):
            lines = [f"va A 0 {level * VDD}", f"vte TE_B 0 pwl(0 {VDD} 1n {VDD} {1 + ramp}n 0)",
                     f"cz Z 0 {LOAD}p"]
            control = ["tran 0.5p 2n 0 0.5p", "meas tran before find v(Z) at=0.9n"]
            if start == "ic":
                lines.append(f".ic v(Z)={(1 - level) * VDD}")
                control.append(f"meas tran delay trig v(TE_B) val={VDD / 2} fall=1 "
                               f"targ v(Z) val={VDD / 2} {edge}=1")
            log = run_ngspice(hand_deck("ebufn_8 enable by hand", lines, control), root / f"{start}{level}", "hand")
            delays[start] = measured(log, "before")
            if start == "ic":
                assert abs(delays["ic"] - (1 - level) * VDD) < 0.02 * VDD
                assert values[point.key]["delay_1"] == pytest.approx(measured(log, "delay") * 1e9, abs=0.0005)

        # a disabled Z that drives only its load rests between the rails on
        # the side of its enabled level, so without the initial condition the
        # enable edge would never cross 50%
        free = delays["free"]
        assert 0.1 * VDD < free < 0.9 * VDD
        assert (free > VDD / 2) == bool(level)


def measured(log, name):
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise AssertionError(f"no {name} in the log")


# ---------------------------------------------------------------------------
# Off-state capacitance
# ---------------------------------------------------------------------------

@pytest.mark.flow
def test_off_capacitance_against_ac(buffer):
    cell_plan, estimates, work, root = buffer
    result = work.run_all([bt.Batch(cell_plan, TT, "off", [], estimates, capacitance=True)])[0]
    charge = {entry["state"]["A"]: entry for entry in result["off_capacitance"]}
    assert sorted(charge) == [0, 1]
    biases = [round(0.05 * k, 2) for k in range(37)]
    for level in (0, 1):
        # small-signal capacitance at 1 MHz over the swing, TE_B high
        control = [f"foreach bias {' '.join(str(b) for b in biases)}", "alter vz dc = $bias",
                   "ac lin 1 1meg 1meg", "let cz = -imag(i(vz)) / (2 * pi * 1e6)",
                   'echo "$bias $&cz" >> ac.txt', "destroy all", "end"]
        lines = [f"va A 0 {level * VDD}", f"vte TE_B 0 {VDD}", "vz Z 0 dc 0 ac 1"]
        folder = root / f"ac{level}"
        run_ngspice(hand_deck("ebufn_8 Z capacitance by AC analysis", lines, control), folder, "ac")
        rows = [[float(w) for w in line.split()] for line in (folder / "ac.txt").read_text().splitlines()]
        assert [row[0] for row in rows] == biases
        area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(rows, rows[1:]))
        average = area / VDD / 1e-12
        # charge over swing is the bias average of the quasi-static capacitance; 10% catches a factor of 2
        assert charge[level]["rise_capacitance"] == pytest.approx(average, rel=0.10)
        assert charge[level]["fall_capacitance"] == pytest.approx(average, rel=0.10)
