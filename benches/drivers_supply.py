#!/usr/bin/env python3
"""Drivers bench: the discharge window against the VCO period at 1.08 and 1.32 V, and the edges."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np  # noqa: E402

from ganfll import measure, spice, timing  # noqa: E402

SUPPLIES = (1.08, 1.32)
STOP_S = 3.1e-6
MEASURED_AFTER_S = 0.8e-6
EDGES_AFTER_S = 0.11e-6


def main():
    ctx = spice.Context.from_args(__doc__)

    points, gate_edges, other_edges = [], {}, {}
    for vdd in SUPPLIES:
        label = f"{int(round(vdd * 100))}"
        name = f"window_{label}"
        ctx.run(name, timing.deck(STOP_S, wrdata=f"{name}.txt"), vdd=vdd)
        path = ctx.workdir / f"{name}.txt"
        on, off = timing.delays(path, vdd, MEASURED_AFTER_S)
        points.append((vdd, float(np.mean(on)), float(np.mean(off))))
        print(f"windows_{label} = {on.size}")
        print(f"dis_on_ps_{label} = {np.mean(on) * 1e12:.4f}")
        print(f"dis_off_ps_{label} = {np.mean(off) * 1e12:.4f}")
        print(f"window_minus_period_ps_{label} = {(np.mean(off) - np.mean(on)) * 1e12:.4f}")
        print(f"window_spread_ps_{label} = {np.ptp(off - on) * 1e12:.4f}")
        gates = timing.slowest_edges(path, vdd, EDGES_AFTER_S, timing.DISCHARGE_GATES)
        others = timing.slowest_edges(path, vdd, EDGES_AFTER_S, timing.OTHER_OUTPUTS)
        for edges, store in ((gates, gate_edges), (others, other_edges)):
            for output, seconds in edges.items():
                store[output] = max(store.get(output, 0.0), seconds)

    on, off, window = timing.slopes_ps_per_v(*points)
    print(f"on_ps_per_v = {on:.4g}")
    print(f"off_ps_per_v = {off:.4g}")
    print(f"window_ps_per_v = {window:.4g}")
    for output, seconds in list(gate_edges.items()) + list(other_edges.items()):
        print(f"{output}_edge_ps = {seconds * 1e12:.2f}")
    print(f"discharge_edge_ps = {max(gate_edges.values()) * 1e12:.2f}")
    print(f"other_edge_ps = {max(other_edges.values()) * 1e12:.2f}")
    print(f"cpu_s = {ctx.cpu_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"drivers: {error}", file=sys.stderr)
        sys.exit(1)
