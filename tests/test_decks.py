from pathlib import Path

import pytest

from benches import decks

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("name", sorted(decks.DECKS))
def test_committed_copy_is_what_the_generator_writes(name):
    assert (ROOT / name).read_text() == decks.render(name)


@pytest.mark.parametrize("name", sorted(decks.DECKS))
def test_every_written_file_says_so(name):
    assert decks.MARK in decks.render(name).splitlines()[:2]


def test_skew_ref_string_has_every_unit_once():
    text = decks.render("circuits/mk_skew_ref.sp")
    units = [line for line in text.splitlines() if line.startswith("xr")]
    assert len(units) == decks.UNITS
    assert units[0].split()[1] == "vss" and units[-1].split()[2] == "top"
