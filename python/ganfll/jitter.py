"""Period jitter estimated from .noise: the sampled comparison noise through the loop, and the VCO's V-to-I.

ngspice has no periodic noise analysis and its devices are silent in transient, so this is an estimate
from small-signal noise at operating points. The ring's own switching devices are not in it."""

import math

import numpy as np

from . import measure

BOLTZMANN = 1.380649e-23


def integrate(freq, density, weight=None):
    """Integral of a one-sided noise density (V^2/Hz) over frequency, trapezoidal."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.size < 2 or freq.shape != density.shape or np.any(np.diff(freq) <= 0):
        raise measure.MeasurementError("noise spectrum needs rising frequencies and one density each")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise measure.MeasurementError("noise density must be finite and not negative")
    if weight is not None:
        density = density * weight(freq)
    return float(np.trapezoid(density, freq))


def integrate_and_dump(window_s):
    """Power transfer of an integration over window_s, normalised to one at DC."""
    return lambda freq: np.sinc(freq * window_s) ** 2


def loop_period_ppm(sigma_v, gain, slope_v_per_s, period_s):
    """rms relative period deviation from a comparison noise sigma_v per update.

    One update turns a voltage error v into a period change of v / slope times the loop gain L,
    and the loop then removes a share L of any error each update, so the stationary rms is the
    per-update kick over sqrt(L (2 - L))."""
    if not 0 < gain < 2:
        raise measure.MeasurementError("the loop gain must lie between 0 and 2")
    kick = gain * sigma_v / abs(slope_v_per_s) / period_s
    return 1e6 * kick / math.sqrt(gain * (2 - gain))


def vco_period_ppm(v2_over_period, kvco_hz_per_v, freq_hz):
    """rms period deviation from the VCTRL-referred noise averaged over one VCO period.

    v2_over_period is the noise power seen through one period's average (the spectrum weighted by
    integrate_and_dump of one period); for white noise S it is S / (2 T)."""
    return 1e6 * kvco_hz_per_v / freq_hz * math.sqrt(v2_over_period)
