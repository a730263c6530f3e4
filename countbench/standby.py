"""Standby: IBIAS removed under CLEAR, its return, and the frame after it."""

import math

import numpy

from . import channel
from .arrivals import RandomTrain
from .frames import Frame

CLEAR_RISE = 4.5e-6
IBIAS_OFF = 5.0e-6
IBIAS_EDGE = 10e-9
STANDBY = 20e-6
# the current is averaged over the last 5 us of standby and held against the 5 us before
WINDOW = 5e-6
WINDOW_END = 19e-6
SETTLED = 0.02
FIRST_AFTER_CLEAR = 2e-9
# a gate input within 0.3 V of a rail draws only subthreshold current in both devices
RAIL_BAND = 0.3
SUPPLY = "vdd#branch"
BIAS_LINES = ("v(ib)", "v(xc.vbp)", "v(xc.vbpc)", "v(xc.vbn)")
GATE_INPUTS = ("v(xc.xs1_xcmp_z)", "v(xc.xs1_xcmp_zb)", "v(xc.xs1_cmp)", "v(xc.xs1_cmpn)", "v(xc.xs2_xcmp_z)",
               "v(xc.xs2_xcmp_zb)", "v(xc.comp2)", "v(xc.xs1_rst)", "v(xc.clri)")
SAVED = ("v(we)", "v(done1)", "v(sp)", "v(hold1)", "v(hold2)", SUPPLY) + BIAS_LINES + GATE_INPUTS


def _waveform(times, values):
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if times.ndim != 1 or times.size < 2 or times.size != values.size:
        raise ValueError("waveform needs matching time and value arrays of two or more points")
    if not numpy.all(numpy.isfinite(times)) or not numpy.all(numpy.isfinite(values)):
        raise ValueError("waveform holds a value that is not a number")
    if numpy.any(numpy.diff(times) < 0):
        raise ValueError("waveform's time runs backwards")
    return times, values


def _window(times, start, end):
    if not end > start:
        raise ValueError("window ends at %.4g s, not after its start at %.4g s" % (end, start))
    if start < times[0] or end > times[-1]:
        raise ValueError("window %.4g to %.4g s lies outside the simulated span %.4g to %.4g s" % (start, end, times[0], times[-1]))


def average(times, values, start, end):
    """Return the time-weighted mean of a waveform from start to end, for any spacing of its points."""
    times, values = _waveform(times, values)
    _window(times, start, end)
    inside = (times > start) & (times < end)
    grid = numpy.concatenate(([start], times[inside], [end]))
    levels = numpy.interp(grid, times, values)
    return float(numpy.sum((levels[1:] + levels[:-1]) / 2 * numpy.diff(grid)) / (end - start))


def settled_average(times, values, start, end, tolerance=SETTLED):
    """Return (mean, drift) over start to end, where drift is that mean less the mean over the
    equal span just before, in parts of the mean. A drift beyond the tolerance gives nan."""
    mean = average(times, values, start, end)
    before = average(times, values, 2 * start - end, start)
    if mean == 0:
        return math.nan, math.inf
    drift = (mean - before) / abs(mean)
    return (mean if abs(drift) <= tolerance else math.nan), drift


def highest(times, values, start, end):
    """Return the waveform's highest value from start to end, the window's end points included."""
    times, values = _waveform(times, values)
    _window(times, start, end)
    inside = values[(times > start) & (times < end)]
    ends = numpy.interp([start, end], times, values)
    return float(max(ends.max(), inside.max() if inside.size else -math.inf))


def worst(values):
    """Return the highest of several results, or nan when any is missing."""
    values = list(values)
    if not values or any(math.isnan(value) for value in values):
        return math.nan
    return max(values)


def away_from_rails(levels, vdd, band=RAIL_BAND):
    """Return the names of the levels that rest more than band from both rails."""
    if vdd <= 2 * band:
        raise ValueError("supply %.3g V leaves no room between the rail bands" % vdd)
    named = dict(levels)
    if not named or any(math.isnan(level) for level in named.values()):
        raise ValueError("a gate input's level is missing")
    return sorted(name for name, level in named.items() if band < level < vdd - band)


def shortest_passing(waits, passes, runs):
    """Return (wait, tried) for the shortest of the waits after which passes(wait) holds, by bisection.

    The frame is taken to pass at every wait above one that passes, so the search ends on a
    passing wait whose shorter neighbour failed, or on the shortest wait. tried lists
    (wait, result) in the order run. The wait is nan when none passes or the runs run out.
    """
    waits = sorted(waits)
    if not waits or any(math.isnan(wait) or wait < 0 for wait in waits) or len(set(waits)) != len(waits):
        raise ValueError("waits must be distinct, non-negative numbers")
    if runs < 1:
        raise ValueError("the search needs at least one run")
    tried = []
    failing, passing = -1, len(waits)
    while passing - failing > 1:
        if len(tried) >= runs:
            return math.nan, tried
        middle = (failing + passing) // 2
        result = bool(passes(waits[middle]))
        tried.append((waits[middle], result))
        if result:
            passing = middle
        else:
            failing = middle
    return (waits[passing] if passing < len(waits) else math.nan), tried


def sources(bias, vdd, clear_fall):
    """Return the IBIAS sink's and CLEAR's PWL lines: start-up CLEAR, then CLEAR held across a
    standby with IBIAS at zero, falling at clear_fall."""
    edge = channel.CLEAR_EDGE / 2
    clear = [(0.0, 0.0), (channel.SUPPLY_RAMP, vdd), (channel.STARTUP_CLEAR + channel.STARTUP_CLEAR_WIDTH, vdd),
             (channel.STARTUP_CLEAR + channel.STARTUP_CLEAR_WIDTH + channel.CLEAR_EDGE, 0.0),
             (CLEAR_RISE - edge, 0.0), (CLEAR_RISE + edge, vdd), (clear_fall - edge, vdd), (clear_fall + edge, 0.0)]
    back = IBIAS_OFF + STANDBY
    sink = [(0.0, 0.0), (channel.BIAS_RAMP[0], 0.0), (channel.BIAS_RAMP[1], bias), (IBIAS_OFF - IBIAS_EDGE / 2, bias),
            (IBIAS_OFF + IBIAS_EDGE / 2, 0.0), (back - IBIAS_EDGE / 2, 0.0), (back + IBIAS_EDGE / 2, bias)]
    return ("Ib ib 0 pwl(%s)" % " ".join("%.12g %.9g" % point for point in sink),
            "Vclr clr_src 0 pwl(%s)" % " ".join("%.12g %g" % point for point in clear))


def netlist(header, cells, vdd, bias, wait, supplied, period):
    """Return the standby bench's lines and its frame, which starts FIRST_AFTER_CLEAR after CLEAR falls."""
    clear_fall = IBIAS_OFF + STANDBY + wait
    frame = Frame("standby", period, supplied, first_rise=clear_fall + FIRST_AFTER_CLEAR, window=clear_fall)
    train = RandomTrain(frame.rises())
    lines = channel.netlist(header, cells, vdd, bias, 0, 0.5625, [train], [], "standby, wait %.3g us" % (wait * 1e6))
    sink, clear = sources(bias, vdd, clear_fall)

    # swap the bench's IBIAS sink and CLEAR sources for the standby ones
    for prefix, line in (("Ib ", sink), ("Vclr ", clear)):
        found = [index for index, old in enumerate(lines) if old.startswith(prefix)]
        if len(found) != 1:
            raise ValueError("the channel bench holds %d '%s' sources, not one" % (len(found), prefix.strip()))
        lines[found[0]] = line
    return lines, frame, train


def run(session, temperature, lines, stop, vdd):
    """Run one transient that stops at WE and return its saved waveforms."""
    session.command("destroy all")
    if session.loaded:
        session.command("remcirc")
    session.load(lines)
    session.command("option temp=%g" % temperature)
    session.command("save time %s" % " ".join(SAVED))
    session.command("delete all")
    session.command("stop when v(we) > %g" % (vdd / 2))
    session.command("tran 0.1n %.12g 0 %g" % (stop, channel.MAX_STEP))
    waves = {name: session.vector(name) for name in ("time",) + SAVED}
    return waves


def standby_levels(waves):
    """Return the mean of each bias line and gate input over the standby window."""
    start = IBIAS_OFF + WINDOW_END - WINDOW
    end = IBIAS_OFF + WINDOW_END
    return {name: average(waves["time"], waves[name], start, end) for name in BIAS_LINES + GATE_INPUTS}


def supply_current(waves):
    """Return (current, drift): the settled mean of the current that VDD supplies in standby."""
    end = IBIAS_OFF + WINDOW_END
    return settled_average(waves["time"], -waves[SUPPLY], end - WINDOW, end)


def held_we(waves, clear_fall):
    """Return the highest WE and Done from CLEAR's rise, before IBIAS is removed, to CLEAR's fall."""
    time = waves["time"]
    if time[-1] < clear_fall:
        end = float(time[-1])
        if end <= CLEAR_RISE:
            raise ValueError("the run ended before CLEAR rose")
    else:
        end = clear_fall
    return highest(time, waves["v(we)"], CLEAR_RISE, end), highest(time, waves["v(done1)"], CLEAR_RISE, end)
