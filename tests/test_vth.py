# ---------------------------------------------------------------------------
# test_vth.py  threshold extraction and sweep deck
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from snag import vth
from snag.config import SnagError
from snag.spice import model_include

CASES = Path(__file__).parent / "cases" / "netlists"

# W/L = 1.5 puts the crossing at 150 nA
W, L = 0.3, 0.2
LEVEL = 150e-9


# ---------------------------------------------------------------------------
# Constant-current threshold
# ---------------------------------------------------------------------------

def test_crossing_between_steps():
    vgs = [0.0, 0.1, 0.2, 0.3]
    ids = [10e-9, 50e-9, 250e-9, 900e-9]
    # 150 nA lies halfway from 50 nA to 250 nA
    assert vth.threshold(vgs, ids, W, L) == pytest.approx(0.15, abs=1e-12)


def test_crossing_in_last_interval():
    vgs = [0.0, 0.1, 0.2, 0.3]
    ids = [10e-9, 20e-9, 30e-9, 230e-9]
    assert vth.threshold(vgs, ids, W, L) == pytest.approx(0.26, abs=1e-12)


def test_pmos_signs_taken_as_magnitudes():
    vgs = [0.0, -0.1, -0.2, -0.3]
    ids = [-10e-9, -50e-9, -250e-9, -900e-9]
    assert vth.threshold(vgs, ids, W, L) == pytest.approx(0.15, abs=1e-12)


def test_level_scales_with_size():
    vgs = [0.0, 0.1, 0.2, 0.3]
    ids = [10e-9, 50e-9, 250e-9, 900e-9]
    assert vth.threshold(vgs, ids, 2 * W, L) == pytest.approx(0.2 + 0.1 * 50 / 650, abs=1e-12)


def test_level_reached_exactly_on_a_step():
    vgs = [0.0, 0.1, 0.2]
    assert vth.threshold(vgs, [0.0, LEVEL, 2 * LEVEL], W, L) == pytest.approx(0.1, abs=1e-12)


def test_level_just_missed_fails():
    with pytest.raises(SnagError, match="never reaches"):
        vth.threshold([0.0, 0.1, 0.2], [0.0, 1e-9, LEVEL * (1 - 1e-9)], W, L)


def test_level_already_passed_fails():
    with pytest.raises(SnagError, match="at the first point"):
        vth.threshold([0.0, 0.1, 0.2], [LEVEL, 2 * LEVEL, 3 * LEVEL], W, L)


@pytest.mark.parametrize("vgs, ids", [
    ([], []),
    ([0.0, 0.1, 0.2], [1e-9, 2e-9]),
    ([0.0, 0.1, 0.2], [1e-9, math.nan, 1e-6]),
    ([0.0, 0.2, 0.1], [1e-9, 1e-7, 1e-6]),
    ([0.0, "x", 0.2], [1e-9, 1e-7, 1e-6]),
])
def test_garbled_sweep_fails(vgs, ids):
    with pytest.raises(SnagError):
        vth.threshold(vgs, ids, W, L)
    with pytest.raises(SnagError):
        vth.threshold_gm(vgs, ids, 0.05)


def test_bad_size_fails():
    with pytest.raises(SnagError, match="not positive"):
        vth.threshold([0.0, 0.1, 0.2], [0.0, 1e-7, 1e-6], 0.0, L)


# ---------------------------------------------------------------------------
# Maximum-transconductance extrapolation
# ---------------------------------------------------------------------------

def test_gm_extrapolation():
    # square law up to 0.6 V, then a straight line whose slope is the peak gm,
    # then a falling slope; the tangent meets zero at (0.4 + 0.6) / 2
    step, vt, vm, a = 0.001, 0.4, 0.6, 1e-4
    vgs = [k * step for k in range(1201)]

    def current(v):
        if v <= vt:
            return 0.0
        if v <= vm:
            return a * (v - vt) ** 2
        line = a * (vm - vt) * (2 * v - vm - vt)
        return line if v <= 0.9 else line - 5e-5 * (v - 0.9) ** 2

    ids = [current(v) for v in vgs]
    assert vth.threshold_gm(vgs, ids, 0.05) == pytest.approx(0.5 - 0.025, abs=1e-9)


# ---------------------------------------------------------------------------
# Devices and deck
# ---------------------------------------------------------------------------

def test_devices_of_netlists():
    sizes = vth.devices([CASES / "sky130_fd_sc_hd__inv_1.spice",
                         CASES / "sky130_fd_sc_hd__nand3b_1.spice"])
    assert sizes == [("sky130_fd_pr__nfet_01v8", 0.42, 0.15), ("sky130_fd_pr__nfet_01v8", 0.65, 0.15),
                     ("sky130_fd_pr__pfet_01v8_hvt", 0.42, 0.15), ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)]


def test_devices_missing_netlist_fails(tmp_path):
    with pytest.raises(SnagError, match="missing netlist"):
        vth.devices([tmp_path / "none.spice"])


def test_devices_garbled_netlist_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt c A Y\nX0 A Y sky130_fd_pr__nfet_01v8 w=abc l=0.15\n.ends\n")
    with pytest.raises(SnagError, match="bad.spice:2:"):
        vth.devices([path])


def test_unknown_device_type_fails():
    with pytest.raises(SnagError, match="neither an nfet nor a pfet"):
        vth.polarity("sky130_fd_pr__res_generic_po")


def test_deck_drives_each_type():
    deck = vth.render(".temp 25", [(-1, "sky130_fd_pr__pfet_01v8_hvt", "w=1 l=0.15"),
                                   (1, "sky130_fd_pr__nfet_01v8", "w=0.65 l=0.15")], 1.8, "out.dat")
    assert deck.startswith("* ")
    assert "vd0 d0 0 dc -0.05" in deck and "xdut0 d0 gp 0 0 sky130_fd_pr__pfet_01v8_hvt" in deck
    assert "vd1 d1 0 dc 0.05" in deck and "xdut1 d1 g 0 0 sky130_fd_pr__nfet_01v8" in deck
    assert "dc vg 0 1.8 0.001" in deck and "wrdata out.dat i(vd0) i(vd1)" in deck


# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

@pytest.mark.flow
def test_pmos_threshold_two_methods(tmp_path):
    # measured at tt, 25 C: 0.8970 V constant-current, 0.8627 V extrapolated,
    # so the two methods differ by 34 mV
    tests = [(-1, "sky130_fd_pr__pfet_01v8_hvt", "w=1 l=0.15")]
    (vgs, ids), = vth.sweep(f"{model_include('tt')}\n.temp 25", tests, 1.8, tmp_path, "vth")
    constant = vth.threshold(vgs, ids, 1.0, 0.15)
    extrapolated = vth.threshold_gm(vgs, ids, vth.DRAIN_V)
    assert 0.85 < constant < 0.95
    assert abs(constant - extrapolated) < 0.06
