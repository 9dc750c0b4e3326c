#!/usr/bin/env python3
"""Front-end period over temperature at TC codes 0 and 15, and the TC code that flattens it."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ganfll import frontend, spice  # noqa: E402

TEMPERATURES = (-40.0, 27.0, 125.0)
CODES = (0, 15)


def slope_ppm_per_k(period_by_temp):
    """End-point slope of the period, normalised to 27 C."""
    cold, room, hot = (period_by_temp[t] for t in TEMPERATURES)
    return (hot - cold) / (room * (TEMPERATURES[-1] - TEMPERATURES[0])) * 1e6


def best_code(slope_low, slope_high):
    """TC code whose slope is nearest zero, taking the slope as linear in the code."""
    if slope_low == slope_high:
        raise ValueError("the TC code does not move the slope")
    code = round(-slope_low * 15 / (slope_high - slope_low))
    return min(15, max(0, code))


def main():
    ctx = spice.Context.from_args(__doc__)
    slopes = {}
    for tc in CODES:
        period_by_temp = {temp: frontend.lock_period(ctx, 0x800, tc, 0, ctx.vdd, temp) for temp in TEMPERATURES}
        for temp, period in period_by_temp.items():
            print(f"period_tc{tc}_{'m' if temp < 0 else ''}{abs(temp):.0f}c_ns = {period * 1e9:.5f}")
        slopes[tc] = slope_ppm_per_k(period_by_temp)
        print(f"slope_tc{tc}_ppm_per_k = {slopes[tc]:.3f}")
    print(f"best_tc = {best_code(slopes[0], slopes[15])}")
    print(f"cpu_s = {ctx.cpu_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"frontend_tc: {error}", file=sys.stderr)
        sys.exit(1)
