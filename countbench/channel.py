"""Channel testbench: trim, then frames that stop at WE, in one ngspice session."""

import math
import os

from .frames import EDGE, PULSE_WIDTH, Frame, count_at_we, rising_crossing
from .levels import sample, step_levels, trip_margins
from .spice import SpiceError, progress
from .trim import secant

TOP = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cells", "counter.spice")
THRESHOLDS = {"vref1l": 0.2625, "vref1h": 0.5625, "vref2l": 0.2875, "vref2h": 0.5875}
TRIM_TARGET = 0.5625
TRIM_PULSES = 23
TRIM_PERIOD = 50e-9
SUPPLY_RAMP = 1e-6
BIAS_RAMP = (1.0e-6, 1.5e-6)
STARTUP_CLEAR = 4.0e-6
STARTUP_CLEAR_WIDTH = 100e-9
FIRST_PULSE = 4.5e-6
CLEAR_WIDTH = 10e-9
CLEAR_EDGE = 1e-9
CLEAR_AFTER_RISE = 60e-9
SETTLED_GAP = 200e-9
# Read each held level 20 ns after its pulse ends. Stage two's pulse comes through the STEER
# wire a few ns after stage one's, so 1 ns after the end stage two still lacked 1.3 mV at 1.62 V.
LEVEL_DELAY = 20e-9
MAX_STEP = 20e-9
SAVED = ("v(we)", "v(hold1)", "v(hold2)", "v(done1)", "v(xc.comp2)", "v(sp)")
# abstol 1e-10: at the default 1 pA, the macro's extraction could take about 55 Newton iterations a
# time point from power-up on, and a frame did not end within an hour; the count, steps and
# margins of count_low at tt moved by under 0.001 step with it
OPTIONS = ".options klu method=gear trtol=1 abstol=1e-10"


class Train:
    """Periodic SPAD pulses: first 50 % rise, period and count."""

    def __init__(self, first_rise, period, count):
        self.first_rise, self.period, self.count = first_rise, period, count

    def source(self, name, positive, negative, vdd):
        """Return two endless trains in series, the second one inverted and starting where the
        count ends, because ngspice's pulse count carries over from one circuit to the next."""
        delay = self.first_rise - EDGE / 2
        shape = "%g %g %g %.12g" % (EDGE, EDGE, PULSE_WIDTH - EDGE, self.period)
        middle = "%s_end" % positive
        return ["%s %s %s pulse(0 %g %.12g %s)" % (name, positive, middle, vdd, delay, shape),
                "%s_end %s %s pulse(0 %g %.12g %s)" % (name, middle, negative, -vdd, delay + self.count * self.period, shape)]

    def end(self):
        return self.first_rise + (self.count - 1) * self.period + PULSE_WIDTH + EDGE


def clear_source(starts, vdd):
    """Return the CLEAR PWL: CLEAR high from power-up until the bias has settled, then a 10 ns CLEAR
    (50 % points) at each start, so WE is low from the supply ramp on."""
    points = [(0.0, 0.0), (SUPPLY_RAMP, vdd), (STARTUP_CLEAR + STARTUP_CLEAR_WIDTH, vdd),
              (STARTUP_CLEAR + STARTUP_CLEAR_WIDTH + CLEAR_EDGE, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + CLEAR_EDGE, vdd), (start + CLEAR_WIDTH, vdd), (start + CLEAR_WIDTH + CLEAR_EDGE, 0.0)]
    return "Vclr clr_src 0 pwl(%s)" % " ".join("%.12g %g" % point for point in points)


def wiring(cells):
    """Return the counter's wiring to include, or none where the sign-off netlist holds the drawn
    counter itself."""
    with open(cells) as netlist_file:
        drawn = any(line.lower().startswith(".subckt counter ") for line in netlist_file)
    return [] if drawn else [TOP]


def netlist(header, cells, vdd, ibias, rng, vref1h, trains, clears, title, extra=(), thresholds=None, vref_ground=0.0):
    """Return the bench's lines: static sources through their source impedances around the counter.

    extra names more cell files, for blocks that the sign-off netlist does not hold, thresholds
    gives other levels to any of the four VREF pins (a level, or (time, level) points after
    power-up), and vref_ground puts the VREF sources' ground that many volts above the channel's
    VSS."""
    lines = [title, ".include %s" % header, ".include %s" % cells]
    lines += [".include %s" % path for path in list(extra) + wiring(cells)]
    lines += [
        OPTIONS,
        "Vdd vdd_src 0 pwl(0 0 %g %g)" % (SUPPLY_RAMP, vdd),
        "Rdd vdd_src vdd 1",
        "Ib ib 0 pwl(0 0 %g 0 %g %.9g)" % (BIAS_RAMP[0], BIAS_RAMP[1], ibias),
        "Rib ib 0 10meg",
        "Cib ib 0 0.5p",
        clear_source(clears, vdd),
        "Rclr clr_src clr 1k",
        "Vrng rng_src 0 pwl(0 0 %g %g)" % (SUPPLY_RAMP, vdd * rng),
        "Rrng rng_src rng 1k",
    ]

    # frames in series, each silent outside its own pulses
    node = "0"
    for index, train in enumerate(trains):
        lines += train.source("Vsp%d" % index, "sp%d" % index, node, vdd)
        node = "sp%d" % index
    lines.append("Rsp %s sp 200" % node if trains else "Rsp 0 sp 200")

    levels = dict(THRESHOLDS, vref1h=vref1h)
    levels.update(thresholds or {})
    # The sources' own ground is drawn only where it is moved, so every other bench keeps the
    # netlist whose time-step settings were checked.
    ground = "0"
    if vref_ground:
        ground = "refgnd"
        lines.append("Vrefgnd refgnd 0 %.9g" % vref_ground)
    for name in ("vref1l", "vref1h", "vref2l", "vref2h"):
        level = levels[name]
        points = [(0.0, 0.0)] + (list(level) if isinstance(level, (list, tuple)) else [(SUPPLY_RAMP, level)])
        lines += [
            "V%s %s_src %s pwl(%s)" % (name, name, ground, " ".join("%.12g %.9g" % point for point in points)),
            "R%s %s_src %s 5k" % (name, name, name),
            "C%s %s 0 1p" % (name, name),
        ]
    lines += [
        "XC vdd 0 ib sp clr rng vref1l vref1h vref2l vref2h we done1 hold1 hold2 counter",
        "Cwe we 0 20f",
        ".end",
    ]
    return lines


class Run:
    """One transient of the channel with static sources, paused at WE where asked.

    A paused transient is never resumed: ngspice 45 loses source breakpoints after a resume, and
    then steps over whole SPAD pulses.
    """

    def __init__(self, session, vdd, temperature, lines, stop, we=False):
        self.session, self.vdd = session, vdd
        session.command("destroy all")
        if session.loaded:
            session.command("remcirc")
        session.load(lines)
        session.command("option temp=%g" % temperature)
        session.command("save time %s" % " ".join(SAVED))
        session.command("delete all")
        if we:
            session.command("stop when v(we) > %g" % (vdd / 2))
        session.command("tran 0.1n %.12g 0 %g" % (stop, MAX_STEP))

    def waveforms(self):
        return {name: self.session.vector(name) for name in ("time",) + SAVED}


def measure_frame(frame, waves, vdd, window_end=None):
    """Fill in the frame's WE time and count; WE must follow stage two's comparator."""
    time, we = waves["time"], waves["v(we)"]
    frame.we_time = rising_crossing(time, we, vdd / 2, after=frame.window)
    if not math.isnan(frame.we_time) and window_end is not None and frame.we_time > window_end:
        frame.we_time = math.nan
    if not math.isnan(frame.we_time):
        comparator = rising_crossing(time, waves["v(xc.comp2)"], vdd / 2, after=frame.window)
        if math.isnan(comparator) or comparator > frame.we_time + 0.1e-9:
            level = sample(time, waves["v(xc.comp2)"], [frame.we_time])[0]
            raise SpiceError("frame %s: WE rose at %.4f us, before stage two's comparator (%.4f us, %.3f V at WE), so the run is not trusted"
                             % (frame.name, frame.we_time * 1e6, comparator * 1e6, level))
    frame.count, frame.reason = count_at_we(frame.rises(), frame.we_time)
    check_pulses(frame, waves, vdd)
    return frame


def check_pulses(frame, waves, vdd):
    """Fail when a supplied pulse up to WE did not reach the SPAD pin, as when the solver steps over it."""
    last = frame.we_time if not math.isnan(frame.we_time) else math.inf
    middles = [rise + PULSE_WIDTH / 2 for rise in frame.rises() if rise <= last]
    middles = [middle for middle in middles if middle <= waves["time"][-1]]
    levels = sample(waves["time"], waves["v(sp)"], middles) if middles else []
    missing = [index for index, level in enumerate(levels) if level < 0.8 * vdd]
    if missing:
        raise SpiceError("frame %s: pulse %d of %d never reached the SPAD pin" % (frame.name, missing[0] + 1, len(middles)))


def stage_margins(frame, waves, thresholds):
    """Return {stage: (trips, step, overdrive, margin)} from a frame's first stage-one cycle and its stage-two staircase."""
    time = waves["time"]
    # a frame that stops at WE may end before its last pulse's reading time
    ends = [min(rise + PULSE_WIDTH + LEVEL_DELAY, time[-1]) for rise in frame.rises() if rise <= frame.we_time]
    if len(ends) < 3:
        raise ValueError("frame %s has too few pulses before WE for margins" % frame.name)
    before = frame.first_rise - 2e-9
    hold1 = sample(time, waves["v(hold1)"], [before] + ends)
    hold2 = sample(time, waves["v(hold2)"], [before] + ends)
    stage1 = trip_margins(step_levels(hold1, 0.004), thresholds[0])
    stage2 = trip_margins(step_levels(hold2, 0.004), thresholds[1])
    return {"stage1": stage1, "stage2": stage2}


def trim(session, header, cells, report=progress, extra=()):
    """Return the IBIAS that centres stage one's 22nd and 23rd held levels on 562.5 mV, at 1.8 V and 27 C."""
    train = Train(FIRST_PULSE, TRIM_PERIOD, TRIM_PULSES)
    after = [FIRST_PULSE + index * TRIM_PERIOD - 2e-9 for index in (22, 23)]

    def measure(bias):
        lines = netlist(header, cells, 1.8, bias, 1, 1.8, [train], [], "count bench trim", extra)
        waves = Run(session, 1.8, 27, lines, after[-1] + 1e-9).waveforms()
        check_pulses(Frame("trim", TRIM_PERIOD, TRIM_PULSES, first_rise=FIRST_PULSE), waves, 1.8)
        if waves["v(done1)"][-1] > 0.9:
            raise SpiceError("Done rose during the trim, so stage one reset itself")
        return float(sample(waves["time"], waves["v(hold1)"], after).mean())

    return secant(measure, TRIM_TARGET, 5.0e-6, 5.2e-6, tolerance=20e-6, report=report)


class Bench:
    """Frames on a trimmed channel at the corner's supply and temperature."""

    def __init__(self, session, header, cells, vdd, temperature, bias, rng, extra=(), vref_ground=0.0):
        self.session, self.header, self.cells, self.extra = session, header, cells, extra
        self.vdd, self.temperature, self.bias, self.rng = vdd, temperature, bias, rng
        self.vref_ground = vref_ground

    def lines(self, trains, clears, title):
        return netlist(self.header, self.cells, self.vdd, self.bias, self.rng, 0.5625, trains, clears, title, self.extra,
                       vref_ground=self.vref_ground)

    def alone(self, frame):
        """Run one frame from a settled start and stop at its WE."""
        frame.first_rise = FIRST_PULSE
        frame.window = FIRST_PULSE - frame.period / 2
        train = Train(frame.first_rise, frame.period, frame.supplied)
        lines = self.lines([train], [], "frame %s" % frame.name)
        waves = Run(self.session, self.vdd, self.temperature, lines, train.end() + 50e-9, we=True).waveforms()
        measure_frame(frame, waves, self.vdd)
        progress("frame %s: %d pulses at %.0f Mcps, count %s %s" % (frame.name, frame.supplied, 1e-6 / frame.period, frame.count, frame.reason))
        return waves

    def pair(self, first, second, first_count):
        """Run the first frame with exactly first_count pulses, a 10 ns CLEAR right after its WE, and the second frame 2 ns after CLEAR falls."""
        first.first_rise = FIRST_PULSE
        first.window = FIRST_PULSE - first.period / 2
        first.supplied = first_count
        leading = Train(first.first_rise, first.period, first_count)
        clear = first.first_rise + (first_count - 1) * first.period + CLEAR_AFTER_RISE
        clear_fall = clear + CLEAR_WIDTH + CLEAR_EDGE / 2
        second.first_rise = clear_fall + 2e-9
        second.window = clear_fall
        trailing = Train(second.first_rise, second.period, second.supplied)
        lines = self.lines([leading, trailing], [clear], "frames %s and %s" % (first.name, second.name))
        waves = Run(self.session, self.vdd, self.temperature, lines, trailing.end() + 50e-9).waveforms()
        measure_frame(first, waves, self.vdd, window_end=clear)
        measure_frame(second, waves, self.vdd)
        for frame in (first, second):
            progress("frame %s: count %s %s" % (frame.name, frame.count, frame.reason))
        return waves
