"""Model records: frame files, the testbench's output and their statistics."""

import csv
import math
import os
import re
from dataclasses import dataclass, field

from .frames import PULSE_WIDTH

NOMINAL = {"low": 144, "high": 576}
LEAST_GAP_NS = 12.0
MARGIN_NS = 1.0

FRAME_LINE = re.compile(r"^frame (\d+) range ([01]) supplied (\d+) driven (\d+) count (\d+|none) we (-?\d+\.\d+|none)$")
DONE_LINE = re.compile(r"^done1 (\d+) (-?\d+\.\d+)$")
LEVEL_LINE = re.compile(r"^level (\d+) (\d+) (-?\d+\.\d+)$")
END_LINE = re.compile(r"^frames (\d+)$")
FINISH_LINE = re.compile(r"\$finish called at")


class RecordError(ValueError):
    """A frame file, a testbench output or a transistor record that cannot be used."""


@dataclass
class FrameResult:
    """One frame as the model's testbench ran it; times in ns from CLEAR's fall."""

    index: int
    range_name: str
    supplied: int
    driven: int
    count: float
    we_ns: float
    dones: list = field(default_factory=list)
    levels: list = field(default_factory=list)

    def error(self):
        return self.count - NOMINAL[self.range_name]


def relative_ns(rises, origin):
    """Return rise times in ns from origin (s), rounded to the testbench's 1 ps."""
    return [round((rise - origin) * 1e9, 3) for rise in rises]


def frames_text(frames):
    """Return the testbench's frame file for [(range name, rises in ns)]."""
    if not frames:
        raise RecordError("no frame to write")
    lines = []
    for range_name, rises in frames:
        if range_name not in NOMINAL:
            raise RecordError("range must be low or high, not %r" % range_name)
        if not rises or rises[0] <= 0:
            raise RecordError("a frame needs rises after CLEAR's fall")
        if any(later - earlier < LEAST_GAP_NS for earlier, later in zip(rises, rises[1:])):
            raise RecordError("rises closer than %.0f ns" % LEAST_GAP_NS)
        lines.append("frame %d" % (range_name == "high"))
        lines += ["%.3f" % rise for rise in rises]
        lines.append("end")
    return "\n".join(lines) + "\n"


def parse_output(text, expected):
    """Return the FrameResults of the testbench's output, which must cover exactly the expected frames."""
    results, dones, levels = [], [], []
    finished = None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or FINISH_LINE.search(line):
            continue
        if finished is not None:
            raise RecordError("output line %d follows the closing frames line: %s" % (number, line))
        current = len(results) + 1
        match = DONE_LINE.match(line) or LEVEL_LINE.match(line)
        if match:
            if int(match.group(1)) != current:
                raise RecordError("output line %d belongs to frame %s, not %d" % (number, match.group(1), current))
            if match.re is DONE_LINE:
                dones.append(float(match.group(2)))
            else:
                if int(match.group(2)) != len(levels) + 1:
                    raise RecordError("output line %d: level of pulse %s out of order" % (number, match.group(2)))
                levels.append(float(match.group(3)))
            continue
        match = FRAME_LINE.match(line)
        if match:
            index, high, supplied, driven, count, we = match.groups()
            if int(index) != current:
                raise RecordError("output line %d closes frame %s, not %d" % (number, index, current))
            if (count == "none") != (we == "none"):
                raise RecordError("output line %d has a count without WE or WE without a count" % number)
            results.append(FrameResult(current, "high" if high == "1" else "low", int(supplied), int(driven),
                                       math.nan if count == "none" else float(count), math.nan if we == "none" else float(we),
                                       dones, levels))
            dones, levels = [], []
            continue
        match = END_LINE.match(line)
        if match:
            finished = int(match.group(1))
            continue
        raise RecordError("output line %d not understood: %s" % (number, line))
    if finished is None:
        raise RecordError("the output stops before its closing frames line, after %d frames" % len(results))
    if finished != len(results) or finished != expected:
        raise RecordError("the output holds %d frames and says %d, but %d were written" % (len(results), finished, expected))
    if dones or levels:
        raise RecordError("Done or level lines follow the last frame")
    return results


def mean_and_spread(values):
    """Return the mean and the sample standard deviation of two or more finite values."""
    values = list(values)
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise RecordError("a mean and a spread need two or more finite values")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def tripping_pulses(levels, threshold):
    """Return the indices of stage one's tripping pulses from its level after each fall.

    A trip is the first level above the threshold; the stage is armed again once its level falls
    below half the threshold.
    """
    trips, armed = [], True
    for index, level in enumerate(levels):
        if armed and level > threshold:
            trips.append(index)
            armed = False
        elif not armed and level < threshold / 2:
            armed = True
    return trips


def deciding_trips(rises, levels, dones, threshold):
    """Return (fall, gap, Done) in ns for each stage-one trip: the tripping pulse's fall, the gap
    from it to the next rise (infinite when none followed) and the trip's own DONE1 rise."""
    trips = tripping_pulses(levels, threshold)
    falls = [rises[index] + PULSE_WIDTH * 1e9 for index in trips]
    if len(trips) != len(dones):
        raise RecordError("%d stage-one trips but %d DONE1 rises" % (len(trips), len(dones)))
    for number, (fall, done) in enumerate(zip(falls, dones)):
        if done < fall or (number + 1 < len(falls) and done > falls[number + 1]):
            raise RecordError("DONE1 rise at %.3f ns does not follow trip %d, whose pulse fell at %.3f ns" % (done, number + 1, fall))
    gaps = [rises[index + 1] - fall if index + 1 < len(rises) else math.inf for index, fall in zip(trips, falls)]
    return list(zip(falls, gaps, dones))


def boundary_distance(gaps, boundary):
    """Return the shortest distance (ns) of a finite deciding gap from the boundary."""
    distances = [abs(gap - boundary) for gap in gaps if math.isfinite(gap)]
    if not distances:
        raise RecordError("no finite deciding gap")
    return min(distances)


def hold_limits(points, nominal):
    """Return (longest exact period, first period that is off) from [(period, count)]; the
    exact run is the one from the shortest period up, and a count of nan is off."""
    if not points:
        raise RecordError("no hold point")
    exact, off = None, None
    for period, count in sorted(points):
        if math.isfinite(count) and count == nominal:
            if off is None:
                exact = period
        elif off is None:
            off = period
    return exact, off


def read_transistor_log(text):
    """Return ({seed: count}, mean decision window in ns, mean count) from a random_frames log."""
    counts = {}
    for seed, word in re.findall(r"^seed_(\d+)_count = (\S+)\s*$", text, re.MULTILINE):
        try:
            value = float(word)
        except ValueError:
            raise RecordError("seed %s: count %r is not a number" % (seed, word)) from None
        if not math.isfinite(value):
            raise RecordError("seed %s has no transistor count" % seed)
        counts[int(seed)] = int(value)
    window = re.search(r"^decision_window_mean_ns = (\S+)\s*$", text, re.MULTILINE)
    mean = re.search(r"^mean_count = (\S+)\s*$", text, re.MULTILINE)
    if not counts or window is None or mean is None:
        raise RecordError("the log holds no seed counts, decision_window_mean_ns or mean_count")
    try:
        window, mean = float(window.group(1)), float(mean.group(1))
    except ValueError:
        raise RecordError("unreadable decision window or mean count") from None
    if not window > 0:
        raise RecordError("decision window %r ns" % window)
    return counts, window, mean


def read_values(path, row, corner):
    """Return one figure of a signoff values.csv."""
    if not os.path.isfile(path):
        raise RecordError("%s: no such file" % path)
    with open(path, newline="") as handle:
        found = [record["value"] for record in csv.DictReader(handle) if record.get("row") == row and record.get("where") == corner]
    if len(found) != 1:
        raise RecordError("%s: %d values of %s at %s" % (path, len(found), row, corner))
    return float(found[0])


# a frame counts within one count in the low range and within 1 % in the high range
TOLERANCE = {"low": 1.0, "high": 0.01 * NOMINAL["high"]}
FRAME_COLUMNS = ("corner", "range", "arrivals", "rate_cps", "seed", "count", "error")
ARRIVALS = ("periodic", "poisson")


@dataclass
class DynamicRange:
    """The widest run of measured rates at which every frame counted within the tolerance."""

    lowest: float
    highest: float
    decibels: float
    open_below: bool
    open_above: bool


def dynamic_range(points, tolerance):
    """Return the DynamicRange of [(mean rate, [count errors of its frames])], nan for a frame
    without WE. A rate passes when every frame lies within the tolerance; the range is the widest
    run of passing rates that follow one another, in dB as 20 log10 of its highest over its lowest
    rate. A run that reaches the lowest or highest rate measured is open on that side."""
    if not tolerance > 0:
        raise RecordError("tolerance %r is not positive" % tolerance)
    merged = {}
    for rate, errors in points:
        if not (isinstance(rate, (int, float)) and math.isfinite(rate) and rate > 0):
            raise RecordError("rate %r is not a positive number" % (rate,))
        errors = list(errors)
        if not errors:
            raise RecordError("no frame at %g cps" % rate)
        if any(not isinstance(error, (int, float)) for error in errors):
            raise RecordError("a count error at %g cps is not a number" % rate)
        merged.setdefault(float(rate), []).extend(errors)
    if not merged:
        raise RecordError("no rate measured")
    rates = sorted(merged)
    passing = [all(math.isfinite(error) and abs(error) <= tolerance for error in merged[rate]) for rate in rates]
    best = None
    start = None
    for index, good in enumerate(passing + [False]):
        if good and start is None:
            start = index
        elif not good and start is not None:
            run = (rates[start], rates[index - 1], start == 0, index - 1 == len(rates) - 1)
            if best is None or run[1] / run[0] > best[1] / best[0]:
                best = run
            start = None
    if best is None:
        raise RecordError("no rate from %g to %g cps counted within %g" % (rates[0], rates[-1], tolerance))
    lowest, highest, open_below, open_above = best
    return DynamicRange(lowest, highest, 20 * math.log10(highest / lowest), open_below, open_above)


def frame_row(corner, range_name, arrivals, rate, seed, result):
    """Return one row of a per-frame record."""
    count = "none" if math.isnan(result.count) else "%d" % result.count
    error = "none" if math.isnan(result.count) else "%d" % result.error()
    return [corner, range_name, arrivals, "%.6g" % rate, "none" if seed is None else "%d" % seed, count, error]


def read_frame_errors(path):
    """Return {(corner, range, arrivals): [(rate, [errors])]} from a per-frame record; a frame
    without WE has an error of nan."""
    if not os.path.isfile(path):
        raise RecordError("%s: no such file" % path)
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(name.strip() for name in rows[0]) != FRAME_COLUMNS:
        raise RecordError("%s: header must be %s" % (path, ",".join(FRAME_COLUMNS)))
    groups = {}
    for line, row in enumerate(rows[1:], start=2):
        where = "%s line %d" % (path, line)
        if len(row) != len(FRAME_COLUMNS):
            raise RecordError("%s: %d fields, %d expected" % (where, len(row), len(FRAME_COLUMNS)))
        corner, range_name, arrivals, rate, _, count, error = (field.strip() for field in row)
        if not corner or range_name not in NOMINAL or arrivals not in ARRIVALS:
            raise RecordError("%s: corner '%s', range '%s' or arrivals '%s' not understood" % (where, corner, range_name, arrivals))
        try:
            rate = float(rate)
            value = math.nan if error == "none" else float(error)
            counted = math.nan if count == "none" else float(count)
        except ValueError:
            raise RecordError("%s: unreadable rate, count or error" % where) from None
        if not (math.isfinite(rate) and rate > 0) or (math.isnan(value) != math.isnan(counted)):
            raise RecordError("%s: rate out of range, or a count without an error" % where)
        if not math.isnan(value) and value != counted - NOMINAL[range_name]:
            raise RecordError("%s: error %g does not match count %g" % (where, value, counted))
        groups.setdefault((corner, range_name, arrivals), {}).setdefault(rate, []).append(value)
    if not groups:
        raise RecordError("%s: no data rows" % path)
    return {key: sorted(rates.items()) for key, rates in groups.items()}
