import numpy as np
import pytest

import rawcases
from wanswitch.raw import RawError, read


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawError):
        read(tmp_path / "absent.raw")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawError):
        read(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(np.random.default_rng(5).bytes(4096))
    with pytest.raises(RawError):
        read(path)


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "cut.raw"
    t = np.linspace(0, 1e-9, 101)
    rawcases.write_tran(path, t, {"v(ant)": np.sin(t * 1e10)})
    path.write_bytes(path.read_bytes()[:-300])
    with pytest.raises(RawError):
        read(path).real("v(ant)")


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "tran.raw"
    t = np.linspace(0, 1e-9, 11)
    rawcases.write_tran(path, t, {"v(ant)": np.zeros_like(t)})
    raw = read(path)
    assert np.allclose(raw.real("time"), t)
    with pytest.raises(RawError):
        raw.real("v(tx)")
