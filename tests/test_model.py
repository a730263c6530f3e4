"""Model parameters, block deck figures and the trip search."""

import math

import pytest

from countbench import blocks
from countbench.model import (DECISION_CHECKS, DECISION_KNOTS, STAGE1_NAMES, STAGE2_NAMES, TripSearch, comparator_parameters,
                              decision_lag, decision_time, fit_line, hold_parameters, knot_name, LEAK_LEVELS, LEAK_NAMES, leakage_parameters, output_rose,
                              overdrive_tag, parameter_package, switch_parameters, timing_parameters, trip_steps)
from countbench.spice import SpiceError


def test_figures_known_answer():
    text = "Circuit: x\ncharge_a = 5.095e+01\nnoise line = here\ncharge_b = -1.5\n"
    assert blocks.read_figures(text, ["charge_a", "charge_b"]) == {"charge_a": 50.95, "charge_b": -1.5}


@pytest.mark.parametrize("text", ["charge_a = 1\n", "charge_a = 1\ncharge_b = nan\n", "charge_a = 1\ncharge_b = abc\n",
                                  "charge_a = 1\ncharge_a = 2\ncharge_b = 3\n", ""])
def test_figures_missing_or_garbled_fail(text):
    with pytest.raises(SpiceError):
        blocks.read_figures(text, ["charge_a", "charge_b"])


def test_compose_drops_own_includes(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* Title\n.include cells/bias.spice\nR1 a 0 1k\n.end\n")
    text = blocks.compose(str(deck), "/h.spice", "/c.spice", ["/x.spice"], {"ibias": 5e-6})
    lines = text.splitlines()
    assert lines[0] == "* Title"
    assert lines[1:4] == [".include /h.spice", ".include /c.spice", ".include /x.spice"]
    assert ".param ibias=5e-06" in lines
    assert ".include cells/bias.spice" not in lines
    assert "R1 a 0 1k" in lines


def test_empty_deck_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("")
    with pytest.raises(SpiceError):
        blocks.compose(str(deck), "/h", "/c", [], {})


def test_line_known_answer():
    intercept, slope, residual = fit_line([0, 1, 2], [1, 3, 5])
    assert intercept == pytest.approx(1)
    assert slope == pytest.approx(2)
    assert residual == pytest.approx(0, abs=1e-12)
    with pytest.raises(ValueError):
        fit_line([1], [1])


def charges(current, slope, lost):
    levels = {"0mv": 0.0, "150mv": 0.15, "300mv": 0.3, "450mv": 0.45, "600mv": 0.6}
    figures = {"charge_%s_fc" % name: (current + slope * level) * (10e-9 - lost) * 1e15 for name, level in levels.items()}
    figures["charge_300mv_20ns_fc"] = (current + slope * 0.3) * (20e-9 - lost) * 1e15
    return figures


@pytest.mark.parametrize("lost", [-0.04e-9, 0.3e-9])
def test_switch_known_answer(lost):
    parameters = switch_parameters(charges(5.07e-6, -5e-8, lost))
    assert parameters["I_SWITCH"] == pytest.approx(5.07e-6, rel=1e-6)
    assert parameters["I_SLOPE"] == pytest.approx(-5e-8, rel=1e-4)
    assert parameters["T_LOST"] == pytest.approx(lost, abs=1e-15)


def test_switch_without_more_charge_fails():
    figures = charges(5e-6, 0, 0)
    figures["charge_300mv_20ns_fc"] = figures["charge_300mv_fc"]
    with pytest.raises(ValueError):
        switch_parameters(figures)


def hold_figures(stage, v0, base, slope):
    figures = {"v0_stage%d_mv" % stage: v0 * 1e3, "level_seg1_mv": 50.0, "level_seg6_mv": 550.0}
    for index in range(1, 7):
        level = 0.05 + (index - 1) * 0.1
        figures["cap_stage%d_seg%d_ff" % (stage, index)] = (base + slope * level) * 1e15
    return figures


def test_hold_known_answer():
    parameters = hold_parameters(hold_figures(2, -2.3e-3, 2.02e-12, 8e-15), 2)
    assert parameters["V0"] == pytest.approx(-2.3e-3)
    assert parameters["C_HOLD"] == pytest.approx(2.02e-12)
    assert parameters["C_SLOPE"] == pytest.approx(8e-15)


def test_hold_with_reset_stuck_on_fails():
    figures = hold_figures(1, 0, 2e-12, 0)
    figures["level_seg6_mv"] = figures["level_seg1_mv"] + 2.0
    with pytest.raises(ValueError):
        hold_parameters(figures, 1)


def test_hold_negative_capacitance_fails():
    figures = hold_figures(1, 0, 2e-12, 0)
    figures["cap_stage1_seg3_ff"] = -5.0
    with pytest.raises(ValueError):
        hold_parameters(figures, 1)


def test_leakage_points_in_level_order_and_in_amperes():
    print("four forced levels map to LEAK_0 (25 mV) up to LEAK_3 (575 mV), pA to A")
    figures = {"leak_stage2_step_pa": 0.02, "leak_stage2_low_pa": 0.5, "leak_stage2_mid_pa": 0.66,
               "leak_stage2_top_pa": 0.97, "leak_stage1_step_pa": 9.0, "leak_stage1_low_pa": 9.0,
               "leak_stage1_mid_pa": 9.0, "leak_stage1_top_pa": 9.0}
    points = leakage_parameters(figures, 2)
    assert [points["LEAK_%d" % index] for index in range(4)] == pytest.approx([0.02e-12, 0.5e-12, 0.66e-12, 0.97e-12])
    assert LEAK_LEVELS == (0.025, 0.15, 0.3, 0.575)
    reversed_points = leakage_parameters({"leak_stage1_%s_pa" % name: value for name, value in
                                          zip(LEAK_NAMES, (0.97, 0.66, 0.5, 0.02))}, 1)
    assert reversed_points["LEAK_0"] == pytest.approx(0.97e-12) and reversed_points["LEAK_3"] == pytest.approx(0.02e-12)


def test_leakage_needs_every_level():
    with pytest.raises(KeyError):
        leakage_parameters({"leak_stage1_top_pa": 1.0, "leak_stage1_step_pa": 0.1}, 1)

def law(overdrive, stage=1, side="low"):
    """A decision time that follows 1/sqrt of the overdrive, scaled per stage and side."""
    return (1.0 + 0.1 * stage + (0.05 if side == "high" else 0.0)) * 45e-9 * math.sqrt(1e-3 / overdrive)


def test_decision_table_known_answer():
    times = [law(knot) for knot in DECISION_KNOTS]
    for overdrive in (0.2e-3, 0.5e-3, 2.5e-3, 12.5e-3, 40e-3):
        assert decision_time(overdrive, DECISION_KNOTS, times) == pytest.approx(law(overdrive), rel=1e-9)


def test_decision_table_segments_both_orders():
    times = [60e-9, 40e-9, 21e-9, 11e-9]
    assert decision_time(1.25e-3, DECISION_KNOTS, times) == pytest.approx(40e-9)
    assert decision_time(3e-3, DECISION_KNOTS, times) < decision_time(2e-3, DECISION_KNOTS, times)
    with pytest.raises(ValueError):
        decision_time(0.0, DECISION_KNOTS, times)


def test_knot_names():
    assert [knot_name(knot) for knot in DECISION_KNOTS] == ["0MV5", "1MV25", "5MV", "20MV"]
    assert set("DECISION_LOW_%s" % knot_name(knot) for knot in DECISION_KNOTS) <= set(STAGE2_NAMES)


def decision_table(offset_bump=0.0):
    decisions = {}
    for stage in (1, 2):
        for side in ("low", "high"):
            for overdrive in DECISION_KNOTS:
                decisions["decision_stage%d_%s_%s_ns" % (stage, side, overdrive_tag(overdrive))] = law(overdrive, stage, side) * 1e9
        for overdrive in DECISION_CHECKS:
            decisions["decision_stage%d_low_%s_ns" % (stage, overdrive_tag(overdrive))] = law(overdrive, stage) * 1e9 + offset_bump
        decisions["recovery_stage%d_low_ns" % stage] = 4.0 + stage
    return decisions


def test_comparator_stage_and_side():
    offsets = {"offset_stage1_low_mv": -1.2, "offset_stage1_high_mv": -1.3, "offset_stage2_low_mv": 0.4, "offset_stage2_high_mv": 0.5}
    parameters, worst = comparator_parameters(offsets, decision_table(), 2)
    assert parameters["OFFSET_LOW"] == pytest.approx(0.4e-3)
    assert parameters["OFFSET_HIGH"] == pytest.approx(0.5e-3)
    assert parameters["DECISION_LOW_5MV"] == pytest.approx(law(5e-3, 2))
    assert parameters["DECISION_HIGH_0MV5"] == pytest.approx(law(0.5e-3, 2, "high"))
    assert parameters["T_RECOVER"] == pytest.approx(6e-9)
    assert worst < 1e-15
    _, worst = comparator_parameters(offsets, decision_table(offset_bump=0.7), 1)
    assert worst == pytest.approx(0.7e-9)


def test_decision_that_grows_with_overdrive_fails():
    offsets = {"offset_stage1_low_mv": 0, "offset_stage1_high_mv": 0}
    decisions = decision_table()
    decisions["decision_stage1_low_20_ns"] = 99.0
    with pytest.raises(ValueError):
        comparator_parameters(offsets, decisions, 1)


def gate_figures():
    return {"latch_close_ns": 0.4, "latch_open_ns": 0.5, "done_set_ns": 0.45, "steer_delay_ns": 0.4, "reset_release_ns": 0.6,
            "clri_set_ns": 1.0, "clri_release_ns": 1.1, "we_set_ns": 0.44}


def test_timings_in_seconds():
    stage1, stage2 = timing_parameters(gate_figures())
    assert stage1["T_CLOSE"] == pytest.approx(0.4e-9)
    assert stage1["T_OPEN"] == pytest.approx(0.5e-9)
    assert stage1["T_CLRI"] == pytest.approx(1.1e-9)
    assert stage2["T_WE"] == pytest.approx(0.44e-9)


def test_negative_timing_fails():
    figures = gate_figures()
    figures["latch_open_ns"] = -0.2
    with pytest.raises(ValueError):
        timing_parameters(figures)


def test_package_lists_every_parameter():
    stage1 = {name: 1.0 for name in STAGE1_NAMES}
    stage2 = {name: 2.0 for name in STAGE2_NAMES}
    text = parameter_package("tt", stage1, stage2, "benches/model.py")
    assert "package counter_parameters;" in text
    assert "localparam real STAGE1_T_CLRI = 1;" in text
    assert "localparam real STAGE2_T_WE = 2;" in text
    del stage2["T_WE"]
    with pytest.raises(ValueError):
        parameter_package("tt", stage1, stage2, "x")
    stage2["T_WE"] = float("nan")
    with pytest.raises(ValueError):
        parameter_package("tt", stage1, stage2, "x")


def test_search_finds_boundary():
    search = TripSearch(lambda vref: vref < 0.2751, 0.25, 0.30, 10)
    assert search.run() == pytest.approx(0.2751, abs=0.05 / 2 ** 10)


@pytest.mark.parametrize("boundary", [0.20, 0.35])
def test_search_outside_bracket_fails(boundary):
    search = TripSearch(lambda vref: vref < boundary, 0.25, 0.30, 8)
    with pytest.raises(ValueError):
        search.run()


def test_trip_steps_known_answer():
    steps, step = trip_steps(0.2625, 0.275, -0.0025, 0.2725, 11)
    assert step == pytest.approx(0.025)
    assert steps == pytest.approx(10.5)
    above, _ = trip_steps(0.2625, 0.2500, -0.0025, 0.2725, 11)
    assert above == pytest.approx(11.5)
    with pytest.raises(ValueError):
        trip_steps(0.2625, 0.275, 0.3, 0.2, 11)


def test_output_rose_after_a_time():
    times = [0.0, 1e-6, 2e-6, 3e-6]
    assert output_rose(times, [1.8, 0.0, 0.0, 1.8], 1.5e-6, 0.9)
    assert not output_rose(times, [1.8, 0.0, 0.0, 0.1], 1.5e-6, 0.9)


@pytest.mark.parametrize("times, values, after", [([0.0, 1.0], [0.0], 0.5), ([0.0, 1.0], [0.0, 1.0], 2.0), ([0.0], [0.0], 0.0)])
def test_output_rose_garbled_fails(times, values, after):
    with pytest.raises(ValueError):
        output_rose(times, values, after, 0.5)


def flat_stage():
    return {"V0": 0.0, "I_SWITCH": 5e-6, "I_SLOPE": 0.0, "T_LOST": 0.0, "C_HOLD": 2e-12, "C_SLOPE": 0.0}


ALONE = [law(knot) for knot in DECISION_KNOTS]


@pytest.mark.parametrize("lag", [2e-9, -0.5e-9])
def test_decision_lag_known_answer(lag):
    # a 25 mV step crosses 12.5 mV halfway through the 10 ns pulse and ends 12.5 mV above it
    measured = 1e-9 + 5e-9 + law(12.5e-3) + lag
    assert decision_lag(measured, 1e-9, flat_stage(), 12.5e-3, 0.0, ALONE) == pytest.approx(lag, abs=1e-15)


def test_decision_lag_with_offset():
    # an offset of -2.5 mV moves the crossing 1 ns earlier and the overdrive to 15 mV
    measured = 4e-9 + law(15e-3)
    assert decision_lag(measured, 0.0, flat_stage(), 12.5e-3, -2.5e-3, ALONE) == pytest.approx(0.0, abs=1e-15)


def test_decision_lag_without_crossing_fails():
    with pytest.raises(ValueError):
        decision_lag(20e-9, 0.0, flat_stage(), 30e-3, 0.0, ALONE)
