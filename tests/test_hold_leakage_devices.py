"""Reset switch copy in the leakage-by-device deck"""

import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def device_lines(path, prefix):
    """Return the lines of devices whose names start with prefix, with the nets left out."""
    lines = []
    with open(os.path.join(ROOT, path)) as netlist:
        for line in netlist:
            if line.upper().startswith(prefix):
                fields = line.split("$")[0].split()
                lines.append((fields[0].upper(), " ".join(fields[5:])))
    return lines


def test_deck_copies_stage_two_reset_switch():
    print("comparing the deck's reset fingers with stage two's and stage one's")
    deck = device_lines("benches/hold_leakage_devices.sp", "XMRS")
    assert len(deck) == 2
    assert deck == device_lines("cells/stage2.spice", "XMRS")
    assert deck == device_lines("cells/stage1.spice", "XMRS")


def test_device_lines_differ_when_a_size_differs(tmp_path):
    print("a finger of another width must not compare equal")
    changed = tmp_path / "changed.spice"
    with open(os.path.join(ROOT, "cells/stage2.spice")) as source:
        changed.write_text(source.read().replace("XMRS2 HOLD RSG VSS VSS sky130_fd_pr__nfet_01v8 w=1",
                                                 "XMRS2 HOLD RSG VSS VSS sky130_fd_pr__nfet_01v8 w=2"))
    assert device_lines(str(changed), "XMRS") != device_lines("cells/stage2.spice", "XMRS")
