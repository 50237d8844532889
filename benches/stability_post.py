"""Stable cells that change start-up value between 27 C enrollment and the temperature ends; run by signoff."""

import os
import sys
from pathlib import Path

from modest_key import mask, readout


ENROLLMENT = (27.0, 1.2)


def conditions(vdd):
    """Temperature and supply of each power-up: enrollment at 27 C and 1.20 V, then the corner's supply at both ends."""
    return {"enroll_plain": ENROLLMENT, "enroll_zero": ENROLLMENT, "enroll_one": ENROLLMENT,
            "cold": (-40.0, vdd), "hot": (85.0, vdd)}


def final_states(path, temperature, supply):
    waves = readout.read_waveforms(path)
    time = waves.time[-1]
    seen = waves.at("tsense", time), waves.at("vdd", time)
    if abs(seen[0] - temperature) > 0.01 or abs(seen[1] - supply) > 1e-6:
        raise readout.WaveformError(f"{path}: ran at {seen[0]:g} C and {seen[1]:g} V, not {temperature:g} C and {supply:g} V")
    return readout.cell_states(waves, time, waves.at(f"{readout.ARRAY}.vdda", time), readout.ARRAY)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        runs = {name: final_states(folder / f"{name}.dat", *case) for name, case in conditions(vdd).items()}
    except (OSError, readout.WaveformError) as error:
        print(f"stability_post: {error}", file=sys.stderr)
        return 1
    enrollment = mask.enroll(runs["enroll_plain"][0], runs["enroll_zero"][0], runs["enroll_one"][0])
    flips = {end: mask.score(enrollment, runs[end][0]) for end in ("cold", "hot")}
    print(f"stable_cells = {enrollment.stable}")
    print(f"order_errors = {len(enrollment.order_errors)}")
    print(f"off_rail_bits = {sum(len(off) for _, off in runs.values())}")
    for end, result in flips.items():
        print(f"flips_{end} = {result.errors}")
    print(f"stable_flips = {max(result.errors for result in flips.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
