import math

import pytest

from ganfll import blocks, vco
from ganfll.measure import MeasurementError


def test_lowest_and_largest_in_either_order():
    forward = {"fast_1v08": 65.5, "slow_1v08": 71.2, "fast_1v32": 72.0}
    backward = dict(reversed(list(forward.items())))
    for figures in (forward, backward):
        assert blocks.lowest(figures) == ("fast_1v08", 65.5)
    droops = {"1v08": 0.56, "1v32": -0.58}
    for figures in (droops, dict(reversed(list(droops.items())))):
        assert blocks.largest_magnitude(figures) == ("1v32", -0.58)


def test_worst_of_nothing_or_of_a_non_number_fails():
    with pytest.raises(MeasurementError):
        blocks.lowest({})
    with pytest.raises(MeasurementError):
        blocks.largest_magnitude({"a": 1.0, "b": math.nan})
    with pytest.raises(MeasurementError):
        blocks.lowest({"a": None})


def test_deck_body_replaces_a_parameter_once():
    body = blocks.deck_body("integrator_gain.sp", {"vctrl": "0.35"})
    assert ".param range_bit=0 vctrl=0.35" in body
    assert not body.rstrip().endswith(".end")
    assert body.count("vctrl=") == 1


def test_deck_body_fails_on_an_unknown_parameter():
    with pytest.raises(MeasurementError):
        blocks.deck_body("integrator_gain.sp", {"vstart": "0.4"})


def test_solve_finds_a_known_root():
    calls = []

    def frequency(v):
        calls.append(v)
        return 2e6 + 40e6 * v - 10e6 * v * v

    x, points = vco.solve(frequency, 10e6, 0.3, 0.05, 1e-6)
    root = (40 - math.sqrt(40 ** 2 - 4 * 10 * 8)) / 20
    assert x == pytest.approx(root, rel=1e-5)
    assert len(points) == len(calls) <= 7


def test_solve_fails_on_a_falling_or_flat_function():
    with pytest.raises(MeasurementError):
        vco.solve(lambda v: 20e6 - 30e6 * v, 10e6, 0.3, 0.05, 1e-3)
    with pytest.raises(MeasurementError):
        vco.solve(lambda v: 5e6 + 1e3 * v, 10e6, 0.3, 0.05, 1e-3, tries=3)
