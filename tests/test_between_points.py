# ---------------------------------------------------------------------------
# test_between_points.py  nand2_1 falling tables between grid points at ff_vdm_10y
# ---------------------------------------------------------------------------
# At ff_vdm_10y the falling delay of nand2_1 crosses zero at slow input slew,
# and the surface bends hard there. Each point below is the geometric centre
# of a grid cell of the ff grid as it stood when the refinement stopped at
# four added points per axis. A hand-written deck runs the corner's netlist
# at the gmin of signoff's own direct runs, with a linear ramp between the
# library's slew thresholds and a plain load capacitor, and the committed
# table must agree with it within 5% or 2 ps, whichever is larger.
import math
from pathlib import Path

import pytest

from snag import tristate
from snag.config import load_corners

from conftest import direct_fall, table_at
from test_stack_gmin import signoff_gmin

ROOT = Path(__file__).resolve().parents[1]
NAND2 = "sky130_fd_sc_hd__nand2_1"
PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
CORNER = load_corners(ROOT / "signoff" / "snag.limits.toml")["ff_vdm_10y"]

# (switching input, input slew ns, load pF), the other input held high
POINTS = [("A", 0.90482, 0.0060320), ("A", 1.29418, 0.0060320),
          ("B", 1.29418, 0.0060086), ("B", 0.90482, 0.0015502)]


@pytest.mark.flow
@pytest.mark.parametrize("pin, slew, load", POINTS)
def test_nand2_fall_between_grid_points(tmp_path, pin, slew, load):
    table = table_at(ROOT / "liberty" / "ff_vdm_10y.lib", NAND2, pin, "cell_fall", slew, load)
    levels = {"B" if pin == "A" else "A": 1}
    direct = direct_fall(CORNER, NAND2, PORTS, levels, pin, signoff_gmin(), slew, load, tmp_path / "direct")
    error, limit, passed = tristate.judge(table, direct)
    assert math.isfinite(direct)
    assert passed, f"{pin} to Y at {slew} ns, {load * 1e3:.4g} fF: table {table * 1e3:.3f} ps, " \
                   f"direct {direct * 1e3:.3f} ps, error {error * 1e3:.3f} ps against {limit * 1e3:.3f} ps"
