import pytest

from ganfll import loop, measure


class FakeSession:
    def __init__(self, tmp_path):
        self.ctx = type("Ctx", (), {"workdir": tmp_path})()
        self.started = False
        self.stops = []

    def send(self, *commands):
        self.stops.append(float(commands[0].split(">")[1]))


def outcomes(monkeypatch, results):
    calls = iter(results)

    def figures(path, vdd, range_bit, after_s):
        result = next(calls)
        if result is None:
            raise measure.MeasurementError("the loop has not settled in the measured updates")
        return {"error_pct": result}

    monkeypatch.setattr(loop, "figures", figures)


def test_the_slow_range_is_measured_two_updates_after_it_first_passes(tmp_path, monkeypatch):
    session = FakeSession(tmp_path)
    outcomes(monkeypatch, [None, -0.013, -0.009])
    update = loop.update_s(1)
    result = loop.settled(session, "p", 1.2, 1, 10 * update, 30 * update)
    assert result["error_pct"] == -0.009
    assert session.stops == pytest.approx([10 * update, 12 * update, 14 * update])


def test_the_fast_range_is_measured_when_it_first_passes(tmp_path, monkeypatch):
    session = FakeSession(tmp_path)
    outcomes(monkeypatch, [None, 0.02, 0.5])
    update = loop.update_s(0)
    assert loop.settled(session, "p", 1.2, 0, 10 * update, 30 * update)["error_pct"] == 0.02
    assert session.stops == pytest.approx([10 * update, 12 * update])


def test_no_confirmation_past_the_limit_and_no_settling_fails(tmp_path, monkeypatch):
    session = FakeSession(tmp_path)
    outcomes(monkeypatch, [-0.013])
    update = loop.update_s(1)
    assert loop.settled(session, "p", 1.2, 1, 29 * update, 30 * update)["error_pct"] == -0.013
    session = FakeSession(tmp_path)
    outcomes(monkeypatch, [None, None])
    with pytest.raises(measure.MeasurementError, match="not settled"):
        loop.settled(session, "p", 1.2, 1, 28 * update, 30 * update)
