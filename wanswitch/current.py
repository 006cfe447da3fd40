"""current command bench: supply current of the macro in power-down and in TX.

Run by signoff as `python -m wanswitch.current` in the project's root, with SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_CORNER set. One transient of benches/current.sp starts
in power-down from reset, releases PD at 0.4 us and reaches TX with READY high after about 90
cycles of the gate-level sequencer, which take nearly all of its time. The power-down window
ends at 0.385 us, so at a corner where the limits judge the power-down figure alone the run
stops at 0.4 us and prints pd_na only; elsewhere it runs to TX and prints both figures.
"""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path
from string import Template

from .decks import NUMBER, DeckError, top_subckt

DECK = Path("benches/current.sp")
LIMITS = Path("signoff/wanswitch.limits.toml")
TOP = Path("build/netlist/wanswitch_analog.spice")
GATES = Path("build/gates/seq_gates.spice")
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

BENCH = "current"
FIGURES = ("pd_na", "active_ua")
STOP = {"pd_na": "0.4u", "active_ua": "3.385u"}

class BenchError(Exception):
    pass


def judged_here(limits, corner):
    """Figures of this bench that some row of the limits judges at the corner."""
    names = {spec["name"] for spec in limits.get("corner", [])}
    found = set()
    for spec in limits.get("spec", []):
        bench, _, figure = spec.get("figure", "").partition(".")
        if bench != BENCH:
            continue
        if figure not in FIGURES:
            raise BenchError(f"row {spec['name']} asks for {spec['figure']}, which the bench does not print")
        if corner in spec.get("corners", names):
            found.add(figure)
    return found


def wanted(limits, corner):
    """Figures to simulate: those judged at the corner, or all where no row names it."""
    found = judged_here(limits, corner)
    return found or set(FIGURES)


def deck(header, netlist, stdcells, gates, figures):
    active = "active_ua" in figures
    stop = STOP["active_ua" if active else "pd_na"]
    return Template(DECK.read_text()).substitute(
        header=header, netlist=netlist, stdcells=stdcells, gates=gates, stop=stop, active=int(active))


def figures_in(log, names):
    """The last value printed under each name, as ngspice's print writes it."""
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
        if match and match[1] in names:
            found[match[1]] = float(match[2])
    return found


def main(argv):
    if argv:
        print("usage: python -m wanswitch.current", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        stdcells = Path(os.environ["PDK_ROOT"]) / STDCELLS
    except KeyError as error:
        print(f"wanswitch.current: {error.args[0]} is not set", file=sys.stderr)
        for name in FIGURES:
            print(f"{name} = failed")
        return 1
    try:
        figures = wanted(tomllib.loads(LIMITS.read_text()), corner)
        for path in (stdcells, GATES):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        (folder / "top.spice").write_text(top_subckt(TOP.read_text()))
        (folder / "current.sp").write_text(deck(header, netlist, stdcells, GATES.resolve(), figures))
        with open(folder / "current.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "current.sp"], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT)
        text = (folder / "current.log").read_text()
        found = figures_in(text, ("pd_na", "pd_vdd33_na", "pd_vdd12_na", "pd_seq_na",
                                  "active_ua", "on_vdd33_ua", "on_vdd12_ua", "on_seq_ua"))
        if done.returncode != 0:
            raise BenchError(f"ngspice failed on current.sp (exit {done.returncode}), see current.log")
        missing = [name for name in figures if name not in found]
        if missing:
            raise BenchError(f"current.log prints no {', '.join(missing)}")
    except (BenchError, DeckError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"wanswitch.current: {error}", file=sys.stderr)
        for name in FIGURES:
            print(f"{name} = failed")
        return 1

    if "active_ua" not in figures:
        print(f"the run stops after the power-down window: no row judges active_ua at {corner}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
