"""Tests of the held-level, margin and trip-point scripts."""

import math

import numpy
import pytest

from countbench.levels import largest_magnitude, sample, step_difference, step_levels, trip_margins, trip_point, worst_change


def staircase(v0, step, steps):
    return [v0 + index * step for index in range(steps + 1)]


def test_trip_margins_of_a_known_staircase():
    # 25 mV steps from -2 mV: step 11 is 273 mV against a 262.5 mV threshold
    levels = staircase(-0.002, 0.025, 12)
    trips, step, overdrive, margin = trip_margins(levels, 0.2625)
    assert trips == 11
    assert step == pytest.approx(0.025)
    assert overdrive == pytest.approx((0.273 - 0.2625) / 0.025)
    assert margin == pytest.approx((0.2625 - 0.248) / 0.025)


def test_trip_margins_catch_a_step_twice_too_large():
    trips, step, _, _ = trip_margins(staircase(0.0, 0.05, 8), 0.2625)
    assert trips == 6 and step == pytest.approx(0.05)


def test_trip_margins_refuse_a_staircase_that_never_crosses():
    with pytest.raises(ValueError):
        trip_margins(staircase(0.0, 0.01, 10), 0.2625)
    with pytest.raises(ValueError):
        trip_margins([0.0, 0.3], 0.2625)


def test_step_levels_merge_repeated_samples_and_stop_at_reset():
    samples = [0.0, 0.0, 0.025, 0.025, 0.025, 0.05, 0.075, 0.0, 0.025]
    assert step_levels(samples, 0.004) == pytest.approx([0.0, 0.025, 0.05, 0.075])


def test_step_levels_refuse_an_empty_record():
    with pytest.raises(ValueError):
        step_levels([], 0.004)


def test_trip_point_uses_offset_reset_level_and_step():
    # comparator switched 2 mV below the held level: offset +2 mV
    value = trip_point(0.5625, held=0.550, switching=0.548, reset_level=-0.003, step=0.025)
    assert value == pytest.approx((0.5625 + 0.002 + 0.003) / 0.025)


def test_trip_point_sign_of_offset():
    early = trip_point(0.5625, held=0.550, switching=0.552, reset_level=0.0, step=0.025)
    late = trip_point(0.5625, held=0.550, switching=0.548, reset_level=0.0, step=0.025)
    assert early < 22.5 < late


def test_trip_point_refuses_a_bad_step():
    with pytest.raises(ValueError):
        trip_point(0.5625, 0.55, 0.55, 0.0, 0.0)


def test_largest_magnitude_picks_the_worst_in_either_order():
    assert largest_magnitude([-0.8, 0.3]) == pytest.approx(0.8)
    assert largest_magnitude([0.3, -0.8]) == pytest.approx(0.8)
    assert largest_magnitude([0.8, -0.3]) == pytest.approx(0.8)
    assert math.isnan(largest_magnitude([0.1, math.nan]))
    assert math.isnan(largest_magnitude([]))


def test_sample_interpolates_and_refuses_times_outside_the_run():
    times = numpy.array([0.0, 1.0, 2.0])
    values = numpy.array([0.0, 1.0, 4.0])
    assert sample(times, values, [0.5, 1.5]) == pytest.approx([0.5, 2.5])
    with pytest.raises(ValueError):
        sample(times, values, [2.5])
    with pytest.raises(ValueError):
        sample(times, values[:2], [0.5])


def test_step_difference_of_known_steps():
    assert step_difference(0.025, 0.02509) == pytest.approx(0.36)
    assert step_difference(0.025, 0.0251) == pytest.approx(0.4)


def test_step_difference_is_a_magnitude_either_way():
    # unequal steps in both orders give the same figure, and a twice-too-large step shows as 100 %
    assert step_difference(0.025, 0.0249) == pytest.approx(0.4)
    assert step_difference(0.0249, 0.025) == pytest.approx(100 * 0.0001 / 0.0249)
    assert step_difference(0.025, 0.05) == pytest.approx(100.0)


def test_step_difference_refuses_a_missing_or_bad_step():
    assert math.isnan(step_difference(math.nan, 0.025))
    with pytest.raises(ValueError):
        step_difference(0.0, 0.025)
    with pytest.raises(ValueError):
        step_difference(0.025, -0.025)


def test_worst_change_in_steps():
    assert worst_change([0.0, 0.025, 0.05], [0.0, 0.0255, 0.05], 0.025) == pytest.approx(0.02)


def test_worst_change_takes_either_sign_in_both_orders():
    lower = [0.1, 0.2, 0.3]
    higher = [0.1, 0.2, 0.3025]
    assert worst_change(lower, higher, 0.025) == pytest.approx(0.1)
    assert worst_change(higher, lower, 0.025) == pytest.approx(0.1)


def test_worst_change_needs_equal_records():
    with pytest.raises(ValueError):
        worst_change([0.1, 0.2], [0.1], 0.025)
    with pytest.raises(ValueError):
        worst_change([], [], 0.025)
