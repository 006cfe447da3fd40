import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CORNERS = "tt ss_hot ss_cold ff_hot"

# a stand-in for every tool that a run would start: it logs the call and, like signoff sim --out,
# empties the folder that it is given before it fails
STUB = """#!/bin/sh
echo "$(basename "$0") $*" >> "{log}"
while [ $# -gt 0 ]; do
  if [ "$1" = --out ]; then rm -rf "$2"; mkdir -p "$2"; fi
  shift
done
exit 1
"""

# the folders that the targets write, or wrote before each run had its own
RESULTS = [
    "build/runs/sp_tx_tt_sch", "build/runs/sp_tx_tt_ext", "build/runs/p1db_tt_sch", "build/runs/ripple_tt",
    "build/runs/wake_tt_3.3", "build/runs/stress_tt", "build/model", "build/model_tt", "build/signoff/wanswitch.sim.sp_tx",
    "build/signoff/wanswitch.sim.ripple", "build/signoff/wanswitch.sim.system", "build/p1db_tt_sch",
]


@pytest.fixture
def tree(tmp_path):
    """The Makefile and what it reads, with last good results planted and every tool stubbed."""
    project = tmp_path / "project"
    project.mkdir()
    for name in ("Makefile", "requirements.txt"):
        shutil.copy(ROOT / name, project / name)
    for folder in ("signoff", "xschem", "rtl"):
        shutil.copytree(ROOT / folder, project / folder)

    for folder in RESULTS:
        (project / folder / "spec").mkdir(parents=True)
        (project / folder / "spec" / "last_good.txt").write_text("last good result\n")

    tools = tmp_path / "tools"
    tools.mkdir()
    log = tmp_path / "calls.log"
    for name in ("signoff", "xschem", "klayout", "ngspice", "python3", "yosys", "iverilog", "verilator"):
        (tools / name).write_text(STUB.format(log=log))
        (tools / name).chmod(0o755)
    return project, tools, log


def make(project, tools, *args, dry=False):
    environment = {key: value for key, value in os.environ.items() if key not in ("CORNER", "MODE", "VIEW", "VDD33")}
    environment["PATH"] = f"{tools}:{environment['PATH']}"
    command = ["make", "--no-print-directory", "-C", str(project)] + (["-n"] if dry else []) + list(args)
    return subprocess.run(command, env=environment, capture_output=True, text=True, timeout=60)


def kept(project):
    return all((project / folder / "spec" / "last_good.txt").is_file() for folder in RESULTS)


def venv(project):
    (project / ".venv" / "bin").mkdir(parents=True)
    (project / ".venv" / ".installed").touch()


@pytest.mark.parametrize("target, given, variable, allowed", [
    ("sp", ["CORNER=nokit"], "CORNER=nokit", CORNERS),
    ("ripple", ["CORNER=nokit"], "CORNER=nokit", CORNERS),
    ("stress", ["CORNER=nokit"], "CORNER=nokit", CORNERS),
    ("wake", ["CORNER=nokit"], "CORNER=nokit", CORNERS),
    ("p1db", ["CORNER=nokit"], "CORNER=nokit", CORNERS),
    ("model", ["CORNER=nokit"], "CORNER=nokit", CORNERS),
    ("sp", ["CORNER=ss_hot", "MODE=ant"], "MODE=ant", "tx rx"),
    ("p1db", ["MODE=rx"], "MODE=rx", "MODE is one of: tx"),
    ("wake", ["MODE=rx"], "MODE=rx", "takes no MODE"),
    ("sp", ["VIEW=layout"], "VIEW=layout", "sch ext model"),
    ("p1db", ["VIEW=model"], "VIEW=model", "sch ext"),
    ("ripple", ["VIEW=sch"], "VIEW=sch", "VIEW is one of: ext"),
    ("stress", ["VIEW=sch"], "VIEW=sch", "VIEW is one of: ext"),
    ("stress", ["MODE=rx"], "MODE=rx", "MODE is one of: tx"),
    ("model", ["VIEW=ext"], "VIEW=ext", "takes no VIEW"),
    ("wake", ["VDD33=3,3"], "VDD33=3,3", "number"),
])
def test_a_bad_input_is_refused_before_anything_runs(tree, target, given, variable, allowed):
    project, tools, log = tree
    venv(project)
    done = make(project, tools, target, *given)
    assert done.returncode != 0
    assert f"make {target}: {variable} is not allowed" in done.stderr
    assert allowed in done.stderr
    assert not log.exists(), log.read_text()
    assert kept(project)


def test_a_bad_corner_in_the_environment_is_refused_too(tree):
    project, tools, log = tree
    venv(project)
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", CORNER="nokit")
    done = subprocess.run(["make", "-C", str(project), "ripple"], env=environment, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode != 0 and "CORNER=nokit is not allowed" in done.stderr
    assert not log.exists() and kept(project)


def test_a_failed_run_keeps_the_last_good_results(tree):
    project, tools, log = tree
    venv(project)
    (project / "build" / "netlist").mkdir(parents=True)
    for cell in ("sw_core", "ant_l", "lsdrv", "vdd12ok", "bias", "det", "wanswitch_analog"):
        (project / "build" / "netlist" / f"{cell}.spice").write_text("* netlist\n")
    python = project / ".venv" / "bin" / "python"
    python.symlink_to(sys.executable)
    shutil.copytree(ROOT / "wanswitch", project / "wanswitch", ignore=shutil.ignore_patterns("__pycache__"))

    done = make(project, tools, "ripple", "CORNER=tt")
    assert done.returncode != 0
    assert "signoff sim signoff/wanswitch.toml ripple --corner tt --out" in log.read_text()
    assert kept(project)
    assert (project / "build" / "runs" / "ripple_tt.failed").is_dir()
    assert "the last good results in build/runs/ripple_tt are kept" in done.stderr


@pytest.mark.parametrize("given, folder, corner", [
    ([], "build/model", None),
    (["CORNER=ss_cold"], "build/model_ss_cold", "ss_cold"),
])
def test_model_runs_the_given_corner_or_every_corner(tree, given, folder, corner):
    project, tools, log = tree
    venv(project)
    done = make(project, tools, "model", *given, dry=True)
    assert done.returncode == 0, done.stderr
    run = [line for line in done.stdout.splitlines() if "wanswitch.rundir" in line]
    assert run and run[0].split()[-2] == folder
    simulation = next(line for line in done.stdout.splitlines() if "signoff sim" in line)
    assert (f"--corner {corner} " in simulation) if corner else ("--corner" not in simulation)


def test_each_run_names_a_folder_of_its_own(tree):
    project, tools, log = tree
    venv(project)
    done = make(project, tools, "sp", "CORNER=ss_hot", "MODE=rx", "VIEW=ext", dry=True)
    assert done.returncode == 0, done.stderr
    assert "wanswitch.rundir build/runs/sp_rx_ss_hot_ext" in done.stdout
    done = make(project, tools, "stress", "CORNER=ss_hot", dry=True)
    assert "wanswitch.rundir build/runs/stress_ss_hot" in done.stdout
    assert "signoff sim signoff/wanswitch.toml stress --corner ss_hot --out" in done.stdout
    done = make(project, tools, "wake", "CORNER=ff_hot", dry=True)
    assert "wanswitch.rundir build/runs/wake_ff_hot_3.6" in done.stdout
    assert "--at vdd=3.6" in done.stdout


def test_without_a_venv_make_builds_it_first(tree):
    project, tools, log = tree
    done = make(project, tools, "sp", "CORNER=tt", dry=True)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    build = next(number for number, line in enumerate(lines) if line.startswith("python3 -m venv .venv"))
    install = next(number for number, line in enumerate(lines) if "pip install" in line and "requirements.txt" in line)
    use = next(number for number, line in enumerate(lines) if line.startswith(".venv/bin/python"))
    assert build < install < use


def test_an_installed_venv_is_not_built_again(tree):
    project, tools, log = tree
    venv(project)
    os.utime(project / "requirements.txt", (1, 1))
    assert make(project, tools, "-q", "venv").returncode == 0
