import pytest

from ganfll import loop, measure


class FakeSession:
    def __init__(self, tmp_path):
        self.ctx = type("Ctx", (), {"workdir": tmp_path})()
        self.started = False
        self.stops = []

    def send(self, *commands):
        self.stops.append(float(commands[0].split(">")[1]))


def outcomes(monkeypatch, results, counts=None):
    calls = iter(results)

    def figures(path, vdd, range_bit, after_s, measured=loop.UPDATES_MEASURED):
        if counts is not None:
            counts.append(measured)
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


def test_a_supply_point_runs_on_and_measures_all_its_updates(tmp_path, monkeypatch):
    session = FakeSession(tmp_path)
    counts = []
    outcomes(monkeypatch, [None, 0.02, 0.01], counts)
    update = loop.update_s(0)
    assert loop.settled(session, "p", 1.2, 0, 10 * update, 30 * update, measured=8)["error_pct"] == 0.01
    assert session.stops == pytest.approx([10 * update, 12 * update, 20 * update])
    assert counts == [3, 3, 8]


def test_a_supply_point_that_scatters_after_its_check_runs_on(tmp_path, monkeypatch):
    session = FakeSession(tmp_path)
    counts = []
    outcomes(monkeypatch, [0.02, None, 0.01], counts)
    update = loop.update_s(1)
    assert loop.settled(session, "p", 1.2, 1, 10 * update, 30 * update, measured=4)["error_pct"] == 0.01
    assert session.stops == pytest.approx([10 * update, 14 * update, 16 * update])
    assert counts == [3, 4, 4]


def test_a_supply_point_with_no_room_for_its_updates_fails(tmp_path, monkeypatch):
    session = FakeSession(tmp_path)
    outcomes(monkeypatch, [0.02])
    update = loop.update_s(0)
    with pytest.raises(measure.MeasurementError, match="no room"):
        loop.settled(session, "p", 1.2, 0, 25 * update, 30 * update, measured=8)
