# ---------------------------------------------------------------------------
# test_merge.py  parallel device merging of the cell netlists
# ---------------------------------------------------------------------------
import io
import json
from pathlib import Path

import pytest

from snag import age, aged_model, batch, grid, law, netlists, plan, refine
from snag.config import PREFIX, kit_spice, load_corners
from snag.deck import Estimate
from snag.spice import parse_subckts, read_subckt

EBUFN   = PREFIX + "ebufn_8"
CORNERS = load_corners()
NFET    = "sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"

# one grid point of each arc, slew and load on the fourth step of ebufn_8's axes up to 1 pF
SLEW_NS      = grid.geometric(grid.SLEW_LOW_NS, grid.SLEW_HIGH_NS, grid.POINTS)[3]
LOAD_PF      = grid.geometric(grid.LOAD_LOW_PF, 1.0, grid.POINTS)[3]
TOLERANCE_NS = 1e-6


def merged(*lines):
    text = "\n".join([".subckt cell A B VGND VNB Y net1", *lines, ".ends", ""])
    return netlists.merge(parse_subckts(text)["cell"].devices)


@pytest.fixture(scope="module")
def kit():
    source = kit_spice()
    return parse_subckts(source.read_text(), str(source))


# ---------------------------------------------------------------------------
# Merge rules
# ---------------------------------------------------------------------------

def test_swapped_source_and_drain_merge():
    devices = merged(f"X0 VGND A Y VNB {NFET}", f"X1 Y A VGND VNB {NFET}")
    assert [(d.name, d.params["m"]) for d in devices] == [("X0", 2.0)]


@pytest.mark.parametrize("second", [
    f"X1 Y B VGND VNB {NFET}",
    f"X1 Y A VGND VGND {NFET}",
    f"X1 Y A VGND VNB {NFET.replace('w=0.65', 'w=0.42')}",
    f"X1 net1 A VGND VNB {NFET}",
    f"X1 VGND A net1 VNB {NFET}",
])
def test_different_devices_stay_apart(second):
    devices = merged(f"X0 VGND A Y VNB {NFET}", second)
    assert [d.name for d in devices] == ["X0", "X1"]
    assert all("m" not in d.params for d in devices)


def test_existing_counts_add_up():
    devices = merged(f"X0 VGND A Y VNB {NFET} m=2", f"X1 Y A VGND VNB {NFET} m=3")
    assert [(d.name, d.params["m"]) for d in devices] == [("X0", 5.0)]


def test_first_device_order_is_kept():
    devices = merged(f"X0 VGND A Y VNB {NFET}", f"X1 VGND B Y VNB {NFET}", f"X2 Y A VGND VNB {NFET}",
                     f"X3 VGND A net1 VNB {NFET}", f"X4 Y B VGND VNB {NFET}")
    assert [(d.name, d.params.get("m", 1.0)) for d in devices] == [("X0", 2.0), ("X1", 2.0), ("X3", 1.0)]


@pytest.mark.parametrize("cell, before, after", [
    ("ebufn_8", 38, 8), ("a2bb2o_4", 28, 12), ("o311ai_2", 20, 10), ("fa_1", 28, 28)])
def test_kit_cells_merge(kit, cell, before, after):
    devices = kit[PREFIX + cell].devices
    assert (len(devices), len(netlists.merge(devices))) == (before, after)


# ---------------------------------------------------------------------------
# Merged against unmerged ebufn_8
# ---------------------------------------------------------------------------

def write_unmerged(subckt, folder):
    """The cell as write_fresh writes it, with every kit device on its own line."""
    lines = [f"* {subckt.name}: kit SPICE view, sizes in um, one line per device",
             f".subckt {subckt.name} {' '.join(subckt.ports)}"]
    lines += [netlists.device_line(device) for device in subckt.devices]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{subckt.name}.spice"
    path.write_text("\n".join(lines + [".ends", ""]))
    return path


def write_aged(fresh, corner, shifts):
    target = fresh.parent.parent / corner.name / fresh.name
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(age.age_text(fresh.read_text(), EBUFN, shifts, [("corner", corner.name)], str(fresh),
                                   age.include_path(aged_model.cell_file(EBUFN), target)))
    return target


def estimates(cell_plan):
    path = refine.GRIDS / "tt" / f"{EBUFN}.json"
    if not path.is_file():
        return {plan.arc_key(arc): Estimate() for arc in cell_plan.arcs}
    arcs = json.loads(path.read_text())["arcs"]
    return {f"{arc['input']}>{arc['output']}": Estimate(**arc["estimate"]) for arc in arcs}


@pytest.mark.flow
def test_merged_ebufn_8_times_as_unmerged(kit, tmp_path, monkeypatch):
    for path in (law.SHIFT_CSV, aged_model.cell_file(EBUFN)):
        assert path.is_file(), f"missing {path}, which a flow run (snag vth, law and age) writes"
    fresh, aged = CORNERS["tt"], CORNERS["tt_10y"]
    shifts = law.shifts_of(law.read_shifts(), aged.name, aged.scheme, aged.life)
    monkeypatch.setattr(batch, "RUNS", tmp_path / "run")

    # The netlist folder is a module global of plan, so the two forms run one after the other.
    counts, results = {}, {}
    for form, write in (("merged", netlists.write_fresh), ("unmerged", write_unmerged)):
        root = tmp_path / form
        tt_path = write(kit[EBUFN], root / fresh.name)
        aged_path = write_aged(tt_path, aged, shifts)
        counts[form] = [len(read_subckt(path, EBUFN).devices) for path in (tt_path, aged_path)]

        monkeypatch.setattr(plan, "NETLISTS", root)
        cell_plan = plan.plan_cell(EBUFN, fresh)
        points = [point for arc in cell_plan.arcs
                  for point in plan.arc_points(arc, [SLEW_NS], [LOAD_PF], "grid")]
        runner = batch.Runner(2, batch.Progress(io.StringIO()))
        runs = runner.run_all([batch.Batch(cell_plan, corner, form, points, estimates(cell_plan))
                               for corner in (fresh, aged)])
        runner.close()
        results[form] = {corner.name: run["points"] for corner, run in zip((fresh, aged), runs)}
    assert counts == {"merged": [8, 8], "unmerged": [38, 38]}

    # A>Z gives two delays and two slews, each state of TE_B>Z two delays and one slew
    differences = []
    for corner, points in results["merged"].items():
        assert points.keys() == results["unmerged"][corner].keys() and len(points) == 3
        for key, values in points.items():
            for name in sorted(values.keys() & {"delay_1", "slew_1", "delay_2", "slew_2"}):
                other = results["unmerged"][corner][key][name]
                differences.append((abs(values[name] - other), corner, key, name, values[name], other))
    assert len(differences) == 20
    worst = max(differences)
    print(f"largest merged against unmerged difference {worst[0]:.3g} ns ({worst[1]} {worst[2]} {worst[3]})")
    # The decks print six digits, so a difference of one unit in the last digit
    # is exactly the limit, and it is rounded before it is judged to keep the
    # float remainder of the subtraction out.
    assert round(worst[0], 9) <= TOLERANCE_NS, f"merged and unmerged differ: {worst}"
