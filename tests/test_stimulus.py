"""Schedules of the macro and leakage benches."""

import re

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


def test_ramps_are_held_entries():
    schedule = stimulus.macro(2)
    ramps = [powerup["ramp"] for powerup in schedule.events["powerups"]]
    assert sorted(schedule.holds) == ramps
    for ramp in ramps:
        assert schedule.cycles[ramp]["pwr_en"] == 1 and schedule.cycles[ramp]["ce"] == 1
        # the clearing access, the read and the cycle that lands its word, within the fixed ramp of the slowest corner
        assert schedule.holds[ramp] == {"after": 2 + stimulus.READS, "limit": stimulus.RAMP_CYCLES + 1 + stimulus.READS}
    assert schedule.bound_cycles() == len(schedule.cycles) + 3 * (stimulus.RAMP_CYCLES + stimulus.READS)


def test_player_table_holds_every_entry():
    schedule = stimulus.macro(2)
    table = schedule.player_table("macro")
    pins = re.findall(r"(?m)^ +(\d+): entry_pins = 32'b([01]{32});$", table)
    assert [int(number) for number, _ in pins] == list(range(len(schedule.cycles)))
    # top bit the clock, then CE; PWR_EN is bit 8
    for (_, bits), state in zip(pins, schedule.cycles):
        assert (bits[0], bits[1], bits[31 - 8]) == (str(state["clk"]), str(state["ce"]), str(state["pwr_en"]))
    assert f"localparam int ENTRIES = {len(schedule.cycles)};" in table
    limits = re.findall(r"(?m)^ +(\d+): entry_limit = (\d+);$", table)
    assert [int(number) for number, _ in limits] == sorted(schedule.holds)
