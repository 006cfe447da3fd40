import subprocess
import sys
from pathlib import Path

import pytest

from wanswitch import rundir

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def good(tmp_path):
    folder = tmp_path / "runs" / "ripple_tt"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("last good\n")
    return folder


def leftovers(folder):
    return sorted(path.name for path in folder.parent.iterdir() if path.name != folder.name)


def test_a_good_run_replaces_the_last_one(good):
    assert rundir.run(good, 'mkdir "$RUN/spec" && echo new > "$RUN/spec/values.csv"') == 0
    assert (good / "spec" / "values.csv").read_text() == "new\n"
    assert leftovers(good) == []


def test_a_failed_run_keeps_the_last_good_one(good):
    assert rundir.run(good, 'echo partial > "$RUN/run.log"; exit 3') == 3
    assert (good / "spec" / "values.csv").read_text() == "last good\n"
    assert (good.parent / "ripple_tt.failed" / "run.log").read_text() == "partial\n"


def test_a_run_that_empties_its_folder_never_sees_the_good_one(good):
    assert rundir.run(good, 'rm -rf "$RUN"/* "$RUN"; exit 1') == 1
    assert (good / "spec" / "values.csv").is_file()
    assert leftovers(good) == ["ripple_tt.failed"]


def test_a_later_failure_replaces_the_earlier_failed_run(good):
    rundir.run(good, 'echo first > "$RUN/run.log"; exit 1')
    rundir.run(good, 'echo second > "$RUN/run.log"; exit 1')
    assert (good.parent / "ripple_tt.failed" / "run.log").read_text() == "second\n"
    assert leftovers(good) == ["ripple_tt.failed"]


def test_a_first_run_that_fails_writes_no_results(tmp_path):
    folder = tmp_path / "runs" / "sp_tx_tt_sch"
    assert rundir.run(folder, "exit 1") == 1
    assert not folder.exists()


def test_a_run_killed_by_a_signal_fails(good):
    assert rundir.run(good, 'kill -9 $$') == 1
    assert (good / "spec" / "values.csv").is_file()


@pytest.mark.parametrize("arguments", [[], ["build/runs/x"], ["build/runs/x", " "], ["", "true"]])
def test_usage(arguments):
    done = subprocess.run([sys.executable, "-m", "wanswitch.rundir", *arguments], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 2
    assert "usage" in done.stderr
