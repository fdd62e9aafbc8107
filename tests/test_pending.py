# ---------------------------------------------------------------------------
# test_pending.py  pending list reading and accuracy rule
# ---------------------------------------------------------------------------
import pytest

from snag import pending
from snag.config import SnagError


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_project_list_has_no_accuracy_row():
    rows = pending.check()
    assert rows


def test_rows_read(tmp_path):
    path = write(tmp_path, "# open items\nci:spec:ring_cdm   no ring bench yet\n\nplan:grading  not built\n")
    rows = pending.check(path)
    assert [key for _, key, _ in rows] == ["ci:spec:ring_cdm", "plan:grading"]


@pytest.mark.parametrize("key", ["ci:arcs:sky130_fd_sc_hd__inv_1/tt", "ci:reference:tt",
                                 "plan:kit-median", "plan:unseen-points", "plan:timed-paths"])
def test_accuracy_row_fails(tmp_path, key):
    path = write(tmp_path, f"ci:spec:ring_cdm  no ring bench yet\n{key}  missed\n")
    with pytest.raises(SnagError, match=":2: "):
        pending.check(path)


def test_row_without_reason_fails(tmp_path):
    path = write(tmp_path, "ci:spec:ring_cdm\n")
    with pytest.raises(SnagError, match="pending:1: .*no reason"):
        pending.check(path)


def test_garbled_key_fails(tmp_path):
    path = write(tmp_path, "ci:spec:ring_cdm  fine\nthis is not a key\n")
    with pytest.raises(SnagError, match="pending:2: cannot read"):
        pending.check(path)


def test_missing_list_fails(tmp_path):
    with pytest.raises(SnagError, match="missing pending list"):
        pending.check(tmp_path / "pending")
