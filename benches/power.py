#!/usr/bin/env python3
"""Power bench: benches/power.sp, tried again at another step if the transient stops."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ganfll import blocks, loop, measure, spice  # noqa: E402


def main():
    ctx = spice.Context.from_args(__doc__)
    values = loop.deck_with_retry(ctx, "power", blocks.deck_body("power.sp"), "6.7u", expect=["supply_uw"])
    print(f"supply_uw = {values['supply_uw']:.4f}")
    print(f"step_scale = {values['step_scale']:g}")
    print(f"cpu_s = {ctx.cpu_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
