"""Tests of stage two's cycle count."""

import math
import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

from stage2_cycle import steered_pulses  # noqa: E402

PERIOD = 50e-9
WIDTH = 10e-9
FIRST = 4.5e-6
AFTER = FIRST - PERIOD / 2
EDGE = 0.2e-9


def frame(supplied=166, cycle=12, rise_after=9e-9, fall_after=2e-9):
    """Return the rises and a Done waveform of a low-range frame: Done rises after the pulse that
    trips stage one ends and falls after the steered pulse that follows it ends."""
    rises = [FIRST + index * PERIOD for index in range(supplied)]
    times, values = [0.0], [0.0]
    for steered in range(cycle - 1, supplied, cycle):
        up = rises[steered - 1] + WIDTH + rise_after
        down = rises[steered] + WIDTH + fall_after
        times += [up, up + EDGE, down, down + EDGE]
        values += [0.0, 1.8, 1.8, 0.0]
    times.append(rises[-1] + PERIOD)
    values.append(0.0)
    return rises, numpy.array(times), numpy.array(values)


def test_a_low_range_frame_steers_twelve_pulses_to_we():
    rises, times, done = frame()
    # WE in the 144th pulse, the twelfth steered one
    assert steered_pulses(rises, times, done, 0.9, AFTER, rises[143] + 6e-9) == (12, "")


def test_we_on_the_last_steered_rise_counts_it_and_just_before_does_not():
    rises, times, done = frame()
    assert steered_pulses(rises, times, done, 0.9, AFTER, rises[143])[0] == 12
    assert steered_pulses(rises, times, done, 0.9, AFTER, rises[143] - 1e-12)[0] == 11


def test_pulses_before_the_end_of_clear_are_not_counted():
    rises, times, done = frame()
    # the window opens after the first steered pulse's rise
    assert steered_pulses(rises, times, done, 0.9, rises[11] + 1e-12, rises[143] + 6e-9)[0] == 11


def test_done_at_a_pulse_rise_steers_the_whole_pulse():
    # Done that falls inside a pulse still steered it, and Done that rises inside one did not
    rises, times, done = frame(fall_after=-8e-9)
    assert steered_pulses(rises, times, done, 0.9, AFTER, rises[143] + 6e-9)[0] == 12
    rises, times, done = frame(rise_after=PERIOD - WIDTH + 3e-9)
    assert steered_pulses(rises, times, done, 0.9, AFTER, rises[143] + 6e-9)[0] == 0


def test_a_swapped_level_counts_the_pulses_into_stage_one():
    rises, times, done = frame()
    assert steered_pulses(rises, times, 1.8 - done, 0.9, AFTER, rises[143] + 6e-9)[0] == 132


def test_missing_we_is_nan_with_a_reason():
    rises, times, done = frame()
    count, reason = steered_pulses(rises, times, done, 0.9, AFTER, math.nan)
    assert math.isnan(count) and "no WE" in reason
    count, reason = steered_pulses(rises, times, done, 0.9, AFTER, AFTER - 1e-9)
    assert math.isnan(count) and reason
    count, reason = steered_pulses([], times, done, 0.9, AFTER, rises[143])
    assert math.isnan(count) and reason


def test_garbled_waveforms_fail():
    rises, times, done = frame()
    we = rises[143] + 6e-9
    with pytest.raises(ValueError):
        steered_pulses(rises, times, done[:-1], 0.9, AFTER, we)
    with pytest.raises(ValueError):
        steered_pulses(rises, times, numpy.where(times > FIRST, math.nan, done), 0.9, AFTER, we)
    with pytest.raises(ValueError):
        steered_pulses(rises, times[::-1], done, 0.9, AFTER, we)
    with pytest.raises(ValueError):
        steered_pulses(rises[::-1], times, done, 0.9, AFTER, we)
    with pytest.raises(ValueError):
        steered_pulses(rises, times[:3], done[:3], 0.9, AFTER, we)
