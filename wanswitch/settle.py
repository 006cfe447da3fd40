"""Settling time of a sampled series."""

import numpy as np


def settle_time(t, values, tolerance, final=None):
    """Earliest sample time after which every value stays within tolerance of final.

    final defaults to the last value. Raises ValueError when the series ends outside the
    tolerance band, since it has then not settled at all.
    """
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if t.size == 0 or t.shape != values.shape:
        raise ValueError("time and values must be equal, non-empty arrays")
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not monotonic")
    if not np.all(np.isfinite(values)):
        raise ValueError("a value is not finite")
    if final is None:
        final = values[-1]
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if outside.size == 0:
        return float(t[0])
    if outside[-1] == values.size - 1:
        raise ValueError("the series ends outside the tolerance band")
    return float(t[outside[-1] + 1])
