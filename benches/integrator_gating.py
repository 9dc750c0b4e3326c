#!/usr/bin/env python3
"""Integrator gating bench: VCTRL drift per update from the output gating, as an input offset."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ganfll import measure, spice, vco  # noqa: E402

# h6 of a 10 MHz update, the first one 1 us after the clamp opens
PERIOD_NS = 400.0
WIDTH_NS = 50.0
FIRST_NS = 1500.0
UPDATES = 10
MEASURED = 4
INPUTS_V = (0.0, 0.5e-3)
SETTLED_SPREAD_V = 20e-6

# The integrator with its own bias, INT and INTB from ganfll_drivers, the inputs from sources at
# the tap level. The run starts from all nodes at 0 (uic), because at the slow corner the operating
# point is not found, and the clamp holds VCTRL at the lock level for the first microsecond.
DECK = """
.param vctrl={vctrl:.5f}
xdut VDD VSS INP INN INT INTB CLAMP CLAMPB RNG RNGB IBINT VSTART VCTRL ganfll_integrator
xbias VDD VSS VDD IBINT IBVCO ganfll_bias
xvcoload IBVCO IBVCO VDD VDD sg13_lv_pmos w=2u l=4u
xdrv VDD VSS VDD LRST LDIS LSMP LINT LCLAMP LRNG CKI
+ ENA RSTB DIS DISB SMP SMPB INT INTB CLAMP CLAMPB RNG RNGB CLK CKL ganfll_drivers
vsupply VDD 0 pwl(0 0 100n {{vdd}})
vground VSS 0 0
vlrst LRST 0 0
vldis LDIS 0 0
vlsmp LSMP 0 0
vlrng LRNG 0 0
vcki CKI 0 0
vlclamp lclamp_source 0 pwl(0 0 100n {{vdd}} 1u {{vdd}} 1.0001u 0)
rlclamp lclamp_source LCLAMP 100
vlint lint_source 0 pulse(0 {{vdd}} {first}n 0.1n 0.1n {width}n {period}n)
rlint lint_source LINT 100
vstart VSTART 0 {{vctrl}}
vtap INP 0 {{vdd/4}}
vinput INN INP 0
.option method=gear reltol=1e-5 rshunt=1e12
"""


def control():
    stop = FIRST_NS + UPDATES * PERIOD_NS
    lines = [".control", "save v(VCTRL) v(xdut.DUMMY)"]
    for run, level in enumerate(INPUTS_V):
        lines += [f"alter vinput dc = {level}", f"tran 0.05n {stop}n 0 0.5n uic",
                  f"meas tran released{run} find v(VCTRL) at=0.99u"]
        for update in range(UPDATES):
            start = FIRST_NS + update * PERIOD_NS
            lines += [f"meas tran before{run}_{update} find v(VCTRL) at={start - 2}n",
                      f"meas tran dummy{run}_{update} find v(xdut.DUMMY) at={start - 2}n",
                      f"meas tran early{run}_{update} find v(VCTRL) at={start + 5}n",
                      f"meas tran late{run}_{update} find v(VCTRL) at={start + WIDTH_NS - 1}n"]
        lines.append("destroy all")
    return lines + [".endc"]


def figures(values):
    """Per input: mean VCTRL step per update over the last updates, the ramp inside h6 and DUMMY - VCTRL."""
    result = []
    for run in range(len(INPUTS_V)):
        def value(name, update):
            key = f"{name}{run}_{update}"
            if key not in values:
                raise measure.MeasurementError(f"no {key}")
            return values[key]
        steps = [value("before", k + 1) - value("before", k) for k in range(UPDATES - MEASURED - 1, UPDATES - 1)]
        if max(steps) - min(steps) > SETTLED_SPREAD_V:
            raise measure.MeasurementError(f"the VCTRL steps at input {INPUTS_V[run]} V have not settled")
        last = UPDATES - 2
        ramp = (value("late", last) - value("early", last)) * WIDTH_NS / (WIDTH_NS - 6)
        released = values.get(f"released{run}")
        if released is None:
            raise measure.MeasurementError(f"no released{run}")
        result.append({"step": sum(steps) / len(steps), "ramp": ramp, "released": released,
                       "dummy": value("dummy", last) - value("before", last)})
    return result


def main():
    ctx = spice.Context.from_args(__doc__)
    vctrl, _ = vco.lock_point(ctx, ctx.vdd, "lock", gain=False)
    print(f"vctrl_v = {vctrl:.4f}")
    body = DECK.format(vctrl=vctrl, first=FIRST_NS, width=WIDTH_NS - 0.1, period=PERIOD_NS)
    values = ctx.run("integrator_gating", body + "\n".join(control()) + "\n")
    zero, offset = figures(values)
    gain = (offset["step"] - zero["step"]) / (INPUTS_V[1] - INPUTS_V[0])
    if not gain < 0:
        raise measure.MeasurementError(f"VCTRL does not fall as INN rises ({gain:.3g} V/V per update)")

    # the input that leaves VCTRL where it was after a whole update, and its share from h6 alone
    print(f"gain_per_update = {gain:.4f}")
    print(f"clamp_error_mv = {(zero['released'] - vctrl) * 1e3:.2f}")
    print(f"dummy_offset_mv = {zero['dummy'] * 1e3:.3f}")
    print(f"step_mv = {zero['step'] * 1e3:.4f}")
    print(f"zero_drift_mv = {-zero['step'] / gain * 1e3:.4f}")
    print(f"static_mv = {-zero['ramp'] / gain * 1e3:.4f}")
    print(f"gating_mv = {-(zero['step'] - zero['ramp']) / gain * 1e3:.4f}")
    print(f"cpu_s = {ctx.cpu_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"integrator_gating: {error}", file=sys.stderr)
        sys.exit(1)
