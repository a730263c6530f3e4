#!/usr/bin/env python3
"""Random-arrival frames: trim, then seeded Poisson frames at 20 Mcps that stop at WE."""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from countbench import channel  # noqa: E402
from countbench.arrivals import RandomTrain, arrivals, decision_windows  # noqa: E402
from countbench.frames import count_at_we, rising_crossing  # noqa: E402
from countbench.levels import sample  # noqa: E402
from countbench.spice import Session, SpiceError, progress, signoff_environment  # noqa: E402
from countbench.trim import TrimError  # noqa: E402

RATE = 20e6
SUPPLIED = 170
FIRST_SEED = 2001
STAGE1_THRESHOLD = 0.2625


def check_pulses(rises, we, waves, vdd):
    """Fail when a pulse that rose before WE never reached the SPAD pin."""
    middles = [rise + 5e-9 for rise in rises if math.isnan(we) or rise <= we]
    middles = [middle for middle in middles if middle <= waves["time"][-1]]
    levels = sample(waves["time"], waves["v(sp)"], middles)
    missing = [index for index, level in enumerate(levels) if level < 0.8 * vdd]
    if missing:
        raise SpiceError("pulse %d of %d never reached the SPAD pin" % (missing[0] + 1, len(middles)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--frames", type=int, default=10)
    arguments = parser.parse_args()
    environment = signoff_environment("random_frames")
    if environment is None:
        return 2
    header, cells, workdir = environment["header"], environment["cells"], environment["workdir"]
    corner, vdd, temperature = environment["corner"], environment["vdd"], environment["temperature"]

    windows, counts, inside_count = [], [], 0
    with open(os.path.join(workdir, "ngspice.log"), "w") as log:
        session = Session(log=log)
        try:
            progress("random_frames at %s, %.2f V, %g C: trim at 1.8 V and 27 C" % (corner, vdd, temperature))
            bias, _ = channel.trim(session, header, cells)
            print("ibias_trim_ua = %.6g" % (bias * 1e6))
            for index in range(arguments.frames):
                seed = FIRST_SEED + index
                rises = arrivals(seed, RATE, SUPPLIED, channel.FIRST_PULSE)
                train = RandomTrain(rises)
                lines = channel.netlist(header, cells, vdd, bias, 0, 0.5625, [train], [], "random frame %d" % seed)
                waves = channel.Run(session, vdd, temperature, lines, train.end() + 50e-9, we=True).waveforms()
                we = rising_crossing(waves["time"], waves["v(we)"], vdd / 2, after=channel.FIRST_PULSE - 10e-9)
                check_pulses(rises, we, waves, vdd)
                count, reason = count_at_we(rises, we)
                frame_windows, gaps, inside = decision_windows(rises, waves["time"], waves["v(hold1)"], waves["v(done1)"], STAGE1_THRESHOLD, vdd)
                # a pulse that rose before Done holds the latch closed, so only the other trips time the decision
                windows += [window for window, early in zip(frame_windows, inside) if not early]
                inside_count += sum(inside)
                counts.append(count)
                deciding = min(gaps) if gaps else math.nan
                progress("frame seed %d: count %s %s, %d trips, %d with a pulse before Done, shortest gap after a trip %.2f ns" % (seed, count, reason, len(frame_windows), sum(inside), deciding * 1e9))
                print("seed_%d_pulses_before_done = %d" % (seed, sum(inside)))
                print("seed_%d_count = %s" % (seed, "nan" if math.isnan(count) else "%d" % count))
                print("seed_%d_shortest_gap_ns = %.4g" % (seed, deciding * 1e9))
        except (SpiceError, TrimError, ValueError) as failure:
            progress("random_frames: %s" % failure)
            return 1

    if not windows:
        progress("random_frames: no stage-one trip without a pulse before Done was seen")
        return 1
    print("frames = %d" % len(counts))
    print("trips_with_pulse_before_done = %d" % inside_count)
    print("decision_window_min_ns = %.4g" % (min(windows) * 1e9))
    print("decision_window_mean_ns = %.4g" % (sum(windows) / len(windows) * 1e9))
    print("decision_window_max_ns = %.4g" % (max(windows) * 1e9))
    finite = [count for count in counts if not math.isnan(count)]
    print("mean_count = %.4g" % (sum(finite) / len(finite) if finite else math.nan))
    return 0


if __name__ == "__main__":
    sys.exit(main())
