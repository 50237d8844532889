"""Figures of the macro bench from the run's waveforms; run by signoff after each macro run."""

import json
import os
import re
import sys
from pathlib import Path

from modest_key import mask, readout


def clock_to_data(log):
    found = re.findall(r"(?m)^t_clk_q_ns\s*=\s*(\S+)", log.read_text())
    if not found:
        raise readout.WaveformError(f"{log}: no t_clk_q_ns")
    return float(found[-1]) * 1e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    schedule = json.loads(Path("build/macro/schedule.json").read_text())
    try:
        waves = readout.read_waveforms(folder / "macro.dat")
        figures, enrollment = readout.evaluate(waves, schedule, vdd, clock_to_data(folder / "run.log"))
    except (OSError, readout.WaveformError) as error:
        print(f"macro_post: {error}", file=sys.stderr)
        return 1
    print("start-up word " + " ".join(f"{value:04x}" for value in mask.words(enrollment.response)))
    print("mask          " + " ".join(f"{value:04x}" for value in mask.words(enrollment.mask)))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
