#!/usr/bin/env python3
"""Wire loads of stage one's extraction against stage two's copies"""

import argparse
import os
import re
import sys

# stage two's nets that carry stage one's extracted load, and the largest difference allowed
COPIED = {"HOLD": 8.0}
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


def copied_load(netlist, net):
    """Return the fF of the wire-load capacitor that a schematic puts on a net to VSS."""
    found = [farads(fields[3]) for fields in (line.split() for line in netlist.splitlines())
             if len(fields) >= 4 and fields[0].startswith("CW") and fields[1] == net and fields[2] == "VSS"]
    if len(found) != 1:
        raise ValueError("expected one wire-load capacitor on %s, found %d" % (net, len(found)))
    return found[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extraction", help="stage one's extracted netlist")
    parser.add_argument("--check", metavar="SCHEMATIC", help="stage two's schematic, whose copies must match")
    parser.add_argument("--nets", nargs="*", default=[], help="more nets to print")
    arguments = parser.parse_args()
    try:
        with open(arguments.extraction) as extraction:
            loads = net_loads(extraction.read())
        for net in list(COPIED) + arguments.nets:
            if net.lower() not in loads:
                raise ValueError("net %s is not in %s" % (net, arguments.extraction))
            print("%s = %.2f fF" % (net, loads[net.lower()]))
        failures = []
        if arguments.check:
            with open(arguments.check) as schematic:
                text = schematic.read()
            for net, allowed in COPIED.items():
                copy = copied_load(text, net)
                difference = copy - loads[net.lower()]
                print("%s: stage two carries %.2f fF, %+.2f fF from the extraction (at most %g)" % (net, copy, difference, allowed))
                if abs(difference) > allowed:
                    failures.append(net)
    except (OSError, ValueError) as failure:
        print("extracted_loads: %s" % failure)
        return 2
    if failures:
        print("extracted_loads: stage two's copy is stale on %s; copy the extracted load" % ", ".join(failures))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
