# ---------------------------------------------------------------------------
# test_aged_delay.py  aged inv_1 rise against a global threshold shift
# ---------------------------------------------------------------------------
# The aged model copy moves delvto inside the kit's subcircuit. The kit moves
# the same delvto through its global parameter sw_vth0_..._mc, scaled by the
# size terms of its delvto expression, so a hand-written deck that sets that
# parameter on the kit's own device must give the same rise delays.
import io
from pathlib import Path

import pytest

from snag import batch as bt
from snag import law, plan, refine
from snag.config import load_corners
from snag.spice import model_include, run_ngspice
from snag.vth import sweep, threshold

from conftest import measured

CASES = Path(__file__).parent / "cases" / "netlists"
INV = "sky130_fd_sc_hd__inv_1"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
GLOBAL = "sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc"
CORNERS = load_corners()

# (slew ns, load pF) of the comparison in design review R21
POINTS = [(0.1, 0.010), (0.01, 0.1267), (1.5, 0.0005)]
BOUND_NS = 0.0005


def size_factor(w, l):
    """The size terms that multiply the kit's global threshold parameters in delvto."""
    return (0.023 * 8 / l + 0.977) * (0.024 * 7 / w + 0.976) * (0.00055 * 56 / (w * l) + 0.99945)


def test_size_factor_by_hand():
    # (1.2267 + 0.977) * (0.168 + 0.976) * (0.2053 + 0.99945)
    assert size_factor(1, 0.15) == pytest.approx(3.03725, rel=1e-5)


@pytest.fixture(scope="module")
def product(tmp_path_factory):
    """Rise delays of the flow's inv_1 netlists at tt and tt_10y through the batch path."""
    root = tmp_path_factory.mktemp("aged_delay")
    delays = {}
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(bt, "RUNS", root / "run")
        work = bt.Runner(2, bt.Progress(io.StringIO()))
        try:
            for name in ("tt", "tt_10y"):
                corner = CORNERS[name]
                cell_plan = plan.plan_cell(INV, corner)
                estimate = refine.search_top_load(cell_plan, corner, work, {"batches": []})["A>Y"][1]
                points = [plan.Point("A", "Y", (), slew, load, "grid") for slew, load in POINTS]
                result = work.run_all([bt.Batch(cell_plan, corner, "r21", points, {"A>Y": estimate})])[0]
                delays[name] = [refine.edge_values(result["points"][p.key])["cell_rise"] for p in points]
        finally:
            work.close()
    return delays, root


def hand_deck(shift, slew, load):
    ramp = slew / 0.6
    return f"""* inv_1 rise with the kit's global PMOS threshold parameter at {shift:.9g}
{model_include("tt")}
.param {GLOBAL} = {shift:.9g}
.include {(CASES / f"{INV}.spice").resolve()}
.temp 25
vpwr VPWR 0 1.8
vpb VPB 0 1.8
vgnd VGND 0 0
vnb VNB 0 0
vin A 0 pwl(0 0 0.1n 0 {0.1 + ramp}n 1.8 8n 1.8 {8 + ramp}n 0)
cy Y 0 {load * 1000}f
x1 A VGND VNB VPB VPWR Y {INV}
.control
set num_threads=1
tran 0.2p 16n 0 0.2p
meas tran rise_delay trig v(A) val=0.9 fall=1 targ v(Y) val=0.9 rise=1
meas tran fall_delay trig v(A) val=0.9 rise=1 targ v(Y) val=0.9 fall=1
.endc
.end
"""


@pytest.mark.flow
def test_aged_rise_against_global_threshold(product, tmp_path):
    delays, _ = product
    row, = [r for r in law.read_shifts(law.SHIFT_CSV)
            if r["corner"] == "tt_10y" and r["model"] == PFET and r["w_um"] == 1.0]
    shift = row["delvto_v"] / size_factor(1.0, 0.15)

    # the global value gives the law's measured shift on the kit's own device
    header = f"{model_include('tt')}\n.temp 25"
    fresh, = sweep(header, [(-1, PFET, "w=1 l=0.15")], 1.8, tmp_path, "fresh")
    aged, = sweep(f"{header}\n.param {GLOBAL} = {shift:.9g}", [(-1, PFET, "w=1 l=0.15")], 1.8,
                  tmp_path, "aged")
    assert threshold(*aged, 1, 0.15) - threshold(*fresh, 1, 0.15) == pytest.approx(row["dvth_v"],
                                                                                  abs=1e-4)

    # measured at 0.1 ns and 10 fF: +15.7 ps, at 0.01 ns and 126.7 fF: +152 ps,
    # at 1.5 ns and 0.5 fF: +67 ps (2026-12-20)
    for index, (slew, load) in enumerate(POINTS):
        hand = {}
        for name, value in (("tt", 0.0), ("tt_10y", shift)):
            log = run_ngspice(hand_deck(value, slew, load), tmp_path / f"{name}_{index}", "hand")
            hand[name] = measured(log, "rise_delay") * 1e9
            assert abs(hand[name] - measured(log, "fall_delay") * 1e9) > 0.005
        for name in ("tt", "tt_10y"):
            assert delays[name][index] == pytest.approx(hand[name], abs=BOUND_NS), (name, slew, load)
        slowdown = delays["tt_10y"][index] - delays["tt"][index]
        assert slowdown == pytest.approx(hand["tt_10y"] - hand["tt"], abs=BOUND_NS)
        assert slowdown > 0.010
