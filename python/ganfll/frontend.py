"""Discharge time of the front end alone, for many frequency codes in one ngspice run."""

import math

from ganfll import spice

# bench cycle in ns for the fast range, stretched four times in the slow range
CYCLE_NS = 400.0
RESET_NS = 50.0
DISCHARGE_START_NS = 100.0
DISCHARGE_NS = 170.0
SAMPLE_START_NS = 290.0
SAMPLE_NS = 80.0
CYCLES = 2
MAX_SKEW_S = 1e-9

FT_PINS = [f"FT{bit}" for bit in range(11, -1, -1)]
TC_PINS = [f"TC{bit}" for bit in range(3, -1, -1)]


def bits(code, width):
    if not 0 <= code < 2 ** width:
        raise ValueError(f"code {code} does not fit in {width} bits")
    return [(code >> bit) & 1 for bit in range(width - 1, -1, -1)]


def pulse(vdd, scale, start_ns, width_ns, high=True):
    """Logic input that is high (or low) from start for width, every cycle, with 0.1 ns edges."""
    outside, inside = (0.0, vdd) if high else (vdd, 0.0)
    return (f"pulse({outside} {inside} {start_ns * scale}n 0.1n 0.1n "
            f"{width_ns * scale - 0.1}n {CYCLE_NS * scale}n)")


def clock(vdd, scale, window_ns, cycles):
    """Source of the discharge flip-flop's clock, inverted by its bench inverter.

    The clock rises at the start of the discharge and one window later, and falls halfway
    between, where D changes, as the phase generator has it. It starts low, and falls again half
    a window before each later discharge.
    """
    edge_ns = 0.1
    points = [(0.0, vdd)]
    for cycle in range(cycles):
        offset = cycle * CYCLE_NS
        edges = [(DISCHARGE_START_NS, 0.0), (DISCHARGE_START_NS + window_ns / 2, vdd),
                 (DISCHARGE_START_NS + window_ns, 0.0)]
        if cycle:
            edges.insert(0, (DISCHARGE_START_NS - window_ns / 2, vdd))
        for centre, level in edges:
            time = (offset + centre) * scale
            points += [(time - edge_ns / 2, vdd - level), (time + edge_ns / 2, level)]
    return "pwl(" + " ".join(f"{time:.4f}n {level}" for time, level in points) + ")"


def start_held(vdd, range_bit):
    return [f".ic v(xdrv.q)=0 v(xdrv.slave)={vdd} v(xdrv.master)=0 v(xdrv.masterb)={vdd}",
            f".ic v(DIS)=0 v(DISB)={vdd} v(RSTB)=0 v(SMP)=0 v(SMPB)={vdd} v(ENA)={vdd}"
            f" v(RNG)={vdd * range_bit} v(RNGB)={vdd * (1 - range_bit)}",
            f".nodeset v(xfe.c0)={vdd}"]


def start_latches(vdd, range_bit):
    return [f".ic v(xdrv.q)=0 v(xdrv.slave)={vdd} v(xdrv.master)=0 v(xdrv.masterb)={vdd}",
            f".nodeset v(xfe.c0)={vdd}"]


def start_free(vdd, range_bit):
    return [f".nodeset v(xfe.c0)={vdd}"]


# Ways to find the operating point, tried in turn. With the drivers in, the front end's operating
# point fails with NaN on every node for some codes, supplies and temperatures, and no one way
# served every case tried: holding the gate lines was needed at 0x01a and 0x040 at typical and at
# TC 15 and -40 C, and broke it at 1.08 V and 27 C, where holding the latches alone served.
# The last four solve the operating point with the supply 1 mV off, and the supply settles to its
# value in the first nanosecond. At TC 15, -40 C and the fast corner every node was NaN from the
# first iteration at the exact supply, while -35 and -45 C, or 1 mV more or less, solved. The first
# measure comes after several reset cycles, which set every node again.
START = ((start_held, 0.0), (start_latches, 0.0), (start_free, 0.0),
         (start_held, 1e-3), (start_held, -1e-3), (start_latches, 1e-3), (start_latches, -1e-3))
# The next way is also tried when a run fails in any other way: the transient stopped at one mismatch
# sample (typical, sample 7), and at ff, bcs and -40 C DIS was high already before the clock edge
# that should have raised it.


def printed_fields(crossing, held):
    held_fields = ["heldperiod", "tap", "tau", "droopbefore", "droopheld"] if held else []
    return held_fields + (["period"] if crossing else []) + ["skew"]


def deck_body(vdd, codes, tc, range_bit, discharge_ns=DISCHARGE_NS, crossing=True, held=True, start=0):
    """Netlist and control section that print the period, the held-sample period and droops for each code.

    discharge_ns is the fast-range discharge window, the period of the flip-flop's clock around
    the discharge. It must outlast every period for the crossing to be found, and the held-sample
    period is most accurate when the window is close to the period.
    """
    scale = 4.0 if range_bit else 1.0
    half = vdd / 2
    cycles = CYCLES if held else 1
    start_lines, nudge = START[start]
    supply = f"pwl(0 {vdd + nudge:.4f} 1n {vdd})" if nudge else f"{vdd}"
    # The operating point fails with the default iteration limit and no shunts, because the off
    # plates and f float. rshunt adds 1 pA/V to every node, well below the block's own leakage.
    # The direct solve never converges, so it is skipped, and gmin is stepped by 3 rather than 10
    # because one code in 64 failed with the coarser steps. A start from all nodes at 0 (uic) is
    # no way out: the off plates are then far from where they settle, and at the fast corner the
    # fine span moved by 0.07%.
    lines = [
        ".option method=gear reltol=1e-4 itl1=500 rshunt=1e12 noopiter gminfactor=3",
        ".subckt bench_inverter in out vdd vss wn=0.15u wp=0.3u",
        "xn out in vss vss sg13_lv_nmos w={wn} l=0.13u",
        "xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u",
        ".ends bench_inverter",
        "",
        f"vsupply VDD 0 {supply}",
        "xfe VDD 0 ENA RSTB DIS DISB SMP SMPB RNG RNGB " + " ".join(FT_PINS) + " "
        + " ".join(TC_PINS) + " SC0 STAP ganfll_frontend",
        "xdrv VDD 0 EN LRST LDIS LSMP LINT LCLAMP LRNG CKI",
        "+ ENA RSTB DIS DISB SMP SMPB INT INTB CLAMP CLAMPB RNG RNGB CLK CKL ganfll_drivers",
        "",
        "* integrator input pair and the drivers' other loads",
        "xcsc0 SC0 0 cap_cmim w=8.1u l=8.1u",
        "xcstap STAP 0 cap_cmim w=8.1u l=8.1u",
        "xcint INT 0 cap_cmim w=4.3u l=4.3u",
        "xcintb INTB 0 cap_cmim w=4.3u l=4.3u",
        "xcclamp CLAMP 0 cap_cmim w=4.3u l=4.3u",
        "xcclampb CLAMPB 0 cap_cmim w=4.3u l=4.3u",
        "xclkload CLK 0 cap_cmim w=8.1u l=8.1u",
        "xwckl CKL 0 cparasitic c=5f",
        "",
        "* clock as from the VCO's output stage, logic inputs through 100 ohm",
        f"vclock clock_source 0 {clock(vdd, scale, discharge_ns, cycles)}",
        "rclock clock_source clock_gate 200",
        "xclock clock_gate CKI VDD 0 bench_inverter",
    ]
    # D follows the clock's falling edges by 0.3 ns, as from the phase generator
    drives = {
        "EN": f"{vdd}",
        "LRNG": f"{vdd if range_bit else 0.0}",
        "LINT": "0",
        "LCLAMP": "0",
        "LRST": pulse(vdd, scale, RESET_NS, CYCLE_NS - RESET_NS, high=False),
        "LDIS": f"pulse(0 {vdd} {(DISCHARGE_START_NS - discharge_ns / 2) * scale + 0.3}n 0.1n 0.1n "
                f"{discharge_ns * scale - 0.1}n {CYCLE_NS * scale}n)",
        "LSMP": pulse(vdd, scale, SAMPLE_START_NS, SAMPLE_NS),
    }
    for pin, source in drives.items():
        name = pin.lower()
        lines += [f"v{name} {name}_source 0 {source}", f"r{name} {name}_source {pin} 100"]
    lines += ["", "* static codes behind 1 kohm"]
    for pin, level in zip(TC_PINS, bits(tc, 4)):
        lines += [f"v{pin.lower()} {pin.lower()}_source 0 {vdd * level}",
                  f"r{pin.lower()} {pin.lower()}_source {pin} 1k"]
    for pin in FT_PINS:
        lines += [f"v{pin.lower()} {pin.lower()}_source 0 0", f"r{pin.lower()} {pin.lower()}_source {pin} 1k"]

    # the operating point with the reset on and the flip-flop cleared, as the clock's last rising
    # edge leaves it
    lines += [""] + start_lines(vdd, range_bit)

    # a crossing alone needs one cycle, cut short after the window
    last = (cycles - 1) * CYCLE_NS
    at = lambda ns: f"{(last + ns) * scale}n"
    end_ns = CYCLE_NS if held else DISCHARGE_START_NS + discharge_ns + 5
    stop = f"{(last + end_ns) * scale}n"
    window = f"{discharge_ns * scale}e-9"
    early, late = DISCHARGE_START_NS + 0.2 * discharge_ns, DISCHARGE_START_NS + 0.9 * discharge_ns
    fields = printed_fields(crossing, held)
    lines += ["", ".control", "save v(DIS) v(xfe.c0) v(xfe.tap)"]
    for code in codes:
        key = f"{code:03x}"
        for pin, level in zip(FT_PINS, bits(code, 12)):
            lines.append(f"alter v{pin.lower()} dc = {vdd * level}")
        # The window is the clock period plus the skew of the flip-flop and driver edges. The
        # loop's period is the clock period, so the skew is taken off both periods.
        lines += [
            f"tran 0.05n {stop} 0 {scale}n",
            f"meas tran on_{key} when v(DIS)={half} rise=1 td={at(DISCHARGE_START_NS - 1)}",
            f"meas tran off_{key} when v(DIS)={half} fall=1 td={at(DISCHARGE_START_NS)}",
            f"let skew_{key} = off_{key} - on_{key} - {window}",
        ]
        if held:
            lines += [
                f"meas tran early_{key} find v(xfe.c0) at={at(early)}",
                f"meas tran late_{key} find v(xfe.c0) at={at(late)}",
                f"meas tran held_{key} find v(xfe.c0) at={at(SAMPLE_START_NS - 5)}",
                f"meas tran tap_{key} find v(xfe.tap) at={at(SAMPLE_START_NS - 5)}",
                f"meas tran pre0_{key} find v(xfe.c0) at={at(RESET_NS + 5)}",
                f"meas tran pre1_{key} find v(xfe.c0) at={at(DISCHARGE_START_NS - 2)}",
                f"meas tran hold0_{key} find v(xfe.c0) at={at(DISCHARGE_START_NS + discharge_ns + 10)}",
                f"meas tran hold1_{key} find v(xfe.c0) at={at(SAMPLE_START_NS - 5)}",
                f"let tau_{key} = {(late - early) * scale}e-9 / ln(early_{key} / late_{key})",
                f"let heldperiod_{key} = {window} + tau_{key} * ln(held_{key} / tap_{key})",
                f"let droopbefore_{key} = pre1_{key} - pre0_{key}",
                f"let droopheld_{key} = hold1_{key} - hold0_{key}",
            ]
        if crossing:
            lines += [f"meas tran cross_{key} when v(xfe.c0)=v(xfe.tap) fall=1 td={at(DISCHARGE_START_NS)}",
                      f"let period_{key} = cross_{key} - on_{key} - skew_{key}"]
        lines += ["print " + " ".join(f"{field}_{key}" for field in fields), "destroy all"]
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def measure(ctx, codes, tc=8, range_bit=0, name=None, vdd=None, temp=None, discharge_ns=None, held=True):
    """Per code: period, held-sample period, tap voltage, the two droops and the skew, in s and V.

    The switches are driven through ganfll_drivers, and the discharge window is one period of the
    flip-flop's clock plus the skew of its rise and fall delays to DIS. Both periods are clock
    periods, as the loop's is. Without discharge_ns the window outlasts every period and the
    period is the time from DIS on to C0 crossing the tap, less the skew. With discharge_ns
    (fast-range ns, one window for every code) only the held-sample period is given. The droops
    are the change of C0 over 43 ns after reset (droopbefore) and from 10 ns after the window to
    5 ns before sampling (droopheld), four times as long in the slow range.
    """
    codes = list(codes)
    if not codes:
        raise ValueError("no codes to simulate")
    supply = ctx.vdd if vdd is None else vdd
    crossing = discharge_ns is None
    window = DISCHARGE_NS if crossing else discharge_ns
    name = name or f"frontend_tc{tc}_range{range_bit}"
    errors = []
    for start in range(len(START)):
        try:
            values = ctx.run(name, deck_body(supply, codes, tc, range_bit, window, crossing, held, start),
                             vdd=vdd, temp=temp)
            return entries(name, values, codes, printed_fields(crossing, held), range_bit)
        except spice.SimulationError as error:
            errors.append(str(error))
    raise spice.SimulationError(f"{name}: every way to start failed: " + "; ".join(errors))


def entries(name, values, codes, fields, range_bit):
    """The printed figures of each code, checked: finite, periods in range, the window on its clock."""
    longest = 1e-6 * (4 if range_bit else 1)
    result = {}
    for code in codes:
        key = f"{code:03x}"
        entry = {}
        for field in fields:
            value = values.get(f"{field}_{key}")
            if value is None or not math.isfinite(value):
                raise spice.SimulationError(f"{name}: no {field} for code 0x{key}")
            entry[field] = value
        for field in ("period", "heldperiod"):
            if field in entry and not 0 < entry[field] < longest:
                raise spice.SimulationError(f"{name}: {field} {entry[field]} of code 0x{key} is out of range")
        # a window that the flip-flop did not open and close on the two clock edges
        if abs(entry["skew"]) > MAX_SKEW_S:
            raise spice.SimulationError(f"{name}: the window of code 0x{key} is off its clock period by {entry['skew']} s")
        result[code] = entry
    return result


def periods(ctx, codes, tc=8, range_bit=0, name=None, vdd=None, temp=None):
    """Period in seconds for each code, the clock period at which C0 would cross the tap as the window closes."""
    result = measure(ctx, codes, tc, range_bit, name, vdd, temp, held=False)
    return {code: entry["period"] for code, entry in result.items()}


def lock_period(ctx, code=0x800, tc=8, range_bit=0, vdd=None, temp=None, crossing=None):
    """Period at which the held sample equals the tap, which is where the loop locks, in seconds.

    C0 keeps falling after the switch opens, because it charges R0's body and the switch node, so
    the loop locks a little below the crossing period. The second run uses a window equal to the
    crossing period, which leaves only a short extrapolation. A crossing period already simulated
    at the same point can be passed in to save the first run.
    """
    scale = 4.0 if range_bit else 1.0
    label = f"{code:03x}_tc{tc}_range{range_bit}_{vdd}_{temp}".replace(".", "p").replace("-", "m")
    if crossing is None:
        crossing = periods(ctx, [code], tc, range_bit, f"cross_{label}", vdd, temp)[code]
    window_ns = crossing * 1e9 / scale
    second = measure(ctx, [code], tc, range_bit, f"held_{label}", vdd, temp, window_ns)[code]
    return second["heldperiod"]
