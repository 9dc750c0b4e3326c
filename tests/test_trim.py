import importlib.util
import math
from pathlib import Path

import pytest

from ganfll import frontend, spice, trim

FINE_STEP = 0.01e-9
COARSE_STEP = 0.6e-9
BASE = 75e-9


def linear_runs(boundary_jump=0.0):
    """Fine codes 0.01 ns apart and coarse bits 0.6 ns apart, so 0x03F -> 0x040 steps by -0.03 ns."""
    fine = {code: BASE + code * FINE_STEP for code in range(64)}
    coarse = {bit: BASE + (bit // 64) * COARSE_STEP for bit in trim.COARSE_BITS}
    coarse[0x040] += boundary_jump
    return fine, coarse


def test_table_adds_the_coarse_bits():
    table = trim.build_table(*linear_runs())
    assert table[0] == pytest.approx(BASE)
    assert table[0x7FF] == pytest.approx(BASE + 31 * COARSE_STEP + 63 * FINE_STEP)
    assert table[0xFFF] == pytest.approx(BASE + 63 * COARSE_STEP + 63 * FINE_STEP)


def test_ranges_and_known_step():
    table = trim.build_table(*linear_runs())
    mid = BASE + 32 * COARSE_STEP
    assert trim.range_down_pct(table) == pytest.approx(32 * COARSE_STEP / mid * 100)
    assert trim.range_up_pct(table) == pytest.approx((31 * COARSE_STEP + 63 * FINE_STEP) / mid * 100)
    # 0.03 ns back at each coarse boundary is the largest step, taken at the lowest period
    assert trim.step_pct(table) == pytest.approx(0.03e-9 / (BASE + 63 * FINE_STEP) * 100)


def test_step_finds_a_jump_at_a_coarse_boundary():
    table = trim.build_table(*linear_runs(boundary_jump=0.2e-9))
    # 0x03F -> 0x040 now rises by 0.17 ns, and 0x07F -> 0x080 falls by 0.23 ns
    worst = 0.23e-9 / (BASE + COARSE_STEP + 0.2e-9 + 63 * FINE_STEP) * 100
    assert trim.step_pct(table) == pytest.approx(worst)


def test_step_finds_the_worst_in_either_order():
    table = trim.build_table(*linear_runs())
    rising = list(table)
    rising[100] = rising[99] + 0.5e-9
    falling = list(table)
    falling[100] = falling[99] - 0.5e-9
    assert trim.step_pct(rising) == pytest.approx(0.5e-9 / table[99] * 100, rel=1e-3)
    # the dip is worst on its way back up, measured from the dip
    assert trim.step_pct(falling) == pytest.approx((table[101] - falling[100]) / falling[100] * 100)


def test_nearest_code():
    table = trim.build_table(*linear_runs())
    assert trim.nearest_code(table, table[0x123] + 0.3 * FINE_STEP) == 0x123
    assert trim.nearest_code(table, table[0x123] + 0.7 * FINE_STEP) == 0x124


def test_missing_or_bad_periods_raise():
    fine, coarse = linear_runs()
    del fine[17]
    with pytest.raises(ValueError):
        trim.build_table(fine, coarse)
    fine, coarse = linear_runs()
    coarse[0x200] = math.nan
    with pytest.raises(ValueError):
        trim.build_table(fine, coarse)
    table = trim.build_table(*linear_runs())
    with pytest.raises(ValueError):
        trim.step_pct(table[:-1])
    table[5] = math.nan
    with pytest.raises(ValueError):
        trim.range_up_pct(table)


def test_interpolated_offset():
    points = [(70e-9, 1.6e-9), (100e-9, 1.5e-9), (130e-9, 1.4e-9)]
    assert trim.interpolate(points, 85e-9) == pytest.approx(1.55e-9)
    assert trim.interpolate(points, 60e-9) == pytest.approx(1.6e-9)
    assert trim.interpolate(points, 140e-9) == pytest.approx(1.4e-9)


class FakeContext:
    vdd = 1.2

    def __init__(self, values):
        self.values = values
        self.decks = []

    def run(self, name, body, vdd=None, temp=None):
        self.decks.append(body)
        return self.values


def test_frontend_reads_each_code():
    ctx = FakeContext({"period_000": 75e-9, "period_800": 101e-9, "skew_000": 1e-12, "skew_800": -1e-12})
    result = frontend.periods(ctx, [0, 0x800])
    assert result == {0: 75e-9, 0x800: 101e-9}
    # FT11 is driven high for 0x800 only
    assert "alter vft11 dc = 1.2" in ctx.decks[0] and "alter vft11 dc = 0.0" in ctx.decks[0]


def test_frontend_missing_or_bad_values_raise():
    with pytest.raises(spice.SimulationError):
        frontend.periods(FakeContext({"period_000": 75e-9, "skew_000": 0.0, "skew_001": 0.0}), [0, 1])
    with pytest.raises(spice.SimulationError):
        frontend.periods(FakeContext({"period_000": math.nan, "skew_000": 0.0}), [0])
    with pytest.raises(spice.SimulationError):
        frontend.periods(FakeContext({"period_000": -5e-9, "skew_000": 0.0}), [0])
    with pytest.raises(spice.SimulationError):
        frontend.periods(FakeContext({"period_000": 75e-9}), [0])
    with pytest.raises(ValueError):
        frontend.bits(4096, 12)


def load_tc_bench():
    path = Path(__file__).resolve().parents[1] / "benches" / "frontend_tc.py"
    spec = importlib.util.spec_from_file_location("frontend_tc", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_tc_slope_and_best_code():
    bench = load_tc_bench()
    # +100 ppm/K at code 0 and -50 ppm/K at code 15 cross zero at code 10
    periods = {-40.0: 100e-9 * (1 - 67 * 100e-6), 27.0: 100e-9, 125.0: 100e-9 * (1 + 98 * 100e-6)}
    assert bench.slope_ppm_per_k(periods) == pytest.approx(100.0)
    assert bench.best_code(100.0, -50.0) == 10
    assert bench.best_code(-50.0, 100.0) == 5
    assert bench.best_code(200.0, 100.0) == 15
    with pytest.raises(ValueError):
        bench.best_code(10.0, 10.0)


def test_fine_codes_every_eighth_and_the_last():
    assert trim.fine_codes(8) == [0, 8, 16, 24, 32, 40, 48, 56, 63]
    assert trim.fine_codes(1) == list(range(64))
    with pytest.raises(ValueError):
        trim.fine_codes(0)


def test_fill_fine_interpolates_between_simulated_codes():
    simulated = {0: 100.0, 8: 108.0, 63: 163.0}
    filled = trim.fill_fine(simulated)
    assert len(filled) == 64
    assert filled[4] == pytest.approx(104.0)
    assert filled[35] == pytest.approx(108.0 + 27 * 55.0 / 55)
    with pytest.raises(ValueError):
        trim.fill_fine({8: 1.0, 63: 2.0})
