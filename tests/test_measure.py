import math
from pathlib import Path

import numpy as np
import pytest

from ganfll import measure
from ganfll.measure import MeasurementError

CASES = Path(__file__).parent / "cases"


def square_clock(freq, cycles, delay=0.0, edge=1e-10, vdd=1.2):
    """Trapezoidal clock given by its corner points, so linear interpolation is exact."""
    corners = []
    for k in range(cycles):
        start = delay + k / freq
        corners += [(start, 0.0), (start + edge, vdd), (start + 0.5 / freq, vdd), (start + 0.5 / freq + edge, 0.0)]
    time, value = zip(*corners)
    return np.array(time), np.array(value)


def test_rising_edges_of_a_sine_are_at_the_upward_zero_crossings():
    time = np.linspace(0, 1e-6, 100001)
    value = np.sin(2 * np.pi * 10e6 * time - 0.3)
    edges = measure.rising_edges(time, value, 0.0)
    expected = (0.3 / (2 * np.pi) + np.arange(10)) / 10e6
    assert edges.size == 10
    assert np.allclose(edges, expected[: edges.size], atol=1e-12)


def test_frequency_of_a_clock_is_not_doubled_or_halved():
    time, value = square_clock(10e6, 40, delay=3e-9)
    edges = measure.rising_edges(time, value, 0.6)
    assert edges[0] == pytest.approx(3e-9 + 0.5e-10)
    assert measure.frequency(edges, 32) == pytest.approx(10e6, rel=1e-9)


def test_frequency_needs_enough_edges():
    with pytest.raises(MeasurementError):
        measure.frequency([1e-7, 2e-7], 4)


def test_error_sign_follows_the_frequency():
    assert measure.error_pct(10.1e6, 10e6) == pytest.approx(1.0)
    assert measure.error_pct(9.95e6, 10e6) == pytest.approx(-0.5)
    with pytest.raises(MeasurementError):
        measure.error_pct(float("nan"), 10e6)


def settling(gain, start_error=0.02, updates=60, final=10e6):
    errors = start_error * (1.0 - gain) ** np.arange(updates)
    ends = 1e-6 + 0.4e-6 * np.arange(1, updates + 1)
    return ends, final * (1.0 + errors)


def test_lock_time_of_a_known_settling():
    ends, freqs = settling(0.6)
    locked, final = measure.lock_time(ends, freqs, start=1e-6)
    first_inside = int(np.ceil(np.log(1e-3 / 0.02) / np.log(0.4)))
    assert final == pytest.approx(10e6, rel=1e-9)
    assert locked == pytest.approx(ends[first_inside] - 1e-6, abs=1e-12)


def test_lock_time_fails_when_still_moving():
    ends = np.arange(1, 21) * 0.4e-6
    freqs = 10e6 * (1.0 + 0.01 * np.arange(20))
    with pytest.raises(MeasurementError):
        measure.lock_time(ends, freqs, start=0.0)


@pytest.mark.parametrize("gain", [0.3, 0.6, 0.9, 1.0, 1.2, 1.4])
def test_loop_gain_of_a_known_settling(gain):
    _, freqs = settling(gain)
    assert measure.loop_gain(freqs / 10e6 - 1.0) == pytest.approx(gain, rel=1e-6)


@pytest.mark.parametrize("gain", [0.9, 1.2])
def test_loop_gain_near_one_after_a_slew(gain):
    # a slew-limited start well above the linear region, then the settling steps
    errors = [0.30, 0.20, 0.10] + list(0.03 * (1.0 - gain) ** np.arange(8))
    assert measure.loop_gain(errors) == pytest.approx(gain, rel=1e-6)


def test_loop_gain_of_one_step_into_the_numerical_floor():
    # from -1% to +0.03%: L = 1.03, and the floor after it does not count
    errors = [-0.01, 3e-4, 2e-5, -3e-5, 1e-5]
    assert measure.loop_gain(errors) == pytest.approx(1.03, abs=0.005)


def test_loop_gain_needs_a_settling_region():
    with pytest.raises(MeasurementError):
        measure.loop_gain(np.zeros(20))
    with pytest.raises(MeasurementError):
        measure.loop_gain([0.2, 0.1])
    with pytest.raises(MeasurementError):
        measure.loop_gain([0.01, float("nan"), 0.001])
    with pytest.raises(MeasurementError):
        measure.loop_gain([0.01])


def test_supply_sensitivity_is_the_worst_slope_in_either_order():
    points = [(1.08, 10.000e6), (1.2, 10.010e6), (1.32, 10.012e6)]
    expected = 1e6 * (0.010e6 / np.mean([10.000e6, 10.010e6, 10.012e6]) / 0.12)
    assert measure.supply_sensitivity_ppm_per_v(points) == pytest.approx(expected)
    assert measure.supply_sensitivity_ppm_per_v(points[::-1]) == pytest.approx(expected)
    with pytest.raises(MeasurementError):
        measure.supply_sensitivity_ppm_per_v([(1.2, 10e6)])


def test_worst_error_keeps_its_sign_in_either_order():
    assert measure.worst_error_pct([0.2, -0.5, 0.4]) == -0.5
    assert measure.worst_error_pct([0.4, -0.5, 0.2]) == -0.5
    assert measure.worst_error_pct([-0.3, 0.6]) == 0.6
    with pytest.raises(MeasurementError):
        measure.worst_error_pct([])


def test_spread_of_a_positive_offset_is_a_higher_frequency():
    # 1 mV above the tap on a slope of -4.16 V/us crosses 0.24 ns early in 100 ns
    value = measure.spread_pct(1e-3, 0.0, -4.16e6, 100e-9)
    assert value == pytest.approx(100 * 1e-3 / 4.16e6 / 100e-9)
    assert value == pytest.approx(0.24, rel=0.01)
    assert measure.spread_pct(0.0, -1e-3, -4.16e6, 100e-9) == pytest.approx(-value)
    with pytest.raises(MeasurementError):
        measure.spread_pct(1e-3, 0.0, 4.16e6, 100e-9)


def test_wrdata_reads_pairs_and_rejects_garbage(tmp_path):
    good = measure.load_wrdata(CASES / "wrdata_two_vectors.txt", 2)
    assert good[0].size == 3 and good[1][1][2] == pytest.approx(0.3)
    with pytest.raises(MeasurementError):
        measure.load_wrdata(CASES / "wrdata_garbled.txt", 2)
    with pytest.raises(MeasurementError):
        measure.load_wrdata(CASES / "wrdata_two_vectors.txt", 1)
    with pytest.raises(MeasurementError):
        measure.load_wrdata(tmp_path / "missing.txt", 1)
