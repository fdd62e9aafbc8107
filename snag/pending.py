# ---------------------------------------------------------------------------
# pending.py  open items list and the project's accuracy gates
# ---------------------------------------------------------------------------
import re
from pathlib import Path

from .config import SnagError

PENDING = Path("signoff/pending")
KEY = re.compile(r"^[A-Za-z0-9_*.-]+:[A-Za-z0-9_*.-]+(:\S+)?$")

# Project accuracy gates
# A row naming one of these as its CHECK or ITEM (or the ITEM's first part,
# as in path_accuracy/tt) is refused under any NAME.
# Rows for parts that are not built yet (plan:wired-view) name the
# part, not the gate, and stay allowed.

GATES = {
    "path_accuracy":     "replayed timed paths within 10% of OpenSTA",
    "tristate_accuracy": "three-state output tables within 5% or 2 ps at unseen points, at the external load",
    "reference":         "signoff's kit median error at each fresh corner, 25% for plain netlists",
}


def read(path=PENDING):
    """Rows as (line, key, reason). A row is a key, blanks, then its reason."""
    path = Path(path)
    if not path.is_file():
        raise SnagError(f"missing pending list {path}")
    try:
        text = path.read_text()
    except UnicodeDecodeError as err:
        raise SnagError(f"{path}: not readable as text ({err})") from err

    rows = []
    for line_no, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not KEY.match(key):
            raise SnagError(f"{path}:{line_no}: cannot read key '{key}'")
        if not reason.strip():
            raise SnagError(f"{path}:{line_no}: row '{key}' has no reason")
        rows.append((line_no, key, reason.strip()))
    return rows


def gate_rows(rows):
    found = []
    for line_no, key, reason in rows:
        _, check, *item = key.split(":", 2)
        if check in GATES or (item and item[0].split("/")[0] in GATES):
            found.append((line_no, key, reason))
    return found


def check(path=PENDING):
    rows = read(path)
    bad = gate_rows(rows)
    if bad:
        lines = "; ".join(f"{path}:{line_no}: {key}" for line_no, key, _ in bad)
        raise SnagError(f"an accuracy gate stands on the pending list: {lines}")
    return rows
