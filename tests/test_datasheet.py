import pytest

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
