import re

import pytest

from benches import macro_seq_post
from modest_key import mask, readout

VDD = 1.2
STARTS = (100.0, 600.0, 1100.0)


def startup(power, row, column):
    """Cells start at the checkerboard, and cell (3, 4) is weak: 1, then 0 toward 0, then 1 toward 1.
    Cell (5, 6) starts at 1 in the plain test and at 0 in both skewed ones (a skew-order error)."""
    value = (row + column) % 2
    if (row, column) == (3, 4):
        value = (1, 0, 1)[power]
    if (row, column) == (5, 6):
        value = (1, 0, 0)[power]
    return value


def waves(late=False):
    """Two samples around each power-up's start, on a 10 ns grid from 0 to 1500 ns."""
    times = [step * 10e-9 for step in range(151)]
    columns = {"time": times, f"v({readout.MACRO}.vdda)": []}
    for row in range(mask.ROWS):
        for column in range(mask.COLUMNS):
            columns[readout.node(column, row, "q")] = []
            columns[readout.node(column, row, "qb")] = []
    for time in times:
        power = sum(time >= start * 1e-9 - 5e-9 for start in STARTS) - 1
        columns[f"v({readout.MACRO}.vdda)"].append(0.5 if late else VDD)
        for row in range(mask.ROWS):
            for column in range(mask.COLUMNS):
                value = startup(max(power, 0), row, column)
                columns[readout.node(column, row, "q")].append(VDD * value)
                columns[readout.node(column, row, "qb")].append(VDD * (1 - value))
    return readout.Waveforms(columns)


def expected():
    arrays = [[[startup(power, row, column) for column in range(16)] for row in range(16)] for power in range(3)]
    return mask.enroll(*arrays)


def log(response=None, stable=None, readback=(0x5555, 0xAAAA), done=True, modes=(0, 1, 2), masks=True):
    enrollment = expected()
    response = response or mask.words(enrollment.response)
    stable = stable or mask.words(enrollment.mask)
    lines = [f"macro_seq: access_start = {start:.3f} mode = {mode}" for start, mode in zip(STARTS, modes)]
    for row in range(16):
        lines.append(f"macro_seq: response row = {row} word = {response[row]:04x}")
        if masks:
            lines.append(f"macro_seq: mask row = {row} word = {stable[row]:04x}")
    lines += [f"macro_seq: readback row = {row} word = {word:04x}" for row, word in enumerate(readback)]
    if done:
        lines.append("macro_seq: done = 1400.000")
    return "\n".join(lines) + "\n"


def figures(text, late=False):
    return macro_seq_post.evaluate(waves(late), *macro_seq_post.parse_log(text), VDD)


def test_clean_run_has_only_the_planted_order_error():
    result = figures(log())
    assert result["response_errors"] == 0
    assert result["mask_errors"] == 0
    assert result["readback_errors"] == 0
    assert result["order_errors"] == 1
    assert result["function_errors"] == 1
    assert result["stable_cells"] == expected().stable


def test_one_wrong_response_bit_and_two_wrong_mask_bits():
    enrollment = expected()
    response = mask.words(enrollment.response)
    stable = mask.words(enrollment.mask)
    response[7] ^= 0x0100
    stable[3] ^= 0x0011
    result = figures(log(response=response, stable=stable))
    assert result["response_errors"] == 1
    assert result["mask_errors"] == 2


def test_readback_swapped_rows_count_twice():
    assert figures(log(readback=(0xAAAA, 0x5555)))["readback_errors"] == 2


def test_modes_in_the_wrong_order_and_late_supply():
    assert figures(log(modes=(0, 2, 1)))["powerup_errors"] == 1
    assert figures(log(), late=True)["late_accesses"] == 3


def test_unfinished_or_truncated_log_fails():
    with pytest.raises(macro_seq_post.LogError):
        macro_seq_post.parse_log(log(done=False))
    text = log()
    with pytest.raises(macro_seq_post.LogError):
        macro_seq_post.parse_log(text.replace("macro_seq: mask row = 15", "macro_seq: mask row = 99"))
    with pytest.raises(macro_seq_post.LogError):
        macro_seq_post.parse_log("")


def test_unknown_word_fails():
    text = re.sub(r"response row = 2 word = \w+", "response row = 2 word = xxxx", log())
    with pytest.raises(macro_seq_post.LogError):
        macro_seq_post.parse_log(text)


def plain_words():
    return [sum(startup(0, row, column) << column for column in range(16)) for row in range(16)]


def test_authentication_is_scored_on_its_plain_power_up_alone():
    result = figures(log(response=plain_words(), modes=(0,), masks=False))
    assert result["response_errors"] == 0 and result["mask_errors"] == 0
    assert result["order_errors"] == 0 and result["powerup_errors"] == 0
    assert "stable_cells" not in result
    assert result["function_errors"] == 0


def test_authentication_with_a_wrong_bit_or_a_skewed_power_up():
    words = plain_words()
    words[3] ^= 0x0010
    assert figures(log(response=words, modes=(0,), masks=False))["response_errors"] == 1
    assert figures(log(response=plain_words(), modes=(1,), masks=False))["powerup_errors"] == 1


def test_a_partial_mask_fails():
    text = log().replace("macro_seq: mask row = 15", "# dropped")
    with pytest.raises(macro_seq_post.LogError):
        macro_seq_post.parse_log(text)
