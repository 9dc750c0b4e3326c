import math

import numpy as np
import pytest

from ganfll import measure
from ganfll.measure import MeasurementError

F0 = 10e6


def alternating(mean, amplitude, count):
    """mean +- amplitude in turn: lag-one correlation below zero, so no widening."""
    return mean + amplitude * np.array([1.0 if k % 2 == 0 else -1.0 for k in range(count)])


def test_mean_and_error_of_an_alternating_series():
    mean, error = measure.mean_with_error(alternating(F0, 200.0, 8))
    assert mean == pytest.approx(F0)
    spread = 200.0 * math.sqrt(8 / 7)
    assert error == pytest.approx(spread / math.sqrt(8) / F0, rel=1e-9)


def test_a_correlated_series_gets_a_wider_error():
    # a slow drift: neighbours alike, lag-one correlation well above zero
    drift = F0 + 100.0 * np.array([-3, -2, -1, 0, 0, 1, 2, 3], dtype=float)
    _, plain = measure.mean_with_error(alternating(F0, float(np.std(drift, ddof=1)), 8))
    _, wide = measure.mean_with_error(drift)
    assert wide > 1.5 * plain
    assert wide <= 3.0 * plain


def test_mean_with_error_refuses_short_or_garbled_series():
    with pytest.raises(MeasurementError):
        measure.mean_with_error([F0, F0, F0])
    with pytest.raises(MeasurementError):
        measure.mean_with_error([F0, float("nan"), F0, F0])
    with pytest.raises(MeasurementError):
        measure.mean_with_error([-1.0, -2.0, -1.0, -2.0])


def points_from(slope_low, slope_high, amplitude, count=8):
    """Three supply points of update series with known half-slopes (ppm/V) and a known scatter."""
    freqs = {1.08: F0 * (1 - slope_low * 1e-6 * 0.12), 1.2: F0, 1.32: F0 * (1 + slope_high * 1e-6 * 0.12)}
    return {vdd: measure.mean_with_error(alternating(freq, amplitude, count)) for vdd, freq in freqs.items()}


def test_known_slopes_and_scatter():
    amplitude = 20.0  # 2 ppm of each update
    result = measure.supply_slopes(points_from(4640.0, 2450.0, amplitude))
    assert result["low"] == pytest.approx(4640.0, abs=1.0)
    assert result["high"] == pytest.approx(2450.0, abs=1.0)
    assert result["span"] == pytest.approx((4640.0 + 2450.0) / 2, abs=1.0)
    assert result["worst"] == pytest.approx(4640.0, abs=1.0)
    point_error = amplitude * math.sqrt(8 / 7) / math.sqrt(8) / F0
    assert result["resolution"] == pytest.approx(math.sqrt(2) * point_error / 0.12 * 1e6, rel=1e-3)


def test_a_falling_frequency_gives_negative_slopes():
    result = measure.supply_slopes(points_from(-3000.0, -1000.0, 0.0))
    assert result["low"] == pytest.approx(-3000.0, abs=1.0)
    assert result["high"] == pytest.approx(-1000.0, abs=1.0)
    assert result["worst"] == pytest.approx(3000.0, abs=1.0)


def test_a_curve_that_bends_back_has_a_small_span():
    result = measure.supply_slopes(points_from(4000.0, -4000.0, 0.0))
    assert result["span"] == pytest.approx(0.0, abs=1.0)
    assert result["worst"] == pytest.approx(4000.0, abs=1.0)


@pytest.mark.parametrize("low, high, worst", [(5000.0, 1000.0, 5000.0), (1000.0, 5000.0, 5000.0)])
def test_the_worst_half_is_taken_in_either_order(low, high, worst):
    points = points_from(low, high, 0.0)
    forward = measure.supply_slopes(dict(sorted(points.items())))
    backward = measure.supply_slopes(dict(sorted(points.items(), reverse=True)))
    assert forward["worst"] == pytest.approx(worst, abs=1.0)
    assert backward == pytest.approx(forward)


def test_the_resolution_follows_the_worse_point():
    points = points_from(4000.0, 1000.0, 0.0)
    points[1.08] = (points[1.08][0], 4e-5)
    coarse = measure.supply_slopes(points)["resolution"]
    points[1.08] = (points[1.08][0], 1e-5)
    assert measure.supply_slopes(points)["resolution"] == pytest.approx(coarse / 4, rel=1e-9)


def test_supply_slopes_refuse_garbled_points():
    good = points_from(4000.0, 1000.0, 10.0)
    with pytest.raises(MeasurementError):
        measure.supply_slopes({1.08: good[1.08], 1.32: good[1.32]})
    with pytest.raises(MeasurementError):
        measure.supply_slopes({1.08: good[1.08], 1.15: good[1.2], 1.32: good[1.32]})
    with pytest.raises(MeasurementError):
        measure.supply_slopes({**good, 1.08: (float("nan"), 1e-5)})
    with pytest.raises(MeasurementError):
        measure.supply_slopes({**good, 1.32: (F0, -1e-5)})
    with pytest.raises(MeasurementError):
        measure.supply_slopes({1.2: good[1.2], 1.25: good[1.08], 1.32: good[1.32]})
