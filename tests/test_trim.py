"""Tests of the IBIAS trim search."""

import math

import pytest

from countbench.trim import TrimError, secant


def linear_stage(step_per_ua, v0=-0.003):
    """Mean of the 22nd and 23rd held levels of a stage whose step is proportional to IBIAS."""
    return lambda bias: v0 + 22.5 * step_per_ua * bias * 1e6


def test_secant_finds_a_known_answer():
    # 5.0 mV per uA of step: 562.5 mV needs (0.5625 + 0.003) / 22.5 / 5 mV = 5.0267 uA
    bias, history = secant(linear_stage(0.005), 0.5625, 5.0e-6, 5.2e-6, tolerance=20e-6)
    assert bias == pytest.approx(0.5655 / 22.5 / 0.005 * 1e-6, rel=1e-6)
    assert len(history) <= 4


def test_secant_follows_a_curved_stage():
    measure = lambda bias: 0.0001 + 0.1 * (bias * 1e6) + 0.002 * (bias * 1e6) ** 2
    bias, _ = secant(measure, 0.5625, 5.0e-6, 5.2e-6, tolerance=1e-6)
    assert measure(bias) == pytest.approx(0.5625, abs=1e-6)


def test_secant_catches_a_stage_twice_too_strong():
    bias, _ = secant(linear_stage(0.010), 0.5625, 5.0e-6, 5.2e-6, tolerance=20e-6, low=2e-6)
    assert bias == pytest.approx(2.513e-6, rel=1e-3)


def test_secant_refuses_a_bias_outside_the_trim_range():
    # a stage so weak that it needs over 6.5 uA
    with pytest.raises(TrimError, match="left the trim range"):
        secant(linear_stage(0.003), 0.5625, 5.0e-6, 5.2e-6, tolerance=20e-6)


def test_secant_refuses_a_stage_that_does_not_move():
    with pytest.raises(TrimError, match="does not move"):
        secant(lambda bias: 0.3, 0.5625, 5.0e-6, 5.2e-6, tolerance=20e-6)


def test_secant_refuses_no_convergence():
    # a level that jumps around the target never settles
    values = iter([0.50, 0.60, 0.52, 0.61, 0.50, 0.62, 0.51, 0.63, 0.52, 0.64, 0.5])
    with pytest.raises(TrimError):
        secant(lambda bias: next(values), 0.5625, 5.0e-6, 5.01e-6, tolerance=1e-6, iterations=5, low=0, high=1)


def test_secant_refuses_a_missing_measurement():
    with pytest.raises(TrimError, match="no value"):
        secant(lambda bias: math.nan, 0.5625, 5.0e-6, 5.2e-6, tolerance=20e-6)
