import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from modest_key import snm

ROOT = Path(__file__).resolve().parents[1]
SWEEP = np.linspace(0.0, 1.2, 1201)


def step(trip, low, high):
    return np.where(SWEEP < trip, high, low)


def write_table(path, names, columns):
    rows = [" ".join(names)]
    rows += [" ".join(f"{value:.6e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(rows) + "\n")


def run_post(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", f"benches.{Path(script).stem}"], env=environment, cwd=ROOT,
                          capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


def test_step_butterfly():
    # trip at 0.6 V between a read-disturbed 0.2 V and 1.2 V: each lobe is 0.4 V wide
    left = step(0.6, 0.2, 1.2)
    right = step(0.6, 0.2, 1.2)
    upper, lower = snm.lobe_sides(SWEEP, left, right)
    assert upper == pytest.approx(0.4, abs=2e-3)
    assert lower == pytest.approx(0.4, abs=2e-3)
    assert snm.static_noise_margin(SWEEP, left, right) == pytest.approx(0.4, abs=2e-3)


@pytest.mark.parametrize("left_trip, right_trip, upper, lower", [
    (0.5, 0.7, 0.5, 0.7),
    (0.7, 0.5, 0.7, 0.5),
])
def test_unequal_lobes(left_trip, right_trip, upper, lower):
    left = step(left_trip, 0.0, 1.2)
    right = step(right_trip, 0.0, 1.2)
    sides = snm.lobe_sides(SWEEP, left, right)
    assert sides == pytest.approx((upper, lower), abs=2e-3)
    assert snm.static_noise_margin(SWEEP, left, right) == pytest.approx(0.5, abs=2e-3)


def test_swapped_halves_swap_lobes():
    left = 1.2 / (1 + np.exp((SWEEP - 0.55) / 0.04))
    right = 0.15 + 1.05 / (1 + np.exp((SWEEP - 0.62) / 0.05))
    upper, lower = snm.lobe_sides(SWEEP, left, right)
    assert snm.lobe_sides(SWEEP, right, left) == pytest.approx((lower, upper), abs=1e-3)
    assert 0.2 < min(upper, lower) < 0.6


def test_single_crossing_has_no_margin():
    left = step(0.6, 0.0, 1.2)
    right = np.full_like(SWEEP, 1.2)
    assert snm.static_noise_margin(SWEEP, left, right) <= 0


def test_cell_margins_pair_the_halves(tmp_path):
    columns = [SWEEP, step(0.5, 0.0, 1.2), step(0.7, 0.0, 1.2), step(0.6, 0.0, 1.2),
               step(0.6, 0.0, 1.2)]
    write_table(tmp_path / "rsnm.dat", ["v-sweep", "q0", "qb0", "q1", "qb1"], columns)
    sweep, curves = snm.read_curves(tmp_path / "rsnm.dat")
    assert snm.cell_margins(sweep, curves) == pytest.approx([0.5, 0.6], abs=2e-3)

    result = run_post("rsnm_post.py", tmp_path)
    assert result.returncode == 0
    assert figures(result.stdout)["rsnm_min_mv"] == pytest.approx(500, abs=2)
    assert figures(result.stdout)["rsnm_median_mv"] == pytest.approx(550, abs=2)


GARBLED = [
    "v-sweep q0 qb0\n",
    "v-sweep q0 qb0\n0 1.2 1.2\n0.6 nope 0.6\n1.2 0 0\n",
    "v-sweep q0 qb0\n0 1.2 1.2\n0.6 0.6\n1.2 0 0\n",
    "v-sweep q0 qb0\n0 1.2 1.2\n0.6 nan 0.6\n1.2 0 0\n",
]


@pytest.mark.parametrize("text", GARBLED)
def test_garbled_file_is_refused(tmp_path, text):
    (tmp_path / "rsnm.dat").write_text(text)
    with pytest.raises(snm.CurveFileError):
        snm.read_curves(tmp_path / "rsnm.dat")


def test_unpaired_half_is_refused(tmp_path):
    write_table(tmp_path / "rsnm.dat", ["v-sweep", "q0"], [SWEEP, step(0.6, 0.0, 1.2)])
    with pytest.raises(snm.CurveFileError):
        snm.cell_margins(*snm.read_curves(tmp_path / "rsnm.dat"))


@pytest.mark.parametrize("text", ["", "v-sweep q0\n0 1.2\n0.6 0.6\n1.2 0\n"] + GARBLED)
@pytest.mark.parametrize("script, name", [
    ("rsnm_post.py", "rsnm.dat"),
    ("write_margin_post.py", "write_margin.dat"),
])
def test_post_fails_on_bad_file(tmp_path, text, script, name):
    (tmp_path / name).write_text(text)
    assert run_post(script, tmp_path).returncode != 0


@pytest.mark.parametrize("script", ["rsnm_post.py", "write_margin_post.py"])
def test_missing_file_fails(tmp_path, script):
    assert run_post(script, tmp_path).returncode != 0


def test_write_margin_of_a_written_cell():
    # the written node stays at 0.15 V against a trip point of 0.6 V
    written = np.full_like(SWEEP, 0.15)
    other = step(0.6, 0.0, 1.2)
    assert snm.write_noise_margin(SWEEP, written, other) == pytest.approx(0.45, abs=2e-3)


def test_write_margin_of_a_cell_that_holds():
    # an unwritten cell keeps its lobe of 0.5 V, so the margin is minus that
    assert snm.write_noise_margin(SWEEP, step(0.5, 0.0, 1.2), step(0.7, 0.0, 1.2)) == \
        pytest.approx(-0.5, abs=2e-3)


def test_write_margin_post(tmp_path):
    columns = [SWEEP, np.full_like(SWEEP, 0.15), step(0.6, 0.0, 1.2),
               np.full_like(SWEEP, 0.35), step(0.6, 0.0, 1.2)]
    write_table(tmp_path / "write_margin.dat", ["v-sweep", "q0", "qb0", "q1", "qb1"], columns)
    result = run_post("write_margin_post.py", tmp_path)
    assert result.returncode == 0
    assert figures(result.stdout)["write_margin_min_mv"] == pytest.approx(250, abs=2)
    assert figures(result.stdout)["write_fail_cells"] == 0
