#!/usr/bin/env python3
"""Supply terms at one corner: the front end alone through the drivers, the integrator's offset and the
whole loop, each at 1.08, 1.2 and 1.32 V in both ranges, split into fixed and relative shares."""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ganfll import accuracy, blocks, frontend, loop, measure, spice, terms, trim, vco  # noqa: E402

SUPPLIES = (1.08, 1.2, 1.32)
TC = 8


def front_end(args):
    ctx, range_bit, vdd, code = args
    ctx = spice.Context(ctx.header, ctx.netlist, ctx.workdir / f"fe{range_bit}_{vdd}", ctx.vdd, ctx.temp, ctx.corner)
    return 1.0 / frontend.lock_period(ctx, code, TC, range_bit, vdd, accuracy.TRIM_TEMP), ctx.cpu_s


def whole_loop(args):
    ctx, range_bit, vdd, code = args
    ctx = spice.Context(ctx.header, ctx.netlist, ctx.workdir / f"loop{range_bit}_{vdd}", ctx.vdd, ctx.temp, ctx.corner)
    return loop.run(ctx, f"loop{range_bit}", code, TC, range_bit, vdd=vdd, temp=accuracy.TRIM_TEMP)["freq_hz"], ctx.cpu_s


def integrator(ctx):
    """Frequency share of the integrator's systematic offset at each supply, fast and slow range."""
    shares = {0: {}, 1: {}}
    for vdd in SUPPLIES:
        label = f"{vdd:.2f}".replace(".", "v")
        vctrl, _ = vco.lock_point(ctx, vdd, label, gain=False)
        values = ctx.run(f"integrator_{label}", blocks.deck_body("integrator_gain.sp", {"vctrl": f"{vctrl:.5f}"}),
                         expect=["offset_mv", "offset_slow_mv"], vdd=vdd)
        shares[0][vdd] = 1.0 + terms.offset_share(values["offset_mv"] * 1e-3, vdd)
        shares[1][vdd] = 1.0 + terms.offset_share(values["offset_slow_mv"] * 1e-3, vdd)
    return shares


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    args = parser.parse_args()
    ctx = spice.Context.from_env(args.corner)

    table, _ = trim.simulate(ctx, tc=TC, range_bit=0, fine_step=trim.SEARCH_FINE_STEP)
    code = trim.nearest_code(table, 1.0 / loop.TARGET_HZ)
    print(f"code = {code}")

    points = [(ctx, range_bit, vdd, code) for range_bit in (0, 1) for vdd in SUPPLIES]
    with ProcessPoolExecutor(max_workers=accuracy.jobs()) as pool:
        fe_runs = list(pool.map(front_end, points))
        loop_runs = list(pool.map(whole_loop, points))
    for _, cpu in fe_runs + loop_runs:
        ctx.cpu_s += cpu
    fe = {key[1:3]: freq for key, (freq, _) in zip(points, fe_runs)}
    whole = {key[1:3]: freq for key, (freq, _) in zip(points, loop_runs)}
    offsets = integrator(ctx)

    rows = {}
    for label, source in (("frontend", fe), ("loop", whole)):
        fast = terms.slope_ppm_per_v({vdd: source[(0, vdd)] for vdd in SUPPLIES})
        slow = terms.slope_ppm_per_v({vdd: source[(1, vdd)] for vdd in SUPPLIES})
        rows[label] = (fast, slow) + terms.split(fast, slow)
    fast = terms.slope_ppm_per_v(offsets[0])
    slow = terms.slope_ppm_per_v(offsets[1])
    rows["integrator_offset"] = (fast, slow) + terms.split(fast, slow)
    rest = [rows["loop"][k] - rows["frontend"][k] - rows["integrator_offset"][k] for k in range(4)]
    rows["rest"] = tuple(rest)
    for label, (fast, slow, fixed, relative) in rows.items():
        print(f"{label}_fast_ppm_per_v = {fast:.0f}")
        print(f"{label}_slow_ppm_per_v = {slow:.0f}")
        print(f"{label}_fixed_ppm_per_v = {fixed:.0f}")
        print(f"{label}_relative_ppm_per_v = {relative:.0f}")
    print(f"cpu_s = {ctx.cpu_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"supply_terms: {error}", file=sys.stderr)
        sys.exit(1)
