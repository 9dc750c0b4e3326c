import math

import numpy as np
import pytest

from ganfll import loop, measure

EDGE = 0.1e-9


def write_run(path, periods, vdd=1.2):
    """wrdata of clk, ldis and vctrl for a run whose VCO period in each update is given.

    Each update is four periods, and LDIS rises 1 ns after the clock edge that starts it."""
    rises = np.concatenate([[1e-6], 1e-6 + np.cumsum(np.repeat(periods, 4))])
    clock, discharge = [], []
    for index, start in enumerate(rises[:-1]):
        period = rises[index + 1] - start
        clock += [(start, 0.0), (start + EDGE, vdd), (start + period / 2, vdd), (start + period / 2 + EDGE, 0.0)]
        if index % 4 == 0:
            discharge += [(start + 1e-9, 0.0), (start + 1e-9 + EDGE, vdd), (start + 2 * period, vdd),
                          (start + 2 * period + EDGE, 0.0)]
    time = np.array(sorted({t for t, _ in clock + discharge} | {rises[-1] + 5e-9}))
    columns = []
    for corners in (clock, discharge):
        t, v = zip(*corners)
        columns.append(np.interp(time, t, v, left=0.0, right=0.0))
    columns.append(np.full_like(time, 0.5))
    data = np.column_stack([column for values in columns for column in (time, values)])
    np.savetxt(path, data)
    return path


def test_three_updates_give_their_mean_frequency(tmp_path):
    path = write_run(tmp_path / "run.txt", [101e-9] * 6 + [100e-9] * 6)
    result = loop.figures(path, 1.2)
    assert result["freq_hz"] == pytest.approx(10e6, rel=1e-7)
    assert result["updates"] == 3
    assert "freq_error" not in result


def test_a_supply_point_has_its_mean_and_its_error(tmp_path):
    # eight measured updates alternating 2 ppm either side of 100 ns
    wobble = [100e-9 * (1 + 2e-6 * (1 if k % 2 else -1)) for k in range(8)]
    path = write_run(tmp_path / "run.txt", [101e-9] * 6 + wobble + [100e-9])
    result = loop.figures(path, 1.2, measured=8)
    assert result["updates"] == 8
    assert result["freq_hz"] == pytest.approx(10e6, rel=3e-6)
    # the last update is unfinished, so the eight are the wobble
    expected = 2e-6 * math.sqrt(8 / 7) / math.sqrt(8)
    assert result["freq_error"] == pytest.approx(expected, rel=0.02)


def test_an_unsettled_supply_point_fails_over_all_its_updates(tmp_path):
    # settled over the last three, 0.1% off four updates earlier
    periods = [101e-9] * 6 + [100.1e-9] * 3 + [100e-9] * 6
    path = write_run(tmp_path / "run.txt", periods)
    assert loop.figures(path, 1.2)["freq_hz"] == pytest.approx(10e6, rel=1e-7)
    with pytest.raises(measure.MeasurementError, match="not settled"):
        loop.figures(path, 1.2, measured=8)


def test_a_garbled_run_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("1e-6 0.0 1e-6\n2e-6 1.2\n")
    with pytest.raises(measure.MeasurementError):
        loop.figures(path, 1.2)
    with pytest.raises(measure.MeasurementError):
        loop.figures(tmp_path / "missing.txt", 1.2)
