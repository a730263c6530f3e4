"""Tests of the long-frame bench's level comparison and netlist options."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

from long_frame import CHECK_RUNS, LONG_OPTIONS, largest, periodic_rises, with_options  # noqa: E402

from countbench import channel  # noqa: E402
from countbench.spice import SpiceError  # noqa: E402


def test_largest_keeps_the_sign():
    assert largest([0.5e-3, -1.5e-3, 1e-3]) == -1.5e-3
    assert largest([-0.5e-3, 1.5e-3]) == 1.5e-3
    with pytest.raises(ValueError):
        largest([])


def test_with_options_replaces_the_one_options_line():
    lines = ["title", channel.OPTIONS, "R1 a 0 1k", ".end"]
    assert with_options(lines, LONG_OPTIONS) == ["title", LONG_OPTIONS, "R1 a 0 1k", ".end"]
    with pytest.raises(SpiceError):
        with_options(["title", ".end"], LONG_OPTIONS)
    with pytest.raises(SpiceError):
        with_options(["title", channel.OPTIONS, channel.OPTIONS], LONG_OPTIONS)


def test_long_settings_set_a_low_gmin_and_each_trial_differs_from_its_reference():
    assert "gmin=1e-15" in LONG_OPTIONS and "abstol=1e-10" in LONG_OPTIONS
    runs = {name: (options, step) for name, options, step, _ in CHECK_RUNS}
    assert "abstol=1e-12" in runs["abstol_1e_12"][0] and "abstol=1e-10" not in runs["abstol_1e_12"][0]
    for name, options, step, against in CHECK_RUNS:
        if against is not None:
            assert (options, step) != runs[against]


def test_periodic_rises_start_at_the_first_pulse():
    rises = periodic_rises(20e-6, 3)
    assert rises == pytest.approx([channel.FIRST_PULSE, channel.FIRST_PULSE + 20e-6, channel.FIRST_PULSE + 40e-6])


def test_held_train_keeps_the_pulses_and_adds_flat_points_after_each():
    from long_frame import DECISION_SPAN, LEAD_SPAN, HeldTrain
    print("two pulses 20 us apart: a lead-in before each, the pulse, and the flat points after it")
    rises = periodic_rises(20e-6, 2)
    line, = HeldTrain(rises).source("Vsp", "a", "0", 1.8)
    values = [float(word) for word in line[line.index("(") + 1:line.rindex(")")].split()]
    times, levels = values[0::2], values[1::2]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert sum(1 for level in levels if level == 1.8) == 4
    flat = int(DECISION_SPAN / channel.MAX_STEP)
    lead = int(LEAD_SPAN / channel.MAX_STEP)
    assert len(times) == 1 + 2 * (lead + 4 + flat)
    start = rises[0] - 0.25e-9
    assert times[1] == pytest.approx(start - LEAD_SPAN) and levels[1] == 0.0
    fall = rises[0] + 10e-9 + 0.25e-9
    assert times[1 + lead + 4] == pytest.approx(fall + channel.MAX_STEP) and levels[1 + lead + 4] == 0.0
