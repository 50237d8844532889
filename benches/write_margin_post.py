"""Write margin of every cell from the curves that write_margin.sp wrote."""

import os
import sys

import numpy as np

from modest_key.snm import CurveFileError, cell_margins, read_curves, write_noise_margin


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        sweep, columns = read_curves(os.path.join(folder, "write_margin.dat"))
        margins = cell_margins(sweep, columns, margin=write_noise_margin)
    except (CurveFileError, ValueError) as error:
        print(f"write_margin_post: {error}", file=sys.stderr)
        return 1

    print(f"write_cells = {margins.size}")
    print(f"write_fail_cells = {int(np.count_nonzero(margins <= 0))}")
    print(f"write_margin_min_mv = {1e3 * margins.min():.2f}")
    print(f"write_margin_median_mv = {1e3 * np.median(margins):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
