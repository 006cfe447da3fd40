"""Least-squares fit of DC and known tones over a time window."""

import numpy as np


class FitError(Exception):
    """A window that the samples do not cover, or too few samples for the tones asked for."""


def window(t, values, start, stop):
    """The samples of a transient that fall in [start, stop]."""
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if t.size < 2 or t.shape != values.shape:
        raise FitError("time and values must be equal arrays of at least two samples")
    if np.any(np.diff(t) < 0):
        raise FitError("time is not monotonic")
    if start < t[0] or stop > t[-1] or stop <= start:
        raise FitError(f"window {start:g} to {stop:g} s is not inside the run {t[0]:g} to {t[-1]:g} s")
    inside = (t >= start) & (t <= stop)
    return t[inside], values[inside]


def fit(t, values, frequencies, start, stop):
    """Complex peak amplitude of each frequency, and the DC level, over [start, stop].

    A tone at frequency f is taken as Re(A exp(j 2 pi f t)), so abs(A) is its peak. The fit
    runs on the simulator's own time points, since interpolating them onto a uniform grid
    would add an error near -80 dBc at 2.4 GHz. Returns (dc, amplitudes, residual_rms).
    """
    frequencies = [float(f) for f in frequencies]
    if not frequencies or min(frequencies) <= 0:
        raise FitError("the tones must have positive frequencies")
    times, samples = window(t, values, start, stop)
    edges = np.concatenate(([start], times, [stop]))
    if samples.size < 2 * len(frequencies) + 1 or np.max(np.diff(edges)) > 1 / (2.5 * max(frequencies)):
        raise FitError("too few samples for the tones")
    spacing = min(np.diff(sorted([0.0] + frequencies)))
    if (stop - start) * spacing < 0.5:
        raise FitError("the window is too short to separate the tones")

    columns = [np.ones_like(times)]
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * times
        columns += [np.cos(phase), np.sin(phase)]
    matrix = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(matrix, samples, rcond=None)
    residual = samples - matrix @ solution
    amplitudes = {frequency: complex(solution[1 + 2 * k], -solution[2 + 2 * k]) for k, frequency in enumerate(frequencies)}
    return float(solution[0]), amplitudes, float(np.sqrt(np.mean(residual ** 2)))


def power_dbm(amplitude, resistance=50.0):
    """Power of a tone of the given peak amplitude into a resistance, in dBm."""
    power = abs(amplitude) ** 2 / (2 * resistance)
    if power <= 0:
        return -np.inf
    return float(10 * np.log10(power / 1e-3))


def dbc(amplitude, carrier):
    if abs(carrier) == 0:
        raise FitError("the carrier is zero")
    if abs(amplitude) == 0:
        return -np.inf
    return float(20 * np.log10(abs(amplitude) / abs(carrier)))


def worst_sideband_dbc(amplitudes, carrier, lower, upper):
    """The larger of the two sidebands relative to the carrier."""
    return max(dbc(amplitudes[lower], amplitudes[carrier]), dbc(amplitudes[upper], amplitudes[carrier]))
