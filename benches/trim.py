#!/usr/bin/env python3
"""Trim bench: the front end alone at the corner, its frequency trim range and largest step."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ganfll import spice, trim  # noqa: E402

TARGET = 100e-9


def main():
    ctx = spice.Context.from_args(__doc__)
    table, extra = trim.simulate(ctx)
    print(f"period_000_ns = {table[0] * 1e9:.4f}")
    print(f"period_800_ns = {table[trim.MID] * 1e9:.4f}")
    print(f"period_fff_ns = {table[trim.TOP] * 1e9:.4f}")
    print(f"range_down_pct = {trim.range_down_pct(table):.4f}")
    print(f"range_up_pct = {trim.range_up_pct(table):.4f}")
    print(f"step_pct = {trim.step_pct(table):.5f}")
    # margin of the extreme codes around 100 ns, positive when both bracket it
    margin = min(TARGET / table[0] - 1, table[trim.TOP] / TARGET - 1) * 100
    print(f"bracket_margin_pct = {margin:.3f}")
    print(f"nearest_code = {trim.nearest_code(table, TARGET)}")
    print(f"additivity_pct = {extra['additivity_pct']:.4f}")
    print(f"cpu_s = {ctx.cpu_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
