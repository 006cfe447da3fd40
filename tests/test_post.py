import os
import subprocess
import sys
from pathlib import Path

import numpy as np

import rawcases

ROOT = Path(__file__).resolve().parents[1]


def post(folder, *args):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "wanswitch.post", *args], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name.strip()] = value.strip()
    return found


def test_sp_post_prints_the_band_figures_and_writes_the_network(tmp_path):
    frequency = np.linspace(2.400e9, 2.4835e9, 12)
    rawcases.write_sp(tmp_path / "sp_rx.raw", frequency, rawcases.switch_s(frequency, "rx", 1.4, 33.0, -16.0))
    done = post(tmp_path, "sp", "rx")
    assert done.returncode == 0, done.stderr
    assert {name: float(value) for name, value in figures(done.stdout).items()} == {
        "il_db": 1.4, "iso_db": 33.0, "s11_db": -16.0, "s22_db": -20.0}
    assert (tmp_path / "sp_rx.s3p").is_file()


def test_sp_post_prints_the_match_of_the_tx_port(tmp_path):
    frequency = np.linspace(2.400e9, 2.4835e9, 12)
    s22 = np.linspace(-15.0, -13.4, frequency.size)
    rawcases.write_sp(tmp_path / "sp_tx.raw", frequency, rawcases.switch_s(frequency, "tx", 1.5, 43.8, -17.5, s22))
    done = post(tmp_path, "sp", "tx")
    assert done.returncode == 0, done.stderr
    assert float(figures(done.stdout)["s22_db"]) == -13.4


def test_sp_post_fails_on_a_missing_raw_file(tmp_path):
    done = post(tmp_path, "sp", "tx")
    assert done.returncode != 0
    assert figures(done.stdout) == {"il_db": "failed", "iso_db": "failed", "s11_db": "failed", "s22_db": "failed"}


def test_sp_post_fails_on_a_garbled_raw_file(tmp_path):
    (tmp_path / "sp_rx.raw").write_bytes(np.random.default_rng(9).bytes(4096))
    done = post(tmp_path, "sp", "rx")
    assert done.returncode != 0
    assert figures(done.stdout) == {"il_db": "failed", "iso_db": "failed", "s11_db": "failed", "s22_db": "failed"}


def test_core_post_prints_the_worse_isolation_of_both_modes(tmp_path):
    frequency = np.linspace(2.400e9, 2.4835e9, 12)
    rawcases.write_sp(tmp_path / "core_tx.raw", frequency, rawcases.switch_s(frequency, "tx", 1.2, 44.0, -20.0))
    isolation = np.linspace(43.0, 41.5, frequency.size)
    rawcases.write_sp(tmp_path / "core_rx.raw", frequency, rawcases.switch_s(frequency, "rx", 1.2, isolation, -20.0))
    done = post(tmp_path, "core")
    assert done.returncode == 0, done.stderr
    assert {name: float(value) for name, value in figures(done.stdout).items()} == {"iso_db": 41.5}


def test_core_post_fails_without_the_rx_mode_run(tmp_path):
    frequency = np.linspace(2.400e9, 2.4835e9, 12)
    rawcases.write_sp(tmp_path / "core_tx.raw", frequency, rawcases.switch_s(frequency, "tx", 1.2, 44.0, -20.0))
    done = post(tmp_path, "core")
    assert done.returncode != 0
    assert figures(done.stdout) == {"iso_db": "failed"}


def test_ripple_post_fails_when_the_floor_is_too_high(tmp_path):
    t = np.arange(0, 500e-9, 10e-12)
    carrier = 0.3 * np.cos(2 * np.pi * 2.441e9 * t)
    for name, depth in [("floor", 1e-3), ("vdd33", 1e-3), ("vdd12", 1e-3)]:
        rawcases.write_tran(tmp_path / f"ripple_{name}.raw", t,
                            {"v(ant)": carrier * (1 + depth * np.cos(2 * np.pi * 10e6 * t))})
    done = post(tmp_path, "ripple")
    assert done.returncode != 0
    assert figures(done.stdout)["sideband_vdd33_dbc"] == "failed"


def test_unknown_post_is_refused(tmp_path):
    assert post(tmp_path, "nosuch").returncode == 2
