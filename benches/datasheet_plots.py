"""Plots of the datasheet, from the run folders of one sign-off run.

Usage: python3 benches/datasheet_plots.py RUN_FOLDER OUTDIR "NAME OF THE RUN"
RUN_FOLDER is signoff's output folder of signoff/modest_key.toml (build/signoff/modest_key after `signoff run`).
Every PNG is written with the run's name in its metadata, and this script says which files it wrote.
"""

import re
import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from modest_key import model, readout  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}


END_NAMES = {"cold_low": "-40 C, 1.08 V", "cold_high": "-40 C, 1.32 V", "hot_low": "85 C, 1.08 V",
             "hot_high": "85 C, 1.32 V"}


class PlotError(RuntimeError):
    pass


def run_folders(run, bench):
    folders = sorted(path for path in (Path(run) / "spec" / bench).glob("*") if path.is_dir())
    if not folders:
        raise PlotError(f"{run}: no run folders of the bench {bench}")
    return folders


def corner_of(folder):
    corner = folder.name.split("_")[0]
    if corner not in CORNERS:
        raise PlotError(f"{folder}: not a run at a locked corner")
    return corner


def save(figure, path, run_name):
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Description": f"written by benches/datasheet_plots.py from {run_name}"})
    plt.close(figure)
    print(f"datasheet_plots: wrote {path}")


def vdda_ramp(run, outdir, run_name):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for folder in run_folders(run, "header"):
        corner = corner_of(folder)
        temperature = re.search(r"temp_(-?\d+)", folder.name)
        waves = readout.read_waveforms(folder / "header.dat")
        time = [1e9 * value for value in waves.time]
        style = "-" if temperature and temperature[1] == "85" else "--"
        label = f"{corner}, {temperature[1]} C" if temperature else corner
        axes.plot(time, waves.columns["vdda"], style, color=COLOURS[corner], linewidth=1, label=label)
    axes.set_xlim(0, 420)
    axes.set_xlabel("time (ns), PWR_EN rises at 20 ns")
    axes.set_ylabel("VDDA (V)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, outdir / "vdda_ramp.png", run_name)


def printed(path, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", Path(path).read_text())
    if not found:
        raise PlotError(f"{path}: no {name}")
    return float(found[-1])


def model_runs(run):
    """Each model run's cells, code map and fitted model; the noise is the decision noise that the run printed."""
    runs = []
    for folder in run_folders(run, "model"):
        cells = model.read_cells(folder / "cells.txt")
        codes = model.parse_codes((folder / "codes.txt").read_text(), str(folder / "codes.txt"))
        noise = 1e-3 * printed(folder / "command.log", "noise_skew_mv")
        runs.append((folder, cells, codes, model.fit(cells, noise, 1.0)))
    return runs


def datasheet_code():
    text = Path("circuits/datasheet_skew.param").read_text()
    return int(re.search(r"datasheet_skew\s*=\s*(\d+)", text)[1])


def flip_points(runs, outdir, run_name):
    folder, cells, codes, _ = next((entry for entry in runs if entry[0].name == "tt_sample_1"), runs[0])
    vsk = 1e3 * codes[datasheet_code()]
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    axes.hist([1e3 * offset for offset in cells.enroll], bins=24, color="tab:blue", alpha=0.8)
    for edge in (-vsk, vsk):
        axes.axvline(edge, color="black", linestyle="--", linewidth=1)
    axes.set_xlabel(f"cell offset at 27 C, 1.20 V (mV of applied VSK); dashed: +-VSK at code {datasheet_code()}")
    axes.set_ylabel(f"cells of {len(cells.enroll)} ({folder.name})")
    axes.grid(alpha=0.3)
    save(figure, outdir / "flip_points.png", run_name)


def code_sweep(runs, outdir, run_name):
    figure, (stable_axes, error_axes) = plt.subplots(1, 2, figsize=(7.6, 3.4))
    for folder, _, codes, fitted in runs:
        corner = corner_of(folder)
        style = "-" if folder.name.endswith("1") else "--"
        points = [fitted.at(code, codes[code]) for code in range(6)]
        stable_axes.plot(range(6), [100 * point.stable for point in points], style, color=COLOURS[corner],
                         marker=".", linewidth=1, label=folder.name)
        error_axes.semilogy(range(6), [max(100 * point.masked_error, 1e-4) for point in points], style,
                            color=COLOURS[corner], marker=".", linewidth=1)
    stable_axes.axhline(50, color="gray", linewidth=1)
    error_axes.axhline(1, color="gray", linewidth=1)
    stable_axes.set_xlabel("skew code")
    stable_axes.set_ylabel("stable fraction (%)")
    error_axes.set_xlabel("skew code")
    error_axes.set_ylabel("masked bit error (%)")
    for axes in (stable_axes, error_axes):
        axes.axvline(datasheet_code(), color="black", linestyle=":", linewidth=1)
        axes.grid(alpha=0.3)
    stable_axes.legend(fontsize=6, ncol=2)
    save(figure, outdir / "code_sweep.png", run_name)


def error_by_end(runs, outdir, run_name):
    """The masked error against one end at a time, each from that end's drift fit alone."""
    code = datasheet_code()
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    ends = list(model.ENDS)
    for folder, _, codes, fitted in runs:
        corner = corner_of(folder)
        style = "-" if folder.name.endswith("1") else "--"
        values = []
        for index, end in enumerate(ends):
            alone = model.Ends([fitted.drifts[end]], [[fitted.covariance[index][index]]], fitted.sigma,
                               abs(fitted.mean) + model.SPAN * fitted.sigma_s)
            figures = model.figures(fitted.mean, fitted.sigma_s, codes[code], fitted.sigma, alone, code)
            values.append(max(100 * figures.masked_error, 1e-4))
        axes.semilogy(range(len(ends)), values, style, color=COLOURS[corner], marker="o", linewidth=1,
                      label=folder.name)
    axes.axhline(1, color="gray", linewidth=1)
    axes.set_xticks(range(len(ends)), [END_NAMES[end] for end in ends])
    axes.set_ylabel(f"masked bit error at code {code} (%)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    save(figure, outdir / "error_by_end.png", run_name)


def one_read(run, outdir, run_name):
    """The slowest bit's second read-back at each corner's first sample, from the clock edge that starts it."""
    figure, (clock_axes, data_axes) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    for folder in run_folders(run, "macro"):
        if not folder.name.endswith("_sample_1"):
            continue
        corner = corner_of(folder)
        log = folder / "run.log"
        start = printed(log, "t_readback") + 25e-9
        delay = printed(log, "t_clk_q_ns")
        waves = readout.read_waveforms(folder / "macro_read.dat")
        time = numpy.array(waves.time)
        names = [name for name in waves.columns if name.startswith("q")]
        if len(names) != 1:
            raise PlotError(f"{folder}: macro_read.dat holds {len(names)} data outputs, not one")
        clock, sense, data = (numpy.array(waves.columns[name]) for name in ("clk", "xmacro.sae", names[0]))
        rising = (time >= start) & (clock >= 0.5 * clock.max())
        if not rising.any():
            raise PlotError(f"{folder}: CLK does not rise after {1e9 * start:.1f} ns in macro_read.dat")
        edge = time[numpy.argmax(rising)]
        window = (time >= edge - 0.5e-9) & (time <= edge + 4e-9)
        shifted = 1e9 * (time[window] - edge)
        clock_axes.plot(shifted, clock[window], color=COLOURS[corner], linewidth=1)
        clock_axes.plot(shifted, sense[window], ":", color=COLOURS[corner], linewidth=1)
        data_axes.plot(shifted, data[window], color=COLOURS[corner], linewidth=1,
                       label=f"{corner} ({names[0].upper()}, {delay:.2f} ns)")
    clock_axes.set_ylabel("CLK, SAE dotted (V)")
    data_axes.set_ylabel("Q of the slowest bit (V)")
    data_axes.set_xlabel("time from CLK at half VDD (ns), second read-back, sample 1")
    for axes in (clock_axes, data_axes):
        axes.grid(alpha=0.3)
    data_axes.legend(fontsize=7)
    save(figure, outdir / "one_read.png", run_name)


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    run, outdir, run_name = Path(argv[1]), Path(argv[2]), argv[3]
    outdir.mkdir(parents=True, exist_ok=True)
    try:
        vdda_ramp(run, outdir, run_name)
        runs = model_runs(run)
        flip_points(runs, outdir, run_name)
        code_sweep(runs, outdir, run_name)
        error_by_end(runs, outdir, run_name)
        one_read(run, outdir, run_name)
    except (OSError, KeyError, readout.WaveformError, model.ModelError, PlotError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
