import numpy as np
import pytest

import rawcases
from wanswitch import esd
from wanswitch.raw import RawError, read

CORE = """* extracted core
.subckt sw_core ant ant_n tx rx g_tx_se g_tx_sh g_rx_se g_rx_sh vb vss
X0 ant_n tx_gse1 tx_se_mid vss sg13_hv_nmos w=20u l=0.45u
X1 ant_n ant cap_cmim l=64.5u w=64.5u
X2 tx_se_mid tx_gse2 tx_n vss sg13_hv_nmos w=20u l=0.45u
X3 ant_n ant cap_cmim l=64.5u w=64.5u
X4 tx_ret vss cap_cmim l=41u w=82u
R5 vb ant_n 20k
.ends
"""

TOP = """.subckt wanswitch_analog ant tx rx tx_on rx_on bias_en pre ready vdd33 vdd12 vss
xcore ant ant_n tx rx g_tx_se g_tx_sh g_rx_se g_rx_sh vb vss sw_core
.ends
"""


def test_every_mim_and_gate_is_found_once():
    ports, mims, gates, bodies = esd.core_devices(CORE)
    assert ports[:2] == ["ant", "ant_n"]
    assert mims == [("ant_n", "ant"), ("tx_ret", "vss")]
    assert gates == [("tx_gse1", "ant_n"), ("tx_gse1", "tx_se_mid"), ("tx_gse2", "tx_n"), ("tx_gse2", "tx_se_mid")]
    assert bodies == [("tx_gse1", "vss"), ("tx_gse2", "vss")]


def test_a_netlist_without_the_core_fails():
    with pytest.raises(esd.BenchError):
        esd.core_devices(CORE.replace("sw_core", "other"))
    with pytest.raises(esd.BenchError):
        esd.core_devices(CORE.replace("cap_cmim", "cap_other"))


def test_core_ports_take_the_deck_names():
    names = esd.core_nets(TOP, esd.core_devices(CORE)[0])
    assert names["ant"] == "ant" and names["tx"] == "tx"
    assert names["ant_n"] == "xana.ant_n" and names["vb"] == "xana.vb"
    assert names["vss"] == "0"
    with pytest.raises(esd.BenchError):
        esd.core_nets(TOP, ["ant", "ant_n"])


def strike(tmp_path, first, second):
    t = np.linspace(0, 20e-9, 2001)
    pulse = np.exp(-((t - 5e-9) / 2e-9) ** 2)
    rawcases.write_tran(tmp_path / "esd.raw", t, {
        "v(ant)": first * pulse, "v(xana.ant_n)": second * pulse, "v(xana.xcore.tx_n)": 0.5 * pulse})
    return read(tmp_path / "esd.raw")


def test_the_worst_pair_is_picked_in_either_order(tmp_path):
    names = {"ant": "ant", "ant_n": "xana.ant_n", "tx_n": "xana.xcore.tx_n", "vss": "0"}
    pairs = [("ant", "vss"), ("ant_n", "vss"), ("tx_n", "vss")]
    peak, pair = esd.worst(strike(tmp_path, 8.0, 3.0), pairs, names)
    assert peak == pytest.approx(8.0, rel=1e-3) and pair == ("ant", "vss")
    peak, pair = esd.worst(strike(tmp_path, 3.0, -8.0), pairs, names)
    assert peak == pytest.approx(8.0, rel=1e-3) and pair == ("ant_n", "vss")
    peak, pair = esd.worst(strike(tmp_path, 3.0, 8.0), list(reversed(pairs)), names)
    assert pair == ("ant_n", "vss")


def test_time_above_the_rating(tmp_path):
    names = {"ant": "ant", "vss": "0"}
    raw = strike(tmp_path, 6.6, 0.0)
    # a gaussian of 6.6 V peak and 2 ns width exceeds 3.3 V for 2 * 2 ns * sqrt(ln 2)
    assert esd.above(raw, ("ant", "vss"), names) == pytest.approx(4 * np.sqrt(np.log(2)), rel=0.01)


def test_the_bench_fails_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert esd.main([]) == 1
    assert "mim_v = failed" in capsys.readouterr().out


def test_a_garbled_raw_file_fails(tmp_path):
    (tmp_path / "esd_0.raw").write_text("Title: esd\nNo. Variables: x\n")
    with pytest.raises(RawError):
        read(tmp_path / "esd_0.raw")
