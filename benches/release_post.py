"""Figures of the release bench from its seven cases; run by signoff after each release run."""

import os
import sys
from pathlib import Path

from modest_key import readout, release


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        datasheet = release.datasheet_code(Path("circuits/datasheet_skew.param").read_text())
        results, starts = [], []
        for name, sign, code in release.cases(datasheet):
            waves = readout.read_waveforms(folder / f"release_{name}.dat")
            results.append(release.measure(waves, name, sign, code))
            starts.append(release.measure(waves, name, sign, code, level=release.START))
        printed = release.figures(results, starts)
    except (OSError, ValueError) as error:
        print(f"release_post: {error}", file=sys.stderr)
        return 1
    case, cell, error = release.worst(results)
    print(f"worst: {case.name}, cell column {cell[0]} row {cell[1]}, {error * 1e3:+.3f} mV against "
          f"{case.target * 1e3:+.3f} mV, VDDA at {release.LEVEL} V at {case.crossing * 1e9:.2f} ns")
    for name, value in printed.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
