"""Start point of the cells at release: the node difference when VDDA crosses 0.3 V, against the skew target.

Each case of the release bench is one wrdata file (wr_singlescale, wr_vecnames) holding VDDA, VDD, both nodes of
the sampled cells, and the skew sign (mode1 - mode0) and code that the deck ran it with.
"""

import math
import re
from dataclasses import dataclass

from modest_key import readout

LEVEL = 0.3
# at ff the cells already regenerate by 0.3 V, so the difference is also read here, before the pull-ups conduct
START = 0.1
STEPS = 256
VDDA = "xarray.vdda"

# the four corners of the array, so both ends of a bitline and of a wordline, and four cells between
CELLS = ((0, 0), (0, 15), (15, 0), (15, 15), (7, 8), (8, 7), (3, 12), (12, 3))


def cases(datasheet):
    """Case name, skew sign and code: the plain test once, then both skews at codes 0, datasheet and 15."""
    listed = [("plain", 0, 0)]
    for sign, direction in ((-1, "zero"), (1, "one")):
        listed += [(f"{direction}_c0", sign, 0), (f"{direction}_datasheet", sign, datasheet),
                   (f"{direction}_c15", sign, 15)]
    return listed


def target(sign, code, vdd):
    """Q - QB that the start point should have: VSK = (c+1)·VDD/256 toward 1, its negative toward 0."""
    return sign * (code + 1) * vdd / STEPS


def rising_crossing(time, values, level):
    """First time a vector rises through a level, linearly interpolated."""
    if values[0] >= level:
        raise readout.WaveformError(f"starts at {values[0]:.4g} V, not below {level} V")
    for index in range(1, len(values)):
        if values[index] >= level:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    raise readout.WaveformError(f"never reaches {level} V (last {values[-1]:.4g} V at {time[-1]:.4g} s)")


@dataclass
class Case:
    name: str
    crossing: float
    target: float
    differences: dict

    @property
    def errors(self):
        return {cell: difference - self.target for cell, difference in self.differences.items()}

    @property
    def worst(self):
        """The sampled cell farthest from the target, and its signed error."""
        return max(self.errors.items(), key=lambda item: abs(item[1]))

    @property
    def mean(self):
        return sum(self.differences.values()) / len(self.differences)


def constant(waves, name):
    values = waves.columns.get(readout.canonical(name))
    if values is None:
        raise readout.WaveformError(f"no vector {name}")
    if max(values) - min(values) > 1e-6:
        raise readout.WaveformError(f"{name} is not constant")
    return values[0]


def measure(waves, name, sign, code, cells=CELLS, level=LEVEL):
    """One case: the node difference of every sampled cell when VDDA crosses a level. The case that the deck
    records must be the one expected, so that a swapped mode or code cannot pass."""
    recorded = (round(constant(waves, "skew_sign")), round(constant(waves, "skew_code")))
    if recorded != (sign, code):
        raise readout.WaveformError(f"{name}: the deck ran sign {recorded[0]}, code {recorded[1]}; "
                                    f"expected sign {sign}, code {code}")
    values = waves.columns.get(readout.canonical(VDDA))
    if values is None:
        raise readout.WaveformError(f"{name}: no vector {VDDA}")
    try:
        crossing = rising_crossing(waves.time, values, level)
    except readout.WaveformError as error:
        raise readout.WaveformError(f"{name}: VDDA {error}") from None
    vdd = constant(waves, "vdd")
    differences = {}
    for column, row in cells:
        differences[(column, row)] = (waves.at(readout.node(column, row, "q", readout.ARRAY), crossing)
                                      - waves.at(readout.node(column, row, "qb", readout.ARRAY), crossing))
    return Case(name, crossing, target(sign, code, vdd), differences)


def worst(results):
    """The case and cell with the largest error, whatever its sign."""
    return max(((case, cell, error) for case in results for cell, error in case.errors.items()),
               key=lambda item: abs(item[2]))


def figures(results, starts=()):
    """Figures in mV: the mean node difference of every case and its worst error at 0.3 V, the worst error over
    cases and cells, and the same difference and worst error read at the start of the ramp."""
    if not results:
        raise readout.WaveformError("no case to judge")
    printed = {}
    for case in results:
        printed[f"diff_{case.name}_mv"] = case.mean * 1e3
        printed[f"err_{case.name}_mv"] = abs(case.worst[1]) * 1e3
    printed["release_err_mv"] = abs(worst(results)[2]) * 1e3
    for case in starts:
        printed[f"start_{case.name}_mv"] = case.mean * 1e3
    if starts:
        printed["release_err_start_mv"] = abs(worst(starts)[2]) * 1e3
    if not all(math.isfinite(value) for value in printed.values()):
        raise readout.WaveformError("a figure is not a number")
    return printed


def datasheet_code(text):
    found = re.search(r"(?m)^\.param\s+datasheet_skew\s*=\s*(\d+)\s*$", text)
    if not found:
        raise ValueError("no .param datasheet_skew line")
    return int(found[1])
