"""Three-port S-parameters of the switch from an ngspice sp raw file."""

import numpy as np
import skrf

from .raw import read

PORTS = {"ant": 1, "tx": 2, "rx": 3}
THROWS = {"tx": ("tx", "rx"), "rx": ("rx", "tx")}
BAND = (2.400e9, 2.4835e9)
SPOTS = (2.402e9, 2.441e9, 2.480e9)


class PortError(Exception):
    """The network does not look like the switch in the mode asked for."""


def network(path, z0=50.0):
    raw = read(path)
    frequency = raw.real("frequency")
    size = len(PORTS)
    s = np.empty((frequency.size, size, size), dtype=complex)
    for row in range(size):
        for column in range(size):
            s[:, row, column] = raw.vector(f"s_{row + 1}_{column + 1}")
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=z0)


def _db(values):
    return 20 * np.log10(np.abs(values))


def _throws(mode):
    if mode not in THROWS:
        raise ValueError(f"mode must be tx or rx, not {mode!r}")
    on, off = THROWS[mode]
    return PORTS[on] - 1, PORTS[off] - 1


def check_ports(net, mode):
    """Raise PortError unless the on throw passes more than the off throw at every frequency."""
    on, off = _throws(mode)
    through = np.abs(net.s[:, on, 0])
    leak = np.abs(net.s[:, off, 0])
    if np.any(through <= leak):
        worst = net.f[np.argmin(through - leak)]
        raise PortError(f"{mode} mode: the off throw passes at least as much as the on throw at "
                        f"{worst / 1e9:.4f} GHz, so a port or a mode is swapped")
    if np.any(np.abs(net.s) > 1 + 1e-6):
        raise PortError("a transmission or reflection exceeds 1, which a passive switch cannot do")


def in_band(net, band=BAND, tolerance=1.0):
    start, stop = band
    frequency = net.f
    if frequency[0] > start + tolerance or frequency[-1] < stop - tolerance:
        raise PortError(f"the sweep {frequency[0] / 1e9:.4f} to {frequency[-1] / 1e9:.4f} GHz does not cover the band")
    inside = (frequency >= start - tolerance) & (frequency <= stop + tolerance)
    if np.count_nonzero(inside) < 2:
        raise PortError("fewer than two frequencies fall in the band")
    return inside


def curves(net, mode):
    """Insertion loss, isolation (both positive dB), antenna S11 and the on throw's own match S22 (dB)
    at every frequency."""
    on, off = _throws(mode)
    return {
        "il_db": -_db(net.s[:, on, 0]),
        "iso_db": -_db(net.s[:, off, 0]),
        "s11_db": _db(net.s[:, 0, 0]),
        "s22_db": _db(net.s[:, on, on]),
    }


def band_figures(net, mode, band=BAND):
    """The worst value of each figure in band: the largest loss, the smallest isolation, the largest
    S11 and S22."""
    check_ports(net, mode)
    inside = in_band(net, band)
    values = curves(net, mode)
    return {
        "il_db": float(np.max(values["il_db"][inside])),
        "iso_db": float(np.min(values["iso_db"][inside])),
        "s11_db": float(np.max(values["s11_db"][inside])),
        "s22_db": float(np.max(values["s22_db"][inside])),
    }


def spot_figures(net, mode, spots=SPOTS):
    """Each figure at the given frequencies, interpolated linearly in dB."""
    check_ports(net, mode)
    values = curves(net, mode)
    if spots[0] < net.f[0] or spots[-1] > net.f[-1]:
        raise PortError("a spot frequency lies outside the sweep")
    return {frequency: {name: float(np.interp(frequency, net.f, curve)) for name, curve in values.items()}
            for frequency in spots}
