"""Input 1 dB compression from a stepped tone."""

import numpy as np

from .tones import FitError, fit, power_dbm


def steps(t, envelope, tolerance=1e-3):
    """(start, stop, level) of each flat part of a staircase envelope, in time order."""
    t = np.asarray(t, dtype=float)
    envelope = np.asarray(envelope, dtype=float)
    scale = max(float(np.max(np.abs(envelope))), 1e-30)
    slope = np.abs(np.gradient(envelope, t)) * (t[-1] - t[0]) / scale
    flat = np.concatenate(([0], (slope < tolerance).astype(int), [0]))
    edges = np.diff(flat)
    found = []
    for begin, end in zip(np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0] - 1):
        if t[end] > t[begin]:
            found.append((float(t[begin]), float(t[end]), float(np.median(envelope[begin:end + 1]))))
    return found


def step_powers(t, signal, frequency, start, stop, skip_cycles, resistance=50.0):
    """Power of the fundamental over the whole cycles of one step, after skip_cycles."""
    period = 1 / frequency
    first = start + skip_cycles * period
    cycles = int(np.floor((stop - first) / period))
    if cycles < 2:
        raise FitError(f"the step from {start:g} s is too short to fit whole cycles after {skip_cycles} skipped")
    _, amplitudes, _ = fit(t, signal, [frequency], first, first + cycles * period)
    return power_dbm(amplitudes[frequency], resistance)


def compression_point(pin_dbm, pout_dbm, drop_db=1.0):
    """Input power at which the gain has fallen drop_db below its small-signal value.

    The small-signal gain is that of the lowest input. Returns (input dBm, True), interpolated
    linearly between steps, or (highest input dBm, False) when the gain never falls that far.
    """
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if pin.size < 2 or pin.shape != pout.shape:
        raise ValueError("need at least two steps of input and output power")
    if np.any(np.diff(pin) <= 0):
        raise ValueError("input power must rise from step to step")
    if not np.all(np.isfinite(pout)):
        raise ValueError("an output power is not finite")
    compression = (pout[0] - pin[0]) - (pout - pin)
    beyond = np.nonzero(compression >= drop_db)[0]
    if beyond.size == 0:
        return float(pin[-1]), False
    k = beyond[0]
    if k == 0:
        return float(pin[0]), True
    fraction = (drop_db - compression[k - 1]) / (compression[k] - compression[k - 1])
    return float(pin[k - 1] + fraction * (pin[k] - pin[k - 1])), True
