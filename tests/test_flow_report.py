"""Reading the flow's route metrics, corner slack and power report."""

import importlib.util
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parents[1] / "benches" / "flow.py"
SPEC = importlib.util.spec_from_file_location("flow", PATH)
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# route
def test_clean_route():
    assert bench.route_violations(case("flow_route_good.json")) == 0


def test_route_with_violations():
    assert bench.route_violations(case("flow_route_violations.json")) == 3


@pytest.mark.parametrize("name", ["flow_route_missing.json", "flow_route_garbled.json"])
def test_route_count_missing_or_garbled(name):
    with pytest.raises(bench.ReportError):
        bench.route_violations(case(name))


def test_route_metrics_not_json():
    with pytest.raises(bench.ReportError):
        bench.route_violations("Number of violations = 0")


# slack
def test_worst_of_slow_setup_and_fast_hold():
    table = bench.corner_slack(case("flow_slack_good.rpt"))
    assert bench.worst_slack(table) == pytest.approx((11.0959, 0.1767))


def test_worst_of_fast_setup_and_slow_hold():
    table = bench.corner_slack(case("flow_slack_swapped.rpt"))
    assert bench.worst_slack(table) == pytest.approx((8.25, 0.05))


def test_typical_corner_is_not_judged():
    table = bench.corner_slack(case("flow_slack_violations.rpt"))
    table["typ"] = (-5.0, -5.0)
    assert bench.worst_slack(table) == pytest.approx((-0.312, -0.041))


def test_missing_corner():
    table = bench.corner_slack(case("flow_slack_missing.rpt"))
    with pytest.raises(bench.ReportError, match="fast"):
        bench.worst_slack(table)


def test_garbled_slack():
    with pytest.raises(bench.ReportError):
        bench.corner_slack(case("flow_slack_garbled.rpt"))


@pytest.mark.parametrize("text", ["", "slow 1.0 0.1\n", "corner setup_ns hold_ns\nslow 1e39 0.1\n",
                                  "corner setup_ns hold_ns\nslow nan 0.1\n"])
def test_slack_table_without_header_or_path(text):
    with pytest.raises(bench.ReportError):
        bench.corner_slack(text)


# power
def test_typical_power_scaled_to_10_mhz():
    internal, switching, leakage, total = bench.corner_power(case("flow_power_good.rpt"))
    assert (internal, switching, leakage, total) == pytest.approx((3.27e-5, 3.92e-6, 2.92e-8, 3.66e-5))
    assert bench.power_uw(internal, switching, leakage) == pytest.approx(36.62 * 0.4 + 0.0292, abs=1e-3)
    assert bench.power_uw(internal, switching, leakage, mhz=25.0) == pytest.approx(36.6492)


@pytest.mark.parametrize("name", ["flow_power_missing.rpt", "flow_power_garbled.rpt"])
def test_power_missing_or_garbled(name):
    with pytest.raises(bench.ReportError):
        bench.corner_power(case(name))
