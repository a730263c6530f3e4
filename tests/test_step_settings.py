"""Tests of the time-step comparison."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

from step_settings import worst_change  # noqa: E402


def test_worst_change_in_steps():
    assert worst_change([0.0, 0.025, 0.05], [0.0, 0.0255, 0.05]) == pytest.approx(0.02)


def test_worst_change_takes_either_sign_in_both_orders():
    lower = [0.1, 0.2, 0.3]
    higher = [0.1, 0.2, 0.3025]
    assert worst_change(lower, higher) == pytest.approx(0.1)
    assert worst_change(higher, lower) == pytest.approx(0.1)


def test_worst_change_needs_equal_records():
    with pytest.raises(ValueError):
        worst_change([0.1, 0.2], [0.1])
    with pytest.raises(ValueError):
        worst_change([], [])
