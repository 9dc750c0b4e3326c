"""Figures of a lock transient from an enable step, and of the small-signal settling after a trim step."""

import numpy as np

from . import measure

TARGET_HZ = 10e6
FINAL_UPDATES = 4
SETTLED_UPDATES = 3


def still_errors(time, clock, integrations, final, level):
    """The frequency error of the three periods before each integration, from h0 to h6 of its update,
    where VCTRL stands still: the frequency of a whole update mixes two VCTRL levels."""
    clock_edges = measure.rising_edges(time, clock, level)
    errors = []
    for gate in integrations:
        before = clock_edges[clock_edges < gate]
        if before.size < 4:
            raise measure.MeasurementError(f"too few clock edges before the integration at {gate:.4g} s")
        local = float(np.median(np.diff(before[-4:])))
        edges = clock_edges[clock_edges < gate + 0.25 * local][-4:]
        errors.append(3.0 / (edges[-1] - edges[0]) / final - 1.0)
    return np.array(errors)


def figures(path, vdd, target_hz=TARGET_HZ):
    """lock_us, loop_gain and the start-up levels from wrdata of en, clk, ldis, lint, vctrl, vstart, ft4.

    The lock is judged on the updates before the trim step, against the mean of the last four of them.
    The loop gain comes from the integrations after the step, against the mean of the last three updates
    of the run."""
    time, (enable, clock, discharge, integrate, vctrl, vstart, trim_bit) = measure.load_wrdata(path, 7)
    level = vdd / 2
    enable_edges = measure.rising_edges(time, enable, level)
    if enable_edges.size != 1:
        raise measure.MeasurementError(f"expected one enable edge, found {enable_edges.size}")
    start = enable_edges[0]
    steps = measure.rising_edges(time, trim_bit, level)
    if steps.size != 1:
        raise measure.MeasurementError(f"expected one trim step, found {steps.size}")
    step = steps[0]

    # each update starts its discharge on a rising VCO edge
    update_end, update_freq = measure.update_frequencies(measure.rising_edges(time, discharge, level))
    before = update_end < step
    lock_s, final = measure.lock_time(update_end[before], update_freq[before], start, final_updates=FINAL_UPDATES)

    integrations = measure.rising_edges(time, integrate, level)
    if integrations.size == 0:
        raise measure.MeasurementError("the integrator was never gated on")
    after = update_end > step
    if np.count_nonzero(after) < SETTLED_UPDATES + 3:
        raise measure.MeasurementError("too few updates after the trim step")
    settled = SETTLED_UPDATES / np.sum(1.0 / update_freq[after][-SETTLED_UPDATES:])
    # the step comes in the gap after an integration, so the first integration after it sees the new code
    errors = still_errors(time, clock, integrations[integrations > step], settled, level)
    gain = measure.loop_gain(errors)

    # VCTRL and the start level at the first integration
    first = integrations[0]
    return {
        "lock_us": lock_s * 1e6,
        "loop_gain": gain,
        "ft_step_pct": (settled / final - 1.0) * 100.0,
        "final_mhz": final / 1e6,
        "first_integration_us": (first - start) * 1e6,
        "vctrl_first_integration_v": float(np.interp(first, time, vctrl)),
        "vstart_first_integration_v": float(np.interp(first, time, vstart)),
    }
