import tomllib
from pathlib import Path

import pytest

from wanswitch import current

ROOT = Path(__file__).resolve().parents[1]

LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "ff_hot"
[[corner]]
name = "ss_hot"

[[spec]]
name = "iactive"
figure = "current.active_ua"
corners = ["tt"]

[[spec]]
name = "ipd"
figure = "current.pd_na"
corners = ["ff_hot"]

[[spec]]
name = "wake"
figure = "system.wake_us"
"""


def test_each_corner_simulates_what_its_rows_judge():
    limits = tomllib.loads(LIMITS)
    assert current.wanted(limits, "tt") == {"active_ua"}
    assert current.wanted(limits, "ff_hot") == {"pd_na"}


def test_a_corner_that_no_row_names_runs_everything():
    assert current.wanted(tomllib.loads(LIMITS), "ss_hot") == {"pd_na", "active_ua"}


def test_a_row_without_corners_holds_at_every_corner():
    limits = tomllib.loads(LIMITS.replace('corners = ["tt"]\n', ""))
    assert current.wanted(limits, "ff_hot") == {"pd_na", "active_ua"}


def test_a_figure_the_bench_does_not_print_is_refused():
    with pytest.raises(current.BenchError):
        current.wanted(tomllib.loads(LIMITS.replace("current.pd_na", "current.pd_ua")), "tt")


def test_the_project_limits_run_the_wake_up_at_tt_only():
    limits = tomllib.loads((ROOT / current.LIMITS).read_text())
    assert current.wanted(limits, "tt") == {"active_ua"}
    assert current.wanted(limits, "ff_hot") == {"pd_na"}


def test_the_deck_stops_after_the_power_down_window_where_only_pd_na_is_wanted(monkeypatch):
    monkeypatch.chdir(ROOT)
    short = current.deck("h.spice", "c.spice", "cells.spice", "seq.spice", {"pd_na"})
    full = current.deck("h.spice", "c.spice", "cells.spice", "seq.spice", {"pd_na", "active_ua"})
    assert "tran 10n 0.4u" in short and "if 0" in short
    assert "tran 10n 3.385u" in full and "if 1" in full
    assert "$" not in full


def test_top_subckt_keeps_the_top_alone():
    text = """* netlist
.subckt wanswitch_analog ant tx vss
xcore ant tx vss sw_core
.ends
.subckt sw_core ant tx vss
r1 ant tx 1
.ends
"""
    top = current.top_subckt(text)
    assert top.startswith(".subckt wanswitch_analog") and "sw_core ant tx vss\nr1" not in top
    with pytest.raises(current.DeckError):
        current.top_subckt(text.replace("wanswitch_analog", "other"))


def test_figures_in_reads_ngspice_print_lines():
    log = "pd_na = 3.861610e+01\npd_vdd33_na = 7.19e+00\nother = 1\nactive_ua = -1.000000e+00\nactive_ua = 1.33e+01\n"
    assert current.figures_in(log, ("pd_na", "active_ua")) == {"pd_na": 38.6161, "active_ua": 13.3}
