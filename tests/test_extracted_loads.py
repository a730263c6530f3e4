"""Tests of the extracted wire-load reader and of the loaded views."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

from extracted_loads import copied_load, farads, net_loads  # noqa: E402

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


def test_copied_load_reads_one_capacitor():
    assert copied_load("CWH HOLD VSS 11.0f\nCWR VREF VSS 10f\n", "HOLD") == pytest.approx(11.0)
    with pytest.raises(ValueError):
        copied_load("CWR VREF VSS 10f\n", "HOLD")


def run_check(tmp_path, copy):
    extraction = tmp_path / "stage1.spice"
    extraction.write_text(EXTRACTION)
    schematic = tmp_path / "stage2.spice"
    schematic.write_text("CWH HOLD VSS %s\n" % copy)
    return subprocess.run([sys.executable, os.path.join(ROOT, "layout", "extracted_loads.py"), str(extraction), "--check", str(schematic)],
                          capture_output=True, text=True)


def test_check_passes_within_8_ff_and_fails_beyond_both_ways(tmp_path):
    assert run_check(tmp_path, "17f").returncode == 0
    assert run_check(tmp_path, "3f").returncode == 0
    assert run_check(tmp_path, "18.5f").returncode == 1
    assert run_check(tmp_path, "1.5f").returncode == 1


def test_check_fails_on_a_missing_extraction(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "extracted_loads.py"), str(tmp_path / "none.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 2


def test_loaded_views_are_current():
    result = subprocess.run([sys.executable, os.path.join(ROOT, "cells", "loads.py"), "--check"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
