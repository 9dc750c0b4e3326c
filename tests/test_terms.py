import math

import pytest

from ganfll import terms
from ganfll.measure import MeasurementError


def test_slope_of_a_known_line_in_either_order():
    by_vdd = {1.08: 10.0e6, 1.2: 10.01e6, 1.32: 10.02e6}
    expected = 0.02e6 / 10.01e6 / 0.24 * 1e6
    assert terms.slope_ppm_per_v(by_vdd) == pytest.approx(expected)
    assert terms.slope_ppm_per_v(dict(reversed(list(by_vdd.items())))) == pytest.approx(expected)
    assert terms.slope_ppm_per_v({1.08: 10.02e6, 1.2: 10.01e6, 1.32: 10.0e6}) == pytest.approx(-expected)


def test_slope_needs_two_good_points():
    with pytest.raises(MeasurementError):
        terms.slope_ppm_per_v({1.2: 10e6})
    with pytest.raises(MeasurementError):
        terms.slope_ppm_per_v({1.08: 10e6, 1.32: float("nan")})


def test_split_recovers_fixed_and_relative_shares():
    fixed, relative = terms.split(4334.0, 2552.0)
    assert fixed == pytest.approx(2376.0)
    assert relative == pytest.approx(1958.0)
    assert fixed + relative == pytest.approx(4334.0)
    assert fixed / 4 + relative == pytest.approx(2552.0)


def test_offset_share_sign_and_size():
    # 1 mV of offset (C0 held 1 mV below the tap) lengthens the period by 0.24% at 1.2 V
    assert terms.offset_share(1e-3, 1.2) == pytest.approx(-4e-3 / (math.log(4) * 1.2))
    assert terms.offset_share(1e-3, 1.2) == pytest.approx(-0.0024, rel=0.01)
    assert terms.offset_share(-1e-3, 1.2) > 0
    with pytest.raises(MeasurementError):
        terms.offset_share(1e-3, 0.0)
