"""Figures of the integrator gating bench from its measured VCTRL and DUMMY samples."""

import importlib.util
from pathlib import Path

import pytest

from ganfll import measure

PATH = Path(__file__).resolve().parents[1] / "benches" / "integrator_gating.py"
SPEC = importlib.util.spec_from_file_location("integrator_gating", PATH)
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def samples(step_v, ramp_v=0.0, dummy_v=0.0, wobble_v=0.0):
    values = {}
    for run in range(len(bench.INPUTS_V)):
        values[f"released{run}"] = 0.5
        for update in range(bench.UPDATES):
            before = 0.5 + update * step_v[run] + (wobble_v if update == bench.UPDATES - 2 else 0.0)
            values[f"before{run}_{update}"] = before
            values[f"dummy{run}_{update}"] = before + dummy_v
            values[f"early{run}_{update}"] = before
            values[f"late{run}_{update}"] = before + ramp_v * (bench.WIDTH_NS - 6) / bench.WIDTH_NS
    return values


def test_known_steps_ramp_and_dummy_offset():
    zero, offset = bench.figures(samples((1e-4, -2e-4), ramp_v=4e-5, dummy_v=-3e-3))
    assert zero["step"] == pytest.approx(1e-4)
    assert offset["step"] == pytest.approx(-2e-4)
    assert zero["ramp"] == pytest.approx(4e-5)
    assert zero["dummy"] == pytest.approx(-3e-3)


def test_steps_that_still_move_are_refused():
    with pytest.raises(measure.MeasurementError, match="not settled"):
        bench.figures(samples((1e-4, 1e-4), wobble_v=1e-4))


def test_a_missing_sample_fails():
    values = samples((1e-4, -1e-4))
    del values["late1_8"]
    with pytest.raises(measure.MeasurementError, match="late1_8"):
        bench.figures(values)
