"""Tests of the standby bench's measurements and search."""

import math
import re

import numpy
import pytest

from countbench import channel, standby


def pwl_points(line):
    numbers = [float(value) for value in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def level_at(points, time):
    times, values = zip(*points)
    return float(numpy.interp(time, times, values))


# time-weighted mean
def test_average_weights_uneven_steps_by_time():
    # 1 uA for 4 us on one point a microsecond, then 3 uA for 1 us on a hundred points
    times = numpy.concatenate(([0.0, 1e-6, 2e-6, 3e-6, 4e-6], numpy.linspace(4.01e-6, 5e-6, 100)))
    values = numpy.where(times < 4e-6, 1e-6, 3e-6)
    values[4] = 1e-6
    mean = standby.average(times, values, 0.0, 5e-6)
    # (4 us x 1 uA + 10 ns x 2 uA + 0.99 us x 3 uA) / 5 us
    assert mean == pytest.approx(1.398e-6, rel=1e-9)


def test_average_interpolates_at_the_window_ends():
    times, values = [0.0, 10.0], [0.0, 10.0]
    assert standby.average(times, values, 2.0, 4.0) == pytest.approx(3.0)


@pytest.mark.parametrize("times, values, start, end", [
    ([0.0, 1.0], [1.0], 0.0, 1.0),
    ([0.0, 1.0, 2.0], [1.0, math.nan, 1.0], 0.0, 2.0),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 0.0, 1.0),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.5, 3.0),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.0, 1.0),
])
def test_average_refuses_a_garbled_waveform_or_window(times, values, start, end):
    with pytest.raises(ValueError):
        standby.average(times, values, start, end)


# settled current
def test_settled_average_passes_a_flat_current():
    times = numpy.linspace(0.0, 20e-6, 2001)
    mean, drift = standby.settled_average(times, numpy.full(times.size, 2.9e-6), 14e-6, 19e-6)
    assert mean == pytest.approx(2.9e-6) and drift == pytest.approx(0.0, abs=1e-12)


def test_settled_average_refuses_a_current_still_falling():
    times = numpy.linspace(0.0, 20e-6, 2001)
    current = 3e-6 + 50e-6 * numpy.exp(-times / 4e-6)
    mean, drift = standby.settled_average(times, current, 14e-6, 19e-6)
    assert math.isnan(mean) and drift < -0.02


def test_supply_current_is_the_current_vdd_supplies():
    times = numpy.linspace(0.0, 30e-6, 3001)
    # the source's branch current is negative while it supplies the channel
    branch = numpy.where(times < standby.IBIAS_OFF + 2e-6, -80e-6, -2.9e-6)
    current, drift = standby.supply_current({"time": times, standby.SUPPLY: branch})
    assert current == pytest.approx(2.9e-6, rel=1e-6) and abs(drift) < 1e-9


# highest WE under CLEAR
def test_highest_finds_the_peak_inside_the_window():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert standby.highest(times, [0.0, 0.1, 0.3, 0.2, 1.8], 0.5, 3.5) == pytest.approx(1.0)
    assert standby.highest(times, [0.0, 0.3, 0.1, 0.2, 0.0], 0.5, 3.5) == pytest.approx(0.3)


def test_highest_ignores_what_lies_outside_the_window():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert standby.highest(times, [1.8, 0.0, 0.05, 0.0, 1.8], 1.0, 3.0) == pytest.approx(0.05)


def test_highest_refuses_a_missing_value():
    with pytest.raises(ValueError):
        standby.highest([0.0, 1.0, 2.0], [0.0, math.nan, 0.0], 0.0, 2.0)


def test_held_we_spans_clear_rise_to_clear_fall():
    times = numpy.array([0.0, standby.CLEAR_RISE - 1e-6, standby.CLEAR_RISE - 0.5e-6, 20e-6, 30e-6, 31e-6, 40e-6])
    we = numpy.array([1.8, 1.8, 0.0, 0.15, 0.0, 1.8, 1.8])
    done = numpy.array([1.8, 1.8, 0.0, 0.0, 0.02, 0.0, 0.0])
    highest_we, highest_done = standby.held_we({"time": times, "v(we)": we, "v(done1)": done}, 30e-6)
    assert highest_we == pytest.approx(0.15) and highest_done == pytest.approx(0.02)


def test_held_we_of_a_run_stopped_under_clear_ends_where_it_stopped():
    times = numpy.array([0.0, standby.CLEAR_RISE, 10e-6, 12e-6])
    we = numpy.array([0.0, 0.0, 0.0, 0.95])
    highest_we, _ = standby.held_we({"time": times, "v(we)": we, "v(done1)": we}, 30e-6)
    assert highest_we == pytest.approx(0.95)


def test_worst_takes_the_highest_in_either_order_and_fails_on_a_gap():
    assert standby.worst([0.001, 0.15]) == 0.15
    assert standby.worst([0.15, 0.001]) == 0.15
    assert math.isnan(standby.worst([0.001, math.nan]))
    assert math.isnan(standby.worst([]))


# gate inputs near mid-supply
def test_away_from_rails_names_only_the_mid_supply_inputs():
    levels = [("z1", 1e-6), ("zb1", 1.8), ("z2", 0.9), ("rst", 1.55), ("cmp", 0.31)]
    assert standby.away_from_rails(levels, 1.8) == ["cmp", "z2"]
    assert standby.away_from_rails(list(reversed(levels)), 1.8) == ["cmp", "z2"]


@pytest.mark.parametrize("levels, vdd", [([("z1", math.nan)], 1.8), ([], 1.8), ([("z1", 0.0)], 0.5)])
def test_away_from_rails_refuses_missing_levels(levels, vdd):
    with pytest.raises(ValueError):
        standby.away_from_rails(levels, vdd)


# wait search
def search(boundary, waits, runs=3):
    asked = []

    def passes(wait):
        asked.append(wait)
        return wait >= boundary

    wait, tried = standby.shortest_passing(waits, passes, runs)
    return wait, tried, asked


@pytest.mark.parametrize("boundary, expected", [(0.1, 0.5), (0.5, 0.5), (0.6, 0.75), (0.8, 1.0), (1.5, 2.0)])
def test_search_finds_the_shortest_passing_wait(boundary, expected):
    wait, tried, asked = search(boundary, [0.5, 0.75, 1.0, 2.0])
    assert wait == expected
    assert len(asked) <= 3 and [item[0] for item in tried] == asked


def test_search_gives_the_same_answer_for_waits_in_either_order():
    assert search(0.8, [2.0, 1.0, 0.75, 0.5])[0] == 1.0
    assert search(0.8, [0.5, 0.75, 1.0, 2.0])[0] == 1.0


def test_search_gives_nan_when_no_wait_passes():
    wait, tried, _ = search(5.0, [0.5, 0.75, 1.0, 2.0])
    assert math.isnan(wait) and tried[-1] == (2.0, False)


def test_search_stops_at_its_run_count():
    wait, tried, asked = search(1.5, [0.5, 0.75, 1.0, 2.0], runs=2)
    assert math.isnan(wait) and len(asked) == 2


def test_search_counts_a_frame_without_a_count_as_failing():
    wait, _ = standby.shortest_passing([0.5, 1.0, 2.0], lambda wait: math.nan == 144 if wait < 2.0 else True, 3)
    assert wait == 2.0


@pytest.mark.parametrize("waits", [[], [0.5, math.nan], [-0.5, 1.0], [1.0, 1.0]])
def test_search_refuses_garbled_waits(waits):
    with pytest.raises(ValueError):
        standby.shortest_passing(waits, lambda wait: True, 3)


# bench sources
def test_sources_hold_clear_high_across_the_standby():
    wait = 1e-6
    back = standby.IBIAS_OFF + standby.STANDBY
    sink, clear = standby.sources(5e-6, 1.8, back + wait)
    sink, clear = pwl_points(sink), pwl_points(clear)
    assert level_at(sink, standby.IBIAS_OFF - 20e-9) == pytest.approx(5e-6)
    assert level_at(sink, standby.IBIAS_OFF + 20e-9) == 0.0
    assert level_at(sink, back - 20e-9) == 0.0
    assert level_at(sink, back + 20e-9) == pytest.approx(5e-6)
    assert level_at(clear, standby.CLEAR_RISE - 2e-9) == 0.0
    for time in (standby.IBIAS_OFF - 100e-9, back, back + wait - 2e-9):
        assert level_at(clear, time) == pytest.approx(1.8)
    assert level_at(clear, back + wait + 2e-9) == 0.0
    for points in (sink, clear):
        assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:]))


def test_netlist_swaps_the_sink_and_clear_and_starts_the_frame_after_clear(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt counter VDD VSS\n.ends counter\n")
    lines, frame, train = standby.netlist("header.spice", str(cells), 1.8, 5e-6, 1e-6, 166, 50e-9)
    clear_fall = standby.IBIAS_OFF + standby.STANDBY + 1e-6
    assert frame.first_rise == pytest.approx(clear_fall + standby.FIRST_AFTER_CLEAR)
    assert len(frame.rises()) == 166 and train.rises == frame.rises()
    assert sum(line.startswith("Ib ") for line in lines) == 1
    assert sum(line.startswith("Vclr ") for line in lines) == 1
    sink = pwl_points(next(line for line in lines if line.startswith("Ib ")))
    assert level_at(sink, standby.IBIAS_OFF + 1e-6) == 0.0
    assert "Rib ib 0 10meg" in lines and "Cib ib 0 0.5p" in lines


def test_netlist_fails_when_the_channel_bench_changes_its_sink(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt counter VDD VSS\n.ends counter\n")
    original = channel.netlist
    monkeypatch.setattr(channel, "netlist", lambda *args, **kwargs: [line for line in original(*args, **kwargs) if not line.startswith("Ib ")])
    with pytest.raises(ValueError):
        standby.netlist("header.spice", str(cells), 1.8, 5e-6, 1e-6, 166, 50e-9)
