import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import rawcases
from wanswitch import settled
from wanswitch.raw import read

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 2.441e9

TOP = """* top
.subckt wanswitch_analog ant tx rx tx_on rx_on bias_en pre ready vdd33 vdd12 vss
xbias en_b pre_b vb v90 vdd33 vss bias
xcore ant ant_n tx rx g_tx_se g_tx_sh g_rx_se g_rx_sh vb vss sw_core
c_wire_vb vb vss 60f m=1
.ends
"""


def test_flat_top_moves_the_core_onto_its_ammeters():
    lines = settled.flat_top(TOP).splitlines()
    assert "xbias en_b pre_b vb v90 vdd33 vss bias" in lines
    assert "c_wire_vb vb vss 60f m=1" in lines
    assert "xcore ant ant_n tx rx g_tx_se g_tx_sh g_rx_se g_rx_sh vb core_vss sw_core" in lines


@pytest.mark.parametrize("text", [
    TOP.replace("wanswitch_analog", "other_top"),
    TOP.replace("vdd12 vss\n", "vss vdd12\n", 1),
    TOP.replace("vb vss sw_core", "vss vb sw_core"),
    TOP.replace("xcore", "xcpu"),
])
def test_flat_top_refuses_a_top_it_does_not_know(text):
    with pytest.raises(settled.BenchError):
        settled.flat_top(text)


CORE = """.subckt sw_core ant ant_n tx rx g_tx_se g_tx_sh g_rx_se g_rx_sh vb vss
X0 ant_n tx_gse1 tx_se_mid vss sg13_hv_nmos w=20u l=0.45u
X1 tx_se_mid tx_gse2 tx_n vss sg13_hv_nmos w=20u l=0.45u
X2 tx_n tx_gsh1 tx_sh_mid vss sg13_hv_nmos w=20u l=0.45u
X3 tx_sh_mid tx_gsh2 tx_ret vss sg13_hv_nmos w=20u l=0.45u
X4 ant_n rx_gse1 rx_se_mid vss sg13_hv_nmos w=20u l=0.45u
X5 rx_se_mid rx_gse2 rx_n vss sg13_hv_nmos w=20u l=0.45u
X6 rx_n rx_gsh1 rx_sh_mid vss sg13_hv_nmos w=20u l=0.45u
X7 rx_sh_mid rx_gsh2 rx_ret vss sg13_hv_nmos w=20u l=0.45u
.ends
"""


def test_a_core_with_every_net_passes():
    assert settled.missing_nets("* cells\n" + CORE) == []


def test_a_core_without_a_labelled_net_is_named():
    assert settled.missing_nets(CORE.replace("tx_sh_mid", "n17")) == ["tx_sh_mid"]
    assert settled.missing_nets(CORE.replace("rx_gse2", "rx_gse2_x")) == ["rx_gse2"]
    assert settled.missing_nets(CORE.replace("sw_core", "core")) == ["sw_core"]


def origin():
    # TX mode: series gates of the TX arm and shunt gates of the RX arm at the driver's 3 V
    values = {key: 1.0 for key in settled.SET}
    values.update({key: 0.0 for key in settled.GATES})
    values.update(tx_gse1=3.0, tx_gse2=3.0, rx_gsh1=3.0, rx_gsh2=3.0)
    return values


def run_vectors(t, tx_swing=2.0, ant_swing=1.5):
    phase = 2 * np.pi * FREQUENCY * t
    # 1.5 dB below 10 dBm at ANT, in 50 ohm
    peak = np.sqrt(2 * 50 * 1e-3 * 10 ** (8.5 / 10))
    flat = np.ones_like(t)
    return {
        "v(env)": 2.0 * flat,
        "v(ant)": peak * np.sin(phase),
        "v(vb)": 1.20 * flat,
        "v(ant_n)": 1.25 + ant_swing * np.sin(phase),
        "v(xcore.tx_n)": 1.40 + tx_swing * np.sin(phase),
        "v(xcore.tx_ret)": 1.21 * flat,
        "v(xcore.rx_n)": 1.22 * flat,
        "v(xcore.tx_sh_mid)": 1.30 + 1.0 * np.sin(phase),
        "v(xcore.rx_se_mid)": 1.24 + 0.7 * np.sin(phase),
        "i(vbody)": -0.8e-6 + 30e-3 * np.cos(phase),
        **{f"v(xcore.{name})": 0.01 * flat for name in settled.GATES},
        "v(xcore.tx_gse1)": 2.96 + 2.0 * np.sin(phase),
    }


def test_measure_reads_loss_current_and_means(tmp_path):
    t = np.arange(0, 6e-9, 5e-12)
    rawcases.write_tran(tmp_path / "run.raw", t, run_vectors(t))
    found = settled.measure(read(tmp_path / "run.raw"), 10, 4)
    assert found["level"] - found["pout"] == pytest.approx(1.5, abs=1e-3)
    assert found["rectified"] == pytest.approx(0.8e-6, abs=1e-8)
    assert found["state"]["vb"] == pytest.approx(1.20, abs=1e-6)
    assert found["state"]["ant"] == pytest.approx((1.40 + 1.25) / 2, abs=1e-5)
    assert found["state"]["tx_sh_mid"] == pytest.approx(1.30, abs=1e-5)
    assert found["state"]["tx_gse1"] == pytest.approx(2.96, abs=1e-5)
    assert found["state"]["rx_gsh2"] == pytest.approx(0.01, abs=1e-6)


@pytest.mark.parametrize("tx_swing, ant_swing, lowest", [(2.0, 1.5, -0.60), (1.0, 1.5, -0.25)])
def test_measure_takes_the_lower_of_the_two_nodes(tmp_path, tx_swing, ant_swing, lowest):
    t = np.arange(0, 6e-9, 5e-12)
    rawcases.write_tran(tmp_path / "run.raw", t, run_vectors(t, tx_swing, ant_swing))
    assert settled.measure(read(tmp_path / "run.raw"), 10, 4)["lowest"] == pytest.approx(lowest, abs=2e-3)


def test_measure_fails_on_a_missing_vector(tmp_path):
    t = np.arange(0, 6e-9, 5e-12)
    vectors = run_vectors(t)
    del vectors["i(vbody)"]
    rawcases.write_tran(tmp_path / "run.raw", t, vectors)
    with pytest.raises(settled.RawError):
        settled.measure(read(tmp_path / "run.raw"), 10, 4)


def test_targets_follow_the_operating_point_and_the_spread_of_the_antenna_cluster():
    start = origin()
    # the bias network's share for each return: 1/6 of the antenna cluster's rise at the TX
    # return, 1/11 at the RX cluster
    per_amp = {key: 306e3 for key in settled.SET}
    per_amp.update(ant=312e3, tx_ret=307e3, rx=306e3 + 6e3 / 11)
    last = {
        "means": {"vb": 1.0, "ant_n": 0.96, "xcore.tx_n": 1.08, "xcore.tx_ret": 1.0, "xcore.rx_n": 1.0},
        "state": {"vb": 1.0, "ant": 1.0, "tx_ret": 1.0, "rx": 1.0},
    }
    # the operating point with 1 uA in place, here the network's response scaled
    state = {key: start[key] + per_amp[key] * 1e-6 if key in settled.CLUSTERS else start[key] for key in settled.SET}
    wanted = settled.targets(state, per_amp, last)
    assert wanted["vb"] == pytest.approx(1.306)
    assert wanted["ant"] == pytest.approx(1.312)
    assert wanted["tx_gse2"] == 3.0 and wanted["tx_gsh1"] == 0.0
    # tx_n at 1.392 and ant_n at 1.272 once the cluster has risen by 0.312 V
    assert wanted["tx_ret"] == pytest.approx(1.306 + (1.392 - 1.306) / 6)
    assert wanted["rx"] == pytest.approx(1.306 + (1.272 - 1.306) / 11)
    assert wanted["tx_sh_mid"] == pytest.approx((1.392 + wanted["tx_ret"]) / 2)
    assert wanted["rx_se_mid"] == pytest.approx((1.272 + wanted["rx"]) / 2)


def test_a_run_that_writes_no_raw_file_fails(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("rc\nv1 a 0 1\nr1 a b 1k\nc1 b 0 1p\n.control\n$analyses\n.endc\n.end\n")
    monkeypatch.setattr(settled, "DECK", deck)
    bench = settled.Bench.__new__(settled.Bench)
    bench.folder, bench.header, bench.netlist, bench.runs, bench.nanoseconds = tmp_path, "", "", 0, 0.0
    bench.template = settled.Template(deck.read_text())
    raw = bench.simulate("good", "0 0", 1.0)
    assert raw.real("time")[-1] == pytest.approx(1e-9)
    deck.write_text("rc\nv1 a 0 1\nr1 a b 1k\nc1 b 0 1p\n.control\nop\n.endc\n.end\n")
    bench.template = settled.Template(deck.read_text())
    with pytest.raises(settled.BenchError):
        bench.simulate("none", "0 0", 1.0)


def test_the_bench_fails_without_its_environment():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "wanswitch.settled"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "p1db_dbm = failed" in done.stdout


# trials of one level as (injection A, rectified A, loss dB), from a run at ss_hot whose bias ran away
RUNAWAY = [(0.676e-6, 3.848e-6, 1.990), (0.849e-6, 1.696e-6, 2.112), (0.968e-6, 1.341e-6, 2.214),
           (1.078e-6, 1.328e-6, 2.327), (1.300e-6, 1.703e-6, 2.635), (1.703e-6, 3.116e-6, 3.399)]


def test_a_level_that_rectifies_more_than_every_injection_past_1_db_runs_away():
    assert settled.runaway(RUNAWAY, 1.571)


def test_a_level_still_short_of_1_db_does_not_count():
    assert not settled.runaway(RUNAWAY, 2.5)
    assert not settled.runaway(RUNAWAY[:4], 1.571)


def test_a_trial_that_rectifies_less_than_it_injects_leaves_a_settled_state_possible():
    trials = RUNAWAY[:3] + [(1.078e-6, 1.0e-6, 2.327)] + RUNAWAY[4:]
    assert not settled.runaway(trials, 1.571)


def test_losses_or_injections_out_of_order_are_not_a_runaway():
    assert not settled.runaway(list(reversed(RUNAWAY)), 1.571)
    swapped = RUNAWAY[:4] + [(1.300e-6, 1.703e-6, 3.399), (1.703e-6, 3.116e-6, 2.635)]
    assert not settled.runaway(swapped, 1.571)
    assert not settled.runaway(RUNAWAY[:1], 0.0)


def test_a_point_between_settled_levels_is_printed_to_the_quarter_db_below():
    assert settled.reported(17.37, True, None)[0] == 17.25
    assert settled.reported(17.0, True, None)[0] == 17.0
    assert settled.reported(16.99, True, None)[0] == 16.75


def test_a_runaway_prints_the_lower_end_and_a_sweep_without_compression_its_ceiling():
    printed, why = settled.reported(15.0, False, 16)
    assert printed == 15.0 and "between +15 and +16 dBm" in why
    printed, why = settled.reported(20.0, False, None)
    assert printed == 20.0 and "ceiling" in why
    printed, why = settled.reported(18.0, False, None, unsettled_above=19)
    assert printed == 18.0 and "lower bound" in why and "did not settle" in why


def test_burst_start_is_settled_less_stepped_loss_where_a_level_settled():
    stepped = [{"level": level, "pout": level - 1.5 - 0.01 * level} for level in range(0, 17)]
    found = [dict(step, pout=step["pout"] - (0.2 if step["level"] >= 14 else 0.0)) for step in stepped[:15]]
    droop = settled.burst_start(found, stepped)
    assert droop[12] == pytest.approx(0.0)
    assert droop[14] == pytest.approx(0.2)
    assert droop[16] is None


def test_the_plan_settles_every_second_level_down_from_the_staircase_top():
    assert settled.plan(12, 2) == [12, 14, 16]
    assert settled.plan(13, 2) == [14, 16]
    assert settled.plan(0, 1) == list(range(0, 17))


def test_above_the_plan_the_levels_go_up_a_db_at_a_time_to_the_ceiling():
    assert settled.next_level(16) == 17
    assert settled.next_level(19) == 20
    assert settled.next_level(20) is None


def test_every_level_that_the_plan_settles_has_a_staircase_step():
    assert set(settled.plan(settled.ONSET_FROM - settled.BELOW_ONSET, settled.STRIDE)) <= set(settled.LEVELS)
    assert settled.PLAN_TOP == settled.LEVELS[-1]
    assert set(settled.plan(0, 1)) <= set(settled.EVERY_LEVEL)


def test_the_first_guess_carries_the_growth_of_the_last_two_settled_levels():
    found = [{"level": 12, "injection": 0.2e-6}, {"level": 14, "injection": 0.8e-6}]
    assert settled.first_guess(16, found, None, {}) == pytest.approx(3.2e-6)
    # growth held to MAX_GROWTH per dB
    steep = [{"level": 14, "injection": 0.1e-6}, {"level": 15, "injection": 10e-6}]
    assert settled.first_guess(16, steep, None, {}) == pytest.approx(10e-6 * settled.MAX_GROWTH)
    assert settled.first_guess(12, [], None, {}) == 0.0
