import numpy as np
import pytest

from ganfll import timing
from ganfll.measure import MeasurementError


def write_waves(path, on_delay, off_delay, vdd=1.2, period=100e-9, periods=40, edge=50e-12):
    """VCO clock and DIS, high from the rising VCO edge of period 1 to that of period 2 of each update."""
    corners_vco, corners_dis = [], [(0.0, 0.0)]
    for k in range(periods):
        start = k * period
        corners_vco += [(start, 0.0), (start + edge, vdd), (start + period / 2, vdd), (start + period / 2 + edge, 0.0)]
        if k % 4 == 1:
            corners_dis += [(start + on_delay - edge / 2, 0.0), (start + on_delay + edge / 2, vdd)]
        if k % 4 == 2:
            corners_dis += [(start + off_delay - edge / 2, vdd), (start + off_delay + edge / 2, 0.0)]
    grid = np.linspace(0, periods * period, 400001)
    vco = np.interp(grid, *zip(*corners_vco))
    dis = np.interp(grid, *zip(*corners_dis))
    np.savetxt(path, np.column_stack([grid, vco, grid, dis]))


def test_instants_are_the_delays_from_the_vco_edge(tmp_path):
    path = tmp_path / "waves.txt"
    write_waves(path, on_delay=200e-12, off_delay=260e-12)
    on, off = timing.instants(path, 1.2, after_s=0.5e-6)
    # the VCO crosses mid-supply half an edge after its start
    assert on == pytest.approx(200e-12 - 25e-12, abs=1e-13)
    assert off == pytest.approx(260e-12 - 25e-12, abs=1e-13)


def test_slopes_per_volt_with_sign():
    on, off, window = timing.slopes_ps_per_v((1.08, 300e-12, 320e-12), (1.32, 252e-12, 278e-12))
    assert on == pytest.approx(-200.0)
    assert off == pytest.approx(-175.0)
    assert window == pytest.approx(25.0)
    with pytest.raises(MeasurementError):
        timing.slopes_ps_per_v((1.32, 0, 0), (1.08, 0, 0))


def test_instants_fail_without_discharge_edges(tmp_path):
    path = tmp_path / "flat.txt"
    grid = np.linspace(0, 1e-6, 1001)
    np.savetxt(path, np.column_stack([grid, np.sin(2e7 * np.pi * grid), grid, np.zeros_like(grid)]))
    with pytest.raises(MeasurementError):
        timing.instants(path, 1.2, after_s=0.0)
