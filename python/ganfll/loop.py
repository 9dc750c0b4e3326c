"""Whole-loop runs: ganfll from its pins, from an enable step to lock."""

import numpy as np

from . import measure, spice

TARGET_HZ = 10e6
TARGET_SLOW_HZ = 2.5e6
UPDATES_MEASURED = 3
UPDATES_TO_LOCK = 10
UPDATES_EXTRA = 2
SETTLED_SPREAD = 5e-4
SETTLE_AFTER_CODE = 6
WAVES = "v(clk) v(xdut.ldis) v(xdut.vctrl)"


def target_hz(range_bit):
    return TARGET_SLOW_HZ if range_bit else TARGET_HZ


def update_s(range_bit):
    return 4.0 / target_hz(range_bit)


def step_limit_s(range_bit):
    """Largest time step, 1 ns in both ranges. In the fast range 1 ns moved the locked period by about
    0.01% against 0.5 ns, where 2 ns moved it 0.03% and left 0.05 ns of numerical jitter on each
    period. In the slow range, with the discharge flip-flop and the extracted front end, the update
    frequency wandered by 0.3% (2 ns) and 0.5% (4 ns) once locked, and settled within 0.01% at 1 ns."""
    return 1e-9


# A run that stops with 'timestep too small' is run again from the start with a smaller step limit.
# It happened at single points of a sweep (the fast corner at FT 3733, the slow range at 2 ns), on
# the extracted front end with the discharge flip-flop, and not at the neighbouring points. At the
# slow corner, -40 C and 1.32 V the slow range stopped at 2.05 us with the half step too, so a third
# run takes 0.7 of the step, which puts its time points elsewhere.
STEP_SCALES = (1.0, 0.5, 0.7)
NONCONVERGENCE = ("timestep too small", "transient solution failed")


def deck(ft, tc, range_bit, t_stop_s, scale=1.0):
    """The chip from its pins; the run is stopped and resumed from the session."""
    step = step_limit_s(range_bit) * scale
    return f"""
.param ft={ft} tc={tc} range_bit={range_bit} t_enable=0.5u
.include $ROOT/benches/ganfll_pins.spice
.options method=gear reltol=1e-4 xtrtol=7 rshunt=1e12
.tran {step} {t_stop_s} 0 {step} uic
"""


def with_retry(attempt):
    """attempt(scale) at each step scale in turn, until one does not stop for non-convergence."""
    for scale in STEP_SCALES:
        try:
            result = attempt(scale)
        except spice.SimulationError as error:
            if scale == STEP_SCALES[-1] or not any(word in str(error).lower() for word in NONCONVERGENCE):
                raise
            continue
        result["step_scale"] = scale
        return result


def figures(path, vdd, range_bit=0, after_s=0.0):
    """Frequency over the last three updates and VCTRL there; fails if they are not settled."""
    time, (clock, discharge, vctrl) = measure.load_wrdata(path, 3)
    level = vdd / 2
    update_end, update_freq = measure.update_frequencies(measure.rising_edges(time, discharge, level))
    keep = update_end > after_s
    update_end, update_freq = update_end[keep], update_freq[keep]
    last = update_freq[-UPDATES_MEASURED:]
    if last.size < UPDATES_MEASURED:
        raise measure.MeasurementError(f"fewer than {UPDATES_MEASURED} updates to measure")
    if np.ptp(last) / np.mean(last) > SETTLED_SPREAD:
        raise measure.MeasurementError("the loop has not settled in the measured updates")
    edges = measure.rising_edges(time, clock, level)
    edges = edges[edges >= update_end[-UPDATES_MEASURED - 1]] if update_end.size > UPDATES_MEASURED else edges
    if edges.size < 4 * UPDATES_MEASURED - 2:
        raise measure.MeasurementError("too few clock edges in the measured updates")
    freq = measure.frequency(edges, edges.size - 1)
    return {"freq_hz": freq, "error_pct": measure.error_pct(freq, target_hz(range_bit)),
            "vctrl_v": float(vctrl[-1]), "end_s": float(time[-1])}


def settled(session, name, vdd, range_bit, stop_s, limit_s, after_s=0.0):
    """Run on in steps of two updates until the last three are settled, up to limit_s."""
    path = session.ctx.workdir / f"{name}.txt"
    while True:
        session.send(f"stop when time > {stop_s}", "resume" if session.started else "run",
                     "delete all", f"wrdata {path.name} {WAVES}")
        session.started = True
        try:
            return figures(path, vdd, range_bit, after_s)
        except measure.MeasurementError as error:
            if stop_s >= limit_s or "not settled" not in str(error):
                raise
        stop_s += UPDATES_EXTRA * update_s(range_bit)


def open_session(ctx, name, ft, tc, range_bit, vdd, temp, limit_s, scale=1.0):
    session = spice.Session(ctx, name, deck(ft, tc, range_bit, limit_s + 1e-6, scale), vdd=vdd, temp=temp)
    session.started = False
    session.send(f"save {WAVES}")
    return session


def first_stop_s(range_bit):
    """Enable at 0.5 us, then the bias start, the 16-period clamp, two or three updates to settle and
    the three measured updates."""
    return 0.5e-6 + UPDATES_TO_LOCK * update_s(range_bit)


def run(ctx, name, ft, tc, range_bit=0, vdd=None, temp=None, limit_updates=24):
    """One loop run at a code, supply and temperature, measured once settled."""
    vdd_run = ctx.vdd if vdd is None else vdd
    limit = 0.5e-6 + limit_updates * update_s(range_bit)

    def attempt(scale):
        session = open_session(ctx, name, ft, tc, range_bit, vdd, temp, limit, scale)
        try:
            return settled(session, name, vdd_run, range_bit, first_stop_s(range_bit), limit)
        finally:
            session.close()

    result = with_retry(attempt)
    result["code"] = ft
    return result


def code_bits(code, vdd):
    return [f"alter vft{k} dc = {vdd * ((code >> k) & 1)}" for k in range(12)]


def trimmed(ctx, name, period_of_code, first_code, tc, range_bit=0, vdd=None, temp=None, limit_updates=24):
    """Lock at the table's code, then move to the code that the loop's measured offset points to.

    The front-end table and the loop differ by a small offset (the integrator, the real drivers and
    the sampling switches). The first run measures it, and the second code is the one nearest the
    target with that offset, or the first code's neighbour toward the target when they agree. It is
    applied by stopping the run and changing the trim sources, so the loop starts from the VCTRL it
    had locked to and needs only three updates to settle before three are measured. Returns the run
    nearer the target and both runs."""
    vdd_run = ctx.vdd if vdd is None else vdd
    period = update_s(range_bit) / 4
    limit = 0.5e-6 + limit_updates * update_s(range_bit)
    cpu_before = ctx.cpu_s

    def attempt(scale):
        session = open_session(ctx, name, first_code, tc, range_bit, vdd, temp,
                               limit + 2 * SETTLE_AFTER_CODE * 4 * period, scale)
        try:
            first = settled(session, f"{name}_first", vdd_run, range_bit, first_stop_s(range_bit), limit)
            offset = 1.0 / first["freq_hz"] - period_of_code(first_code)
            second_code = min(range(4096), key=lambda code: abs(period_of_code(code) + offset - period))
            if second_code == first_code:
                neighbours = [code for code in (first_code - 1, first_code + 1) if 0 <= code < 4096]
                second_code = min(neighbours, key=lambda code: abs(period_of_code(code) + offset - period))
            session.send(*code_bits(second_code, vdd_run))
            switched = first["end_s"]
            second = settled(session, f"{name}_second", vdd_run, range_bit,
                             switched + SETTLE_AFTER_CODE * update_s(range_bit),
                             switched + 2 * SETTLE_AFTER_CODE * update_s(range_bit), after_s=switched)
        finally:
            session.close()
        second["code"] = second_code
        return {"first": first, "second": second}

    runs = with_retry(attempt)
    first, second = runs["first"], runs["second"]
    second_code = second["code"]
    first["code"], second["code"] = first_code, second_code
    # the cost of the whole-loop transient alone, scaled to the plan's 30 us
    second["cpu_s_per_30us"] = (ctx.cpu_s - cpu_before) / second["end_s"] * 30e-6
    best = min((first, second), key=lambda result: abs(result["error_pct"]))
    return best, first, second
