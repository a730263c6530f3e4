#!/usr/bin/env python3
"""Threshold step: WE from a lowered VREF2L with no pulse, and counts at lowered thresholds."""

import math
import os
import resource
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from countbench import channel  # noqa: E402
from countbench.frames import Frame, rising_crossing, supplied_pulses  # noqa: E402
from countbench.levels import sample  # noqa: E402
from countbench.spice import Session, SpiceError, print_figure, progress, signoff_environment  # noqa: E402
from countbench.trim import TrimError  # noqa: E402

# The trim sets stage one's 22.5-step level to 562.5 mV at 1.8 V and 27 C, so a step is 25 mV
# of the trimmed channel, as in the count benches.
STEP = 0.025
HELD_STEPS = 6
PARKED_STEPS = 11.5
BELOW_V0 = -0.05
VREF_EDGE = 1e-9

# fill of stage two, every pulse steered
STEER_ALL = (4.3e-6, 4.35e-6)
FILL_START = 4.5e-6
FILL_PERIOD = 50e-9
BEFORE_FILL = 4.45e-6
AFTER_FILL = 4.95e-6

# threshold steps with no pulse
HOLD_STEP = 5.0e-6
HOLD_FOR = 2.0e-6
RESTORE = 7.0e-6
TRIP_STEP = 7.5e-6

# frames after a CLEAR, thresholds as (n1 - 0.5, n2 - 0.5) steps, counting (n1 + 1) x n2
FRAMES = (("lowered", 4.5, 5.5), ("bottom", 0.5, 1.5))
FIRST_THRESHOLDS = 7.8e-6
FIRST_CLEAR = 8.0e-6
FRAME_PERIOD = 200e-9
SETTLE = 100e-9

# reltol 1e-4: at the default 1e-3, stage one's internal-clear latch flipped in the first step
# after a quiet 2 ns at ff_hot, with stage two's comparator still high after a CLEAR, and WE rose.
RELTOL = 1e-4
SAVED = ("v(we)", "v(hold1)", "v(hold2)", "v(done1)", "v(xc.comp2)", "v(sp)", "v(xc.xs2_vref)")


def windowed(times, values, start, end):
    """Return the waveform as arrays, failing when it is garbled or the window leaves its span."""
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if times.size < 2 or times.size != values.size:
        raise ValueError("waveform needs matching time and value arrays of two or more points")
    if not times[0] <= start < end <= times[-1]:
        raise ValueError("window %.4g to %.4g s lies outside the simulated span" % (start, end))
    return times, values


def rise_delay(times, values, level, start, end):
    """Return the time from start until values first rise through level before end, with a reason
    when they do not or were already above it at start."""
    times, values = windowed(times, values, start, end)
    if sample(times, values, [start])[0] >= level:
        return math.nan, "the signal was already above %.3g V at the step" % level
    crossing = rising_crossing(times, values, level, after=start)
    if math.isnan(crossing) or crossing > end:
        return math.nan, "the signal did not rise through %.3g V within %.0f ns of the step" % (level, (end - start) * 1e9)
    return crossing - start, ""


def highest(times, values, start, end):
    """Return the highest value from start to end, the ends sampled as well."""
    times, values = windowed(times, values, start, end)
    inside = values[(times > start) & (times < end)]
    ends = sample(times, values, [start, end])
    return float(max(ends.max(), inside.max() if inside.size else -math.inf))


def count_of(first, second):
    """Return the count that thresholds of first and second steps give, (n1 + 1) x n2."""
    n1, n2 = math.ceil(first), math.ceil(second)
    return (n1 + 1) * n2


def schedule():
    """Return the VREF1L and VREF2L points, the CLEAR starts and the frames with their first rises."""
    vref1 = [(1e-6, 10.5 * STEP), (STEER_ALL[0], 10.5 * STEP), (STEER_ALL[1], BELOW_V0)]
    vref2 = [(1e-6, PARKED_STEPS * STEP)]
    for at, steps in ((HOLD_STEP, HELD_STEPS + 0.5), (RESTORE, PARKED_STEPS), (TRIP_STEP, HELD_STEPS - 0.5)):
        vref2 += [(at, vref2[-1][1]), (at + VREF_EDGE, steps * STEP)]

    clears, frames = [], []
    set_at, clear = FIRST_THRESHOLDS, FIRST_CLEAR
    for name, first, second in FRAMES:
        expected = count_of(first, second)
        vref1 += [(set_at, vref1[-1][1]), (set_at + VREF_EDGE, first * STEP)]
        vref2 += [(set_at, vref2[-1][1]), (set_at + VREF_EDGE, second * STEP)]
        clears.append(clear)
        frame = Frame(name, FRAME_PERIOD, supplied_pulses(expected))
        frame.window = clear + channel.CLEAR_WIDTH + channel.CLEAR_EDGE / 2
        frame.first_rise = clear + 2 * SETTLE
        frames.append((frame, expected))
        set_at = frame.rises()[-1] + SETTLE
        clear = set_at + SETTLE
    return vref1, vref2, clears, frames


def run(session, header, cells, vdd, temperature, bias):
    """Run the whole sequence in one transient and return its waveforms and frames."""
    vref1, vref2, clears, frames = schedule()
    fill = channel.Train(FILL_START, FILL_PERIOD, HELD_STEPS)
    trains = [fill] + [channel.Train(frame.first_rise, frame.period, frame.supplied) for frame, _ in frames]
    lines = channel.netlist(header, cells, vdd, bias, 0, 0.5625, trains, clears, "threshold step",
                            thresholds={"vref1l": vref1, "vref2l": vref2})
    session.command("destroy all")
    if session.loaded:
        session.command("remcirc")
    session.load(lines)
    session.command("option temp=%g" % temperature)
    session.command("option reltol=%g" % RELTOL)
    session.command("save time %s" % " ".join(SAVED))
    session.command("tran 0.1n %.12g 0 %g" % (frames[-1][0].rises()[-1] + SETTLE, channel.MAX_STEP))
    waves = {name: session.vector(name) for name in ("time",) + SAVED}
    channel.check_pulses(Frame("fill", FILL_PERIOD, HELD_STEPS, first_rise=FILL_START), waves, vdd)
    return waves, frames, clears


def main():
    environment = signoff_environment("threshold_step")
    if environment is None:
        return 2
    header, cells, workdir = environment["header"], environment["cells"], environment["workdir"]
    corner, vdd, temperature = environment["corner"], environment["vdd"], environment["temperature"]
    if channel.wiring(cells):
        progress("threshold_step: the sign-off netlist holds no drawn counter, so this is not the macro")
        return 1

    with open(os.path.join(workdir, "ngspice.log"), "w") as log:
        session = Session(log=log)
        try:
            progress("threshold_step at %s, %.2f V, %g C: trim at 1.8 V and 27 C" % (corner, vdd, temperature))
            bias, _ = channel.trim(session, header, cells)
            print_figure("ibias_trim_ua", bias * 1e6)
            progress("threshold_step: fill stage two with %d steps, step VREF2L, then frames after CLEAR" % HELD_STEPS)
            waves, frames, clears = run(session, header, cells, vdd, temperature, bias)
            for (frame, _), end in zip(frames, clears[1:] + [None]):
                channel.measure_frame(frame, waves, vdd, window_end=end)
        except (SpiceError, TrimError, ValueError) as failure:
            progress("threshold_step: %s" % failure)
            return 1

    time, we, hold2 = waves["time"], waves["v(we)"], waves["v(hold2)"]
    vref = waves["v(xc.xs2_vref)"]
    reset_level, held = sample(time, hold2, [BEFORE_FILL, AFTER_FILL])
    print_figure("held_stage2_steps", held / STEP)
    print_figure("step_stage2_mv", (held - reset_level) / HELD_STEPS * 1e3)

    # held above k + 0.5 steps
    hold_start = HOLD_STEP + VREF_EDGE / 2
    print_figure("we_held_v", highest(time, we, hold_start, hold_start + HOLD_FOR))
    at = hold_start + HOLD_FOR - SETTLE
    print_figure("margin_held_mv", float(sample(time, vref, [at])[0] - sample(time, hold2, [at])[0]) * 1e3)
    progress("threshold_step: WE %s V at most over %.1f us with VREF2L at %.1f steps"
             % ("%.3f" % highest(time, we, hold_start, hold_start + HOLD_FOR), HOLD_FOR * 1e6, HELD_STEPS + 0.5))

    # lowered below the held level
    trip_start = TRIP_STEP + VREF_EDGE / 2
    delay, reason = rise_delay(time, we, vdd / 2, trip_start, FIRST_THRESHOLDS)
    print_figure("we_delay_ns", delay * 1e9, reason)
    delay, reason = rise_delay(time, waves["v(xc.comp2)"], vdd / 2, trip_start, FIRST_THRESHOLDS)
    print_figure("comparator_delay_ns", delay * 1e9, reason)
    at = trip_start + 4 * SETTLE
    print_figure("overdrive_mv", float(sample(time, hold2, [at])[0] - sample(time, vref, [at])[0]) * 1e3)

    # counts after CLEAR
    for frame, expected in frames:
        print_figure("count_%s" % frame.name, frame.count, frame.reason)
        progress("threshold_step: frame %s counted %s, (n1 + 1) x n2 = %d" % (frame.name, frame.count, expected))

    usage = resource.getrusage(resource.RUSAGE_SELF)
    print_figure("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60)
    return 0


if __name__ == "__main__":
    sys.exit(main())
