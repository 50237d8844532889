"""Static noise margins of the bitcell from DC transfer curves."""

import numpy as np


class CurveFileError(ValueError):
    """A curve file that is missing, empty or cannot be read."""


def read_curves(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the sweep and a dict of the other columns by node name, with any
    v( ) around the name removed.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise CurveFileError(f"{path}: {error.strerror}") from error
    if len(lines) < 3:
        raise CurveFileError(f"{path}: fewer than two rows of data")

    names = [_node_name(token) for token in lines[0]]
    try:
        table = np.array([[float(token) for token in row] for row in lines[1:]])
    except ValueError as error:
        raise CurveFileError(f"{path}: {error}") from error
    if table.ndim != 2 or table.shape[1] != len(names):
        raise CurveFileError(f"{path}: rows do not match the {len(names)} names")
    if not np.all(np.isfinite(table)):
        raise CurveFileError(f"{path}: values that are not finite")

    columns = {}
    for index, name in enumerate(names[1:], start=1):
        columns.setdefault(name, table[:, index])
    return table[:, 0], columns


def _node_name(token):
    token = token.lower()
    if token.startswith("v(") and token.endswith(")"):
        return token[2:-1]
    return token


def _diagonal_gap(sweep, left, right, points):
    sweep = np.asarray(sweep, dtype=float)
    left = np.asarray(left, dtype=float)
    right = np.asarray(right, dtype=float)
    if not (sweep.shape == left.shape == right.shape) or sweep.ndim != 1:
        raise ValueError("sweep and curves must be one-dimensional and of equal length")
    if sweep.size < 3:
        raise ValueError("a transfer curve needs at least three points")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(left))
            and np.all(np.isfinite(right))):
        raise ValueError("transfer curves hold values that are not finite")

    offset_left = left - sweep
    offset_right = sweep - right
    low = max(offset_left.min(), offset_right.min())
    high = min(offset_left.max(), offset_right.max())
    if not high > low:
        raise ValueError("the two curves do not overlap")

    offsets = np.linspace(low, high, points)
    order = np.argsort(offset_left, kind="stable")
    qb_left = np.interp(offsets, offset_left[order], sweep[order])
    order = np.argsort(offset_right, kind="stable")
    qb_right = np.interp(offsets, offset_right[order], right[order])
    return offsets, qb_left - qb_right


def lobe_sides(sweep, left, right, points=4001):
    """Sides of the largest squares in the two lobes of a butterfly.

    left is the output q of the half whose input is qb, and right the output
    qb of the half whose input is q, both against the same input sweep. On
    the plane (qb, q) the left curve is q = left(qb) and the right curve is
    qb = right(q). Along every line of slope 1, q - qb = c, the side of the
    square whose diagonal lies on it is the distance in qb between the two
    curves. Returns (upper, lower): the lobe holding q = 1, then q = 0. A
    lobe that does not exist gives a side of zero or below.
    """
    _, gap = _diagonal_gap(sweep, left, right, points)
    return float(gap.max()), float((-gap).max())


def write_noise_margin(sweep, left, right, points=4001):
    """Write margin in volts of a cell that holds 1 while q is written to 0.

    The curves are those of lobe_sides, taken with q's bitline at vss. The
    margin is the side of the smallest square between the two curves where
    q is above qb, so it is positive when the lobe holding 1 is gone. When
    that lobe survives, the margin is minus its largest square there.
    """
    offsets, gap = _diagonal_gap(sweep, left, right, points)
    upper = offsets >= min(0.0, offsets[-1])
    return float(-gap[upper].max())


def static_noise_margin(sweep, left, right):
    """Side in volts of the largest square in the smaller lobe."""
    return min(lobe_sides(sweep, left, right))


def cell_margins(sweep, columns, margin=static_noise_margin, left_prefix="q",
                 right_prefix="qb"):
    """Margins of every cell whose halves are named q<k> and qb<k>."""
    cells = sorted(int(name[len(left_prefix):]) for name in columns
                   if name.startswith(left_prefix) and name[len(left_prefix):].isdigit())
    if not cells:
        raise CurveFileError("no cell curves in the file")
    margins = []
    for cell in cells:
        pair = (f"{left_prefix}{cell}", f"{right_prefix}{cell}")
        if pair[1] not in columns:
            raise CurveFileError(f"{pair[1]} is missing")
        margins.append(margin(sweep, columns[pair[0]], columns[pair[1]]))
    return np.array(margins)
