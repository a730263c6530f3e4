#!/usr/bin/env python3
"""Model bench: block parameters, the model in Icarus, and each stage's trip on transistors."""

import os
import resource
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from countbench import blocks, channel  # noqa: E402
from countbench.levels import sample  # noqa: E402
from countbench.model import (DECISION_CHECKS, DECISION_KNOTS, TripSearch, comparator_parameters, decision_lag,  # noqa: E402
                              hold_parameters, LEAK_NAMES, leakage_parameters, output_rose, overdrive_tag, parameter_package,
                              switch_parameters, timing_parameters, trip_steps)
from countbench.spice import Session, SpiceError, progress, signoff_environment  # noqa: E402
from countbench.trim import TrimError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = [os.path.join(ROOT, "model", name) for name in ("hold_comparator.sv", "stage1.sv", "stage2.sv", "counter.sv")]
TRIP_BENCH = os.path.join(ROOT, "model", "trip_search.sv")
STEER_GATE = os.path.join(ROOT, "benches", "steer_gate.spice")

# trip route: low range, pulses at 10 Mcps, then time for the slowest decision
PERIOD = 100e-9
SETTLE = 1e-6
STEP = 25e-3
BRACKET = (-1.5 * STEP, 1.5 * STEP)
ITERATIONS = 9
# stage one's threshold while it steers every pulse into stage two: 50 mV below V0, so its
# comparator stays high and Done stays set, lowered only after CLRI has released
FILL_THRESHOLD = [(channel.SUPPLY_RAMP, 0.7), (4.3e-6, 0.7), (4.35e-6, -0.05)]
STAGES = {
    1: {"pulses": 11, "nominal": channel.THRESHOLDS["vref1l"]},
    2: {"pulses": 12, "nominal": channel.THRESHOLDS["vref2l"]},
}

SWITCH_FIGURES = ["charge_0mv_fc", "charge_150mv_fc", "charge_300mv_fc", "charge_450mv_fc", "charge_600mv_fc", "charge_300mv_20ns_fc"]
OFFSET_FIGURES = ["offset_stage%d_%s_mv" % (stage, side) for stage in (1, 2) for side in ("low", "high")] + ["offset_gate_mv"]
HOLD_FIGURES = (["v0_stage1_mv", "v0_stage2_mv", "level_seg1_mv", "level_seg6_mv"]
                + ["cap_stage%d_seg%d_ff" % (stage, index) for stage in (1, 2) for index in range(1, 7)])
LEAK_FIGURES = ["leak_stage%d_%s_pa" % (stage, level) for stage in (1, 2) for level in LEAK_NAMES]
GATE_FIGURES = ["clri_release_ns", "latch_close_ns", "latch_open_ns", "done_set_ns", "decision_window_ns", "steer_delay_ns",
                "steer_width_ns", "reset_release_ns", "done_clear_ns", "we_set_ns", "clri_set_ns", "clri_after_comparator_ns",
                "clri_after_clear_ns", "we_clear_ns", "cmp_after_rise_ns", "comp2_after_rise_ns"]
GATE_THRESHOLD = 12.5e-3


def decision_figures():
    names = ["decision_stage%d_%s_%s_ns" % (stage, side, overdrive_tag(overdrive))
             for stage in (1, 2) for side in ("low", "high") for overdrive in DECISION_KNOTS]
    names += ["decision_stage%d_low_%s_ns" % (stage, overdrive_tag(overdrive)) for stage in (1, 2) for overdrive in DECISION_CHECKS]
    names += ["decision_gate_%s_ns" % overdrive_tag(overdrive) for overdrive in DECISION_KNOTS]
    return names + ["recovery_stage%d_%s_ns" % (stage, side) for stage in (1, 2) for side in ("low", "high")]


def block_parameters(header, cells, workdir, bias):
    """Run the block decks and return both stages' parameters, the decision table's worst error at
    its check points, and the gate figures."""
    deck = lambda name: os.path.join(ROOT, "benches", name)  # noqa: E731
    common = {"ibias": bias}
    switch = blocks.run(deck("model_switch.sp"), header, cells, workdir, SWITCH_FIGURES, [STEER_GATE], common, progress)
    offsets = blocks.run(deck("model_offset.sp"), header, cells, workdir, OFFSET_FIGURES, [], common, progress)
    decision_parameters = dict(common, offset_l=offsets["offset_stage1_low_mv"] * 1e-3, offset_h=offsets["offset_stage1_high_mv"] * 1e-3,
                               offset_g=offsets["offset_gate_mv"] * 1e-3)
    decisions = blocks.run(deck("model_decision.sp"), header, cells, workdir, decision_figures(), [], decision_parameters, progress)
    top = channel.wiring(cells)
    hold = blocks.run(deck("model_hold.sp"), header, cells, workdir, HOLD_FIGURES, top, common, progress)
    leakage = blocks.run(deck("model_leakage.sp"), header, cells, workdir, LEAK_FIGURES, top, common, progress)
    gates = blocks.run(deck("model_gates.sp"), header, cells, workdir, GATE_FIGURES, top, common, progress)

    timings = timing_parameters(gates)
    stages, worst = {}, 0.0
    for stage in (1, 2):
        comparator, residual = comparator_parameters(offsets, decisions, stage)
        worst = max(worst, residual)
        stages[stage] = dict(switch_parameters(switch), **hold_parameters(hold, stage), **leakage_parameters(leakage, stage),
                             **comparator, **timings[stage - 1])

    # the comparator's lag in the stage, from each stage's first step in the gates bench against
    # the comparator alone at the same threshold
    alone = [decisions["decision_gate_%s_ns" % overdrive_tag(knot)] * 1e-9 for knot in DECISION_KNOTS]
    offset = offsets["offset_gate_mv"] * 1e-3
    stages[1]["T_LAG"] = decision_lag(gates["cmp_after_rise_ns"] * 1e-9, 0.0, stages[1], GATE_THRESHOLD, offset, alone)
    stages[2]["T_LAG"] = decision_lag(gates["comp2_after_rise_ns"] * 1e-9, stages[1]["T_STEER"], stages[2], GATE_THRESHOLD, offset, alone)
    return stages, worst, gates


def model_trip(workdir, package, stage, report):
    """Run the trip search on the model in Icarus and return (boundary, first level, last level)."""
    setting = STAGES[stage]
    binary = os.path.join(workdir, "trip_search.vvp")
    sources = [package] + MODEL + [TRIP_BENCH]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", binary, "-s", "trip_search"] + sources, capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise SpiceError("iverilog failed: %s" % (compiled.stderr.strip() or compiled.stdout.strip()))
    low = setting["nominal"] + BRACKET[0]
    high = setting["nominal"] + BRACKET[1]
    arguments = ["+stage=%d" % stage, "+pulses=%d" % setting["pulses"], "+period=%.9g" % PERIOD, "+settle=%.9g" % SETTLE,
                 "+low=%.9g" % low, "+high=%.9g" % high, "+iterations=%d" % ITERATIONS]
    result = subprocess.run(["vvp", "-n", binary] + arguments, capture_output=True, text=True, cwd=workdir)
    with open(os.path.join(workdir, "trip_search_stage%d.log" % stage), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SpiceError("the model's trip search failed: %s" % result.stderr.strip())
    figures = blocks.read_figures(result.stdout, ["boundary", "first_level", "last_level", "both_seen"])
    if figures["both_seen"] != 1:
        raise SpiceError("the model's trip boundary of stage %d lies outside %.4g to %.4g V" % (stage, low, high))
    report("model stage %d: boundary %.3f mV, staircase %.3f to %.3f mV" % (stage, figures["boundary"] * 1e3,
                                                                              figures["first_level"] * 1e3, figures["last_level"] * 1e3))
    return figures["boundary"], figures["first_level"], figures["last_level"]


class TransistorStage:
    """One stage on transistors: does it trip within its first pulses at a given threshold?"""

    def __init__(self, session, header, cells, vdd, temperature, bias, stage):
        self.session, self.header, self.cells = session, header, cells
        self.vdd, self.temperature, self.bias, self.stage = vdd, temperature, bias, stage
        self.pulses = STAGES[stage]["pulses"]
        self.levels = None

    def tripped(self, vref):
        # Stage two counts through the channel's own SPAD path, with every pulse steered into it.
        if self.stage == 1:
            spad_pulses, thresholds = self.pulses, {"vref1l": vref}
            saved, hold, output = ("v(hold1)", "v(done1)", "v(sp)"), "v(hold1)", "v(done1)"
        else:
            spad_pulses, thresholds = self.pulses, {"vref1l": FILL_THRESHOLD, "vref2l": vref}
            saved, hold, output = ("v(hold2)", "v(we)", "v(sp)"), "v(hold2)", "v(we)"
        train = channel.Train(channel.FIRST_PULSE, PERIOD, spad_pulses)
        lines = channel.netlist(self.header, self.cells, self.vdd, self.bias, 0, channel.THRESHOLDS["vref1h"], [train], [],
                                "stage %d trip at %.4f mV" % (self.stage, vref * 1e3), thresholds=thresholds)
        stop = train.end() + SETTLE
        self.session.command("destroy all")
        if self.session.loaded:
            self.session.command("remcirc")
        self.session.load(lines)
        self.session.command("option temp=%g" % self.temperature)
        self.session.command("save time %s" % " ".join(saved))
        self.session.command("tran 0.1n %.12g 0 %g" % (stop, channel.MAX_STEP))
        time = self.session.vector("time")
        rises = [train.first_rise + index * PERIOD for index in range(spad_pulses)]
        pulse_levels = sample(time, self.session.vector("v(sp)"), [rise + 5e-9 for rise in rises])
        if min(pulse_levels) < 0.8 * self.vdd:
            raise SpiceError("stage %d: a pulse never reached the input" % self.stage)
        after = [train.first_rise - 2e-9, rises[-1] + channel.PULSE_WIDTH + 40e-9]
        self.levels = tuple(float(level) for level in sample(time, self.session.vector(hold), after))
        return output_rose(time, self.session.vector(output), train.first_rise - 5e-9, self.vdd / 2)


def main():
    environment = signoff_environment("model")
    if environment is None:
        return 2
    header, cells, workdir = environment["header"], environment["cells"], environment["workdir"]
    corner, vdd, temperature = environment["corner"], environment["vdd"], environment["temperature"]
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        progress("model: Icarus Verilog (iverilog, vvp) is not on PATH")
        return 1

    with open(os.path.join(workdir, "ngspice.log"), "w") as log:
        session = Session(log=log)
        try:
            progress("model at %s, %.2f V, %g C: trim at 1.8 V and 27 C" % (corner, vdd, temperature))
            bias, _ = channel.trim(session, header, cells)
            print("ibias_trim_ua = %.6g" % (bias * 1e6))

            # model parameters from the block benches
            stages, residual, gates = block_parameters(header, cells, workdir, bias)
            package = os.path.join(workdir, "parameters_%s.sv" % corner)
            with open(package, "w") as target:
                target.write(parameter_package(corner, stages[1], stages[2], "benches/model.py"))
            for stage in (1, 2):
                values = stages[stage]
                print("step_stage%d_mv = %.5g" % (stage, 1e3 * values["I_SWITCH"] * (10e-9 - values["T_LOST"]) / values["C_HOLD"]))
                print("v0_stage%d_mv = %.5g" % (stage, values["V0"] * 1e3))
                print("offset_stage%d_mv = %.5g" % (stage, values["OFFSET_LOW"] * 1e3))
            print("decision_check_error_ns = %.4g" % (residual * 1e9))
            print("decision_window_ns = %.4g" % gates["decision_window_ns"])
            for stage in (1, 2):
                print("decision_lag_stage%d_ns = %.4g" % (stage, stages[stage]["T_LAG"] * 1e9))

            # each stage's trip point, in the model and on transistors
            for stage in (1, 2):
                setting = STAGES[stage]
                boundary, first, last = model_trip(workdir, package, stage, progress)
                model_steps, _ = trip_steps(setting["nominal"], boundary, first, last, setting["pulses"])
                transistors = TransistorStage(session, header, cells, vdd, temperature, bias, stage)
                search = TripSearch(transistors.tripped, setting["nominal"] + BRACKET[0], setting["nominal"] + BRACKET[1], ITERATIONS)
                boundary = search.run(progress)
                first, last = transistors.levels
                transistor_steps, step = trip_steps(setting["nominal"], boundary, first, last, setting["pulses"])
                progress("stage %d: trip %.4f steps in the model, %.4f on transistors (staircase step %.3f mV)"
                         % (stage, model_steps, transistor_steps, step * 1e3))
                print("trip_model_stage%d_steps = %.5g" % (stage, model_steps))
                print("trip_transistor_stage%d_steps = %.5g" % (stage, transistor_steps))
                print("trip_error_stage%d_steps = %.5g" % (stage, abs(model_steps - transistor_steps)))
        except (SpiceError, TrimError, ValueError, KeyError) as failure:
            progress("model: %s" % failure)
            return 1

    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("cpu_minutes = %.3g" % ((usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime) / 60))
    return 0


if __name__ == "__main__":
    sys.exit(main())
