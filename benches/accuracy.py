#!/usr/bin/env python3
"""Fast and slow benches: one trim at 27 C and 1.2 V, then the loop over temperature and supply.

In the fast range every point is a run of its own. The 1.2 V point at 27 C is the trimmed run's
second code when that is the nearer code, measured over as many updates as the other two supply
points, and a run of its own otherwise. In the slow range each temperature is one run that locks at
1.2 V and then steps the supply and every pin to 1.08 and to 1.32 V (design review R22), and 27 C at
1.08 V also runs alone, to show how far the stepped point is from it."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ganfll import accuracy, loop, measure, spice  # noqa: E402

ALONE = (accuracy.TRIM_TEMP, 1.08)


def main():
    args = sys.argv[1:]
    if not args or args[0] not in ("fast", "slow"):
        raise ValueError("usage: accuracy.py fast|slow [--corner typ|slow|fast]")
    ctx = spice.Context.from_args(__doc__, args[1:])
    range_bit = 1 if args[0] == "slow" else 0

    # the slow range runs on the fast range's code, as the chip has one FT for both
    # In the fast range the trimmed run's second code serves as the trim point of the supply rows when
    # it is the nearer one, since it is then measured as the other supply points are.
    tc, trimmed = accuracy.user_trim(ctx, loop.UPDATES_MEASURED if range_bit else loop.SUPPLY_UPDATES[0])
    print(f"trim_cpu_s = {ctx.cpu_s:.1f}")
    print(f"tc = {tc}")
    print(f"code = {trimmed['code']}")
    print(f"trim_error_pct = {trimmed['error_pct']:.5f}")

    trim_point = (accuracy.TRIM_TEMP, accuracy.TRIM_VDD)
    if range_bit:
        runs = [(temp, accuracy.STEP_ORDER) for temp in accuracy.TEMPERATURES] + [(ALONE[0], (ALONE[1],))]
        swept = accuracy.sweep(ctx, trimmed["code"], tc, range_bit, runs)
        alone = swept.pop()[ALONE]
        results = accuracy.merged(swept)
        print(f"alone_error_pct = {alone['error_pct']:.5f}")
        print(f"stepped_agreement_pct = {(results[ALONE]['freq_hz'] / alone['freq_hz'] - 1.0) * 100:.5f}")
    else:
        reused = trimmed["updates"] == loop.SUPPLY_UPDATES[0]
        runs = [(temp, (vdd,)) for temp, vdd in accuracy.grid(skip=(trim_point,) if reused else ())]
        results = accuracy.merged(accuracy.sweep(ctx, trimmed["code"], tc, range_bit, runs))
        if reused:
            results[trim_point] = trimmed
        print(f"trim_point_from_trim_run = {int(reused)}")

    errors, worst, supply, slopes = accuracy.summary(results)
    for (temp, vdd), error in sorted(errors.items()):
        label = accuracy.run_name(range_bit, temp, vdd).split("_", 1)[1]
        print(f"error_{label}_pct = {error:.5f}")
        print(f"error_pct = {error:.5f}")
        if "cpu_s" in results[(temp, vdd)]:
            print(f"cpu_{label}_s = {results[(temp, vdd)]['cpu_s']:.1f}")
    print(f"worst_error_pct = {worst:.5f}")
    print(f"supply_ppm_per_v = {supply:.1f}")
    for key in ("low", "high", "span"):
        print(f"supply_{key}_ppm_per_v = {slopes[key]:.1f}")
    print(f"supply_resolution_ppm_per_v = {slopes['resolution']:.1f}")
    for vdd in accuracy.SUPPLIES:
        point = results[(accuracy.TRIM_TEMP, vdd)]
        label = f"{int(round(vdd * 100))}"
        print(f"supply_updates_{label} = {point['updates']}")
        print(f"supply_error_ppm_{label} = {point['freq_error'] * 1e6:.2f}")
    print(f"cpu_s = {ctx.cpu_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"accuracy: {error}", file=sys.stderr)
        sys.exit(1)
