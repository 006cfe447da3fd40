"""make p1db-validate: long direct runs started from the p1db bench's settled states.

    python -m wanswitch.drift RUN_FOLDER NANOSECONDS [LEVEL ...] [--read]

RUN_FOLDER is one corner's run folder of the p1db bench, which holds settled.json and the decks
of its runs. Without levels, the runs start at +16 dBm, the top of the bench's plan, and at the
highest settled level, where the bench iterated them; the levels 2 dB apart below the plan's top
do not always include the compression onset, so it is not a default. With --read the long runs
are not repeated, and the raw files that an earlier call left in RUN_FOLDER are read again.
"""

import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import p1db, settled
from .raw import RawError, read
from .tones import FitError, fit, power_dbm

LIMIT_DB = 0.05
WINDOWS = 20


def default_levels(record):
    iterated = {step["level"] for step in record["settled"] if step.get("attempt")}
    top = record["settled"][-1]["level"]
    levels = sorted(level for level in {settled.PLAN_TOP, top} if level in iterated)
    if not levels:
        raise ValueError("the bench iterated neither +16 dBm nor its highest settled level")
    return levels


def stretch(folder, step, nanoseconds):
    """A copy of the deck of a level's last run, made long; returns its name."""
    if not step.get("attempt"):
        raise ValueError(f"{step['level']} dBm was not iterated, so it has no state to start from")
    name = f"level{step['level']:02d}_{step['attempt'] - 1}"
    text, count = re.subn(rf"(?m)^tran {settled.STEP} \S+ 0 {settled.STEP}$",
                          f"tran {settled.STEP} {nanoseconds:g}n 0 {settled.STEP}", (folder / f"{name}.sp").read_text())
    if count != 1:
        raise ValueError(f"{name}.sp has no single tran line to stretch")
    long_name = f"drift{step['level']:02d}"
    (folder / f"{long_name}.sp").write_text(text.replace(f"write {name}.raw", f"write {long_name}.raw"))
    return long_name


def simulate(folder, names, environment):
    """ngspice on each deck, two at a time; returns the names that failed."""
    failed, waiting, running = [], list(names), []
    while waiting or running:
        while waiting and len(running) < 2:
            name = waiting.pop(0)
            log = open(folder / f"{name}.log", "w")
            running.append((name, log, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                                        stderr=subprocess.STDOUT, env=environment)))
        name, log, process = running.pop(0)
        if process.wait() != 0:
            failed.append(name)
        log.close()
    return failed


def windows(raw, level, nanoseconds):
    """Loss and means over the last cycles before each of a set of times."""
    t = raw.real("time")
    period = 1 / settled.FREQUENCY
    tones = [settled.FREQUENCY, 2 * settled.FREQUENCY, 3 * settled.FREQUENCY]
    rows = []
    for stop in np.linspace(settled.RUN_NS, nanoseconds, WINDOWS + 1) * 1e-9:
        start = stop - settled.RUN_CYCLES * period
        _, amplitudes, _ = fit(t, raw.real("v(ant)"), tones, start, stop)
        rows.append({
            "ns": stop * 1e9,
            "loss": level - power_dbm(amplitudes[settled.FREQUENCY], settled.LOAD_OHMS),
            "vb": p1db.mean(t, raw.real("v(vb)"), start, stop),
            "ant_n": p1db.mean(t, raw.real("v(ant_n)"), start, stop),
            "tx_n": p1db.mean(t, raw.real("v(xcore.tx_n)"), start, stop),
            "rectified": -p1db.mean(t, raw.real("i(vbody)"), start, stop),
        })
    return rows


def rate(rows):
    """Loss drift in dB per second over rows, and the time at their middle."""
    seconds = np.array([row["ns"] for row in rows]) * 1e-9
    return float(np.polyfit(seconds, [row["loss"] for row in rows], 1)[0]), float(np.mean(seconds))


def remaining(rows, origin, per_amp):
    """Loss change still to come after the run, with the drift rate and the time constant used.

    Where the drift decays between the third and the last quarter of the run, the loss settles
    exponentially with the time constant of that decay, and what is still to come is the last
    quarter's rate times it, which overstates it a little since the rate falls further before
    the end. Where the drift does not decay, the time constant is that of the slow capacitance
    against the bias network at zero injection and the conducting junctions; with the sinking
    path conducting, the network is far stiffer than that, so this estimate is large.
    """
    quarter = rows[-1]["ns"] / 4
    third = [row for row in rows if 2 * quarter <= row["ns"] <= 3 * quarter]
    last = [row for row in rows if row["ns"] >= 3 * quarter]
    (before, at_before), (after, at_after) = rate(third), rate(last)
    if before * after > 0 and abs(after) < abs(before):
        tau = (at_after - at_before) / np.log(before / after)
        return float(after * tau), after, float(tau)
    half = [row for row in rows if row["ns"] >= rows[-1]["ns"] / 2]
    seconds = np.array([row["ns"] for row in half]) * 1e-9
    loss_rate, _ = rate(half)
    vb_rate = np.polyfit(seconds, [row["vb"] for row in half], 1)[0]
    rectified = float(np.mean([row["rectified"] for row in half]))
    network = (float(np.mean([row["vb"] for row in half])) - origin["vb"]) / per_amp["vb"]
    conductance = max(rectified, 0.0) / settled.JUNCTION_VOLTS + 1 / per_amp["vb"]
    if abs(vb_rate) < 1e-3:
        return 0.0, float(loss_rate), 0.0
    capacitance = abs(rectified - network) / abs(vb_rate)
    tau = capacitance / conductance
    return float(loss_rate * tau), float(loss_rate), float(tau)


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    again = "--read" in argv
    argv = [arg for arg in argv if arg != "--read"]
    folder = Path(argv[0]).resolve()
    nanoseconds = float(argv[1])
    record = json.loads((folder / "settled.json").read_text())
    levels = [int(level) for level in argv[2:]] or default_levels(record)
    steps = {step["level"]: step for step in record["settled"]}
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.parents[2] / "spice"))

    began = time.time()
    if again:
        names, failed = [f"drift{level:02d}" for level in levels], []
        lines = [f"{len(names)} runs of {nanoseconds:g} ns in {folder}, read again from their raw files"]
    else:
        names = [stretch(folder, steps[level], nanoseconds) for level in levels]
        failed = simulate(folder, names, environment)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        lines = [f"{len(names)} runs of {nanoseconds:g} ns in {folder}: {(time.time() - began) / 60:.1f} minutes, "
                 f"{(usage.ru_utime + usage.ru_stime) / 60:.1f} core-minutes"]
    if failed:
        print("\n".join(lines))
        print(f"ngspice failed on {', '.join(failed)}", file=sys.stderr)
        return 1

    worst = 0.0
    for level, name in zip(levels, names):
        try:
            rows = windows(read(folder / f"{name}.raw"), level, nanoseconds)
        except (RawError, FitError) as error:
            print(f"{name}: {error}", file=sys.stderr)
            return 1
        lines.append(f"{level} dBm from the bench's settled state, over 4 cycles ending at:")
        lines.append(f"{'ns':>6} {'loss dB':>8} {'vb V':>8} {'ant_n V':>8} {'tx_n V':>8} {'rectified uA':>13}")
        lines += [f"{row['ns']:6.0f} {row['loss']:8.4f} {row['vb']:8.4f} {row['ant_n']:8.4f} {row['tx_n']:8.4f} "
                  f"{row['rectified'] * 1e6:13.3f}" for row in rows]
        moved = rows[-1]["loss"] - rows[0]["loss"]
        largest = max((row["loss"] - rows[0]["loss"] for row in rows), key=abs)
        still, drift, tau = remaining(rows, record["origin"], record["per_amp"])
        settles = moved + still
        worst = max(worst, abs(largest), abs(settles))
        lines.append(f"{level} dBm: loss {rows[0]['loss']:.3f} dB at the start, moved {moved:+.4f} dB by the end "
                     f"(at most {largest:+.4f}), drifting {drift * 1e-6:+.4f} dB/us with a time constant of "
                     f"{tau * 1e6:.1f} us, so {settles:+.4f} dB from the start once settled")
    verdict = "within" if worst <= LIMIT_DB else "beyond"
    lines.append(f"largest change {worst:.4f} dB, {verdict} the {LIMIT_DB} dB allowed")
    text = "\n".join(lines)
    print(text)
    (folder / "drift.txt").write_text(text + "\n")
    return 0 if worst <= LIMIT_DB else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
