"""Tests of the model records' frame files, output reader and statistics."""

import math
import os

import pytest

from countbench.records import (RecordError, boundary_distance, deciding_trips, dynamic_range, frames_text, hold_limits,
                                mean_and_spread, parse_output, read_frame_errors, read_transistor_log, read_values, relative_ns, tripping_pulses)

OUTPUT = """done1 1 518.000
done1 1 1118.000
frame 1 range 0 supplied 166 driven 144 count 144 we 7569.561
frame 2 range 1 supplied 663 driven 663 count none we none
frames 2
/work/model/frames_tb.sv:127: $finish called at 37060000 (1ps)
"""


def test_frames_text_writes_each_frame_between_its_markers():
    text = frames_text([("low", [400.0, 450.5]), ("high", [12.0])])
    assert text == "frame 0\n400.000\n450.500\nend\nframe 1\n12.000\nend\n"


def test_frames_text_rejects_close_rises_a_bad_range_and_no_frame():
    with pytest.raises(RecordError):
        frames_text([("low", [400.0, 411.0])])
    with pytest.raises(RecordError):
        frames_text([("middle", [400.0])])
    with pytest.raises(RecordError):
        frames_text([("low", [0.0, 100.0])])
    with pytest.raises(RecordError):
        frames_text([])


def test_relative_ns_rounds_to_a_picosecond():
    assert relative_ns([4.5e-6, 4.5123456e-6], 4.1005e-6) == [399.5, 411.846]


def test_parse_output_known_answer():
    first, second = parse_output(OUTPUT, 2)
    assert (first.index, first.range_name, first.supplied, first.driven, first.count) == (1, "low", 166, 144, 144)
    assert first.we_ns == pytest.approx(7569.561)
    assert first.dones == [518.0, 1118.0] and first.error() == 0
    assert second.range_name == "high" and math.isnan(second.count) and math.isnan(second.we_ns)
    assert second.dones == []


def test_parse_output_reads_levels_in_pulse_order():
    text = "level 1 1 0.025000\nlevel 1 2 0.050000\nframe 1 range 0 supplied 2 driven 2 count 2 we 60.000\nframes 1\n"
    assert parse_output(text, 1)[0].levels == [0.025, 0.05]
    with pytest.raises(RecordError):
        parse_output(text.replace("level 1 2", "level 1 3"), 1)


def test_parse_output_fails_on_garbled_truncated_or_short_output():
    with pytest.raises(RecordError):
        parse_output(OUTPUT.replace("count 144", "count 14x"), 2)
    with pytest.raises(RecordError):
        parse_output(OUTPUT.replace("frames 2\n", ""), 2)
    with pytest.raises(RecordError):
        parse_output(OUTPUT, 3)
    with pytest.raises(RecordError):
        parse_output(OUTPUT.replace("done1 1 1118", "done1 2 1118"), 2)
    with pytest.raises(RecordError):
        parse_output("", 1)


def test_mean_and_spread_known_answer():
    mean, spread = mean_and_spread([1, 2, 3, 4])
    assert mean == pytest.approx(2.5)
    assert spread == pytest.approx(math.sqrt(5 / 3))


def test_mean_and_spread_needs_two_finite_values():
    with pytest.raises(RecordError):
        mean_and_spread([3])
    with pytest.raises(RecordError):
        mean_and_spread([1, math.nan])


def staircase(trips, after=None):
    """Return stage one's level after each fall: 11 steps of 25 mV, then the steered pulse resets it."""
    levels, level = [], 0.0
    for _ in range(trips):
        for _ in range(11):
            level += 0.025
            levels.append(level)
        if after is not None:
            levels.append(level + 0.025)
            after = None
        level = 0.0
        levels.append(level)
    return levels


def test_tripping_pulses_take_the_first_level_above_the_threshold():
    assert tripping_pulses(staircase(2), 0.2625) == [10, 22]


def test_tripping_pulses_skip_a_pulse_before_done():
    # the twelfth pulse also charges stage one, and only the reset arms it again
    assert tripping_pulses(staircase(2, after=True), 0.2625) == [10, 23]


def test_deciding_trips_known_answer():
    rises = [100.0 + 50.0 * index for index in range(24)]
    rises[11] = rises[10] + 14.0
    trips = deciding_trips(rises, staircase(2), [622.5, 1222.5], 0.2625)
    assert [fall for fall, _, _ in trips] == [610.0, 1210.0]
    assert trips[0][1] == pytest.approx(4.0) and trips[1][1] == pytest.approx(40.0)
    assert [done for _, _, done in trips] == [622.5, 1222.5]


def test_deciding_trips_fail_when_done_and_trips_disagree():
    rises = [100.0 + 50.0 * index for index in range(24)]
    with pytest.raises(RecordError):
        deciding_trips(rises, staircase(2), [622.5], 0.2625)
    with pytest.raises(RecordError):
        deciding_trips(rises, staircase(2), [605.0, 1222.5], 0.2625)


def test_boundary_distance_picks_the_nearest_gap_in_either_order():
    assert boundary_distance([14.0, 11.8, math.inf], 12.5) == pytest.approx(0.7)
    assert boundary_distance([math.inf, 11.8, 14.0], 12.5) == pytest.approx(0.7)
    assert boundary_distance([12.9, 20.0], 12.5) == pytest.approx(0.4)
    assert boundary_distance([20.0, 12.9], 12.5) == pytest.approx(0.4)
    with pytest.raises(RecordError):
        boundary_distance([math.inf], 12.5)


def test_hold_limits_in_either_order():
    points = [(100e-9, 144), (1e-6, 144), (10e-6, 144), (30e-6, 145), (100e-6, 150), (20e-6, 144)]
    assert hold_limits(points, 144) == (20e-6, 30e-6)
    assert hold_limits(list(reversed(points)), 144) == (20e-6, 30e-6)


def test_hold_limits_end_the_exact_run_at_the_first_miss():
    points = [(1e-6, 144), (2e-6, 143), (3e-6, 144), (4e-6, math.nan)]
    assert hold_limits(points, 144) == (1e-6, 2e-6)
    assert hold_limits([(1e-6, math.nan)], 144) == (None, 1e-6)
    assert hold_limits([(1e-6, 144)], 144) == (1e-6, None)
    with pytest.raises(RecordError):
        hold_limits([], 144)


LOG = """ibias_trim_ua = 4.963
seed_2001_pulses_before_done = 4
seed_2001_count = 148
seed_2001_shortest_gap_ns = 7.811
seed_2002_count = 147
decision_window_mean_ns = 12.52
mean_count = 147.5
"""


def test_read_transistor_log_known_answer():
    counts, window, mean = read_transistor_log(LOG)
    assert counts == {2001: 148, 2002: 147}
    assert window == pytest.approx(12.52) and mean == pytest.approx(147.5)


def test_read_transistor_log_fails_on_a_missing_or_garbled_figure():
    with pytest.raises(RecordError):
        read_transistor_log(LOG.replace("decision_window_mean_ns = 12.52\n", ""))
    with pytest.raises(RecordError):
        read_transistor_log(LOG.replace("count = 147\n", "count = nan\n"))
    with pytest.raises(RecordError):
        read_transistor_log(LOG.replace("= 148", "= 14B"))
    with pytest.raises(RecordError):
        read_transistor_log("")


def test_read_values_finds_one_row_and_fails_without_the_file(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nrandom_mean_count,tt,146.6,pulses,schematic\nrandom_mean_count,ss_cold,146.3,pulses,schematic\n")
    assert read_values(str(path), "random_mean_count", "ss_cold") == pytest.approx(146.3)
    with pytest.raises(RecordError):
        read_values(str(path), "random_mean_count", "ff_hot")
    with pytest.raises(RecordError):
        read_values(str(tmp_path / "absent.csv"), "random_mean_count", "tt")


CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def test_dynamic_range_known_answer():
    points = [(100.0, [0, 0]), (1e3, [0]), (1e4, [1, -1]), (1e5, [2, 0])]
    found = dynamic_range(points, 1.0)
    assert (found.lowest, found.highest) == (100.0, 1e4)
    assert found.decibels == pytest.approx(40.0)
    assert found.open_below and not found.open_above


def test_dynamic_range_the_same_in_both_orders():
    points = [(10.0, [5]), (100.0, [0]), (1e3, [5]), (1e4, [0]), (1e5, [0]), (1e6, [0]), (1e7, [9])]
    for order in (points, list(reversed(points))):
        found = dynamic_range(order, 1.0)
        assert (found.lowest, found.highest) == (1e4, 1e6)
        assert found.decibels == pytest.approx(40.0)
        assert not found.open_below and not found.open_above


def test_dynamic_range_takes_the_worst_frame_and_a_frame_without_we_fails():
    assert dynamic_range([(1e3, [0, 2]), (1e4, [0]), (1e5, [0])], 1.0).lowest == 1e4
    found = dynamic_range([(1e3, [0]), (1e4, [0, math.nan]), (1e5, [0])], 1.0)
    assert found.highest == found.lowest and found.decibels == 0.0
    assert dynamic_range([(1e3, [-5.76]), (1e4, [5.76])], 0.01 * 576).decibels == pytest.approx(20.0)


def test_dynamic_range_merges_a_rate_measured_twice():
    found = dynamic_range([(1e3, [0]), (1e4, [0]), (1e4, [3]), (1e5, [0])], 1.0)
    assert (found.lowest, found.highest) == (1e3, 1e3)


def test_dynamic_range_fails_on_garbled_input():
    for points, tolerance in (([], 1.0), ([(0.0, [0])], 1.0), ([(-1e3, [0])], 1.0), ([("1e3", [0])], 1.0),
                              ([(1e3, [])], 1.0), ([(1e3, ["0"])], 1.0), ([(1e3, [0])], 0.0), ([(1e3, [2]), (1e4, [math.nan])], 1.0),
                              ([(math.inf, [0])], 1.0)):
        with pytest.raises(RecordError):
            dynamic_range(points, tolerance)


def test_read_frame_errors_known_answer():
    groups = read_frame_errors(os.path.join(CASES, "frame_errors_small.csv"))
    assert groups[("tt_37", "low", "periodic")] == [(100.0, [-12.0]), (1e3, [0.0]), (1e6, [0.0])]
    assert groups[("tt_37", "low", "poisson")] == [(1e3, [0.0, 1.0]), (1e6, [2.0])]
    (rate, errors), = groups[("ff_hot", "high", "poisson")]
    assert rate == 1e3 and math.isnan(errors[0])


def test_read_frame_errors_fails_on_garbled_or_missing_records(tmp_path):
    with open(os.path.join(CASES, "frame_errors_small.csv")) as handle:
        text = handle.read()
    for bad in (text.replace("arrivals", "light"), text.replace("145,1", "145,2"), text.replace("132,-12", "132,none"),
                text.replace("periodic,100,", "periodic,-100,"), text.replace("poisson,1000,20801", "random,1000,20801"),
                text.replace("145,1", "14x,1"), text.splitlines()[0] + "\n"):
        path = tmp_path / "bad.csv"
        path.write_text(bad)
        with pytest.raises(RecordError):
            read_frame_errors(str(path))
    with pytest.raises(RecordError):
        read_frame_errors(str(tmp_path / "absent.csv"))
