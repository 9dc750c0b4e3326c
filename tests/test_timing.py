from pathlib import Path

import numpy as np
import pytest

from ganfll import timing
from ganfll.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"


def ramp_corners(edges, vdd, start_high=False):
    """Piecewise-linear corners of a waveform from (time, rising, 10-90% time) edges."""
    level = vdd if start_high else 0.0
    corners = [(0.0, level)]
    for time, rising, edge in edges:
        full = edge / 0.8
        low, high = (0.0, vdd) if rising else (vdd, 0.0)
        corners += [(time - full / 2, low), (time + full / 2, high)]
    return corners


def write_waves(path, on_delay, off_delay, vdd=1.2, period=100e-9, updates=10, span=1,
                dis_rise=60e-12, dis_fall=40e-12, other_edge=200e-12):
    """VCO clock and driver outputs, with DIS opening on the rising VCO edge of period 1 of each
    update and closing `span` periods later. Delays are from the VCO crossing mid-supply."""
    vco_edge = 100e-12
    vco, dis = [], []
    for k in range(4 * updates):
        start = k * period
        vco += [(start, True, vco_edge), (start + period / 2, False, vco_edge)]
        if k % 4 == 1:
            dis.append((start + on_delay, True, dis_rise))
            dis.append((start + span * period + off_delay, False, dis_fall))
    toggling = []
    for k in range(updates):
        toggling += [(k * 4 * period + 30e-9, True, other_edge), (k * 4 * period + 80e-9, False, other_edge)]
    once_falling = [(5e-9, True, 1e-9), (200e-9, False, other_edge)]
    once_rising = [(200e-9, True, other_edge)]
    shapes = {"cko": vco, "dis": dis, "disb": [(t, not rising, e) for t, rising, e in dis]}
    shapes.update({name: toggling for name in timing.OTHER_OUTPUTS})
    shapes.update({"clamp": once_falling, "clampb": once_rising, "ena": once_rising})
    end = 4 * updates * period
    corners = {name: ramp_corners(shapes[name], vdd, name == "disb") for name in timing.WAVES}
    grid = np.unique([time for points in corners.values() for time, _ in points] + [end])
    columns = []
    for name in timing.WAVES:
        times, values = zip(*corners[name])
        columns += [grid, np.interp(grid, times, values)]
    np.savetxt(path, np.column_stack(columns))
    return path


def test_delays_are_measured_from_each_window_own_vco_edge(tmp_path):
    path = write_waves(tmp_path / "waves.txt", on_delay=300e-12, off_delay=320e-12)
    on, off = timing.delays(path, 1.2, after_s=0.5e-6)
    assert on.size == off.size >= 8
    assert np.mean(on) == pytest.approx(300e-12, abs=0.2e-12)
    assert np.mean(off) == pytest.approx(320e-12, abs=0.2e-12)


def test_a_window_of_two_periods_fails(tmp_path):
    path = write_waves(tmp_path / "waves.txt", on_delay=300e-12, off_delay=300e-12, span=2)
    with pytest.raises(MeasurementError, match="2 VCO periods"):
        timing.delays(path, 1.2, after_s=0.5e-6)


def test_window_slope_keeps_its_sign_in_both_orders():
    on, off, window = timing.slopes_ps_per_v((1.08, 300e-12, 320e-12), (1.32, 252e-12, 278e-12))
    assert on == pytest.approx(-200.0)
    assert off == pytest.approx(-175.0)
    assert window == pytest.approx(25.0)
    _, _, shrinking = timing.slopes_ps_per_v((1.08, 300e-12, 320e-12), (1.32, 252e-12, 266e-12))
    assert shrinking == pytest.approx(-25.0)
    with pytest.raises(MeasurementError):
        timing.slopes_ps_per_v((1.32, 0, 0), (1.08, 0, 0))


def test_edge_times_pick_the_slower_direction(tmp_path):
    slow_rise = write_waves(tmp_path / "rise.txt", 300e-12, 300e-12, dis_rise=120e-12, dis_fall=40e-12)
    slow_fall = write_waves(tmp_path / "fall.txt", 300e-12, 300e-12, dis_rise=40e-12, dis_fall=120e-12)
    for path in (slow_rise, slow_fall):
        edges = timing.slowest_edges(path, 1.2, 0.11e-6, timing.DISCHARGE_GATES)
        assert edges["dis"] == pytest.approx(120e-12, rel=0.02)
        assert edges["disb"] == pytest.approx(120e-12, rel=0.02)
    others = timing.slowest_edges(slow_rise, 1.2, 0.11e-6, timing.OTHER_OUTPUTS)
    assert others["clamp"] == pytest.approx(200e-12, rel=0.02)
    assert max(others.values()) == pytest.approx(200e-12, rel=0.02)


def test_an_output_that_never_switches_fails():
    grid = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError, match="rise"):
        timing.edge_times(grid, np.zeros_like(grid), 1.2, 0.0)


def test_instants_fail_without_discharge_edges(tmp_path):
    path = tmp_path / "flat.txt"
    grid = np.linspace(0, 1e-6, 1001)
    columns = []
    for name in timing.WAVES:
        columns += [grid, 0.6 + 0.6 * np.sin(2e7 * np.pi * grid) if name == "cko" else np.zeros_like(grid)]
    np.savetxt(path, np.column_stack(columns))
    with pytest.raises(MeasurementError):
        timing.delays(path, 1.2, after_s=0.0)


def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(MeasurementError):
        timing.delays(tmp_path / "missing.txt", 1.2, after_s=0.0)
    with pytest.raises(MeasurementError):
        timing.delays(CASES / "wrdata_garbled.txt", 1.2, after_s=0.0)
    with pytest.raises(MeasurementError):
        timing.slowest_edges(CASES / "wrdata_two_vectors.txt", 1.2, 0.0, timing.DISCHARGE_GATES)
