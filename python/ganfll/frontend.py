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

FT_PINS = [f"FT{bit}" for bit in range(11, -1, -1)]
TC_PINS = [f"TC{bit}" for bit in range(3, -1, -1)]


def bits(code, width):
    if not 0 <= code < 2 ** width:
        raise ValueError(f"code {code} does not fit in {width} bits")
    return [(code >> bit) & 1 for bit in range(width - 1, -1, -1)]


def pulse(vdd, scale, start_ns, width_ns, pin_high):
    """Source before a bench inverter that puts the pin high (or low) from start for width, every cycle."""
    outside, inside = (vdd, 0.0) if pin_high else (0.0, vdd)
    return (f"pulse({outside} {inside} {start_ns * scale}n 0.1n 0.1n "
            f"{width_ns * scale - 0.1}n {CYCLE_NS * scale}n)")


def deck_body(vdd, codes, tc, range_bit, discharge_ns=DISCHARGE_NS, crossing=True, held=True):
    """Netlist and control section that print the period, the held-sample period and droops for each code.

    discharge_ns is the fast-range discharge window. It must outlast every period for the crossing
    to be found, and the held-sample period is most accurate when the window is close to the period.
    """
    scale = 4.0 if range_bit else 1.0
    half = vdd / 2
    # The operating point fails with the default iteration limit and no shunts, because the off
    # plates and f float. rshunt adds 1 pA/V to every node, well below the block's own leakage.
    lines = [
        ".option method=gear reltol=1e-4 itl1=500 rshunt=1e12",
        ".subckt bench_inverter in out vdd vss wn=1u wp=2u",
        "xn out in vss vss sg13_lv_nmos w={wn} l=0.13u",
        "xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u",
        ".ends bench_inverter",
        "",
        f"vsupply VDD 0 {vdd}",
        "xfe VDD 0 ENA RSTB DIS DISB SMP SMPB RNG RNGB " + " ".join(FT_PINS) + " "
        + " ".join(TC_PINS) + " SC0 STAP ganfll_frontend",
        "",
        "* integrator input pair",
        "xcsc0 SC0 0 cap_cmim w=8.1u l=8.1u",
        "xcstap STAP 0 cap_cmim w=8.1u l=8.1u",
        "",
        "* gate drive, pulse sources behind 200 ohm into kit inverters",
    ]
    # every source is inverted by its bench inverter
    drives = {
        "ENA": "0",
        "RNG": f"{0.0 if range_bit else vdd}",
        "RNGB": f"{vdd if range_bit else 0.0}",
        "RSTB": pulse(vdd, scale, RESET_NS, CYCLE_NS - RESET_NS, True),
        "DIS": pulse(vdd, scale, DISCHARGE_START_NS, discharge_ns, True),
        "DISB": pulse(vdd, scale, DISCHARGE_START_NS, discharge_ns, False),
        "SMP": pulse(vdd, scale, SAMPLE_START_NS, SAMPLE_NS, True),
        "SMPB": pulse(vdd, scale, SAMPLE_START_NS, SAMPLE_NS, False),
    }
    strong = {"DIS": ("8u", "16u"), "DISB": ("4u", "8u")}
    for pin, source in drives.items():
        name = pin.lower()
        wn, wp = strong.get(pin, ("1u", "2u"))
        lines += [
            f"v{name} {name}_source 0 {source}",
            f"r{name} {name}_source {name}_gate 200",
            f"x{name} {name}_gate {pin} VDD 0 bench_inverter wn={wn} wp={wp}",
        ]
    lines += ["", "* static codes behind 1 kohm"]
    for pin, level in zip(TC_PINS, bits(tc, 4)):
        lines += [f"v{pin.lower()} {pin.lower()}_source 0 {vdd * level}",
                  f"r{pin.lower()} {pin.lower()}_source {pin} 1k"]
    for pin in FT_PINS:
        lines += [f"v{pin.lower()} {pin.lower()}_source 0 0", f"r{pin.lower()} {pin.lower()}_source {pin} 1k"]

    # a crossing alone needs one cycle, cut short after the window
    cycles = CYCLES if held else 1
    last = (cycles - 1) * CYCLE_NS
    at = lambda ns: f"{(last + ns) * scale}n"
    end_ns = CYCLE_NS if held else DISCHARGE_START_NS + discharge_ns + 5
    stop = f"{(last + end_ns) * scale}n"
    early, late = DISCHARGE_START_NS + 0.2 * discharge_ns, DISCHARGE_START_NS + 0.9 * discharge_ns
    fields = (["heldperiod", "tap", "tau", "droopbefore", "droopheld"] if held else []) + (["period"] if crossing else [])
    lines += ["", ".control", "save v(DIS) v(xfe.c0) v(xfe.tap)"]
    for code in codes:
        key = f"{code:03x}"
        for pin, level in zip(FT_PINS, bits(code, 12)):
            lines.append(f"alter v{pin.lower()} dc = {vdd * level}")
        lines += [
            f"tran 0.05n {stop} 0 {scale}n",
            f"meas tran on_{key} when v(DIS)={half} rise=1 td={at(0)}",
        ]
        if held:
            lines += [
                f"meas tran off_{key} when v(DIS)={half} fall=1 td={at(0)}",
                f"meas tran early_{key} find v(xfe.c0) at={at(early)}",
                f"meas tran late_{key} find v(xfe.c0) at={at(late)}",
                f"meas tran held_{key} find v(xfe.c0) at={at(SAMPLE_START_NS - 5)}",
                f"meas tran tap_{key} find v(xfe.tap) at={at(SAMPLE_START_NS - 5)}",
                f"meas tran pre0_{key} find v(xfe.c0) at={at(RESET_NS + 5)}",
                f"meas tran pre1_{key} find v(xfe.c0) at={at(DISCHARGE_START_NS - 2)}",
                f"meas tran hold0_{key} find v(xfe.c0) at={at(DISCHARGE_START_NS + discharge_ns + 10)}",
                f"meas tran hold1_{key} find v(xfe.c0) at={at(SAMPLE_START_NS - 5)}",
                f"let tau_{key} = {(late - early) * scale}e-9 / ln(early_{key} / late_{key})",
                f"let heldperiod_{key} = off_{key} - on_{key} + tau_{key} * ln(held_{key} / tap_{key})",
                f"let droopbefore_{key} = pre1_{key} - pre0_{key}",
                f"let droopheld_{key} = hold1_{key} - hold0_{key}",
            ]
        if crossing:
            lines += [f"meas tran cross_{key} when v(xfe.c0)=v(xfe.tap) fall=1 td={at(DISCHARGE_START_NS)}",
                      f"let period_{key} = cross_{key} - on_{key}"]
        lines += ["print " + " ".join(f"{field}_{key}" for field in fields), "destroy all"]
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def measure(ctx, codes, tc=8, range_bit=0, name=None, vdd=None, temp=None, discharge_ns=None, held=True):
    """Per code: period, held-sample period, tap voltage and the two droops, in s and V.

    Without discharge_ns the window outlasts every period and the period is taken from DIS on to C0
    crossing the tap. With discharge_ns (fast-range ns, one window for every code) only the
    held-sample period is given. The droops are the change of C0 over 43 ns after reset
    (droopbefore) and from 10 ns after the window to 5 ns before sampling (droopheld), four times
    as long in the slow range.
    """
    codes = list(codes)
    if not codes:
        raise ValueError("no codes to simulate")
    supply = ctx.vdd if vdd is None else vdd
    crossing = discharge_ns is None
    window = DISCHARGE_NS if crossing else discharge_ns
    name = name or f"frontend_tc{tc}_range{range_bit}"
    values = ctx.run(name, deck_body(supply, codes, tc, range_bit, window, crossing, held), vdd=vdd, temp=temp)
    fields = (["heldperiod", "tap", "tau", "droopbefore", "droopheld"] if held else []) + (["period"] if crossing else [])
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
        result[code] = entry
    return result


def periods(ctx, codes, tc=8, range_bit=0, name=None, vdd=None, temp=None):
    """Period in seconds for each code, from DIS on to C0 crossing the tap."""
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
