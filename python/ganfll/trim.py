"""Frequency trim table of the front end: the period of every FT code from one run per bank."""

import math

from ganfll import frontend

CODES = 4096
FINE_CODES = 64
MID = 0x800
TOP = CODES - 1
COARSE_BITS = tuple(FINE_CODES << bit for bit in range(6))
# fine codes simulated for a table that only chooses the first code of a trimmed loop run
SEARCH_FINE_STEP = 8


def check_table(table):
    """A table is a list of 4096 finite positive periods, indexed by code."""
    if len(table) != CODES:
        raise ValueError(f"trim table has {len(table)} codes, not {CODES}")
    for code, period in enumerate(table):
        if period is None or not math.isfinite(period) or period <= 0:
            raise ValueError(f"trim table has no valid period for code 0x{code:03x}")
    return table


def build_table(fine, coarse):
    """Period of every code, as the fine-only period plus the step of each coarse bit that is set.

    fine maps each fine code 0..63 (coarse bits clear) to its period, coarse maps each coarse bit
    code (0x040, 0x080 .. 0x800) to its period with the fine bits clear.
    """
    missing = [code for code in range(FINE_CODES) if code not in fine]
    missing += [code for code in COARSE_BITS if code not in coarse]
    if missing:
        raise ValueError("no period for code " + ", ".join(f"0x{code:03x}" for code in missing))
    for value in list(fine.values()) + list(coarse.values()):
        if value is None or not math.isfinite(value) or value <= 0:
            raise ValueError(f"period {value} is not a finite positive number")

    steps = {bit: coarse[bit] - fine[0] for bit in COARSE_BITS}
    table = []
    for code in range(CODES):
        period = fine[code % FINE_CODES]
        period += sum(step for bit, step in steps.items() if code & bit)
        table.append(period)
    return check_table(table)


def range_down_pct(table):
    check_table(table)
    return (table[MID] - table[0]) / table[MID] * 100


def range_up_pct(table):
    check_table(table)
    return (table[TOP] - table[MID]) / table[MID] * 100


def step_pct(table):
    """Largest period change between adjacent codes, in % of the lower code's period."""
    check_table(table)
    return max(abs(table[code + 1] - table[code]) / table[code] * 100 for code in range(CODES - 1))


def nearest_code(table, target):
    check_table(table)
    return min(range(CODES), key=lambda code: (abs(table[code] - target), code))


def fine_codes(step):
    """Fine codes to simulate: every step-th and the last."""
    if not 1 <= step < FINE_CODES:
        raise ValueError(f"fine step {step} out of range")
    return sorted(set(range(0, FINE_CODES, step)) | {FINE_CODES - 1})


def fill_fine(simulated):
    """Periods of all 64 fine codes, linearly interpolated between the simulated ones."""
    known = sorted(simulated.items())
    if known[0][0] != 0 or known[-1][0] != FINE_CODES - 1:
        raise ValueError("the fine codes must include the first and the last")
    return {code: interpolate(known, code) for code in range(FINE_CODES)}


def simulate(ctx, tc=8, range_bit=0, fine_step=1):
    """Trim table of lock periods at the context's corner, with the figures the trim bench prints.

    With fine_step above 1 only every fine_step-th fine code is simulated and the rest are
    interpolated, which is enough to choose a code for a loop run that measures its own offset, but
    not for step_pct.

    The fine-only codes and the coarse bits come from the crossing period. The loop locks a little
    earlier than the crossing, by an offset that we measure at the bottom, middle and top codes and
    interpolate linearly in the period. The simulated top code, not the sum, anchors the top.
    """
    fine = frontend.periods(ctx, fine_codes(fine_step), tc, range_bit, f"trim_fine_range{range_bit}")
    fine = fill_fine(fine)
    checks = frontend.periods(ctx, list(COARSE_BITS[:-1]) + [MID, TOP], tc, range_bit,
                              f"trim_coarse_range{range_bit}")
    crossing = build_table(fine, {bit: checks[bit] for bit in COARSE_BITS})
    additivity_pct = (crossing[TOP] - checks[TOP]) / checks[TOP] * 100

    known = {0: fine[0], MID: checks[MID], TOP: checks[TOP]}
    anchors = sorted((known[code], known[code] - frontend.lock_period(ctx, code, tc, range_bit, crossing=known[code]))
                     for code in known)
    table = [period - interpolate(anchors, period) for period in crossing]
    return table, {"additivity_pct": additivity_pct,
                   "offset_ns": [offset * 1e9 for _, offset in anchors]}


def interpolate(points, x):
    """Piecewise-linear value at x through sorted (x, y) points, held flat beyond the ends."""
    if x <= points[0][0]:
        return points[0][1]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return points[-1][1]
