"""Stable fraction at the datasheet code: the start-up error model against the transistor array's own enrollment at
27 C and 1.20 V; run by signoff as a command bench.
"""

import os
import statistics
import sys
from pathlib import Path

from benches import model_bench, stimulus
from benches.model_bench import BenchError
from modest_key import mask, model, readout

ROOT = Path(__file__).resolve().parent.parent
MODES = (("plain", 0, 0), ("zero", 1, 0), ("one", 0, 1))


def fixture():
    """The array fixture with the column taken from the netlist, as extracted from its layout."""
    lines = (ROOT / "benches" / "array_fixture.inc").read_text().splitlines()
    if ".include circuits/mk_column.sp" not in lines:
        raise BenchError("benches/array_fixture.inc no longer includes the column where expected")
    return "\n".join(line.replace(".include circuits/", f".include {ROOT}/circuits/") for line in lines
                     if line != ".include circuits/mk_column.sp")


def array_deck(header, netlist, code):
    """The array core of the stability bench through its three enrollment power-ups at the code."""
    lines = ["modest-key agreement: enrollment of the transistor array at 27 C and 1.20 V", f".include {header}",
             f".include {netlist}", f".include {model_bench.STDCELL}"]
    lines += ["", "vdd vdd 0 1.2", "vio vio 0 1.2", f".param mode0=0 mode1=0 code={code} level=1.2",
              ".include stimulus.inc", ".csparam stop={stop_ns*1e-9}", ".csparam vend={0.9*1.2}",
              fixture(), f".include {ROOT}/benches/array_nodes.inc",
              ".save v(xarray.vdda) v(xarray.vsk) v(vdd) v(tsense)", "btemp tsense 0 v=temper", "", ".control",
              "set wr_singlescale", "set wr_vecnames"]
    for number, (name, mode0, mode1) in enumerate(MODES):
        if number:
            lines += [f"alterparam mode0={mode0}", f"alterparam mode1={mode1}", "reset"]
        lines += ["option temp=27", "option interp", "stop when v(xarray.vdda) > $&vend", "tran 2n $&stop 0 0.1n",
                  f"wrdata enroll_{name}.dat all", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def array_states(folder, name):
    """Each cell's start-up value at the end of a power-up, checked to have run at 27 C and 1.20 V."""
    waves = readout.read_waveforms(folder / f"enroll_{name}.dat")
    time = waves.time[-1]
    if abs(waves.at("tsense", time) - 27.0) > 0.01 or abs(waves.at("vdd", time) - 1.2) > 1e-6:
        raise BenchError(f"enroll_{name}: not run at 27 C and 1.20 V")
    values, off_rail = readout.cell_states(waves, time, waves.at(f"{readout.ARRAY}.vdda", time), readout.ARRAY)
    return values, len(off_rail)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"agreement: {error} is not set", file=sys.stderr)
        return 2
    code = stimulus.datasheet_code(ROOT)
    session = None
    try:
        codes = model_bench.string_map(model_bench.batch(model_bench.string_deck(header, netlist), folder, "string"))
        session = model_bench.Session(model_bench.cells_deck(header, netlist), folder, "cells")
        session.run(["set wr_singlescale", "set wr_vecnames"])
        search = model_bench.Search(session, folder)
        enrolled, _, gain, metastable = model_bench.enrollment(search)
        session.close()
        noise_log = model_bench.batch(model_bench.noise_deck(header, netlist, metastable), folder, "noise")
        noise = model_bench.noise_figures(noise_log)

        schedule = stimulus.array(ramp_cycles=stimulus.RESOLVED_CYCLES)
        marks = " ".join(f"{mark}={value:g}" for mark, value in schedule.marks.items())
        (folder / "stimulus.inc").write_text(schedule.sources() + f".param {marks}\n")
        model_bench.batch(array_deck(header, netlist, code), folder, "array")
        states = {name: array_states(folder, name) for name, _, _ in MODES}
    except (OSError, BenchError, readout.WaveformError, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        if session:
            session.close()
        return 1

    offsets = [-flip for flip in enrolled]
    sigma = model.decision_sigma(noise[27][0], gain)
    predicted = model.stable_fraction(statistics.fmean(offsets), statistics.stdev(offsets), codes[code], sigma)
    enrollment = mask.enroll(*(states[name][0] for name, _, _ in MODES))
    measured = enrollment.stable / (mask.ROWS * mask.COLUMNS)
    print(f"model_stable_pct = {100 * predicted:.3f}")
    print(f"array_stable_pct = {100 * measured:.3f}")
    print(f"array_stable_cells = {enrollment.stable}")
    print(f"array_order_errors = {len(enrollment.order_errors)}")
    print(f"array_off_rail_bits = {sum(off for _, off in states.values())}")
    print(f"vsk_datasheet_mv = {1e3 * codes[code]:.4f}")
    print(f"stable_gap_pp = {100 * abs(predicted - measured):.3f}")
    print(f"cpu_s = {model_bench.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
