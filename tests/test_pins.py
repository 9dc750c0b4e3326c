"""Pin sources of the whole-loop deck: codes and supply steps as ngspice pwl alters."""

import pytest

from ganfll import accuracy, loop


def test_bits_of_each_pin():
    bits = loop.pin_bits(0x801, 6, 1)
    assert bits["vft11"] == 1 and bits["vft0"] == 1 and bits["vft10"] == 0
    assert (bits["vtc2"], bits["vtc1"], bits["vtc0"], bits["vtc3"]) == (1, 1, 0, 0)
    assert bits["vrange"] == 1 and bits["venable"] == 1
    with pytest.raises(ValueError):
        loop.pin_bits(4096, 0, 0)
    with pytest.raises(ValueError):
        loop.pin_bits(0, 0, 2)


def test_a_code_change_moves_only_the_bits_that_differ():
    commands = loop.pin_changes(loop.pin_bits(1, 8, 0), 1.2, loop.pin_bits(2, 8, 0), 1.2, 5e-6, 1e-10)
    assert commands == ["alter @vft0[pwl] = [ 0 1.2 5e-06 1.2 5.0001e-06 0 ]",
                        "alter @vft1[pwl] = [ 0 0 5e-06 0 5.0001e-06 1.2 ]"]


def test_a_supply_step_ramps_the_supply_and_every_high_pin_the_right_way():
    bits = loop.pin_bits(0x800, 0, 0)
    commands = loop.pin_changes(bits, 1.2, bits, 1.08, 1e-6, 1e-7)
    assert "alter @vsupply[pwl] = [ 0 1.2 1e-06 1.2 1.1e-06 1.08 ]" in commands
    assert "alter @vft11[pwl] = [ 0 1.2 1e-06 1.2 1.1e-06 1.08 ]" in commands
    assert "alter @venable[pwl] = [ 0 1.2 1e-06 1.2 1.1e-06 1.08 ]" in commands
    # the low pins stay where they are, and only the supply and the two high pins move
    assert len(commands) == 3
    up = loop.pin_changes(bits, 1.08, bits, 1.32, 1e-6, 1e-7)
    assert "alter @vsupply[pwl] = [ 0 1.08 1e-06 1.08 1.1e-06 1.32 ]" in up
    with pytest.raises(ValueError):
        loop.pin_changes(bits, 1.2, bits, 1.08, 1e-6, 0)


def test_runs_of_a_sweep_merge_and_a_point_twice_is_an_error():
    runs = [{(-40.0, 1.2): {"a": 1}, (-40.0, 1.08): {"a": 2}}, {(125.0, 1.2): {"a": 3}}]
    assert sorted(accuracy.merged(runs)) == [(-40.0, 1.08), (-40.0, 1.2), (125.0, 1.2)]
    with pytest.raises(ValueError):
        accuracy.merged(runs + [{(125.0, 1.2): {"a": 4}}])


def test_the_stepped_run_is_long_enough_for_every_step():
    assert loop.stepped_limit_s(0, 2, 24) > 0.5e-6 + 24 * 0.4e-6 + 2 * (0.1e-6 + 14 * 0.4e-6)
    assert loop.stepped_limit_s(1, 0, 24) == pytest.approx(0.5e-6 + 24 * 1.6e-6)


def test_the_fast_grid_leaves_out_the_trim_point_only():
    points = accuracy.grid(skip=((27.0, 1.2),))
    assert len(points) == 8 and (27.0, 1.2) not in points
    assert (-40.0, 1.08) in points and (125.0, 1.32) in points


def test_run_and_point_names():
    assert accuracy.run_name(0, -40.0, 1.08) == "fast_m40c_108"
    assert accuracy.run_name(1, 125.0, 1.32) == "slow_125c_132"
    assert accuracy.run_name(1, 27.0) == "slow_27c"
