"""Writes the CPU budget of one sign-off run: the cpu_s that each run printed, totalled by bench.

    python3 benches/cpu_budget.py RUN_FOLDER TITLE > doc/cpu_budget.rst

RUN_FOLDER is a run's build/signoff/modest_key (or a `signoff sim --out` folder); each run of a deck has its
own folder under spec/BENCH/ (under faults/NAME/run/spec/BENCH/ for a planted fault), and its run.log holds
the cpu_s line that benches/cpu_seconds.py prints. TITLE names the run in the text. A run folder with no
cpu_s line is listed as such and makes the script fail.
"""

import re
import sys
from pathlib import Path

BUDGET_MINUTES = 200
CPU = re.compile(r"(?m)^cpu_s\s*=\s*([0-9.]+)\s*$")


def run_seconds(log):
    """The CPU seconds that a run printed last, or None."""
    found = CPU.findall(log.read_text(errors="replace")) if log.is_file() else []
    return float(found[-1]) if found else None


def collect(folder):
    """{bench: {run: seconds or None}} for every run folder under spec/, and under each planted fault's own
    copy of the run (faults/NAME/run/spec/), whose benches are named 'BENCH under fault NAME'."""
    benches = {}
    for log in sorted(Path(folder, "spec").glob("*/*/run.log")):
        benches.setdefault(log.parent.parent.name, {})[log.parent.name] = run_seconds(log)
    for log in sorted(Path(folder, "faults").glob("*/run/spec/*/*/run.log")):
        fault = log.parents[4].name
        benches.setdefault(f"{log.parent.parent.name} under fault {fault}", {})[log.parent.name] = run_seconds(log)
    if not benches:
        raise FileNotFoundError(f"{folder}: no spec/BENCH/RUN/run.log")
    return benches


def table(benches, title):
    missing = [f"{bench}/{run}" for bench, runs in benches.items() for run, seconds in runs.items() if seconds is None]
    total = sum(seconds for runs in benches.values() for seconds in runs.values() if seconds is not None)
    lines = [
        "CPU budget",
        "==========",
        "",
        f"Written by benches/cpu_budget.py from the run logs of {title}. Each figure is the cpu_s that the run",
        "printed at its end (user and system time of its ngspice process); post scripts are not counted.",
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
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        text, missing = table(collect(argv[1]), argv[2])
    except OSError as error:
        print(f"cpu_budget: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
