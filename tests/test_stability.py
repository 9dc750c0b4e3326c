from pathlib import Path

import numpy as np
import pytest

from ganfll import stability
from ganfll.measure import MeasurementError

CASES = Path(__file__).parent / "cases"


def probe_readings(forward, ratio):
    """What Tian's probe reads on a loop whose driving side has open-circuit gain `forward` and an
    output impedance `ratio` times the driven side's input impedance. The true loop gain is then
    forward / (1 + ratio)."""
    voltage_ratio = forward + ratio
    current_ratio = (1 + forward) / ratio
    v_in = 1 / (1 + voltage_ratio)
    return v_in - 1, v_in, -1 / (1 + current_ratio)


def two_poles(freq, gain=1000.0, first=1e3, second=1e6):
    s = 1j * freq
    return gain / ((1 + s / first) * (1 + s / second))


def analytic_margin(gain=1000.0, first=1e3, second=1e6):
    freq = np.logspace(2, 9, 200001)
    magnitude = np.abs(two_poles(freq, gain, first, second))
    unity = freq[np.argmin(np.abs(magnitude - 1))]
    return 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second)), unity


def test_tian_recovers_a_loop_loaded_on_both_sides():
    freq = np.logspace(3, 9, 61)
    forward = two_poles(freq)
    ratio = 0.3 * (1 + 1j * freq / 5e6)
    gain = stability.tian_loop_gain(*probe_readings(forward, ratio))
    assert np.allclose(gain, forward / (1 + ratio), rtol=1e-9)


def test_tian_on_a_simulated_loop_matches_its_circuit():
    freq, v_out, v_in, i_probe = stability.read_probe(CASES / "tian_two_stage.txt")
    s = 2j * np.pi * freq
    mid = 1 / (1 / 10e3 + s * 1e-12)
    out = 1 / (1 / 20e3 + s * 0.2e-12)
    load = 1 / (1 / 5e3 + s * 0.5e-12)
    expected = 1e-6 * mid * out * load / (out + load)
    gain = stability.tian_loop_gain(v_out, v_in, i_probe)
    assert np.allclose(gain, expected, rtol=1e-5)
    margin, unity = stability.phase_margin(freq, gain)
    assert margin == pytest.approx(22.04, abs=0.1)
    assert unity == pytest.approx(185.6e6, rel=0.01)


def test_phase_margin_of_two_poles():
    freq = np.logspace(2, 9, 71)
    margin, unity = stability.phase_margin(freq, two_poles(freq))
    expected, expected_unity = analytic_margin()
    assert margin == pytest.approx(expected, abs=0.5)
    assert unity == pytest.approx(expected_unity, rel=0.02)
    # twice the gain crosses later, with visibly less margin
    doubled, _ = stability.phase_margin(freq, two_poles(freq, gain=2000.0))
    assert doubled == pytest.approx(analytic_margin(gain=2000.0)[0], abs=0.5)
    assert margin - doubled > 5


def test_positive_feedback_has_no_margin():
    freq = np.logspace(2, 9, 71)
    with pytest.raises(MeasurementError, match="negative feedback"):
        stability.phase_margin(freq, -two_poles(freq))


def test_loop_must_cross_unity_within_the_sweep():
    freq = np.logspace(2, 9, 71)
    with pytest.raises(MeasurementError, match="not above 1"):
        stability.phase_margin(freq, two_poles(freq, gain=0.5))
    with pytest.raises(MeasurementError, match="does not fall"):
        stability.phase_margin(freq[:20], two_poles(freq[:20]))


def test_garbled_loop_gain_fails():
    freq = np.logspace(2, 9, 71)
    gain = two_poles(freq)
    gain[30] = np.nan
    with pytest.raises(MeasurementError):
        stability.phase_margin(freq, gain)
    with pytest.raises(MeasurementError):
        stability.phase_margin(freq[::-1], two_poles(freq[::-1]))
    with pytest.raises(MeasurementError):
        stability.tian_loop_gain(np.ones(5), np.zeros(5), np.ones(5))


def test_missing_or_garbled_probe_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        stability.read_probe(tmp_path / "absent.txt")
    with pytest.raises(MeasurementError):
        stability.read_probe(CASES / "probe_garbled.txt")


NETLIST = """* two cells
.subckt other A B
xboost1 A B A A sg13_lv_nmos w=1u l=1u
.ends other
.subckt amp VDD VSS IN OUT
xin F IN VSS VSS sg13_lv_nmos w=1u l=1u
xboost1 NG F VSS VSS sg13_lv_nmos w=0.6u
+ l=4u
xcas OUT NG F VSS sg13_lv_nmos w=2u l=1u
.ends amp
"""


def test_broken_copy_cuts_one_gate_and_brings_out_its_node():
    text = stability.broken_subckt(NETLIST, "amp", "xboost1", "F", "amp_cut")
    lines = text.splitlines()
    assert lines[0].split() == [".subckt", "amp_cut", "VDD", "VSS", "IN", "OUT", "LOOPIN", "F"]
    assert "xboost1 NG LOOPIN VSS VSS sg13_lv_nmos w=0.6u l=4u" in lines
    assert "xcas OUT NG F VSS sg13_lv_nmos w=2u l=1u" in lines
    assert lines[-1].startswith(".ends")


def test_broken_copy_fails_on_a_wrong_name():
    with pytest.raises(MeasurementError):
        stability.broken_subckt(NETLIST, "amp", "xboost1", "NG", "amp_cut")
    with pytest.raises(MeasurementError):
        stability.broken_subckt(NETLIST, "amp", "xboost2", "F", "amp_cut")
    with pytest.raises(MeasurementError):
        stability.broken_subckt(NETLIST, "amp_absent", "xboost1", "F", "amp_cut")
