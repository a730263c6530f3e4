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
from countbench.levels import largest_magnitude, step_difference  # noqa: E402
from countbench.spice import Session, SpiceError, print_figure, progress, signoff_environment  # noqa: E402
from countbench.trim import TrimError  # noqa: E402

NOMINAL = {"low": 144, "high": 576}
THRESHOLDS = {"low": (0.2625, 0.2875), "high": (0.5625, 0.5875)}
# the high-range 20 Mcps frame runs where the comparators are slowest and at typical
RATED_HIGH = ("tt", "ss_cold")
NOMINAL_VDD = {"tt": 1.8, "ss_cold": 1.62}


def frames_after_clear(bench, supplied, nominal):
    """Run frame A with its pulses cut at WE and frame B 2 ns after the CLEAR that follows.

    Frame A's count is first taken as the nominal one. When its WE lands elsewhere, frame A is
    run alone to find its count, and the pair is run again.
    """
    count = nominal
    for attempt in range(2):
        first, second = Frame("A", 200e-9, supplied), Frame("B", 200e-9, supplied)
        waves = bench.pair(first, second, count)
        if first.count == count:
            return first, second, waves
        if attempt:
            break
        if math.isnan(first.count):
            alone = Frame("A", 200e-9, supplied)
            bench.alone(alone)
            if math.isnan(alone.count):
                return alone, second, waves
            count = int(alone.count)
        else:
            count = int(first.count)
        progress("frame A counted %s, not %d: running the pair again" % (first.count, nominal))
    raise ValueError("frame A counted %s when cut at %d pulses" % (first.count, count))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("range", choices=sorted(NOMINAL))
    parser.add_argument("--rate", action="store_true", help="high range: only the 20 Mcps frame, where it is rated")
    arguments = parser.parse_args()
    environment = signoff_environment("count")
    if environment is None:
        return 2
    header, cells, workdir = environment["header"], environment["cells"], environment["workdir"]
    corner, vdd, temperature = environment["corner"], environment["vdd"], environment["temperature"]

    nominal = NOMINAL[arguments.range]
    supplied = supplied_pulses(nominal)
    rate_corner = corner in RATED_HIGH and abs(vdd - NOMINAL_VDD.get(corner, 0.0)) < 1e-6
    if arguments.rate and not rate_corner:
        progress("count: no 20 Mcps high-range frame at %s, %.2f V; no row asks for one here" % (corner, vdd))
        print("rate_frames = 0")
        return 0
    with open(os.path.join(workdir, "ngspice.log"), "w") as log:
        session = Session(log=log)
        try:
            progress("count %s at %s, %.2f V, %g C: trim at 1.8 V and 27 C" % (arguments.range, corner, vdd, temperature))
            bias, history = channel.trim(session, header, cells)
            print_figure("ibias_trim_ua", bias * 1e6)
            print_figure("trim_steps", len(history))
            bench = channel.Bench(session, header, cells, vdd, temperature, bias, 1 if arguments.range == "high" else 0)

            if arguments.range == "low":
                first, second, waves = frames_after_clear(bench, supplied, nominal)
                rated = [Frame("C", 50e-9, supplied)]
                if corner == "tt" and abs(vdd - 1.8) < 1e-6:
                    rated.append(Frame("D", 25e-9, supplied))
            elif arguments.rate:
                first = Frame("C", 50e-9, supplied)
                waves = bench.alone(first)
                second, rated = None, []
            else:
                first = Frame("A", 200e-9, supplied)
                waves = bench.alone(first)
                second, rated = None, []
            for frame in rated:
                bench.alone(frame)
            usage = session.command("rusage traniter")
        except (SpiceError, TrimError, ValueError) as failure:
            progress("count: %s" % failure)
            return 1
    for line in usage:
        progress(line.replace("stdout ", "ngspice: "))

    named = {frame.name: frame for frame in [first, second] + rated if frame is not None}
    if arguments.rate:
        print_figure("rate_frames", 1)
        print_figure("total_count_high_20mcps", first.count, first.reason)
    else:
        print_figure("total_count_%s" % arguments.range, first.count, first.reason)
    if arguments.range == "low":
        print_figure("repeat_error", difference(named["B"].count, first.count), named["B"].reason or first.reason)
        print_figure("rate_error_20mcps", difference(named["C"].count, first.count), named["C"].reason or first.reason)
        if "D" in named:
            print_figure("lost_count_40mcps", largest_magnitude([difference(named["D"].count, first.count)]), named["D"].reason)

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
        print_figure("step_difference_pct", step_difference(margins["stage1"][1], margins["stage2"][1]))

    usage = resource.getrusage(resource.RUSAGE_SELF)
    print_figure("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60)
    return 0


if __name__ == "__main__":
    sys.exit(main())
