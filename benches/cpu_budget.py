"""Writes the CPU budget of one sign-off run: the cpu_s that each run printed, totalled by bench.

    python3 benches/cpu_budget.py RUN_FOLDER [RUN_FOLDER ...] TITLE > doc/cpu_budget.rst

A RUN_FOLDER is a configuration's build/signoff/NAME (or a `signoff sim --out` folder); each run of a bench has
its own folder under spec/BENCH/ (under faults/NAME/run/spec/BENCH/ for a planted fault), whose run.log (a deck)
or command.log (a command bench) holds the cpu_s line that the run printed. TITLE names the run in the text. A
run folder with no cpu_s line is listed as such and makes the script fail.
"""

import re
import sys
from pathlib import Path

BUDGET_MINUTES = 200
CPU = re.compile(r"(?m)^cpu_s\s*=\s*([0-9.]+)\s*$")
LOGS = ("run.log", "command.log")


def run_seconds(run):
    """The CPU seconds that a run folder's log printed last, or None."""
    for name in LOGS:
        log = run / name
        if log.is_file():
            found = CPU.findall(log.read_text(errors="replace"))
            return float(found[-1]) if found else None
    return None


def runs_of(spec):
    return sorted(run for run in spec.glob("*/*") if run.is_dir() and any((run / name).is_file() for name in LOGS))


def collect(*folders):
    """{bench: {run: seconds or None}} for every run folder under spec/, and under each planted fault's own
    copy of the run (faults/NAME/run/spec/), whose benches are named 'BENCH under fault NAME'."""
    benches = {}
    for folder in folders:
        for run in runs_of(Path(folder, "spec")):
            benches.setdefault(run.parent.name, {})[run.name] = run_seconds(run)
        for spec in sorted(Path(folder, "faults").glob("*/run/spec")):
            fault = spec.parent.parent.name
            for run in runs_of(spec):
                benches.setdefault(f"{run.parent.name} under fault {fault}", {})[run.name] = run_seconds(run)
    if not benches:
        raise FileNotFoundError(f"{', '.join(map(str, folders))}: no spec/BENCH/RUN/run.log or command.log")
    return benches


def table(benches, title):
    missing = [f"{bench}/{run}" for bench, runs in benches.items() for run, seconds in runs.items() if seconds is None]
    total = sum(seconds for runs in benches.values() for seconds in runs.values() if seconds is not None)
    lines = [
        "CPU budget",
        "==========",
        "",
        f"Written by benches/cpu_budget.py from the run logs of {title}. Each figure is the cpu_s that the run",
        "printed at its end: the user and system time of its ngspice processes, or of the compiles, simulations",
        "and flow of a command bench. Post scripts, tables, layout and unit tests are not counted.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Bench",
        "     - Runs",
        "     - CPU s, each",
        "     - CPU s, total",
    ]
    for bench, runs in benches.items():
        timed = [seconds for seconds in runs.values() if seconds is not None]
        each = f"{min(timed):.0f} to {max(timed):.0f}" if timed else "none printed"
        lines += [f"   * - {bench}", f"     - {len(runs)}", f"     - {each}", f"     - {sum(timed):.0f}"]
    lines += [
        "",
        f"Total: {total:.0f} CPU seconds, {total / 60:.0f} core-minutes, against a budget of {BUDGET_MINUTES}.",
    ]
    if missing:
        lines += ["", "Runs that printed no cpu_s, not counted: " + ", ".join(missing) + "."]
    return "\n".join(lines) + "\n", missing


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        text, missing = table(collect(*argv[1:-1]), argv[-1])
    except OSError as error:
        print(f"cpu_budget: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
