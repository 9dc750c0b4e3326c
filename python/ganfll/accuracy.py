"""Frequency error after one trim at 27 C and 1.2 V, over temperature and supply."""

import os
from concurrent.futures import ProcessPoolExecutor

from . import loop, measure, spice

TEMPERATURES = (-40.0, 27.0, 125.0)
SUPPLIES = (1.08, 1.2, 1.32)
TRIM_TEMP = 27.0
TRIM_VDD = 1.2


def jobs():
    """Workers for the sweep: five on eight cores, so the eight points left after the trim take two rounds."""
    return max(1, int(os.environ.get("GANFLL_JOBS", (os.cpu_count() or 2) // 2 + 1)))


def _point(args):
    ctx, name, code, tc, range_bit, vdd, temp = args
    ctx = spice.Context(ctx.header, ctx.netlist, ctx.workdir / name, ctx.vdd, ctx.temp, ctx.corner, ctx.seed)
    result = loop.run(ctx, name, code, tc, range_bit, vdd=vdd, temp=temp)
    return result, ctx.cpu_s


def sweep(ctx, code, tc, range_bit, skip=()):
    """Loop runs at every temperature and supply not in skip, in parallel; returns {(temp, vdd): result}."""
    points = [(temp, vdd) for temp in TEMPERATURES for vdd in SUPPLIES if (temp, vdd) not in skip]
    tasks = [(ctx, f"{'slow' if range_bit else 'fast'}_{int(temp)}c_{int(round(vdd * 100))}", code, tc,
              range_bit, vdd, temp) for temp, vdd in points]
    results = {}
    with ProcessPoolExecutor(max_workers=jobs()) as pool:
        for (temp, vdd), (result, cpu) in zip(points, pool.map(_point, tasks)):
            results[(temp, vdd)] = result
            ctx.cpu_s += cpu
    return results


def summary(results):
    """error_pct at every point, the worst, and the supply sensitivity at 27 C."""
    errors = {point: result["error_pct"] for point, result in results.items()}
    supply = [(vdd, results[(TRIM_TEMP, vdd)]["freq_hz"]) for vdd in SUPPLIES]
    return errors, measure.worst_error_pct(errors.values()), measure.supply_sensitivity_ppm_per_v(supply)
