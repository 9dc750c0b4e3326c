#!/usr/bin/env python3
"""Droop bench: change of the held C0 while held and before the discharge, at 1.08 and 1.32 V."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ganfll import blocks, frontend, measure, spice  # noqa: E402

SUPPLIES = (1.08, 1.32)
CODE = 0x800
TC = 8


def main():
    ctx = spice.Context.from_args(__doc__)
    held, before = {}, {}
    for vdd in SUPPLIES:
        label = f"{vdd:.2f}".replace(".", "v")

        # the window is the crossing period, as in the loop, so the hold starts where it would
        crossing = frontend.periods(ctx, [CODE], TC, 0, f"cross_{label}", vdd=vdd)[CODE]
        result = frontend.measure(ctx, [CODE], TC, 0, f"droop_{label}", vdd=vdd,
                                  discharge_ns=crossing * 1e9)[CODE]
        held[label] = result["droopheld"] * 1e3
        before[label] = result["droopbefore"] * 1e3
        print(f"droop_held_{label}_mv = {held[label]:.4f}")
        print(f"droop_before_{label}_mv = {before[label]:.4f}")

    print(f"droop_held_mv = {blocks.largest_magnitude(held)[1]:.4f}")
    print(f"droop_before_mv = {blocks.largest_magnitude(before)[1]:.4f}")
    print(f"cpu_s = {ctx.cpu_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"droop: {error}", file=sys.stderr)
        sys.exit(1)
