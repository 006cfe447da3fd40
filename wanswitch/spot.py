"""make sp: python -m wanswitch.spot MODE CORNER VIEW OUT runs sp_MODE through signoff into OUT and prints
the spot table."""

import re
import subprocess
import sys
from pathlib import Path

import skrf

from .sparams import THROWS, network, spot_figures

VIEWS = {"sch": "schematic", "ext": "extracted", "model": "model"}


def core_body(text):
    match = re.search(r"(?ims)^\.subckt\s+sw_core\b.*?$(.*?)^\.ends\b", text)
    if not match:
        return None
    return [line.strip().lower() for line in match[1].splitlines() if line.strip() and not line.startswith("*")]


def view_of(run):
    """schematic when the run simulated the core exactly as signoff read it from xschem's netlist."""
    simulated = core_body((run / "cells.spice").read_text())
    if simulated is None:
        raise RuntimeError(f"{run / 'cells.spice'} has no sw_core")
    schematic = run.parents[2] / "netlists" / "sw_core.schematic.spice"
    if schematic.is_file() and core_body(schematic.read_text()) == simulated:
        return "schematic"
    return "extracted"


def table(net, mode, view):
    lines = [f"{'GHz':>7}  {'IL dB':>7}  {'iso dB':>7}  {'S11 dB':>7}  {'S22 dB':>7}  view"]
    for frequency, figures in spot_figures(net, mode).items():
        lines.append(f"{frequency / 1e9:7.3f}  {figures['il_db']:7.2f}  {figures['iso_db']:7.2f}  "
                     f"{figures['s11_db']:7.2f}  {figures['s22_db']:7.2f}  {view}")
    return "\n".join(lines)


def model_spot(mode, corner, out):
    """The model's spot table, from a run of the model bench at the corner."""
    command = ["signoff", "sim", "signoff/wanswitch.toml", "model", "--corner", corner, "--out", str(out)]
    if subprocess.run(command).returncode != 0:
        return 1
    sweep = out / "spec" / "model" / corner / f"model_{mode}.s3p"
    if not sweep.is_file():
        print(f"the model bench wrote no {sweep}", file=sys.stderr)
        return 1
    print(table(skrf.Network(str(sweep)), mode, "model"))
    return 0


def main(argv):
    if len(argv) != 4 or argv[0] not in THROWS or argv[2] not in VIEWS:
        print("usage: python -m wanswitch.spot tx|rx CORNER sch|ext|model OUT", file=sys.stderr)
        return 2
    mode, corner, view, out = argv
    out = Path(out)
    if view == "model":
        return model_spot(mode, corner, out)

    bench = f"sp_{mode}"
    command = ["signoff", "sim", "signoff/wanswitch.toml", bench, "--corner", corner, "--out", str(out)]
    if view == "sch":
        command.append("--schematic")
    if subprocess.run(command).returncode != 0:
        return 1
    run = out / "spec" / bench / corner
    made = view_of(run)
    if made != VIEWS[view]:
        print(f"asked for the {VIEWS[view]} view, but the run simulated the {made} core", file=sys.stderr)
        return 1
    print(table(network(run / f"{bench}.raw"), mode, made))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
