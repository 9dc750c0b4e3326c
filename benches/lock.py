#!/usr/bin/env python3
"""Lock bench: benches/lock.sp from EN, then lock_us, loop_gain and the start levels of its waveform."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ganfll import blocks, lock, loop, measure, spice  # noqa: E402

STEP = "1n"


def main():
    ctx = spice.Context.from_args(__doc__)
    body = blocks.deck_body("lock.sp")
    if body.count(f".tran {STEP} 10u 0 {STEP} uic") != 1:
        raise spice.SimulationError("lock.sp has no .tran line to set the step of")

    def attempt(scale):
        step = f"{float(STEP[:-1]) * scale:g}n"
        ctx.run("lock", body.replace(f".tran {STEP} 10u 0 {STEP} uic", f".tran {step} 10u 0 {step} uic"))
        return lock.figures(ctx.workdir / "lock.txt", ctx.vdd)

    figures = loop.with_retry(attempt)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {ctx.cpu_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"lock: {error}", file=sys.stderr)
        sys.exit(1)
