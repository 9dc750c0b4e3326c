"""Supply terms of the frequency: the two kinds that the two ranges tell apart, and an offset's share."""

import math

from .measure import MeasurementError

SPAN_V = (1.08, 1.32)
LN4 = math.log(4.0)


def slope_ppm_per_v(by_vdd):
    """Frequency change per volt from the lowest to the highest supply, in ppm of the middle one.

    by_vdd: {vdd: frequency} with at least two supplies."""
    if len(by_vdd) < 2:
        raise MeasurementError("need at least two supplies")
    for value in by_vdd.values():
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError("frequencies must be finite and positive")
    supplies = sorted(by_vdd)
    middle = by_vdd[supplies[len(supplies) // 2]]
    return (by_vdd[supplies[-1]] - by_vdd[supplies[0]]) / middle / (supplies[-1] - supplies[0]) * 1e6


def split(fast_ppm, slow_ppm):
    """Fixed and relative shares of a supply slope from the two ranges.

    A fixed charge on C0 or a fixed time in the window moves the slow range a quarter as much as the
    fast range, a relative term (an offset at the comparison, a ratio, an on-resistance) as much:
    fast = F + R and slow = F / 4 + R."""
    fixed = (fast_ppm - slow_ppm) * 4.0 / 3.0
    return fixed, fast_ppm - fixed


def offset_share(offset_v, vdd):
    """Frequency share of an input offset of the integrator, held C0 against the tap.

    offset_v is INP - INN at zero output current, as integrator_gain.sp prints it. INP is the tap and
    INN the held C0, so the loop holds C0 at tap - offset, and the period moves by
    -(C0 - tap) / (tap ln 4) with the tap at VDD/4."""
    if vdd <= 0:
        raise MeasurementError("the supply must be positive")
    return -4.0 * offset_v / (LN4 * vdd)
