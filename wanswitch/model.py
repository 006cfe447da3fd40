"""Behavioural model of the switch: lumped stacks, node admittances, DC blocks, ant_l and 50 ohm ports."""

from dataclasses import dataclass, field

import numpy as np
import skrf

Z0 = 50.0
CENTRE = 2.441e9
BAND_POINTS = 36

PORTS = ("ant", "tx", "rx")
ARMS = ("tx", "rx")
NODES = PORTS + ("ant_n", "tx_se_mid", "tx_n", "tx_sh_mid", "tx_ret",
                 "rx_se_mid", "rx_n", "rx_sh_mid", "rx_ret")

# devices of each arm, as (stack, first node, second node)
DEVICES = tuple((arm, stack, a, b) for arm in ARMS for stack, a, b in (
    ("series", "ant_n", f"{arm}_se_mid"), ("series", f"{arm}_se_mid", f"{arm}_n"),
    ("shunt", f"{arm}_n", f"{arm}_sh_mid"), ("shunt", f"{arm}_sh_mid", f"{arm}_ret")))
BLOCKS = {port: ("ant_n" if port == "ant" else f"{port}_n") for port in PORTS}

# nodes whose shunt admittance is the junction capacitance through the body network
JUNCTION_NODES = ("ant_n", "tx_se_mid", "tx_n", "tx_sh_mid", "rx_se_mid", "rx_n", "rx_sh_mid")


class ModelError(Exception):
    """Parameters that the measured network does not support."""


# elements

def capacitor(c, omega):
    return 1j * omega * c


def resistor(r, omega):
    return np.ones_like(omega, dtype=complex) / r


def series_rc(r, c, omega):
    """A capacitance reached through a series resistance, as a junction through the body network."""
    return 1 / (r + 1 / (1j * omega * c))


def series_rl(r, l, omega):
    """An inductor with its series loss, as ant_l from the antenna pin to VSS."""
    return 1 / (r + 1j * omega * l)


def fit_series_rc(y, omega):
    """(r, c) of the series RC that has admittance y at omega."""
    z = 1 / y
    if z.imag >= 0:
        raise ModelError(f"admittance {y:.4g} S is not capacitive")
    return float(z.real), float(-1 / (omega * z.imag))


def fit_inductor(z_centre, omega):
    """(r, l) of ant_l from its impedance at the centre."""
    if z_centre.imag <= 0 or z_centre.real <= 0:
        raise ModelError(f"ant_l's impedance {z_centre:.4g} ohm at the centre is not a lossy inductance")
    return float(z_centre.real), float(z_centre.imag / omega)


def stack_resistance(resistances):
    return float(sum(resistances))


def stack_capacitance(capacitances):
    return float(1 / sum(1 / c for c in capacitances))


# network

def nodal_matrix(nodes, elements, omega):
    """Nodal admittance matrices, one per frequency, of two-terminal elements.

    Each element is (node, node or None for ground, admittance array over omega).
    """
    index = {name: k for k, name in enumerate(nodes)}
    y = np.zeros((omega.size, len(nodes), len(nodes)), dtype=complex)
    for a, b, admittance in elements:
        admittance = np.broadcast_to(admittance, omega.shape)
        i = index[a]
        y[:, i, i] += admittance
        if b is not None:
            j = index[b]
            y[:, j, j] += admittance
            y[:, i, j] -= admittance
            y[:, j, i] -= admittance
    return y


def reduce(y, keep):
    """Kron reduction onto the nodes kept, the others left floating."""
    keep = list(keep)
    drop = [k for k in range(y.shape[-1]) if k not in keep]
    if not drop:
        return y[:, keep][:, :, keep]
    yaa = y[:, keep][:, :, keep]
    yab = y[:, keep][:, :, drop]
    yba = y[:, drop][:, :, keep]
    ybb = y[:, drop][:, :, drop]
    return yaa - yab @ np.linalg.solve(ybb, yba)


def ports_network(nodes, elements, frequencies, ports=PORTS, z0=Z0):
    frequencies = np.asarray(frequencies, dtype=float)
    omega = 2 * np.pi * frequencies
    y = reduce(nodal_matrix(nodes, elements, omega), [nodes.index(port) for port in ports])
    s = skrf.network.y2s(y, z0=z0)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="hz"), s=s, z0=z0)


# the switch

@dataclass
class Mode:
    """Parameters of the switch in one mode, from the block runs at one corner."""
    mode: str
    resistances: dict = field(default_factory=dict)
    capacitances: dict = field(default_factory=dict)
    blocks: dict = field(default_factory=dict)
    shunts: dict = field(default_factory=dict)
    inductor: tuple = (0.0, 0.0)

    def on(self, arm, stack):
        return (arm == self.mode) == (stack == "series")

    def summary(self):
        """Stack figures of the on arm and the off arm, the way a designer quotes them."""
        other = "rx" if self.mode == "tx" else "tx"

        def pair(arm, stack):
            return [(a, b) for device_arm, device_stack, a, b in DEVICES if device_arm == arm and device_stack == stack]

        return {
            "ron_series": stack_resistance(self.resistances[d] for d in pair(self.mode, "series")),
            "coff_shunt": stack_capacitance([self.capacitances[d] for d in pair(self.mode, "shunt")]),
            "coff_series": stack_capacitance([self.capacitances[d] for d in pair(other, "series")]),
            "ron_shunt": stack_resistance(self.resistances[d] for d in pair(other, "shunt")),
        }


def elements(parameters, omega, junctions=True):
    found = []
    for arm, stack, a, b in DEVICES:
        if parameters.on(arm, stack):
            found.append((a, b, resistor(parameters.resistances[(a, b)], omega)))
        else:
            found.append((a, b, capacitor(parameters.capacitances[(a, b)], omega)))
    for port, inner in BLOCKS.items():
        found.append((port, inner, capacitor(parameters.blocks[port], omega)))
    for node, (r, c) in parameters.shunts.items():
        if junctions or node not in JUNCTION_NODES:
            found.append((node, None, series_rc(r, c, omega)))
    r, l = parameters.inductor
    found.append(("ant", None, series_rl(r, l, omega)))
    return found


def switch_network(parameters, frequencies, junctions=True):
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    return ports_network(list(NODES), elements(parameters, omega, junctions), frequencies)


def band(start=2.400e9, stop=2.4835e9, points=BAND_POINTS):
    return np.linspace(start, stop, points)


def insertion_loss_db(net, mode, frequency=CENTRE):
    on = PORTS.index(mode)
    loss = -20 * np.log10(np.abs(net.s[:, on, 0]))
    return float(np.interp(frequency, net.f, loss))


# parameters from a measured admittance matrix of the core's nodes

def extract(mode, low, centre, low_frequency, inductor_impedance, frequency=CENTRE):
    """Model parameters from the nodal admittance of the core at a low frequency and at the centre.

    low and centre are admittance matrices over NODES. An on device is its resistance at the low
    frequency, an off device its capacitance at the centre, every node's admittance to ground a
    series RC at the centre, and ant_l a series R and L from its impedance at the centre. Couplings between nodes that no device or block joins are dropped.
    """
    if mode not in ARMS:
        raise ModelError(f"mode must be tx or rx, not {mode!r}")
    for matrix in (low, centre):
        if matrix.shape != (len(NODES), len(NODES)):
            raise ModelError(f"admittance matrix of shape {matrix.shape}, expected {len(NODES)} nodes")
    omega = 2 * np.pi * frequency
    index = {name: k for k, name in enumerate(NODES)}
    parameters = Mode(mode)

    for arm, stack, a, b in DEVICES:
        i, j = index[a], index[b]
        if parameters.on(arm, stack):
            branch = -low[i, j]
            if branch.real <= 0 or abs(branch.imag) > abs(branch.real):
                raise ModelError(f"{a} to {b} does not conduct in {mode} mode at {low_frequency / 1e6:g} MHz")
            parameters.resistances[(a, b)] = float((1 / branch).real)
        else:
            branch = -centre[i, j]
            if branch.imag <= 0 or abs(branch.real) > abs(branch.imag):
                raise ModelError(f"{a} to {b} is not an off device in {mode} mode")
            parameters.capacitances[(a, b)] = float(branch.imag / omega)

    for port, inner in BLOCKS.items():
        branch = -centre[index[port], index[inner]]
        if branch.imag <= 0:
            raise ModelError(f"the DC block {port} to {inner} is not capacitive")
        parameters.blocks[port] = float(branch.imag / omega)

    for node in NODES:
        parameters.shunts[node] = fit_series_rc(complex(np.sum(centre[index[node]])), omega)

    parameters.inductor = fit_inductor(complex(inductor_impedance), omega)
    return parameters


# compression and intermodulation from a3/a1

def dbm(amplitude, resistance=Z0):
    """Power of a peak amplitude in a resistance, in dBm."""
    return float(10 * np.log10(np.abs(amplitude) ** 2 / (2 * resistance) / 1e-3))


def amplitude(dbm_value, resistance=Z0):
    return float(np.sqrt(2 * resistance * 1e-3 * 10 ** (dbm_value / 10)))


def cubic_ratio(amplitudes, gains):
    """a3/a1 and a1 from the complex gain at each input amplitude.

    A memoryless y = a1 x + a3 x^3 driven by a tone of amplitude A gives a fundamental of
    gain a1 (1 + 3/4 (a3/a1) A^2). The fit is linear in a1 and a1 a3/a1.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    if amplitudes.size < 2 or amplitudes.shape != gains.shape:
        raise ModelError("need at least two levels with one gain each")
    if np.unique(amplitudes).size != amplitudes.size:
        raise ModelError("every level must have its own amplitude")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(gains))):
        raise ModelError("a level or a gain is not finite")
    matrix = np.column_stack([np.ones_like(amplitudes), 0.75 * amplitudes ** 2])
    (a1, a3), *_ = np.linalg.lstsq(matrix.astype(complex), gains, rcond=None)
    if a1 == 0 or a3 == 0:
        raise ModelError("the fit leaves a1 or a3 at zero")
    return complex(a3 / a1), complex(a1)


def iip3_amplitude(ratio):
    return float(np.sqrt(4 / 3 / abs(ratio)))


def p1db_amplitude(ratio):
    return float(np.sqrt(0.145 / abs(ratio)))


def iip3_dbm(ratio, resistance=Z0):
    return dbm(iip3_amplitude(ratio), resistance)


def p1db_dbm(ratio, resistance=Z0):
    return dbm(p1db_amplitude(ratio), resistance)


def intercept_dbm(pin_dbm, fundamental_dbm, im3_dbm):
    """Input intercept of a two-tone test from one level: IIP3 = Pin + (Pfund - PIM3) / 2."""
    return float(pin_dbm + (fundamental_dbm - im3_dbm) / 2)
