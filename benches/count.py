#!/usr/bin/env python3
"""Count bench: trim IBIAS, then frames that each stop at WE."""

import argparse
import math
import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from countbench import channel  # noqa: E402
from countbench.frames import Frame, difference, supplied_pulses  # noqa: E402
from countbench.levels import largest_magnitude  # noqa: E402
from countbench.spice import Session, SpiceError, progress  # noqa: E402
from countbench.trim import TrimError  # noqa: E402

NOMINAL = {"low": 144, "high": 576}
THRESHOLDS = {"low": (0.2625, 0.2875), "high": (0.5625, 0.5875)}


def plan(range_name, corner, vdd):
    """Return the frames of a bench at a corner."""
    supplied = supplied_pulses(NOMINAL[range_name])
    if range_name == "low":
        frames = [
            Frame("A", 200e-9, supplied, "first"),
            Frame("B", 200e-9, supplied, "after_clear"),
            Frame("C", 50e-9, supplied, "settled"),
        ]
        if corner == "tt" and abs(vdd - 1.8) < 1e-6:
            frames.append(Frame("D", 25e-9, supplied, "settled"))
        return frames
    return [Frame("A", 200e-9, supplied, "first"), Frame("C", 50e-9, supplied, "after_clear")]


def print_figure(name, value, reason=""):
    if math.isnan(value):
        print("%s = nan" % name)
        if reason:
            print("# %s: %s" % (name, reason))
    else:
        print("%s = %.6g" % (name, value))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("range", choices=sorted(NOMINAL))
    arguments = parser.parse_args()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        cells = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ.get("SIGNOFF_DIR", ".")
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        progress("count: %s is not set; run this bench through signoff" % missing)
        return 2

    with open(os.path.join(workdir, "ngspice.log"), "w") as log:
        session = Session(log=log)
        try:
            progress("count %s at %s, %.2f V, %g C: trim at 1.8 V and 27 C" % (arguments.range, corner, vdd, temperature))
            bias, history = channel.trim(session, header, cells)
            print_figure("ibias_trim_ua", bias * 1e6)
            print_figure("trim_steps", len(history))

            frames = plan(arguments.range, corner, vdd)
            session.load(channel.netlist(header, cells, vdd, bias, 1 if arguments.range == "high" else 0, 0.5625, "count bench frames"))
            session.command("option temp=%g" % temperature)
            bench = channel.Channel(session, vdd)
            span = channel.FIRST_PULSE + sum(frame.supplied * frame.period + 1e-6 for frame in frames)
            bench.start(span)
            for frame in frames:
                bench.run_frame(frame)
            bench.finish()
            waves = bench.waveforms()
            for line in session.command("rusage traniter trantime"):
                progress(line.replace("stdout ", "ngspice: "))
        except (SpiceError, TrimError, ValueError) as failure:
            progress("count: %s" % failure)
            return 1

    starts = [frame.first_rise for frame in frames[1:]] + [None]
    for frame, next_start in zip(frames, starts):
        channel.measure_frame(frame, waves, vdd, next_start)
        progress("frame %s: count %s %s" % (frame.name, frame.count, frame.reason))
    named = {frame.name: frame for frame in frames}
    first = named["A"]
    print_figure("total_count_%s" % arguments.range, first.count, first.reason)
    if arguments.range == "low":
        print_figure("repeat_error", difference(named["B"].count, first.count), named["B"].reason or first.reason)
        print_figure("rate_error_20mcps", difference(named["C"].count, first.count), named["C"].reason or first.reason)
        if "D" in named:
            print_figure("lost_count_40mcps", largest_magnitude([difference(named["D"].count, first.count)]), named["D"].reason)
    else:
        print_figure("rate_error_high_20mcps", difference(named["C"].count, first.count), named["C"].reason or first.reason)

    if not math.isnan(first.count):
        try:
            margins = channel.stage_margins(first, waves, THRESHOLDS[arguments.range])
        except ValueError as failure:
            progress("count: no margins: %s" % failure)
            return 1
        for stage, (trips, step, overdrive, margin) in margins.items():
            print_figure("%s_trips" % stage, trips)
            print_figure("%s_step_mv" % stage, step * 1e3)
            print_figure("%s_overdrive_steps" % stage, overdrive)
            print_figure("%s_margin_steps" % stage, margin)

    usage = resource.getrusage(resource.RUSAGE_SELF)
    print_figure("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60)
    return 0


if __name__ == "__main__":
    sys.exit(main())
