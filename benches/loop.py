#!/usr/bin/env python3
"""Loop bench: the whole loop trimmed at the corner's own supply and temperature."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ganfll import frontend, loop, measure, spice, trim  # noqa: E402

TYPICAL_TC = 8


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run outside signoff at this corner (typ, slow, fast)")
    args = parser.parse_args()
    ctx = spice.Context.from_env(args.corner)

    table, _ = trim.simulate(ctx, tc=TYPICAL_TC, range_bit=0, fine_step=trim.SEARCH_FINE_STEP)
    code = trim.nearest_code(table, 1.0 / loop.TARGET_HZ)
    best, first, second = loop.trimmed(ctx, "loop", lambda c: table[c], code, TYPICAL_TC)
    for label, result in (("first", first), ("second", second)):
        print(f"{label}_code = {result['code']}")
        print(f"{label}_error_pct = {result['error_pct']:.5f}")
    print(f"table_error_pct = {measure.error_pct(1.0 / table[best['code']], loop.TARGET_HZ):.5f}")
    # the loop's period against the front end's own lock period at the first code (design review R10)
    period = frontend.lock_period(ctx, first["code"], TYPICAL_TC, 0)
    print(f"table_period_ns = {period * 1e9:.4f}")
    print(f"table_offset_pct = {(1.0 / first['freq_hz'] / period - 1.0) * 100:.5f}")
    print(f"code = {best['code']}")
    print(f"freq_mhz = {best['freq_hz'] / 1e6:.6f}")
    print(f"vctrl_v = {best['vctrl_v']:.4f}")
    print(f"error_pct = {best['error_pct']:.5f}")
    print(f"cpu_s_per_30us = {second['cpu_s_per_30us']:.1f}")
    print(f"cpu_s = {ctx.cpu_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
