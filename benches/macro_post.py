"""Figures of the macro bench from the run's waveforms; run by signoff after each macro run."""

import json
import os
import re
import sys
from pathlib import Path

from modest_key import mask, readout


def printed_ns(text, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if not found:
        raise readout.WaveformError(f"run.log: no {name}")
    return float(found[-1]) * 1e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    plan = json.loads(Path("build/macro/schedule.json").read_text())
    try:
        log = (folder / "run.log").read_text()
        schedule = readout.played(plan, log)
        waves = readout.read_waveforms(folder / "macro.dat", end=printed_ns(log, "t_end_ns"))
        figures, enrollment = readout.evaluate(waves, schedule, vdd, printed_ns(log, "t_clk_q_ns"))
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
