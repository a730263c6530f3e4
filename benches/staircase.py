#!/usr/bin/env python3
"""Staircase bench for the datasheet."""

import math
import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from countbench import channel  # noqa: E402
from countbench.figuredata import STAIRCASE_COLUMNS, write_columns  # noqa: E402
from countbench.frames import Frame, supplied_pulses  # noqa: E402
from countbench.spice import Session, SpiceError, progress, signoff_environment  # noqa: E402
from countbench.trim import TrimError  # noqa: E402

NOMINAL = 144
PERIOD = 200e-9


def main():
    environment = signoff_environment("staircase")
    if environment is None:
        return 2
    header, cells, workdir = environment["header"], environment["cells"], environment["workdir"]
    corner, vdd, temperature = environment["corner"], environment["vdd"], environment["temperature"]

    with open(os.path.join(workdir, "ngspice.log"), "w") as log:
        session = Session(log=log)
        try:
            progress("staircase at %s, %.2f V, %g C: trim at 1.8 V and 27 C" % (corner, vdd, temperature))
            bias, _ = channel.trim(session, header, cells)
            print("ibias_trim_ua = %.6g" % (bias * 1e6))

            # one low-range frame from the settled start, stopped at WE
            bench = channel.Bench(session, header, cells, vdd, temperature, bias, 0)
            frame = Frame("A", PERIOD, supplied_pulses(NOMINAL))
            waves = bench.alone(frame)
        except (SpiceError, TrimError, ValueError) as failure:
            progress("staircase: %s" % failure)
            return 1

    # write the held voltages for the datasheet's figure
    path = os.path.join(workdir, "staircase.csv")
    columns = [waves["time"], waves["v(hold1)"], waves["v(hold2)"], waves["v(we)"]]
    write_columns(path, STAIRCASE_COLUMNS, columns)
    progress("staircase: %d points written to %s" % (len(waves["time"]), path))

    print("total_count_low = %s" % ("nan" if math.isnan(frame.count) else "%d" % frame.count))
    if frame.reason:
        print("# total_count_low: %s" % frame.reason)
    print("staircase_points = %d" % len(waves["time"]))
    usage = resource.getrusage(resource.RUSAGE_SELF)
    print("cpu_minutes = %.3g" % ((usage.ru_utime + usage.ru_stime) / 60))
    return 0


if __name__ == "__main__":
    sys.exit(main())
