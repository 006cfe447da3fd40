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


def available_peak(dbm, resistance=50.0):
    """Open-circuit peak of a source that makes dbm available into a matched load."""
    return float(np.sqrt(8 * resistance * 1e-3 * 10 ** (dbm / 10)))


def last_cycles(t, frequency, cycles):
    """(start, stop) of the last whole cycles of a run."""
    t = np.asarray(t, dtype=float)
    stop = float(t[-1])
    start = stop - cycles / frequency
    if cycles < 1 or start < t[0]:
        raise FitError(f"the run of {stop:g} s holds no {cycles} whole cycles at {frequency:g} Hz")
    return start, stop


def mean(t, values, start, stop):
    """Time average over [start, stop] by the trapezoid rule on the simulator's own points."""
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if t.size < 2 or t.shape != values.shape:
        raise FitError("time and values must be equal arrays of at least two samples")
    if np.any(np.diff(t) < 0):
        raise FitError("time is not monotonic")
    if start < t[0] or stop > t[-1] or stop <= start:
        raise FitError(f"window {start:g} to {stop:g} s is not inside the run {t[0]:g} to {t[-1]:g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    samples = np.concatenate(([np.interp(start, t, values)], values[inside], [np.interp(stop, t, values)]))
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(times)) / 2 / (stop - start))


def next_injection(trials, resistance, junction_volts):
    """Next guess of the current that the rectifying junctions settle at.

    trials are (injected, rectified) pairs in amperes, oldest first: the bias network was loaded
    with the injected current, and the run then rectified the other. The settled state is where
    the two are equal. The rectified current is taken as exponential in the injected one, falling
    e-fold for each junction_volts that the injection lifts the network (resistance ohm per
    ampere). The latest trial anchors the curve, since the other slow nodes move between trials;
    the last two set its slope, which is kept between flat and twice the junction's. A
    rectified current of zero or less comes from no junction and is taken as it is. Once the
    trials bracket the answer, the secant between the closest trial on either side serves where
    the curve's guess falls outside the bracket or no junction conducts.
    """
    trials = [(float(injected), float(rectified)) for injected, rectified in trials]
    if not trials:
        raise ValueError("no trial to start from")
    if resistance <= 0 or junction_volts <= 0:
        raise ValueError("resistance and junction_volts must be positive")
    if not all(np.isfinite(injected) and np.isfinite(rectified) for injected, rectified in trials):
        raise ValueError("a trial is not finite")

    slope = -resistance / junction_volts
    injected, rectified = trials[-1]
    if len(trials) >= 2:
        before, rectified_before = trials[-2]
        if before != injected and rectified > 0 and rectified_before > 0:
            fitted = (np.log(rectified) - np.log(rectified_before)) / (injected - before)
            slope = min(max(fitted, 2 * slope), 0.0)
    guess = _exponential_root(rectified, injected, slope) if rectified > 0 else rectified

    rising = [(i, r - i) for i, r in trials if r > i]
    falling = [(i, r - i) for i, r in trials if r < i]
    if rising and falling:
        low, low_excess = max(rising)
        high, high_excess = min(falling)
        if low < high and not (rectified > 0 and low < guess < high):
            guess = low - low_excess * (high - low) / (high_excess - low_excess)
            # a secant pinned to one end of a wide bracket creeps, so the bracket is halved instead
            if low > 0 and not 0.1 < np.log(guess / low) / np.log(high / low) < 0.9:
                guess = np.sqrt(low * high)
            elif low <= 0 and not 0.1 < (guess - low) / (high - low) < 0.9:
                guess = 0.5 * (low + high)
    return float(guess)


def _exponential_root(rectified, injected, slope):
    """The root of rectified * exp(slope * (i - injected)) = i, which is unique for slope <= 0."""
    offset = np.log(rectified) - slope * injected
    lower, upper = 1e-15, 1.0
    for _ in range(200):
        middle = np.sqrt(lower * upper)
        if offset + slope * middle > np.log(middle):
            lower = middle
        else:
            upper = middle
    return np.sqrt(lower * upper)


def bias_tolerance(runs, loss_db, sensitivity, bounds):
    """How far the bias may stay from settled, in volts, for the loss to move under loss_db.

    runs are (bias volts, loss dB) of the runs so far at one level; the last two give the loss's
    slope where the bias moved between them, else sensitivity in dB per volt serves. The answer
    is kept within bounds (lowest, highest).
    """
    lowest, highest = bounds
    if loss_db <= 0 or sensitivity <= 0 or not 0 < lowest <= highest:
        raise ValueError("loss_db, sensitivity and the bounds must be positive and in order")
    slope = sensitivity
    if len(runs) >= 2:
        (bias_before, loss_before), (bias, loss) = runs[-2], runs[-1]
        if abs(bias - bias_before) > lowest:
            slope = max(abs((loss - loss_before) / (bias - bias_before)), 1e-6)
    return float(min(max(loss_db / slope, lowest), highest))
