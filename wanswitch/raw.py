"""ngspice raw files, read through spicelib."""

from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawError(Exception):
    """A raw file that is missing, empty, unreadable or short of a vector."""


class Raw:
    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise RawError(f"{self.path}: no such raw file")
        if self.path.stat().st_size == 0:
            raise RawError(f"{self.path}: empty raw file")
        try:
            self._raw = RawRead(str(self.path), dialect="ngspice", verbose=False)
            self.names = [name.lower() for name in self._raw.get_trace_names()]
        except Exception as error:
            raise RawError(f"{self.path}: unreadable raw file ({error})") from error
        if not self.names:
            raise RawError(f"{self.path}: raw file holds no vectors")

    def __contains__(self, name):
        return name.lower() in self.names

    def vector(self, name):
        if name.lower() not in self.names:
            raise RawError(f"{self.path}: no vector {name}")
        try:
            values = np.asarray(self._raw.get_trace(name).get_wave(0))
        except Exception as error:
            raise RawError(f"{self.path}: vector {name} unreadable ({error})") from error
        if values.size == 0:
            raise RawError(f"{self.path}: vector {name} is empty")
        if not np.all(np.isfinite(values)):
            raise RawError(f"{self.path}: vector {name} holds a value that is not finite")
        return values

    def real(self, name):
        return np.real(self.vector(name)).astype(float)

    def axis(self):
        for name in ("time", "frequency"):
            if name in self:
                return self.real(name)
        raise RawError(f"{self.path}: no time or frequency axis")


def read(path):
    return Raw(path)
