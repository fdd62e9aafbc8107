# ---------------------------------------------------------------------------
# test_pending.py  pending list reading and gate refusal
# ---------------------------------------------------------------------------
import pytest

from snag import pending
from snag.config import SnagError


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def test_project_list_is_accepted():
    rows = pending.check()
    assert rows
    assert "plan:wired-view" in [key for _, key, _ in rows]


def test_rows_read(tmp_path):
    path = write(tmp_path, "# open items\nci:spec:ring_cdm   no ring bench yet\n\nplan:grading  not built\n")
    rows = pending.read(path)
    assert rows == [(2, "ci:spec:ring_cdm", "no ring bench yet"), (4, "plan:grading", "not built")]


def test_row_without_reason_fails(tmp_path):
    path = write(tmp_path, "ci:spec:ring_cdm\n")
    with pytest.raises(SnagError, match="pending:1: .*no reason"):
        pending.check(path)


def test_garbled_key_fails(tmp_path):
    path = write(tmp_path, "ci:spec:ring_cdm  fine\nthis is not a key\n")
    with pytest.raises(SnagError, match="pending:2: cannot read"):
        pending.check(path)


def test_binary_list_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_bytes(b"ci:spec:ring_cdm  \xff\xfe\n")
    with pytest.raises(SnagError, match="pending: not readable"):
        pending.check(path)


def test_missing_list_fails(tmp_path):
    with pytest.raises(SnagError, match="missing pending list"):
        pending.check(tmp_path / "pending")


# ---------------------------------------------------------------------------
# Gates
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("key", ["plan:path_accuracy", "plan:path_accuracy:tt",
                                 "plan:replay:path_accuracy", "plan:replay:path_accuracy/tt",
                                 "*:path_accuracy",
                                 "plan:tristate_accuracy", "ci:tristate_accuracy:ebufn_8",
                                 "plan:arcs:tristate_accuracy", "*:bench:tristate_accuracy",
                                 "ci:reference:tt", "snag:reference", "*:reference:ss/plain"])
def test_gate_row_fails(tmp_path, key):
    path = write(tmp_path, f"ci:spec:ring_cdm  no ring bench yet\n{key}  missed\n")
    with pytest.raises(SnagError, match=f"pending:2: {key.replace('*', '[*]')}"):
        pending.check(path)


@pytest.mark.parametrize("key", ["plan:path-replay", "plan:path_accuracy_notes",
                                 "ci:arcs:sky130_fd_sc_hd__inv_1/tt", "library:corner:ss", "plan:references"])
def test_other_rows_pass(tmp_path, key):
    path = write(tmp_path, f"{key}  open\n")
    assert [row[1] for row in pending.check(path)] == [key]


def test_every_gate_row_is_named(tmp_path):
    path = write(tmp_path, "plan:path_accuracy  a\nplan:grading  b\nplan:tristate_accuracy  c\n")
    with pytest.raises(SnagError) as caught:
        pending.check(path)
    assert "pending:1: plan:path_accuracy" in str(caught.value)
    assert "pending:3: plan:tristate_accuracy" in str(caught.value)
    assert "grading" not in str(caught.value)
