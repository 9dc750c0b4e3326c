#!/usr/bin/env python3
"""Range bench: T_slow / T_fast of the front end alone at the bottom, middle and top frequency codes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ganfll import frontend, ranges, spice, trim  # noqa: E402

CODES = (0, trim.MID, trim.TOP)
TC = 8


def lock_periods(ctx, range_bit):
    crossing = frontend.periods(ctx, CODES, TC, range_bit, f"ranges_cross{range_bit}")
    return {code: frontend.lock_period(ctx, code, TC, range_bit, crossing=crossing[code]) for code in CODES}


def main():
    ctx = spice.Context.from_args(__doc__)
    table = ranges.ratios(lock_periods(ctx, 0), lock_periods(ctx, 1))
    for code, value in table.items():
        print(f"ratio_{code:03x} = {value:.5f}")
    print(f"ratio_error_pct = {ranges.worst_error_pct(table):.4f}")
    print(f"cpu_s = {ctx.cpu_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"ranges: {error}", file=sys.stderr)
        sys.exit(1)
