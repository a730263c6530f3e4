"""Held levels, steps, trip margins and trip points."""

import math

import numpy


def sample(times, values, at):
    """Return the waveform's value at each time in 'at', failing outside the simulated span."""
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    at = numpy.atleast_1d(numpy.asarray(at, dtype=float))
    if times.size < 2 or times.size != values.size:
        raise ValueError("waveform needs matching time and value arrays of two or more points")
    if at.min() < times[0] or at.max() > times[-1]:
        raise ValueError("sample time outside the simulated span %.4g to %.4g s" % (times[0], times[-1]))
    return numpy.interp(at, times, values)


def step_levels(levels, minimum_step):
    """Return the distinct held levels of a stage that steps up, from its reset level on.

    A new level starts wherever a sample lies more than minimum_step above the last level.
    A drop below the first level ends the record (the stage was reset).
    """
    levels = list(levels)
    if not levels:
        raise ValueError("no held levels")
    distinct = [levels[0]]
    for level in levels[1:]:
        if level < distinct[0] - minimum_step:
            break
        if level > distinct[-1] + minimum_step:
            distinct.append(level)
    return distinct


def trip_margins(levels, threshold):
    """Return (trips, step, overdrive, margin) of a stage that counted up through a threshold.

    levels[n] is the held level after n steps, levels[0] the reset level. The stage trips on the
    first level above the threshold. Overdrive is that level less the threshold and margin is the
    threshold less the level before it, both in steps of the mean step below the trip.
    """
    if len(levels) < 3:
        raise ValueError("need the reset level and at least two steps")
    above = [index for index, level in enumerate(levels) if level > threshold]
    if not above or above[0] < 2:
        raise ValueError("the levels never cross the threshold after the second step")
    trips = above[0]
    step = (levels[trips - 1] - levels[0]) / (trips - 1)
    if step <= 0:
        raise ValueError("the held level does not rise")
    return trips, step, (levels[trips] - threshold) / step, (threshold - levels[trips - 1]) / step


def trip_point(threshold, held, switching, reset_level, step):
    """Return the trip point in steps, (threshold + offset - V0) / step, where offset = held - switching.

    switching is the threshold at which the comparator switched with the stage holding 'held'.
    """
    if step <= 0 or math.isnan(step):
        raise ValueError("step must be positive")
    offset = held - switching
    return (threshold + offset - reset_level) / step


def largest_magnitude(values):
    """Return the value of largest magnitude, as a magnitude, or nan when any is missing."""
    values = list(values)
    if not values or any(math.isnan(value) for value in values):
        return math.nan
    return max(abs(value) for value in values)


def worst_change(reference, trial, step):
    """Return the largest magnitude of trial - reference, level by level, in steps of the given size."""
    if len(reference) != len(trial) or not len(reference):
        raise ValueError("held levels of %d and %d samples cannot be compared" % (len(reference), len(trial)))
    return max(abs(b - a) for a, b in zip(reference, trial)) / step


def step_difference(first, second):
    """Return how far the second stage's step lies from the first's, in percent of the first, as a magnitude."""
    if math.isnan(first) or math.isnan(second):
        return math.nan
    if first <= 0 or second <= 0:
        raise ValueError("steps must be positive")
    return abs(second - first) / first * 100.0
