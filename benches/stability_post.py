"""Stable cells that change start-up value between 27 C enrollment and the temperature ends; run by signoff."""

import os
import sys
from pathlib import Path

from modest_key import mask, readout


def final_states(path):
    waves = readout.read_waveforms(path)
    time = waves.time[-1]
    return readout.cell_states(waves, time, waves.at(f"{readout.ARRAY}.vdda", time), readout.ARRAY)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        runs = {name: final_states(folder / f"{name}.dat") for name in ("enroll_plain", "enroll_zero", "enroll_one", "cold", "hot")}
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
