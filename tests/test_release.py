from pathlib import Path

import pytest

from benches import release_post, stimulus
from modest_key import readout, release

ROOT = Path(__file__).resolve().parent.parent

VDD = 1.2
RAMP = 200e-9
SLOPE = 0.023e9
CROSSING = RAMP + release.LEVEL / SLOPE
DRIFT = 1e6


def write_case(path, sign, code, difference, vdda_end=None, drop=None, common=0.04):
    """A case on a 1 ns grid: VDDA ramps from 200 ns and crosses 0.3 V between two points, and the node
    difference drifts by 1 mV a ns, so a crossing taken at another time gives another value."""
    nodes = [f"xarray.xcol{column}.xcell{row}_{side}" for column, row in release.CELLS for side in ("q", "qb")]
    names = ["time", "skew_code", "skew_sign", "vdd", "xarray.vdda"] + [name for name in nodes if name != drop]
    lines = [" ".join(names)]
    for step in range(301):
        time = step * 1e-9
        vdda = max(0.0, (time - RAMP) * SLOPE)
        if vdda_end is not None:
            vdda = min(vdda, vdda_end)
        now = difference + DRIFT * (time - CROSSING)
        row = [time, code, sign, VDD, vdda]
        for name in nodes:
            if name != drop:
                row.append(common + now / 2 if name.endswith("_q") else common - now / 2)
        lines.append(" ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def measured(tmp_path, sign, code, difference, name="case", **options):
    path = write_case(tmp_path / f"{name}.dat", sign, code, difference, **options)
    return release.measure(readout.read_waveforms(path), name, sign, code)


def test_difference_read_where_vdda_crosses(tmp_path):
    case = measured(tmp_path, -1, 2, -0.0125)
    assert case.crossing == pytest.approx(CROSSING, abs=1e-12)
    assert case.target == pytest.approx(-3 * VDD / 256)
    for difference in case.differences.values():
        assert difference == pytest.approx(-0.0125, abs=1e-7)
    assert abs(case.worst[1]) == pytest.approx(3 * VDD / 256 - 0.0125, abs=1e-7)


def test_start_of_ramp_read_at_its_own_crossing(tmp_path):
    path = write_case(tmp_path / "case.dat", 1, 2, 0.0125)
    waves = readout.read_waveforms(path)
    start = release.measure(waves, "one_datasheet", 1, 2, level=release.START)
    assert start.crossing == pytest.approx(RAMP + release.START / SLOPE, abs=1e-12)
    assert start.mean == pytest.approx(0.0125 - DRIFT * (release.LEVEL - release.START) / SLOPE, abs=1e-7)
    printed = release.figures([release.measure(waves, "one_datasheet", 1, 2)], [start])
    assert printed["start_one_datasheet_mv"] == pytest.approx(start.mean * 1e3)
    assert printed["release_err_start_mv"] == pytest.approx(abs(start.mean - 3 * VDD / 256) * 1e3)
    assert printed["release_err_mv"] == pytest.approx(abs(0.0125 - 3 * VDD / 256) * 1e3, abs=1e-4)


def test_exact_skew_has_no_error(tmp_path):
    case = measured(tmp_path, 1, 15, 16 * VDD / 256)
    assert abs(case.worst[1]) < 1e-7


def test_swapped_sign_is_a_large_error(tmp_path):
    case = measured(tmp_path, 1, 2, -3 * VDD / 256)
    assert abs(case.worst[1]) == pytest.approx(6 * VDD / 256, abs=1e-7)


def test_twice_the_skew_is_an_error_of_one_skew(tmp_path):
    case = measured(tmp_path, -1, 15, -32 * VDD / 256)
    assert abs(case.worst[1]) == pytest.approx(16 * VDD / 256, abs=1e-7)
    assert release.figures([case])["release_err_mv"] > 2.3


def test_case_run_with_the_other_mode_fails(tmp_path):
    path = write_case(tmp_path / "case.dat", 1, 2, 3 * VDD / 256)
    with pytest.raises(readout.WaveformError, match="sign 1"):
        release.measure(readout.read_waveforms(path), "zero_datasheet", -1, 2)


def test_case_run_with_another_code_fails(tmp_path):
    path = write_case(tmp_path / "case.dat", 1, 0, VDD / 256)
    with pytest.raises(readout.WaveformError, match="code 0"):
        release.measure(readout.read_waveforms(path), "one_c15", 1, 15)


def test_missing_crossing_fails(tmp_path):
    with pytest.raises(readout.WaveformError, match="never reaches"):
        measured(tmp_path, 0, 0, 0.0, vdda_end=0.25)


def test_vdda_not_discharged_fails(tmp_path):
    path = write_case(tmp_path / "case.dat", 0, 0, 0.0)
    lines = path.read_text().splitlines()
    words = lines[1].split()
    words[4] = "3.1e-01"
    lines[1] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(readout.WaveformError, match="starts at"):
        release.measure(readout.read_waveforms(path), "plain", 0, 0)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(readout.WaveformError, match="no vector"):
        measured(tmp_path, 0, 0, 0.0, drop="xarray.xcol12.xcell3_qb")


@pytest.mark.parametrize("garble", ["words", "short", "empty"])
def test_garbled_file_fails(tmp_path, garble):
    path = write_case(tmp_path / "case.dat", 0, 0, 0.0)
    lines = path.read_text().splitlines()
    if garble == "words":
        lines[150] = lines[150].replace("e", "x", 3)
    elif garble == "short":
        lines[150] = " ".join(lines[150].split()[:-1])
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(readout.WaveformError):
        release.measure(readout.read_waveforms(path), "plain", 0, 0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_over_cases_in_either_order(tmp_path, order):
    small = measured(tmp_path, 1, 2, 3 * VDD / 256 + 0.001, name="one_datasheet")
    large = measured(tmp_path, -1, 15, -16 * VDD / 256 - 0.0015, name="zero_c15")
    printed = release.figures([small, large][::order])
    assert printed["release_err_mv"] == pytest.approx(1.5, abs=1e-4)
    assert printed["err_one_datasheet_mv"] == pytest.approx(1.0, abs=1e-4)
    assert printed["diff_zero_c15_mv"] == pytest.approx(-16 * VDD / 256 * 1e3 - 1.5, abs=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_cell_in_either_order(order):
    cells = {(0, 0): 0.0141, (15, 15): 0.0118}
    case = release.Case("one_datasheet", 200e-9, 0.0140625, dict(list(cells.items())[::order]))
    assert case.worst[0] == (15, 15)
    assert case.worst[1] == pytest.approx(-0.0022625)


def test_cases_cover_plain_once_and_both_skews_at_three_codes():
    listed = release.cases(2)
    assert [name for name, _, _ in listed].count("plain") == 1
    assert {(sign, code) for _, sign, code in listed} == {(0, 0), (-1, 0), (-1, 2), (-1, 15), (1, 0), (1, 2), (1, 15)}


def test_datasheet_code_is_read_from_its_line():
    assert release.datasheet_code("* datasheet skew code\n.param datasheet_skew=7\n") == 7
    with pytest.raises(ValueError):
        release.datasheet_code("* nothing here\n")


def write_run(folder, error=0.0, skip=None):
    datasheet = release.datasheet_code((ROOT / "circuits" / "datasheet_skew.param").read_text())
    for name, sign, code in release.cases(datasheet):
        if name != skip:
            write_case(folder / f"release_{name}.dat", sign, code, release.target(sign, code, VDD) + error)


def test_post_script_prints_every_case(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, error=-0.0007)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(ROOT)
    assert release_post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["release_err_mv"]) == pytest.approx(0.7, abs=1e-3)
    assert float(printed["diff_one_c15_mv"]) == pytest.approx(16 * VDD / 256 * 1e3 - 0.7, abs=1e-3)
    assert float(printed["diff_plain_mv"]) == pytest.approx(-0.7, abs=1e-3)
    assert len([name for name in printed if name.startswith("diff_")]) == 7
    assert len([name for name in printed if name.startswith("start_")]) == 7
    assert float(printed["start_one_c15_mv"]) < float(printed["diff_one_c15_mv"])


def test_post_script_fails_on_a_missing_case(tmp_path, monkeypatch):
    write_run(tmp_path, skip="zero_c15")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(ROOT)
    assert release_post.main() == 1


def test_array_schedule_follows_the_control_order():
    schedule = stimulus.array("toward_zero", 13)
    first = {}
    for time, pin, level in sorted(schedule.events, key=lambda event: event[0]):
        if level:
            first.setdefault(pin, time)
    assert first["pre_n"] == first["hold"] < first["blb_s"] == first["bl_z"] < first["preset_g"]
    assert first["preset_g"] < schedule.marks["release_ns"] < schedule.marks["ramp_ns"] == first["pwr_en"]
    assert "bl_s" not in first and "blb_z" not in first
    assert {pin for pin in first if pin.startswith("skew")} == {"skew0", "skew2", "skew3"}
    assert schedule.marks["stop_ns"] > schedule.marks["ramp_ns"]


def test_array_sources_follow_the_deck_parameters():
    text = stimulus.array().sources()
    assert "{(1-mode1)*level}" in text and "{mode0*level}" in text and "{max(mode0,mode1)*level}" in text
    lines = [line for line in text.splitlines() if line.startswith("v")]
    assert len(lines) == len(stimulus.ARRAY_PINS)


def test_every_release_case_stops_just_past_the_level_read():
    deck = (ROOT / "benches" / "release.sp").read_text().splitlines()
    level = float(next(line.split("=")[1] for line in deck if line.startswith(".csparam vend=")))
    assert release.LEVEL < level <= release.LEVEL + 0.05
    trans = [number for number, line in enumerate(deck) if line.startswith("tran ")]
    assert len(trans) == len(release.cases(2))
    assert all(deck[number - 1] == "stop when v(xarray.vdda) > $&vend" for number in trans)
