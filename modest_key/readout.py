"""Function figures of the macro bench, from its sampled waveforms and the schedule that its player ran.

The waveform file is ngspice's wrdata output with wr_singlescale and wr_vecnames set: a header of names, then one
row a time point on a fixed grid.
"""

import bisect
import math
import re

from modest_key import mask


class WaveformError(ValueError):
    pass


def read_waveforms(path, end=None):
    """The waveforms up to an end time, past which a stopped run's linearized rows are padding."""
    with open(path) as stream:
        header = stream.readline().split()
        if len(header) < 2:
            raise WaveformError(f"{path}: no header of vector names")
        columns = [[] for _ in header]
        for number, line in enumerate(stream, 2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(header):
                raise WaveformError(f"{path}: line {number} has {len(words)} values, {len(header)} expected")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise WaveformError(f"{path}: line {number} is not numeric") from None
            if end is not None and values[0] > end:
                break
            for column, value in zip(columns, values):
                column.append(value)
    if len(columns[0]) < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise WaveformError(f"{path}: time does not increase")
    return Waveforms(dict(zip(header, columns)))


def canonical(name):
    """ngspice writes a node voltage as v(node) or as the bare node name."""
    name = name.lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


class Waveforms:
    def __init__(self, columns):
        self.columns = {canonical(name): values for name, values in columns.items()}
        self.time = next(iter(self.columns.values()))

    def at(self, name, time):
        """Linear interpolation of a vector at a time inside the run."""
        values = self.columns.get(canonical(name))
        if values is None:
            raise WaveformError(f"no vector {name}")
        if not self.time[0] <= time <= self.time[-1]:
            raise WaveformError(f"{time:.4g} s is outside the run")
        index = min(max(bisect.bisect_right(self.time, time) - 1, 0), len(self.time) - 2)
        start, end = self.time[index], self.time[index + 1]
        return values[index] + (values[index + 1] - values[index]) * (time - start) / (end - start)


MACRO = "xmacro.xarray"
ARRAY = "xarray"


def node(column, row, side, top=MACRO):
    """A cell node, under the array core of the macro bench or of an array bench.

    The columns are simulated as extracted from the drawn layout, whose flat netlist names node q of cell
    xcell3 as xcell3_q."""
    return f"v({top}.xcol{column}.xcell{row}_{side})"


def cell_states(waves, time, vdd, top=MACRO):
    """Start-up value of every cell at a time, and the cells whose nodes are not near opposite rails."""
    values, off_rail = [], []
    for row in range(mask.ROWS):
        values.append([])
        for column in range(mask.COLUMNS):
            difference = waves.at(node(column, row, "q", top), time) - waves.at(node(column, row, "qb", top), time)
            values[-1].append(int(difference > 0))
            if abs(difference) < 0.8 * vdd:
                off_rail.append((row, column))
    return values, off_rail


def word(waves, time, vdd):
    return [int(waves.at(f"v(q{column})", time) > vdd / 2) for column in range(mask.COLUMNS)]


PLAYER_LINE = re.compile(r"(?m)^player: cycle (\d+) entry (\d+) address (\d+)\s*$")


def played(plan, log):
    """The schedule that the player ran, from the lines it printed: each entry of the plan on its clock cycles,
    and each ramp's addresses."""
    lines = [tuple(int(word) for word in found) for found in PLAYER_LINE.findall(log)]
    if [cycle for cycle, _, _ in lines] != list(range(len(lines))):
        raise WaveformError("the player's cycles do not run from 0 without a gap")
    cycles = {}
    for cycle, entry, address in lines:
        cycles.setdefault(entry, []).append((cycle, address))
    if sorted(cycles) != list(range(plan["entries"])) or [entry for _, entry, _ in lines] != sorted(
            entry for _, entry, _ in lines):
        raise WaveformError(f"the player did not play the {plan['entries']} entries of its table in order")
    first = lambda entry: None if entry is None else cycles[entry][0][0]
    powerups = [dict(powerup, preset=first(powerup["preset"]), release=first(powerup["release"]),
                     ramp=first(powerup["ramp"]), addresses=[address for _, address in cycles[powerup["ramp"]]])
                for powerup in plan["powerups"]]
    return dict(plan, powerups=powerups, writes=[first(entry) for entry in plan["writes"]],
                readback=[first(entry) for entry in plan["readback"]], cycles=len(lines))


def clock_edge(schedule, cycle):
    """Time of a cycle's rising clock edge."""
    return (cycle + 1) * schedule["period_ns"] * 1e-9


def average_current(waves, start, end):
    """Mean supply current from the running charge integral."""
    return (waves.at("charge", end) - waves.at("charge", start)) / (end - start)


def reads(waves, schedule, powerup, vdd):
    """The cycles of a power-up whose sense enable fires, in order."""
    period = schedule["period_ns"] * 1e-9
    cycles = range(powerup["ramp"], powerup["ramp"] + len(powerup["addresses"]))
    return [cycle for cycle in cycles if waves.at("xmacro.sae", clock_edge(schedule, cycle) + period / 4) > vdd / 2]


def evaluate(waves, schedule, vdd, clock_to_data):
    """All figures of one run, as a dict of numbers, and the enrollment."""
    period = schedule["period_ns"] * 1e-9
    figures = dict.fromkeys(("readback_errors", "off_rail_bits", "word_node_errors", "late_reads", "missed_reads",
                             "unread_rows"), 0)
    arrays, first_word, vdda_ratio, currents = {}, [], [], {}
    for powerup in schedule["powerups"]:
        fired = reads(waves, schedule, powerup, vdd)
        figures["missed_reads"] += max(powerup["reads"] - len(fired), 0)
        if not fired:
            arrays[powerup["mode"]] = [[0] * mask.COLUMNS for _ in range(mask.ROWS)]
            continue
        edge = clock_edge(schedule, fired[0])
        first_word.append(edge + clock_to_data - (powerup["ramp"] + 0.5) * period)
        ratio = waves.at(f"{MACRO}.vdda", edge) / vdd
        vdda_ratio.append(ratio)
        figures["late_reads"] += ratio < 0.95
        states, off_rail = cell_states(waves, edge - 1e-9, vdd)
        arrays[powerup["mode"]] = states
        figures["off_rail_bits"] += len(off_rail)

        # every word on Q against the nodes of its row just before its read
        rows = set()
        for read in fired:
            row = powerup["addresses"][read - powerup["ramp"]]
            rows.add(row)
            seen = word(waves, clock_edge(schedule, read + 1) - 1e-9, vdd)
            held, _ = cell_states(waves, clock_edge(schedule, read) - 1e-9, vdd)
            figures["word_node_errors"] += sum(a != b for a, b in zip(seen, held[row]))
        if powerup["reads"] >= mask.ROWS:
            figures["unread_rows"] += mask.ROWS - len(rows)
        last = min(fired[0] + powerup["reads"], fired[-1] + 1)
        currents[powerup["mode"]] = average_current(waves, edge, clock_edge(schedule, last))

    for number, read in enumerate(schedule["readback"]):
        seen = word(waves, clock_edge(schedule, read + 1) - 1e-9, vdd)
        expected = [schedule["patterns"][number] >> column & 1 for column in range(mask.COLUMNS)]
        figures["readback_errors"] += seen != expected

    enrollment = mask.enroll(*(arrays.get(mode, [[0] * mask.COLUMNS for _ in range(mask.ROWS)])
                               for mode in ("plain", "toward_zero", "toward_one")))
    figures["order_errors"] = len(enrollment.order_errors)
    figures["stable_cells"] = enrollment.stable
    figures["function_errors"] = sum(figures[name] for name in (
        "readback_errors", "off_rail_bits", "word_node_errors", "late_reads", "missed_reads", "unread_rows",
        "order_errors"))
    figures["t_first_word_ns"] = max(first_word) * 1e9 if first_word else math.nan
    figures["vdda_first_read_pct"] = min(vdda_ratio) * 100 if vdda_ratio else math.nan
    figures["i_read_ua"] = currents.get("plain", math.nan) * 1e6
    figures["i_read_mode01_ua"] = currents.get("toward_zero", math.nan) * 1e6
    return figures, enrollment
