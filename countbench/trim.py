"""IBIAS trim by a secant search."""

import math

LOW_LIMIT = 3.5e-6
HIGH_LIMIT = 6.5e-6


class TrimError(RuntimeError):
    """A trim that left its range or did not converge."""


def secant(measure, target, first, second, tolerance, low=LOW_LIMIT, high=HIGH_LIMIT, iterations=8, report=None):
    """Find the bias at which measure(bias) equals target, or raise TrimError.

    Returns the bias and the list of (bias, error) pairs that were tried.
    """
    history = []

    def error_at(bias):
        if not low <= bias <= high:
            raise TrimError("IBIAS %.4g A left the trim range %.3g to %.3g A" % (bias, low, high))
        value = measure(bias)
        if value is None or math.isnan(value):
            raise TrimError("the trim measurement at %.4g A gave no value" % bias)
        error = value - target
        history.append((bias, error))
        if report:
            report("trim: IBIAS %.5f uA gives %+.4f mV" % (bias * 1e6, error * 1e3))
        return error

    previous, previous_error = first, error_at(first)
    if abs(previous_error) <= tolerance:
        return previous, history
    current, current_error = second, error_at(second)
    for _ in range(iterations):
        if abs(current_error) <= tolerance:
            return current, history
        slope = (current_error - previous_error) / (current - previous)
        if slope == 0 or math.isnan(slope):
            raise TrimError("the trim measurement does not move with IBIAS")
        following = current - current_error / slope
        previous, previous_error = current, current_error
        current, current_error = following, error_at(following)
    if abs(current_error) <= tolerance:
        return current, history
    raise TrimError("no convergence in %d steps, last error %.3g" % (iterations, current_error))
