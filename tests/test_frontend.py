import re

import pytest

from ganfll import frontend, spice


class FakeContext:
    vdd = 1.2

    def __init__(self, values):
        self.values = values
        self.decks = []

    def run(self, name, body, vdd=None, temp=None):
        self.decks.append(body)
        return self.values


def clock_edges(source):
    """Centres of the clock's rising and falling edges in ns, from the source before its inverter."""
    numbers = [float(value.rstrip("n")) for value in re.findall(r"[-0-9.e]+n?", source[4:-1])]
    points = list(zip(numbers[0::2], numbers[1::2]))
    rising, falling = [], []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 != v1:
            (rising if v1 < v0 else falling).append(round((t0 + t1) / 2, 4))
    return rising, falling


def test_clock_rises_one_window_apart_and_falls_halfway():
    rising, falling = clock_edges(frontend.clock(1.2, 1.0, 100.0, 2))
    assert rising == [100.0, 200.0, 500.0, 600.0]
    assert falling == [150.0, 450.0, 550.0]
    slow_rising, _ = clock_edges(frontend.clock(1.2, 4.0, 80.0, 1))
    assert slow_rising == [400.0, 720.0]


def test_deck_drives_the_switches_through_the_drivers():
    deck = frontend.deck_body(1.2, [0x800], 8, 0, 90.0, crossing=False, held=True)
    assert "ganfll_drivers" in deck
    # the only bench inverter left is the clock's, as from the VCO's output stage
    assert re.findall(r"^x\w+ .*bench_inverter", deck, re.M) == ["xclock clock_gate CKI VDD 0 bench_inverter"]
    # D rises half a window before the first clock edge and stays high for one window
    assert "pulse(0 1.2 55.3n 0.1n 0.1n 89.9n 400.0n)" in deck
    # the held period is the clock period plus the extrapolation, with no DIS edge in it
    assert "let heldperiod_800 = 90.0e-9 + tau_800" in deck
    assert "let skew_800 = off_800 - on_800 - 90.0e-9" in deck


def test_skew_is_taken_off_the_period_and_a_wrong_window_fails():
    ctx = FakeContext({"period_000": 75e-9, "skew_000": 3e-12})
    assert frontend.periods(ctx, [0]) == {0: 75e-9}
    assert "let period_000 = cross_000 - on_000 - skew_000" in ctx.decks[0]
    with pytest.raises(spice.SimulationError, match="clock period"):
        frontend.periods(FakeContext({"period_000": 75e-9, "skew_000": 170e-9}), [0])
    with pytest.raises(spice.SimulationError, match="clock period"):
        frontend.periods(FakeContext({"period_000": 75e-9, "skew_000": -2e-9}), [0])


class FailingContext(FakeContext):
    def __init__(self, values, failures):
        super().__init__(values)
        self.failures = failures

    def run(self, name, body, vdd=None, temp=None):
        self.decks.append(body)
        if len(self.decks) <= self.failures:
            raise spice.SimulationError(f"{name}: ngspice exited 1")
        return self.values


def test_later_starts_move_the_supply_one_millivolt_either_way():
    values = {"period_000": 75e-9, "skew_000": 3e-12}
    ctx = FailingContext(values, 3)
    assert frontend.periods(ctx, [0]) == {0: 75e-9}
    supplies = [re.search(r"^vsupply VDD 0 (.*)$", deck, re.M).group(1) for deck in ctx.decks]
    assert supplies == ["1.2", "1.2", "1.2", "pwl(0 1.2010 1n 1.2)"]
    ctx = FailingContext(values, 6)
    frontend.periods(ctx, [0])
    assert re.search(r"^vsupply VDD 0 (.*)$", ctx.decks[-1], re.M).group(1) == "pwl(0 1.1990 1n 1.2)"
    # the nudged starts hold the latches, and the first of them the gate lines too
    assert ".ic v(DIS)=0" in ctx.decks[3] and ".ic v(DIS)=0" not in ctx.decks[5]
    assert "v(xdrv.q)=0" in ctx.decks[5]


def test_every_start_failing_fails():
    with pytest.raises(spice.SimulationError, match="every way to start failed"):
        frontend.periods(FailingContext({"period_000": 75e-9, "skew_000": 3e-12}, 7), [0])
