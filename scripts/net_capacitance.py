#!/usr/bin/env python3
"""Net capacitance of an extracted netlist."""

# Sum every capacitor that touches each named net, to ground and to other
# nets alike, and print it in fF. The layout's wire-load figures in the
# README come from this sum on the merged extraction of the comparator pair.
#
#   python3 scripts/net_capacitance.py build/extracted/comparator_pair_merged.spice xu_o1p xu_o1n u_in_p

import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def farads(text):
    """Return a SPICE capacitance as farads, or raise ValueError."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"unreadable capacitance {text!r}")
    number, suffix = match.groups()
    suffix = suffix.lower()
    if suffix.startswith("meg"):
        raise ValueError(f"unreadable capacitance {text!r}")
    if suffix and suffix[0] not in SCALE:
        raise ValueError(f"unreadable capacitance {text!r}")
    return float(number) * (SCALE[suffix[0]] if suffix else 1.0)


def capacitances(lines):
    """Return {net: farads} summed over every capacitor line."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    totals = {}
    for line in joined:
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise ValueError(f"short capacitor line {line!r}")
        value = farads(words[3])
        for net in set(words[1:3]):
            totals[net] = totals.get(net, 0.0) + value
    return totals


def main(arguments):
    if len(arguments) < 2:
        raise SystemExit("usage: net_capacitance.py NETLIST NET...")
    path, nets = arguments[0], arguments[1:]
    with open(path) as handle:
        totals = capacitances(handle.readlines())
    print(f"net_capacitance: {len(totals)} nets with capacitors in {path}", file=sys.stderr)
    for net in nets:
        if net not in totals:
            raise SystemExit(f"net_capacitance: no capacitor touches {net}")
        print(f"{net}_fF = {totals[net] * 1e15:.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])
