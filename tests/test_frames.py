"""Tests of the frame and count scripts."""

import math

import pytest

from countbench.frames import (
    EDGE,
    PULSE_WIDTH,
    Frame,
    count_at_we,
    difference,
    pulses_to_rise,
    rising_crossings,
    pulse_value,
    rising_crossing,
    spad_pwl,
    supplied_pulses,
)


def test_supplied_pulses_is_fifteen_percent_over_nominal():
    assert supplied_pulses(144) == 166
    assert supplied_pulses(576) == 663


def test_count_is_the_pulses_that_rose_before_we():
    rises = [index * 200e-9 for index in range(166)]
    # WE in the middle of the 144th pulse, whose rise is rises[143]
    count, reason = count_at_we(rises, rises[143] + 5e-9)
    assert count == 144 and reason == ""


def test_we_on_the_last_supplied_pulse_counts_every_pulse():
    rises = [index * 50e-9 for index in range(166)]
    count, _ = count_at_we(rises, rises[-1] + 9e-9)
    assert count == 166


def test_missing_we_is_nan_with_a_reason():
    rises = [index * 50e-9 for index in range(166)]
    count, reason = count_at_we(rises, math.nan)
    assert math.isnan(count)
    assert "no WE" in reason and "166" in reason


def test_we_before_the_first_pulse_is_refused():
    count, reason = count_at_we([1e-6, 1.2e-6], 0.5e-6)
    assert math.isnan(count) and "before the first pulse" in reason


def test_empty_train_is_refused():
    count, reason = count_at_we([], 1e-6)
    assert math.isnan(count) and reason


def test_rising_crossing_interpolates_and_skips_falling_edges():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [1.8, 0.0, 0.0, 1.8, 1.8]
    assert rising_crossing(times, values, 0.9) == pytest.approx(2.5)
    assert math.isnan(rising_crossing(times, values, 0.9, after=3.5))


def test_rising_crossing_rejects_garbled_waveforms():
    with pytest.raises(ValueError):
        rising_crossing([0.0, 1.0], [0.0], 0.9)
    with pytest.raises(ValueError):
        rising_crossing([0.0], [0.0], 0.9)


@pytest.mark.parametrize("first_rise,period", [(4.5e-6, 200e-9), (33.1e-6, 50e-9), (1.013e-6, 25e-9), (7e-9, 25e-9)])
def test_spad_pwl_places_each_pulse(first_rise, period):
    points = spad_pwl(first_rise, period, 1.8)
    times = [time for time, _ in points]
    assert times == sorted(times) and times[0] == 0.0 and times[-1] == pytest.approx(period)
    assert points[0][1] == pytest.approx(points[-1][1])

    def value(time):
        local = math.fmod(time, period)
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= local <= t1:
                return v0 if t1 == t0 else v0 + (v1 - v0) * (local - t0) / (t1 - t0)
        raise AssertionError("time outside the period")

    # 50 % at the rise, high in the middle, 50 % at the fall 10 ns later, low in the gap
    assert value(first_rise) == pytest.approx(0.9, abs=1e-6)
    assert value(first_rise + PULSE_WIDTH / 2) == pytest.approx(1.8)
    assert value(first_rise + PULSE_WIDTH) == pytest.approx(0.9, abs=1e-6)
    assert value(first_rise + PULSE_WIDTH + EDGE) == pytest.approx(0.0, abs=1e-9)
    assert value(first_rise - EDGE) == pytest.approx(0.0, abs=1e-9)


def test_spad_pwl_refuses_a_period_without_a_low_gap():
    with pytest.raises(ValueError):
        spad_pwl(1e-6, 12e-9, 1.8)


def test_pulse_value_shape():
    assert pulse_value(0.0, 0.0, 50e-9, 1.8) == 0.0
    assert pulse_value(EDGE / 2, 0.0, 50e-9, 1.8) == pytest.approx(0.9)
    assert pulse_value(5e-9, 0.0, 50e-9, 1.8) == 1.8
    assert pulse_value(30e-9, 0.0, 50e-9, 1.8) == 0.0


def test_frame_rises_are_periodic():
    frame = Frame("A", 200e-9, 3, first_rise=1e-6)
    assert frame.rises() == pytest.approx([1e-6, 1.2e-6, 1.4e-6])


def test_difference_keeps_sign_and_missing_counts():
    assert difference(146, 144) == 2
    assert difference(144, 146) == -2
    assert math.isnan(difference(math.nan, 144))
    assert math.isnan(difference(144, math.nan))


def done_wave(rises_at, width=30e-9, end=2e-6):
    """Return a Done waveform with sharp rises at the given times, each high for width."""
    times, values = [0.0], [0.0]
    for rise in rises_at:
        times += [rise - 0.1e-9, rise + 0.1e-9, rise + width, rise + width + 0.2e-9]
        values += [0.0, 1.8, 1.8, 0.0]
    times.append(end)
    values.append(0.0)
    return times, values


def test_rising_crossings_finds_each_rise_once():
    times, values = done_wave([0.3e-6, 0.9e-6])
    crossings = rising_crossings(times, values, 0.9)
    assert len(crossings) == 2
    assert abs(crossings[0] - 0.3e-6) < 1e-12 and abs(crossings[1] - 0.9e-6) < 1e-12


def test_pulses_to_second_rise_known_answer():
    # pulses every 50 ns from 100 ns; Done after pulse 11 and after pulse 23
    rises = [100e-9 + index * 50e-9 for index in range(30)]
    times, values = done_wave([rises[10] + 17e-9, rises[22] + 17e-9])
    assert pulses_to_rise(rises, times, values, 0.9, 80e-9, 2) == (23, "")
    assert pulses_to_rise(rises, times, values, 0.9, 80e-9, 1) == (11, "")


def test_pulses_to_rise_ignores_a_rise_before_the_window():
    rises = [100e-9 + index * 50e-9 for index in range(30)]
    times, values = done_wave([50e-9, rises[10] + 17e-9, rises[22] + 17e-9])
    assert pulses_to_rise(rises, times, values, 0.9, 80e-9, 2) == (23, "")


def test_pulses_to_rise_without_enough_rises_is_nan():
    rises = [100e-9 + index * 50e-9 for index in range(30)]
    times, values = done_wave([rises[10] + 17e-9])
    count, reason = pulses_to_rise(rises, times, values, 0.9, 80e-9, 2)
    assert math.isnan(count) and "rose 1 times" in reason


def test_pulses_to_rise_rejects_garbled_waveforms():
    with pytest.raises(ValueError):
        pulses_to_rise([1e-7], [0.0, 1e-6], [0.0], 0.9, 0.0, 1)
    with pytest.raises(ValueError):
        pulses_to_rise([1e-7], [0.0, 1e-6], [0.0, 1.8], 0.9, 0.0, 0)
