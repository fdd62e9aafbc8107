# ---------------------------------------------------------------------------
# test_stack_gmin.py  falling delay from the lowest input of an NMOS stack
# ---------------------------------------------------------------------------
# nand3b_1's C drives the lowest NMOS of its stack. While C is low,
# subthreshold current through the upper devices charges the stack node, and
# a gmin of 1e-12 S at that node drains it, so the falling edge of Y comes
# early. A hand-written deck runs the corner's netlist at the gmin of
# signoff's own direct runs, with a linear ramp between the library's slew
# thresholds and a plain load capacitor, at the centre of a grid cell at slow
# input slew and small load, and holds the committed table to its direct run.
import math
import re
import tomllib
from pathlib import Path

import pytest

from snag import tristate
from snag.config import load_corners
from snag.deck import GMIN

from conftest import direct_fall, table_at

ROOT = Path(__file__).resolve().parents[1]
NAND3B = "sky130_fd_sc_hd__nand3b_1"
CORNERS = load_corners(ROOT / "signoff" / "snag.limits.toml")

# (committed library, input slew ns, load pF): the geometric centre of the
# grid cell that holds each point of the fault
POINTS = [("tt", 1.401, 0.0007396), ("tt_10y", 1.401, 0.0007396), ("ff_vdm_10y", 1.294, 0.001547)]


def signoff_gmin(path=ROOT / "signoff" / "ci.toml"):
    """gmin in S from the [spice] options of a signoff configuration."""
    options = tomllib.loads(path.read_text()).get("spice", {}).get("options", "")
    found = re.findall(r"\bgmin=(\S+)", options)
    if len(found) != 1:
        raise AssertionError(f"{path}: no single gmin in [spice] options {options!r}")
    return float(found[0])


PORTS = ["A_N", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]
LEVELS = {"A_N": 0, "B": 1}


def c_fall(corner, gmin, slew, load, folder):
    return direct_fall(corner, NAND3B, PORTS, LEVELS, "C", gmin, slew, load, folder)


def test_characterisation_runs_at_signoff_gmin():
    assert GMIN == signoff_gmin() == signoff_gmin(ROOT / "signoff" / "snag.toml") == 1e-15


@pytest.mark.parametrize("options", ["", "gmin=1e-15 gmin=1e-12", "gmin=", "gmin=abc"])
def test_missing_or_garbled_gmin_fails(tmp_path, options):
    path = tmp_path / "ci.toml"
    path.write_text(f'[spice]\noptions = "{options}"\n')
    with pytest.raises((AssertionError, ValueError)):
        signoff_gmin(path)


@pytest.mark.flow
@pytest.mark.parametrize("name, slew, load", POINTS)
def test_lower_stack_input_fall_at_signoff_gmin(tmp_path, name, slew, load):
    corner = CORNERS[name]
    table = table_at(ROOT / "liberty" / f"{name}.lib", NAND3B, "C", "cell_fall", slew, load)
    direct = c_fall(corner, signoff_gmin(), slew, load, tmp_path / "direct")
    error, limit, passed = tristate.judge(table, direct)
    assert math.isfinite(direct)
    assert passed, f"{name}: table {table * 1e3:.3f} ps, direct {direct * 1e3:.3f} ps, " \
                   f"error {error * 1e3:.3f} ps against {limit * 1e3:.3f} ps"


@pytest.mark.flow
def test_default_gmin_makes_the_fall_early(tmp_path):
    # measured at tt_10y, 1.401 ns and 0.7396 fF: 39.36 ps at 1e-15 S and
    # 36.31 ps at 1e-12 S (2026-12-21)
    corner = CORNERS["tt_10y"]
    low = c_fall(corner, 1e-15, 1.401, 0.0007396, tmp_path / "low")
    default = c_fall(corner, 1e-12, 1.401, 0.0007396, tmp_path / "default")
    assert low - default > 0.0025
