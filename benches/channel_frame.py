#!/usr/bin/env python3
"""Channel frame: trim, then the SPAD pulses from CLEAR to WE at 20 Mcps on the drawn macro."""

import math
import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from countbench import channel  # noqa: E402
from countbench.frames import Frame, supplied_pulses  # noqa: E402
from countbench.spice import Session, SpiceError, progress, signoff_environment  # noqa: E402
from countbench.trim import TrimError  # noqa: E402

NOMINAL = 144
PERIOD = 50e-9


def main():
    environment = signoff_environment("channel_frame")
    if environment is None:
        return 2
    header, cells, workdir = environment["header"], environment["cells"], environment["workdir"]
    corner, vdd, temperature = environment["corner"], environment["vdd"], environment["temperature"]
    if channel.wiring(cells):
        progress("channel_frame: the sign-off netlist holds no drawn counter, so this is not the macro")
        return 1

    with open(os.path.join(workdir, "ngspice.log"), "w") as log:
        session = Session(log=log)
        try:
            progress("channel_frame at %s, %.2f V, %g C: trim at 1.8 V and 27 C" % (corner, vdd, temperature))
            bias, _ = channel.trim(session, header, cells)
            print("ibias_trim_ua = %.6g" % (bias * 1e6))

            # one low-range frame at 20 Mcps from the settled start, stopped at WE
            frame = Frame("C", PERIOD, supplied_pulses(NOMINAL))
            channel.Bench(session, header, cells, vdd, temperature, bias, 0).alone(frame)
        except (SpiceError, TrimError, ValueError) as failure:
            progress("channel_frame: %s" % failure)
            return 1

    print("total_count_low = %s" % ("nan" if math.isnan(frame.count) else "%d" % frame.count))
    if frame.reason:
        print("# total_count_low: %s" % frame.reason)
    usage = resource.getrusage(resource.RUSAGE_SELF)
    print("cpu_minutes = %.3g" % ((usage.ru_utime + usage.ru_stime) / 60))
    return 0


if __name__ == "__main__":
    sys.exit(main())
