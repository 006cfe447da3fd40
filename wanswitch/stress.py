"""stress command bench: worst gate and drain-source voltages of every sw_core device at the start
of a +16 dBm burst into TX, with ANT into 50 ohm and into a 3:1 mismatch at four phases. The
settled 50 ohm case is the p1db bench's.

Run by signoff as `python -m wanswitch.stress` in the project's root, with SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_DIR set.
"""

import cmath
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import esd, p1db, settled
from .decks import NUMBER, report, say, signoff_run
from .raw import RawError, read
from .tones import FitError

LEVEL_DBM = 16
GAMMA = 0.5
PHASES = (0, 90, 180, 270)
REFERENCE_OHMS = 50.0

# HV NMOS maximum gate voltage, SG13G2 process specification section 2.4
GATE_RATING = esd.GATE_RATING

# survival search at the worst phase, 1 dB a step below LEVEL_DBM
MAX_STEPS = 6

# the cycle right after the ramp carries the jump of the means, so it is left out
CYCLES = 3
STOP_NS = round(settled.RAMP_NS + (CYCLES + 1) / settled.FREQUENCY * 1e9, 3)

# stack devices as (drain, gate, source), the drain on the RF side as the schematic draws it
DEVICES = {
    "tx_se1": ("ant_n", "tx_gse1", "tx_se_mid"),
    "tx_se2": ("tx_se_mid", "tx_gse2", "tx_n"),
    "tx_sh1": ("tx_n", "tx_gsh1", "tx_sh_mid"),
    "tx_sh2": ("tx_sh_mid", "tx_gsh2", "tx_ret"),
    "rx_se1": ("ant_n", "rx_gse1", "rx_se_mid"),
    "rx_se2": ("rx_se_mid", "rx_gse2", "rx_n"),
    "rx_sh1": ("rx_n", "rx_gsh1", "rx_sh_mid"),
    "rx_sh2": ("rx_sh_mid", "rx_gsh2", "rx_ret"),
}
NETS = tuple(dict.fromkeys(net for nodes in DEVICES.values() for net in nodes))

FIGURES = ("burst_vg_max_v", "burst_vds_max_v", "mismatch_vg_max_v", "mismatch_vds_max_v", "mismatch_survive_dbm")


class BenchError(Exception):
    pass


def probe(net):
    """The deck's name of a core net: ant_n is a net of the flattened top, the rest sit in xcore."""
    return net if net == "ant_n" else f"xcore.{net}"


PROBES = tuple(dict.fromkeys(list(settled.PROBES) + [probe(net) for net in NETS]))


def load_impedance(phase_deg, gamma=GAMMA, reference=REFERENCE_OHMS):
    reflection = cmath.rect(gamma, math.radians(phase_deg))
    return reference * (1 + reflection) / (1 - reflection)


def load_deck(impedance, frequency=settled.FREQUENCY):
    """The ANT load as deck lines: a resistor, or a resistor in series with an L or a C."""
    resistance, reactance = impedance.real, impedance.imag
    if resistance <= 0:
        raise ValueError(f"a load of {impedance:.3f} ohm has no positive resistance")
    if abs(reactance) < 1e-6 * abs(impedance):
        return f"rant ant 0 {resistance:.6g}"
    omega = 2 * math.pi * frequency
    if reactance > 0:
        element = f"lant ant_load 0 {reactance / omega:.6g}"
    else:
        element = f"cant ant_load 0 {-1 / (omega * reactance):.6g}"
    return f"rant ant ant_load {resistance:.6g}\n{element}"


def describe(impedance):
    if abs(impedance.imag) < 1e-6 * abs(impedance):
        return f"{impedance.real:.1f} ohm"
    return f"{impedance.real:.1f}{'+' if impedance.imag > 0 else '-'}j{abs(impedance.imag):.1f} ohm"


def signed_worst(values):
    """The sample of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite samples to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def device_stress(t, voltages, start, stop):
    """Worst gate-drain, gate-source and drain-source voltage of each device over [start, stop].

    voltages maps each core net to its waveform on the time points t.
    """
    t = np.asarray(t, dtype=float)
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        raise ValueError(f"the window {start:g} to {stop:g} s holds fewer than two time points")
    table = {}
    for name, (drain, gate, source) in DEVICES.items():
        d, g, s = (np.asarray(voltages[net], dtype=float)[inside] for net in (drain, gate, source))
        table[name] = {"gd": signed_worst(g - d), "gs": signed_worst(g - s), "ds": signed_worst(d - s)}
    return table


def gate_worst(table):
    return max(max(abs(row["gd"]), abs(row["gs"])) for row in table.values())


def drain_source_worst(table):
    return max(abs(row["ds"]) for row in table.values())


def survival(evaluate, top=LEVEL_DBM, steps=MAX_STEPS, rating=GATE_RATING):
    """Highest level from top down, 1 dB a step and at most steps below it, whose worst gate
    voltage evaluate(level) keeps within rating; None where none does."""
    for level in range(top, top - steps - 1, -1):
        if evaluate(level) <= rating:
            return level
    return None


def check_devices(text):
    """Every device of the table must join its nets in the core's netlist."""
    try:
        _, _, pairs, _ = esd.core_devices(text)
    except esd.BenchError as error:
        raise BenchError(str(error)) from error
    missing = [name for name, (drain, gate, source) in DEVICES.items()
               if not {(gate, drain), (gate, source)} <= set(pairs)]
    if missing:
        raise BenchError(f"sw_core has no device joining the nets of {', '.join(missing)}")


class Case:
    def __init__(self, bench, tag, impedance, guess):
        self.bench, self.tag, self.impedance, self.guess = bench, tag, impedance, guess
        self.load = load_deck(impedance)

    def run(self, level, initial="", attempt=0, analyses=()):
        envelope = f"0 0 {settled.RAMP_NS:g}n {p1db.available_peak(level, settled.SOURCE_OHMS):.6f}"
        raw = self.bench.simulate(f"{self.tag}_{level:02d}_{attempt}", envelope, STOP_NS,
                                  f"{self.guess}\n{initial}", analyses, self.load)
        return measure(raw, level)


def measure(raw, level):
    t = raw.real("time")
    start, stop = p1db.last_cycles(t, settled.FREQUENCY, CYCLES)
    found = settled.measure(raw, level, CYCLES)
    found["table"] = device_stress(t, {net: raw.real(f"v({probe(net)})") for net in NETS}, start, stop)
    return found


def slow_nodes(raw):
    return settled.slow_state({node: float(raw.real(f"v({node})")[0]) for node in settled.PROBES})


def nodeset(text):
    """A .nodeset from ngspice's print of an operating point, without branch currents and the
    devices' internal nodes (both named with #)."""
    nodes = re.findall(rf"(?m)^([^\s#]+) = ({NUMBER})$", text)
    if not nodes:
        raise BenchError("the operating point holds no node voltage")
    return ".nodeset " + " ".join(f"v({name})={float(value):.6g}" for name, value in nodes)


def rest(bench):
    """The operating point without the tone: its slow nodes, and a .nodeset of it from which each
    later operating point converges in tens of iterations instead of hundreds."""
    probes = " ".join(f"v({node})" for node in settled.PROBES)
    raw = bench.simulate("rest", "0 0 1n 0", None,
                         analyses=["save all", "op", "print all > rest.txt", f"write rest.raw {probes}"])

    # printed rather than read from a raw file, which holds thousands of internal nodes
    return slow_nodes(raw), nodeset((bench.folder / "rest.txt").read_text())


def show(title, found):
    say(f"{title}: substrate current {found['rectified'] * 1e6:.3f} uA, antenna cluster "
        f"{found['state']['ant']:.3f} V, vb {found['state']['vb']:.3f} V")
    say(f"  {'device':8s} {'drain':10s} {'gate':8s} {'source':10s} {'gate-drain':>10s} {'gate-source':>11s} "
        f"{'drain-source':>12s}")
    for name, (drain, gate, source) in DEVICES.items():
        row = found["table"][name]
        say(f"  {name:8s} {drain:10s} {gate:8s} {source:10s} {row['gd']:10.3f} {row['gs']:11.3f} {row['ds']:12.3f}")


def fifty_ohm(bench, guess):
    """The 50 ohm case at the start of a burst, from the operating point without the tone. The
    settled case is the p1db bench's own +16 dBm run, which prints the same figures."""
    case = Case(bench, "fifty", complex(REFERENCE_OHMS), guess)
    found = case.run(LEVEL_DBM)
    show(f"50 ohm, +{LEVEL_DBM} dBm, from the operating point without the tone, loss "
         f"{LEVEL_DBM - found['pout']:.3f} dB", found)
    return found


def mismatch(bench, guess):
    gates, figures = {}, {"mismatch_vg_max_v": 0.0, "mismatch_vds_max_v": 0.0}
    for phase in PHASES:
        case = Case(bench, f"phase{phase:03d}", load_impedance(phase), guess)
        found = case.run(LEVEL_DBM)
        show(f"3:1 at {phase} degrees ({describe(case.impedance)}), +{LEVEL_DBM} dBm, from the operating point "
             f"without the tone", found)
        gates[phase] = (case, gate_worst(found["table"]))
        figures["mismatch_vg_max_v"] = max(figures["mismatch_vg_max_v"], gates[phase][1])
        figures["mismatch_vds_max_v"] = max(figures["mismatch_vds_max_v"], drain_source_worst(found["table"]))

    phase = max(PHASES, key=lambda key: gates[key][1])
    case, top = gates[phase]

    def evaluate(level):
        if level == LEVEL_DBM:
            return top
        gate = gate_worst(case.run(level)["table"])
        say(f"3:1 at {phase} degrees, {level:+d} dBm: worst gate voltage {gate:.3f} V")
        return gate

    level = survival(evaluate)
    if level is None:
        say(f"3:1 at {phase} degrees, the worst phase: the gate voltage exceeds {GATE_RATING:g} V at every "
            f"level down to {LEVEL_DBM - MAX_STEPS:+d} dBm")
    else:
        say(f"3:1 at {phase} degrees, the worst phase: within {GATE_RATING:g} V at {level:+d} dBm")
    figures["mismatch_survive_dbm"] = level
    return figures


def run(folder, header, netlist):
    check_devices(Path(netlist).read_text())
    bench = settled.Bench(folder, header, netlist, PROBES)

    _, guess = rest(bench)
    found = fifty_ohm(bench, guess)
    figures = {"burst_vg_max_v": gate_worst(found["table"]), "burst_vds_max_v": drain_source_worst(found["table"])}
    figures.update(mismatch(bench, guess))
    say(f"{bench.runs} simulations, {bench.nanoseconds:.1f} ns in all")
    return figures


def main(argv):
    if argv:
        print("usage: python -m wanswitch.stress", file=sys.stderr)
        return 2
    errors = (BenchError, settled.BenchError, RawError, FitError, OSError, ValueError)
    return report(FIGURES, signoff_run("wanswitch.stress", run, errors))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
