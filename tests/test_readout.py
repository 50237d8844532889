import math

import pytest

from modest_key import readout

PERIOD = 20e-9
VDD = 1.2
GRID = 1e-9


def schedule():
    """Three power-ups and a two-row read-back, much shorter than the bench's."""
    powerups, cycle = [], 0
    for mode, reads in (("plain", 16), ("toward_zero", 1), ("toward_one", 1)):
        ramp = cycle + 2
        powerups.append({"mode": mode, "ramp": ramp, "addresses": [number % 16 for number in range(22)], "reads": reads})
        cycle = ramp + 23
    readback = [cycle, cycle + 1]
    patterns = [0x5555 if row % 2 == 0 else 0xAAAA for row in range(16)]
    return {"period_ns": 20.0, "powerups": powerups, "readback": readback, "patterns": patterns,
            "stop_ns": (readback[-1] + 3) * 20.0}


def startup(mode, row, column):
    """Cells start at the checkerboard's opposite, and the skews only move the weak cell (3, 4)."""
    value = (row + column + 1) % 2
    if (row, column) == (3, 4):
        value = {"plain": 1, "toward_zero": 0, "toward_one": 1}[mode]
    return value


class Run:
    """A synthetic run on a 1 ns grid; each power-up clears on its third cycle and reads from its fourth on."""

    def __init__(self, current=40e-6, late_vdda=False, wrong_bit=None, first=3):
        self.plan = schedule()
        self.current = current
        self.late_vdda = late_vdda
        self.wrong_bit = wrong_bit
        self.first = first

    def powerup_at(self, time):
        """The power-up whose span holds a time, and its first read cycle."""
        for number, powerup in enumerate(self.plan["powerups"]):
            if powerup["ramp"] * PERIOD <= time < (powerup["ramp"] + len(powerup["addresses"]) + 1) * PERIOD:
                return number, powerup, powerup["ramp"] + self.first
        return None, None, None

    def cell(self, time, row, column):
        number, powerup, first = self.powerup_at(time)
        if powerup is not None:
            return startup(powerup["mode"], row, column)
        return (self.plan["patterns"][row] >> column) & 1 if time >= self.plan["readback"][0] * PERIOD else 0

    def reading(self, cycle):
        """The row that a cycle reads, or None."""
        if cycle in self.plan["readback"]:
            return self.plan["readback"].index(cycle)
        number, powerup, first = self.powerup_at((cycle + 1) * PERIOD)
        if powerup is not None and first <= cycle < powerup["ramp"] + len(powerup["addresses"]):
            return powerup["addresses"][cycle - powerup["ramp"]]
        return None

    def columns(self):
        steps = int(self.plan["stop_ns"] * 1e-9 / GRID) + 1
        time = [step * GRID for step in range(steps)]
        columns = {"time": time, "charge": [self.current * t for t in time]}
        vdda, sae = [], []
        for t in time:
            number, powerup, first = self.powerup_at(t)
            level = VDD if powerup is not None else 0.0
            if self.late_vdda and number == 1 and t < (first + 1) * PERIOD + 2e-9:
                level = 0.9 * VDD
            vdda.append(level)
            cycle = int(t / PERIOD) - 1
            active = self.reading(cycle) is not None and t - (cycle + 1) * PERIOD < PERIOD / 2
            sae.append(VDD if active else 0.0)
        columns["v(xmacro.xarray.vdda)"], columns["v(xmacro.sae)"] = vdda, sae
        for row in range(16):
            for column in range(16):
                q = [self.cell(t, row, column) * VDD for t in time]
                columns[f"v(xmacro.xarray.xcol{column}.xcell{row}_q)"] = q
                columns[f"v(xmacro.xarray.xcol{column}.xcell{row}_qb)"] = [VDD - value for value in q]
        for column in range(16):
            columns[f"v(q{column})"] = [self.output(t, column) * VDD for t in time]
        return columns

    def output(self, time, column):
        """Q shows the row read in the last cycle that fired."""
        for back in range(int(time / PERIOD) - 1, -1, -1):
            row = self.reading(back)
            if row is None:
                continue
            value = self.cell((back + 1) * PERIOD - 2e-9, row, column)
            if self.wrong_bit == (back, column):
                value ^= 1
            return value
        return 0

    def waves(self):
        return readout.Waveforms(self.columns())


def evaluate(run, clock_to_data=1.5e-9):
    return readout.evaluate(run.waves(), run.plan, VDD, clock_to_data)


def test_clean_run():
    figures, enrollment = evaluate(Run())
    assert figures["function_errors"] == 0
    assert figures["readback_errors"] == 0
    # every cell holds against its skew but the weak one, which gives way toward 0
    assert enrollment.stable == 255
    assert enrollment.mask[3][4] == 0


def test_first_word_time():
    run = Run()
    figures, _ = evaluate(run, clock_to_data=1.5e-9)
    # enable half a period into the ramp cycle, the first read's edge 3.5 periods later, then clock to data
    assert figures["t_first_word_ns"] == pytest.approx(3.5 * 20 + 1.5)


def test_read_current():
    figures, _ = evaluate(Run(current=37e-6))
    assert figures["i_read_ua"] == pytest.approx(37.0)
    assert figures["i_read_mode01_ua"] == pytest.approx(37.0)


def test_early_read_counts():
    figures, _ = evaluate(Run(late_vdda=True))
    assert figures["late_reads"] == 1
    assert figures["vdda_first_read_pct"] == pytest.approx(90.0)
    assert figures["function_errors"] == 1


def test_word_against_nodes():
    plan = schedule()
    read = plan["powerups"][0]["ramp"] + 8
    figures, _ = evaluate(Run(wrong_bit=(read, 7)))
    assert figures["word_node_errors"] == 1
    assert figures["function_errors"] == 1


def test_slow_first_read():
    # a power-up that clears only on its last cycle leaves the plain test short of rows
    figures, _ = evaluate(Run(first=21))
    assert figures["unread_rows"] == 15
    assert figures["missed_reads"] == 15
    assert figures["t_first_word_ns"] == pytest.approx(21.5 * 20 + 1.5)


def test_wrong_readback_word():
    plan = schedule()
    figures, _ = evaluate(Run(wrong_bit=(plan["readback"][1], 0)))
    assert figures["readback_errors"] == 1


def test_interpolation():
    waves = readout.Waveforms({"time": [0.0, 1.0, 3.0], "v(a)": [0.0, 2.0, 0.0]})
    assert waves.at("a", 0.5) == pytest.approx(1.0)
    assert waves.at("v(a)", 2.0) == pytest.approx(1.0)
    with pytest.raises(readout.WaveformError):
        waves.at("a", 4.0)
    with pytest.raises(readout.WaveformError):
        waves.at("b", 1.0)


def test_file_round_trip(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a)\n 0 0\n 1e-9 1.2\n")
    assert readout.read_waveforms(path).at("a", 0.5e-9) == pytest.approx(0.6)


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 0 0\n 1e-9\n", " time v(a)\n 0 0\n 1e-9 x\n",
                                  " time v(a)\n 1e-9 0\n 0 1\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(readout.WaveformError):
        readout.read_waveforms(path)


def test_padding_past_the_end_is_dropped(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a)\n 0 0\n 1e-9 1.2\n 2e-9 0\n 3e-9 0\n")
    waves = readout.read_waveforms(path, end=1.5e-9)
    assert waves.time == [0.0, 1e-9]


def player_log(entries):
    """The lines of a player that played each entry a given number of times, the held ones stepping the address."""
    lines, cycle = [], 0
    for entry, times in enumerate(entries):
        for count in range(times):
            lines.append(f"player: cycle {cycle} entry {entry} address {count % 16 if times > 1 else 0}")
            cycle += 1
    return "\n".join(lines) + "\n"


PLAN = {"period_ns": 20.0, "entries": 6, "writes": [3], "readback": [4], "patterns": [0x5555],
        "powerups": [{"mode": "plain", "preset": None, "release": None, "ramp": 1, "reads": 1}]}


def test_played_schedule():
    schedule = readout.played(PLAN, "noise = 1\n" + player_log([1, 19, 1, 1, 1, 1]))
    (powerup,) = schedule["powerups"]
    assert powerup["ramp"] == 1
    assert powerup["addresses"] == [number % 16 for number in range(19)]
    assert schedule["writes"] == [21] and schedule["readback"] == [22]
    assert schedule["cycles"] == 24
    assert PLAN["powerups"][0]["ramp"] == 1 and "addresses" not in PLAN["powerups"][0]


@pytest.mark.parametrize("log", ["", player_log([1, 3, 1, 1, 1]),
                                 player_log([1, 3, 1, 1, 1, 1]).replace("cycle 2 ", "cycle 9 "),
                                 player_log([1, 3, 1, 1, 1, 1]).replace("entry 3 ", "entry 5 ")])
def test_player_log_that_does_not_fit_fails(log):
    with pytest.raises(readout.WaveformError):
        readout.played(PLAN, log)
