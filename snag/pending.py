# ---------------------------------------------------------------------------
# pending.py  the list of open items and its accuracy rule
# ---------------------------------------------------------------------------
import re
from pathlib import Path

from .config import SnagError

PENDING = Path("signoff/pending")
KEY = re.compile(r"^[A-Za-z0-9_*.-]+:[A-Za-z0-9_*.-]+(:\S+)?$")

# An accuracy gate may never stand on the list: signoff's own delay, slew and
# kit-median checks, and the project's timed-path and unseen-point gates.
ACCURACY_CHECKS = {"arcs", "reference"}
ACCURACY_WORDS = re.compile(r"kit.median|unseen|timed.path|path.accuracy|median.error",
                            re.IGNORECASE)


def read(path=PENDING):
    """Rows as (line, key, reason). A row is a key, blanks, then its reason."""
    path = Path(path)
    if not path.is_file():
        raise SnagError(f"missing pending list {path}")
    rows = []
    for line_no, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not KEY.match(key):
            raise SnagError(f"{path}:{line_no}: cannot read key '{key}'")
        if not reason.strip():
            raise SnagError(f"{path}:{line_no}: row '{key}' has no reason")
        rows.append((line_no, key, reason.strip()))
    return rows


def accuracy_rows(rows):
    found = []
    for line_no, key, reason in rows:
        check = key.split(":")[1]
        if check in ACCURACY_CHECKS or ACCURACY_WORDS.search(key):
            found.append((line_no, key, reason))
    return found


def check(path=PENDING):
    rows = read(path)
    bad = accuracy_rows(rows)
    if bad:
        lines = "; ".join(f"{path}:{line_no}: {key}" for line_no, key, _ in bad)
        raise SnagError(f"an accuracy gate stands on the pending list: {lines}")
    return rows
