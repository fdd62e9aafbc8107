# ---------------------------------------------------------------------------
# conftest.py  shared fixtures of the tests
# ---------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from snag import batch, plan

CASES = Path(__file__).parent / "cases" / "netlists"


@pytest.fixture
def tt_netlists(tmp_path, monkeypatch):
    """tt netlists of every cell in tests/cases, with run folders of the test's own."""
    folder = tmp_path / "netlists" / "tt"
    folder.mkdir(parents=True)
    for path in sorted(CASES.glob("*.spice")):
        shutil.copy(path, folder / path.name)
    monkeypatch.setattr(plan, "NETLISTS", tmp_path / "netlists")
    monkeypatch.setattr(batch, "RUNS", tmp_path / "run")
    return tmp_path


def case_netlists(patch, root, corner, cells):
    """Netlists of tests/cases for one corner under root, with plan and batch pointed there."""
    folder = root / "netlists" / corner
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        shutil.copy(CASES / f"{cell}.spice", folder / f"{cell}.spice")
    patch.setattr(plan, "NETLISTS", root / "netlists")
    patch.setattr(batch, "RUNS", root / "run")


def disable_library(tables, cell="sky130_fd_sc_hd__ebufn_8", timing_type="three_state_disable"):
    """Liberty text of one cell whose Z pin holds the given TE_B tables ({name: (index_1, index_2, rows)})."""
    lines = ['library ("case") {', '    delay_model : "table_lookup";', f'    cell ("{cell}") {{',
             '        pin ("Z") {', '            direction : "output";', '            timing () {',
             '                related_pin : "TE_B";', f'                timing_type : "{timing_type}";']
    for name, (index_1, index_2, rows) in tables.items():
        lines += [f'                {name} ("table") {{',
                  f'                    index_1 ("{", ".join(f"{v:g}" for v in index_1)}");',
                  f'                    index_2 ("{", ".join(f"{v:g}" for v in index_2)}");',
                  '                    values (' + ", \\\n                            ".join(
                      '"' + ", ".join(f"{v:g}" for v in row) + '"' for row in rows) + ");",
                  '                }']
    lines += ['            }', '        }', '    }', '}', '']
    return "\n".join(lines)


def measured(log, name):
    """Value of an ngspice measure printed in a log as NAME = VALUE."""
    for line in log.splitlines():
        words = line.replace("=", " = ").split()
        if words[:2] == [name, "="]:
            return float(words[2])
    raise AssertionError(f"no {name} in the log")
