"""Figures from waveforms: frequency, error, lock time, loop gain, supply sensitivity, spread."""

import math

import numpy as np


class MeasurementError(ValueError):
    pass


def load_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors, each written as a (time, value) pair."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: cannot read waveform ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise MeasurementError(f"{path}: expected {2 * columns} columns of data, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: waveform holds non-numbers")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def rising_edges(time, value, level):
    """Times at which value rises through level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal-length vectors of at least two points")
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges, periods):
    """Mean frequency over the last `periods` periods of a list of rising-edge times."""
    edges = np.asarray(edges, dtype=float)
    if periods < 1 or edges.size < periods + 1:
        raise MeasurementError(f"need {periods + 1} edges, have {edges.size}")
    span = edges[-1] - edges[-1 - periods]
    if span <= 0:
        raise MeasurementError("edges are not increasing")
    return periods / span


def error_pct(measured, target):
    if not (target > 0 and math.isfinite(measured)):
        raise MeasurementError("frequency error needs a finite measurement and a positive target")
    return 100.0 * (measured - target) / target


def update_frequencies(update_edges, periods_per_update=4):
    """Mean VCO frequency over each update, from the times at which updates start."""
    update_edges = np.asarray(update_edges, dtype=float)
    if update_edges.size < 2:
        raise MeasurementError("need at least two update boundaries")
    spans = np.diff(update_edges)
    if np.any(spans <= 0):
        raise MeasurementError("update boundaries are not increasing")
    return update_edges[1:], periods_per_update / spans


def lock_time(update_end, update_freq, start, tolerance=1e-3, final_updates=8):
    """Time from start until every later update is within tolerance of the final frequency.

    The final frequency is the mean over the last `final_updates` updates. Returns (lock time, final)."""
    update_end = np.asarray(update_end, dtype=float)
    update_freq = np.asarray(update_freq, dtype=float)
    if update_freq.size < final_updates + 1 or update_end.shape != update_freq.shape:
        raise MeasurementError(f"need more than {final_updates} updates to judge lock")
    final = final_updates / np.sum(1.0 / update_freq[-final_updates:])
    outside = np.nonzero(np.abs(update_freq / final - 1.0) > tolerance)[0]
    if outside.size == 0:
        locked_at = update_end[0]
    else:
        last = outside[-1]
        if last >= update_freq.size - final_updates:
            raise MeasurementError("not settled within tolerance in the final updates")
        locked_at = update_end[last + 1]
    return locked_at - start, final


def loop_gain(errors, low=1e-3, high=5e-2):
    """Sampled-loop gain per update, L = 1 - r, where the frequency error settles as e[n+1] = r·e[n].

    errors: the relative frequency error of each update, each taken where VCTRL stands still between two
    integrations. Steps that start from an error between low and high in magnitude are used, which keeps
    out the slew-limited start and the numerical floor, and r is their least-squares ratio through zero.
    The error after a step may lie under the floor, so a loop near L = 1, whose error falls tenfold or
    more in one update, is measured from its first step, and the sign of r shows an overshoot (L > 1)."""
    error = np.asarray(errors, dtype=float)
    if error.size < 2 or not np.all(np.isfinite(error)):
        raise MeasurementError("need at least two finite update errors")
    before, after = error[:-1], error[1:]
    used = (np.abs(before) >= low) & (np.abs(before) <= high)
    if not np.any(used):
        raise MeasurementError("no settling step starts in the linear region")
    ratio = float(np.sum(before[used] * after[used]) / np.sum(before[used] ** 2))
    return 1.0 - ratio


def supply_sensitivity_ppm_per_v(points):
    """Largest frequency change per volt between any two supply points, in ppm of the mean frequency.

    points: list of (vdd, frequency)."""
    if len(points) < 2:
        raise MeasurementError("need at least two supply points")
    vdd = np.array([p[0] for p in points], dtype=float)
    freq = np.array([p[1] for p in points], dtype=float)
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise MeasurementError("supply points need positive frequencies")
    reference = float(np.mean(freq))
    worst = 0.0
    for i in range(len(points)):
        for j in range(i + 1, len(points)):
            if vdd[i] == vdd[j]:
                raise MeasurementError("two points at the same supply")
            slope = abs(freq[i] - freq[j]) / reference / abs(vdd[i] - vdd[j])
            worst = max(worst, slope)
    return 1e6 * worst


def mean_with_error(values):
    """Mean of a series of update figures and the standard error of that mean, relative to it.

    Neighbouring updates of a locked loop are not independent: the numerical scatter of one
    update is partly carried into the next through VCTRL. The error is therefore widened by
    sqrt((1 + r) / (1 - r)), with r the series' lag-one correlation, taken between 0 and 0.8."""
    values = np.asarray(values, dtype=float)
    if values.size < 4 or not np.all(np.isfinite(values)):
        raise MeasurementError("need at least four finite values for a mean and its error")
    mean = float(np.mean(values))
    if mean <= 0:
        raise MeasurementError("the values must have a positive mean")
    deviation = values - mean
    power = float(np.sum(deviation ** 2))
    correlation = float(np.sum(deviation[:-1] * deviation[1:]) / power) if power > 0 else 0.0
    correlation = min(0.8, max(0.0, correlation))
    spread = float(np.std(values, ddof=1))
    error = spread / math.sqrt(values.size) * math.sqrt((1 + correlation) / (1 - correlation))
    return mean, error / mean


def supply_slopes(points, middle_vdd=1.2):
    """Signed supply slopes about the trim supply, with the standard error of the row's figure.

    points: {vdd: (frequency, relative standard error)} at three supplies, one of them middle_vdd.
    Returns {"low", "high", "span", "worst", "resolution"} in ppm/V. low and high are the half-slopes
    from the middle supply down and up, span the slope across the whole range, all in ppm of the
    middle frequency and positive when the frequency rises with the supply. worst is the largest
    magnitude of the three, unsigned as the row takes it, and resolution the standard error of
    that one from the errors of its two points."""
    if len(points) != 3 or middle_vdd not in points:
        raise MeasurementError(f"need three supply points, one at {middle_vdd} V")
    for vdd, (freq, error) in points.items():
        if not (math.isfinite(freq) and freq > 0 and math.isfinite(error) and error >= 0):
            raise MeasurementError(f"the point at {vdd} V needs a positive frequency and a finite error")
    low_vdd, high_vdd = min(points), max(points)
    if not low_vdd < middle_vdd < high_vdd:
        raise MeasurementError("the trim supply must lie between the other two")
    reference = points[middle_vdd][0]

    def slope(first, second):
        value = (points[second][0] - points[first][0]) / reference / (second - first) * 1e6
        error = math.hypot(points[first][1], points[second][1]) / (second - first) * 1e6
        return value, error

    slopes = {"low": slope(low_vdd, middle_vdd), "high": slope(middle_vdd, high_vdd),
              "span": slope(low_vdd, high_vdd)}
    worst = max(slopes, key=lambda key: abs(slopes[key][0]))
    result = {key: value for key, (value, _) in slopes.items()}
    result["worst"] = abs(slopes[worst][0])
    result["resolution"] = slopes[worst][1]
    return result


def worst_error_pct(errors):
    """The error of largest magnitude, with its sign."""
    errors = [float(e) for e in errors]
    if not errors or not all(math.isfinite(e) for e in errors):
        raise MeasurementError("need finite errors")
    return max(errors, key=abs)


def spread_pct(offset_v, tap_error_v, slope_v_per_s, period_s):
    """Frequency deviation of one sample from its comparison error at lock.

    At lock the held C0 voltage equals the tap plus the integrator's input offset. A voltage error
    dv there moves the crossing by dv / slope, where slope (negative) is dV/dt of C0 at the crossing,
    so the period moves by dT = dv / slope and the frequency by -dT / T."""
    if not (slope_v_per_s < 0 and period_s > 0):
        raise MeasurementError("the discharge slope must be negative and the period positive")
    delta_t = (offset_v + tap_error_v) / slope_v_per_s
    return -100.0 * delta_t / period_s
