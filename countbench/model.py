"""Model parameters from the block benches, the model's parameter file and the trip search."""

import math

import numpy

PULSE_WIDTHS = (10e-9, 20e-9)
SWITCH_LEVELS = (0.0, 0.15, 0.3, 0.45, 0.6)
DECISION_KNOTS = (0.5e-3, 1.25e-3, 5e-3, 20e-3)
DECISION_CHECKS = (2.5e-3, 12.5e-3)
HOLD_SEGMENTS = 6
# 5 uA for 200 ns climbs 0.5 V on 2 pF; a node held by its reset switch barely moves
MINIMUM_CLIMB = 0.3


def fit_line(xs, ys):
    """Return (intercept, slope, largest residual) of a least-squares straight line."""
    xs = numpy.asarray(xs, dtype=float)
    ys = numpy.asarray(ys, dtype=float)
    if xs.size < 2 or xs.size != ys.size or numpy.ptp(xs) == 0:
        raise ValueError("a line needs two or more distinct points")
    slope, intercept = numpy.polyfit(xs, ys, 1)
    residual = float(numpy.max(numpy.abs(ys - (intercept + slope * xs))))
    return float(intercept), float(slope), residual


def switch_parameters(figures):
    """Return I_SWITCH, I_SLOPE and T_LOST from the charges of the switch bench (fC).

    A pulse of width w delivers i(v) (w - T_LOST); the 10 and 20 ns pulses at 0.3 V give the
    current and the lost time, and the 10 ns pulses at each level give the current's slope.
    """
    short = figures["charge_300mv_fc"] * 1e-15
    long = figures["charge_300mv_20ns_fc"] * 1e-15
    current = (long - short) / (PULSE_WIDTHS[1] - PULSE_WIDTHS[0])
    if not current > 0:
        raise ValueError("the 20 ns pulse delivered no more charge than the 10 ns one")
    lost = PULSE_WIDTHS[0] - short / current
    names = ("charge_0mv_fc", "charge_150mv_fc", "charge_300mv_fc", "charge_450mv_fc", "charge_600mv_fc")
    currents = [figures[name] * 1e-15 / (PULSE_WIDTHS[0] - lost) for name in names]
    intercept, slope, _ = fit_line(SWITCH_LEVELS, currents)
    return {"I_SWITCH": intercept, "I_SLOPE": slope, "T_LOST": lost}


def hold_parameters(figures, stage):
    """Return V0, C_HOLD and C_SLOPE of one stage from the hold bench."""
    low, high = figures["level_seg1_mv"] * 1e-3, figures["level_seg%d_mv" % HOLD_SEGMENTS] * 1e-3
    levels = numpy.linspace(low, high, HOLD_SEGMENTS)
    capacitances = [figures["cap_stage%d_seg%d_ff" % (stage, index)] * 1e-15 for index in range(1, HOLD_SEGMENTS + 1)]
    if min(capacitances) <= 0:
        raise ValueError("stage %d: a hold-node segment gave no positive capacitance" % stage)
    if high - low < MINIMUM_CLIMB:
        raise ValueError("stage %d: the injection moved HOLD by %.3g V only, so its reset never released" % (stage, high - low))
    intercept, slope, _ = fit_line(levels, capacitances)
    return {"V0": figures["v0_stage%d_mv" % stage] * 1e-3, "C_HOLD": intercept, "C_SLOPE": slope}


LEAK_LEVELS = (0.025, 0.15, 0.3, 0.575)
LEAK_NAMES = ("step", "low", "mid", "top")


def leakage_parameters(figures, stage):
    """Return LEAK_0 to LEAK_3 of one stage, its net currents out of HOLD (A) at the four forced
    levels of LEAK_LEVELS, from the bench's figures in pA."""
    return {"LEAK_%d" % index: figures["leak_stage%d_%s_pa" % (stage, name)] * 1e-12 for index, name in enumerate(LEAK_NAMES)}


def decision_time(overdrive, knots, times):
    """Return the decision time at an overdrive: a power law between neighbouring measured
    points, t = t_i (overdrive / v_i) ** -n_i, whose end segments extend beyond the points."""
    if not overdrive > 0:
        raise ValueError("the overdrive must be positive")
    segment = 0
    while segment < len(knots) - 2 and overdrive >= knots[segment + 1]:
        segment += 1
    low, high = knots[segment], knots[segment + 1]
    exponent = math.log(times[segment] / times[segment + 1]) / math.log(high / low)
    return times[segment] * (overdrive / low) ** -exponent


def overdrive_tag(overdrive):
    return ("%g" % (overdrive * 1e3)).replace(".", "p")


def comparator_parameters(offsets, decisions, stage):
    """Return one stage's comparator offsets, decision times at the knots and recovery, and the
    largest error of the interpolation at the check points (s)."""
    parameters = {
        "OFFSET_LOW": offsets["offset_stage%d_low_mv" % stage] * 1e-3,
        "OFFSET_HIGH": offsets["offset_stage%d_high_mv" % stage] * 1e-3,
        "T_RECOVER": decisions["recovery_stage%d_low_ns" % stage] * 1e-9,
    }
    tables = {}
    for side in ("low", "high"):
        times = [decisions["decision_stage%d_%s_%s_ns" % (stage, side, overdrive_tag(knot))] * 1e-9 for knot in DECISION_KNOTS]
        if any(not time > 0 for time in times) or any(later >= earlier for earlier, later in zip(times, times[1:])):
            raise ValueError("stage %d, %s thresholds: decision times must be positive and fall as the overdrive grows" % (stage, side))
        tables[side] = times
        for knot, time in zip(DECISION_KNOTS, times):
            parameters["DECISION_%s_%s" % (side.upper(), knot_name(knot))] = time
    worst = 0.0
    for check in DECISION_CHECKS:
        measured = decisions["decision_stage%d_low_%s_ns" % (stage, overdrive_tag(check))] * 1e-9
        worst = max(worst, abs(decision_time(check, DECISION_KNOTS, tables["low"]) - measured))
    return parameters, worst


def knot_name(knot):
    """Return a parameter suffix for an overdrive: 0MV5, 1MV25, 5MV, 20MV."""
    text = "%g" % (knot * 1e3)
    return text.replace(".", "MV") if "." in text else text + "MV"


def decision_lag(measured, start, stage, threshold, offset, times, width=PULSE_WIDTHS[0]):
    """Return how much later the comparator rises in the stage than alone (s): its rise after the
    pulse's start, less the crossing of threshold plus offset on the model's ramp from V0 over the
    pulse, less the comparator's decision time alone at that threshold (times at the knots)."""
    first = stage["V0"]
    current = stage["I_SWITCH"] + stage["I_SLOPE"] * first
    capacitance = stage["C_HOLD"] + stage["C_SLOPE"] * first
    last = first + current * (width - stage["T_LOST"]) / capacitance
    trip = threshold + offset
    if not first < trip < last:
        raise ValueError("the threshold %.4g V is not crossed by the first step, %.4g to %.4g V" % (trip, first, last))
    crossing = start + width * (trip - first) / (last - first)
    return measured - (crossing + decision_time(last - trip, DECISION_KNOTS, times))


def timing_parameters(figures):
    """Return the latch and gate timings of both stages (s) from the gates bench."""
    stage1 = {
        "T_CLOSE": figures["latch_close_ns"], "T_OPEN": figures["latch_open_ns"], "T_SET": figures["done_set_ns"],
        "T_STEER": figures["steer_delay_ns"], "T_RELEASE": figures["reset_release_ns"],
        "T_CLRI_SET": figures["clri_set_ns"], "T_CLRI": figures["clri_release_ns"],
    }
    stage2 = {"T_WE": figures["we_set_ns"]}
    for table in (stage1, stage2):
        for name, value in table.items():
            if not value > 0:
                raise ValueError("timing %s is %g ns; every timing must be positive" % (name, value))
            table[name] = value * 1e-9
    return stage1, stage2


COMMON_NAMES = (("V0", "C_HOLD", "C_SLOPE", "I_SWITCH", "I_SLOPE", "T_LOST", "LEAK_0", "LEAK_1", "LEAK_2", "LEAK_3", "OFFSET_LOW", "OFFSET_HIGH")
                + tuple("DECISION_%s_%s" % (side, knot_name(knot)) for side in ("LOW", "HIGH") for knot in DECISION_KNOTS)
                + ("T_RECOVER", "T_LAG"))
STAGE1_NAMES = COMMON_NAMES + ("T_CLOSE", "T_OPEN", "T_SET", "T_STEER", "T_RELEASE", "T_CLRI_SET", "T_CLRI")
STAGE2_NAMES = COMMON_NAMES + ("T_WE",)


def parameter_package(corner, stage1, stage2, source):
    """Return the SystemVerilog package of both stages' parameters."""
    lines = ["// Model parameters at %s" % corner,
             "// Generated by %s from its block benches; run it again rather than edit this file." % source,
             "`timescale 1ns / 1ps", "", "package counter_parameters;"]
    for prefix, names, values in (("STAGE1", STAGE1_NAMES, stage1), ("STAGE2", STAGE2_NAMES, stage2)):
        missing = [name for name in names if name not in values]
        if missing:
            raise ValueError("%s lacks %s" % (prefix.lower(), ", ".join(missing)))
        for name in names:
            value = values[name]
            if not math.isfinite(value):
                raise ValueError("%s_%s is %r" % (prefix, name, value))
            lines.append("  localparam real %s_%s = %.9g;" % (prefix, name, value))
    lines.append("endpackage")
    return "\n".join(lines) + "\n"


class TripSearch:
    """Bisection for the highest threshold at which a stage trips within its first pulses.

    tripped(vref) must be true below the boundary and false above it; both outcomes must be
    seen, or the boundary lay outside the bracket and the search fails.
    """

    def __init__(self, tripped, low, high, iterations):
        if not low < high or iterations < 1:
            raise ValueError("need low < high and one iteration or more")
        self.tripped, self.low, self.high, self.iterations = tripped, low, high, iterations

    def run(self, report=None):
        low, high = self.low, self.high
        seen = set()
        for _ in range(self.iterations):
            middle = (low + high) / 2
            outcome = bool(self.tripped(middle))
            seen.add(outcome)
            if report:
                report("trip search: VREF %.3f mV %s" % (middle * 1e3, "trips" if outcome else "does not trip"))
            if outcome:
                low = middle
            else:
                high = middle
        if seen != {True, False}:
            raise ValueError("the trip boundary lies outside %.4g to %.4g V" % (self.low, self.high))
        return (low + high) / 2


def output_rose(times, values, after, threshold):
    """Tell whether a waveform lies above threshold anywhere after a time."""
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if times.size < 2 or times.size != values.size:
        raise ValueError("waveform needs matching time and value arrays of two or more points")
    if not times[0] <= after < times[-1]:
        raise ValueError("time %.4g s lies outside the waveform" % after)
    return bool(values[times > after].max() > threshold)


def trip_steps(nominal, boundary, first, last, pulses):
    """Return the trip point in steps: pulses plus the threshold's distance above the boundary,
    in the staircase's own mean step from its first level to its level after the last pulse."""
    step = (last - first) / pulses
    if not step > 0:
        raise ValueError("the staircase did not climb")
    return pulses + (nominal - boundary) / step, step
