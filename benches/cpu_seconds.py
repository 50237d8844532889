"""Prints the CPU seconds of the ngspice process that runs it, from its `shell` command at the end of a deck."""

import os
import sys

TICKS = os.sysconf("SC_CLK_TCK")


def stat(pid):
    """Command name, parent and user plus system CPU ticks of a process, from /proc."""
    with open(f"/proc/{pid}/stat") as stream:
        text = stream.read()
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    return name, int(fields[1]), int(fields[11]) + int(fields[12])


def simulator_seconds(pid, name="ngspice"):
    """CPU seconds of the nearest ancestor called name; ngspice starts a shell, which starts this script."""
    while pid > 1:
        command, parent, ticks = stat(pid)
        if command == name:
            return ticks / TICKS
        pid = parent
    raise LookupError(f"no {name} process above {os.getpid()}")


def main():
    try:
        seconds = simulator_seconds(os.getppid())
    except (OSError, LookupError, ValueError) as error:
        print(f"cpu_seconds: {error}", file=sys.stderr)
        return 1
    print(f"\ncpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
