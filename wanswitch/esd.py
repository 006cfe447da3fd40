"""esd command bench: worst voltage across the MIMs and gate oxides of sw_core under a 2 kV
human-body strike on ANT, of each polarity, with the supplies unpowered and up.

Run by signoff as `python -m wanswitch.esd` in the project's root, with SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_DIR set.
"""

import re
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np

from .decks import DeckError, report, say, signoff_run, top_subckt
from .raw import RawError, read

DECK = Path("benches/esd.sp")
TOP = Path("build/netlist/wanswitch_analog.spice")
FIGURES = ("mim_v", "gate_v", "pin_v")
CASES = tuple((polarity, powered) for powered in (0, 1) for polarity in (1, -1))
# the strike decays with 150 ns, and every peak falls in its first tens of ns
STOP_NS = 305
# step bound: the figures peak within about 1 ns of the strike, where the truncation error sets
# a shorter step, and the tail only decays; the print step of 0.1 ns as the bound put three
# quarters of the points on the tail (doc/esd.rst)
TMAX_NS = 1
HBM_OHMS = 1.5e3
GATE_RATING = 3.3


class BenchError(Exception):
    pass


def core_devices(netlist):
    """sw_core's ports, and the MIM and gate node pairs of its devices, each pair once."""
    match = re.search(r"(?ims)^\.subckt\s+sw_core\b([^\n]*)\n(.*?)^\.ends\b", netlist)
    if not match:
        raise BenchError("the netlist holds no sw_core")
    mims, gates, bodies = set(), set(), set()
    for line in match[2].splitlines():
        words = line.lower().split()
        if not words or not words[0].startswith("x"):
            continue
        if "cap_cmim" in words:
            mims.add(tuple(words[1:3]))
        elif "sg13_hv_nmos" in words:
            drain, gate, source, body = words[1:5]
            gates.update((gate, node) for node in (drain, source) if node != gate)
            bodies.add((gate, body))
    if not mims or not gates:
        raise BenchError("sw_core holds no cap_cmim or no sg13_hv_nmos")
    return match[1].lower().split(), sorted(mims), sorted(gates), sorted(bodies)


def core_nets(top, core_ports):
    """The deck's name of each port of sw_core, through wanswitch_analog's xcore and the
    deck's xana, which joins ANT, TX and RX by their own names."""
    ports = re.search(r"(?im)^\.subckt\s+wanswitch_analog\s+([^\n]*)", top)[1].split()
    instance = re.search(r"(?im)^xcore\s+([^\n]*)\bsw_core\s*$", top)
    if not instance:
        raise BenchError("wanswitch_analog holds no xcore")
    nets = instance[1].split()
    names = {}
    if len(nets) != len(core_ports):
        raise BenchError(f"xcore has {len(nets)} pins, sw_core {len(core_ports)}")
    for pin, net in zip(core_ports, nets):
        if net == "vss":
            names[pin] = "0"
        elif net in ports:
            names[pin] = net
        else:
            names[pin] = f"xana.{net}"
    return names


def deck(header, netlist, names):
    saves = " ".join(f"v({name})" for name in sorted(set(names.values())) if name != "0")
    runs = []
    for number, (polarity, powered) in enumerate(CASES):
        runs += [f"alterparam polarity={polarity}", f"alterparam powered={powered}", "reset",
                 f"tran 0.1n {STOP_NS}n 0 {TMAX_NS}n", f"write esd_{number}.raw"]
    return Template(DECK.read_text()).substitute(header=header, netlist=netlist, saves=saves,
                                                 runs="\n".join(runs))


def across(raw, names, pair):
    """Voltage across a pair of sw_core's nodes over the run."""
    a, b = (0.0 if names[node] == "0" else raw.real(f"v({names[node]})") for node in pair)
    return np.abs(a - b) * np.ones_like(raw.real("time"))


def worst(raw, pairs, names):
    """Largest magnitude of the voltage across any pair, and that pair."""
    found = (0.0, None)
    for pair in pairs:
        peak = float(np.max(across(raw, names, pair)))
        if peak > found[0]:
            found = (peak, pair)
    return found


def above(raw, pair, names):
    """Time that the voltage across a pair spends above the gate rating, in ns."""
    t = raw.real("time")
    over = (across(raw, names, pair) > GATE_RATING).astype(float)
    return float(np.sum(0.5 * (over[1:] + over[:-1]) * np.diff(t)) * 1e9)


def run(folder, header, netlist):
    core_ports, mims, gates, bodies = core_devices(Path(netlist).read_text())
    top = top_subckt(TOP.read_text())
    names = core_nets(top, core_ports)
    for node in {node for pair in mims + gates + bodies for node in pair}:
        names.setdefault(node, f"xana.xcore.{node}")
    folder = Path(folder)
    (folder / "top.spice").write_text(top)
    (folder / "esd.sp").write_text(deck(header, netlist, names))
    with open(folder / "esd.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "esd.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"ngspice failed on esd.sp (exit {done.returncode}), see esd.log")

    figures = dict.fromkeys(FIGURES, 0.0)
    for number, (polarity, powered) in enumerate(CASES):
        raw = read(folder / f"esd_{number}.raw")
        t = raw.real("time")
        if t[-1] < STOP_NS * 1e-9 * (1 - 1e-6):
            raise BenchError(f"case {number} stopped at {t[-1] * 1e9:.1f} ns, see esd.log")
        pin = raw.real("v(ant)")
        current = (raw.real("v(hbm_l)") - pin) / HBM_OHMS
        mim, mim_pair = worst(raw, mims, names)
        gate, gate_pair = worst(raw, gates, names)
        body, body_pair = worst(raw, bodies, names)
        pin_peak = float(np.max(np.abs(pin)))
        say(f"{'+' if polarity > 0 else '-'}2 kV, supplies {'up, TX mode' if powered else 'unpowered'}: "
            f"peak current {np.max(np.abs(current)):.3f} A, pin {pin_peak:.2f} V, MIM {mim:.2f} V "
            f"({' to '.join(mim_pair)}), gate to source or drain {gate:.2f} V ({' to '.join(gate_pair)}), "
            f"gate to body {body:.2f} V ({' to '.join(body_pair)}), {above(raw, gate_pair, names):.1f} ns "
            f"of the worst gate above {GATE_RATING:g} V")
        figures["mim_v"] = max(figures["mim_v"], mim)
        figures["gate_v"] = max(figures["gate_v"], gate)
        figures["pin_v"] = max(figures["pin_v"], pin_peak)
    return figures


def main(argv):
    if argv:
        print("usage: python -m wanswitch.esd", file=sys.stderr)
        return 2
    errors = (BenchError, DeckError, RawError, OSError, ValueError)
    return report(FIGURES, signoff_run("wanswitch.esd", run, errors))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
