import pytest

from wanswitch import logic

CHECK_LOG = """seq check against the reference model
FAIL at 4359.375 ns: after the clock edge: ready rx_on tx_on pre bias_en 01001, model 00001 in BREAK, 15 cycles
FAIL at 4375.000 ns: at the falling clock edge: ready rx_on tx_on pre bias_en 01001, model 00001 in BREAK, 15 cycles
random sequence: 20000 cycles, seed 1, 72 inputs changed in the instant of a clock edge
state       entries   cycles   resets
OFF              62     1043        8
READY dropped between clock edges 24 times
30592 clock edges, 62660 comparisons
failures = 2
tb/seq_check_tb.sv:804: $finish called at 96053687700 (10fs)
"""


def test_a_good_log_gives_its_count():
    assert logic.result(CHECK_LOG, "failures") == 2
    assert logic.result("seq reset test\nreset_unknowns = 0\n", "reset_unknowns") == 0
    assert logic.result("reset_unknowns = 17\n", "reset_unknowns") == 17


def test_the_count_of_the_other_testbench_is_not_taken():
    with pytest.raises(logic.BenchError):
        logic.result(CHECK_LOG, "reset_unknowns")


def test_a_missing_line_fails():
    with pytest.raises(logic.BenchError):
        logic.result("seq check against the reference model\nwatchdog\n", "failures")
    with pytest.raises(logic.BenchError):
        logic.result("", "failures")


@pytest.mark.parametrize("line", [
    "failures = ",
    "failures = x",
    "failures = -1",
    "failures = 3 of 5",
    "failures = 2.5",
    "failures = failed",
])
def test_a_garbled_line_fails(line):
    with pytest.raises(logic.BenchError):
        logic.result(f"seq check against the reference model\n{line}\n", "failures")


def test_two_result_lines_fail():
    with pytest.raises(logic.BenchError):
        logic.result("failures = 0\nfailures = 4\n", "failures")


def test_the_coverage_table_is_cut_from_the_log():
    table = logic.coverage(CHECK_LOG)
    assert table.startswith("random sequence: 20000 cycles")
    assert table.endswith("62660 comparisons\n")
    assert "failures" not in table


def test_a_missing_folder_prints_failed(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([]) == 1
    assert capsys.readouterr().out == "failures = failed\nreset_unknowns = failed\n"


def test_missing_sources_print_failed(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main([]) == 1
    assert capsys.readouterr().out == "failures = failed\nreset_unknowns = failed\n"
