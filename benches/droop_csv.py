#!/usr/bin/env python3
"""Droop waveforms as CSV."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from countbench.figuredata import DROOP_COLUMNS, DROOP_VECTORS, FigureDataError, wrdata_columns, write_columns  # noqa: E402
from countbench.spice import progress  # noqa: E402


def main():
    workdir = os.environ.get("SIGNOFF_DIR")
    if not workdir:
        progress("droop_csv: SIGNOFF_DIR is not set; run this script as the droop bench's post")
        return 2

    # convert the held voltages to CSV
    try:
        columns = wrdata_columns(os.path.join(workdir, "droop_waves.txt"), DROOP_VECTORS)
        write_columns(os.path.join(workdir, "droop.csv"), DROOP_COLUMNS, columns)
    except (FigureDataError, OSError) as failure:
        progress("droop_csv: %s" % failure)
        return 1
    progress("droop_csv: %d points written to %s" % (len(columns[0]), os.path.join(workdir, "droop.csv")))
    print("droop_points = %d" % len(columns[0]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
