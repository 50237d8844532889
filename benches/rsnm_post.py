"""Read noise margin of every cell from the curves that rsnm.sp wrote."""

import os
import sys

import numpy as np

from modest_key.snm import CurveFileError, cell_margins, read_curves


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        sweep, columns = read_curves(os.path.join(folder, "rsnm.dat"))
        margins = cell_margins(sweep, columns)
    except (CurveFileError, ValueError) as error:
        print(f"rsnm_post: {error}", file=sys.stderr)
        return 1

    print(f"rsnm_cells = {margins.size}")
    print(f"rsnm_min_mv = {1e3 * margins.min():.2f}")
    print(f"rsnm_median_mv = {1e3 * np.median(margins):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
