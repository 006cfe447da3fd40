"""Two-tone IIP3 of the transistors in TX mode, against the model's IIP3 from a3/a1.

Run as `python -m wanswitch.twotone MODEL_RUN` with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR
set, MODEL_RUN being a model bench run at the same corner, whose vb and IIP3 it uses.
"""

import json
import os
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np

from . import model
from .modelbench import TONE_NODES, BenchError, supplies
from .p1db import available_peak
from .raw import RawError, read
from .tones import FitError, fit, power_dbm

DECK = Path("benches/twotone.sp")
LOW, HIGH = 2.431e9, 2.451e9
LEVELS = (-3, 0, 3)
SETTLE_NS, RAMP_NS = 8.0, 1.0
WINDOW_NS = 50.0
STEP = "10p"


def products():
    spacing = HIGH - LOW
    return {"low": LOW, "high": HIGH, "im3_low": LOW - spacing, "im3_high": HIGH + spacing,
            "im5_low": LOW - 2 * spacing, "im5_high": HIGH + 2 * spacing}


def envelope():
    points, windows, edge = ["0 0"], [], 0.0
    for level in LEVELS:
        peak = available_peak(level, model.Z0)
        points += [f"{edge + RAMP_NS:g}n {peak:.6f}", f"{edge + SETTLE_NS + WINDOW_NS:g}n {peak:.6f}"]
        edge += SETTLE_NS + WINDOW_NS
        windows.append(((edge - WINDOW_NS) * 1e-9, edge * 1e-9))
    return " ".join(points), windows, edge


def intercepts(raw, windows):
    t = raw.real("time")
    tones = products()
    found = []
    for level, (start, stop) in zip(LEVELS, windows):
        _, amplitudes, _ = fit(t, raw.real("v(ant)"), list(tones.values()), start, stop)
        power = {name: power_dbm(amplitudes[frequency], model.Z0) for name, frequency in tones.items()}
        fundamental = 0.5 * (power["low"] + power["high"])
        im3 = max(power["im3_low"], power["im3_high"])
        inside = (t >= start) & (t <= stop)
        lowest = min(float(raw.real(f"v({node})")[inside].min()) for node in TONE_NODES)
        found.append({"level": level, "fundamental_dbm": fundamental, "im3_dbm": im3, "lowest": lowest,
                      "iip3_dbm": model.intercept_dbm(level, fundamental, im3)})
    return found


def main(argv):
    if len(argv) != 1:
        print("usage: python -m wanswitch.twotone MODEL_RUN", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        record = json.loads((Path(argv[0]) / "model.json").read_text())
        folder.mkdir(parents=True, exist_ok=True)
        text, windows, stop = envelope()
        deck = Template(DECK.read_text()).substitute(
            header=header, netlist=netlist, vb=f"{record['vb']:.6g}", vdd=f"{supplies(header.read_text())['vdd']:g}",
            low=f"{LOW:g}", high=f"{HIGH:g}", envelope=text, step=STEP, stop=f"{stop:g}n")
        (folder / "twotone.sp").write_text(deck)
        with open(folder / "twotone.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "twotone.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        if done.returncode != 0:
            raise BenchError(f"ngspice failed on twotone.sp (exit {done.returncode}), see twotone.log")
        found = intercepts(read(folder / "twotone.raw"), windows)
    except (KeyError, OSError, ValueError, BenchError, RawError, FitError) as error:
        print(f"wanswitch.twotone: {error}", file=sys.stderr)
        print("twotone_iip3_dbm = failed")
        return 1

    print(f"{'tone dBm':>8}  {'fund dBm':>8}  {'IM3 dBm':>8}  {'IIP3 dBm':>8}  {'lowest V':>8}")
    for step in found:
        print(f"{step['level']:8d}  {step['fundamental_dbm']:8.2f}  {step['im3_dbm']:8.2f}  {step['iip3_dbm']:8.2f}  "
              f"{step['lowest']:8.3f}")
    levels = np.array([step["level"] for step in found], dtype=float)
    slope = float(np.polyfit(levels, [step["im3_dbm"] for step in found], 1)[0])
    iip3 = float(np.mean([step["iip3_dbm"] for step in found]))
    print(f"IM3 slope {slope:.2f} dB per dB, transistors' IIP3 {iip3:.2f} dBm, model's IIP3 {record['iip3_dbm']:.2f} dBm "
          f"(a3/a1 at {', '.join(str(level) for level in record['fitted_levels'])} dBm)")
    (folder / "twotone.json").write_text(json.dumps({"steps": found, "im3_slope": slope, "iip3_dbm": iip3,
                                                      "model_iip3_dbm": record["iip3_dbm"]}, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
