import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import rawcases
from wanswitch import settled, stress
from wanswitch.decks import NUMBER, report
from wanswitch.raw import read

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 2.441e9


@pytest.mark.parametrize("phase, impedance", [
    (0, 150.0), (90, complex(30, 40)), (180, 50 / 3), (270, complex(30, -40)),
])
def test_each_phase_gives_its_load(phase, impedance):
    found = stress.load_impedance(phase)
    assert found == pytest.approx(impedance, abs=1e-9)
    assert abs((found - 50) / (found + 50)) == pytest.approx(0.5)


def test_resistive_loads_are_a_resistor_alone():
    assert stress.load_deck(stress.load_impedance(0)) == "rant ant 0 150"
    assert stress.load_deck(stress.load_impedance(180)) == "rant ant 0 16.6667"


def test_reactive_loads_are_a_resistor_in_series_with_an_inductor_or_a_capacitor():
    inductive = stress.load_deck(stress.load_impedance(90)).splitlines()
    capacitive = stress.load_deck(stress.load_impedance(270)).splitlines()
    assert inductive[0] == capacitive[0] == "rant ant ant_load 30"
    name, a, b, henry = inductive[1].split()
    assert (name, a, b) == ("lant", "ant_load", "0")
    assert 2 * math.pi * FREQUENCY * float(henry) == pytest.approx(40, rel=1e-5)
    name, a, b, farad = capacitive[1].split()
    assert (name, a, b) == ("cant", "ant_load", "0")
    assert 1 / (2 * math.pi * FREQUENCY * float(farad)) == pytest.approx(40, rel=1e-5)


def test_loads_are_described_as_resistance_and_reactance():
    assert stress.describe(stress.load_impedance(180)) == "16.7 ohm"
    assert stress.describe(stress.load_impedance(270)) == "30.0-j40.0 ohm"


def test_a_load_without_resistance_is_refused():
    with pytest.raises(ValueError):
        stress.load_deck(complex(0, 40))


def waveforms(t):
    """An off shunt stack whose upper device takes most of the swing, and on devices whose
    gates sit 2 V over their channel."""
    swing = np.sin(2 * np.pi * FREQUENCY * t)
    voltages = {net: np.full_like(t, 1.0) for net in stress.NETS}
    voltages.update(
        ant_n=1.0 + 1.5 * swing, tx_se_mid=1.0 + 1.5 * swing, tx_n=1.0 + 2.0 * swing,
        tx_gse1=3.0 + 1.5 * swing, tx_gse2=3.0 + 1.5 * swing,
        tx_gsh1=0.2 * swing, tx_gsh2=0.05 * swing, tx_sh_mid=1.0 + 0.3 * swing,
        rx_gse1=np.zeros_like(t), rx_gse2=np.zeros_like(t), rx_se_mid=1.0 + 0.6 * swing,
        rx_gsh1=np.full_like(t, 3.0), rx_gsh2=np.full_like(t, 3.0),
    )
    return voltages


def test_the_worst_of_each_device_keeps_its_sign():
    t = np.arange(0, 4e-9, 1e-12)
    table = stress.device_stress(t, waveforms(t), 0.0, 4e-9)
    assert table["tx_sh1"]["gd"] == pytest.approx(-2.8, abs=1e-3)
    assert table["tx_sh1"]["gs"] == pytest.approx(-1.1, abs=1e-3)
    assert abs(table["tx_sh1"]["ds"]) == pytest.approx(1.7, abs=1e-3)
    assert abs(table["tx_sh2"]["ds"]) == pytest.approx(0.3, abs=1e-3)
    assert table["tx_se1"]["gd"] == pytest.approx(2.0, abs=1e-6)
    assert table["rx_se1"]["gd"] == pytest.approx(-2.5, abs=1e-3)
    assert table["rx_sh1"]["gs"] == pytest.approx(2.0)
    assert stress.gate_worst(table) == pytest.approx(2.8, abs=1e-3)
    assert stress.drain_source_worst(table) == pytest.approx(1.7, abs=1e-3)


def test_only_the_window_counts():
    t = np.arange(0, 4e-9, 1e-12)
    voltages = waveforms(t)
    voltages["tx_n"] = voltages["tx_n"] + 5.0 * (t < 1e-9)
    inside = stress.device_stress(t, voltages, 1e-9 + 1e-12, 4e-9)
    assert inside["tx_sh1"]["gd"] == pytest.approx(-2.8, abs=1e-3)
    assert stress.device_stress(t, voltages, 0.0, 4e-9)["tx_sh1"]["gd"] < -7


def test_a_window_without_samples_or_a_waveform_that_is_not_finite_fails():
    t = np.arange(0, 4e-9, 1e-12)
    voltages = waveforms(t)
    with pytest.raises(ValueError):
        stress.device_stress(t, voltages, 5e-9, 6e-9)
    voltages["rx_ret"] = voltages["rx_ret"].copy()
    voltages["rx_ret"][-1] = np.nan
    with pytest.raises(ValueError):
        stress.device_stress(t, voltages, 0.0, 4e-9)


def test_measure_reads_a_run_of_the_deck(tmp_path):
    t = np.linspace(0, stress.STOP_NS * 1e-9, 447)
    swing = np.sin(2 * np.pi * FREQUENCY * t)
    vectors = {f"v({node})": np.full_like(t, 1.0) for node in stress.PROBES}
    vectors.update({f"v({stress.probe(net)})": voltage for net, voltage in waveforms(t).items()})
    vectors.update({"v(env)": np.full_like(t, 4.0), "v(ant)": 1.5 * swing, "i(vbody)": np.full_like(t, -2e-6)})
    rawcases.write_tran(tmp_path / "run.raw", t, vectors)
    found = stress.measure(read(tmp_path / "run.raw"), 16)
    assert found["rectified"] == pytest.approx(2e-6)
    assert found["state"]["vb"] == pytest.approx(1.0)
    assert stress.gate_worst(found["table"]) == pytest.approx(2.8, abs=1e-2)


def test_the_survival_level_is_the_first_within_the_rating():
    gates = {16: 3.9, 15: 3.6, 14: 3.31, 13: 3.1, 12: 2.9}
    asked = []

    def evaluate(level):
        asked.append(level)
        return gates[level]

    assert stress.survival(evaluate, 16, 6, 3.3) == 13
    assert asked == [16, 15, 14, 13]


def test_the_survival_search_stops_after_its_steps():
    asked = []

    def evaluate(level):
        asked.append(level)
        return 4.0

    assert stress.survival(evaluate, 16, 3, 3.3) is None
    assert asked == [16, 15, 14, 13]


def test_the_nodeset_holds_the_nodes_alone():
    text = ("ant_n = 9.7852662534e-01\nvdd33#branch = -1.01e-05\n"
            "v(n.xcore.x2.nsg13_hv_nmos#gp) = 3.0e+00\nxok.stack1 = 2.34211\n")
    assert stress.nodeset(text) == ".nodeset v(ant_n)=0.978527 v(xok.stack1)=2.34211"


def test_an_operating_point_without_nodes_fails():
    with pytest.raises(stress.BenchError):
        stress.nodeset("Error: no such vector\n")


def core(devices=stress.DEVICES):
    lines = [".subckt sw_core ant ant_n tx rx g_tx_se g_tx_sh g_rx_se g_rx_sh vb vss"]
    for number, (drain, gate, source) in enumerate(devices.values()):
        lines.append(f"X{number} {source} {gate} {drain} vss sg13_hv_nmos w=20u l=0.45u")
        lines.append(f"X{number}b {drain} {gate} {source} vss sg13_hv_nmos w=20u l=0.45u")
    lines.append("X99 ant_n ant cap_cmim l=64.5u w=64.5u")
    return "\n".join(lines + [".ends"]) + "\n"


def test_a_core_that_holds_every_device_passes():
    stress.check_devices(core())
    assert settled.missing_nets(core(), stress.PROBES) == []


def test_a_device_on_other_nets_is_named():
    devices = dict(stress.DEVICES, tx_sh2=("tx_sh_mid", "tx_gsh2", "n17"))
    with pytest.raises(stress.BenchError, match="tx_sh2"):
        stress.check_devices(core(devices))
    assert settled.missing_nets(core(devices), stress.PROBES) == ["tx_ret"]


def figure_lines(text):
    return {line.split(" = ")[0]: line.split(" = ")[1] for line in text.splitlines() if " = " in line}


def test_a_figure_that_is_missing_or_not_finite_prints_failed(capsys):
    figures = {"burst_vg_max_v": 2.83, "burst_vds_max_v": float("nan"), "mismatch_vg_max_v": 3.07,
               "mismatch_vds_max_v": 2.42, "mismatch_survive_dbm": None}
    assert report(stress.FIGURES, figures) == 1
    printed = figure_lines(capsys.readouterr().out)
    assert list(printed) == list(stress.FIGURES)
    assert printed["burst_vds_max_v"] == printed["mismatch_survive_dbm"] == "failed"
    assert not re.fullmatch(NUMBER, printed["burst_vds_max_v"])
    assert re.fullmatch(NUMBER, printed["burst_vg_max_v"]) and float(printed["burst_vg_max_v"]) == 2.83


def test_every_figure_prints_a_number_when_all_are_found(capsys):
    figures = dict.fromkeys(stress.FIGURES, 3.0)
    assert report(stress.FIGURES, figures) == 0
    printed = figure_lines(capsys.readouterr().out)
    assert all(re.fullmatch(NUMBER, value) for value in printed.values())


def test_the_bench_fails_without_its_environment():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "wanswitch.stress"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert all(f"{name} = failed" in done.stdout for name in stress.FIGURES)


def test_the_settled_case_reads_the_last_run_of_the_p1db_bench_at_16_dbm(tmp_path):
    t = np.linspace(0, settled.RUN_NS * 1e-9, 1201)
    vectors = {f"v({stress.probe(net)})": voltage for net, voltage in waveforms(t).items()}
    rawcases.write_tran(tmp_path / "level16_2.raw", t, vectors)
    step = {"level": 16, "attempt": 3, "rectified": 2.3e-6, "state": {"ant": 1.23, "vb": 1.20}}
    figures = settled.settled_stress(tmp_path, {"settled": [step]})
    assert figures["vg_max_v"] == pytest.approx(2.8, abs=1e-2)
    assert figures["vds_max_v"] == pytest.approx(1.7, abs=1e-2)
    # +16 dBm ran away or stayed below the onset, so no settled run gives the voltages
    assert settled.settled_stress(tmp_path, {"settled": [dict(step, level=15)]}) is None
