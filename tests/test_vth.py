# ---------------------------------------------------------------------------
# test_vth.py  threshold extraction and sweep deck
# ---------------------------------------------------------------------------
import csv
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from snag import vth
from snag.config import Corner, SnagError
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
# Report
# ---------------------------------------------------------------------------

PFET = "sky130_fd_pr__pfet_01v8_hvt"
NFET = "sky130_fd_pr__nfet_01v8"
FRESH = {
    "tt": Corner("tt", "tt", 1.80,  25.0, None, None),
    "ss": Corner("ss", "ss", 1.60, 100.0, None, None),
    "ff": Corner("ff", "ff", 1.95, -40.0, None, None),
}


def report_rows(tmp_path, monkeypatch, thresholds):
    """reports/vth.csv for {(model, w, l): {process: vth}}, as its comment line and rows."""
    monkeypatch.setattr(vth, "REPORT", tmp_path / "vth.csv")
    results = [(FRESH[process], model, w, l, value)
               for (model, w, l), values in thresholds.items()
               for process, value in values.items()]
    vth.write_report(results, list(FRESH.values()))
    comment, *lines = (tmp_path / "vth.csv").read_text().splitlines()
    return comment, list(csv.reader(lines))


def test_report_values_and_ratios(tmp_path, monkeypatch):
    # listed ff first to show that columns follow the process, not the order
    comment, rows = report_rows(tmp_path, monkeypatch, {
        (PFET, 1.0, 0.15): {"ff": 0.972, "tt": 0.900, "ss": 0.828},
        (NFET, 0.65, 0.15): {"ff": 0.630, "tt": 0.700, "ss": 0.770},
    })
    assert "tt 25 C 1.8 V, ss 100 C 1.6 V, ff -40 C 1.95 V" in comment
    assert rows == [
        ["model", "w_um", "l_um", "tt_v", "ss_v", "ff_v", "ss_over_tt", "ff_over_tt",
         "paper_ss_over_tt", "paper_ff_over_tt"],
        [NFET, "0.65", "0.15", "0.7000", "0.7700", "0.6300", "1.1000", "0.9000", "1.08", "0.92"],
        [PFET, "1", "0.15", "0.9000", "0.8280", "0.9720", "0.9200", "1.0800", "1.08", "0.92"],
    ]


def test_report_missing_corner_leaves_cells_empty(tmp_path, monkeypatch):
    _, rows = report_rows(tmp_path, monkeypatch, {
        (PFET, 1.0, 0.15): {"tt": 0.900, "ss": 0.828},
        (PFET, 0.42, 0.15): {"ss": 0.828, "ff": 0.972},
    })
    assert rows[1] == [PFET, "0.42", "0.15", "", "0.8280", "0.9720", "", "", "1.08", "0.92"]
    assert rows[2] == [PFET, "1", "0.15", "0.9000", "0.8280", "", "0.9200", "", "1.08", "0.92"]


# ---------------------------------------------------------------------------
# Workers
# ---------------------------------------------------------------------------

def fake_build(tmp_path, monkeypatch):
    """Route build's outputs to tmp_path and replace ngspice by a straight-line sweep."""
    pools, sweeps = [], []

    class Pool(ThreadPoolExecutor):
        def __init__(self, max_workers):
            pools.append(max_workers)
            super().__init__(max_workers=max_workers)

    def sweep(header, tests, vdd, folder, name):
        sweeps.append(Path(folder).name)
        vgs = [k * 0.01 for k in range(round(vdd / 0.01) + 1)]
        return [(vgs, [1e-6 * v for v in vgs]) for _ in tests]

    monkeypatch.setattr(vth, "ThreadPoolExecutor", Pool)
    monkeypatch.setattr(vth, "sweep", sweep)
    monkeypatch.setattr(vth, "devices", lambda paths: [(PFET, 1.0, 0.15)])
    monkeypatch.setattr(vth, "VTH_CSV", tmp_path / "build_vth.csv")
    monkeypatch.setattr(vth, "REPORT", tmp_path / "vth.csv")
    return pools, sweeps


@pytest.mark.parametrize("jobs", [1, 5])
def test_build_pool_takes_jobs(tmp_path, monkeypatch, jobs):
    pools, sweeps = fake_build(tmp_path, monkeypatch)
    vth.build(["sky130_fd_sc_hd__inv_1"], FRESH, jobs)
    assert pools == [jobs]
    assert sorted(sweeps) == ["ff", "ss", "tt"]


@pytest.mark.parametrize("jobs", [0, -1, 2.5, None])
def test_build_refuses_bad_jobs(tmp_path, monkeypatch, jobs):
    pools, sweeps = fake_build(tmp_path, monkeypatch)
    with pytest.raises(SnagError, match="positive count of workers"):
        vth.build(["sky130_fd_sc_hd__inv_1"], FRESH, jobs)
    assert pools == [] and sweeps == []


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
