"""Figures of the macro_seq bench: the sequencer's stored response (and, after an enrollment, its mask) against the
cell nodes of its own power-ups, and the read-back of the driver. Run by signoff after each macro_seq run."""

import os
import re
import sys
from pathlib import Path

from modest_key import mask, readout

PATTERNS = (0x5555, 0xAAAA)
MODES = (0b00, 0b01, 0b10)


class LogError(ValueError):
    pass


def parse_log(text):
    """Power-up starts (ns, SKEW_MODE), stored rows and read-back words that the d_cosim wrapper printed."""
    starts = [(float(time), int(mode)) for time, mode in
              re.findall(r"(?m)^macro_seq: access_start = (\S+) mode = (\d+)$", text)]
    rows = {"response": {}, "mask": {}}
    for kind, row, value in re.findall(r"(?m)^macro_seq: (response|mask) row = (\d+) word = ([0-9a-fA-FxXzZ]{4})$", text):
        if not re.fullmatch(r"[0-9a-fA-F]{4}", value):
            raise LogError(f"{kind} row {row} is unknown: {value}")
        rows[kind][int(row)] = int(value, 16)
    readback = {}
    for row, value in re.findall(r"(?m)^macro_seq: readback row = (\d+) word = (\S+)$", text):
        readback[int(row)] = int(value, 16) if re.fullmatch(r"[0-9a-fA-F]{4}", value) else None
    if not re.search(r"(?m)^macro_seq: done = ", text):
        raise LogError("the wrapper never finished")
    # an authentication prints no mask
    for kind in rows:
        if sorted(rows[kind]) != list(range(mask.ROWS)) and (kind == "response" or rows[kind]):
            raise LogError(f"{len(rows[kind])} {kind} rows, {mask.ROWS} expected")
    return starts, rows, readback


def bits(word):
    return [word >> column & 1 for column in range(mask.COLUMNS)]


def evaluate(waves, starts, rows, readback, vdd, period_ns=20.0):
    figures = dict.fromkeys(("response_errors", "mask_errors", "off_rail_bits", "late_accesses", "powerup_errors",
                             "readback_errors"), 0)
    powerups = len(MODES) if rows["mask"] else 1
    if [mode for _, mode in starts] != list(MODES[:powerups]):
        figures["powerup_errors"] = 1
    arrays = []
    for time_ns, _ in starts[:powerups]:
        # the nodes half a cycle before the clearing access, and VDDA at that access
        states, off_rail = readout.cell_states(waves, time_ns * 1e-9, vdd)
        arrays.append(states)
        figures["off_rail_bits"] += len(off_rail)
        figures["late_accesses"] += waves.at(f"{readout.MACRO}.vdda", (time_ns + period_ns / 2) * 1e-9) < 0.95 * vdd
    while len(arrays) < powerups:
        arrays.append([[0] * mask.COLUMNS for _ in range(mask.ROWS)])
    # an authentication's words are the plain power-up's, and it has no mask
    enrollment = mask.enroll(*(arrays if powerups == len(MODES) else arrays * len(MODES)))
    for row in range(mask.ROWS):
        figures["response_errors"] += sum(a != b for a, b in zip(bits(rows["response"][row]), enrollment.response[row]))
        if rows["mask"]:
            figures["mask_errors"] += sum(a != b for a, b in zip(bits(rows["mask"][row]), enrollment.mask[row]))
    for row, pattern in enumerate(PATTERNS):
        figures["readback_errors"] += readback.get(row) != pattern
    figures["order_errors"] = len(enrollment.order_errors)
    if rows["mask"]:
        figures["stable_cells"] = enrollment.stable
    figures["function_errors"] = sum(figures[name] for name in (
        "response_errors", "mask_errors", "off_rail_bits", "late_accesses", "powerup_errors", "readback_errors",
        "order_errors"))
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        starts, rows, readback = parse_log((folder / "run.log").read_text())
        waves = readout.read_waveforms(folder / "macro_seq.dat")
        figures = evaluate(waves, starts, rows, readback, vdd)
    except (OSError, LogError, readout.WaveformError) as error:
        print(f"macro_seq_post: {error}", file=sys.stderr)
        return 1
    print("response " + " ".join(f"{rows['response'][row]:04x}" for row in range(mask.ROWS)))
    if rows["mask"]:
        print("mask     " + " ".join(f"{rows['mask'][row]:04x}" for row in range(mask.ROWS)))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
