"""VCO frequency at a fixed control voltage, and the control voltage at which the loop locks."""

from . import measure

TARGET_HZ = 10e6
SETTLE_S = 0.4e-6
STOP_S = 1.2e-6
KVCO_STEP_V = 0.025

# The VCO on its bias block, with the integrator's bias diode on IBINT. CKO drives a copy of the
# first clock inverter of ganfll_drivers, which is all that the drivers hang on it; the whole drivers
# block would cost four times the CPU time for the same load. VCTRL comes from a source through
# 10 kohm. The supply ramp gives the ring nodes unequal starts, so the ring never sits at its
# balance point.
DECK = """
xdut VDD VSS VCTRL IBVCO RNG RNGB CKO VSTART ganfll_vco
xbias VDD VSS VDD IBINT IBVCO ganfll_bias
xloadint IBINT IBINT VDD VDD sg13_lv_pmos w=2u l=4u
xck1p CK1 CKO VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xck1n CK1 CKO VSS VSS sg13_lv_nmos w=0.3u l=0.13u
vsupply VDD 0 pwl(0 0 50n {{vdd}})
vground VSS 0 0
{control}
vrange RNG 0 {{vdd*{range_bit}}}
vrangeb RNGB 0 {{vdd*(1-{range_bit})}}
.option method=gear reltol=1e-4
.control
save v(CKO) v(VCTRL)
tran {step} {stop} 0 {limit}
wrdata {name}.txt v(CKO) v(VCTRL)
.endc
"""


def frequency_hz(ctx, vctrl, vdd, name, range_bit=0, start_level=False, scale=1.0):
    """VCO frequency with VCTRL held at vctrl, or tied to the start level; also VCTRL at the end.

    scale stretches the run for a slow clock (4 in the slow range).
    """
    if start_level:
        control = "rcontrol VSTART VCTRL 10k"
    else:
        control = f"vcontrol VSOURCE 0 {vctrl:.6f}\nrcontrol VSOURCE VCTRL 10k"
    text = DECK.format(control=control, range_bit=range_bit, step=f"{scale}n", limit=f"{2 * scale}n",
                       stop=STOP_S * scale, name=name)
    ctx.run(name, text, vdd=vdd)
    time, (clock, level) = measure.load_wrdata(ctx.workdir / f"{name}.txt", 2)
    edges = measure.rising_edges(time, clock, vdd / 2)
    edges = edges[edges > SETTLE_S * scale]
    if edges.size < 4:
        raise measure.MeasurementError(f"{name}: {edges.size} clock edges after the start, fewer than 4")
    return measure.frequency(edges, edges.size - 1), float(level[-1])


def solve(function, target, start, step, tolerance, tries=8):
    """x at which a rising function reaches target, by the secant method from start and start + step.

    Returns x and every (x, value) pair evaluated. Fails if the function does not rise or does not
    come within tolerance (relative to target) in the given number of tries.
    """
    points = [(start, function(start)), (start + step, function(start + step))]
    for _ in range(tries):
        (x0, y0), (x1, y1) = points[-2], points[-1]
        if abs(y1 - target) <= tolerance * abs(target):
            return x1, points
        if (y1 - y0) / (x1 - x0) <= 0:
            raise measure.MeasurementError(f"no rise between {x0:.4f} and {x1:.4f} ({y0:.4g}, {y1:.4g})")
        x2 = x1 + (target - y1) * (x1 - x0) / (y1 - y0)
        # one step at most twice the last, so a flat stretch cannot throw the search off the range
        limit = 2 * max(abs(x1 - x0), 1e-3)
        x2 = min(max(x2, x1 - limit), x1 + limit)
        points.append((x2, function(x2)))
    x1, y1 = points[-1]
    if abs(y1 - target) <= tolerance * abs(target):
        return x1, points
    raise measure.MeasurementError(f"no convergence to {target:.4g}, last {y1:.4g} at {x1:.4f}")


def lock_point(ctx, vdd, label, gain=True):
    """VCTRL at which the VCO runs at 10 MHz at this supply, and the VCO gain there in Hz/V (or None).

    The search starts from the start level, which the replica puts within 30% of the target.
    """
    count = iter(range(100))

    def run(vctrl):
        return frequency_hz(ctx, vctrl, vdd, f"vco_{label}_{next(count)}")[0]

    _, start = frequency_hz(ctx, 0.0, vdd, f"vco_{label}_start", start_level=True)
    vctrl, _ = solve(run, TARGET_HZ, start, 0.05, 1e-3)
    if not gain:
        return vctrl, None
    below = run(vctrl - KVCO_STEP_V)
    above = run(vctrl + KVCO_STEP_V)
    return vctrl, (above - below) / (2 * KVCO_STEP_V)
