"""make datasheet: doc/datasheet.rst and its plots from a sign-off run.

    python -m wanswitch.datasheet RUN

RUN is the folder of `signoff run signoff/wanswitch.toml` (build/signoff/wanswitch). The model's
sweeps come from the model bench's runs in it.
"""

import csv
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import settled, sparams  # noqa: E402
from .raw import RawError, read  # noqa: E402

LIMITS = Path("signoff/wanswitch.limits.toml")
OUTPUT = Path("doc/datasheet.rst")
PLOTS = {
    "sparams": Path("doc/datasheet_sparams.png"),
    "compression": Path("doc/datasheet_compression.png"),
    "wake": Path("doc/datasheet_wake.png"),
}
ESD_RUN = Path("build/esd")
STRESS_RUN = Path("build/stress")
LAYOUT = Path("doc/sw_core_layout.png")
COIL_LAYOUT = Path("doc/ant_l_layout.png")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_hot": "tab:green"}
MODES = ("tx", "rx")
VIEWS = {"schematic": "extracted core, other blocks schematic"}

PINS = (
    ("ANT", "inout", "RF, 50 ohm", "antenna"),
    ("TX", "input", "RF, 50 ohm", "from the power amplifier"),
    ("RX", "output", "RF, 50 ohm", "to the LNA"),
    ("PD", "input", "1.2 V", "power-down request, high = down"),
    ("MODE", "input", "1.2 V", "high = TX, low = RX"),
    ("CLK", "input", "1.2 V", "32 MHz clock"),
    ("RST_N", "input", "1.2 V", "asynchronous reset, active low"),
    ("READY", "output", "1.2 V", "high when the requested mode is applied"),
    ("VDD33", "supply", "3.0 to 3.6 V", "switch, drivers, bias, detector"),
    ("VDD12", "supply", "1.08 to 1.32 V", "sequencer, level-shifter inputs"),
    ("VSS", "ground", "", "substrate and return"),
)

STATES = (
    ("OFF", "0", "0", "0", "0", "0", "PD low"),
    ("PRECHARGE", "1", "1", "0", "0", "0", "64 cycles (2 us), then WAKE; PD high goes to OFF"),
    ("WAKE", "1", "0", "0", "0", "0", "ready_in high on 4 consecutive cycles, then ON; PD high goes to OFF; "
     "2048 cycles without it go to FAIL"),
    ("ON", "1", "0", "MODE", "not MODE", "after 16 cycles", "a change of MODE (to BREAK) or PD high (to DOWN)"),
    ("BREAK", "1", "0", "0", "0", "0", "16 cycles, then ON with the new MODE; PD high goes to DOWN"),
    ("DOWN", "1", "0", "0", "0", "0", "16 cycles, then OFF"),
    ("FAIL", "0", "0", "0", "0", "0", "PD high (to OFF) or RST_N low"),
)

NOT_COVERED = (
    "ESD protection of the TX and RX pins, which face DC blocks; their pads' protection and its "
    "capacitance are the integrator's. Charged-device strikes are not simulated on any pin.",
    "ant_l is simulated through a subcircuit fitted to an EM solve of its drawn polygons, whose "
    "conductor treatment was checked against one measured IHP coil. The coil itself has not been "
    "measured.",
    "Only the switch core and ant_l are drawn. The drivers, the bias, the detector and the "
    "sequencer are simulated from their schematics.",
    "Noise, harmonics, latch-up, electromigration and ageing are not characterised.",
    "The power-down current at ff_hot misses its 100 nA aim (a stretch row) because of the "
    "sequencer's cell leakage.",
)


class DatasheetError(Exception):
    pass


def table(header, rows):
    """A reStructuredText grid of plain cells, as list-table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines) + "\n"


def figure_number(value):
    return f"{value:.4g}"


def read_values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: run signoff run signoff/wanswitch.toml first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) < {"row", "where", "value", "unit", "netlist"}:
        raise DatasheetError(f"{path} lacks the columns row, where, value, unit, netlist")
    return rows


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f"at least {spec['min']:g}"
    return f"at most {spec['max']:g}"


def meets(spec, value):
    return spec.get("min", -np.inf) <= value <= spec.get("max", np.inf)


def characteristics(limits, values):
    """Every row at every place where it was judged, with its limit, view and status."""
    by_row = {}
    for row in values:
        by_row.setdefault(row["row"], []).append(row)
    rows = []
    for spec in limits["spec"]:
        found = by_row.get(spec["name"], [])
        seen = set()
        if not found:
            rows.append((spec["about"], limit_text(spec), spec.get("unit", ""), "", "not measured", "",
                         "open" + (", stretch" if spec.get("stretch") else "")))
            continue
        for row in found:
            if row["where"] in seen:
                continue
            seen.add(row["where"])
            value = float(row["value"])
            status = "met" if meets(spec, value) else "missed"
            if spec.get("stretch"):
                status += ", stretch"
            rows.append((spec["about"], limit_text(spec), spec.get("unit", ""), row["where"], figure_number(value),
                         view_name(spec, row["netlist"]), status))
    return rows


def view_name(spec, netlist):
    if spec["figure"].startswith(("model.", "logic.", "flow.")):
        return {"model": "model", "logic": "RTL", "flow": "routed netlist"}[spec["figure"].split(".")[0]]
    return VIEWS.get(netlist, netlist)


def wide_network(run, mode, corner):
    folder = run / "spec" / f"sp_{mode}" / corner
    try:
        return sparams.network(folder / f"sp_{mode}_wide.raw")
    except RawError as error:
        raise DatasheetError(str(error)) from error


def port_match(run):
    """Worst in-band S22 of the throw in use, per mode and corner, from the sp benches' band runs."""
    rows = []
    for mode in MODES:
        values = []
        for corner in CORNERS:
            path = run / "spec" / f"sp_{mode}" / corner / f"sp_{mode}.raw"
            try:
                figures = sparams.band_figures(sparams.network(path), mode)
            except (RawError, sparams.PortError) as error:
                raise DatasheetError(str(error)) from error
            values.append(f"{figures['s22_db']:.1f}")
        rows.append((f"{mode.upper()} in {mode.upper()} mode (dB)", *values))
    return rows


def model_network(run, mode, corner):
    import skrf

    path = run / "spec" / "model" / corner / f"model_{mode}_wide.s3p"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return skrf.Network(str(path))


def plot_sparams(run, output):
    figure, axes = plt.subplots(3, 2, figsize=(7.5, 7.0), dpi=80, sharex=True)
    for column, mode in enumerate(MODES):
        for corner in CORNERS:
            transistors = sparams.curves(wide_network(run, mode, corner), mode)
            frequency = wide_network(run, mode, corner).f / 1e9
            predicted_net = model_network(run, mode, corner)
            predicted = sparams.curves(predicted_net, mode)
            for row, name in enumerate(("il_db", "iso_db", "s11_db")):
                axes[row][column].plot(frequency, transistors[name], color=COLOURS[corner], linewidth=1.2,
                                       label=f"{corner}, extracted core")
                axes[row][column].plot(predicted_net.f / 1e9, predicted[name], color=COLOURS[corner],
                                       linewidth=1.0, linestyle="--", label=f"{corner}, model")
        axes[0][column].set_title(f"{mode.upper()} mode", fontsize=9)
    for column in range(2):
        axes[0][column].set_ylabel("insertion loss (dB)")
        axes[1][column].set_ylabel("isolation (dB)")
        axes[2][column].set_ylabel("antenna S11 (dB)")
        axes[2][column].set_xlabel("frequency (GHz)")
        for row in range(3):
            axes[row][column].axvspan(*(np.array(sparams.BAND) / 1e9), color="0.9")
            axes[row][column].grid(True, linewidth=0.4)
    axes[0][0].legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(output, metadata={"Software": "python -m wanswitch.datasheet"})
    plt.close(figure)


def plot_compression(run, output):
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=80)
    for corner in CORNERS:
        path = run / "spec" / "p1db" / corner / "settled.json"
        if not path.is_file():
            raise DatasheetError(f"{path} is missing")
        steps = json.loads(path.read_text())["settled"]
        axes.plot([step["level"] for step in steps], [step["level"] - step["pout"] for step in steps], ".-",
                  color=COLOURS[corner], label=corner, linewidth=1.0, markersize=4)
    axes.set_xlabel("available power at TX (dBm)")
    axes.set_ylabel("insertion loss TX to ANT (dB)")
    axes.set_title("settled bias at every level, 2.441 GHz, extracted core", fontsize=9)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, metadata={"Software": "python -m wanswitch.datasheet"})
    plt.close(figure)


def compression(run, values):
    """The printed P1dB at each corner, what it stands for, and the burst-start droop at the
    levels that the p1db bench reports, from the p1db runs."""
    printed = {row["where"]: float(row["value"]) for row in values if row["row"] == "p1db_tx"}
    rows = []
    for corner in CORNERS:
        path = run / "spec" / "p1db" / corner / "settled.json"
        if not path.is_file() or corner not in printed:
            raise DatasheetError(f"the p1db run at {corner} left no settled.json or no figure")
        record = json.loads(path.read_text())
        if "unsettled" not in record:
            raise DatasheetError(f"{path} holds no staircase, so the burst-start droop is unknown")
        value, beyond, steps = printed[corner], record.get("beyond"), record["settled"]
        small = steps[0]["level"] - steps[0]["pout"]
        reached = any(step["level"] - step["pout"] - small >= 1.0 for step in steps)
        if reached:
            meaning = (f"settled 1 dB compression point, interpolated between settled levels and given "
                       f"to {settled.RESOLUTION_DB:g} dB below")
        elif record.get("unsettled_above") is not None:
            meaning = (f"{record['unsettled_above']:+d} dBm did not settle in the bench's runs and {value:+g} dBm "
                       f"compresses by less than 1 dB, so the value is a lower bound of the 1 dB point")
        elif beyond is not None:
            meaning = (f"the bias runs away at {beyond:+d} dBm with more than 1 dB of compression, so the "
                       f"settled 1 dB point lies between {value:+g} and {beyond:+d} dBm and the lower end is given")
        else:
            meaning = (f"no 1 dB compression up to {value:+g} dBm, the end of the sweep, so the value is "
                       f"the sweep's ceiling")
        droop = settled.burst_start(steps, record["unsettled"])
        rows.append((corner, f"{value:+g}", meaning,
                     *("not settled" if droop[level] is None else f"{droop[level]:.3f}"
                       for level in settled.BURST_LEVELS)))
    return rows


ESD_FIGURES = ("pin_v", "mim_v", "gate_v")


def printed_figures(path, names):
    """The figures that a command bench printed in its command.log, every one of names."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    found = dict(re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", path.read_text()))
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path} prints no {', '.join(missing)}")
    return {name: float(found[name]) for name in names}


def esd(run):
    """Worst voltages of the esd bench at each corner, from each run's printed figures in the
    folder of make esd."""
    rows = []
    for corner in CORNERS:
        found = printed_figures(run / "spec" / "esd" / corner / "command.log", ESD_FIGURES)
        rows.append((corner, *(f"{found[name]:.2f}" for name in ESD_FIGURES)))
    return rows


STRESS_FIGURES = ("burst_vg_max_v", "mismatch_vg_max_v", "mismatch_vds_max_v", "mismatch_survive_dbm")
SETTLED_STRESS = ("vg_max_v", "vds_max_v")


def stress(run, stress_run):
    """Worst device voltages at +16 dBm at each corner: settled into 50 ohm from the p1db runs of
    the sign-off run, and at the start of a burst into 50 ohm and a 3:1 mismatch from the stress
    runs of make stress-all."""
    rows = []
    for corner in CORNERS:
        settled_figures = printed_figures(run / "spec" / "p1db" / corner / "command.log", SETTLED_STRESS)
        burst = printed_figures(stress_run / "spec" / "stress" / corner / "command.log", STRESS_FIGURES)
        rows.append((corner, *(f"{settled_figures[name]:.2f}" for name in SETTLED_STRESS),
                     *(f"{burst[name]:.2f}" for name in STRESS_FIGURES[:3]),
                     f"{burst['mismatch_survive_dbm']:+g}"))
    return rows


def plot_wake(run, output):
    from .post import system

    folder = run / "spec" / "system" / "tt"
    try:
        record = read(folder / "system.raw")
        t = record.axis()
        bursts = system.bursts(t, record)
        signals = {name: record.real(f"v({name})") for name in ("pd", "mode", "ready")}
        vb = record.real("v(xana.vb)")
    except (RawError, system.PostError) as error:
        raise DatasheetError(str(error)) from error
    supplies = {name: record.real(f"v({name})") for name in ("vdd33", "vdd12")}
    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(6.0, 5.4), dpi=80, sharex=True)
    for offset, name in enumerate(("pd", "mode", "ready")):
        upper.plot(t * 1e6, signals[name] / 1.2 + 1.5 * offset, linewidth=1.0)
        upper.text(7.35, 1.5 * offset + 0.3, name.upper(), fontsize=7)
    upper.set_yticks([])
    upper.set_title("system bench at tt: supply ramps, reset, PD release, TX, RX, power-down", fontsize=9)
    middle.plot(t * 1e6, supplies["vdd33"], linewidth=1.0, label="VDD33")
    middle.plot(t * 1e6, supplies["vdd12"], linewidth=1.0, label="VDD12")
    middle.plot(t * 1e6, vb, linewidth=1.0, label="vb")
    middle.set_ylabel("V")
    middle.legend(fontsize=7, ncol=3, loc="lower right")
    starts = np.array([burst.start for burst in bursts]) * 1e6
    lower.plot(starts, [burst.il_tx for burst in bursts], "o", label="TX to ANT")
    lower.plot(starts, [burst.il_rx for burst in bursts], "s", label="ANT to RX")
    lower.set_ylim(0, 50)
    lower.set_ylabel("loss in burst (dB)")
    lower.set_xlabel("time (us)")
    lower.legend(fontsize=7)
    for axes in (upper, middle, lower):
        axes.grid(True, linewidth=0.4)
    figure.tight_layout()
    figure.savefig(output, metadata={"Software": "python -m wanswitch.datasheet"})
    plt.close(figure)


def currents(run):
    """The current bench's shares, as its runs printed them."""
    found = {}
    for corner in CORNERS:
        path = run / "spec" / "current" / corner / "command.log"
        if not path.is_file():
            continue
        for line in path.read_text().splitlines():
            match = re.fullmatch(r"(\w+) = ([-+0-9.eE]+)", line.strip())
            if match:
                found[(corner, match[1])] = float(match[2])
    if not found:
        raise DatasheetError(f"no current bench output in {run / 'spec' / 'current'}")
    return found


def verdict(run):
    path = run / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return json.loads(path.read_text())["verdict"]


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown"


def write(run):
    # the commit is read before the plots are rewritten, which would mark the tree dirty
    source = commit()
    limits = tomllib.loads(LIMITS.read_text())
    values = read_values(run)
    plot_sparams(run, PLOTS["sparams"])
    plot_compression(run, PLOTS["compression"])
    plot_wake(run, PLOTS["wake"])
    shares = currents(run)
    match = port_match(run)
    compressed = compression(run, values)
    strikes = esd(ESD_RUN)
    handling = stress(run, STRESS_RUN)

    def share(corner, name):
        value = shares.get((corner, name))
        return "not simulated" if value is None else f"{value:.4g}"

    text = [
        "wanswitch datasheet",
        "===================",
        "",
        f".. generated by python -m wanswitch.datasheet (make datasheet) from the sign-off run in {run} "
        f"(verdict {verdict(run)}) at commit {source}; edit the generator, not this file",
        "",
        "wanswitch is the single-pole double-throw transmit/receive antenna switch of a 2.4 GHz "
        "wearable radio on IHP SG13G2, delivered as a hard macro. ANT is connected either to TX (the "
        "power amplifier) or to RX (the LNA). Every RF port is 50 ohm and DC-blocked inside the "
        "macro. The switch is built from sg13_hv_nmos stacks on the grounded substrate, biased at "
        "VDD33/3, with a shunt inductor at the antenna node. A sequencer clocked at 32 MHz holds "
        "both throws off until the bias has settled, applies the requested mode with a break "
        "before make, and powers the macro down on PD.",
        "",
        "Pins",
        "----",
        "",
        table(("pin", "direction", "level", "function"), PINS),
        "Operating conditions",
        "--------------------",
        "",
        table(("quantity", "minimum", "typical", "maximum"), (
            ("VDD33 (V)", "3.0", "3.3", "3.6"),
            ("VDD12 (V)", "1.08", "1.2", "1.32"),
            ("temperature (C)", "-20", "27", "85"),
            ("CLK (MHz)", "", "32", ""),
            ("band (GHz)", "2.400", "", "2.4835"),
        )),
        "VDD33 and VDD12 must both be within their ranges before PD falls. PD released while VDD33 "
        "is absent fails: the precharge has no effect, and the sequencer can reach FAIL before the "
        "detector reports ready.",
        "",
        "The characteristics below hold at the corners tt (3.3 V, 1.2 V, 27 C), ss_hot (3.0 V, "
        "1.08 V, 85 C), ss_cold (3.0 V, 1.08 V, -20 C) and ff_hot (3.6 V, 1.32 V, 85 C), with the "
        "slow and fast corners at worst and best passives. A place such as \"tt vdd=3.6\" is a run "
        "with VDD33 moved from the corner's value.",
        "",
        "Electrical characteristics",
        "--------------------------",
        "",
        table(("characteristic", "limit", "unit", "where", "value", "view", "status"),
              characteristics(limits, values)),
        "S-parameters",
        "------------",
        "",
        "Insertion loss, isolation to the off throw and antenna S11 from 2.3 to 2.6 GHz in both "
        "modes at every corner, from the sp benches on the extracted core (solid) and from the "
        "behavioural model (dashed). The shaded span is the band that the characteristics judge.",
        "",
        f".. image:: {PLOTS['sparams'].name}",
        "",
        "Port match",
        "----------",
        "",
        "Return loss at the port of the throw in use (TX in TX mode, RX in RX mode), worst in band, "
        "from the same sp runs. The specification sets no limit on it.",
        "",
        table(("S22", *CORNERS), match),
        "Compression",
        "-----------",
        "",
        "Loss from TX to ANT at 2.441 GHz against the available input power, each level in its "
        "settled bias state, up to the settled 1 dB point or +20 dBm. A sinking path holds the "
        "bias of the RF nodes once the rectified current lifts it. The droop is the settled loss "
        "less the loss at the start of a burst, which the bias reaches over about 30 us.",
        "",
        f".. image:: {PLOTS['compression'].name}",
        "",
        table(("corner", "P1dB (dBm)", "meaning",
               *(f"droop at {level:+d} dBm (dB)" for level in settled.BURST_LEVELS)), compressed),
        "Power handling",
        "--------------",
        "",
        "Worst voltage of any switch-core device at +16 dBm available at TX in TX mode: gate to drain "
        "or source, and drain to source. The settled case is the p1db bench's +16 dBm level into 50 ohm "
        "after the rectified current has lifted the bias. The burst and 3:1 cases start from the bias "
        "without the tone and leave that lift out (at ss_hot about 0.4 V of gate voltage into 50 ohm). "
        "The 3:1 mismatch is taken at reflection phases of 0, 90, 180 and 270 degrees, and the last "
        "column is the highest level, in 1 dB steps from +16 dBm, at which the worst phase keeps every "
        "gate within the process's 3.3 V. The HV NMOS drain-source breakdown is at least 5.3 V.",
        "",
        table(("corner", "settled 50 ohm gate (V)", "settled 50 ohm drain-source (V)", "burst 50 ohm gate (V)",
               "3:1 gate (V)", "3:1 drain-source (V)", "3:1 level within 3.3 V (dBm)"), handling),
        "ESD",
        "---",
        "",
        "ANT is DC-grounded through the macro: ant_l runs from the pin to VSS on the pin side of "
        "the DC block, and it is the pin's path for an ESD strike. The ANT pad must carry no diode "
        "clamps, because a junction to the substrate at the pin clamps the negative half-cycle of "
        "the RF signal near -0.6 V. The esd bench applies a 2 kV human-body strike (100 pF through "
        "1.5 kohm) of each polarity to ANT with the supplies unpowered and with them up in TX mode. "
        "The worst voltages over the four strikes are below, against the process ratings of 15 V "
        "(MIM breakdown, at least) and 3.3 V (HV NMOS gate voltage, at most, an operating rating; "
        "the process specification gives no rating for a pulse). doc/esd.rst gives how long the gates "
        "spend above 3.3 V.",
        "",
        table(("corner", "ANT pin (V)", "across a MIM (V)", "gate to source or drain (V)"), strikes),
        "Wake-up",
        "-------",
        "",
        "The system bench at tt with the sequencer acting: VDD12 first, both supplies down, VDD33 "
        "first, reset release, PD release at 1.5 us, a mode change to RX at 4.85 us and power-down "
        "at 6.4 us. The lower plot is the loss of each 10 ns tone burst.",
        "",
        f".. image:: {PLOTS['wake'].name}",
        "",
        "Supply current",
        "--------------",
        "",
        table(("state", "corner", "total", "VDD33", "VDD12 of the analog blocks", "sequencer"), (
            ("TX, READY high (uA)", "tt", share("tt", "active_ua"), share("tt", "on_vdd33_ua"),
             share("tt", "on_vdd12_ua"), share("tt", "on_seq_ua")),
            ("power-down, CLK running (nA)", "ff_hot", share("ff_hot", "pd_na"), share("ff_hot", "pd_vdd33_na"),
             share("ff_hot", "pd_vdd12_na"), share("ff_hot", "pd_seq_na")),
        )),
        "RX draws the same as TX. The wake-up, break and power-down states last a few microseconds "
        "and are not characterised. At tt the power-down figure is not given, because the current "
        "bench's time step does not resolve the sequencer's current at the clock edges, which is a "
        "large share of it there.",
        "",
        "Sequencer",
        "---------",
        "",
        table(("state", "bias_en", "pre", "tx_on", "rx_on", "READY", "leaves when"), STATES),
        "READY falls at once when MODE differs from the applied mode or PD is high. RST_N low "
        "forces OFF from any state.",
        "",
        "Layout",
        "------",
        "",
        "The switch core and ant_l as drawn from the kit's PCells (DRC clean, LVS matched).",
        "",
        f".. image:: {LAYOUT.name}",
        "",
        f".. image:: {COIL_LAYOUT.name}",
        "",
        "Not covered",
        "-----------",
        "",
        *[f"- {item}" for item in NOT_COVERED],
        "",
        "No PDF is built, because the machine has no LaTeX engine.",
        "",
    ]
    OUTPUT.write_text("\n".join(text))


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        write(Path(argv[0]))
    except (DatasheetError, OSError, KeyError, ValueError) as error:
        print(f"wanswitch.datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
