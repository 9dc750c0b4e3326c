#!/usr/bin/env python3
"""Lock bench: benches/lock.sp from EN, then lock_us, loop_gain and the start levels of its waveform."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ganfll import blocks, lock, loop, measure, spice  # noqa: E402


def main():
    ctx = spice.Context.from_args(__doc__)
    figures = loop.deck_with_retry(ctx, "lock", blocks.deck_body("lock.sp"), "10u",
                                   then=lambda _: lock.figures(ctx.workdir / "lock.txt", ctx.vdd))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {ctx.cpu_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"lock: {error}", file=sys.stderr)
        sys.exit(1)
