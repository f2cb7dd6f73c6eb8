#!/usr/bin/env python3
"""Least Vds - Vdsat over the saturated devices of an ngspice operating point."""

import argparse
import os
import re
import sys

# Devices carrying less than this are logic, switches or leakage
CONDUCTING_A = 10e-9

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def parse_table(text):
    """Return {device: {parameter: value}} from the PSP blocks of `show all`."""
    if "device table begins" not in text or "device table ends" not in text:
        raise ValueError("no device table in the log")
    body = text.split("device table begins", 1)[1].split("device table ends", 1)[0]
    devices = {}
    names = None
    for line in body.splitlines():
        words = line.split()
        if not words:
            names = None
            continue
        if words[0] == "device":
            names = words[1:]
            continue
        if names is None or words[0] == "model":
            continue
        parameter, values = words[0], words[1:]
        if parameter not in ("ids", "vds", "vdss"):
            continue
        if len(values) != len(names):
            raise ValueError(f"row {parameter!r} has {len(values)} values for {len(names)} devices")
        if names and all(name.startswith(("n.", "N.")) for name in names):
            for name, value in zip(names, values):
                if not NUMBER.match(value):
                    raise ValueError(f"unreadable {parameter} of {name}: {value!r}")
                devices.setdefault(name, {})[parameter] = float(value)
    devices = {name: values for name, values in devices.items() if len(values) == 3}
    if not devices:
        raise ValueError("no MOS device in the table")
    return devices


def least_margin(devices):
    """Return (margin in V, device) of the conducting device closest to triode."""
    worst = None
    for name, values in sorted(devices.items()):
        if abs(values["ids"]) < CONDUCTING_A:
            continue
        margin = abs(values["vds"]) - abs(values["vdss"])
        if worst is None or margin < worst[0]:
            worst = (margin, name)
    if worst is None:
        raise ValueError("no conducting device")
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", nargs="?", help="ngspice log (default: run.log in $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    path = arguments.log or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    print(f"headroom: reading {path}", file=sys.stderr)
    with open(path) as log:
        devices = parse_table(log.read())
    margin, name = least_margin(devices)
    print(f"headroom: {len(devices)} devices, least margin at {name}", file=sys.stderr)
    print(f"headroom_mv = {1e3 * margin:.2f}")


if __name__ == "__main__":
    main()
