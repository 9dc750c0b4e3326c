import numpy as np
import pytest

from ganfll import lock
from ganfll.measure import MeasurementError


def write_lock(path, gain=0.6, start_error=0.05, step=0.005, updates=40, step_update=25, enable=0.5e-6, vdd=1.2):
    """EN step, then updates of four VCO periods from h0. VCTRL moves only at each integration, on the
    rising edge of h6 from the second update on, and each moves the frequency error against the target by
    (1 - gain). At h0 of step_update the trim bit rises and the target moves by step. Returns the
    discharge edges (h2) and the time of the step."""
    edge = 0.1e-9
    frequency, target = 10e6 * (1 + start_error), 10e6
    rising, discharges, integrations = [], [], []
    now = enable + 1e-6
    for update in range(updates):
        for half in (0, 2, 4, 6):
            if half == 0 and update == step_update:
                step_time, target = now, 10e6 * (1 + step)
            if half == 2:
                discharges.append(now)
            if half == 6 and update >= 1:
                integrations.append(now + 0.25e-9)
                frequency = target + (1 - gain) * (frequency - target)
            rising.append(now)
            now += 1 / frequency
    end = now + 50e-9
    periods = np.diff(rising + [now])

    def pulses(times, widths):
        corners = [(0.0, 0.0)]
        for t, width in zip(times, widths):
            corners += [(t, 0.0), (t + edge, vdd), (t + width, vdd), (t + width + edge, 0.0)]
        return corners + [(end, 0.0)]

    def step_wave(at):
        return [(0.0, 0.0), (at, 0.0), (at + edge, vdd), (end, vdd)]

    # every corner of every wave is a point of the common time grid, so the waves stay exact
    shapes = [step_wave(enable), pulses(rising, periods / 2), pulses(discharges, [100e-9] * len(discharges)),
              pulses(integrations, [40e-9] * len(integrations)), step_wave(step_time + 1e-9)]
    grid = np.unique(np.concatenate([[t for t, _ in shape] for shape in shapes]))
    enable_wave, clock, discharge, integrate, trim_bit = (np.interp(grid, *zip(*shape)) for shape in shapes)
    vctrl = np.full_like(grid, 0.45)
    vstart = np.full_like(grid, 0.47)
    columns = []
    for wave in (enable_wave, clock, discharge, integrate, vctrl, vstart, trim_bit):
        columns += [grid, wave]
    np.savetxt(path, np.column_stack(columns))
    return np.array(discharges), step_time


@pytest.mark.parametrize("gain", [0.6, 0.9, 1.2])
def test_lock_figures_of_a_known_settling(tmp_path, gain):
    path = tmp_path / "lock.txt"
    discharges, step_time = write_lock(path, gain=gain)
    figures = lock.figures(path, 1.2)

    # lock: the end of the first update after which every update before the step is within 0.1%
    ends = discharges[1:]
    update_error = (4 / np.diff(discharges) / 10e6 - 1)[ends < step_time]
    outside = np.nonzero(np.abs(update_error) > 1e-3)[0]
    expected = ends[outside[-1] + 1] - 0.5e-6
    assert figures["lock_us"] == pytest.approx(expected * 1e6, abs=1e-3)
    assert figures["loop_gain"] == pytest.approx(gain, abs=2e-3)
    assert figures["ft_step_pct"] == pytest.approx(0.5, abs=1e-3)
    assert figures["final_mhz"] == pytest.approx(10.0, rel=1e-6)
    assert figures["vstart_first_integration_v"] == pytest.approx(0.47)


def test_lock_gain_is_not_the_large_signal_start(tmp_path):
    # a slow start from -30% does not count, only the settling after the small step
    path = tmp_path / "lock.txt"
    write_lock(path, gain=0.9, start_error=-0.3)
    assert lock.figures(path, 1.2)["loop_gain"] == pytest.approx(0.9, abs=2e-3)


def test_lock_needs_the_enable_edge(tmp_path):
    path = tmp_path / "lock.txt"
    write_lock(path)
    data = np.loadtxt(path)
    data[:, 1] = 0.0
    np.savetxt(path, data)
    with pytest.raises(MeasurementError):
        lock.figures(path, 1.2)



def test_lock_needs_the_trim_step(tmp_path):
    path = tmp_path / "lock.txt"
    write_lock(path)
    data = np.loadtxt(path)
    data[:, 13] = 0.0
    np.savetxt(path, data)
    with pytest.raises(MeasurementError):
        lock.figures(path, 1.2)
