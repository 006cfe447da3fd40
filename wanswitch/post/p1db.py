import numpy as np

from . import PostError, emit, note, run_folder
from .. import p1db
from ..raw import RawError, read
from ..tones import FitError

FIGURES = ("p1db_dbm",)
FREQUENCY = 2.441e9
SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
SKIP_CYCLES = 8
STEPS = 17


def main(args):
    if args:
        raise PostError("usage: python -m wanswitch.post p1db")
    try:
        raw = read(run_folder() / "p1db.raw")
        t = raw.real("time")
        envelope = raw.real("v(env)")
        antenna = raw.real("v(ant)")
        levels = [step for step in p1db.steps(t, envelope) if step[2] > 0]
        if len(levels) != STEPS:
            raise PostError(f"found {len(levels)} power steps in v(env), expected {STEPS}")

        # available power of the 50 ohm source, from its open-circuit peak
        pin = np.array([10 * np.log10(level ** 2 / (8 * SOURCE_OHMS) / 1e-3) for _, _, level in levels])
        pout = np.array([p1db.step_powers(t, antenna, FREQUENCY, start, stop, SKIP_CYCLES, LOAD_OHMS)
                         for start, stop, _ in levels])
    except (RawError, FitError) as error:
        raise PostError(str(error)) from error

    for available, delivered in zip(pin, pout):
        note(f"step {available:6.2f} dBm available, {delivered:6.2f} dBm at ANT, loss {available - delivered:5.2f} dB")
    point, reached = p1db.compression_point(pin, pout)
    if not reached:
        note(f"no 1 dB compression up to {point:+.0f} dBm available, so the ceiling is printed")
    emit("p1db_dbm", point)
    return 0
