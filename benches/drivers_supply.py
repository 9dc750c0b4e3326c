#!/usr/bin/env python3
"""Discharge on and off instants against the VCO edges at 1.08 and 1.32 V."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ganfll import spice, timing  # noqa: E402

SUPPLIES = (1.08, 1.32)

if __name__ == "__main__":
    ctx = spice.Context.from_env()
    points = []
    for vdd in SUPPLIES:
        name = f"instants_{int(round(vdd * 100))}"
        ctx.run(name, timing.deck().replace("instants.txt", f"{name}.txt"), vdd=vdd)
        on, off = timing.instants(ctx.workdir / f"{name}.txt", vdd, after_s=1.0e-6)
        points.append((vdd, on, off))
        print(f"dis_on_ps_{int(round(vdd * 100))} = {on * 1e12:.4g}")
        print(f"dis_off_ps_{int(round(vdd * 100))} = {off * 1e12:.4g}")
    on, off, window = timing.slopes_ps_per_v(*points)
    print(f"on_ps_per_v = {on:.4g}")
    print(f"off_ps_per_v = {off:.4g}")
    print(f"window_ps_per_v = {window:.4g}")
    print(f"cpu_s = {ctx.cpu_s:.1f}")
