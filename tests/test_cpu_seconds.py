import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches import cpu_seconds

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "cpu_seconds.py"


def test_finds_its_own_interpreter_with_a_plausible_time():
    name, parent, _ = cpu_seconds.stat(os.getpid())
    seconds = cpu_seconds.simulator_seconds(os.getpid(), name)
    assert name.startswith("python") and parent > 0
    assert 0 < seconds < 3600


def test_missing_ancestor_fails():
    with pytest.raises(LookupError):
        cpu_seconds.simulator_seconds(os.getpid(), "nokit-simulator")


def test_outside_ngspice_the_script_exits_non_zero():
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert done.returncode == 1 and "no ngspice process" in done.stderr
