#!/usr/bin/env python3
"""Stage one's cycle: trim, then the SPAD pulses from CLEAR to the second Done."""

import math
import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from countbench import channel  # noqa: E402
from countbench.frames import Frame, pulses_to_rise  # noqa: E402
from countbench.spice import Session, SpiceError, progress, signoff_environment  # noqa: E402
from countbench.trim import TrimError  # noqa: E402

PERIOD = 50e-9
SUPPLIED = 30

# bias and stage two stay schematic here, as stage one's fixture and load, with stage two's own
# children, since the sign-off netlist holds only stage one's extraction
FIXTURE = ["cells/%s.spice" % name for name in ("bias", "stage2", "comparator", "current_switch", "range_select", "steer_driver",
                                                 "reset_driver")]


def main():
    environment = signoff_environment("stage1_cycle")
    if environment is None:
        return 2
    header, cells, workdir = environment["header"], environment["cells"], environment["workdir"]
    corner, vdd, temperature = environment["corner"], environment["vdd"], environment["temperature"]
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    extra = [os.path.join(root, path) for path in FIXTURE]

    with open(os.path.join(workdir, "ngspice.log"), "w") as log:
        session = Session(log=log)
        try:
            progress("stage1_cycle at %s, %.2f V, %g C: trim at 1.8 V and 27 C" % (corner, vdd, temperature))
            bias, _ = channel.trim(session, header, cells, extra=extra)
            print("ibias_trim_ua = %.6g" % (bias * 1e6))

            # one low-range frame at 20 Mcps from the settled start
            frame = Frame("cycle", PERIOD, SUPPLIED, first_rise=channel.FIRST_PULSE)
            train = channel.Train(frame.first_rise, PERIOD, SUPPLIED)
            lines = channel.netlist(header, cells, vdd, bias, 0, 0.5625, [train], [], "stage one cycle", extra)
            waves = channel.Run(session, vdd, temperature, lines, train.end() + 50e-9).waveforms()
            frame.we_time = math.inf
            channel.check_pulses(frame, waves, vdd)
        except (SpiceError, TrimError, ValueError) as failure:
            progress("stage1_cycle: %s" % failure)
            return 1

    count, reason = pulses_to_rise(frame.rises(), waves["time"], waves["v(done1)"], vdd / 2, frame.first_rise - PERIOD / 2, 2)
    progress("stage1_cycle: %s pulses to the second Done %s" % (count, reason))
    print("pulses_to_second_done = %s" % ("nan" if math.isnan(count) else "%d" % count))
    if reason:
        print("# pulses_to_second_done: %s" % reason)
    usage = resource.getrusage(resource.RUSAGE_SELF)
    print("cpu_minutes = %.3g" % ((usage.ru_utime + usage.ru_stime) / 60))
    return 0


if __name__ == "__main__":
    sys.exit(main())
