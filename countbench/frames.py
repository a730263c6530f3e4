"""SPAD frames and the count at write enable."""

import math
from dataclasses import dataclass, field

PULSE_WIDTH = 10e-9
EDGE = 0.5e-9


@dataclass
class Frame:
    """One frame of periodic SPAD pulses that stops at WE."""

    name: str
    period: float
    supplied: int
    start: str = "settled"
    first_rise: float = math.nan
    window: float = math.nan
    we_time: float = math.nan
    count: float = math.nan
    reason: str = ""
    notes: list = field(default_factory=list)

    def rises(self):
        """Return the 50 % rise times of every supplied pulse."""
        return [self.first_rise + index * self.period for index in range(self.supplied)]


def supplied_pulses(nominal, factor=1.15):
    """Return the pulses a frame supplies for a nominal count."""
    return math.ceil(nominal * factor - 1e-9)


def pulse_value(time, phase, period, high):
    """Return the SPAD train's value at a time, pulses starting at phase + k period."""
    offset = math.fmod(time - phase, period)
    if offset < 0:
        offset += period
    if offset < EDGE:
        return high * offset / EDGE
    if offset <= PULSE_WIDTH:
        return high
    if offset < PULSE_WIDTH + EDGE:
        return high * (1 - (offset - PULSE_WIDTH) / EDGE)
    return 0.0


def spad_pwl(first_rise, period, high):
    """Return one period of the SPAD PWL, repeated from time zero, so pulses rise (50 %) at first_rise + k period."""
    if period < PULSE_WIDTH + 2 * EDGE + 2e-9:
        raise ValueError("period %.3g s leaves less than 2 ns low between pulses" % period)
    phase = first_rise - EDGE / 2
    corners = {0.0, period}
    for offset in (0.0, EDGE, PULSE_WIDTH, PULSE_WIDTH + EDGE):
        corner = math.fmod(phase + offset, period)
        corners.add(corner + period if corner < 0 else corner)
    times = sorted(round(time, 15) for time in corners)
    return [(time, round(pulse_value(time, phase, period, high), 9)) for time in times]


def count_at_we(rises, we_time):
    """Return the count at WE, the pulses that rose no later than WE, with a reason when it has none."""
    if not rises:
        return math.nan, "no pulse was supplied"
    if we_time is None or math.isnan(we_time):
        return math.nan, "no WE within the %d supplied pulses" % len(rises)
    if we_time < rises[0]:
        return math.nan, "WE rose %.3g s before the first pulse" % (rises[0] - we_time)
    return sum(1 for rise in rises if rise <= we_time), ""


def rising_crossing(times, values, level, after=0.0):
    """Return the first time after 'after' at which values rise through level, or nan."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("waveform needs matching time and value arrays of two or more points")
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        low, high = values[index - 1], values[index]
        if low < level <= high:
            start = max(times[index - 1], after)
            fraction = (level - low) / (high - low)
            crossing = times[index - 1] + fraction * (times[index] - times[index - 1])
            return max(crossing, start)
    return math.nan


def difference(first, second):
    """Return first - second, or nan when either count is missing."""
    if math.isnan(first) or math.isnan(second):
        return math.nan
    return first - second


def rising_crossings(times, values, level, after=0.0):
    """Return every time after 'after' at which values rise through level."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("waveform needs matching time and value arrays of two or more points")
    crossings = []
    for index in range(1, len(times)):
        low, high = values[index - 1], values[index]
        if times[index] > after and low < level <= high:
            fraction = (level - low) / (high - low)
            crossings.append(max(times[index - 1] + fraction * (times[index] - times[index - 1]), after))
    return crossings


def pulses_to_rise(rises, times, values, level, after, which):
    """Return the pulses that rose no later than the which-th rise of a signal after 'after', with a reason when it has none."""
    if which < 1:
        raise ValueError("the rise to find is counted from 1")
    crossings = rising_crossings(times, values, level, after)
    if len(crossings) < which:
        return math.nan, "the signal rose %d times, not %d" % (len(crossings), which)
    return count_at_we(rises, crossings[which - 1])
