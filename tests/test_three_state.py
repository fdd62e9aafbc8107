# ---------------------------------------------------------------------------
# test_three_state.py  ebufn_8 enable, disable and off-state capacitance
# ---------------------------------------------------------------------------
import io
from pathlib import Path

import pytest

from snag import batch as bt
from snag import deck, plan
from snag.config import load_corners
from snag.spice import model_include, run_ngspice

from conftest import case_netlists

CASES = Path(__file__).parent / "cases" / "netlists"
EBUFN = "sky130_fd_sc_hd__ebufn_8"
TT = load_corners()["tt"]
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


def hand_deck(title, lines, control):
    return "\n".join([f"* {title}", model_include("tt"),
                      f".include {(CASES / f'{EBUFN}.spice').resolve()}", ".temp 25",
                      f"vpwr VPWR 0 {VDD}", f"vpb VPB 0 {VDD}", "vgnd VGND 0 0", "vnb VNB 0 0",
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
