#!/usr/bin/env python3
"""Mismatch bench: one sample's frequency error from integrator offset and divider ratio, before trim."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ganfll import frontend, measure, spice, trim  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TC = 8


def offset_v(ctx):
    """Input offset of this sample's integrator: INN minus INP where its output current is zero."""
    body = (ROOT / "benches" / "integrator_offset.sp").read_text().split("\n", 1)[1]
    body = body.replace("\n.end\n", "\n").rstrip()
    if body.endswith(".end"):
        body = body[:-4]
    values = ctx.run("offset", body, expect=["offset_mv"])
    # the bench prints the offset as the negative of that crossing
    return -values["offset_mv"] * 1e-3


def main():
    ctx = spice.Context.from_args(__doc__)
    sample = frontend.measure(ctx, [trim.MID], TC, 0, "divider_sample")[trim.MID]

    # the same front end without mismatch gives the nominal tap and the slope at lock
    nominal_ctx = spice.Context(ctx.workdir / "nominal_header.spice", ctx.netlist, ctx.workdir / "nominal",
                                ctx.vdd, ctx.temp, ctx.corner)
    nominal_ctx.header.write_text(spice.corner_header("typ", vdd=ctx.vdd, temp=ctx.temp))
    nominal = frontend.measure(nominal_ctx, [trim.MID], TC, 0, "divider_nominal")[trim.MID]
    slope = -nominal["tap"] / nominal["tau"]

    offset = offset_v(ctx)
    tap_error = sample["tap"] - nominal["tap"]
    spread = measure.spread_pct(offset, tap_error, slope, nominal["heldperiod"])
    print(f"offset_mv = {offset * 1e3:.4f}")
    print(f"tap_error_mv = {tap_error * 1e3:.4f}")
    print(f"slope_v_per_us = {slope * 1e-6:.4f}")
    print(f"spread_pct = {spread:.5f}")
    print(f"cpu_s = {ctx.cpu_s + nominal_ctx.cpu_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
