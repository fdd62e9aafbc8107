# ---------------------------------------------------------------------------
# test_time_library.py  the timed library run's row and exit status
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from snag import report
from snag.config import SnagError

ROOT = Path(__file__).resolve().parent.parent
STUBS = Path(__file__).parent / "cases" / "time_library"
REPORTS = ("findings.csv", "findings.md", "findings.png", "cost.md", "kit_median.md", "release.md",
           "path.md", "path_library.csv")
WORK = re.compile(r"log (/tmp/snag-library\.\w+)/flow\.log")
GIT = ["git", "-c", "user.name=snag", "-c", "user.email=snag@localhost", "-c", "init.defaultBranch=main"]


# ---------------------------------------------------------------------------
# A run on stand-ins
# ---------------------------------------------------------------------------
# The script runs as committed, in a small repository of its own, with
# python3 and signoff replaced on PATH by the stand-ins of tests/cases, so
# that the flow and every report step finish at once.

def time_library(tmp_path, fail=""):
    """(exit status, output, steps run, rows of the wall table) of one run."""
    root = tmp_path / "root"
    (root / "tests").mkdir(parents=True)
    (root / "reports").mkdir()
    shutil.copy(ROOT / "tests" / "time_library", root / "tests" / "time_library")
    shutil.copy(ROOT / "reports" / "library_wall.csv", root / "reports" / "library_wall.csv")
    for command in (["init", "-q"], ["add", "."], ["commit", "-q", "-m", "case"]):
        subprocess.run(GIT + command, cwd=root, check=True, capture_output=True)

    stubs = tmp_path / "bin"
    shutil.copytree(STUBS, stubs)
    log = tmp_path / "steps.log"
    env = dict(os.environ, PATH=f"{stubs}:{os.environ['PATH']}", REAL_PYTHON=sys.executable,
               STUB_FAIL=fail, STUB_LOG=str(log), TMPDIR=str(tmp_path))
    done = subprocess.run(["bash", str(root / "tests" / "time_library"), "all"], cwd=root, env=env,
                          capture_output=True, text=True, timeout=60)
    work = WORK.search(done.stdout)
    if work:
        shutil.rmtree(work.group(1), ignore_errors=True)
    steps = log.read_text().splitlines() if log.is_file() else []
    return done.returncode, done.stdout + done.stderr, steps, report.read_library_wall(root / "reports" /
                                                                                       "library_wall.csv")


def copied(tmp_path):
    return sorted(path.name for path in (tmp_path / "root" / "reports").iterdir()
                  if path.name != "library_wall.csv")


def test_passing_run(tmp_path):
    status, output, steps, rows = time_library(tmp_path)
    assert status == 0, output
    assert steps[-1] == "report path --cells library"
    assert rows[-1]["exit"] == 0 and rows[-1]["last_line"].startswith("SIGNOFF OPEN")
    assert len(rows) == len(report.read_library_wall(ROOT / "reports" / "library_wall.csv")) + 1
    assert copied(tmp_path) == sorted(REPORTS)


@pytest.mark.parametrize("step", ["report cost --cells library", "report reference --cells library",
                                  "report release", "report path --cells library"])
def test_failed_report_step_fails_the_row(tmp_path, step):
    status, output, steps, rows = time_library(tmp_path, fail=step)
    assert status == 3, output
    assert rows[-1]["exit"] == 3 and rows[-1]["last_line"].startswith("SIGNOFF OPEN")
    assert steps[-1] == step
    assert f"time_library: snag report {step[len('report '):]} failed, exit 3" in output
    assert rows[-1]["signoff_s"] is not None
    assert len(rows) == len(report.read_library_wall(ROOT / "reports" / "library_wall.csv")) + 1
    assert copied(tmp_path) == []


def test_failed_flow_stops_before_signoff(tmp_path):
    status, output, steps, rows = time_library(tmp_path, fail="run")
    assert status == 3, output
    assert steps == ["run"]
    assert rows[-1]["exit"] == 3 and rows[-1]["last_line"] == "none" and rows[-1]["signoff_s"] is None
    assert copied(tmp_path) == []


def test_failed_path_gate_keeps_the_row_of_flow_and_signoff(tmp_path):
    # the path gate's own record is path.md, which is copied back with the rest
    status, output, steps, rows = time_library(tmp_path, fail="path --cells library *")
    assert status == 3, output
    assert "time_library: snag path failed, exit 3" in output
    assert steps[-1] == "report path --cells library"
    assert rows[-1]["exit"] == 0
    assert copied(tmp_path) == sorted(REPORTS)


def test_missing_wall_table_fails(tmp_path):
    with pytest.raises(SnagError, match="missing .*library_wall.csv"):
        report.read_library_wall(tmp_path / "library_wall.csv")
