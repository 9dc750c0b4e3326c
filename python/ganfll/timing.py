"""Discharge window against the VCO period, with the VCO, logic and drivers running open loop."""

import numpy as np

from . import measure

# driver outputs whose edges are timed, with the directions that a run shows
# CLAMP, CLAMPB and ENA switch once after EN, and RNG not at all in the fast range.
DISCHARGE_GATES = {"dis": ("rise", "fall"), "disb": ("rise", "fall")}
OTHER_OUTPUTS = {"rstb": ("rise", "fall"), "smp": ("rise", "fall"), "smpb": ("rise", "fall"),
                 "int": ("rise", "fall"), "intb": ("rise", "fall"), "clk": ("rise", "fall"),
                 "clamp": ("fall",), "clampb": ("rise",), "ena": ("rise",)}
WAVES = ("cko",) + tuple(DISCHARGE_GATES) + tuple(OTHER_OUTPUTS)


def bit(code, position):
    return (code >> position) & 1


def deck(t_stop_s=3.5e-6, ft=0x800, tc=8, t_enable_s=0.12e-6, wrdata="window.txt"):
    """The VCO, bias, drivers and phase generator, loaded by the front end, with VCTRL held.

    VCTRL comes from the VCO's start-level replica through 10 kohm, which is what the integrator's
    clamp holds it to after EN, so the VCO runs within about 30% of 10 MHz at every corner.
    """
    codes = []
    for position in range(11, -1, -1):
        codes += [f"vft{position} ft{position}_drive 0 {{vdd*{bit(ft, position)}}}",
                  f"rft{position} ft{position}_drive FT{position} 1k"]
    for position in range(3, -1, -1):
        codes += [f"vtc{position} tc{position}_drive 0 {{vdd*{bit(tc, position)}}}",
                  f"rtc{position} tc{position}_drive TC{position} 1k"]
    ft_pins = " ".join(f"FT{position}" for position in range(11, -1, -1))
    tc_pins = " ".join(f"TC{position}" for position in range(3, -1, -1))
    waves = " ".join(f"v({name})" for name in WAVES)
    code_lines = "\n".join(codes)
    return f"""
* supply through the grid with on-chip decoupling, started from all nodes at 0 (uic)
vsupply supply 0 pwl(0 0 0.1u {{vdd}})
rsupply supply VDD 0.5
xdecap VDD 0 cap_cmim w=80u l=80u

venable enable_drive 0 pwl(0 0 {t_enable_s} 0 {t_enable_s + 0.1e-9} {{vdd}})
renable enable_drive EN 1k
vrange range_drive 0 0
rrange range_drive RANGE 1k
{code_lines}

* blocks as in ganfll, with the integrator replaced by its loads
xbias VDD 0 ENA IBINT IBVCO ganfll_bias
xfe VDD 0 ENA RSTB DIS DISB SMP SMPB RNG RNGB {ft_pins} {tc_pins} SC0 STAP ganfll_frontend
xvco VDD 0 VCTRL IBVCO RNG RNGB CKO VSTART ganfll_vco
xdrv VDD 0 EN LRST LDIS LSMP LINT LCLAMP LRNG CKO
+ ENA RSTB DIS DISB SMP SMPB INT INTB CLAMP CLAMPB RNG RNGB CLK CKL ganfll_drivers

* control voltage held at the start level
rcontrol VSTART VCTRL 10k

* integrator loads: input pair, gating and clamp switches, bias diode
xcsc0 SC0 0 cap_cmim w=8.1u l=8.1u
xcstap STAP 0 cap_cmim w=8.1u l=8.1u
xcint INT 0 cap_cmim w=4.3u l=4.3u
xcintb INTB 0 cap_cmim w=4.3u l=4.3u
xcclamp CLAMP 0 cap_cmim w=4.3u l=4.3u
xcclampb CLAMPB 0 cap_cmim w=4.3u l=4.3u
xloadint IBINT IBINT VDD VDD sg13_lv_pmos w=2u l=4u

* pins: 100 fF on CLK, estimated wiring on CKL, EN and RANGE
xclkload CLK 0 cap_cmim w=8.1u l=8.1u
xwckl CKL 0 cparasitic c=5f
xwen EN 0 cparasitic c=3f
xwrange RANGE 0 cparasitic c=3f

* phase generator, bridged as in ganfll
ain [RANGE EN CKL] [drange den dclk] ganfll_logic_in
aphase [drange den dclk] [drdy dclamp drng dint dsmp ddis drst] ganfll_logic
aout [drdy dclamp drng dint dsmp ddis drst] [RDY LCLAMP LRNG LINT LSMP LDIS LRST] ganfll_logic_out
.model ganfll_logic_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=0.1n fall_delay=0.1n)
.model ganfll_logic d_cosim simulation="$ROOT/build/cosim/ganfll_phasegen.so" delay=0.1n
.model ganfll_logic_out dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=0.1n t_fall=0.1n)
xrdyload RDY 0 cparasitic c=5f

.tran 0.5n {t_stop_s} uic
.control
* The window is a difference of two delays of about 0.5 ns and must be resolved to well under
* 1 ps, so the truncation error is held tight (xtrtol is the trtol of co-simulated runs). They
* are set here because the header's .option wins over the deck's for the same key.
option reltol=1e-5 xtrtol=1
save {waves}
run
wrdata {wrdata} {waves}
.endc
"""


def falling_edges(time, value, level):
    return measure.rising_edges(time, -np.asarray(value), -level)


def delays(path, vdd, after_s):
    """Delays from the VCO's rising edge to DIS turning on and off, each window's own, in seconds.

    Every window must close on the VCO edge right after the one that opened it, so a window of
    two periods, an edge that is missing or an extra edge fails. Returns two arrays (on, off).
    """
    time, waves = measure.load_wrdata(path, len(WAVES))
    vco, dis = waves[0], waves[1]
    level = vdd / 2
    vco_edges = measure.rising_edges(time, vco, level)
    on_edges = measure.rising_edges(time, dis, level)
    off_edges = falling_edges(time, dis, level)
    on_edges = on_edges[on_edges > after_s]
    off_edges = off_edges[off_edges > on_edges[0]] if on_edges.size else off_edges[:0]
    count = min(on_edges.size, off_edges.size)
    if count < 2:
        raise measure.MeasurementError("fewer than two discharge windows to measure")
    on_edges, off_edges = on_edges[:count], off_edges[:count]
    if np.any(off_edges <= on_edges) or np.any(on_edges[1:] <= off_edges[:-1]):
        raise measure.MeasurementError("discharge edges do not alternate")

    on_delay, off_delay = [], []
    for on, off in zip(on_edges, off_edges):
        opening = np.searchsorted(vco_edges, on) - 1
        closing = np.searchsorted(vco_edges, off) - 1
        if opening < 0:
            raise measure.MeasurementError("a discharge edge with no VCO edge before it")
        if closing != opening + 1:
            raise measure.MeasurementError(f"a discharge window spans {closing - opening} VCO periods, not one")
        on_delay.append(on - vco_edges[opening])
        off_delay.append(off - vco_edges[closing])
    return np.array(on_delay), np.array(off_delay)


def edge_times(time, value, vdd, after_s, directions=("rise", "fall")):
    """Slowest 10-90% time of each direction of one waveform after after_s, in seconds.

    A direction with no complete edge there fails."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    keep = time > after_s
    time, value = time[keep], value[keep]
    low, high = 0.1 * vdd, 0.9 * vdd
    result = {}
    for direction in directions:
        if direction not in ("rise", "fall"):
            raise ValueError(f"unknown edge direction {direction}")
        sign = 1.0 if direction == "rise" else -1.0
        first, last = (low, high) if direction == "rise" else (high, low)
        starts = measure.rising_edges(time, sign * value, sign * first)
        ends = measure.rising_edges(time, sign * value, sign * last)
        spans = [ends[ends > start][0] - start for start in starts if np.any(ends > start)]
        if not spans:
            raise measure.MeasurementError(f"no complete {direction} edge to time")
        result[direction] = max(spans)
    return result


def slowest_edges(path, vdd, after_s, outputs):
    """The slowest 10-90% edge of each output, in seconds, keyed by name.

    outputs maps each name of WAVES to the directions to time."""
    time, waves = measure.load_wrdata(path, len(WAVES))
    result = {}
    for name, directions in outputs.items():
        try:
            result[name] = max(edge_times(time, waves[WAVES.index(name)], vdd, after_s, directions).values())
        except measure.MeasurementError as error:
            raise measure.MeasurementError(f"{name}: {error}") from error
    return result


def slopes_ps_per_v(low, high):
    """Movement per volt of the on instant, the off instant and the window between two supplies.

    low and high: (vdd, on delay, off delay) in volts and seconds."""
    span = high[0] - low[0]
    if span <= 0:
        raise measure.MeasurementError("the second supply must be the higher")
    on = (high[1] - low[1]) / span * 1e12
    off = (high[2] - low[2]) / span * 1e12
    return on, off, off - on
