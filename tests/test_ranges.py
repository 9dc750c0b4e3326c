import math

import pytest

from ganfll import ranges


def test_known_ratios():
    fast = {0x000: 75e-9, 0x800: 100e-9, 0xFFF: 125e-9}
    slow = {0x000: 300e-9, 0x800: 401e-9, 0xFFF: 499e-9}
    table = ranges.ratios(fast, slow)
    assert table[0x000] == pytest.approx(4.0)
    assert table[0x800] == pytest.approx(4.01)
    assert table[0xFFF] == pytest.approx(3.992)


def test_ranges_not_swapped():
    # a slow range taken for the fast one gives a quarter, not four
    table = ranges.ratios({0x800: 400e-9}, {0x800: 100e-9})
    assert table[0x800] == pytest.approx(0.25)


def test_worst_error_in_both_orders():
    high_first = {0x000: 4.01, 0x800: 3.996}
    low_first = {0x000: 3.996, 0x800: 4.01}
    assert ranges.worst_error_pct(high_first) == pytest.approx(0.25)
    assert ranges.worst_error_pct(low_first) == pytest.approx(0.25)
    assert ranges.worst_error_pct({0x000: 3.98, 0x800: 4.01}) == pytest.approx(-0.5)


@pytest.mark.parametrize("fast, slow", [
    ({0x800: 100e-9}, {}),
    ({0x800: 100e-9}, {0xFFF: 400e-9}),
    ({0x800: 100e-9}, {0x800: math.nan}),
    ({0x800: None}, {0x800: 400e-9}),
    ({0x800: -100e-9}, {0x800: 400e-9}),
    ({}, {}),
])
def test_missing_or_garbled_periods_fail(fast, slow):
    with pytest.raises(ValueError):
        ranges.ratios(fast, slow)


def test_no_ratios_fail():
    with pytest.raises(ValueError):
        ranges.worst_error_pct({})
