"""Enrollment and mask scoring of the 16 by 16 start-up arrays.

A power-up array is a text file of 16 lines of 16 characters, 0 or 1, row 0 first and column 0 first.
Blank lines and lines starting with # are ignored.
"""

import argparse
import sys
from dataclasses import dataclass

ROWS = 16
COLUMNS = 16


class ArrayError(ValueError):
    pass


def parse_array(text, name="array"):
    rows = [line.strip() for line in text.splitlines()]
    rows = [row for row in rows if row and not row.startswith("#")]
    if not rows:
        raise ArrayError(f"{name}: empty")
    if len(rows) != ROWS:
        raise ArrayError(f"{name}: {len(rows)} rows, {ROWS} expected")
    cells = []
    for number, row in enumerate(rows):
        if len(row) != COLUMNS:
            raise ArrayError(f"{name}: row {number} has {len(row)} bits, {COLUMNS} expected")
        if set(row) - {"0", "1"}:
            raise ArrayError(f"{name}: row {number} is not binary: {row!r}")
        cells.append([int(bit) for bit in row])
    return cells


def read_array(path):
    with open(path) as stream:
        return parse_array(stream.read(), str(path))


def format_array(cells):
    return "\n".join("".join(str(bit) for bit in row) for row in cells) + "\n"


@dataclass
class Enrollment:
    response: list
    mask: list
    stable: int
    order_errors: list


def enroll(plain, toward_zero, toward_one):
    """Response t1, and a cell is stable when it holds against the opposing skew."""
    mask, order_errors = [], []
    for row in range(ROWS):
        mask.append([])
        for column in range(COLUMNS):
            t1, t2, t3 = plain[row][column], toward_zero[row][column], toward_one[row][column]
            mask[-1].append(int((t1 == 1 and t2 == 1) or (t1 == 0 and t3 == 0)))

            # a noiseless cell obeys t2 <= t1 <= t3
            if not t2 <= t1 <= t3:
                order_errors.append((row, column))
    stable = sum(map(sum, mask))
    return Enrollment([row[:] for row in plain], mask, stable, order_errors)


@dataclass
class Score:
    rising: int
    falling: int
    stable: int

    @property
    def errors(self):
        return self.rising + self.falling

    @property
    def error_pct(self):
        return 100.0 * self.errors / self.stable if self.stable else float("nan")


def score(enrollment, later):
    """Masked errors of a later start-up against the enrolled response, by direction."""
    rising = falling = 0
    for row in range(ROWS):
        for column in range(COLUMNS):
            if not enrollment.mask[row][column]:
                continue
            was, now = enrollment.response[row][column], later[row][column]
            rising += was == 0 and now == 1
            falling += was == 1 and now == 0
    return Score(rising, falling, enrollment.stable)


def words(cells):
    """Each row as a 16-bit word, column 0 in bit 0."""
    return [sum(bit << column for column, bit in enumerate(row)) for row in cells]


def main(argv=None):
    parser = argparse.ArgumentParser(description="enroll three power-ups and score later ones")
    parser.add_argument("plain")
    parser.add_argument("toward_zero")
    parser.add_argument("toward_one")
    parser.add_argument("later", nargs="*")
    arguments = parser.parse_args(argv)
    try:
        enrollment = enroll(*(read_array(path) for path in (arguments.plain, arguments.toward_zero, arguments.toward_one)))
        later = [(path, read_array(path)) for path in arguments.later]
    except (OSError, ArrayError) as error:
        print(f"mask: {error}", file=sys.stderr)
        return 2
    print("response " + " ".join(f"{word:04x}" for word in words(enrollment.response)))
    print("mask     " + " ".join(f"{word:04x}" for word in words(enrollment.mask)))
    print(f"stable_cells = {enrollment.stable}")
    print(f"order_errors = {len(enrollment.order_errors)}")
    for path, cells in later:
        result = score(enrollment, cells)
        print(f"{path}: masked_errors = {result.errors} (0 to 1: {result.rising}, 1 to 0: {result.falling})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
