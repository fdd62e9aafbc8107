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
    """tt netlists of inv_1 and nand3b_1 from tests/cases, with run folders of the test's own."""
    folder = tmp_path / "netlists" / "tt"
    folder.mkdir(parents=True)
    for path in sorted(CASES.glob("*.spice")):
        shutil.copy(path, folder / path.name)
    monkeypatch.setattr(plan, "NETLISTS", tmp_path / "netlists")
    monkeypatch.setattr(batch, "RUNS", tmp_path / "run")
    return tmp_path
