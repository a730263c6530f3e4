#!/usr/bin/env python3
"""Standby bench: IBIAS removed under CLEAR, then the frame after its return."""

import math
import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from countbench import channel, standby  # noqa: E402
from countbench.frames import supplied_pulses  # noqa: E402
from countbench.spice import Session, SpiceError, print_figure, progress, signoff_environment  # noqa: E402
from countbench.trim import TrimError  # noqa: E402

NOMINAL = 144
PERIOD = 50e-9
# waits from IBIAS's return to CLEAR's fall; the longest is the datasheet's
WAITS = (0.5e-6, 0.75e-6, 1.0e-6, 2.0e-6)
SEARCH_RUNS = 3
SEARCH_CORNERS = ("tt", "ss_cold")


class Frames:
    """Standby runs on a trimmed channel, one a wait, each kept for its figures."""

    def __init__(self, session, header, cells, vdd, temperature, bias):
        self.session, self.header, self.cells = session, header, cells
        self.vdd, self.temperature, self.bias = vdd, temperature, bias
        self.runs = {}

    def passes(self, wait):
        """Run the frame after a wait and tell whether it counted exactly the nominal count."""
        lines, frame, train = standby.netlist(self.header, self.cells, self.vdd, self.bias, wait, supplied_pulses(NOMINAL), PERIOD)
        waves = standby.run(self.session, self.temperature, lines, train.end() + 50e-9, self.vdd)
        we, done = standby.held_we(waves, frame.window)
        if we < self.vdd / 2:
            channel.measure_frame(frame, waves, self.vdd)
        else:
            frame.count, frame.reason = math.nan, "WE rose under CLEAR"
        self.runs[wait] = (frame, waves, we, done)
        progress("standby: wait %.2f us, count %s %s, highest WE %.3g V and Done %.3g V under CLEAR"
                 % (wait * 1e6, frame.count, frame.reason, we, done))
        return frame.count == NOMINAL


def main():
    environment = signoff_environment("standby")
    if environment is None:
        return 2
    header, cells, workdir = environment["header"], environment["cells"], environment["workdir"]
    corner, vdd, temperature = environment["corner"], environment["vdd"], environment["temperature"]
    if channel.wiring(cells):
        progress("standby: the sign-off netlist holds no drawn counter, so this is not the macro")
        return 1

    with open(os.path.join(workdir, "ngspice.log"), "w") as log:
        session = Session(log=log)
        try:
            progress("standby at %s, %.2f V, %g C: trim at 1.8 V and 27 C" % (corner, vdd, temperature))
            bias, _ = channel.trim(session, header, cells)
            print_figure("ibias_trim_ua", bias * 1e6)
            frames = Frames(session, header, cells, vdd, temperature, bias)

            # search the wait where rated, else run the datasheet's wait
            if corner in SEARCH_CORNERS:
                progress("standby: searching the waits %s us in at most %d runs" % (", ".join("%g" % (w * 1e6) for w in WAITS), SEARCH_RUNS))
                wait, tried = standby.shortest_passing(WAITS, frames.passes, SEARCH_RUNS)
            else:
                wait, tried = WAITS[-1], [(WAITS[-1], frames.passes(WAITS[-1]))]
        except (SpiceError, TrimError, ValueError) as failure:
            progress("standby: %s" % failure)
            return 1

    # standby figures from the first run, which all runs share up to IBIAS's return
    first_frame, first_waves, _, _ = frames.runs[tried[0][0]]
    current, drift = standby.supply_current(first_waves)
    levels = standby.standby_levels(first_waves)
    for name, level in levels.items():
        progress("standby: %s rests at %.4g V" % (name, level))
    off_rail = standby.away_from_rails([(name, level) for name, level in levels.items() if name in standby.GATE_INPUTS], vdd)
    if off_rail:
        progress("standby: gate inputs between the rail bands: %s" % ", ".join(off_rail))
    print_figure("standby_supply_ua", current * 1e6, "the supply current drifted by %.2f %% between the last two 5 us spans" % (drift * 100))
    print_figure("standby_supply_drift_pct", drift * 100)
    print_figure("ibias_pin_standby_v", levels["v(ib)"])
    print_figure("vbp_standby_v", levels["v(xc.vbp)"])
    print_figure("vbpc_standby_v", levels["v(xc.vbpc)"])
    print_figure("vbn_standby_v", levels["v(xc.vbn)"])
    print_figure("standby_inputs_off_rail", len(off_rail))

    print_figure("standby_we_max_v", standby.worst(run[2] for run in frames.runs.values()))
    print_figure("standby_done_max_v", standby.worst(run[3] for run in frames.runs.values()))
    if corner in SEARCH_CORNERS:
        progress("standby: tried %s" % ", ".join("%g us %s" % (w * 1e6, "passed" if ok else "failed") for w, ok in tried))
        print_figure("standby_wait_us", wait * 1e6, "no wait of %s us gave %d in %d runs" % (", ".join("%g" % (w * 1e6) for w in WAITS), NOMINAL, SEARCH_RUNS))

    # the count after the chosen wait, or after the last one tried when none passed
    chosen = frames.runs[wait if not math.isnan(wait) else tried[-1][0]][0]
    print_figure("standby_count", chosen.count, chosen.reason)
    usage = resource.getrusage(resource.RUSAGE_SELF)
    print_figure("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60)
    return 0


if __name__ == "__main__":
    sys.exit(main())
