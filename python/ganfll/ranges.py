"""Lock-period ratio of the slow range to the fast range on the same frequency code."""

import math

NOMINAL = 4.0


def ratios(fast, slow):
    """T_slow / T_fast for every code, from two dicts of lock periods in seconds keyed by code."""
    if not fast or set(fast) != set(slow):
        raise ValueError(f"fast codes {sorted(fast)} and slow codes {sorted(slow)} differ")
    table = {}
    for code in sorted(fast):
        for period in (fast[code], slow[code]):
            if period is None or not math.isfinite(period) or period <= 0:
                raise ValueError(f"period {period} of code 0x{code:03x} is not a finite positive number")
        table[code] = slow[code] / fast[code]
    return table


def worst_error_pct(table):
    """The ratio error furthest from zero, signed, in % of the nominal four."""
    if not table:
        raise ValueError("no ratios")
    errors = [(value / NOMINAL - 1) * 100 for value in table.values()]
    return max(errors, key=abs)
