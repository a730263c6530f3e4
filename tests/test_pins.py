"""Tests of the macro's pin table."""

import os
import sys

import pytest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

from pins import pins  # noqa: E402


def macro(labels, boundary=(-5.0, 0.0, 65.5, 138.4)):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("counter")
    if boundary:
        cell.shapes(layout.layer(235, 4)).insert(db.DBox(*boundary))
    for layer, text, x, y in labels:
        cell.shapes(layout.layer(layer, 5)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    return layout, cell


def test_edges_and_tracks_from_the_lower_left_corner():
    layout, cell = macro([(72, "VDD", 64.0, 137.6), (72, "VDD", 64.0, 0.8), (69, "WE", 18.3, 0.16),
                          (70, "CLEAR", -4.8, 137.0), (70, "CLEAR", 65.3, 137.0), (71, "HOLD1", 33.75, 108.7)])
    found, (width, height) = pins(layout, cell)
    assert (width, height) == pytest.approx((70.5, 138.4))
    table = {(net, edge): (metal, position) for net, metal, edge, position, _ in found}
    assert table[("VDD", "top")] == ("met5", pytest.approx(69.0))
    assert table[("VDD", "bottom")] == ("met5", pytest.approx(69.0))
    assert table[("WE", "bottom")] == ("met2", pytest.approx(23.3))
    assert table[("CLEAR", "left")] == ("met3", pytest.approx(137.0))
    assert table[("CLEAR", "right")] == ("met3", pytest.approx(137.0))
    assert table[("HOLD1", "inside")] == ("met4", None)


def test_a_pin_near_the_right_edge_is_not_read_as_the_left():
    layout, cell = macro([(70, "VREF2L", 65.3, 1.5), (70, "VREF2L", -4.8, 1.5)])
    edges = sorted(edge for _, _, edge, _, _ in pins(layout, cell)[0])
    assert edges == ["left", "right"]


def test_a_macro_without_its_boundary_fails():
    layout, cell = macro([(69, "WE", 18.3, 0.16)], boundary=None)
    with pytest.raises(ValueError):
        pins(layout, cell)
