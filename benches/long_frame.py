#!/usr/bin/env python3
"""Long low-range frames on the extracted channel."""

import argparse
import math
import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from countbench import channel  # noqa: E402
from countbench.arrivals import RandomTrain  # noqa: E402
from countbench.frames import EDGE, PULSE_WIDTH, Frame, supplied_pulses  # noqa: E402
from countbench.levels import sample, worst_change  # noqa: E402
from countbench.spice import Session, SpiceError, progress, signoff_environment  # noqa: E402
from countbench.trim import TrimError  # noqa: E402

NOMINAL = 144
STEP = 0.025
GMIN = " gmin=1e-15"
# Between pulses the solver may take 2 us steps; the check below bounds what that moves.
LONG_STEP = 2e-6
LEVEL_BEFORE = 2e-9
DECISION_SPAN = 300e-9
LEAD_SPAN = 100e-9

# short check: 30 pulses at 20 us, long enough for the leakage to move the held levels
CHECK_PULSES = 30
CHECK_PERIOD = 20e-6
DRIFT_FROM = 2e-6
# (name, options, largest time step, name of the run it is compared with)
CHECK_RUNS = [
    ("reference", channel.OPTIONS + GMIN, channel.MAX_STEP, None),
    ("long_step", channel.OPTIONS + GMIN, LONG_STEP, "reference"),
    ("abstol_1e_12", channel.OPTIONS.replace("abstol=1e-10", "abstol=1e-12") + GMIN, LONG_STEP, "long_step"),
    ("gmin_1e_16", channel.OPTIONS + " gmin=1e-16", LONG_STEP, "long_step"),
    ("gmin_default", channel.OPTIONS, LONG_STEP, "long_step"),
]
LONG_OPTIONS = channel.OPTIONS + GMIN


class HeldTrain(RandomTrain):
    """SPAD pulses as one PWL source, with a flat point every count-bench step through the
    decision span after each pulse and through a lead-in before it.

    PWL corners are breakpoints, so the solver keeps the count benches' step while the comparators
    decide and the latches set. With the long step there, one run set WE in a single 1 ns step
    with stage two's comparator still low. Another, at 350 us a pulse, set it at the rise of the
    last pulse after a 2 us step, so each pulse is now approached at that step as well.
    """

    def source(self, name, positive, negative, vdd):
        points = [(0.0, 0.0)]
        for index, rise in enumerate(self.rises):
            start = rise - EDGE / 2
            end = start + PULSE_WIDTH + EDGE
            lead = [start - step * channel.MAX_STEP for step in range(int(LEAD_SPAN / channel.MAX_STEP), 0, -1)]
            points += [(time, 0.0) for time in lead if time > points[-1][0] + channel.MAX_STEP / 2]
            points += [(start, 0.0), (start + EDGE, vdd), (start + PULSE_WIDTH, vdd), (end, 0.0)]
            following = self.rises[index + 1] - EDGE / 2 if index + 1 < len(self.rises) else math.inf
            flat = [end + step * channel.MAX_STEP for step in range(1, int(DECISION_SPAN / channel.MAX_STEP) + 1)]
            points += [(time, 0.0) for time in flat if time < following - channel.MAX_STEP]
        return ["%s %s %s pwl(%s)" % (name, positive, negative, " ".join("%.12g %g" % point for point in points))]


def periodic_rises(period, pulses):
    return [channel.FIRST_PULSE + index * period for index in range(pulses)]


def largest(values):
    """Return the value of the largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def with_options(lines, options):
    """Return the bench's lines with the count benches' options line replaced."""
    found = [index for index, line in enumerate(lines) if line == channel.OPTIONS]
    if len(found) != 1:
        raise SpiceError("the channel netlist holds %d options lines, not one" % len(found))
    return lines[:found[0]] + [options] + lines[found[0] + 1:]


def transient(session, lines, temperature, stop, max_step, vdd, we):
    """Run one transient and return its waveforms, paused at WE where asked."""
    session.command("destroy all")
    if session.loaded:
        session.command("remcirc")
    session.load(lines)
    session.command("option temp=%g" % temperature)
    session.command("save time %s" % " ".join(channel.SAVED))
    session.command("delete all")
    if we:
        session.command("stop when v(we) > %g" % (vdd / 2))
    session.command("tran 0.1n %.12g 0 %g" % (stop, max_step))
    return {name: session.vector(name) for name in ("time",) + channel.SAVED}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def check(session, header, cells, vdd, temperature, bias):
    """Run the short frame under each setting and print the largest change of the held levels."""
    rises = periodic_rises(CHECK_PERIOD, CHECK_PULSES)
    train = HeldTrain(rises)
    at = [rise - LEVEL_BEFORE for rise in rises[1:]] + [train.end() + CHECK_PERIOD - LEVEL_BEFORE]
    stop = at[-1] + LEVEL_BEFORE
    levels = {}
    for name, options, max_step, against in CHECK_RUNS:
        lines = with_options(channel.netlist(header, cells, vdd, bias, 0, 0.5625, [train], [], "long frame check %s" % name), options)
        start = cpu_seconds()
        waves = transient(session, lines, temperature, stop, max_step, vdd, we=False)
        seconds = cpu_seconds() - start
        frame = Frame(name, CHECK_PERIOD, CHECK_PULSES, first_rise=channel.FIRST_PULSE)
        channel.check_pulses(frame, waves, vdd)
        levels[name] = [sample(waves["time"], waves[node], at) for node in ("v(hold1)", "v(hold2)")]

        # drift of each stage over the gaps, from DRIFT_FROM after each rise to just before the next, up positive
        settled = [sample(waves["time"], waves[node], [rise + DRIFT_FROM for rise in rises]) for node in ("v(hold1)", "v(hold2)")]
        drifts = [largest(b - a for a, b in zip(stage_settled, stage_before)) for stage_settled, stage_before in zip(settled, levels[name])]
        print("%s_cpu_s = %.4g" % (name, seconds))
        print("%s_points = %d" % (name, len(waves["time"])))
        print("%s_stage1_drift_max_mv = %.4g" % (name, drifts[0] * 1e3))
        print("%s_stage2_drift_max_mv = %.4g" % (name, drifts[1] * 1e3))
        message = "%s: %.1f CPU-s, %d points, largest drift over a gap %.4f and %.4f mV" % (name, seconds, len(waves["time"]),
                                                                                          drifts[0] * 1e3, drifts[1] * 1e3)
        if against is not None:
            changes = [worst_change(a, b, STEP) for a, b in zip(levels[against], levels[name])]
            print("%s_stage1_steps = %.4g" % (name, changes[0]))
            print("%s_stage2_steps = %.4g" % (name, changes[1]))
            message += ", against %s %.4f and %.4f step" % (against, changes[0], changes[1])
        progress(message)


def frame(session, header, cells, vdd, temperature, bias, period):
    """Run one low-range frame of periodic pulses as a PWL train, stopped at WE, and print its count."""
    supplied = supplied_pulses(NOMINAL)
    rises = periodic_rises(period, supplied)
    train = HeldTrain(rises)
    lines = with_options(channel.netlist(header, cells, vdd, bias, 0, 0.5625, [train], [], "long frame at %.6g us" % (period * 1e6)),
                         LONG_OPTIONS)
    progress("frame: %d pulses at %.6g us, up to %.4g ms, largest step %g s" % (supplied, period * 1e6, train.end() * 1e3, LONG_STEP))
    start = cpu_seconds()
    waves = transient(session, lines, temperature, train.end() + 2e-6, LONG_STEP, vdd, we=True)
    measured = Frame("long", period, supplied, first_rise=channel.FIRST_PULSE, window=channel.FIRST_PULSE - 50e-9)
    channel.measure_frame(measured, waves, vdd)
    progress("frame: count %s %s, %d points, %.1f CPU-s" % (measured.count, measured.reason, len(waves["time"]), cpu_seconds() - start))
    print("period_us = %.6g" % (period * 1e6))
    print("points = %d" % len(waves["time"]))
    if math.isnan(measured.count):
        print("count = nan")
        print("count_error = nan")
        print("# count: %s" % measured.reason)
        return
    print("count = %d" % measured.count)
    print("count_error = %d" % (measured.count - NOMINAL))
    print("frame_ms = %.6g" % ((measured.we_time - channel.FIRST_PULSE) * 1e3))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("check", "frame"))
    parser.add_argument("--period", type=float, help="frame: the pulse period in s")
    parser.add_argument("--corner", help="frame: the only corner at which it runs")
    arguments = parser.parse_args()
    if arguments.mode == "frame" and (arguments.period is None or not arguments.period > 0 or arguments.corner is None):
        parser.error("frame needs a positive --period and a --corner")
    environment = signoff_environment("long_frame")
    if environment is None:
        return 2
    header, cells, workdir = environment["header"], environment["cells"], environment["workdir"]
    corner, vdd, temperature = environment["corner"], environment["vdd"], environment["temperature"]
    if arguments.mode == "frame" and corner != arguments.corner:
        progress("long_frame: this frame runs at %s only, not at %s" % (arguments.corner, corner))
        print("frames = 0")
        return 0

    with open(os.path.join(workdir, "ngspice.log"), "w") as log:
        session = Session(log=log)
        try:
            progress("long_frame %s at %s, %.2f V, %g C: trim at 1.8 V and 27 C" % (arguments.mode, corner, vdd, temperature))
            bias, _ = channel.trim(session, header, cells)
            print("ibias_trim_ua = %.6g" % (bias * 1e6))
            if arguments.mode == "check":
                check(session, header, cells, vdd, temperature, bias)
            else:
                frame(session, header, cells, vdd, temperature, bias, arguments.period)
                print("frames = 1")
        except (SpiceError, TrimError, ValueError) as failure:
            progress("long_frame: %s" % failure)
            return 1
    print("cpu_minutes = %.3g" % (cpu_seconds() / 60))
    return 0


if __name__ == "__main__":
    sys.exit(main())
