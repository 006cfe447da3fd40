"""Writes the raw files that the tests read.

The files are made by this module at test time in a temporary folder, in ngspice's binary
raw format, so no simulation output is kept in the repository.
"""

import numpy as np

TX, RX = "tx", "rx"


def write_raw(path, plotname, names, columns, complex_values=False):
    columns = [np.asarray(column, dtype=complex if complex_values else float) for column in columns]
    points = len(columns[0])
    kinds = ["frequency" if name == "frequency" else "time" if name == "time" else "voltage" for name in names]
    header = [
        "Title: wanswitch test case",
        "Date: none",
        "Command: ngspice-45",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if complex_values else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
        *(f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))),
        "Binary:",
    ]
    if complex_values:
        data = np.empty((points, len(names), 2))
        for index, column in enumerate(columns):
            data[:, index, 0] = column.real
            data[:, index, 1] = column.imag
    else:
        data = np.column_stack(columns)
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode("ascii"))
        handle.write(data.astype("<f8").tobytes())


def switch_s(frequency, mode, il_db, iso_db, s11_db, s22_db=-20.0):
    """A 3x3 S matrix per frequency with the given magnitudes (port 1 ANT, 2 TX, 3 RX); s22_db is the
    match of the on throw, and the off throw reflects 0.9."""
    on, off = (1, 2) if mode == TX else (2, 1)
    s = np.zeros((len(frequency), 3, 3), dtype=complex)
    phase = np.exp(-1j * 2 * np.pi * frequency * 50e-12)
    s[:, 0, 0] = 10 ** (np.asarray(s11_db) / 20) * phase
    s[:, on, 0] = s[:, 0, on] = 10 ** (-np.asarray(il_db) / 20) * phase
    s[:, off, 0] = s[:, 0, off] = 10 ** (-np.asarray(iso_db) / 20) * phase
    s[:, on, on] = 10 ** (np.asarray(s22_db) / 20) * phase
    s[:, off, off] = 0.9
    s[:, on, off] = s[:, off, on] = 10 ** (-60 / 20)
    return s


def write_sp(path, frequency, s):
    names = ["frequency"] + [f"s_{row + 1}_{column + 1}" for row in range(3) for column in range(3)]
    columns = [frequency] + [s[:, row, column] for row in range(3) for column in range(3)]
    write_raw(path, "SP Analysis", names, columns, complex_values=True)


def write_tran(path, t, vectors):
    write_raw(path, "Transient Analysis", ["time", *vectors], [t, *vectors.values()])
