# ---------------------------------------------------------------------------
# test_lef.py  cell sizes and pins from LEF
# ---------------------------------------------------------------------------
import re

import pytest

from snag import lef
from snag.config import SnagError

SMALL = """\
VERSION 5.7 ;
MACRO cell_a
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.1 0.2 0.3 0.4 ;
    END
  END A
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
  END Z
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
  END VPWR
END cell_a
MACRO cell_b
  SIZE 0.460 BY 2.720 ;
END cell_b
END LIBRARY
"""


def write(tmp_path, text):
    path = tmp_path / "cells.lef"
    path.write_text(text)
    return path


def test_small_lef(tmp_path):
    path = write(tmp_path, SMALL)
    assert lef.area("cell_a", path) == pytest.approx(1.38 * 2.72, abs=1e-12)
    assert lef.area("cell_b", path) == 1.2512
    macro = lef.macro("cell_a", path)
    assert macro.pins == {"A": "INPUT", "Z": "OUTPUT TRISTATE", "VPWR": "INOUT"}
    assert macro.signal_pins() == {"A": "INPUT", "Z": "OUTPUT TRISTATE"}


@pytest.mark.parametrize("old, new, line, message", [
    ("SIZE 1.380 BY 2.720 ;", "SIZE 1.380 2.720 ;", 5, "SIZE must read"),
    ("SIZE 1.380 BY 2.720 ;", "SIZE 1.380 BY 2.720", 5, "SIZE must read"),
    ("SIZE 1.380 BY 2.720 ;", "SIZE 1,380 BY 2.720 ;", 5, "bad SIZE number"),
    ("SIZE 1.380 BY 2.720 ;", "SIZE 0 BY 2.720 ;", 5, "not positive"),
    ("  SIZE 1.380 BY 2.720 ;\n", "", 2, "has no SIZE"),
    ("END cell_b\n", "", 22, "MACRO cell_b has no END"),
    ("END cell_a\n", "", 21, "MACRO inside MACRO cell_a (line 2)"),
])
def test_garbled_lef_names_file_and_line(tmp_path, old, new, line, message):
    path = write(tmp_path, SMALL.replace(old, new))
    with pytest.raises(SnagError, match=re.escape(f"{path}:")) as err:
        lef.read(path)
    assert str(err.value).startswith(f"{path}:{line}:")
    assert message in str(err.value)


def test_missing_macro_and_file(tmp_path):
    path = write(tmp_path, SMALL)
    with pytest.raises(SnagError, match="no MACRO cell_c"):
        lef.area("cell_c", path)
    with pytest.raises(SnagError, match="missing LEF file"):
        lef.read(tmp_path / "none.lef")


def test_kit_lef():
    # 1.38 um by 2.72 um, the kit's SIZE line for inv_1
    assert lef.area("sky130_fd_sc_hd__inv_1") == pytest.approx(3.7536, abs=1e-9)
    assert lef.macro("sky130_fd_sc_hd__nand3b_1").signal_pins() == \
        {"A_N": "INPUT", "B": "INPUT", "C": "INPUT", "Y": "OUTPUT"}
