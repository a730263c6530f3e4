#!/usr/bin/env python3
"""SPAD held high across the fall of CLEAR, then a low-range frame at 20 Mcps."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from countbench import channel  # noqa: E402
from countbench.frames import EDGE, count_at_we, rising_crossing  # noqa: E402
from countbench.levels import sample  # noqa: E402
from countbench.spice import Session, SpiceError, progress, signoff_environment  # noqa: E402
from countbench.trim import TrimError  # noqa: E402

CLEAR_START = 4.5e-6
BEFORE = 20e-9
AFTER = 40e-9
PERIOD = 50e-9
SUPPLIED = 170


class StraddleTrain:
    """One long SPAD pulse across CLEAR, then 10 ns pulses at a period, as one PWL source."""

    def __init__(self, start, end, first_rise, period, count):
        self.start, self.end_of_long = start, end
        self.rises = [first_rise + index * period for index in range(count)]
        self.first_rise, self.count = first_rise, count

    def source(self, name, positive, negative, vdd):
        points = [(0.0, 0.0), (self.start - EDGE / 2, 0.0), (self.start + EDGE / 2, vdd),
                  (self.end_of_long - EDGE / 2, vdd), (self.end_of_long + EDGE / 2, 0.0)]
        for rise in self.rises:
            points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (rise + channel.PULSE_WIDTH - EDGE / 2, vdd),
                       (rise + channel.PULSE_WIDTH + EDGE / 2, 0.0)]
        return ["%s %s %s pwl(%s)" % (name, positive, negative, " ".join("%.12g %g" % point for point in points))]

    def end(self):
        return self.rises[-1] + channel.PULSE_WIDTH + EDGE


def main():
    environment = signoff_environment("clear_straddle")
    if environment is None:
        return 2
    header, cells, workdir = environment["header"], environment["cells"], environment["workdir"]
    corner, vdd, temperature = environment["corner"], environment["vdd"], environment["temperature"]

    clear_fall = CLEAR_START + channel.CLEAR_WIDTH + channel.CLEAR_EDGE / 2
    train = StraddleTrain(CLEAR_START - BEFORE, clear_fall + AFTER, clear_fall + AFTER + 15e-9, PERIOD, SUPPLIED)
    with open(os.path.join(workdir, "ngspice.log"), "w") as log:
        session = Session(log=log)
        try:
            progress("clear_straddle at %s, %.2f V, %g C: trim at 1.8 V and 27 C" % (corner, vdd, temperature))
            bias, _ = channel.trim(session, header, cells)
            print("ibias_trim_ua = %.6g" % (bias * 1e6))
            lines = channel.netlist(header, cells, vdd, bias, 0, 0.5625, [train], [CLEAR_START], "SPAD across CLEAR's fall")
            waves = channel.Run(session, vdd, temperature, lines, train.end() + 50e-9, we=True).waveforms()
        except (SpiceError, TrimError, ValueError) as failure:
            progress("clear_straddle: %s" % failure)
            return 1

    time = waves["time"]
    we = rising_crossing(time, waves["v(we)"], vdd / 2, after=clear_fall)
    count, reason = count_at_we(train.rises, we)
    # the hold level after the long pulse, in steps of the first pulses that follow
    levels = sample(time, waves["v(hold1)"], [CLEAR_START - 30e-9, train.rises[0] - 2e-9, train.rises[1] - 2e-9])
    partial = (levels[1] - levels[0]) / (levels[2] - levels[1]) if levels[2] > levels[1] else math.nan
    progress("clear_straddle: %s pulses of 10 ns to WE %s, partial step %.3f" % (count, reason, partial))
    print("pulses_after_straddle = %s" % ("nan" if math.isnan(count) else "%d" % count))
    print("partial_step_steps = %.4g" % partial)
    return 0


if __name__ == "__main__":
    sys.exit(main())
