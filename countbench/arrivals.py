"""Random SPAD arrivals and the decision window."""

import math

import numpy

from .frames import EDGE, PULSE_WIDTH, rising_crossings
from .levels import sample

DEAD_TIME = 10e-9
LEAST_LOW = 2e-9


def arrivals(seed, rate, count, start, dead_time=DEAD_TIME, least_low=LEAST_LOW):
    """Return the 50 % rise times of count SPAD pulses from a Poisson train of the given mean rate.

    Photons arrive from start on with exponential gaps. The front end is non-paralysable: a photon
    within the dead time of the last pulse, its fall or the least low time that follows is lost.
    """
    if rate <= 0 or count < 1 or dead_time < PULSE_WIDTH:
        raise ValueError("need a positive rate, one pulse or more and a dead time of at least the pulse width")
    generator = numpy.random.default_rng(seed)
    rises = []
    time = start
    while len(rises) < count:
        time += generator.exponential(1.0 / rate)
        if not rises or time >= rises[-1] + dead_time + EDGE + least_low:
            rises.append(time)
    return rises


class RandomTrain:
    """SPAD pulses at given rise times, as one PWL source."""

    def __init__(self, rises):
        if any(later - earlier < PULSE_WIDTH + EDGE + LEAST_LOW for earlier, later in zip(rises, rises[1:])):
            raise ValueError("pulses closer than the pulse width and the least low time")
        self.rises = list(rises)
        self.first_rise, self.count = self.rises[0], len(self.rises)

    def source(self, name, positive, negative, vdd):
        points = [(0.0, 0.0)]
        for rise in self.rises:
            start = rise - EDGE / 2
            points += [(start, 0.0), (start + EDGE, vdd), (start + PULSE_WIDTH, vdd), (start + PULSE_WIDTH + EDGE, 0.0)]
        return ["%s %s %s pwl(%s)" % (name, positive, negative, " ".join("%.12g %g" % point for point in points))]

    def end(self):
        return self.rises[-1] + PULSE_WIDTH + EDGE


def decision_windows(rises, times, hold, done, threshold, vdd):
    """Return (windows, gaps, inside) of each stage-one trip: the tripping pulse's fall to Done's
    rise, the fall to the next pulse's rise, and whether that pulse rose before Done.

    The tripping pulse is the first one whose held level after its fall lies above the threshold.
    The stage is armed again once its held level falls below half the threshold.
    """
    if len(times) != len(hold) or len(times) != len(done) or len(times) < 2:
        raise ValueError("waveform needs matching time, hold and Done arrays of two or more points")
    falls = [rise + PULSE_WIDTH for rise in rises if rise + PULSE_WIDTH + 1.5e-9 <= times[-1]]
    levels = sample(times, hold, [fall + 1.5e-9 for fall in falls]) if falls else []
    dones = rising_crossings(times, done, vdd / 2)
    windows, gaps, inside = [], [], []
    armed = True
    for index, (fall, level) in enumerate(zip(falls, levels)):
        if armed and level > threshold:
            later = [time for time in dones if time > fall - EDGE]
            if not later:
                break
            following = rises[index + 1] if index + 1 < len(rises) else math.inf
            windows.append(later[0] - fall)
            gaps.append(following - fall)
            inside.append(following < later[0])
            armed = False
        elif not armed and level < threshold / 2:
            armed = True
    return windows, gaps, inside
