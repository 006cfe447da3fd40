import numpy as np
import pytest

import rawcases
from wanswitch import datasheet


LIMITS = {"spec": [
    {"name": "il_tx", "figure": "sp_tx.il_db", "max": 1.8, "unit": "dB", "about": "loss"},
    {"name": "iso_tx", "figure": "sp_tx.iso_db", "min": 25, "unit": "dB", "about": "isolation"},
    {"name": "ipd", "figure": "current.pd_na", "max": 100, "unit": "nA", "about": "power-down", "stretch": True},
    {"name": "flow_setup", "figure": "flow.setup_slack_ns", "min": 0, "unit": "ns", "about": "setup"},
]}


def value(row, where, number, netlist="schematic"):
    return {"row": row, "where": where, "value": str(number), "unit": "", "netlist": netlist}


def test_limits_read_as_in_the_specification():
    assert datasheet.limit_text({"max": 1.8}) == "at most 1.8"
    assert datasheet.limit_text({"min": 25}) == "at least 25"
    assert datasheet.limit_text({"min": 80, "max": 97}) == "80 to 97"


def test_every_place_is_listed_once_with_its_status():
    values = [value("il_tx", "tt", 1.17), value("il_tx", "ss_hot", 1.9), value("il_tx", "tt", 1.17),
              value("iso_tx", "tt", 24.0), value("ipd", "ff_hot", 1661), value("flow_setup", "tt", 2.99)]
    rows = datasheet.characteristics(LIMITS, values)
    assert [(row[3], row[6]) for row in rows] == [("tt", "met"), ("ss_hot", "missed"), ("tt", "missed"),
                                                  ("ff_hot", "missed, stretch"), ("tt", "met")]
    assert rows[-1][5] == "routed netlist"


def test_a_row_without_a_figure_stays_open():
    rows = datasheet.characteristics(LIMITS, [value("il_tx", "tt", 1.17)])
    assert rows[1][4] == "not measured" and rows[1][6] == "open"


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path)


def sp_runs(folder, s22, modes=("tx", "rx")):
    frequency = np.linspace(2.400e9, 2.4835e9, 12)
    for mode in modes:
        for offset, corner in enumerate(datasheet.CORNERS):
            run = folder / "spec" / f"sp_{mode}" / corner
            run.mkdir(parents=True)
            rawcases.write_sp(run / f"sp_{mode}.raw", frequency,
                              rawcases.switch_s(frequency, mode, 1.2, 40.0, -18.0, s22[mode] + offset))


def test_port_match_reads_each_throw_at_each_corner(tmp_path):
    sp_runs(tmp_path, {"tx": -16.0, "rx": -21.0})
    rows = datasheet.port_match(tmp_path)
    assert rows == [("TX in TX mode (dB)", "-16.0", "-15.0", "-14.0", "-13.0"),
                    ("RX in RX mode (dB)", "-21.0", "-20.0", "-19.0", "-18.0")]


def test_port_match_fails_without_an_rx_run(tmp_path):
    sp_runs(tmp_path, {"tx": -16.0}, modes=("tx",))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.port_match(tmp_path)


def test_port_match_catches_a_swapped_throw(tmp_path):
    sp_runs(tmp_path, {"tx": -16.0, "rx": -21.0})
    wrong = tmp_path / "spec" / "sp_rx" / "ss_hot" / "sp_rx.raw"
    frequency = np.linspace(2.400e9, 2.4835e9, 12)
    rawcases.write_sp(wrong, frequency, rawcases.switch_s(frequency, "tx", 1.2, 40.0, -18.0, -20.0))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.port_match(tmp_path)


def p1db_runs(folder, beyond):
    for corner in datasheet.CORNERS:
        run = folder / "spec" / "p1db" / corner
        run.mkdir(parents=True)
        top = 15 if corner == "ss_hot" and beyond else 20
        stepped = [{"level": level, "pout": level - 1.5} for level in range(0, 21)]
        steps = [dict(step, pout=step["pout"] - 0.01 * max(step["level"] - 11, 0)) for step in stepped[:top + 1]]
        run.joinpath("settled.json").write_text(datasheet.json.dumps(
            {"settled": steps, "unsettled": stepped, "beyond": 16 if corner == "ss_hot" and beyond else None}))


def test_compression_tells_a_ceiling_from_a_bound(tmp_path):
    p1db_runs(tmp_path, beyond=True)
    values = [value("p1db_tx", corner, 15.0 if corner == "ss_hot" else 20.0) for corner in datasheet.CORNERS]
    rows = {row[0]: row for row in datasheet.compression(tmp_path, values)}
    assert rows["ss_hot"][1] == "+15" and "between +15 and +16" in rows["ss_hot"][2]
    assert rows["tt"][1] == "+20" and "ceiling" in rows["tt"][2]
    # burst-start droop at +12, +14 and +16 dBm, and none where the sweep stopped below it
    assert rows["tt"][3:] == ("0.010", "0.030", "0.050")
    assert rows["ss_hot"][5] == "not settled"


def test_compression_names_a_point_that_was_reached(tmp_path):
    p1db_runs(tmp_path, beyond=False)
    record = tmp_path / "spec" / "p1db" / "tt" / "settled.json"
    data = datasheet.json.loads(record.read_text())
    data["settled"][-1]["pout"] -= 1.0
    record.write_text(datasheet.json.dumps(data))
    values = [value("p1db_tx", corner, 19.75 if corner == "tt" else 20.0) for corner in datasheet.CORNERS]
    rows = {row[0]: row for row in datasheet.compression(tmp_path, values)}
    assert rows["tt"][1] == "+19.75" and "interpolated" in rows["tt"][2]


def test_compression_needs_every_corner(tmp_path):
    p1db_runs(tmp_path, beyond=False)
    values = [value("p1db_tx", corner, 16.0) for corner in datasheet.CORNERS if corner != "ff_hot"]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.compression(tmp_path, values)


def esd_runs(folder, text):
    for corner in datasheet.CORNERS:
        run = folder / "spec" / "esd" / corner
        run.mkdir(parents=True)
        run.joinpath("command.log").write_text(text)


def test_esd_reads_each_corner(tmp_path):
    esd_runs(tmp_path, "+2 kV, supplies unpowered: pin 8.20 V\nmim_v = 5.08\ngate_v = 5.791\npin_v = 8.2026\n")
    rows = datasheet.esd(tmp_path)
    assert rows[0] == ("tt", "8.20", "5.08", "5.79")
    assert len(rows) == 4


def test_esd_with_a_failed_figure_fails(tmp_path):
    esd_runs(tmp_path, "mim_v = failed\ngate_v = failed\npin_v = failed\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.esd(tmp_path)


def stress_runs(folder, skip=None):
    for corner in datasheet.CORNERS:
        for bench, text in (("p1db", "p1db_dbm = 16.5\nvg_max_v = 2.72\nvds_max_v = 1.29\n"),
                            ("stress", "burst_vg_max_v = 2.31\nburst_vds_max_v = 1.37\nmismatch_vg_max_v = 2.81\n"
                                       "mismatch_vds_max_v = 2.13\nmismatch_survive_dbm = 16\n")):
            run = folder / "spec" / bench / corner
            run.mkdir(parents=True, exist_ok=True)
            if (bench, corner) != skip:
                run.joinpath("command.log").write_text(text)


def test_power_handling_reads_the_settled_and_the_mismatch_figures(tmp_path):
    stress_runs(tmp_path)
    rows = {row[0]: row for row in datasheet.stress(tmp_path, tmp_path)}
    assert rows["ss_hot"] == ("ss_hot", "2.72", "1.29", "2.31", "2.81", "2.13", "+16")


def test_power_handling_needs_every_stress_run(tmp_path):
    stress_runs(tmp_path, skip=("stress", "ff_hot"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.stress(tmp_path, tmp_path)
