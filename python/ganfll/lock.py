"""Figures of a lock transient from an enable step."""

import numpy as np

from . import measure

TARGET_HZ = 10e6


def figures(path, vdd, target_hz=TARGET_HZ):
    """lock_us, loop_gain and the start-up levels from wrdata of en, clk, ldis, lint, vctrl, vstart."""
    time, (enable, clock, discharge, integrate, vctrl, vstart) = measure.load_wrdata(path, 6)
    level = vdd / 2
    enable_edges = measure.rising_edges(time, enable, level)
    if enable_edges.size != 1:
        raise measure.MeasurementError(f"expected one enable edge, found {enable_edges.size}")
    start = enable_edges[0]

    # each update starts its discharge on a rising VCO edge
    update_end, update_freq = measure.update_frequencies(measure.rising_edges(time, discharge, level))
    lock_s, final = measure.lock_time(update_end, update_freq, start)
    gain = measure.loop_gain(update_freq, final)

    # VCTRL and the start level at the first integration
    first_integration = measure.rising_edges(time, integrate, level)
    if first_integration.size == 0:
        raise measure.MeasurementError("the integrator was never gated on")
    at = first_integration[0]
    clock_edges = measure.rising_edges(time, clock, level)
    return {
        "lock_us": lock_s * 1e6,
        "loop_gain": gain,
        "final_mhz": final / 1e6,
        "clk_mhz": measure.frequency(clock_edges, 32) / 1e6,
        "first_integration_us": (at - start) * 1e6,
        "vctrl_first_integration_v": float(np.interp(at, time, vctrl)),
        "vstart_first_integration_v": float(np.interp(at, time, vstart)),
    }
