"""Frequency error after one trim at 27 C and 1.2 V, over temperature and supply."""

import os
from concurrent.futures import ProcessPoolExecutor

from . import frontend, loop, measure, spice, trim

TEMPERATURES = (-40.0, 27.0, 125.0)
SUPPLIES = (1.08, 1.2, 1.32)
TRIM_TEMP = 27.0
TRIM_VDD = 1.2
TC_CODES = (0, 15)
# order of the supplies within one slow-range run: the trim supply first, then one step down and one up
STEP_ORDER = (TRIM_VDD, 1.08, 1.32)


def jobs():
    """Workers for a sweep: four, unless GANFLL_JOBS says otherwise. Four lets the slow range's three
    temperatures and its point run alone go side by side. Under make test the runs of every bench
    also wait for one of the machine's slots (spice.take_slot), so the workers of all benches
    together never outnumber the cores."""
    return max(1, int(os.environ.get("GANFLL_JOBS", 4)))


def best_tc(ctx):
    """TC code whose mid-scale lock period has zero end-point slope from -40 to 125 C at the corner."""
    slopes = {}
    for tc in TC_CODES:
        cold, hot = (frontend.lock_period(ctx, trim.MID, tc, 0, TRIM_VDD, temp) for temp in (-40.0, 125.0))
        slopes[tc] = (hot - cold) / 165.0
    if slopes[0] == slopes[15]:
        raise ValueError("the TC code does not move the slope")
    return min(15, max(0, round(-slopes[0] * 15 / (slopes[15] - slopes[0]))))


def user_trim(ctx, measured=loop.UPDATES_MEASURED):
    """The user's trim at 27 C and 1.2 V: TC from the front end over temperature, then FT from the trim
    table and one trimmed loop run in the fast range. Returns the TC code and the trimmed run, whose
    second code is measured over `measured` updates."""
    tc = best_tc(ctx)
    table, _ = trim.simulate(ctx, tc=tc, range_bit=0, fine_step=trim.SEARCH_FINE_STEP)
    code = trim.nearest_code(table, 1.0 / loop.TARGET_HZ)
    trimmed, _, _ = loop.trimmed(ctx, "trim", lambda c: table[c], code, tc, 0, vdd=TRIM_VDD, temp=TRIM_TEMP,
                                 measured=measured)
    return tc, trimmed


def measured_updates(range_bit, temp):
    """Updates measured at each point: more at the trim temperature, whose points give the supply rows."""
    return loop.SUPPLY_UPDATES[range_bit] if temp == TRIM_TEMP else loop.UPDATES_MEASURED


def _task(args):
    """One worker's share of a sweep: a run at one temperature through its supplies, or a single point."""
    ctx, name, code, tc, range_bit, temp, supplies, keep_going = args
    ctx = spice.Context(ctx.header, ctx.netlist, ctx.workdir / name, ctx.vdd, ctx.temp, ctx.corner, ctx.seed)
    names = [run_name(range_bit, temp, vdd) for vdd in supplies]
    try:
        points = loop.run_supplies(ctx, names, code, tc, range_bit, supplies, temp=temp, keep_going=keep_going,
                                   measured=measured_updates(range_bit, temp))
    except (spice.SimulationError, measure.MeasurementError) as error:
        if not keep_going:
            raise
        points = {vdd: {"failed": str(error)} for vdd in supplies}
    for point in points.values():
        point["cpu_s"] = ctx.cpu_s / len(points)
    return points, ctx.cpu_s


def run_name(range_bit, temp, vdd=None):
    """fast_m40c_108 for a point, fast_m40c for a run through several supplies."""
    name = f"{'slow' if range_bit else 'fast'}_{'m' if temp < 0 else ''}{abs(temp):.0f}c"
    return name if vdd is None else f"{name}_{int(round(vdd * 100))}"


def sweep(ctx, code, tc, range_bit, runs, keep_going=False):
    """Loop runs in parallel, each at one temperature through a list of supplies: runs is a list of
    (temp, supplies). Returns {(temp, vdd): result}; a run with several supplies steps the supply
    within one transient (design review R22), and a run with one supply is a separate run.

    With keep_going a failed point gives {"failed": reason} instead of stopping the sweep. Every point
    of a run carries its share of the run's CPU time."""
    tasks = [(ctx, run_name(range_bit, temp, None if len(supplies) > 1 else supplies[0]),
              code, tc, range_bit, temp, tuple(supplies), keep_going) for temp, supplies in runs]
    results = []
    with ProcessPoolExecutor(max_workers=jobs()) as pool:
        for (temp, _), (points, cpu) in zip(runs, pool.map(_task, tasks)):
            results.append({(temp, vdd): point for vdd, point in points.items()})
            ctx.cpu_s += cpu
    return results


def grid(skip=()):
    return [(temp, vdd) for temp in TEMPERATURES for vdd in SUPPLIES if (temp, vdd) not in skip]


def merged(results):
    """One {(temp, vdd): result} of the runs of a sweep; a point that two runs share is an error."""
    points = {}
    for run in results:
        for key, value in run.items():
            if key in points:
                raise ValueError(f"two runs measured {key}")
            points[key] = value
    return points


def summary(results):
    """error_pct at every point, the worst, the supply sensitivity at 27 C, and the signed supply slopes
    with the row's resolution (measure.supply_slopes)."""
    errors = {point: result["error_pct"] for point, result in results.items()}
    supply = [(vdd, results[(TRIM_TEMP, vdd)]["freq_hz"]) for vdd in SUPPLIES]
    missing = [vdd for vdd in SUPPLIES if "freq_error" not in results[(TRIM_TEMP, vdd)]]
    if missing:
        raise measure.MeasurementError(f"no frequency error at {missing} V: a supply point was measured too briefly")
    slopes = measure.supply_slopes({vdd: (results[(TRIM_TEMP, vdd)]["freq_hz"], results[(TRIM_TEMP, vdd)]["freq_error"])
                                    for vdd in SUPPLIES}, TRIM_VDD)
    return errors, measure.worst_error_pct(errors.values()), measure.supply_sensitivity_ppm_per_v(supply), slopes
