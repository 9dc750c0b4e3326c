#!/usr/bin/env python3
"""Supply terms at one corner on the fast bench's own trim: the front end alone through the drivers,
its discharge window, the integrator's offset and the whole loop, at 1.08, 1.2 and 1.32 V in both
ranges, each as signed slopes, and what the loop has that the terms do not."""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ganfll import accuracy, blocks, frontend, loop, measure, spice, terms, vco  # noqa: E402

SUPPLIES = accuracy.SUPPLIES
KEYS = ("low", "high", "span")


def front_end(args):
    """Lock period and window skew of the front end alone at one supply, as lock_period takes them."""
    ctx, range_bit, vdd, code, tc = args
    label = f"fe{range_bit}_{vdd}".replace(".", "p")
    ctx = spice.Context(ctx.header, ctx.netlist, ctx.workdir / label, ctx.vdd, ctx.temp, ctx.corner)
    scale = 4.0 if range_bit else 1.0
    crossing = frontend.periods(ctx, [code], tc, range_bit, f"cross_{label}", vdd, accuracy.TRIM_TEMP)[code]
    held = frontend.measure(ctx, [code], tc, range_bit, f"held_{label}", vdd, accuracy.TRIM_TEMP,
                            crossing * 1e9 / scale)[code]
    return held["heldperiod"], held["skew"], ctx.cpu_s


def whole_loop(args):
    ctx, range_bit, vdd, code, tc = args
    label = f"loop{range_bit}_{vdd}".replace(".", "p")
    ctx = spice.Context(ctx.header, ctx.netlist, ctx.workdir / label, ctx.vdd, ctx.temp, ctx.corner)
    result = loop.run(ctx, label, code, tc, range_bit, vdd=vdd, temp=accuracy.TRIM_TEMP,
                      measured=loop.SUPPLY_UPDATES[range_bit])
    return result["freq_hz"], result["freq_error"], ctx.cpu_s


def integrator(ctx):
    """Frequency share of the integrator's systematic offset at each supply, fast and slow range."""
    shares = {0: {}, 1: {}}
    for vdd in SUPPLIES:
        label = f"{vdd:.2f}".replace(".", "v")
        vctrl, _ = vco.lock_point(ctx, vdd, label, gain=False)
        values = ctx.run(f"integrator_{label}", blocks.deck_body("integrator_gain.sp", {"vctrl": f"{vctrl:.5f}"}),
                         expect=["offset_mv", "offset_slow_mv"], vdd=vdd)
        shares[0][vdd] = terms.offset_share(values["offset_mv"] * 1e-3, vdd)
        shares[1][vdd] = terms.offset_share(values["offset_slow_mv"] * 1e-3, vdd)
    return shares


def slopes(by_vdd):
    """Signed low, high and span slopes in ppm/V of {vdd: relative frequency}, without errors."""
    return measure.supply_slopes({vdd: (value, 0.0) for vdd, value in by_vdd.items()}, accuracy.TRIM_VDD)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(spice.CORNERS), default="typ")
    args = parser.parse_args()
    ctx = spice.Context.from_env(args.corner)

    tc, trimmed = accuracy.user_trim(ctx)
    code = trimmed["code"]
    print(f"tc = {tc}")
    print(f"code = {code}")

    points = [(ctx, range_bit, vdd, code, tc) for range_bit in (0, 1) for vdd in SUPPLIES]
    with ProcessPoolExecutor(max_workers=accuracy.jobs()) as pool:
        fe_runs = list(pool.map(front_end, points))
        loop_runs = list(pool.map(whole_loop, points))
    for *_, cpu in fe_runs + loop_runs:
        ctx.cpu_s += cpu
    offsets = integrator(ctx)

    rows = {}
    for range_bit, label in ((0, "fast"), (1, "slow")):
        keys = [point[2] for point in points if point[1] == range_bit]
        fe = {vdd: run for (_, bit, vdd, _, _), run in zip(points, fe_runs) if bit == range_bit}
        whole = {vdd: run for (_, bit, vdd, _, _), run in zip(points, loop_runs) if bit == range_bit}
        period = fe[accuracy.TRIM_VDD][0]
        # The loop's window is its period plus the skew, so the skew shortens the locked period.
        rows[("frontend", label)] = slopes({vdd: 1.0 / fe[vdd][0] for vdd in keys})
        rows[("window", label)] = slopes({vdd: 1.0 + fe[vdd][1] / period for vdd in keys})
        rows[("integrator_offset", label)] = slopes({vdd: 1.0 + offsets[range_bit][vdd] for vdd in keys})
        rows[("loop", label)] = measure.supply_slopes({vdd: whole[vdd][:2] for vdd in keys}, accuracy.TRIM_VDD)
        parts = [rows[(name, label)] for name in ("frontend", "window", "integrator_offset")]
        rows[("terms", label)] = {key: sum(part[key] for part in parts) for key in KEYS}
        rows[("rest", label)] = {key: rows[("loop", label)][key] - rows[("terms", label)][key] for key in KEYS}
        for vdd in keys:
            print(f"loop_{label}_{int(round(vdd * 100))}_freq_hz = {whole[vdd][0]:.3f}")

    for (name, label), row in rows.items():
        for key in KEYS:
            print(f"{name}_{label}_{key}_ppm_per_v = {row[key]:.0f}")
    for label in ("fast", "slow"):
        print(f"loop_{label}_resolution_ppm_per_v = {rows[('loop', label)]['resolution']:.0f}")
    fixed, relative = terms.split(rows[("loop", "fast")]["span"], rows[("loop", "slow")]["span"])
    print(f"loop_fixed_span_ppm_per_v = {fixed:.0f}")
    print(f"loop_relative_span_ppm_per_v = {relative:.0f}")
    closure = max(abs(rows[("rest", label)][key]) for label in ("fast", "slow") for key in KEYS)
    print(f"closure_ppm_per_v = {closure:.0f}")
    print(f"cpu_s = {ctx.cpu_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"supply_terms: {error}", file=sys.stderr)
        sys.exit(1)
