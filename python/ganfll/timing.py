"""Discharge switch instants against the VCO edges, with the logic and drivers in the loop."""

import numpy as np

from . import measure


def deck(t_stop_s=3.0e-6):
    return f"""
.param ft=2048 tc=8 range_bit=0 t_enable=0.5u
.include $ROOT/benches/ganfll_pins.spice
.tran 0.5n {t_stop_s} uic
.control
save v(xdut.cko) v(xdut.dis)
run
wrdata instants.txt v(xdut.cko) v(xdut.dis)
.endc
"""


def falling_edges(time, value, level):
    return measure.rising_edges(time, -np.asarray(value), -level)


def instants(path, vdd, after_s):
    """Mean delay from the VCO's rising edge to DIS turning on and to DIS turning off, in seconds."""
    time, (vco, dis) = measure.load_wrdata(path, 2)
    level = vdd / 2
    vco_edges = measure.rising_edges(time, vco, level)
    on_edges = measure.rising_edges(time, dis, level)
    off_edges = falling_edges(time, dis, level)

    def delays(edges):
        edges = edges[edges > after_s]
        result = []
        for edge in edges:
            before = vco_edges[vco_edges < edge]
            if before.size == 0:
                raise measure.MeasurementError("a discharge edge with no VCO edge before it")
            result.append(edge - before[-1])
        if len(result) < 2:
            raise measure.MeasurementError("fewer than two discharge edges to average")
        return float(np.mean(result))

    return delays(on_edges), delays(off_edges)


def slopes_ps_per_v(low, high):
    """Movement per volt of the on instant, the off instant and the window between two supplies.

    low and high: (vdd, on delay, off delay) in volts and seconds."""
    span = high[0] - low[0]
    if span <= 0:
        raise measure.MeasurementError("the second supply must be the higher")
    on = (high[1] - low[1]) / span * 1e12
    off = (high[2] - low[2]) / span * 1e12
    return on, off, off - on
