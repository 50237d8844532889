"""Schedules of the macro and leakage benches."""

import pytest

from benches import stimulus


def pin_changes(schedule, pin):
    """Cycles at which a pin changes level, from the cycle list."""
    levels = [0] + [cycle[pin] for cycle in schedule.cycles]
    return [number for number in range(len(schedule.cycles)) if levels[number + 1] != levels[number]]


def test_macro_power_ups_run_every_phase():
    schedule = stimulus.macro(2)
    powerups = schedule.events["powerups"]
    assert [powerup["mode"] for powerup in powerups] == ["plain", "toward_zero", "toward_one"]
    for powerup in powerups:
        assert powerup["release"] - powerup["preset"] == stimulus.PRESET
        assert powerup["ramp"] - powerup["release"] == stimulus.RELEASE
    assert len(pin_changes(schedule, "preset")) == 2 * len(powerups)


def test_leakage_ramps_from_the_operating_point():
    schedule = stimulus.leakage(2)
    (powerup,) = schedule.events["powerups"]
    assert powerup["preset"] is None and powerup["release"] is None
    assert powerup["ramp"] == 1
    assert pin_changes(schedule, "preset") == []
    assert pin_changes(schedule, "pwr_en") == [1]
    # the clock stops for the idle cycles at the end, with CE low
    assert [cycle["clk"] for cycle in schedule.cycles[-stimulus.IDLE:]] == [0] * stimulus.IDLE
    assert schedule.cycles[-1]["ce"] == 0


def test_only_a_first_plain_power_up_leaves_out_its_prelude():
    with pytest.raises(ValueError):
        stimulus.Schedule().powerup("toward_one", 2, prelude=False)
    schedule = stimulus.Schedule()
    schedule.powerup("plain", 2)
    with pytest.raises(ValueError):
        schedule.powerup("plain", 2, prelude=False)
