import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

CONFIG = Path("flow/config.mk")
PLATFORM = "ihp-sg13g2"
DESIGN = "seq"
VARIANT = "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
FIGURES = ("route_violations", "setup_slack_ns", "hold_slack_ns")
TIMEOUT_S = 1800

SLACK_ROW = re.compile(r"\s(-?\d+\.\d+)\s+\((MET|VIOLATED)\)\s*$")


class FlowError(Exception):
    pass


def worst_slack(text):
    """Least slack over every group of a 'report_checks -format end' report."""
    slacks = []
    for line in text.splitlines():
        if "(MET)" not in line and "(VIOLATED)" not in line:
            continue
        match = SLACK_ROW.search(line)
        if not match:
            raise FlowError(f"unparsed slack line: {line.strip()}")
        slacks.append(float(match.group(1)))
    if not slacks:
        raise FlowError("no path in the report")
    return min(slacks)


def route_violations(metrics):
    """Routed DRC errors plus nets that break the antenna rule, from the route step's metrics."""
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"metric {key} missing or not a count: {value!r}")
        total += value
    return total


def read_figures(work):
    """Figures of a finished run under WORK_HOME, with what failed to read."""
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    figures, slacks, errors = {}, {}, {}

    try:
        metrics = json.loads((logs / "5_2_route.json").read_text())
        figures["route_violations"] = route_violations(metrics)
    except (OSError, ValueError, FlowError) as error:
        errors["route_violations"] = str(error)

    for check in CHECKS:
        try:
            for corner in CORNERS:
                text = (reports / f"{DESIGN}_{check}_{corner}.rpt").read_text()
                slacks[check, corner] = worst_slack(text)
            figures[f"{check}_slack_ns"] = min(slacks[check, corner] for corner in CORNERS)
        except (OSError, FlowError) as error:
            errors[f"{check}_slack_ns"] = str(error)
    return figures, slacks, errors


def run_flow(root, work):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")

    # a fresh run folder, so that a step the flow's make skips cannot leave old results
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    command = [
        "make", "-C", str(flow_home),
        f"DESIGN_CONFIG={root / CONFIG}",
        f"WORK_HOME={work}",
        f"FLOW_VARIANT={VARIANT}",
        "NUM_CORES=1",
        "finish",
    ]
    with open(work / "flow.log", "w") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env,
                                    timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"flow did not finish within {TIMEOUT_S} s")
    if result.returncode != 0:
        raise FlowError(f"flow stopped with exit code {result.returncode}, see {work / 'flow.log'}")


def main():
    root = Path.cwd().resolve()
    work = Path(os.environ.get("SIGNOFF_DIR") or root / "build" / "flow").resolve()

    try:
        run_flow(root, work)
        figures, slacks, errors = read_figures(work)
    except (OSError, FlowError) as error:
        figures, slacks, errors = {}, {}, {name: str(error) for name in FIGURES}

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow CPU time: {(usage.ru_utime + usage.ru_stime) / 60:.2f} core-minutes")
    for (check, corner), slack in sorted(slacks.items()):
        print(f"{check} slack at {corner}: {slack:.4f} ns")
    for name, message in errors.items():
        print(f"{name}: {message}", file=sys.stderr)

    for name in FIGURES:
        if name in figures:
            value = figures[name]
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
        else:
            print(f"{name} = failed")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
