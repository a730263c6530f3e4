#!/usr/bin/env python3
"""Model records: count error against rate, count against hold time, dynamic range, transistor frames."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from countbench import channel  # noqa: E402
from countbench.arrivals import arrivals  # noqa: E402
from countbench.records import (FRAME_COLUMNS, MARGIN_NS, NOMINAL, TOLERANCE, RecordError, boundary_distance,  # noqa: E402
                                deciding_trips, dynamic_range, frame_row, frames_text, hold_limits, mean_and_spread,
                                parse_output, read_frame_errors, read_transistor_log, read_values, relative_ns)
from countbench.spice import progress  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "model", name) for name in ("hold_comparator.sv", "stage1.sv", "stage2.sv", "counter.sv", "frames_tb.sv")]
PACKAGE_FOLDERS = ["build/signoff/model/spec/model", "build/signoff/counter/spec/model"]
OUTPUT = os.path.join(ROOT, "build", "records")
CORNERS = ("tt", "tt_37", "ss_cold", "ff_hot")

# CLEAR's 50 % fall in the transistor benches, the origin of the rise times
CLEAR_FALL = channel.STARTUP_CLEAR + channel.STARTUP_CLEAR_WIDTH + channel.CLEAR_EDGE / 2

# rate record
RATES = [1e3, 2.6e3, 6.9e3, 1.8e4, 4.7e4, 1.2e5, 3.3e5, 8.6e5, 2.3e6, 5.9e6, 1.5e7, 2e7, 4e7]
RATE_FRAMES = 40
RATE_FIRST_SEED = 10000
SUPPLY_FACTOR = 5

# hold record: the longest exact period, then periodic and Poisson light from 100 cps to 1 Mcps
HOLD_CORNERS = ("tt", "tt_37", "ff_hot")
SWEEP_PERIODS = [100e-9 * 10 ** (index / 8) for index in range(57)]
REFINE_POINTS = 24
SEVERAL = 3
HOLD_RATES = [100 * 10 ** (index / 8) for index in range(33)]
HOLD_FRAMES = 40
HOLD_FIRST_SEED = 20000

# dynamic range: the corners at which it is given, and the records that it reads
RANGE_CORNERS = ("tt_37", "ff_hot")
RANGE_RECORDS = ("rate_frames.csv", "hold_frames.csv")

# transistor frames of make random
RANDOM_RATE = 20e6
RANDOM_SUPPLIED = 170
RANDOM_FIRST_SEED = 2001
RANDOM_FRAMES = 10
RANDOM_CORNERS = ("tt", "ss_cold")
RANDOM_RUN = os.path.join(ROOT, "build", "signoff", "random", "spec")
STAGE1_THRESHOLD = channel.THRESHOLDS["vref1l"]


def find_package(corner):
    """Return the parameter package of a corner, or None."""
    for folder in PACKAGE_FOLDERS:
        path = os.path.join(ROOT, folder, corner, "parameters_%s.sv" % corner)
        if os.path.isfile(path):
            return path
    return None


class Model:
    """The model compiled with one corner's package, running frame files in Icarus."""

    def __init__(self, corner):
        package = find_package(corner)
        if package is None:
            raise RecordError("no parameter package for %s under %s; run make model-parameters" % (corner, " or ".join(PACKAGE_FOLDERS)))
        self.corner = corner
        self.folder = os.path.join(OUTPUT, "work", corner)
        os.makedirs(self.folder, exist_ok=True)
        self.binary = os.path.join(self.folder, "frames_tb.vvp")
        progress("%s: compiling the model with %s" % (corner, os.path.relpath(package, ROOT)))
        compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", self.binary, "-s", "frames_tb", package] + SOURCES,
                                  capture_output=True, text=True)
        if compiled.returncode != 0 or compiled.stderr.strip():
            raise RecordError("iverilog at %s: %s" % (corner, compiled.stderr.strip() or compiled.stdout.strip()))

    def run(self, name, frames, levels=False):
        """Return the FrameResults of [(range name, rises in ns)]."""
        path = os.path.join(self.folder, name + ".frames")
        with open(path, "w") as target:
            target.write(frames_text(frames))
        command = ["vvp", "-n", self.binary, "+frames=" + path] + (["+levels"] if levels else [])
        result = subprocess.run(command, capture_output=True, text=True)
        with open(os.path.join(self.folder, name + ".log"), "w") as log:
            log.write(result.stdout + result.stderr)
        if result.returncode != 0:
            lines = (result.stdout + result.stderr).strip().splitlines() or ["no output"]
            raise RecordError("frames_tb at %s, %s, exit %d: %s" % (self.corner, name, result.returncode, " ".join(lines[-3:])))
        return parse_output(result.stdout, len(frames))


def write_csv(name, header, rows):
    os.makedirs(OUTPUT, exist_ok=True)
    path = os.path.join(OUTPUT, name)
    with open(path, "w", newline="") as target:
        writer = csv.writer(target)
        writer.writerow(header)
        writer.writerows(rows)
    progress("wrote %s, %d rows" % (os.path.relpath(path, ROOT), len(rows)))


def rate_record():
    """Count error against mean rate at every corner that has a package."""
    rows, unfinished, missing, frame_rows = [], [], [], []
    for corner in CORNERS:
        if find_package(corner) is None:
            progress("rate: no package at %s, corner not run" % corner)
            missing.append(corner)
            continue
        model = Model(corner)
        for range_name in ("low", "high"):
            supplied = SUPPLY_FACTOR * NOMINAL[range_name]
            for number, rate in enumerate(RATES):
                seeds = [RATE_FIRST_SEED + 100 * number + frame for frame in range(RATE_FRAMES)]
                frames = [(range_name, relative_ns(arrivals(seed, rate, supplied, channel.FIRST_PULSE), CLEAR_FALL)) for seed in seeds]
                results = model.run("rate_%s_%g" % (range_name, rate), frames)
                frame_rows += [frame_row(corner, range_name, "poisson", rate, seed, result) for seed, result in zip(seeds, results)]
                periodic = model.run("rate_%s_%g_periodic" % (range_name, rate), [periodic_frame(range_name, 1 / rate)])[0]
                frame_rows.append(frame_row(corner, range_name, "periodic", rate, None, periodic))

                # keep a group with a frame that never reached WE out of the means, and list it apart
                without = [seed for seed, result in zip(seeds, results) if math.isnan(result.count)]
                if without:
                    progress("rate %s %s range %9.3g cps: %d of %d frames without WE within %d pulses"
                             % (corner, range_name, rate, len(without), len(results), supplied))
                    unfinished.append([corner, range_name, "%g" % rate, len(results), len(without), supplied])
                    continue
                mean, spread = mean_and_spread(result.error() for result in results)
                progress("rate %s %s range %9.3g cps: %d frames, error %+.3f, spread %.3f, counts %d to %d"
                         % (corner, range_name, rate, len(results), mean, spread, min(r.count for r in results), max(r.count for r in results)))
                rows.append([corner, range_name, "%g" % rate, len(results), "%.4f" % mean, "%.4f" % spread])
    if not rows and not unfinished:
        raise RecordError("no corner has a parameter package")
    write_csv("rate.csv", ["corner", "range", "rate_cps", "frames", "mean_error", "std_error"], rows)
    write_csv("rate_unfinished.csv", ["corner", "range", "rate_cps", "frames", "frames_without_we", "supplied"], unfinished)
    write_csv("rate_frames.csv", list(FRAME_COLUMNS), frame_rows)
    problems = ["no package at %s" % ", ".join(missing)] if missing else []
    problems += ["%s, %s range, %s cps: %s of %s frames without WE" % (row[0], row[1], row[2], row[4], row[3]) for row in unfinished]
    if problems:
        raise RecordError("rate record incomplete: %s" % "; ".join(problems))


def periodic_frame(range_name, period):
    supplied = SUPPLY_FACTOR * NOMINAL[range_name]
    return (range_name, relative_ns([channel.FIRST_PULSE + index * period for index in range(supplied)], CLEAR_FALL))


def hold_periods(model, corner, range_name, rows):
    """Return (longest exact period, first period that is off, count there) from the period sweep
    and its refinement; the last two are None where the sweep found no period that is off."""
    nominal = NOMINAL[range_name]
    sweep = model.run("hold_%s_sweep" % range_name, [periodic_frame(range_name, period) for period in SWEEP_PERIODS])
    points = [(period, result.count) for period, result in zip(SWEEP_PERIODS, sweep)]
    for period, result in zip(SWEEP_PERIODS, sweep):
        rows.append([corner, range_name, "sweep", "%.6g" % (period * 1e9), "%.6g" % (1 / period),
                     "none" if math.isnan(result.count) else "%d" % result.count,
                     "none" if math.isnan(result.count) else "%d" % result.error()])
    exact, off = hold_limits(points, nominal)
    if exact is None:
        raise RecordError("hold %s, %s range: no exact period from %.3g s up" % (corner, range_name, SWEEP_PERIODS[0]))
    if off is None:
        progress("hold %s %s range: exact at every period up to %.4g s" % (corner, range_name, SWEEP_PERIODS[-1]))
        return exact, None, None
    if not any(not math.isfinite(count) or abs(count - nominal) >= SEVERAL for _, count in points):
        progress("hold %s %s range: the sweep never reached an error of %d" % (corner, range_name, SEVERAL))

    # refine between the last exact period and the first that is off
    refine = [exact * (off / exact) ** ((index + 1) / (REFINE_POINTS + 1)) for index in range(REFINE_POINTS)]
    finer = model.run("hold_%s_refine" % range_name, [periodic_frame(range_name, period) for period in refine])
    for period, result in zip(refine, finer):
        rows.append([corner, range_name, "refine", "%.6g" % (period * 1e9), "%.6g" % (1 / period),
                     "none" if math.isnan(result.count) else "%d" % result.count,
                     "none" if math.isnan(result.count) else "%d" % result.error()])
    points += [(period, result.count) for period, result in zip(refine, finer)]
    exact, off = hold_limits(points, nominal)
    return exact, off, dict(points)[off]


def hold_rates(model, corner, range_name, frame_rows, summary_rows):
    """Run periodic and seeded Poisson frames at every rate of the hold record."""
    supplied = SUPPLY_FACTOR * NOMINAL[range_name]
    for number, rate in enumerate(HOLD_RATES):
        periodic = model.run("hold_%s_%g_periodic" % (range_name, rate), [periodic_frame(range_name, 1 / rate)])
        seeds = [HOLD_FIRST_SEED + 100 * number + frame for frame in range(HOLD_FRAMES)]
        trains = [(range_name, relative_ns(arrivals(seed, rate, supplied, channel.FIRST_PULSE), CLEAR_FALL)) for seed in seeds]
        poisson = model.run("hold_%s_%g_poisson" % (range_name, rate), trains)
        frame_rows.append(frame_row(corner, range_name, "periodic", rate, None, periodic[0]))
        frame_rows += [frame_row(corner, range_name, "poisson", rate, seed, result) for seed, result in zip(seeds, poisson)]
        for kind, results in (("periodic", periodic), ("poisson", poisson)):
            errors = [result.error() for result in results if not math.isnan(result.count)]
            without = len(results) - len(errors)
            mean, spread = (mean_and_spread(errors) if len(errors) > 1 else (errors[0] if errors else math.nan, math.nan))
            low = min(errors) if errors else math.nan
            high = max(errors) if errors else math.nan
            summary_rows.append([corner, range_name, kind, "%.6g" % rate, len(results), without, "%.4f" % mean,
                                 "%.4f" % spread, "%g" % low, "%g" % high])
            progress("hold %s %s range %s %9.4g cps: %d frames, %d without WE, error %s"
                     % (corner, range_name, kind, rate, len(results), without,
                        "none" if not errors else "%+.2f (%+g to %+g)" % (mean, low, high)))


def hold_record():
    """The longest exact period and the count error of periodic and Poisson frames against rate,
    both ranges, at every hold corner that has a package."""
    rows, frame_rows, summary_rows, missing, figures = [], [], [], [], []
    for corner in HOLD_CORNERS:
        if find_package(corner) is None:
            progress("hold: no package at %s, corner not run" % corner)
            missing.append(corner)
            continue
        model = Model(corner)
        for range_name in ("low", "high"):
            exact, off, count = hold_periods(model, corner, range_name, rows)
            if off is None:
                progress("hold %s %s range: exact up to %.4g us at least" % (corner, range_name, exact * 1e6))
            else:
                progress("hold %s %s range: exact up to %.4g us (%.4g kcps), first off at %.4g us (%.4g kcps)"
                         % (corner, range_name, exact * 1e6, 1e-3 / exact, off * 1e6, 1e-3 / off))
            figures.append((corner, range_name, exact, off, count))
            hold_rates(model, corner, range_name, frame_rows, summary_rows)
    rows.sort(key=lambda row: (HOLD_CORNERS.index(row[0]), row[1] != "low", float(row[3])))
    write_csv("hold.csv", ["corner", "range", "stage", "period_ns", "rate_cps", "count", "error"], rows)
    write_csv("hold_frames.csv", list(FRAME_COLUMNS), frame_rows)
    write_csv("hold_rates.csv", ["corner", "range", "arrivals", "rate_cps", "frames", "frames_without_we", "mean_error",
                                 "std_error", "min_error", "max_error"], summary_rows)
    for corner, range_name, exact, off, count in figures:
        name = "hold_%s_%s" % (corner, range_name)
        print("%s_exact_period_us = %.4g" % (name, exact * 1e6))
        print("%s_exact_frame_ms = %.4g" % (name, exact * NOMINAL[range_name] * 1e3))
        if off is None:
            print("%s_first_off_period_us = nan" % name)
            print("# %s_first_off_period_us: every period up to %.4g s counted exactly" % (name, SWEEP_PERIODS[-1]))
        else:
            print("%s_first_off_period_us = %.4g" % (name, off * 1e6))
            print("%s_first_off_count = %s" % (name, "nan" if math.isnan(count) else "%d" % count))
    if missing:
        raise RecordError("hold record incomplete: no package at %s" % ", ".join(missing))


def range_record():
    """The dynamic range at each range corner, for periodic and Poisson light, from the rate and hold records."""
    records = [read_frame_errors(os.path.join(OUTPUT, name)) for name in RANGE_RECORDS]
    rows, problems = [], []
    for corner in RANGE_CORNERS:
        for range_name in ("low", "high"):
            for kind in ("periodic", "poisson"):
                name = "dynamic_range_%s_%s_%s" % (corner, range_name, kind)
                absent = [record for record, groups in zip(RANGE_RECORDS, records) if (corner, range_name, kind) not in groups]
                if absent:
                    print("%s_db = nan" % name)
                    print("# %s_db: %s holds no %s frames at %s in the %s range" % (name, " and ".join(absent), kind, corner, range_name))
                    problems.append("%s lacks %s" % (name, " and ".join(absent)))
                    continue
                points = [point for groups in records for point in groups[(corner, range_name, kind)]]
                try:
                    found = dynamic_range(points, TOLERANCE[range_name])
                except RecordError as failure:
                    print("%s_db = nan" % name)
                    print("# %s_db: %s" % (name, failure))
                    problems.append("%s: %s" % (name, failure))
                    continue
                progress("%s: %.4g cps to %.4g cps, %.1f dB%s%s" % (name, found.lowest, found.highest, found.decibels,
                                                                   ", open below" if found.open_below else "",
                                                                   ", open above" if found.open_above else ""))
                print("%s_db = %.4g" % (name, found.decibels))
                print("%s_lowest_cps = %.4g" % (name, found.lowest))
                print("%s_highest_cps = %.4g" % (name, found.highest))
                print("%s_open_below = %d" % (name, found.open_below))
                print("%s_open_above = %d" % (name, found.open_above))
                rows.append([corner, range_name, kind, "%.6g" % found.lowest, "%.6g" % found.highest, "%.2f" % found.decibels,
                             "yes" if found.open_below else "no", "yes" if found.open_above else "no"])
    write_csv("dynamic_range.csv", ["corner", "range", "arrivals", "lowest_cps", "highest_cps", "range_db", "open_below",
                                    "open_above"], rows)
    if problems:
        raise RecordError("; ".join(problems))


def transistor_frames(corner):
    """Return the transistor counts by seed, the mean decision window (ns) and the pulses before Done by seed."""
    log = os.path.join(RANDOM_RUN, "random_frames", corner, "command.log")
    if not os.path.isfile(log):
        raise RecordError("%s: no such file; the transistor frames come from make random" % os.path.relpath(log, ROOT))
    with open(log) as handle:
        text = handle.read()
    counts, window, mean = read_transistor_log(text)
    recorded = read_values(os.path.join(RANDOM_RUN, "values.csv"), "random_mean_count", corner)
    if abs(recorded - mean) > 0.05:
        raise RecordError("%s: mean count %.4g in the log but %.4g in values.csv" % (corner, mean, recorded))
    seeds = range(RANDOM_FIRST_SEED, RANDOM_FIRST_SEED + RANDOM_FRAMES)
    absent = [seed for seed in seeds if seed not in counts]
    if absent:
        raise RecordError("%s: the transistor log has no count for seeds %s" % (corner, ", ".join(map(str, absent))))
    early = {int(seed): int(value) for seed, value in re.findall(r"^seed_(\d+)_pulses_before_done = (\d+)\s*$", text, re.MULTILINE)}
    absent = [seed for seed in seeds if seed not in early]
    if absent:
        raise RecordError("%s: the transistor log has no pulses before Done for seeds %s" % (corner, ", ".join(map(str, absent))))
    return counts, window, early


def frames_record():
    """The seeded frames of make random, in the model, against their transistor counts."""
    rows, misses = [], []
    for corner in RANDOM_CORNERS:
        counts, boundary, early = transistor_frames(corner)
        progress("frames %s: transistor decision window %.2f ns, margin %.1f ns" % (corner, boundary, MARGIN_NS))
        model = Model(corner)
        seeds = list(range(RANDOM_FIRST_SEED, RANDOM_FIRST_SEED + RANDOM_FRAMES))
        trains = [relative_ns(arrivals(seed, RANDOM_RATE, RANDOM_SUPPLIED, channel.FIRST_PULSE), CLEAR_FALL) for seed in seeds]
        results = model.run("frames", [("low", rises) for rises in trains], levels=True)
        windows = []
        for seed, rises, result in zip(seeds, trains, results):
            if math.isnan(result.count):
                raise RecordError("%s, seed %d: no WE in the model within %d pulses" % (corner, seed, RANDOM_SUPPLIED))
            trips = deciding_trips(rises, result.levels, result.dones, STAGE1_THRESHOLD)
            gaps = [gap for _, gap, _ in trips]
            before = sum(1 for fall, gap, done in trips if fall + gap < done)
            windows += [done - fall for fall, gap, done in trips if fall + gap >= done]
            distance = boundary_distance(gaps, boundary)
            agree = result.count == counts[seed]
            inside = distance < MARGIN_NS
            verdict = "agrees" if agree else ("differs inside the margin" if inside else "MISS")
            progress("frames %s seed %d: transistors %d, model %d, shortest gap %.2f ns, %.2f ns from the boundary, %s"
                     % (corner, seed, counts[seed], result.count, min(gaps), distance, verdict))
            rows.append([seed, corner, counts[seed], "%d" % result.count, "%.3f" % distance, "yes" if agree else "no",
                         "yes" if inside else "no", "%.3f" % min(gaps), before, early[seed]])
            if not agree and not inside:
                misses.append((seed, corner, counts[seed], int(result.count), distance))
        if not windows:
            raise RecordError("%s: no model trip without a pulse before Done" % corner)
        print("model_decision_window_%s_min_ns = %.4g" % (corner, min(windows)))
        print("model_decision_window_%s_max_ns = %.4g" % (corner, max(windows)))
        print("transistor_decision_window_%s_mean_ns = %.4g" % (corner, boundary))
    write_csv("frames.csv", ["seed", "corner", "transistor_count", "model_count", "boundary_distance_ns", "agree", "inside_margin",
                             "shortest_gap_ns", "model_pulses_before_done", "transistor_pulses_before_done"], rows)
    agreed = sum(1 for row in rows if row[5] == "yes")
    outside = sum(1 for row in rows if row[6] == "no")
    print("frames = %d" % len(rows))
    print("frames_agree = %d" % agreed)
    print("frames_outside_margin = %d" % outside)
    print("frames_missed = %d" % len(misses))
    for seed, corner, transistors, model, distance in misses:
        print("miss: seed %d at %s counts %d on transistors and %d in the model, deciding gaps %.2f ns or more from the boundary"
              % (seed, corner, transistors, model, distance))
    if misses:
        raise RecordError("%d frames outside the margin count differently in the model" % len(misses))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=("rate", "hold", "range", "frames"))
    arguments = parser.parse_args()
    try:
        {"rate": rate_record, "hold": hold_record, "range": range_record, "frames": frames_record}[arguments.record]()
    except (RecordError, OSError) as failure:
        progress("model_records %s: %s" % (arguments.record, failure))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
