import pytest

from ganfll import loop, spice


def attempts(failures, message="p: 'Timestep too small' in the log"):
    scales = []

    def attempt(scale):
        scales.append(scale)
        if len(scales) <= failures:
            raise spice.SimulationError(message)
        return {"freq_hz": 1e7}

    return scales, attempt


def test_each_other_step_is_tried_in_turn():
    scales, attempt = attempts(2)
    assert loop.with_retry(attempt)["step_scale"] == 0.87
    assert scales == [1.0, 0.93, 0.87]
    scales, attempt = attempts(4)
    assert loop.with_retry(attempt)["step_scale"] == 0.3
    assert scales == [1.0, 0.93, 0.87, 0.5, 0.3]


def test_first_run_that_converges_is_kept():
    scales, attempt = attempts(0)
    assert loop.with_retry(attempt)["step_scale"] == 1.0
    assert scales == [1.0]


def test_other_failures_and_the_last_step_are_not_retried():
    scales, attempt = attempts(1, "p: ngspice exited 1, see p.log")
    with pytest.raises(spice.SimulationError, match="exited"):
        loop.with_retry(attempt)
    assert scales == [1.0]
    scales, attempt = attempts(5)
    with pytest.raises(spice.SimulationError, match="too small"):
        loop.with_retry(attempt)
    assert scales == [1.0, 0.93, 0.87, 0.5, 0.3]
