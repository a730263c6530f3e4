"""Tests of the frame checks on simulated waveforms."""

import math

import numpy
import pytest

from countbench.channel import check_pulses, measure_frame, stage_margins
from countbench.frames import Frame
from countbench.spice import SpiceError

VDD = 1.8
PERIOD = 200e-9


def train(rises, times, skip=()):
    """Return a SPAD waveform with 10 ns pulses at the given 50 % rise times, leaving out some."""
    values = numpy.zeros_like(times)
    for index, rise in enumerate(rises):
        if index not in skip:
            values[(times >= rise) & (times < rise + 10e-9)] = VDD
    return values


def step(times, at, low=0.0, high=VDD):
    return numpy.where(times >= at, high, low)


def waves_for(frame, we_at, comparator_at, skip=()):
    times = numpy.arange(0.0, frame.first_rise + (frame.supplied + 1) * frame.period, 0.5e-9)
    return {
        "time": times,
        "v(sp)": train(frame.rises(), times, skip),
        "v(we)": step(times, we_at),
        "v(xc.comp2)": step(times, comparator_at),
    }


def frame_of(supplied=166):
    return Frame("A", PERIOD, supplied, first_rise=4.5e-6, window=4.4e-6)


def test_count_is_taken_at_we():
    frame = frame_of()
    we = frame.rises()[143] + 12e-9
    measure_frame(frame, waves_for(frame, we, we - 0.3e-9), VDD)
    assert frame.count == 144


def test_we_before_the_comparator_is_refused():
    frame = frame_of()
    we = frame.rises()[143] + 12e-9
    with pytest.raises(SpiceError, match="before stage two's comparator"):
        measure_frame(frame, waves_for(frame, we, we + 2e-9), VDD)


def test_missing_we_gives_nan_with_a_reason():
    frame = frame_of()
    measure_frame(frame, waves_for(frame, 1.0, 1.0), VDD)
    assert math.isnan(frame.count) and "no WE" in frame.reason


def test_a_pulse_that_never_reached_spad_is_refused():
    frame = frame_of()
    we = frame.rises()[143] + 12e-9
    with pytest.raises(SpiceError, match="pulse 31 of 144"):
        measure_frame(frame, waves_for(frame, we, we - 0.3e-9, skip=(30,)), VDD)


def test_a_pulse_after_we_is_not_checked():
    frame = frame_of()
    we = frame.rises()[143] + 12e-9
    frame.we_time = we
    check_pulses(frame, waves_for(frame, we, we, skip=(150,)), VDD)


def test_margins_of_a_simulated_staircase():
    frame = frame_of(166)
    frame.we_time = frame.rises()[143] + 12e-9
    times = numpy.arange(0.0, frame.first_rise + 170 * PERIOD, 1e-9)
    hold1 = numpy.full_like(times, -0.002)
    hold2 = numpy.full_like(times, -0.002)
    level1, level2 = -0.002, -0.002
    for index, rise in enumerate(frame.rises()):
        after = times >= rise + 10e-9
        if index % 12 == 11:
            level1 = -0.002
            level2 += 0.025
        else:
            level1 += 0.025
        hold1[after] = level1
        hold2[after] = level2
    margins = stage_margins(frame, {"time": times, "v(hold1)": hold1, "v(hold2)": hold2}, (0.2625, 0.2875))
    trips, step_size, overdrive, margin = margins["stage1"]
    assert trips == 11 and step_size == pytest.approx(0.025)
    assert overdrive == pytest.approx((0.273 - 0.2625) / 0.025) and margin == pytest.approx((0.2625 - 0.248) / 0.025)
    assert margins["stage2"][0] == 12


def test_margins_read_a_stage_two_step_that_ends_late():
    print("stage two's step lands 15 ns after its pulse ends; the step must read 25 mV, not 22")
    frame = frame_of(166)
    frame.we_time = frame.rises()[143] + 12e-9
    times = numpy.arange(0.0, frame.first_rise + 170 * PERIOD, 0.5e-9)
    hold1 = numpy.full_like(times, -0.002)
    hold2 = numpy.full_like(times, -0.002)
    level1, level2 = -0.002, -0.002
    for index, rise in enumerate(frame.rises()):
        if index % 12 == 11:
            level1 = -0.002
            hold2[times >= rise + 10e-9] = level2 + 0.022
            level2 += 0.025
            hold2[times >= rise + 25e-9] = level2
        else:
            level1 += 0.025
        hold1[times >= rise + 10e-9] = level1
    margins = stage_margins(frame, {"time": times, "v(hold1)": hold1, "v(hold2)": hold2}, (0.2625, 0.2875))
    assert margins["stage2"][0] == 12 and margins["stage2"][1] == pytest.approx(0.025)
    assert margins["stage1"][1] == pytest.approx(0.025)


def test_margins_of_a_frame_that_stops_soon_after_its_last_pulse():
    print("the waveform ends 12 ns after the last pulse's rise, as a frame that stops at WE does")
    frame = frame_of(166)
    last = frame.rises()[143]
    frame.we_time = last + 11e-9
    times = numpy.arange(0.0, last + 12e-9, 0.5e-9)
    hold1 = numpy.full_like(times, -0.002)
    hold2 = numpy.full_like(times, -0.002)
    level1, level2 = -0.002, -0.002
    for index, rise in enumerate(frame.rises()[:144]):
        if index % 12 == 11:
            level1 = -0.002
            level2 += 0.025
        else:
            level1 += 0.025
        hold1[times >= rise + 10e-9] = level1
        hold2[times >= rise + 10e-9] = level2
    margins = stage_margins(frame, {"time": times, "v(hold1)": hold1, "v(hold2)": hold2}, (0.2625, 0.2875))
    assert margins["stage2"][0] == 12 and margins["stage2"][1] == pytest.approx(0.025)


def test_wiring_is_left_out_where_the_netlist_holds_the_drawn_counter(tmp_path):
    from countbench.channel import TOP, wiring
    drawn = tmp_path / "drawn.spice"
    drawn.write_text("* counter, extracted by Magic\n.subckt counter VDD VSS\n.ends counter\n")
    parts = tmp_path / "parts.spice"
    parts.write_text("* stage one\n.subckt stage1 VDD VSS\n.ends stage1\n.subckt counter_pair VDD VSS\n.ends counter_pair\n")
    assert wiring(str(drawn)) == []
    assert wiring(str(parts)) == [TOP]
    with pytest.raises(OSError):
        wiring(str(tmp_path / "missing.spice"))


def sources(lines, name):
    return [line for line in lines if line.split()[0].lower() == name]


def test_netlist_takes_threshold_points_and_moves_the_sources_ground(tmp_path):
    from countbench.channel import netlist
    cells = tmp_path / "cells.spice"
    cells.write_text("* counter, extracted by Magic\n.subckt counter VDD VSS\n.ends counter\n")
    points = [(1e-6, 0.7), (4.3e-6, 0.7), (4.35e-6, -0.05)]
    plain = netlist("h.spice", str(cells), 1.8, 5e-6, 0, 0.5625, [], [], "test", thresholds={"vref1l": points})
    assert sources(plain, "vvref1l") == ["Vvref1l vref1l_src 0 pwl(0 0 1e-06 0.7 4.3e-06 0.7 4.35e-06 -0.05)"]
    assert sources(plain, "vvref2h") == ["Vvref2h vref2h_src 0 pwl(0 0 1e-06 0.5875)"]
    assert not sources(plain, "vrefgnd")

    # the sources' ground below VSS puts every VREF source on it, and the bus capacitors stay on VSS
    moved = netlist("h.spice", str(cells), 1.8, 5e-6, 0, 0.5625, [], [], "test", vref_ground=-1.25e-3)
    assert sources(moved, "vrefgnd") == ["Vrefgnd refgnd 0 -0.00125"]
    for name in ("vref1l", "vref1h", "vref2l", "vref2h"):
        assert sources(moved, "v" + name)[0].split()[2] == "refgnd"
        assert sources(moved, "c" + name) == ["C%s %s 0 1p" % (name, name)]
