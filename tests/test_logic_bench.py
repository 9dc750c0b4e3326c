import importlib.util
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parents[1] / "benches" / "logic.py"
SPEC = importlib.util.spec_from_file_location("logic_bench", PATH)
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

GOOD = """\
duty_pct = 48
phase_checks = 23996
overlap_checks = 3428
edge_checks = 3391
pulse_checks = 1675
clamp_releases = 3
ready_rises = 6
ready_falls = 5
range_applies = 8
failures = 0
tb/ganfll_phasegen_tb.sv:355: $finish called at 171052000 (1ps)
"""

FAILING = """\
error: 2305.0 ns: INT is 1 after a falling edge (h7, rising edge 19), expected 0
error: 2347.0 ns: INT fell on the wrong kind of edge (001)
""" + GOOD.replace("failures = 0", "failures = 1636")


def test_good_log():
    values = bench.parse_testbench(GOOD)
    assert values["failures"] == 0
    assert values["phase_checks"] == 23996
    assert values["duty_pct"] == 48


def test_failures_are_counted_not_raised():
    assert bench.parse_testbench(FAILING)["failures"] == 1636


def test_missing_failures_line_fails():
    with pytest.raises(bench.BenchError, match="missing"):
        bench.parse_testbench(GOOD.replace("failures = 0\n", ""))


@pytest.mark.parametrize("line", ["failures = none", "failures = -1", "failures = 0 of 7", "failures: 0"])
def test_garbled_failures_line_fails(line):
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.parse_testbench(GOOD.replace("failures = 0", line))


def test_repeated_line_fails():
    with pytest.raises(bench.BenchError, match="twice"):
        bench.parse_testbench(GOOD + "failures = 0\n")


def test_checks_that_did_not_run_fail():
    with pytest.raises(bench.BenchError, match="did not run"):
        bench.parse_testbench(GOOD.replace("phase_checks = 23996", "phase_checks = 0"))


def test_reset_log():
    values = bench.parse_reset("reset_checks = 9345\nunknown_outputs = 2\n")
    assert values["unknown_outputs"] == 2


def test_reset_log_without_its_count_fails():
    with pytest.raises(bench.BenchError, match="missing"):
        bench.parse_reset("reset_checks = 9345\n")
