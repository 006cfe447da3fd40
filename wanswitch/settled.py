"""p1db command bench: input 1 dB compression with every level in its settled bias state.

Run by signoff as `python -m wanswitch.settled` in the project's root, with SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_DIR set. With --every-level it iterates the levels far below the
clamping onset too, which make p1db-validate uses to show how little they move.
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path
from string import Template

from . import p1db
from .decks import say
from .raw import RawError, read
from .tones import FitError, fit, power_dbm

FREQUENCY = 2.441e9
SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
# staircase levels: sparse far below the clamping onset, then every dB from ONSET_FROM - 1
LEVELS = (0, 4, 8) + tuple(range(10, 17))
# a 2 dB step reads the substrate current high, so the onset is looked for from here on
ONSET_FROM = 11
EVERY_LEVEL = tuple(range(0, 21))
# levels at or below it are settled every STRIDE dB; above it the sweep goes on as they compress
PLAN_TOP = 16
CEILING = 20
# settled levels are 2 dB apart up to PLAN_TOP and 1 dB apart above it, and the level between two
# that bracket the 1 dB point is added
STRIDE = 2
RESOLUTION_DB = 0.25
BURST_LEVELS = (12, 14, 16)
# level of the settled device voltages, into 50 ohm
STRESS_LEVEL = 16
STEP = "5p"

DECK = Path("benches/p1db.sp")
TOP = Path("build/netlist/wanswitch_analog.spice")
TOP_PORTS = "ant tx rx tx_on rx_on bias_en pre ready vdd33 vdd12 vss".split()
CORE_PINS = "ant ant_n tx rx g_tx_se g_tx_sh g_rx_se g_rx_sh vb vss sw_core".split()

# staircase from the bias network's own state; the first step starts the tone from rest
STAIR_NS = 3.5
STAIR_FIRST_NS = 6.0
STAIR_CYCLES = 4

# one level from a given state
RUN_NS = 6.0
RUN_CYCLES = 4
RAMP_NS = 1.0
LOAD = "rant ant 0 50"

# clusters of the bias network: the node that is set, and the probed nodes whose mean stands for
# the cluster
CLUSTERS = {
    "vb": ("vb", {"vb": 1.0}),
    "ant": ("ant_n", {"xcore.tx_n": 1 / 2, "ant_n": 1 / 2}),
    "tx_ret": ("xcore.tx_ret", {"xcore.tx_ret": 1.0}),
    "rx": ("xcore.rx_n", {"xcore.rx_n": 1.0}),
}
# clusters fed from a node of the antenna cluster through the drain-source resistors of an off stack
FED = {"tx_ret": "xcore.tx_n", "rx": "ant_n"}

# midpoints of the off stacks, held halfway between two probed nodes by their drain-source resistors
MIDPOINTS = {
    "tx_sh_mid": ("xcore.tx_sh_mid", ("xcore.tx_n", "xcore.tx_ret")),
    "rx_se_mid": ("xcore.rx_se_mid", ("ant_n", "xcore.rx_n")),
}

# gates behind their resistors, whose mean settles at the driver's level
GATES = {name: f"xcore.{name}" for name in
         ("tx_gse1", "tx_gse2", "tx_gsh1", "tx_gsh2", "rx_gse1", "rx_gse2", "rx_gsh1", "rx_gsh2")}

SET = {**{key: node for key, (node, _) in CLUSTERS.items()},
       **{key: node for key, (node, _) in MIDPOINTS.items()}, **GATES}
PROBES = tuple(dict.fromkeys([node for _, probes in CLUSTERS.values() for node in probes]
                             + [node for node, _ in MIDPOINTS.values()] + list(GATES.values())))

# levels are iterated from three below the first whose junctions clamp in the staircase, or
# below the ceiling where none does
CLAMPING_AMPS = 1e-6
BELOW_ONSET = 3

# iteration: the bias may stay this far from settled where it moves the loss by LOSS_DB
LOSS_DB = 0.02
# above PLAN_TOP the levels only place the 1 dB point, to a quarter dB
LOSS_ABOVE_DB = 0.04
SENSITIVITY_DB_PER_VOLT = 2.0
TOLERANCE_VOLTS = (4e-3, 15e-3)
NODE_VOLTS = (6e-3, 12e-3)
# above PLAN_TOP the gates of the on devices move by tens of mV under the tone, and the levels
# there only place the 1 dB point
NODE_ABOVE_VOLTS = (20e-3, 25e-3)
JUNCTION_VOLTS = 0.035
MAX_RUNS = 8
# above PLAN_TOP as many: at ff_hot +20 dBm brackets its current in four runs from the floor of
# the level below and settles in the eighth (doc/failures/p1db_levels_above_16.rst)
MAX_RUNS_ABOVE = 8
GROWTH = 10 ** 0.1
MAX_GROWTH = 10 ** 0.45

# step of the second operating point that gives the network's local response
SLOPE_AMPS = 0.1e-6
SLOPE_SHARE = 0.05


class BenchError(Exception):
    """A simulation that failed or a state that did not settle."""


class Unsettled(BenchError):
    """A level that did not settle in MAX_RUNS runs."""


class Runaway(BenchError):
    """A level whose junctions rectify more than any tried injection, with the loss already
    past the 1 dB point."""


def runaway(trials, reference_loss, drop_db=1.0):
    """True where the trials of one level show the bias running away beyond drop_db.

    Each trial is (injection, rectified, loss). Once the nodes are lifted far enough that the
    on devices lose gate drive, the loss and the swing on the inner nodes rise together, so the
    rectified current grows faster than the injection that stands for it. When every trial
    rectifies more than it injects and the loss rises with the injection up to drop_db past the
    reference, the settled state lies beyond the last trial and compresses more than that.
    """
    if len(trials) < 2:
        return False
    injections = [trial[0] for trial in trials]
    losses = [trial[2] for trial in trials]
    if any(b <= a for a, b in zip(injections, injections[1:])):
        return False
    if any(b <= a for a, b in zip(losses, losses[1:])):
        return False
    return all(rectified > injection for injection, rectified, _ in trials) and \
        losses[-1] >= reference_loss + drop_db


def flat_top(text):
    """The body of wanswitch_analog as top-level lines, the core's substrate on its own node."""
    match = re.search(r"(?ims)^\.subckt\s+wanswitch_analog\s+([^\n]*)\n(.*?)^\.ends\b", text)
    if not match:
        raise BenchError(f"{TOP} holds no wanswitch_analog")
    ports = match[1].split()
    if ports != TOP_PORTS:
        raise BenchError(f"wanswitch_analog has ports {' '.join(ports)}, expected {' '.join(TOP_PORTS)}")
    lines, cores = [], 0
    for line in match[2].splitlines():
        words = line.split()
        if words and words[0].lower() == "xcore":
            if words[1:] != CORE_PINS:
                raise BenchError(f"unexpected core instance: {line}")
            words[-2] = "core_vss"
            line = " ".join(words)
            cores += 1
        lines.append(line)
    if cores != 1:
        raise BenchError("wanswitch_analog must hold exactly one xcore")
    return "\n".join(lines) + "\n"


def missing_nets(text, probes=PROBES):
    """Inner nets of sw_core that the bench sets or probes and the core's netlist lacks."""
    match = re.search(r"(?ims)^\.subckt\s+sw_core\b(.*?)^\.ends\b", text)
    if not match:
        return ["sw_core"]
    words = set(re.findall(r"[\w\[\]]+", match[1].lower()))
    inner = [node.split(".", 1)[1] for node in probes if node.startswith("xcore.")]
    return [net for net in inner if net not in words]


class Bench:
    def __init__(self, folder, header, netlist, probes=PROBES):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        missing = missing_nets(self.netlist.read_text(), probes)
        if missing:
            raise BenchError(f"the core in {self.netlist} has no net {', '.join(missing)}, which the bench sets")
        self.template = Template(DECK.read_text())
        (self.folder / "top.spice").write_text(flat_top(TOP.read_text()))
        self.runs = 0
        self.operating_points = 0
        self.points = {}
        self.nodeset = None
        self.nanoseconds = 0.0

    def simulate(self, name, envelope, stop_ns, initial="", analyses=(), load=LOAD):
        """One ngspice run: the analyses, then a transient to stop_ns. Without stop_ns the analyses
        run alone, and one of them writes NAME.raw."""
        steps = list(analyses)
        if stop_ns is not None:
            steps += [f"tran {STEP} {stop_ns:g}n 0 {STEP}", f"write {name}.raw"]
        deck = self.template.substitute(
            header=self.header, netlist=self.netlist, envelope=envelope, initial=initial, load=load,
            analyses="\n".join(steps))
        (self.folder / f"{name}.sp").write_text(deck)
        with open(self.folder / f"{name}.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=log,
                                  stderr=subprocess.STDOUT)
        self.runs += 1
        self.nanoseconds += stop_ns or 0.0
        if done.returncode != 0:
            raise BenchError(f"ngspice failed on {name}.sp (exit {done.returncode}), see {name}.log")
        try:
            raw = read(self.folder / f"{name}.raw")
            if stop_ns is None:
                return raw
            t = raw.real("time")
        except RawError as error:
            raise BenchError(str(error)) from error
        if t[-1] < stop_ns * 1e-9 * (1 - 1e-6):
            raise BenchError(f"{name} stopped at {t[-1] * 1e9:.3f} ns of {stop_ns:g} ns, see {name}.log")
        return raw

    def operating(self, injection):
        """Slow nodes without the tone, with injection flowing into the antenna node, and their
        local response per ampere.

        The bias network holds a sinking path that conducts only above vb's settled value, so it
        is not linear: the state comes from an operating point with the current in place, and the
        response from a second one a little above it.
        """
        if injection in self.points:
            return self.points[injection]
        step = max(SLOPE_AMPS, SLOPE_SHARE * abs(injection))
        name = f"op{self.operating_points:02d}"
        self.operating_points += 1
        nodes = " ".join(dict.fromkeys(f"v({node})" for node in SET.values()))
        analyses = [f"alter iinj dc={injection:.6e}", "op", f"write {name}.raw {nodes}",
                    f"alter iinj dc={injection + step:.6e}", "op", f"write {name}b.raw {nodes}"]
        if self.nodeset is None:
            analyses[1:1] = ["save all", "op", f"print all > {name}.txt"]
        self.simulate(name, "0 0 1n 0", None, initial=self.nodeset or "", analyses=analyses)
        if self.nodeset is None:
            # later operating points start from this one, which saves most of their iterations
            from .stress import nodeset

            self.nodeset = nodeset((self.folder / f"{name}.txt").read_text())
        points = []
        for part in ("", "b"):
            raw = read(self.folder / f"{name}{part}.raw")
            points.append({key: float(raw.real(f"v({node})")[0]) for key, node in SET.items()})
        state = points[0]
        per_amp = {key: (points[1][key] - state[key]) / step for key in SET}
        self.points[injection] = state, per_amp
        return state, per_amp


def slow_state(values):
    """Each key of SET from the values of the probed nodes."""
    state = {key: sum(weight * values[node] for node, weight in probes.items())
             for key, (_, probes) in CLUSTERS.items()}
    state.update({key: values[node] for key, (node, _) in MIDPOINTS.items()})
    state.update({key: values[node] for key, node in GATES.items()})
    return state


def initial_conditions(start):
    return ".ic " + " ".join(f"v({SET[key]})={start[key]:.6f}" for key in SET)


def measure(raw, level, cycles):
    """Loss, rectified current and slow-node means over the last whole cycles of a run."""
    t = raw.real("time")
    start, stop = p1db.last_cycles(t, FREQUENCY, cycles)
    _, amplitudes, _ = fit(t, raw.real("v(ant)"), [FREQUENCY, 2 * FREQUENCY, 3 * FREQUENCY], start, stop)
    means = {node: p1db.mean(t, raw.real(f"v({node})"), start, stop) for node in PROBES}
    inside = (t >= start) & (t <= stop)
    return {
        "level": level,
        "pout": power_dbm(amplitudes[FREQUENCY], LOAD_OHMS),
        "rectified": -p1db.mean(t, raw.real("i(vbody)"), start, stop),
        "means": means,
        "state": slow_state(means),
        "lowest": float(min(raw.real("v(xcore.tx_n)")[inside].min(), raw.real("v(ant_n)")[inside].min())),
    }


def targets(state, per_amp, found):
    """Mean of every slow node in the settled state that an operating point stands for.

    state is the operating point with the injection in place, and per_amp the network's local
    response to more of it. The clusters and the gates take their operating point. The tone
    spreads the means inside the antenna cluster (tx_n sits above ant_n), and each return fed
    from it through an off stack follows the node that feeds it, by the share of the antenna
    cluster's rise that the bias network gives the return. Each midpoint sits halfway between
    its neighbours. The means inside the antenna cluster are taken from the last run, moved with
    the cluster.
    """
    wanted = {key: state[key] for key in CLUSTERS}
    wanted.update({key: state[key] for key in GATES})
    means = {node: found["means"][node] + wanted["ant"] - found["state"]["ant"] for node in ("xcore.tx_n", "ant_n")}
    for key, node in FED.items():
        share = (per_amp[key] - per_amp["vb"]) / (per_amp["ant"] - per_amp["vb"])
        wanted[key] = wanted["vb"] + share * (means[node] - wanted["vb"])
        means[CLUSTERS[key][0]] = wanted[key]
    for key, (_, ends) in MIDPOINTS.items():
        wanted[key] = 0.5 * sum(means[node] for node in ends)
    return wanted


class _Slice:
    """A raw file cut at a time, so that a step's last cycles are the slice's last cycles."""

    def __init__(self, raw, keep):
        self.raw, self.keep = raw, keep

    def real(self, name):
        return self.raw.real(name)[self.keep]


def staircase(bench, levels=LEVELS):
    """Every level from the unloaded bias state, in one run."""
    points, edges, edge = ["0 0"], [], 0.0
    for index, level in enumerate(levels):
        peak = p1db.available_peak(level, SOURCE_OHMS)
        rise, length = (RAMP_NS, STAIR_FIRST_NS) if index == 0 else (0.1, STAIR_NS)
        points += [f"{edge + rise:g}n {peak:.6f}", f"{edge + length:g}n {peak:.6f}"]
        edge += length
        edges.append(edge)
    raw = bench.simulate("staircase", " ".join(points), edge)
    t = raw.real("time")
    return [measure(_Slice(raw, t <= stop * 1e-9 * (1 + 1e-9)), level, STAIR_CYCLES)
            for level, stop in zip(levels, edges)]


def settle_level(bench, level, injection, shift, found, reference_loss, loss_db=LOSS_DB, runs_allowed=MAX_RUNS,
                 node_volts=NODE_VOLTS, floor=0.0):
    """Iterate one level until its slow nodes receive no net mean current.

    shift is the rise of each slow node's mean over its starting value that the tone brings,
    and found the run whose node means place the midpoints, both from the level below or the
    staircase at first. reference_loss is the small-signal loss, against which a level that
    runs away is recognised. floor is the injection that a level below settled at: at the same
    bias a stronger tone rectifies more, so no level settles below it.
    """
    trials, runs, history = [], [], []
    for attempt in range(runs_allowed):
        state, per_amp = bench.operating(injection)
        wanted = targets(state, per_amp, found)
        start = {key: wanted[key] - shift[key] for key in SET}
        initial = initial_conditions(start)
        envelope = f"0 0 {RAMP_NS:g}n {p1db.available_peak(level, SOURCE_OHMS):.6f}"
        found = measure(bench.simulate(f"level{level:02d}_{attempt}", envelope, RUN_NS, initial), level, RUN_CYCLES)
        moved = {key: found["state"][key] - start[key] for key in SET}
        worst = max(SET, key=lambda key: abs(found["state"][key] - wanted[key]))
        missed = abs(found["state"][worst] - wanted[worst])
        trials.append((injection, found["rectified"]))
        runs.append((found["means"]["vb"], level - found["pout"]))
        history.append((injection, found["rectified"], level - found["pout"]))
        following = p1db.next_injection(trials, per_amp["vb"], JUNCTION_VOLTS)
        if level > PLAN_TOP:
            # far above the onset a run that reads less rectified current than the level below
            # settled at started too high, and the next starts from that floor, not from zero
            following = max(following, floor)
        tolerance = p1db.bias_tolerance(runs, loss_db, SENSITIVITY_DB_PER_VOLT, TOLERANCE_VOLTS)
        node_tolerance = min(max(1.5 * tolerance, node_volts[0]), node_volts[1])
        # the network is stiff only once the sinking path conducts, so the bias error is read
        # between the two operating points and not from the local slope
        error_volts = abs(bench.operating(following)[0]["vb"] - state["vb"])
        found.update(injection=injection, start=start, attempt=attempt + 1,
                     error_volts=error_volts, missed_volts=missed)
        say(f"  {level:2d} dBm run {attempt + 1}: injected {injection * 1e6:7.3f} uA, rectified "
            f"{found['rectified'] * 1e6:7.3f} uA, loss {level - found['pout']:.3f} dB, vb {found['means']['vb']:.4f} V, "
            f"bias off by {found['error_volts'] * 1e3:.1f} mV of {tolerance * 1e3:.1f}, {worst} by {missed * 1e3:.1f} mV "
            f"of {node_tolerance * 1e3:.1f}")
        if found["error_volts"] < tolerance and missed < node_tolerance:
            return found, moved
        injection, shift = following, moved
    if runaway(history, reference_loss):
        raise Runaway(f"{level} dBm rectifies more than every injection tried, up to a loss "
                      f"{history[-1][2] - reference_loss:.2f} dB above the small-signal loss")
    raise Unsettled(f"{level} dBm did not settle in {runs_allowed} runs")


def plan(first, stride, top=PLAN_TOP):
    """Levels to settle up to PLAN_TOP: every stride dB down from it to first."""
    return list(range(top, first - 1, -stride))[::-1]


def next_level(level, ceiling=CEILING):
    """The level to settle after one at or above PLAN_TOP that is still short of 1 dB."""
    return None if level >= ceiling else level + 1


def first_guess(level, settled, step, per_amp):
    """Injection to start a level from.

    The last two settled levels give the current's growth per dB, which carries on to this
    level; one settled level grows by GROWTH per dB. Where the staircase clamps hard at this
    level, its rectified current sets a floor.
    """
    iterated = [found for found in settled if found["injection"] > 0]
    guess = 0.0
    if iterated:
        last = iterated[-1]
        growth = GROWTH
        if len(iterated) >= 2:
            before = iterated[-2]
            growth = (last["injection"] / before["injection"]) ** (1 / (last["level"] - before["level"]))
            growth = min(max(growth, GROWTH), MAX_GROWTH)
        guess = last["injection"] * growth ** (level - last["level"])
    if step is not None and step["rectified"] > CLAMPING_AMPS:
        guess = max(guess, p1db.next_injection([(0.0, step["rectified"])], per_amp["vb"], JUNCTION_VOLTS))
    return guess


def sweep(bench, every_level=False):
    origin, per_amp = bench.operating(0.0)
    say(f"bias network: vb {origin['vb']:.4f} V, {per_amp['vb'] / 1e3:.0f} kohm to vb and "
        f"{per_amp['ant'] / 1e3:.0f} kohm to the antenna node from an injection there, unloaded")
    unsettled = staircase(bench, EVERY_LEVEL if every_level else LEVELS)
    stepped = {step["level"]: step for step in unsettled}
    clamping = [step["level"] for step in unsettled if step["level"] >= ONSET_FROM and step["rectified"] > CLAMPING_AMPS]
    onset = clamping[0] if clamping else PLAN_TOP + 1
    first = 0 if every_level else max(onset - BELOW_ONSET, 0)
    stride = 1 if every_level else STRIDE
    settled = [dict(step, injection=0.0, attempt=0) for step in unsettled if step["level"] < first]
    reference_loss = unsettled[0]["level"] - unsettled[0]["pout"]
    shift, found, beyond, unsettled_above = None, None, None, None
    queue = plan(first, stride)
    while queue:
        level = queue.pop(0)
        step = stepped.get(level)
        if shift is None:
            found = step
            shift = {key: step["state"][key] - origin[key] for key in SET}
        elif step is not None and found["level"] in stepped:
            # the rise found at the last settled level, plus what the staircase adds between the two
            shift = {key: value + step["state"][key] - stepped[found["level"]]["state"][key]
                     for key, value in shift.items()}
        else:
            shift = {key: GROWTH ** (level - found["level"]) * value for key, value in shift.items()}
        below = settled[-1]["level"] if settled else None
        floor = max((done["injection"] for done in settled if done["level"] < level), default=0.0)
        try:
            result, shift = settle_level(bench, level, first_guess(level, settled, step, per_amp), shift, found,
                                         reference_loss, *((LOSS_DB, MAX_RUNS, NODE_VOLTS) if level <= PLAN_TOP
                                                           else (LOSS_ABOVE_DB, MAX_RUNS_ABOVE, NODE_ABOVE_VOLTS)),
                                         floor=floor)
        except Unsettled as error:
            if level <= PLAN_TOP:
                raise
            say(f"  {error}, so the sweep stops at the last settled level")
            unsettled_above = level
            break
        except Runaway as error:
            say(f"  {error}, so it compresses by more than 1 dB once settled")
            beyond = level
            if below is not None and level - below > 1:
                queue = [level - 1]
                continue
            break
        settled.append(result)
        found = result
        compression = result["level"] - result["pout"] - reference_loss
        if compression >= 1.0:
            if below is not None and level - below > 1 and beyond is None:
                queue = [level - 1]
                continue
            break
        if not queue and level >= PLAN_TOP and (below is None or level > below):
            following = next_level(level)
            queue = [] if following is None else [following]
    settled.sort(key=lambda found: found["level"])
    return {"origin": origin, "per_amp": per_amp, "settled": settled, "unsettled": unsettled, "beyond": beyond,
            "unsettled_above": unsettled_above}


def settled_stress(folder, record, level=STRESS_LEVEL):
    """Worst gate and drain-source voltages of every core device in the settled run at level, into
    50 ohm, over the last whole cycles of that run; None where the level did not settle."""
    from . import stress

    found = next((step for step in record["settled"] if step["level"] == level and step["attempt"]), None)
    if found is None:
        return None
    raw = read(Path(folder) / f"level{level:02d}_{found['attempt'] - 1}.raw")
    t = raw.real("time")
    start, stop = p1db.last_cycles(t, FREQUENCY, RUN_CYCLES)
    table = stress.device_stress(t, {net: raw.real(f"v({stress.probe(net)})") for net in stress.NETS}, start, stop)
    stress.show(f"50 ohm, {level:+d} dBm, settled", dict(found, table=table))
    return {"vg_max_v": stress.gate_worst(table), "vds_max_v": stress.drain_source_worst(table)}


def reported(point, reached, beyond, resolution=RESOLUTION_DB, unsettled_above=None):
    """The figure to print for the 1 dB point, and why that one.

    A point found between settled levels is printed to the resolution below it; where a level
    runs away first, the last settled level is the lower end of a bracket; where a level above
    PLAN_TOP did not settle, the last settled level is a lower bound; where none of these, the
    sweep's ceiling is printed as such.
    """
    if reached:
        printed = math.floor(point / resolution + 1e-9) * resolution
        return printed, (f"settled 1 dB point {point:+.3f} dBm, interpolated between settled levels, "
                         f"printed as {printed:+g} dBm to {resolution:g} dB below it")
    if beyond is not None:
        return point, (f"the settled 1 dB point lies between {point:+.0f} and {beyond:+d} dBm, "
                       f"so the lower end is printed")
    if unsettled_above is not None:
        return point, (f"{unsettled_above:+d} dBm did not settle and {point:+.0f} dBm compresses by less "
                       f"than 1 dB, so {point:+.0f} dBm is printed as a lower bound of the 1 dB point")
    return point, f"no 1 dB compression up to {point:+.0f} dBm available, so the ceiling is printed"


def burst_start(settled, unsettled, levels=BURST_LEVELS):
    """Settled loss less the loss at the start of a burst (the staircase's), at each level, or
    None where the sweep stopped below it."""
    stepped = {step["level"]: step["level"] - step["pout"] for step in unsettled}
    found = {step["level"]: step["level"] - step["pout"] for step in settled}
    return {level: found[level] - stepped[level] if level in found else None for level in levels}


def main(argv):
    if argv not in ([], ["--every-level"]):
        print("usage: python -m wanswitch.settled [--every-level]", file=sys.stderr)
        return 2
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"wanswitch.settled: {error.args[0]} is not set", file=sys.stderr)
        print("p1db_dbm = failed")
        return 1
    try:
        from .stress import PROBES as STACK_PROBES

        bench = Bench(folder, header, netlist, STACK_PROBES)
        record = sweep(bench, every_level=bool(argv))
        voltages = settled_stress(folder, record)
        settled, unsettled = record["settled"], record["unsettled"]
        point, reached = p1db.compression_point([step["level"] for step in settled],
                                                [step["pout"] for step in settled])
    except (BenchError, RawError, FitError, OSError, ValueError) as error:
        print(f"wanswitch.settled: {error}", file=sys.stderr)
        print("p1db_dbm = failed")
        return 1

    printed, why = reported(point, reached, record["beyond"], unsettled_above=record["unsettled_above"])
    stepped = {before["level"]: before["level"] - before["pout"] for before in unsettled}
    for step in settled:
        how = f"settled in {step['attempt']} runs" if step["attempt"] else "below the clamping onset"
        start = f"{stepped[step['level']]:.3f} dB stepped" if step["level"] in stepped else "above the staircase"
        say(f"{step['level']:2d} dBm: loss {step['level'] - step['pout']:.3f} dB settled, {start}, "
            f"rectified {step['rectified'] * 1e6:6.3f} uA, vb {step['means']['vb']:.4f} V, "
            f"lowest {step['lowest']:.3f} V, {how}")
    (Path(folder) / "settled.json").write_text(json.dumps(record, indent=1))
    say(f"{bench.runs} simulations, {bench.nanoseconds:.1f} ns in all")
    say(why)
    print(f"p1db_dbm = {printed:.6g}")
    if voltages is None:
        say(f"{STRESS_LEVEL:+d} dBm did not settle, so the device voltages there are not known")
        for name in ("vg_max_v", "vds_max_v"):
            print(f"{name} = failed")
    else:
        for name, value in voltages.items():
            print(f"{name} = {value:.6g}")
    for level, droop in burst_start(settled, unsettled).items():
        if droop is None:
            say(f"no settled state at {level} dBm, so its burst-start droop is not printed")
        else:
            print(f"droop_{level}_db = {droop:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
