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


class FakeContext:
    def __init__(self, failures):
        self.failures, self.runs = failures, []

    def run(self, name, body, expect=()):
        self.runs.append((name, body))
        if len(self.runs) <= self.failures:
            raise spice.SimulationError(f"{name}: 'Timestep too small' in the log")
        return {"supply_uw": 33.0}


def test_a_deck_is_run_again_at_the_next_step_under_its_own_name():
    ctx = FakeContext(1)
    values = loop.deck_with_retry(ctx, "power", "x\n.tran 1n 6.7u 0 1n uic\n", "6.7u", expect=["supply_uw"])
    assert values["supply_uw"] == 33.0 and values["step_scale"] == 0.93
    assert [name for name, _ in ctx.runs] == ["power", "power_step93"]
    assert ".tran 0.93n 6.7u 0 0.93n uic" in ctx.runs[1][1]


def test_a_deck_without_its_transient_line_fails():
    with pytest.raises(spice.SimulationError, match="no '.tran 1n 10u 0 1n uic' line"):
        loop.deck_with_retry(FakeContext(0), "lock", ".tran 1n 6.7u 0 1n uic\n", "10u")
