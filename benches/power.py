#!/usr/bin/env python3
"""Power bench: benches/power.sp, tried again at another step if the transient stops."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ganfll import blocks, loop, measure, spice  # noqa: E402

STEP = "1n"
TRAN = ".tran {step} 6.7u 0 {step} uic"


def main():
    ctx = spice.Context.from_args(__doc__)
    body = blocks.deck_body("power.sp")
    if body.count(TRAN.format(step=STEP)) != 1:
        raise spice.SimulationError("power.sp has no .tran line to set the step of")

    def attempt(scale):
        step = f"{float(STEP[:-1]) * scale:g}n"
        name = "power" if scale == 1.0 else f"power_step{int(round(scale * 100))}"
        return ctx.run(name, body.replace(TRAN.format(step=STEP), TRAN.format(step=step)), expect=["supply_uw"])

    values = loop.with_retry(attempt)
    print(f"supply_uw = {values['supply_uw']:.4f}")
    print(f"step_scale = {values['step_scale']:g}")
    print(f"cpu_s = {ctx.cpu_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
