"""Tests of the threshold-step bench's measures and schedule."""

import math
import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import threshold_step  # noqa: E402
from threshold_step import count_of, highest, rise_delay, schedule  # noqa: E402

STEP_AT = 7.5e-6
END = 7.8e-6


def edge(delay, rising=True, before=0.0):
    """Return a 1.8 V edge of 0.2 ns, 'delay' after STEP_AT at its middle, from the level 'before'."""
    times = numpy.array([0.0, STEP_AT, STEP_AT + delay - 0.1e-9, STEP_AT + delay + 0.1e-9, 8e-6])
    low, high = (before, 1.8) if rising else (1.8, 0.0)
    return times, numpy.array([low, low, low, high, high])


@pytest.mark.parametrize("delay", [26e-9, 52e-9])
def test_rise_delay_known_answer(delay):
    times, values = edge(delay)
    measured, reason = rise_delay(times, values, 0.9, STEP_AT, END)
    assert measured == pytest.approx(delay, abs=1e-12)
    assert reason == ""


def test_a_falling_edge_is_no_rise():
    times, values = edge(26e-9, rising=False)
    measured, reason = rise_delay(times, values, 0.9, STEP_AT, END)
    assert math.isnan(measured)
    assert "already above" in reason


def test_a_signal_that_never_rises_gives_nan_with_a_reason():
    times = numpy.array([0.0, STEP_AT, 8e-6])
    measured, reason = rise_delay(times, numpy.zeros(3), 0.9, STEP_AT, END)
    assert math.isnan(measured)
    assert "did not rise" in reason


def test_a_rise_after_the_window_is_not_counted():
    # a WE that comes only with the next frame's pulses gives no delay
    times, values = edge(400e-9)
    measured, reason = rise_delay(times, values, 0.9, STEP_AT, END)
    assert math.isnan(measured)
    assert "300 ns" in reason


def test_a_rise_before_the_step_is_not_counted():
    # WE already high at the step, as after a set in the held case, gives no delay
    times, values = edge(-100e-9)
    measured, _ = rise_delay(times, values, 0.9, STEP_AT, END)
    assert math.isnan(measured)


@pytest.mark.parametrize("times, values, start", [
    (numpy.array([0.0, 1e-6]), numpy.array([0.0]), 0.5e-6),
    (numpy.array([0.0]), numpy.array([0.0]), 0.0),
    (numpy.array([0.0, 1e-6]), numpy.array([0.0, 1.8]), 2e-6),
])
def test_rise_delay_garbled_input_fails(times, values, start):
    with pytest.raises(ValueError):
        rise_delay(times, values, 0.9, start, 1e-6)


def test_highest_known_answer_and_peaks_outside_are_ignored():
    times = numpy.array([0.0, 1e-6, 2e-6, 3e-6, 4e-6, 4.8e-6, 5e-6])
    values = numpy.array([1.8, 0.0, 0.15, 0.05, 0.0, 0.0, 1.8])
    assert highest(times, values, 1.5e-6, 4.5e-6) == pytest.approx(0.15)
    # the window's ends are sampled, so a level rising into it counts
    assert highest(times, values, 1.5e-6, 4.9e-6) == pytest.approx(0.9)
    assert highest(times, values[::-1], 1.5e-6, 4.5e-6) == pytest.approx(0.15)


@pytest.mark.parametrize("start, end", [(-1e-6, 1e-6), (2e-6, 1e-6), (1e-6, 6e-6)])
def test_highest_outside_the_run_fails(start, end):
    times = numpy.linspace(0.0, 5e-6, 6)
    with pytest.raises(ValueError):
        highest(times, numpy.zeros(6), start, end)


@pytest.mark.parametrize("first, second, count", [(10.5, 11.5, 144), (22.5, 23.5, 576), (5.5, 5.5, 42), (4.5, 5.5, 36),
                                                   (5.5, 4.5, 35), (0.5, 1.5, 4)])
def test_count_rule(first, second, count):
    assert count_of(first, second) == count


def test_schedule_steps_vref2l_and_clears_before_each_frame():
    vref1, vref2, clears, frames = schedule()
    for points in (vref1, vref2):
        times = [time for time, _ in points]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))
    level = dict(vref2)
    step = threshold_step.STEP
    assert level[threshold_step.HOLD_STEP + threshold_step.VREF_EDGE] == pytest.approx(6.5 * step)
    assert level[threshold_step.TRIP_STEP + threshold_step.VREF_EDGE] == pytest.approx(5.5 * step)
    assert level[threshold_step.TRIP_STEP] == pytest.approx(11.5 * step)
    assert [expected for _, expected in frames] == [36, 4]
    for (frame, _), clear in zip(frames, clears):
        assert clear < frame.window < frame.first_rise
        # the thresholds are set before the CLEAR
        assert max(time for time, _ in vref2 if time < frame.first_rise) < clear
