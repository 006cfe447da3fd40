"""model command bench: the behavioural model built from block runs at one corner, against the transistors.

Run by signoff as `python -m wanswitch.modelbench` in the project's root, with SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_CORNER set. `python -m wanswitch.modelbench --table RUNS OUT`
collects the band sweeps and parameters of a `signoff sim` of every corner into OUT.
"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np
import skrf

from . import model
from .decks import NUMBER, say, top_subckt
from .p1db import available_peak
from .raw import RawError, read
from .tones import FitError, fit

FIGURES = ("il_err_db", "iip3_dbm")
TOP = Path("build/netlist/wanswitch_analog.spice")
WHOLE = Path("benches/model_sp.sp")
CORE = Path("benches/model_core.sp")
TONE = Path("benches/model_tone.sp")

LOW_FREQUENCY = 10e6
INDUCTOR_PORT = "l_port"

# tone levels in dBm available at TX, the first one the small-signal reference; only levels
# whose RF nodes stay above ONSET_VOLTS enter the fit of a3/a1, since below that the drain and
# source junctions to the grounded body start to clamp and the compression is no longer cubic
LEVELS = (0, 4, 6, 8, 10)
ONSET_VOLTS = 0.0
FIT_MINIMUM = 3
TONE_STEP = "5p"
FIRST_NS, RAMP_FIRST_NS = 6.0, 1.0
STEP_NS, RAMP_NS = 3.5, 0.5
FIT_CYCLES = 4
TONE_NODES = ("ant_n", "xcore.tx_n", "xcore.tx_se_mid")

class BenchError(Exception):
    """A simulation that failed or a result that could not be read."""


def supplies(header):
    found = {}
    for name in ("vdd", "vdd12"):
        match = re.search(rf"(?im)^\.param\s+{name}\s*=\s*({NUMBER})\s*$", header)
        if not match:
            raise BenchError(f"the header sets no .param {name}")
        found[name] = float(match[1])
    return found


def core_nets(netlist):
    match = re.search(r"(?ims)^\.subckt\s+sw_core\b(.*?)^\.ends\b", netlist)
    if not match:
        raise BenchError("the netlist holds no sw_core")
    words = set(re.findall(r"[\w\[\]]+", match[1].lower()))
    missing = [node for node in model.NODES if node not in words]
    if missing:
        raise BenchError(f"sw_core has no net {', '.join(missing)}, which the model bench probes")


def port_names():
    names = []
    for node in model.NODES + (INDUCTOR_PORT,):
        names.append(node if node in model.PORTS or node in ("ant_n", INDUCTOR_PORT) else f"xcore.{node}")
    return names


def port_lines(vb):
    return "\n".join(f"vport{number} {name} 0 dc {0 if node in model.PORTS + (INDUCTOR_PORT,) else vb:.6g} ac 0"
                     for number, (node, name) in enumerate(zip(model.NODES + (INDUCTOR_PORT,), port_names()), start=1))


def admittance_analyses(vdd):
    """ac runs for every mode, frequency and driven node, unrolled because ngspice reads
    $name.raw in a loop as a variable called name.raw."""
    count = len(model.NODES) + 1
    currents = " ".join(f"i(vport{number})" for number in range(1, count + 1))
    lines = []
    for mode in model.ARMS:
        if mode == "rx":
            lines += [f"alter vg_tx_se dc=0", f"alter vg_tx_sh dc={vdd:g}", f"alter vg_rx_se dc={vdd:g}",
                      "alter vg_rx_sh dc=0"]
        for number in range(1, count + 1):
            lines.append(f"alter vport{number} acmag=1")
            for suffix, frequency in (("_low", LOW_FREQUENCY), ("", model.CENTRE)):
                lines += [f"ac lin 1 {frequency:g} {frequency:g}",
                          f"write core_{mode}{suffix}_{number}.raw {currents}"]
            lines.append(f"alter vport{number} acmag=0")
    return "\n".join(lines)


def admittance_matrix(folder, mode, suffix):
    """Nodal admittance from the short-circuit currents, the column of each driven node."""
    count = len(model.NODES) + 1
    matrix = np.empty((count, count), dtype=complex)
    for column in range(count):
        raw = read(Path(folder) / f"core_{mode}{suffix}_{column + 1}.raw")
        for row in range(count):
            matrix[row, column] = -raw.vector(f"i(vport{row + 1})")[0]
    return matrix


class Bench:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.supplies = supplies(self.header.read_text())
        core_nets(self.netlist.read_text())
        (self.folder / "top.spice").write_text(top_subckt(TOP.read_text()))

    def simulate(self, name, template, **fields):
        deck = Template(template.read_text()).substitute(header=self.header, netlist=self.netlist, **fields)
        (self.folder / f"{name}.sp").write_text(deck)
        with open(self.folder / f"{name}.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=log,
                                  stderr=subprocess.STDOUT)
        if done.returncode != 0:
            raise BenchError(f"ngspice failed on {name}.sp (exit {done.returncode}), see {name}.log")
        return (self.folder / f"{name}.log").read_text()

    def whole(self):
        """vb and the transistors' S-parameters at the centre in each mode."""
        log = self.simulate("whole", WHOLE, vdd12=f"{self.supplies['vdd12']:g}")
        match = re.search(rf"(?m)^v\(xana\.vb\)\s*=\s*({NUMBER})\s*$", log)
        if not match:
            raise BenchError("whole.log prints no v(xana.vb)")
        networks = {mode: sparameters(self.folder / f"whole_{mode}.raw", 3) for mode in model.ARMS}
        return float(match[1]), networks

    def core(self, vb):
        """Nodal admittance of the core's nodes, low and at the centre, and ant_l's impedance at the centre, in each mode."""
        self.simulate("core", CORE, vb=f"{vb:.6g}", vdd=f"{self.supplies['vdd']:g}", ports=port_lines(vb),
                      analyses=admittance_analyses(self.supplies["vdd"]))
        found = {}
        size = len(model.NODES)
        for mode in model.ARMS:
            low = admittance_matrix(self.folder, mode, "_low")
            centre = admittance_matrix(self.folder, mode, "")
            coupling = np.max(np.abs(centre[size, :size]))
            if coupling > 1e-9:
                raise BenchError(f"ant_l's port couples to the core ({coupling:.3g} S), so a port is misplaced")
            found[mode] = (low[:size, :size], centre[:size, :size], 1 / centre[size, size])
        return found

    def tone(self, vb):
        """Complex gain TX to ANT, and the lowest RF node, at each level of a stepped tone in TX mode."""
        points, edges, edge = ["0 0"], [], 0.0
        for index, level in enumerate(LEVELS):
            peak = available_peak(level, model.Z0)
            rise, length = (RAMP_FIRST_NS, FIRST_NS) if index == 0 else (RAMP_NS, STEP_NS)
            points += [f"{edge + rise:g}n {peak:.6f}", f"{edge + length:g}n {peak:.6f}"]
            edge += length
            edges.append(edge * 1e-9)
        self.simulate("tone", TONE, vb=f"{vb:.6g}", vdd=f"{self.supplies['vdd']:g}", envelope=" ".join(points),
                      step=TONE_STEP, stop=f"{edge:g}n")
        raw = read(self.folder / "tone.raw")
        t = raw.real("time")
        if t[-1] < edges[-1] * (1 - 1e-6):
            raise BenchError(f"tone stopped at {t[-1] * 1e9:.3f} ns of {edge:g} ns, see tone.log")
        steps = []
        for level, stop in zip(LEVELS, edges):
            start = stop - FIT_CYCLES / model.CENTRE
            _, amplitudes, _ = fit(t, raw.real("v(ant)"), [model.CENTRE, 2 * model.CENTRE, 3 * model.CENTRE],
                                   start, stop)
            inside = (t >= start) & (t <= stop)
            lowest = min(float(raw.real(f"v({node})")[inside].min()) for node in TONE_NODES)
            incident = available_peak(level, model.Z0) / 2
            steps.append({"level": level, "amplitude": incident, "gain": amplitudes[model.CENTRE] / incident,
                          "lowest": lowest})
        return steps


def sparameters(path, size):
    raw = read(path)
    frequency = raw.real("frequency")
    s = np.empty((frequency.size, size, size), dtype=complex)
    for row in range(size):
        for column in range(size):
            s[:, row, column] = raw.vector(f"s_{row + 1}_{column + 1}")
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=model.Z0)


def transistor_loss(net, mode):
    on, off = model.PORTS.index(mode), model.PORTS.index("rx" if mode == "tx" else "tx")
    through, leak = abs(net.s[0, on, 0]), abs(net.s[0, off, 0])
    if through <= leak:
        raise BenchError(f"{mode} mode: the off throw passes at least as much as the on throw")
    return float(-20 * np.log10(through))


def cubic_fit(steps):
    """a3/a1 over the levels below the clamping onset, and the levels it used."""
    used = [step for step in steps if step["lowest"] > ONSET_VOLTS]
    if len(used) < FIT_MINIMUM or used[0] is not steps[0]:
        raise BenchError(f"only {len(used)} levels stay above {ONSET_VOLTS:g} V, too few for a3/a1")
    if any(step not in used for step in steps[:len(used)]):
        raise BenchError("a level clamps below a level that does not")
    ratio, _ = model.cubic_ratio([step["amplitude"] for step in used], [step["gain"] for step in used])
    return ratio, used


def run(folder, header, netlist):
    bench = Bench(folder, header, netlist)
    vb, whole = bench.whole()
    say(f"whole circuit: vb {vb:.4f} V")
    blocks = bench.core(vb)

    record = {"vb": vb, "modes": {}}
    errors = []
    for mode in model.ARMS:
        low, centre, inductor = blocks[mode]
        parameters = model.extract(mode, low, centre, LOW_FREQUENCY, inductor)
        sweep = model.switch_network(parameters, model.band())
        sweep.write_touchstone(str(Path(folder) / f"model_{mode}"))
        wide = model.switch_network(parameters, model.band(2.3e9, 2.6e9, 61))
        wide.write_touchstone(str(Path(folder) / f"model_{mode}_wide"))
        loss = model.insertion_loss_db(sweep, mode)
        bare = model.insertion_loss_db(model.switch_network(parameters, [model.CENTRE], junctions=False), mode)
        spice = transistor_loss(whole[mode], mode)
        errors.append(abs(loss - spice))
        summary = parameters.summary()
        record["modes"][mode] = {
            "il_model_db": loss, "il_without_junctions_db": bare, "il_transistors_db": spice, **summary,
            "blocks": parameters.blocks, "inductor": list(parameters.inductor),
            "shunts": {node: list(value) for node, value in parameters.shunts.items()},
            "resistances": {f"{a}-{b}": value for (a, b), value in parameters.resistances.items()},
            "capacitances": {f"{a}-{b}": value for (a, b), value in parameters.capacitances.items()},
        }
        junction = parameters.shunts[f"{mode}_n"]
        say(f"{mode} mode: series Ron {summary['ron_series']:.3f} ohm, off series stack "
            f"{summary['coff_series'] * 1e15:.1f} fF, on shunt Ron {summary['ron_shunt']:.2f} ohm, off shunt stack "
            f"{summary['coff_shunt'] * 1e15:.1f} fF, {mode}_n junction {junction[1] * 1e15:.0f} fF through "
            f"{junction[0]:.1f} ohm, ant_n junction {parameters.shunts['ant_n'][1] * 1e15:.0f} fF through "
            f"{parameters.shunts['ant_n'][0]:.1f} ohm, ant_l {parameters.inductor[1] * 1e9:.3f} nH with "
            f"{parameters.inductor[0]:.2f} ohm")
        say(f"{mode} mode at 2.441 GHz: IL model {loss:.3f} dB, without the junction admittances {bare:.3f} dB, "
            f"transistors {spice:.3f} dB")

    steps = bench.tone(vb)
    for step in steps:
        say(f"tone {step['level']:+d} dBm: gain {20 * np.log10(abs(step['gain'])):.4f} dB, phase "
            f"{np.degrees(np.angle(step['gain'])):.3f} deg, lowest RF node {step['lowest']:.3f} V")
    ratio, used = cubic_fit(steps)
    levels = ", ".join(f"{step['level']:+d}" for step in used)
    say(f"a3/a1 fitted at {levels} dBm, every RF node above {ONSET_VOLTS:g} V there, so below the clamping onset")
    say(f"a3/a1 {ratio.real:.4g} {ratio.imag:+.4g}j per V squared, P1dB from a3/a1 {model.p1db_dbm(ratio):.2f} dBm")
    record.update(ratio=[ratio.real, ratio.imag], fitted_levels=[step["level"] for step in used],
                  tone=[{**step, "gain": [step["gain"].real, step["gain"].imag]} for step in steps],
                  il_err_db=max(errors), iip3_dbm=model.iip3_dbm(ratio))
    (Path(folder) / "model.json").write_text(json.dumps(record, indent=1))
    return record


def table(runs, out):
    """Band sweeps and a table of every corner of a `signoff sim` of the model bench."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    corners = sorted(path for path in Path(runs).glob("spec/model/*") if (path / "model.json").is_file())
    if not corners:
        raise BenchError(f"{runs} holds no model run")
    lines = [f"{'corner':8} {'Ron':>6} {'Coff':>6} {'IL tx':>6} {'spice':>6} {'bare':>6} {'IL rx':>6} "
             f"{'spice':>6} {'err':>5} {'IIP3':>6}  a3/a1 levels dBm",
             f"{'':8} {'ohm':>6} {'fF':>6} {'dB':>6} {'dB':>6} {'dB':>6} {'dB':>6} {'dB':>6} {'dB':>5} {'dBm':>6}"]
    for path in corners:
        record = json.loads((path / "model.json").read_text())
        tx, rx = record["modes"]["tx"], record["modes"]["rx"]
        for mode in model.ARMS:
            shutil.copy(path / f"model_{mode}.s3p", out / f"model_{mode}_{path.name}.s3p")
        lines.append(f"{path.name:8} {tx['ron_series']:6.2f} {tx['coff_series'] * 1e15:6.1f} {tx['il_model_db']:6.3f} "
                     f"{tx['il_transistors_db']:6.3f} {tx['il_without_junctions_db']:6.3f} {rx['il_model_db']:6.3f} "
                     f"{rx['il_transistors_db']:6.3f} {record['il_err_db']:5.3f} {record['iip3_dbm']:6.2f}  "
                     f"{' '.join(str(level) for level in record['fitted_levels'])}")
    (out / "table.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def main(argv):
    if argv and argv[0] == "--table":
        if len(argv) != 3:
            print("usage: python -m wanswitch.modelbench --table RUNS OUT", file=sys.stderr)
            return 2
        try:
            table(argv[1], argv[2])
        except (BenchError, OSError, KeyError, ValueError) as error:
            print(f"wanswitch.modelbench: {error}", file=sys.stderr)
            return 1
        return 0
    if argv:
        print("usage: python -m wanswitch.modelbench [--table RUNS OUT]", file=sys.stderr)
        return 2
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"wanswitch.modelbench: {error.args[0]} is not set", file=sys.stderr)
        for name in FIGURES:
            print(f"{name} = failed")
        return 1
    try:
        record = run(folder, header, netlist)
    except (BenchError, model.ModelError, RawError, FitError, OSError, ValueError, np.linalg.LinAlgError) as error:
        print(f"wanswitch.modelbench: {error}", file=sys.stderr)
        for name in FIGURES:
            print(f"{name} = failed")
        return 1
    print(f"il_err_db = {record['il_err_db']:.6g}")
    print(f"iip3_dbm = {record['iip3_dbm']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
