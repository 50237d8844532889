from pathlib import Path

import pytest

from modest_key import mask

CASES = Path(__file__).parent / "cases" / "mask"


def load(name):
    return mask.read_array(CASES / name)


@pytest.fixture
def enrollment():
    return mask.enroll(load("plain.txt"), load("toward_zero.txt"), load("toward_one.txt"))


def test_stable_count(enrollment):
    # 128 ones less 4 that give way, 128 zeros less 6
    assert enrollment.stable == 246


def test_unstable_cells_are_masked(enrollment):
    assert [enrollment.mask[0][column] for column in range(4)] == [0, 0, 0, 0]
    assert enrollment.mask[0][4] == 1
    assert [enrollment.mask[2][column] for column in range(8, 14)] == [0] * 6
    assert enrollment.mask[2][14] == 1


def test_response_is_plain_power_up(enrollment):
    assert enrollment.response == load("plain.txt")


def test_order_error(enrollment):
    assert enrollment.order_errors == [(1, 8)]


def test_errors_both_directions(enrollment):
    result = mask.score(enrollment, load("later.txt"))
    assert (result.falling, result.rising) == (3, 2)
    assert result.errors == 5
    assert result.error_pct == pytest.approx(100 * 5 / 246)


def test_errors_other_order(enrollment):
    result = mask.score(enrollment, load("later_rising.txt"))
    assert (result.falling, result.rising) == (1, 4)


def test_repeat_has_no_error(enrollment):
    assert mask.score(enrollment, load("plain.txt")).errors == 0


def test_words_put_column_zero_in_bit_zero():
    cells = load("plain.txt")
    assert mask.words(cells)[0] == 0x00FF
    cells[0][15] = 1
    assert mask.words(cells)[0] == 0x80FF


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty"),
    ("truncated.txt", "15 rows"),
    ("short_row.txt", "row 4 has 15 bits"),
    ("not_binary.txt", "not binary"),
])
def test_bad_input_fails(name, message):
    with pytest.raises(mask.ArrayError, match=message):
        load(name)


def test_missing_file_fails():
    with pytest.raises(OSError):
        load("no_such_array.txt")


def test_command_line(capsys):
    arguments = [str(CASES / name) for name in ("plain.txt", "toward_zero.txt", "toward_one.txt", "later.txt")]
    assert mask.main(arguments) == 0
    out = capsys.readouterr().out
    assert "stable_cells = 246" in out
    assert "masked_errors = 5 (0 to 1: 2, 1 to 0: 3)" in out


def test_command_line_fails_on_truncated(capsys):
    arguments = [str(CASES / name) for name in ("plain.txt", "toward_zero.txt", "truncated.txt")]
    assert mask.main(arguments) == 2
