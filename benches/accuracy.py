#!/usr/bin/env python3
"""Fast and slow benches: one trim at 27 C and 1.2 V, then the loop over temperature and supply."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ganfll import accuracy, measure, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("range", choices=["fast", "slow"])
    parser.add_argument("--corner", help="run outside signoff at this corner (typ, slow, fast)")
    args = parser.parse_args()
    ctx = spice.Context.from_env(args.corner)
    range_bit = 1 if args.range == "slow" else 0

    tc, trimmed = accuracy.user_trim(ctx)
    print(f"trim_cpu_s = {ctx.cpu_s:.1f}")
    print(f"tc = {tc}")
    print(f"code = {trimmed['code']}")
    print(f"trim_error_pct = {trimmed['error_pct']:.5f}")

    # the slow range runs on the fast range's code, as the chip has one FT for both
    trim_point = (accuracy.TRIM_TEMP, accuracy.TRIM_VDD)
    results = accuracy.sweep(ctx, trimmed["code"], tc, range_bit, accuracy.grid(skip=() if range_bit else (trim_point,)))
    if not range_bit:
        results[trim_point] = trimmed
    errors, worst, supply = accuracy.summary(results)
    for (temp, vdd), error in sorted(errors.items()):
        label = accuracy.point_name(range_bit, temp, vdd).split("_", 1)[1]
        print(f"error_{label}_pct = {error:.5f}")
        print(f"error_pct = {error:.5f}")
        if "cpu_s" in results[(temp, vdd)]:
            print(f"cpu_{label}_s = {results[(temp, vdd)]['cpu_s']:.1f}")
    print(f"worst_error_pct = {worst:.5f}")
    print(f"supply_ppm_per_v = {supply:.1f}")
    print(f"cpu_s = {ctx.cpu_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"accuracy: {error}", file=sys.stderr)
        sys.exit(1)
