"""Tests of the random arrivals and the decision window."""

import math

import numpy
import pytest

from countbench.arrivals import RandomTrain, arrivals, decision_windows
from countbench.frames import PULSE_WIDTH


def test_arrivals_repeat_for_a_seed_and_differ_between_seeds():
    first = arrivals(7, 20e6, 50, 1e-6)
    assert first == arrivals(7, 20e6, 50, 1e-6)
    assert first != arrivals(8, 20e6, 50, 1e-6)


def test_arrivals_keep_the_dead_time_and_the_least_low_time():
    rises = arrivals(3, 100e6, 2000, 0.0)
    gaps = numpy.diff(rises)
    assert gaps.min() >= 12.5e-9 - 1e-15
    assert len(rises) == 2000 and rises[0] > 0.0


def test_arrivals_mean_rate_follows_the_non_paralysable_formula():
    # a Poisson rate r through a 12.5 ns non-paralysable dead time counts r / (1 + r 12.5 ns)
    rises = arrivals(11, 20e6, 20000, 0.0)
    measured = (len(rises) - 1) / (rises[-1] - rises[0])
    expected = 20e6 / (1 + 20e6 * 12.5e-9)
    assert measured == pytest.approx(expected, rel=0.03)
    assert measured < 0.9 * 20e6


def test_arrivals_reject_bad_arguments():
    with pytest.raises(ValueError):
        arrivals(1, 0.0, 10, 0.0)
    with pytest.raises(ValueError):
        arrivals(1, 20e6, 10, 0.0, dead_time=5e-9)


def test_random_train_rejects_pulses_too_close():
    with pytest.raises(ValueError):
        RandomTrain([1e-6, 1e-6 + 11e-9])
    train = RandomTrain([1e-6, 1e-6 + 13e-9])
    assert train.count == 2 and train.end() > 1e-6 + 23e-9


def stage_waves(rises, trip_index, done_delay, reset_index):
    """Return a held level that climbs a step a pulse, trips at trip_index and resets during reset_index."""
    times = numpy.arange(0.0, rises[-1] + 60e-9, 0.05e-9)
    hold = numpy.zeros_like(times)
    done = numpy.zeros_like(times)
    level = 0.0
    for index, rise in enumerate(rises):
        after = times >= rise + PULSE_WIDTH
        if index == reset_index:
            level = 0.0
        else:
            level += 0.025
        hold[after] = level
    fall = rises[trip_index] + PULSE_WIDTH
    done[(times >= fall + done_delay) & (times < rises[reset_index] + PULSE_WIDTH + 1e-9)] = 1.8
    return times, hold, done


def test_decision_window_known_answer():
    rises = [100e-9 + index * 50e-9 for index in range(14)]
    times, hold, done = stage_waves(rises, 10, 7e-9, 11)
    windows, gaps, inside = decision_windows(rises, times, hold, done, 0.2625, 1.8)
    assert len(windows) == 1
    assert windows[0] == pytest.approx(7e-9, abs=0.1e-9)
    assert gaps[0] == pytest.approx(40e-9, abs=1e-12)
    assert inside == [False]


def test_decision_window_marks_a_pulse_that_rose_before_done():
    rises = [100e-9 + index * 50e-9 for index in range(11)] + [100e-9 + 10 * 50e-9 + 15e-9]
    rises += [rises[-1] + 50e-9 * index for index in range(1, 4)]
    times, hold, done = stage_waves(rises, 10, 20e-9, 12)
    windows, gaps, inside = decision_windows(rises, times, hold, done, 0.2625, 1.8)
    assert inside == [True]
    assert gaps[0] == pytest.approx(5e-9, abs=1e-12)


def test_decision_window_tells_a_short_window_from_a_long_one():
    rises = [100e-9 + index * 50e-9 for index in range(14)]
    short = decision_windows(rises, *stage_waves(rises, 10, 3e-9, 11), 0.2625, 1.8)[0][0]
    long = decision_windows(rises, *stage_waves(rises, 10, 9e-9, 11), 0.2625, 1.8)[0][0]
    assert short == pytest.approx(3e-9, abs=0.1e-9) and long == pytest.approx(9e-9, abs=0.1e-9)


def test_decision_window_without_done_is_empty():
    rises = [100e-9 + index * 50e-9 for index in range(14)]
    times, hold, done = stage_waves(rises, 10, 7e-9, 11)
    windows, gaps, inside = decision_windows(rises, times, hold, numpy.zeros_like(done), 0.2625, 1.8)
    assert windows == [] and gaps == [] and inside == []


def test_decision_window_rejects_garbled_waveforms():
    with pytest.raises(ValueError):
        decision_windows([1e-7], [0.0, 1e-6], [0.0], [0.0, 0.0], 0.2625, 1.8)
