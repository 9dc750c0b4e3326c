"""Loop gain and phase margin of a feedback loop broken with Tian's probe."""

import re

import numpy as np

from .measure import MeasurementError


def broken_subckt(netlist, name, device, node, new_name):
    """Copy of subcircuit `name` whose `device` takes its gate from a new port LOOPIN instead of `node`.

    The copy also brings `node` out as its last port, so that a probe can sit between the two.
    """
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", netlist,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasurementError(f"subcircuit {name} not found in the netlist")
    lines = match.group(0).replace("\n+", " ").splitlines()
    header = lines[0].split()
    ports = header[2:]
    if any(port.lower() in ("loopin", node.lower()) for port in ports):
        raise MeasurementError(f"{name} already has a port named LOOPIN or {node}")
    found = 0
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == device.lower():
            if len(words) < 5 or words[2].lower() != node.lower():
                raise MeasurementError(f"{device} in {name} does not take its gate from {node}")
            words[2] = "LOOPIN"
            lines[index] = " ".join(words)
            found += 1
    if found != 1:
        raise MeasurementError(f"{device} appears {found} times in {name}")
    lines[0] = " ".join([".subckt", new_name] + ports + ["LOOPIN", node])
    return "\n".join(lines) + "\n"


def tian_loop_gain(v_out, v_in, i_probe):
    """Loop gain T from the two injections of Tian's probe, as complex arrays over frequency.

    The probe is a voltage source from LOOPOUT (the driving side) to LOOPIN (the driven side) and a
    current source into LOOPOUT. v_out and v_in are the voltages on either side with the voltage
    source at 1 and the current source at 0. i_probe is the current through the voltage source
    (ngspice's sign: into its positive node, LOOPIN) with the voltage source at 0 and the current
    source at 1. T is positive at low frequency in a loop with negative feedback.
    """
    v_out, v_in, i_probe = (np.asarray(x, dtype=complex) for x in (v_out, v_in, i_probe))
    if not (v_out.shape == v_in.shape == i_probe.shape) or v_out.size < 2:
        raise MeasurementError("probe vectors must be of equal length, at least two points")
    if not (np.all(np.isfinite(v_out)) and np.all(np.isfinite(v_in)) and np.all(np.isfinite(i_probe))):
        raise MeasurementError("probe vectors hold non-numbers")
    if np.any(v_in == 0) or np.any(i_probe == 0):
        raise MeasurementError("probe reads zero, so the probe is not in the loop")
    to_driven = -i_probe
    to_driver = 1.0 + i_probe
    voltage_ratio = -v_out / v_in
    current_ratio = to_driver / to_driven
    return (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)


def phase_margin(freq, gain):
    """Phase margin in degrees and unity-gain frequency of a loop gain over frequency.

    The loop must have more than unity gain and negative feedback at the lowest frequency, and
    must fall through unity within the sweep. The phase is unwrapped from the lowest frequency.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.shape != gain.shape or freq.size < 3:
        raise MeasurementError("frequency and gain must be equal-length vectors of at least three points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))) or np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequency must rise and every value must be a number")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise MeasurementError(f"loop gain is {magnitude[0]:.3g} at the lowest frequency, not above 1")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 45.0:
        raise MeasurementError(f"loop phase is {phase[0]:.1f} degrees at the lowest frequency, not negative feedback")
    below = np.nonzero(magnitude <= 1.0)[0]
    if below.size == 0:
        raise MeasurementError("loop gain does not fall to 1 within the sweep")
    k = below[0]
    # log-log interpolation between the points either side of unity
    share = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    unity = float(np.exp(np.log(freq[k - 1]) + share * (np.log(freq[k]) - np.log(freq[k - 1]))))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180.0 + float(phase_at), unity


def read_probe(path):
    """Frequency, v_out, v_in and i_probe from a wrdata file of the six real and imaginary parts."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: cannot read probe data ({error})") from error
    # wrdata writes the scale before every vector
    if data.shape[0] < 3 or data.shape[1] != 12:
        raise MeasurementError(f"{path}: expected 12 columns of probe data, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: probe data holds non-numbers")
    freq = data[:, 0]
    values = [data[:, 2 * k + 1] for k in range(6)]
    return freq, values[0] + 1j * values[1], values[2] + 1j * values[3], values[4] + 1j * values[5]
