#!/usr/bin/env python3
"""Wire loads of the two stages in the channel's extraction"""

import argparse
import os
import re
import sys

# twin nets of the two stages in the macro's flat extraction, and the largest difference in fF:
# the hold nodes set the step, the steering nets the pulse width that reaches each current switch
PAIRS = [
    ("HOLD1", "HOLD2", 8.0),
    ("xs1_xsteer_dn", "xs2_xsteer_dn", 2.0),
    ("xs1_charge", "xs2_charge", 2.0),
    ("xs1_chargeb", "xs2_chargeb", 2.0),
    ("xs1_pulse1", "xs2_pulse2", 2.0),
]
VALUE = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)$", re.IGNORECASE)
SCALE = {"": 1e15, "f": 1.0, "a": 1e-3, "p": 1e3}


def farads(text):
    """Return a SPICE capacitance as fF."""
    match = VALUE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ValueError("unreadable capacitance '%s'" % text)
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def net_loads(netlist):
    """Return {net: fF}, the total capacitance of the C elements on each net, net names in lower case."""
    loads = {}
    for number, line in enumerate(netlist.splitlines(), 1):
        fields = line.split()
        if not fields or not fields[0][0] in "Cc":
            continue
        if len(fields) < 4:
            raise ValueError("line %d: a capacitor needs two nets and a value: %s" % (number, line))
        value = farads(fields[3])
        for net in fields[1:3]:
            loads[net.lower()] = loads.get(net.lower(), 0.0) + value
    if not loads:
        raise ValueError("no capacitor in the netlist")
    return loads


def compare(loads, pairs):
    """Return (report lines, failed pairs) for twin nets whose loads must agree within their bound."""
    lines, failed = [], []
    for first, second, allowed in pairs:
        for net in (first, second):
            if net.lower() not in loads:
                raise ValueError("net %s is not in the extraction" % net)
        difference = loads[second.lower()] - loads[first.lower()]
        lines.append("%s %.2f fF, %s %.2f fF, %+.2f fF (at most %g)" % (first, loads[first.lower()], second, loads[second.lower()], difference, allowed))
        if abs(difference) > allowed:
            failed.append((first, second))
    return lines, failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extraction", help="the channel macro's flat extracted netlist")
    parser.add_argument("--nets", nargs="*", default=[], help="more nets to print")
    arguments = parser.parse_args()
    try:
        with open(arguments.extraction) as extraction:
            loads = net_loads(extraction.read())
        for net in arguments.nets:
            if net.lower() not in loads:
                raise ValueError("net %s is not in %s" % (net, arguments.extraction))
            print("%s = %.2f fF" % (net, loads[net.lower()]))
        lines, failed = compare(loads, PAIRS)
    except (OSError, ValueError) as failure:
        print("extracted_loads: %s" % failure)
        return 2
    for line in lines:
        print(line)
    if failed:
        print("extracted_loads: the stages differ on %s" % ", ".join("%s/%s" % pair for pair in failed))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
