#!/usr/bin/env python3
"""Time-step settings against the count bench's own: CPU and held levels over 40 pulses at 20 Mcps."""

import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from countbench import channel  # noqa: E402
from countbench.levels import sample, worst_change  # noqa: E402
from countbench.spice import Session, SpiceError, progress  # noqa: E402

PULSES = 40
PERIOD = 50e-9
BIAS = 4.96e-6
STEP = 0.025
REFERENCE = ("reference", channel.OPTIONS, channel.MAX_STEP)
TRIALS = [
    ("max_step_50ns", channel.OPTIONS, 50e-9),
    ("reltol_3e-4", channel.OPTIONS + " reltol=3e-4", channel.MAX_STEP),
    ("reltol_2e-3", channel.OPTIONS + " reltol=2e-3", channel.MAX_STEP),
    ("reltol_5e-3", channel.OPTIONS + " reltol=5e-3", channel.MAX_STEP),
    ("trtol_2", channel.OPTIONS.replace("trtol=1", "trtol=2"), channel.MAX_STEP),
    ("trapezoidal", channel.OPTIONS.replace("method=gear", "method=trap"), channel.MAX_STEP),
    ("chgtol_1e-13", channel.OPTIONS + " chgtol=1e-13", channel.MAX_STEP),
    ("abstol_1e-9", channel.OPTIONS + " abstol=1e-9", channel.MAX_STEP),
]


def held_levels(session, header, cells, options, max_step):
    """Run the frame under the settings; return (CPU seconds, time points, held levels of both stages)."""
    channel.OPTIONS, channel.MAX_STEP = options, max_step
    train = channel.Train(channel.FIRST_PULSE, PERIOD, PULSES)
    lines = channel.netlist(header, cells, 1.8, BIAS, 0, 0.5625, [train], [], "step settings")
    start = resource.getrusage(resource.RUSAGE_SELF)
    waves = channel.Run(session, 1.8, 27, lines, train.end() + 20e-9).waveforms()
    end = resource.getrusage(resource.RUSAGE_SELF)
    # read each level 2 ns before the next pulse, after every edge has settled
    at = [channel.FIRST_PULSE + (index + 1) * PERIOD - 2e-9 for index in range(PULSES - 1)]
    levels = [sample(waves["time"], waves[name], at) for name in ("v(hold1)", "v(hold2)")]
    seconds = end.ru_utime - start.ru_utime + end.ru_stime - start.ru_stime
    return seconds, len(waves["time"]), levels


def main():
    try:
        header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ.get("SIGNOFF_DIR", ".")
    except KeyError as missing:
        progress("step_settings: %s is not set; run this bench through signoff" % missing)
        return 2
    with open(os.path.join(workdir, "ngspice.log"), "w") as log:
        session = Session(log=log)
        try:
            seconds, points, reference = held_levels(session, header, cells, *REFERENCE[1:])
            progress("reference %s, max step %g: %.1f s, %d points" % (REFERENCE[1], REFERENCE[2], seconds, points))
            print("reference_cpu_s = %.4g" % seconds)
            print("reference_points = %d" % points)
            for name, options, max_step in TRIALS:
                seconds, points, levels = held_levels(session, header, cells, options, max_step)
                changes = [worst_change(a, b, STEP) for a, b in zip(reference, levels)]
                progress("%s: %.1f s, %d points, worst change %.4f and %.4f step" % (name, seconds, points, *changes))
                print("%s_cpu_s = %.4g" % (name, seconds))
                print("%s_points = %d" % (name, points))
                print("%s_stage1_steps = %.4g" % (name, changes[0]))
                print("%s_stage2_steps = %.4g" % (name, changes[1]))
        except (SpiceError, ValueError) as failure:
            progress("step_settings: %s" % failure)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
