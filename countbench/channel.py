"""Channel testbench in one ngspice session: trim, then frames that stop at WE."""

import math
import os

from . import frames as frames_module
from .frames import EDGE, PULSE_WIDTH, Frame, count_at_we, rising_crossing, spad_pwl
from .levels import sample, step_levels, trip_margins
from .spice import SpiceError, progress

THRESHOLDS = {"vref1l": 0.2625, "vref1h": 0.5625, "vref2l": 0.2875, "vref2h": 0.5875}
TRIM_TARGET = 0.5625
TRIM_PULSES = 23
TRIM_PERIOD = 50e-9
SUPPLY_RAMP = 1e-6
BIAS_RAMP = (1.0e-6, 1.5e-6)
STARTUP_CLEAR = (4.0e-6, 100e-9)
FIRST_PULSE = 4.5e-6
CLEAR_WIDTH = 10e-9
CLEAR_EDGE = 1e-9
SETTLED_GAP = 200e-9
SAVED = ("v(we)", "v(hold1)", "v(hold2)", "v(done1)")
OPTIONS = ".options klu method=gear trtol=2"


def pwl_text(points):
    """Return PWL points as ngspice text."""
    return " ".join("%.6g %.6g" % (time, value) for time, value in points)


def clear_pwl(start, vdd):
    """Return a CLEAR of 10 ns at its 50 % points, with 1 ns edges, rising at start."""
    return [(0.0, 0.0), (start, 0.0), (start + CLEAR_EDGE, vdd), (start + CLEAR_WIDTH, vdd), (start + CLEAR_WIDTH + CLEAR_EDGE, 0.0)]


def netlist(header, cells, vdd, ibias, rng, vref1h, title):
    """Return the bench's lines: sources through their source impedances around the counter."""
    clear_start, clear_width = STARTUP_CLEAR
    lines = [
        title,
        ".include %s" % header,
        ".include %s" % cells,
        ".include %s" % os.path.abspath("cells/counter.spice"),
        OPTIONS,
        "Vdd vdd_src 0 pwl(0 0 %g %g)" % (SUPPLY_RAMP, vdd),
        "Rdd vdd_src vdd 1",
        "Ib ib 0 pwl(0 0 %g 0 %g %g)" % (BIAS_RAMP[0], BIAS_RAMP[1], ibias),
        "Rib ib 0 10meg",
        "Cib ib 0 0.5p",
        "Vclr clr_src 0 pwl(0 0 %g 0 %g %g %g %g %g 0)" % (clear_start, clear_start + CLEAR_EDGE, vdd, clear_start + clear_width, vdd, clear_start + clear_width + CLEAR_EDGE),
        "Rclr clr_src clr 1k",
        "Vrng rng_src 0 pwl(0 0 %g %g)" % (SUPPLY_RAMP, vdd * rng),
        "Rrng rng_src rng 1k",
        "Vsp sp_src 0 pwl(0 0 %g 0) r=0" % TRIM_PERIOD,
        "Rsp sp_src sp 200",
    ]
    levels = dict(THRESHOLDS, vref1h=vref1h)
    for name in ("vref1l", "vref1h", "vref2l", "vref2h"):
        lines += [
            "V%s %s_src 0 pwl(0 0 %g %g)" % (name, name, SUPPLY_RAMP, levels[name]),
            "R%s %s_src %s 5k" % (name, name, name),
            "C%s %s 0 1p" % (name, name),
        ]
    lines += [
        "XC vdd 0 ib sp clr rng vref1l vref1h vref2l vref2h we done1 hold1 hold2 counter",
        "Cwe we 0 20f",
        ".end",
    ]
    return lines


class Channel:
    """A loaded channel bench and the frames run on it."""

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.frames = []

    def alter_pwl(self, source, points):
        self.session.command("alter @%s[pwl] = [ %s ]" % (source, pwl_text(points)))

    def run_until(self, time=None, we=False):
        """Resume the transient until a time, or until WE rises, whichever comes first."""
        self.session.command("delete all")
        if we:
            self.session.command("stop when v(we) > %g" % (self.vdd / 2))
        if time is not None:
            self.session.command("stop when time > %.9g" % time)
        self.session.command("resume")
        return self.session.now()

    def we_high(self):
        return self.session.vector("v(we)")[-1] > self.vdd / 2

    def start(self, stop):
        """Start the transient and pause it before the first frame."""
        self.session.command("delete all")
        self.session.command("save time %s" % " ".join(SAVED))
        self.session.command("stop when time > %.9g" % (FIRST_PULSE - 12e-9))
        self.session.command("tran 0.1n %.9g 0 20n" % stop)
        return self.session.now()

    def run_frame(self, frame):
        """Run one frame from the present pause, and pause again after its last pulse."""
        now = self.session.now()
        if frame.start == "first":
            frame.first_rise = now + 12e-9
            frame.window = frame.first_rise - frame.period / 2
        else:
            clear_start = now + 1e-9
            self.alter_pwl("vclr", clear_pwl(clear_start, self.vdd))
            clear_fall = clear_start + CLEAR_WIDTH + CLEAR_EDGE / 2
            frame.window = clear_fall
            if frame.start == "after_clear":
                frame.first_rise = clear_fall + 2e-9
            else:
                frame.first_rise = clear_fall + SETTLED_GAP
                self.run_until(time=frame.first_rise - 12e-9)
        self.alter_pwl("vsp", spad_pwl(frame.first_rise, frame.period, self.vdd))
        clear_done = frame.first_rise - 1e-9 if frame.start == "after_clear" else None
        if clear_done is not None and clear_done > self.session.now():
            self.run_until(time=clear_done)
        if self.we_high():
            frame.notes.append("WE still high when the frame's first pulse was due")
        last_end = frame.first_rise + (frame.supplied - 1) * frame.period + PULSE_WIDTH + EDGE
        stopped = self.run_until(time=last_end + 1e-9, we=True)
        if self.we_high():
            index = math.floor((stopped - frame.first_rise) / frame.period)
            pulse_end = frame.first_rise + index * frame.period + PULSE_WIDTH + EDGE
            if stopped < pulse_end:
                self.run_until(time=pulse_end)
        self.alter_pwl("vsp", [(0.0, 0.0), (frame.period, 0.0)])
        self.frames.append(frame)
        progress("frame %s: %d pulses at %.0f Mcps from %.4f us, paused at %.4f us" % (
            frame.name, frame.supplied, 1e-6 / frame.period, frame.first_rise * 1e6, self.session.now() * 1e6))

    def finish(self, hold=200e-9):
        """Let the transient run out a little past the last pause."""
        self.run_until(time=self.session.now() + hold)

    def waveforms(self):
        return {name: self.session.vector(name) for name in ("time",) + SAVED}


def measure_frame(frame, waves, vdd, next_start):
    """Fill in the frame's WE time and count from the waveforms."""
    time, we = waves["time"], waves["v(we)"]
    frame.we_time = rising_crossing(time, we, vdd / 2, after=frame.window)
    if not math.isnan(frame.we_time) and next_start is not None and frame.we_time > next_start:
        frame.we_time = math.nan
    frame.count, frame.reason = count_at_we(frame.rises(), frame.we_time)
    return frame


def stage_margins(frame, waves, thresholds):
    """Return {stage: (trips, step, overdrive, margin)} from a frame's first stage-one cycle and last stage-two cycle."""
    time = waves["time"]
    ends = [rise + PULSE_WIDTH + 2 * EDGE for rise in frame.rises() if rise < frame.we_time]
    if len(ends) < 3:
        raise ValueError("frame %s has too few pulses before WE for margins" % frame.name)
    before = frame.first_rise - 2e-9
    hold1 = sample(time, waves["v(hold1)"], [before] + ends)
    hold2 = sample(time, waves["v(hold2)"], [before] + ends)
    stage1 = trip_margins(step_levels(hold1, 0.004), thresholds[0])
    stage2 = trip_margins(step_levels(hold2, 0.004), thresholds[1])
    return {"stage1": stage1, "stage2": stage2}


def trim(session, header, cells, report=progress):
    """Return the IBIAS that centres stage one's 22nd and 23rd held levels on 562.5 mV, at 1.8 V and 27 C."""
    from .trim import secant

    def measure(bias):
        session.command("alter @ib[pwl] = [ 0 0 %g 0 %g %g ]" % (BIAS_RAMP[0], BIAS_RAMP[1], bias))
        session.command("alter @vsp[pwl] = [ 0 0 %g 0 ]" % TRIM_PERIOD)
        session.command("destroy all")
        session.command("delete all")
        session.command("save time v(hold1) v(done1)")
        session.command("stop when time > %.9g" % (FIRST_PULSE - 12e-9))
        session.command("tran 0.1n %.9g 0 20n" % (FIRST_PULSE + TRIM_PULSES * TRIM_PERIOD - 1e-9))
        session.command("alter @vsp[pwl] = [ %s ]" % pwl_text(spad_pwl(FIRST_PULSE, TRIM_PERIOD, 1.8)))
        session.command("delete all")
        session.command("resume")
        time, hold, done = session.vector("time"), session.vector("v(hold1)"), session.vector("v(done1)")
        if done[-1] > 0.9:
            raise SpiceError("Done rose during the trim, so stage one reset itself")
        after = [FIRST_PULSE + index * TRIM_PERIOD - 2e-9 for index in (22, 23)]
        levels = sample(time, hold, after)
        return float(levels.mean())

    session.load(netlist(header, cells, 1.8, 5e-6, 1, 1.8, "count bench trim"))
    session.command("option temp=27")
    bias, history = secant(measure, TRIM_TARGET, 5.0e-6, 5.2e-6, tolerance=20e-6, report=report)
    return bias, history
