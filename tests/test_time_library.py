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

PENDING = "# open items\n*:spec:ring_cdm  not built\n"


def time_library(tmp_path, fail="", **env):
    """(exit status, output, steps run, rows of the wall table) of one run."""
    root = tmp_path / "root"
    if not root.exists():
        (root / "tests").mkdir(parents=True)
        (root / "reports").mkdir()
        (root / "signoff").mkdir()
        (root / "signoff" / "pending").write_text(PENDING)
        shutil.copy(ROOT / "tests" / "time_library", root / "tests" / "time_library")
        shutil.copy(ROOT / "reports" / "library_wall.csv", root / "reports" / "library_wall.csv")
        for command in (["init", "-q"], ["add", "."], ["commit", "-q", "-m", "case"]):
            subprocess.run(GIT + command, cwd=root, check=True, capture_output=True)

    stubs = tmp_path / "bin"
    shutil.copytree(STUBS, stubs, dirs_exist_ok=True)
    log = tmp_path / "steps.log"
    outside = {key: value for key, value in os.environ.items() if key != "SNAG_LIBRARY_TREE"}
    env = dict(outside, PATH=f"{stubs}:{os.environ['PATH']}", REAL_PYTHON=sys.executable,
               STUB_FAIL=fail, STUB_LOG=str(log), TMPDIR=str(tmp_path), **env)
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


FIRST_STAGE = ["run", "measure", "signoff run signoff/measure.toml --only reference", "reference-rule"]
SIGN_OFF = re.compile(r"signoff run signoff/snag.toml -j \d+")


def test_passing_run(tmp_path):
    status, output, steps, rows = time_library(tmp_path)
    assert status == 0, output
    assert steps[:4] == FIRST_STAGE
    assert SIGN_OFF.fullmatch(steps[4]) and steps[5] == "reference-rule --second-stage"
    assert steps[6:9] == ["report cost --cells library", "report reference --cells library", "report release"]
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


# ---------------------------------------------------------------------------
# Measurement and leave-out rule
# ---------------------------------------------------------------------------

def pending_of(tmp_path):
    return (tmp_path / "root" / "signoff" / "pending").read_text()


def test_rows_of_the_first_stage_rebuild_before_signoff(tmp_path):
    status, output, steps, rows = time_library(tmp_path, STUB_RULE_CHANGES="reference-rule")
    assert status == 0, output
    assert steps[:6] == FIRST_STAGE + ["liberty", "grade"]
    assert SIGN_OFF.fullmatch(steps[6]) and steps[7] == "reference-rule --second-stage"
    assert "rows changed, so snag liberty and snag grade again" in output
    assert pending_of(tmp_path) == PENDING + "snag:liberty:stub/ss/present  kit median: from reference-rule\n"
    assert "time_library: copied signoff/pending" in output


def test_rows_of_the_second_stage_rebuild_and_sign_off_again(tmp_path):
    status, output, steps, rows = time_library(tmp_path, STUB_RULE_CHANGES="reference-rule --second-stage")
    assert status == 0, output
    assert steps[:4] == FIRST_STAGE
    assert steps[5:8] == ["reference-rule --second-stage", "liberty", "grade"]
    assert SIGN_OFF.fullmatch(steps[4]) and SIGN_OFF.fullmatch(steps[8])
    assert steps[9] == "report cost --cells library"
    assert rows[-1]["exit"] == 0 and rows[-1]["signoff_s"] >= 0.4
    assert "kit median: from reference-rule --second-stage" in pending_of(tmp_path)


def test_unchanged_rows_keep_the_pending_list(tmp_path):
    status, output, _, _ = time_library(tmp_path)
    assert status == 0, output
    assert pending_of(tmp_path) == PENDING and "copied signoff/pending" not in output


def test_pool_that_misses_in_the_measurement_goes_on_to_the_rule(tmp_path):
    status, output, steps, _ = time_library(tmp_path, STUB_SIGNOFF_FAIL="run signoff/measure.toml *")
    assert status == 0, output
    assert steps[:4] == FIRST_STAGE


def test_measurement_that_signoff_cannot_run_stops_before_the_rule(tmp_path):
    status, output, steps, rows = time_library(tmp_path, STUB_SIGNOFF_ERROR="run signoff/measure.toml *")
    assert status == 2, output
    assert steps == FIRST_STAGE[:3]
    assert rows[-1]["exit"] == 2 and rows[-1]["last_line"] == "none"
    assert copied(tmp_path) == []


@pytest.mark.parametrize("step", ["measure", "reference-rule"])
def test_failed_first_stage_stops_before_signoff(tmp_path, step):
    status, output, steps, rows = time_library(tmp_path, fail=step)
    assert status == 3, output
    assert steps[-1] == step and not any(SIGN_OFF.fullmatch(line) for line in steps)
    assert rows[-1]["exit"] == 3 and rows[-1]["signoff_s"] is None
    assert copied(tmp_path) == []


def test_failed_second_stage_fails_the_row(tmp_path):
    # a corner left out whole stops the run, because signoff/snag.toml must drop its lib
    status, output, steps, rows = time_library(tmp_path, fail="reference-rule --second-stage")
    assert status == 3, output
    assert steps[-1] == "reference-rule --second-stage"
    assert rows[-1]["exit"] == 3 and rows[-1]["last_line"].startswith("SIGNOFF OPEN snag")
    assert "stub: snag reference-rule --second-stage fails" in output
    assert copied(tmp_path) == []


def test_failed_signoff_still_applies_the_second_stage(tmp_path):
    status, output, steps, rows = time_library(tmp_path, STUB_SIGNOFF_FAIL="run signoff/snag.toml *")
    assert status == 1, output
    assert steps[-1] == "reference-rule --second-stage"
    assert rows[-1]["exit"] == 1 and rows[-1]["last_line"].startswith("SIGNOFF FAIL snag")


def test_kept_tree_keeps_its_build(tmp_path):
    tree = tmp_path / "tree"
    status, output, _, _ = time_library(tmp_path, SNAG_LIBRARY_TREE=str(tree))
    assert status == 0, output
    assert "kept tree" not in output
    (tree / "build" / "char" / "ss").mkdir(parents=True)
    (tree / "build" / "char" / "ss" / "sky130_fd_sc_hd__fa_1.json").write_text("{}")
    (tree / "reports" / "library_wall.csv").write_text("edited\n")
    (tree / "stray").write_text("")

    status, output, _, _ = time_library(tmp_path, SNAG_LIBRARY_TREE=str(tree))
    assert status == 0, output
    assert re.search(rf"time_library: kept tree {tree} at \w+, its build/ kept", output)
    assert "time_library: characterize: 72 of 72 cell corners written in 0.2 s, 0 batches run in ngspice and " \
           "72 reused" in output
    assert (tmp_path / "steps.log.char").read_text() == "build/char/ss/sky130_fd_sc_hd__fa_1.json\n"
    assert not (tree / "stray").exists()


def test_kept_tree_that_is_no_clone_fails(tmp_path):
    tree = tmp_path / "tree"
    tree.mkdir()
    status, output, steps, _ = time_library(tmp_path, SNAG_LIBRARY_TREE=str(tree))
    assert status == 1, output
    assert f"SNAG_LIBRARY_TREE={tree} is no clone" in output
    assert steps == []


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
