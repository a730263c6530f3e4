#!/usr/bin/env python3
"""Stage two's cycle: trim, then the steered pulses from CLEAR to WE."""

import math
import os
import resource
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from countbench import channel  # noqa: E402
from countbench.frames import Frame, supplied_pulses  # noqa: E402
from countbench.spice import Session, SpiceError, progress, signoff_environment  # noqa: E402
from countbench.trim import TrimError  # noqa: E402

PERIOD = 50e-9
NOMINAL = 144

# Bias and stage one stay schematic here, as stage two's fixture. The sign-off netlist holds only
# the drawn stage two, flat, so stage one's children come from the configuration's own cell files.
FIXTURE = ["cells/bias.spice", "cells/stage1.spice"] + [
    "cells/%s.spice" % name for name in ("comparator", "current_switch", "range_select", "steer_driver", "reset_driver")]


def steered_pulses(rises, times, done, level, after, we_time):
    """Return the pulses that rose after 'after' and no later than WE while Done stood above level,
    with a reason when there is no count.

    Done is taken at each pulse's rise: the Done latch closes as SPAD rises, so that value steers
    the whole pulse, and it lies within a run that stops at WE.
    """
    times = numpy.asarray(times, dtype=float)
    done = numpy.asarray(done, dtype=float)
    if times.ndim != 1 or times.size < 2 or times.size != done.size:
        raise ValueError("Done needs matching time and value arrays of two or more points")
    if not (numpy.all(numpy.isfinite(times)) and numpy.all(numpy.isfinite(done))):
        raise ValueError("Done's waveform holds a value that is not a number")
    if numpy.any(numpy.diff(times) < 0):
        raise ValueError("Done's time points run backwards")
    if not rises:
        return math.nan, "no pulse was supplied"
    if list(rises) != sorted(rises):
        raise ValueError("the pulses' rises are out of order")
    if we_time is None or math.isnan(we_time):
        return math.nan, "no WE within the %d supplied pulses" % len(rises)
    counted = [rise for rise in rises if after < rise <= we_time]
    if not counted:
        return math.nan, "no pulse between the end of CLEAR and WE"
    if counted[0] < times[0] or counted[-1] > times[-1]:
        raise ValueError("pulses from %.4g to %.4g s lie outside Done's waveform" % (counted[0], counted[-1]))
    return int(numpy.count_nonzero(numpy.interp(counted, times, done) > level)), ""


def main():
    environment = signoff_environment("stage2_cycle")
    if environment is None:
        return 2
    header, cells, workdir = environment["header"], environment["cells"], environment["workdir"]
    corner, vdd, temperature = environment["corner"], environment["vdd"], environment["temperature"]
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    extra = [os.path.join(root, path) for path in FIXTURE]

    with open(os.path.join(workdir, "ngspice.log"), "w") as log:
        session = Session(log=log)
        try:
            progress("stage2_cycle at %s, %.2f V, %g C: trim at 1.8 V and 27 C" % (corner, vdd, temperature))
            bias, _ = channel.trim(session, header, cells, extra=extra)
            print("ibias_trim_ua = %.6g" % (bias * 1e6))

            # one low-range frame at 20 Mcps from the settled start, stopped at WE
            frame = Frame("cycle", PERIOD, supplied_pulses(NOMINAL))
            progress("stage2_cycle: %d pulses at %.0f Mcps, low range" % (frame.supplied, 1e-6 / PERIOD))
            bench = channel.Bench(session, header, cells, vdd, temperature, bias, 0, extra)
            waves = bench.alone(frame)
        except (SpiceError, TrimError, ValueError) as failure:
            progress("stage2_cycle: %s" % failure)
            return 1

    try:
        count, reason = steered_pulses(frame.rises(), waves["time"], waves["v(done1)"], vdd / 2, frame.window, frame.we_time)
    except ValueError as failure:
        progress("stage2_cycle: %s" % failure)
        return 1
    progress("stage2_cycle: %s steered pulses to WE %s" % (count, reason))
    print("pulses_to_we = %s" % ("nan" if math.isnan(frame.count) else "%d" % frame.count))
    print("steered_pulses_to_we = %s" % ("nan" if math.isnan(count) else "%d" % count))
    if reason:
        print("# steered_pulses_to_we: %s" % reason)
    usage = resource.getrusage(resource.RUSAGE_SELF)
    print("cpu_minutes = %.3g" % ((usage.ru_utime + usage.ru_stime) / 60))
    return 0


if __name__ == "__main__":
    sys.exit(main())
