import json

import pytest

from wanswitch import flow

SETUP = """max_delay/setup group path delay

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
ready (output)                          4.0000    1.0141    2.9859 (MET)

max_delay/setup group clk

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
ready (output)                         25.0500    1.9809   23.0691 (MET)
"""

HOLD_MISSED = """min_delay/hold group clk

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
streak[0]$_DFF_PN0_/D (sg13g2_dfrbpq_1)    0.3128    0.2100   -0.1028 (VIOLATED)
"""

HOLD_MET = HOLD_MISSED.replace("0.2100   -0.1028 (VIOLATED)", "0.4363    0.1235 (MET)")

ROUTE = {
    "detailedroute__route__drc_errors__iter:0": 51,
    "detailedroute__route__drc_errors": 3,
    "detailedroute__antenna__violating__nets": 2,
}


def test_least_slack_over_groups():
    assert flow.worst_slack(SETUP) == pytest.approx(2.9859)


def test_violated_slack_keeps_its_sign():
    assert flow.worst_slack(HOLD_MISSED) == pytest.approx(-0.1028)


def test_report_without_paths_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack("No paths found.\n")


def test_garbled_slack_line_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack(SETUP.replace("2.9859 (MET)", "2.98x9 (MET)"))


def test_route_adds_drc_and_antenna():
    assert flow.route_violations(ROUTE) == 5


@pytest.mark.parametrize("key", ["detailedroute__route__drc_errors",
                                 "detailedroute__antenna__violating__nets"])
def test_route_metric_missing_fails(key):
    metrics = dict(ROUTE)
    del metrics[key]
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics)


def test_route_metric_not_a_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(dict(ROUTE, detailedroute__route__drc_errors="ERR"))


def write_run(work, hold_slow, hold_fast):
    logs = work / "logs" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    reports = work / "reports" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps(ROUTE))
    for corner in flow.CORNERS:
        (reports / f"seq_setup_{corner}.rpt").write_text(SETUP)
    (reports / "seq_hold_slow.rpt").write_text(hold_slow)
    (reports / "seq_hold_fast.rpt").write_text(hold_fast)
    return reports


@pytest.mark.parametrize("slow, fast", [(HOLD_MET, HOLD_MISSED), (HOLD_MISSED, HOLD_MET)])
def test_worst_corner_in_either_order(tmp_path, slow, fast):
    write_run(tmp_path, slow, fast)
    figures, slacks, errors = flow.read_figures(tmp_path)
    assert errors == {}
    assert figures == {
        "route_violations": 5,
        "setup_slack_ns": pytest.approx(2.9859),
        "hold_slack_ns": pytest.approx(-0.1028),
    }
    assert slacks["hold", "slow"] != slacks["hold", "fast"]


def test_missing_corner_report_fails_its_figure_only(tmp_path):
    reports = write_run(tmp_path, HOLD_MET, HOLD_MET)
    (reports / "seq_hold_fast.rpt").unlink()
    figures, _, errors = flow.read_figures(tmp_path)
    assert set(errors) == {"hold_slack_ns"}
    assert "hold_slack_ns" not in figures
    assert figures["setup_slack_ns"] == pytest.approx(2.9859)


def test_empty_run_folder_fails_every_figure(tmp_path):
    figures, _, errors = flow.read_figures(tmp_path)
    assert figures == {}
    assert set(errors) == set(flow.FIGURES)


def test_flow_that_cannot_run_prints_failed(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.chdir(tmp_path)
    assert flow.main() == 1
    lines = capsys.readouterr().out.splitlines()
    for name in flow.FIGURES:
        assert f"{name} = failed" in lines
