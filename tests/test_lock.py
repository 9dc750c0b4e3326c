import numpy as np
import pytest

from ganfll import lock
from ganfll.measure import MeasurementError


def write_lock(path, gain=0.6, start_error=0.05, updates=60, enable=0.5e-6, vdd=1.2):
    """EN step, then updates whose frequency error shrinks by (1 - gain) each time."""
    boundaries = [enable + 1e-6]
    for n in range(updates):
        freq = 10e6 * (1 + start_error * (1 - gain) ** n)
        boundaries.append(boundaries[-1] + 4 / freq)
    edge = 0.1e-9
    end = boundaries[-1] + 50e-9

    def pulses(times, width):
        corners = [(0.0, 0.0)]
        for t in times:
            corners += [(t, 0.0), (t + edge, vdd), (t + width, vdd), (t + width + edge, 0.0)]
        return corners + [(end, 0.0)]

    # every corner of every wave is a point of the common time grid, so the waves stay exact
    shapes = [[(0.0, 0.0), (enable, 0.0), (enable + edge, vdd), (end, vdd)],
              pulses(np.arange(enable + 1e-6, boundaries[-1], 100e-9), 50e-9),
              pulses(boundaries, 100e-9),
              pulses([b + 250e-9 for b in boundaries[5:]], 50e-9)]
    grid = np.unique(np.concatenate([[t for t, _ in shape] for shape in shapes]))
    enable_wave, clock, discharge, integrate = (np.interp(grid, *zip(*shape)) for shape in shapes)
    vctrl = np.full_like(grid, 0.45)
    vstart = np.full_like(grid, 0.47)
    columns = []
    for wave in (enable_wave, clock, discharge, integrate, vctrl, vstart):
        columns += [grid, wave]
    np.savetxt(path, np.column_stack(columns))
    return boundaries


def test_lock_figures_of_a_known_settling(tmp_path):
    path = tmp_path / "lock.txt"
    boundaries = write_lock(path)
    figures = lock.figures(path, 1.2)
    first_inside = int(np.ceil(np.log(1e-3 / 0.05) / np.log(0.4)))
    expected = boundaries[first_inside + 1] - 0.5e-6
    assert figures["lock_us"] == pytest.approx(expected * 1e6, abs=1e-3)
    assert figures["loop_gain"] == pytest.approx(0.6, rel=1e-3)
    assert figures["final_mhz"] == pytest.approx(10.0, rel=1e-6)
    assert figures["vstart_first_integration_v"] == pytest.approx(0.47)


def test_lock_needs_the_enable_edge(tmp_path):
    path = tmp_path / "lock.txt"
    write_lock(path)
    data = np.loadtxt(path)
    data[:, 1] = 0.0
    np.savetxt(path, data)
    with pytest.raises(MeasurementError):
        lock.figures(path, 1.2)
