from pathlib import Path

import pytest

from benches import stability_post
from modest_key import mask, readout


def write_case(path, temperature, supply):
    """Two time points of a power-up whose cells all start at 1, with the temperature and supply probes."""
    nodes = [readout.node(column, row, side, readout.ARRAY)[2:-1]
             for row in range(mask.ROWS) for column in range(mask.COLUMNS) for side in ("q", "qb")]
    names = ["time", "tsense", "vdd", f"{readout.ARRAY}.vdda"] + nodes
    lines = [" ".join(names)]
    for time in (0.0, 1e-9):
        values = [time, temperature, supply, supply] + [supply if name.endswith("_q") else 0.0 for name in nodes]
        lines.append(" ".join(f"{value:.9e}" for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_enrollment_and_ends_have_their_own_conditions():
    cases = stability_post.conditions(1.08)
    assert [cases[name] for name in ("enroll_plain", "enroll_zero", "enroll_one")] == [(27.0, 1.2)] * 3
    assert cases["cold"] == (-40.0, 1.08) and cases["hot"] == (85.0, 1.08)


def test_a_case_at_its_own_conditions_is_read(tmp_path):
    values, off_rail = stability_post.final_states(write_case(tmp_path / "cold.dat", -40.0, 1.08), -40.0, 1.08)
    assert off_rail == [] and all(all(row) for row in values)


@pytest.mark.parametrize("temperature, supply", [(-40.0, 1.2), (85.0, 1.08), (27.0, 1.08)])
def test_a_case_at_other_conditions_is_refused(tmp_path, temperature, supply):
    path = write_case(tmp_path / "case.dat", temperature, supply)
    with pytest.raises(readout.WaveformError, match="ran at"):
        stability_post.final_states(path, 27.0, 1.2)


def test_each_power_up_stops_once_resolved_and_keeps_only_what_ran():
    """A case that stops early must not be linearized: linearize fills the rest of the requested time with zeros."""
    deck = (Path(__file__).resolve().parent.parent / "benches" / "stability.sp").read_text().splitlines()
    trans = [number for number, line in enumerate(deck) if line.startswith("tran ")]
    assert len(trans) == len(stability_post.conditions(1.08))
    assert not any(line.startswith("linearize") for line in deck)
    for number in trans:
        assert deck[number - 1].startswith("stop when v(xarray.vdda) > $&vend_")
        assert deck[number - 2] == "option interp" and deck[number - 3].startswith("option temp=")
