#!/usr/bin/env python3
"""Fast and slow benches: one trim at 27 C and 1.2 V, then the loop over temperature and supply."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ganfll import accuracy, frontend, loop, measure, spice, trim  # noqa: E402

TC_CODES = (0, 15)
TYPICAL_CORNERS = ("typ",)


def best_tc(ctx):
    """TC code whose mid-scale lock period has zero end-point slope from -40 to 125 C."""
    slopes = {}
    for tc in TC_CODES:
        cold, hot = (frontend.lock_period(ctx, trim.MID, tc, 0, accuracy.TRIM_VDD, temp) for temp in (-40.0, 125.0))
        slopes[tc] = (hot - cold) / 165.0
    if slopes[0] == slopes[15]:
        raise ValueError("the TC code does not move the slope")
    return min(15, max(0, round(-slopes[0] * 15 / (slopes[15] - slopes[0]))))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("range", choices=["fast", "slow"])
    parser.add_argument("--corner", help="run outside signoff at this corner (typ, slow, fast)")
    args = parser.parse_args()
    ctx = spice.Context.from_env(args.corner)
    range_bit = 1 if args.range == "slow" else 0
    if ctx.corner not in TYPICAL_CORNERS:
        # Deferred, and it fails so the row stays open: the sweep costs 50 to 70 CPU minutes a
        # corner, which the CI plan for the process corners has yet to fit.
        print(f"accuracy: the {args.range} sweep is not run at corner {ctx.corner} yet", file=sys.stderr)
        sys.exit(3)

    # the user's trim: TC from the front end over temperature, FT by the loop in the fast range
    tc = best_tc(ctx)
    table, _ = trim.simulate(ctx, tc=tc, range_bit=0)
    code = trim.nearest_code(table, 1.0 / loop.TARGET_HZ)
    trimmed, _, _ = loop.trimmed(ctx, "trim", lambda c: table[c], code, tc, 0,
                                 vdd=accuracy.TRIM_VDD, temp=accuracy.TRIM_TEMP)
    print(f"tc = {tc}")
    print(f"code = {trimmed['code']}")
    print(f"trim_error_pct = {trimmed['error_pct']:.5f}")

    # the slow range runs on the fast range's code, as the chip has one FT for both
    skip = () if range_bit else ((accuracy.TRIM_TEMP, accuracy.TRIM_VDD),)
    results = accuracy.sweep(ctx, trimmed["code"], tc, range_bit, skip=skip)
    if not range_bit:
        results[(accuracy.TRIM_TEMP, accuracy.TRIM_VDD)] = trimmed
    errors, worst, supply = accuracy.summary(results)
    for (temp, vdd), error in sorted(errors.items()):
        print(f"error_{'m' if temp < 0 else ''}{abs(temp):.0f}c_{int(round(vdd * 100))}_pct = {error:.5f}")
        print(f"error_pct = {error:.5f}")
    print(f"worst_error_pct = {worst:.5f}")
    print(f"supply_ppm_per_v = {supply:.1f}")
    print(f"cpu_s = {ctx.cpu_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"accuracy: {error}", file=sys.stderr)
        sys.exit(1)
