"""logic command bench: the sequencer against its reference model, and its reset test.

Run by signoff as `python -m wanswitch.logic` in the project's root, with SIGNOFF_DIR set.
Both testbenches are compiled with Icarus against the RTL of this checkout and run in
SIGNOFF_DIR. No corner bears on them.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

RTL = (Path("rtl/seq.sv"), Path("rtl/seq_clock_gate.sv"))

# figure, testbench, top module
BENCHES = (
    ("failures", Path("tb/seq_check_tb.sv"), "seq_check_tb"),
    ("reset_unknowns", Path("tb/seq_reset_tb.sv"), "seq_reset_tb"),
)

TIMEOUT_S = 600


class BenchError(Exception):
    pass


def result(log, name):
    """The count on the one line `name = N` of a testbench log."""
    lines = [line.strip() for line in log.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if not lines:
        raise BenchError(f"no '{name} =' line")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} '{name} =' lines")
    match = re.fullmatch(rf"{name}\s*=\s*(\d+)", lines[0])
    if not match:
        raise BenchError(f"unparsed line '{lines[0]}'")
    return int(match[1])


def coverage(log):
    """The coverage table of the check log, from its heading to the count of comparisons."""
    lines = log.splitlines(keepends=True)
    start = next((index for index, line in enumerate(lines) if line.startswith("random sequence:")), None)
    if start is None:
        return ""
    end = next((index for index in range(start, len(lines)) if "comparisons" in lines[index]), len(lines))
    return "".join(lines[start:end + 1])


def run(name, testbench, top, folder):
    """Compile and run one testbench in folder; returns its count."""
    for path in (*RTL, testbench):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    image = folder / f"{top}.vvp"
    log_path = folder / f"{top}.log"
    compile_command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image),
                       *map(str, RTL), str(testbench)]
    try:
        with open(folder / f"{top}.compile.log", "w") as log:
            done = subprocess.run(compile_command, stdout=log, stderr=subprocess.STDOUT,
                                  timeout=TIMEOUT_S)
        if done.returncode != 0:
            raise BenchError(f"iverilog failed on {testbench} (exit {done.returncode}), see {top}.compile.log")
        with open(log_path, "w") as log:
            done = subprocess.run(["vvp", "-n", str(image)], stdout=log, stderr=subprocess.STDOUT,
                                  timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{top} timed out after {TIMEOUT_S} s")
    if done.returncode != 0:
        raise BenchError(f"vvp failed on {top} (exit {done.returncode}), see {top}.log")
    try:
        return result(log_path.read_text(), name)
    except BenchError as error:
        raise BenchError(f"{top}.log: {error}")


def main(argv):
    if argv:
        print("usage: python -m wanswitch.logic", file=sys.stderr)
        return 2
    names = [name for name, _, _ in BENCHES]
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        found = {name: run(name, testbench, top, folder) for name, testbench, top in BENCHES}
    except KeyError as error:
        print(f"wanswitch.logic: {error.args[0]} is not set", file=sys.stderr)
        found = None
    except (BenchError, OSError) as error:
        print(f"wanswitch.logic: {error}", file=sys.stderr)
        found = None
    if found is None:
        for name in names:
            print(f"{name} = failed")
        return 1

    print(coverage((folder / "seq_check_tb.log").read_text()), end="")
    for name in names:
        print(f"{name} = {found[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
