"""Tests of the extracted wire-load reader and of the loaded views."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

from extracted_loads import compare, farads, net_loads  # noqa: E402

EXTRACTION = """* stage1, extracted by Magic
.subckt stage1 VDD VSS HOLD
X0 HOLD VSS sky130_fd_pr__cap_mim_m3_1 l=31.2 w=31.2
Cw0 HOLD VSS 7.5e-15
Cw1 xcmp_s HOLD 2.5e-15
Cw2 xcmp_s VSS 1e-15
.ends stage1
"""


def test_net_loads_sum_every_capacitor_on_a_net():
    loads = net_loads(EXTRACTION)
    assert loads["hold"] == pytest.approx(10.0)
    assert loads["xcmp_s"] == pytest.approx(3.5)


def test_net_loads_do_not_depend_on_the_order_of_the_nets():
    swapped = EXTRACTION.replace("Cw1 xcmp_s HOLD", "Cw1 HOLD xcmp_s")
    assert net_loads(swapped)["hold"] == pytest.approx(net_loads(EXTRACTION)["hold"])


def test_units_and_factors():
    assert farads("20f") == pytest.approx(20.0)
    assert farads("1.5p") == pytest.approx(1500.0)
    assert farads("2e-14") == pytest.approx(20.0)


def test_garbled_values_fail():
    with pytest.raises(ValueError):
        net_loads(EXTRACTION.replace("7.5e-15", "seven"))
    with pytest.raises(ValueError):
        net_loads("Cw0 HOLD\n")
    with pytest.raises(ValueError):
        net_loads("* no capacitors\n")


PAIRED = """* counter, extracted by Magic
.subckt counter VDD VSS HOLD1 HOLD2
C0 HOLD1 VSS 10f
C1 HOLD2 VSS %s
C2 xs1_cmp HOLD1 1f
.ends counter
"""


def test_compare_passes_within_the_bound_and_fails_beyond_both_ways():
    pairs = [("HOLD1", "HOLD2", 8.0)]
    assert compare(net_loads(PAIRED % "18f"), pairs)[1] == []
    assert compare(net_loads(PAIRED % "4f"), pairs)[1] == []
    assert compare(net_loads(PAIRED % "19.5f"), pairs)[1] == [("HOLD1", "HOLD2")]
    assert compare(net_loads(PAIRED % "2.5f"), pairs)[1] == [("HOLD1", "HOLD2")]


def test_compare_reports_the_difference_with_its_sign():
    lines, _ = compare(net_loads(PAIRED % "12f"), [("HOLD1", "HOLD2", 8.0)])
    assert "HOLD1 11.00 fF, HOLD2 12.00 fF, +1.00 fF" in lines[0]
    lines, _ = compare(net_loads(PAIRED % "12f"), [("HOLD2", "HOLD1", 8.0)])
    assert "-1.00 fF" in lines[0]


def test_compare_fails_on_a_missing_net():
    with pytest.raises(ValueError):
        compare(net_loads(PAIRED % "12f"), [("HOLD1", "HOLD3", 8.0)])


def run_check(tmp_path, value):
    extraction = tmp_path / "counter.spice"
    extraction.write_text((PAIRED % value).replace("C2 xs1_cmp HOLD1 1f\n", ""))
    return subprocess.run([sys.executable, os.path.join(ROOT, "layout", "extracted_loads.py"), str(extraction)],
                          capture_output=True, text=True)


def test_command_fails_when_a_twin_net_is_missing(tmp_path):
    # the test netlist holds only the hold nodes, so the steering pairs are missing
    assert run_check(tmp_path, "10f").returncode == 2


def test_check_fails_on_a_missing_extraction(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "extracted_loads.py"), str(tmp_path / "none.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 2


def test_loaded_views_are_current():
    result = subprocess.run([sys.executable, os.path.join(ROOT, "cells", "loads.py"), "--check"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
