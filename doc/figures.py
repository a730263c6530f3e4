#!/usr/bin/env python3
"""Datasheet figures."""

import argparse
import datetime
import os
import sys

import numpy

try:
    import matplotlib
except ImportError:
    sys.exit("figures: matplotlib is missing; install it with python3 -m pip install matplotlib")
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from countbench.figuredata import (DROOP_COLUMNS, STAIRCASE_COLUMNS, FigureDataError, printed_figure,  # noqa: E402
                                   read_columns, read_rate, recorded_value, sample_figures)

STAIRCASE_RUN = "build/signoff/figures/spec/staircase/tt"
DROOP_RUN = "build/signoff/figures/spec/droop/ff_hot"
TRIP_RUN = "build/signoff/counter.sim.trip/spec"
RATE_RECORD = "build/records/rate.csv"
VREF1L, VREF2L = 0.2625, 0.2875
# the droop deck's measures start here, after the last pulse has settled
HOLD_START = 7.5e-6
NOMINAL_LOW = 144
# seeded random-arrival frames at a mean 20 Mcps, low range, from the random-arrival record
TRANSISTOR_COUNTS = {
    "tt": [148, 147, 147, 145, 148, 145, 145, 145, 148, 148],
    "ss_cold": [146, 147, 147, 145, 148, 145, 145, 145, 147, 148],
}
TRANSISTOR_RATE = 20e6
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
OUTPUT = {"folder": os.path.join(ROOT, "doc"), "rate_record": os.path.join(ROOT, RATE_RECORD)}


def run_date(path):
    """Return the UTC date on which a run wrote a file."""
    return datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc).strftime("%Y-%m-%d")


def new_figure(height=3.4):
    return plt.figure(figsize=(6.4, height), dpi=100)


def save(figure, name, source):
    """Write a PNG with the run that made its data in a footer."""
    figure.text(0.01, 0.01, source, fontsize=6.5, color="0.35", ha="left", va="bottom")
    path = os.path.join(OUTPUT["folder"], name)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print("figures: wrote %s (%.0f kB)" % (path, os.path.getsize(path) / 1024))


def staircase():
    """Draw both staircases of the low-range frame at tt."""
    path = os.path.join(ROOT, STAIRCASE_RUN, "staircase.csv")
    columns = read_columns(path, STAIRCASE_COLUMNS)
    count = printed_figure(os.path.join(ROOT, STAIRCASE_RUN, "command.log"), "total_count_low")
    time = columns["time_s"] * 1e6
    shown = time >= 4.3

    figure = new_figure(4.2)
    upper, lower = figure.subplots(2, 1, sharex=True)
    upper.plot(time[shown], columns["hold1_v"][shown] * 1e3, color="tab:blue", linewidth=0.7)
    upper.axhline(VREF1L * 1e3, color="tab:blue", linestyle="--", linewidth=0.8)
    upper.set_ylabel("HOLD1 (mV)")
    upper.set_title("Low range at tt, 5 Mcps, after trim: count %d" % count, fontsize=10)
    upper.text(time[shown][0], VREF1L * 1e3 + 22, "VREF1L 262.5 mV", fontsize=7, color="tab:blue")
    lower.plot(time[shown], columns["hold2_v"][shown] * 1e3, color="tab:orange", linewidth=0.9)
    lower.axhline(VREF2L * 1e3, color="tab:orange", linestyle="--", linewidth=0.8)
    lower.text(time[shown][0], VREF2L * 1e3 + 18, "VREF2L 287.5 mV", fontsize=7, color="tab:orange")
    lower.set_ylabel("HOLD2 (mV)")
    lower.set_xlabel("Time (us)")
    for axes in (upper, lower):
        axes.set_ylim(-20, 340)
        axes.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, "staircase.png", "signoff run corners/figures.toml, bench staircase at tt, %s (%s)" % (run_date(path), STAIRCASE_RUN))


def trip():
    """Draw the trip points of the 30 mismatch samples, checked against the sigma that signoff judged."""
    bench = os.path.join(ROOT, TRIP_RUN, "trip")
    values = os.path.join(ROOT, TRIP_RUN, "values.csv")
    stages = []
    for stage, row, nominal in (("stage1", "trip_sigma_stage1", 22.5), ("stage2", "trip_sigma_stage2", 23.5)):
        points = sample_figures(bench, "tt", "trip_%s_steps" % stage)
        sigma = float(numpy.std(points, ddof=1))
        judged = recorded_value(values, row)
        if abs(sigma - judged) > 1e-6 * max(1.0, judged):
            raise FigureDataError("%s: sigma of the samples' trip_%s_steps is %.6g, but signoff judged %.6g" % (TRIP_RUN, stage, sigma, judged))
        stages.append((stage, points, sigma, nominal))

    figure = new_figure(3.2)
    axes = figure.subplots(1, 2)
    for panel, (stage, points, sigma, nominal) in zip(axes, stages):
        deviation = points - nominal
        panel.hist(deviation, bins=numpy.arange(-1.0, 1.01, 0.1), color="tab:blue" if stage == "stage1" else "tab:orange", edgecolor="white")
        panel.axvline(0.0, color="0.3", linestyle="--", linewidth=0.8)
        panel.set_title("Stage %s, %d samples, sigma %.3f step" % ("one" if stage == "stage1" else "two", len(points), sigma), fontsize=9)
        panel.set_xlabel("Trip point less %.1f (step)" % nominal)
        panel.grid(alpha=0.3)
    axes[0].set_ylabel("Samples")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, "trip.png", "signoff sim signoff/counter.toml trip --corner tt, %s (%s)" % (run_date(values), TRIP_RUN))


def droop():
    """Draw each stage's held levels against hold time at ff_hot."""
    path = os.path.join(ROOT, DROOP_RUN, "droop.csv")
    columns = read_columns(path, DROOP_COLUMNS)
    log = os.path.join(ROOT, DROOP_RUN, "run.log")
    steps = {"1": printed_figure(log, "step_stage1_mv") * 1e-3, "2": printed_figure(log, "step_stage2_mv") * 1e-3}
    time = columns["time_s"]
    held = time >= HOLD_START
    if numpy.count_nonzero(held) < 10:
        raise FigureDataError("%s: %d points after the hold starts" % (path, numpy.count_nonzero(held)))

    figure = new_figure(3.4)
    axes = figure.subplots()
    styles = {"top": "-", "step": ":"}
    for stage in ("1", "2"):
        for level in ("top", "step"):
            values = columns["hold%s_%s_v" % (stage, level)][held]
            change = (values - values[0]) / steps[stage]
            label = "Stage %s, %s" % ("one" if stage == "1" else "two", "high-range top" if level == "top" else "one step")
            axes.plot((time[held] - HOLD_START) * 1e6, change, styles[level], color="tab:blue" if stage == "1" else "tab:orange", label=label)
    axes.set_xlabel("Hold time (us)")
    axes.set_ylabel("Change of held level (step)")
    axes.set_title("Droop at ff_hot (ff, 1.98 V, 85 C), limit 0.5 step", fontsize=10)
    axes.legend(fontsize=7, loc="lower left")
    axes.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, "droop.png", "signoff run corners/figures.toml, bench droop at ff_hot, %s (%s)" % (run_date(path), DROOP_RUN))


def rate():
    """Draw the model's count error against mean rate, with the transistor frames."""
    path = OUTPUT["rate_record"]
    records = read_rate(path)

    figure = new_figure(3.6)
    axes = figure.subplots()
    for key in sorted({(record["corner"], record["range"]) for record in records}):
        chosen = sorted((record for record in records if (record["corner"], record["range"]) == key), key=lambda record: record["rate_cps"])
        rates = [record["rate_cps"] for record in chosen]
        axes.errorbar(rates, [record["mean_error"] for record in chosen], yerr=[record["std_error"] for record in chosen],
                      marker="o" if key[1] == "low" else "s", markersize=3, capsize=2, linewidth=0.9,
                      color=COLOURS.get(key[0], "0.4"), label="Model, %s, %s range" % key)
    for corner, counts in TRANSISTOR_COUNTS.items():
        errors = numpy.array(counts) - NOMINAL_LOW
        axes.errorbar([TRANSISTOR_RATE], [errors.mean()], yerr=[errors.std(ddof=1)], marker="D", markersize=6, capsize=3,
                      linestyle="none", markerfacecolor="none", color=COLOURS[corner],
                      label="Transistors, %s, low range, %d frames: %+.1f" % (corner, len(counts), errors.mean()))
    # Draw the error on a scale linear within one count and logarithmic beyond, so the bias at
    # high rates stays readable beside the leakage losses at ff_hot.
    axes.set_xscale("log")
    axes.set_yscale("symlog", linthresh=1.0)
    axes.set_xlabel("Mean SPAD rate (counts/s), Poisson arrivals")
    axes.set_ylabel("Count error, mean and spread (pulses)")
    axes.set_title("Count error against mean rate", fontsize=10)
    axes.legend(fontsize=6.5, loc="lower right", ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, "rate.png", "model rate record %s, %s; transistor frames of make random (signoff run corners/random.toml)" % (os.path.relpath(path, ROOT), run_date(path)))


FIGURES = {"staircase": staircase, "trip": trip, "droop": droop, "rate": rate}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="*", help="figures to draw: %s (all by default)" % ", ".join(FIGURES))
    parser.add_argument("--out", default=OUTPUT["folder"], help="folder for the PNGs, doc/ by default")
    parser.add_argument("--rate-record", default=OUTPUT["rate_record"], help="the model's rate record, %s by default" % RATE_RECORD)
    arguments = parser.parse_args()
    OUTPUT.update(folder=os.path.abspath(arguments.out), rate_record=os.path.abspath(arguments.rate_record))
    names = arguments.names or list(FIGURES)
    unknown = [name for name in names if name not in FIGURES]
    if unknown:
        parser.error("no figure named %s" % ", ".join(unknown))

    failed = []
    for name in names:
        print("figures: drawing %s" % name)
        try:
            FIGURES[name]()
        except FigureDataError as failure:
            print("figures: cannot draw %s: %s" % (name, failure), file=sys.stderr)
            failed.append(name)
    if failed:
        print("figures: not drawn: %s" % ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
