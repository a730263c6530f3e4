#!/usr/bin/env python3
"""VREF sources' ground off the channel's VSS: trim, then a 20 Mcps frame with the ground below and above."""

import argparse
import math
import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from countbench import channel  # noqa: E402
from countbench.frames import Frame, supplied_pulses  # noqa: E402
from countbench.spice import Session, SpiceError, progress, signoff_environment  # noqa: E402
from countbench.trim import TrimError  # noqa: E402

NOMINAL = {"low": 144, "high": 576}
OFFSET = 1.25e-3
PERIOD = 50e-9


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("range", choices=sorted(NOMINAL))
    arguments = parser.parse_args()
    environment = signoff_environment("vref_ground")
    if environment is None:
        return 2
    header, cells, workdir = environment["header"], environment["cells"], environment["workdir"]
    corner, vdd, temperature = environment["corner"], environment["vdd"], environment["temperature"]

    counts = {}
    with open(os.path.join(workdir, "ngspice.log"), "w") as log:
        session = Session(log=log)
        try:
            progress("vref_ground %s at %s, %.2f V, %g C: trim at 1.8 V and 27 C" % (arguments.range, corner, vdd, temperature))
            bias, _ = channel.trim(session, header, cells)
            print("ibias_trim_ua = %.6g" % (bias * 1e6))

            # one 20 Mcps frame with the sources' ground below VSS, one with it above
            for side, ground in (("below", -OFFSET), ("above", OFFSET)):
                bench = channel.Bench(session, header, cells, vdd, temperature, bias, 1 if arguments.range == "high" else 0,
                                      vref_ground=ground)
                frame = Frame(side, PERIOD, supplied_pulses(NOMINAL[arguments.range]))
                bench.alone(frame)
                counts[side] = frame
        except (SpiceError, TrimError, ValueError) as failure:
            progress("vref_ground: %s" % failure)
            return 1

    for side, frame in counts.items():
        name = "count_%s_ground_%s" % (arguments.range, side)
        print("%s = %s" % (name, "nan" if math.isnan(frame.count) else "%d" % frame.count))
        if frame.reason:
            print("# %s: %s" % (name, frame.reason))
    usage = resource.getrusage(resource.RUSAGE_SELF)
    print("cpu_minutes = %.3g" % ((usage.ru_utime + usage.ru_stime) / 60))
    return 0


if __name__ == "__main__":
    sys.exit(main())
