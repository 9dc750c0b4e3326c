"""Whole-loop runs: ganfll from its pins, from an enable step to lock."""

import numpy as np

from . import measure, spice

TARGET_HZ = 10e6
TARGET_SLOW_HZ = 2.5e6
UPDATES_MEASURED = 3
# Updates measured at a supply point of the supply rows, after the point has passed its settling
# check. One update scatters by about 0.001% at trtol 1, with neighbours correlated, and the supply
# rows must resolve 200 ppm/V from two points 0.12 V apart.
SUPPLY_UPDATES = (8, 4)
UPDATES_TO_LOCK = 10
UPDATES_EXTRA = 2
# Largest spread of the three measured update frequencies. The fast range's was set by its scatter at
# trtol 7 (0.01% an update) and is kept. A point stepped
# within a run, still settling by half each update, was taken 0.012% from the same point run alone
# at 5e-4, and again at 2e-4 at the slow corner, where the slow range's gain is about 0.5.
SETTLED_SPREAD = (5e-4, 1e-4)
# Updates run on once the slow range has passed that check, and measured instead. A point still
# closing in by half its distance an update (a gain of about 0.5) passes the check up to about 0.01%
# short; two more updates leave a quarter of that. The fast range's scatter hides such a residue.
UPDATES_CONFIRM = (0, 2)
SETTLE_AFTER_CODE = 6
WAVES = "v(clk) v(xdut.ldis) v(xdut.vctrl)"


def target_hz(range_bit):
    return TARGET_SLOW_HZ if range_bit else TARGET_HZ


def update_s(range_bit):
    return 4.0 / target_hz(range_bit)


def step_limit_s(range_bit):
    """Largest time step: 0.5 ns in the fast range, 2 ns in the slow range, both with the truncation
    error held at trtol 1 (TRUNCATION_TOLERANCE).

    At trtol 7 the discharge flip-flop's slave latch sometimes flipped in the step before the clock
    edge after a long step, so DIS opened up to a step early. The slow range then wandered by 0.3% at
    2 ns and 0.5% at 4 ns, and the fast range's update frequency scattered by about 0.01% at 1 ns. At
    trtol 1 the window stays within 3 ps of the VCO period at 2 and 4 ns. Typical corner, FT 1973, TC 6,
    27 C: the locked slow range came out +0.0216% at 1 ns, +0.0222% at 2 ns and +0.026% at 4 ns, and the
    fast range at 1.08 V -0.0297% at 1 ns, -0.0406% at 0.5 ns and -0.0408% at 0.25 ns. One update
    scatters by about 0.001% at these steps. With trtol 1 the edges set the step, so 0.5 ns costs about
    as much as 1 ns in the fast range, and 2 ns about 5% more than 4 ns in the slow range."""
    return 2e-9 if range_bit else 0.5e-9


# trtol of every whole-loop session, set in the run's control section because signoff's header
# sets xtrtol for every run and an .option in the deck does not override it
TRUNCATION_TOLERANCE = 1


# A run that stops with 'timestep too small' is run again from the start with another step limit.
# The stop comes at single points of a sweep and not at their neighbours, and it does not follow the
# step: a run at the fast corner, -40 C and 1.32 V stopped at 1.53 us with a 1 ns limit and at 1.68 us
# with 0.8 ns, and ran through with 0.97 and 0.9 ns, as it did at 1 ns with trtol 1 or another chgtol.
# A limit a few percent away puts the time points elsewhere at nearly the same cost, so those come
# first, and the half and a third of the step after them.
STEP_SCALES = (1.0, 0.93, 0.87, 0.5, 0.3)
NONCONVERGENCE = ("timestep too small", "transient solution failed")


def deck(ft, tc, range_bit, t_stop_s, scale=1.0):
    """The chip from its pins; the run is stopped and resumed from the session."""
    step = step_limit_s(range_bit) * scale
    return f"""
.param ft={ft} tc={tc} range_bit={range_bit} t_enable=0.5u
.include $ROOT/benches/ganfll_pins.spice
.options method=gear reltol=1e-4 xtrtol=1 rshunt=1e12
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


def deck_with_retry(ctx, name, body, stop, expect=(), then=None):
    """Run a bench deck whose one transient is '.tran 1n STOP 0 1n uic' through with_retry, each attempt
    at its own step and under its own name. Returns then(values), or the printed values."""
    tran = ".tran {step} " + stop + " 0 {step} uic"
    if body.count(tran.format(step="1n")) != 1:
        raise spice.SimulationError(f"{name}: no '{tran.format(step='1n')}' line to set the step of")

    def attempt(scale):
        label = name if scale == 1.0 else f"{name}_step{int(round(scale * 100))}"
        values = ctx.run(label, body.replace(tran.format(step="1n"), tran.format(step=f"{scale:g}n")),
                         expect=expect)
        return then(values) if then else values

    return with_retry(attempt)

def figures(path, vdd, range_bit=0, after_s=0.0, measured=UPDATES_MEASURED):
    """Frequency over the last `measured` updates and VCTRL there; fails if they are not settled.

    With four or more updates, freq_error is the relative standard error of the frequency."""
    time, (clock, discharge, vctrl) = measure.load_wrdata(path, 3)
    level = vdd / 2
    update_end, update_freq = measure.update_frequencies(measure.rising_edges(time, discharge, level))
    keep = update_end > after_s
    update_end, update_freq = update_end[keep], update_freq[keep]
    last = update_freq[-measured:]
    if last.size < measured:
        raise measure.MeasurementError(f"fewer than {measured} updates to measure")
    if np.ptp(last) / np.mean(last) > SETTLED_SPREAD[range_bit]:
        raise measure.MeasurementError("the loop has not settled in the measured updates")
    edges = measure.rising_edges(time, clock, level)
    edges = edges[edges >= update_end[-measured - 1]] if update_end.size > measured else edges
    if edges.size < 4 * measured - 2:
        raise measure.MeasurementError("too few clock edges in the measured updates")
    freq = measure.frequency(edges, edges.size - 1)
    result = {"freq_hz": freq, "error_pct": measure.error_pct(freq, target_hz(range_bit)),
              "vctrl_v": float(vctrl[-1]), "end_s": float(time[-1]), "updates": int(last.size)}
    if measured >= 4:
        result["freq_error"] = measure.mean_with_error(last)[1]
    return result


def extra_updates(measured):
    """Updates that a point measured over `measured` updates needs beyond the usual three."""
    return max(0, measured - UPDATES_MEASURED)


def settled(session, name, vdd, range_bit, stop_s, limit_s, after_s=0.0, measured=UPDATES_MEASURED):
    """Run on in steps of two updates until the last three are settled, up to limit_s; in the slow range
    run on UPDATES_CONFIRM more and measure those, where the limit leaves room.

    A point measured over more updates (a supply point) runs on that many after its check and must
    pass the check again over all of them; a limit without room for them fails."""
    path = session.ctx.workdir / f"{name}.txt"
    confirm = max(UPDATES_CONFIRM[range_bit], measured if measured > UPDATES_MEASURED else 0)
    confirmed = confirm == 0
    while True:
        session.send(f"stop when time > {stop_s}", "resume" if session.started else "run",
                     "delete all", f"wrdata {path.name} {WAVES}")
        session.started = True
        try:
            result = figures(path, vdd, range_bit, after_s, measured if confirmed else UPDATES_MEASURED)
        except measure.MeasurementError as error:
            if stop_s >= limit_s or "not settled" not in str(error):
                raise
            stop_s += UPDATES_EXTRA * update_s(range_bit)
            continue
        more = confirm * update_s(range_bit)
        if confirmed:
            return result
        if stop_s + more > limit_s:
            if measured > UPDATES_MEASURED:
                raise measure.MeasurementError(f"no room left for the {measured} measured updates")
            return result
        confirmed = True
        stop_s += more


def open_session(ctx, name, ft, tc, range_bit, vdd, temp, limit_s, scale=1.0):
    """A paused run; a retry at a smaller step keeps the deck and log of the attempt before it."""
    label = name if scale == 1.0 else f"{name}_step{int(round(scale * 100))}"
    session = spice.Session(ctx, label, deck(ft, tc, range_bit, limit_s + 1e-6, scale), vdd=vdd, temp=temp)
    session.started = False
    session.send(f"save {WAVES}", f"option xtrtol={TRUNCATION_TOLERANCE}")
    return session


def first_stop_s(range_bit):
    """Enable at 0.5 us, then the bias start, the 16-period clamp, two or three updates to settle and
    the three measured updates."""
    return 0.5e-6 + UPDATES_TO_LOCK * update_s(range_bit)


def run(ctx, name, ft, tc, range_bit=0, vdd=None, temp=None, limit_updates=24, measured=UPDATES_MEASURED):
    """One loop run at a code, supply and temperature, measured once settled."""
    vdd_run = ctx.vdd if vdd is None else vdd
    limit = 0.5e-6 + (limit_updates + extra_updates(measured)) * update_s(range_bit)

    def attempt(scale):
        session = open_session(ctx, name, ft, tc, range_bit, vdd, temp, limit, scale)
        try:
            return settled(session, name, vdd_run, range_bit, first_stop_s(range_bit), limit, measured=measured)
        finally:
            session.close()

    result = with_retry(attempt)
    result["code"] = ft
    return result


# Every pin source of benches/ganfll_pins.spice is a pwl behind its resistor, so that a paused run can
# change a code or step the supply with real edges. A code changes with 0.1 ns edges; a supply step
# ramps VDD, EN and every pin that is high together over 0.1 us.
CODE_EDGE_S = 0.1e-9
SUPPLY_RAMP_S = 0.1e-6
# updates after a supply step before the first stop: three to settle and three to measure
STEP_SETTLE_UPDATES = 6
STEP_LIMIT_UPDATES = 14


def pin_bits(ft, tc, range_bit):
    """Logic level, 0 or 1, of each pin source of benches/ganfll_pins.spice."""
    if not 0 <= ft < 4096 or not 0 <= tc < 16 or range_bit not in (0, 1):
        raise ValueError(f"no such pins: FT {ft}, TC {tc}, RANGE {range_bit}")
    bits = {f"vft{k}": (ft >> k) & 1 for k in range(12)}
    bits.update({f"vtc{k}": (tc >> k) & 1 for k in range(4)})
    bits["vrange"] = range_bit
    bits["venable"] = 1
    return bits


def pin_changes(old_bits, old_vdd, new_bits, new_vdd, at_s, edge_s):
    """ngspice alter commands that move every pin source, and the supply when it changes, from its old
    level to its new one, starting at at_s and taking edge_s. A source that keeps its level is left."""
    if edge_s <= 0 or at_s <= 0:
        raise ValueError("a change needs a positive start and edge")
    moves = [(name, old_bits[name] * old_vdd, new_bits[name] * new_vdd) for name in sorted(new_bits)]
    if new_vdd != old_vdd:
        moves.append(("vsupply", old_vdd, new_vdd))
    return [f"alter @{name}[pwl] = [ 0 {old:.6g} {at_s:.12g} {old:.6g} {at_s + edge_s:.12g} {new:.6g} ]"
            for name, old, new in moves if old != new]


def session_time(session):
    """Time at which a paused run stands."""
    output = session.send("print time[length(time) - 1]")
    values = spice.parse_values(output.replace("time[length(time) - 1]", "now"))
    if "now" not in values:
        raise spice.SimulationError(f"{session.name}: no time from the paused run")
    return values["now"]


def step_supply(session, name, bits, old_vdd, new_vdd, range_bit, now_s, measured=UPDATES_MEASURED):
    """Ramp the supply and every pin that is high from old_vdd to new_vdd just after now_s, then run on
    until the loop has settled again; measured as a separate run is, on updates after the ramp only."""
    start = now_s + 1e-9
    session.send(*pin_changes(bits, old_vdd, bits, new_vdd, start, SUPPLY_RAMP_S))
    ramped = start + SUPPLY_RAMP_S
    limit = ramped + (STEP_LIMIT_UPDATES + extra_updates(measured)) * update_s(range_bit)
    return settled(session, name, new_vdd, range_bit, ramped + STEP_SETTLE_UPDATES * update_s(range_bit),
                   limit, after_s=ramped, measured=measured)


def stepped_limit_s(range_bit, steps, limit_updates, measured=UPDATES_MEASURED):
    extra = extra_updates(measured)
    return 0.5e-6 + (limit_updates + extra) * update_s(range_bit) + steps * (
        SUPPLY_RAMP_S + 1e-9 + (STEP_LIMIT_UPDATES + extra) * update_s(range_bit))


def run_supplies(ctx, names, ft, tc, range_bit, supplies, temp=None, limit_updates=24, keep_going=False,
                 measured=UPDATES_MEASURED):
    """One run at one temperature through several supplies (design review R22): locked at the first,
    then the supply and every pin stepped to each next one, measured once settled again.

    Returns {vdd: result}. With keep_going a step that does not settle gives {"failed": reason} and the
    run goes on to the next supply; the first supply must lock in any case."""
    supplies = list(supplies)
    if len(names) != len(supplies) or not supplies:
        raise ValueError("one name for each supply")
    bits = pin_bits(ft, tc, range_bit)
    limit = 0.5e-6 + (limit_updates + extra_updates(measured)) * update_s(range_bit)
    end = stepped_limit_s(range_bit, len(supplies) - 1, limit_updates, measured)

    def attempt(scale):
        session = open_session(ctx, names[0], ft, tc, range_bit, supplies[0], temp, end, scale)
        points = {}
        try:
            points[supplies[0]] = settled(session, names[0], supplies[0], range_bit, first_stop_s(range_bit), limit,
                                          measured=measured)
            now = points[supplies[0]]["end_s"]
            for old, new, name in zip(supplies, supplies[1:], names[1:]):
                try:
                    points[new] = step_supply(session, name, bits, old, new, range_bit, now, measured)
                    now = points[new]["end_s"]
                except measure.MeasurementError as error:
                    if not keep_going:
                        raise
                    points[new] = {"failed": str(error)}
                    now = session_time(session)
        finally:
            session.close()
        return {"points": points}

    result = with_retry(attempt)
    for point in result["points"].values():
        point["code"] = ft
        point["step_scale"] = result["step_scale"]
    return result["points"]


def trimmed(ctx, name, period_of_code, first_code, tc, range_bit=0, vdd=None, temp=None, limit_updates=24,
            measured=UPDATES_MEASURED):
    """Lock at the table's code, then move to the code that the loop's measured offset points to.

    The front-end table and the loop differ by a small offset (the integrator, the real drivers and
    the sampling switches). The first run measures it, and the second code is the one nearest the
    target with that offset, or the first code's neighbour toward the target when they agree. It is
    applied by stopping the run and changing the trim sources, so the loop starts from the VCTRL it
    had locked to and needs only three updates to settle before three are measured, or `measured`
    updates once settled. Returns the run nearer the target and both runs."""
    vdd_run = ctx.vdd if vdd is None else vdd
    period = update_s(range_bit) / 4
    limit = 0.5e-6 + limit_updates * update_s(range_bit)
    cpu_before = ctx.cpu_s

    def attempt(scale):
        more = extra_updates(measured) * update_s(range_bit)
        session = open_session(ctx, name, first_code, tc, range_bit, vdd, temp,
                               limit + 2 * SETTLE_AFTER_CODE * 4 * period + more, scale)
        try:
            first = settled(session, f"{name}_first", vdd_run, range_bit, first_stop_s(range_bit), limit)
            offset = 1.0 / first["freq_hz"] - period_of_code(first_code)
            second_code = min(range(4096), key=lambda code: abs(period_of_code(code) + offset - period))
            if second_code == first_code:
                neighbours = [code for code in (first_code - 1, first_code + 1) if 0 <= code < 4096]
                second_code = min(neighbours, key=lambda code: abs(period_of_code(code) + offset - period))
            switched = first["end_s"] + 1e-9
            session.send(*pin_changes(pin_bits(first_code, tc, range_bit), vdd_run,
                                      pin_bits(second_code, tc, range_bit), vdd_run, switched, CODE_EDGE_S))
            second = settled(session, f"{name}_second", vdd_run, range_bit,
                             switched + SETTLE_AFTER_CODE * update_s(range_bit),
                             switched + 2 * SETTLE_AFTER_CODE * update_s(range_bit) + more, after_s=switched,
                             measured=measured)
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
