#!/usr/bin/env python3
"""Least Vds - Vdsat over the saturated devices of an ngspice operating point."""

import argparse
import os
import re
import sys

# Devices carrying less than this are logic, switches or leakage
CONDUCTING_A = 10e-9

# A gate within this share of the supply is driven by logic, not a bias
RAIL_SHARE = 0.9

# A device with less across it than this is a closed switch
SWITCH_V = 0.025

PARAMETERS = ("ids", "vds", "vdss", "vgs")

# ngspice prints this when the operating point failed and fell back to a transient
FALLBACK = "Transient op started"

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def parse_table(text):
    """Return {device: {parameter: value}} from the PSP blocks of `show all`.

    ngspice cuts device names to the column width, so a name that repeats
    gets the block and column appended to stay unique.
    """
    if "device table begins" not in text or "device table ends" not in text:
        raise ValueError("no device table in the log")
    if FALLBACK in text.split("device table begins", 1)[0]:
        raise ValueError("the operating point did not converge and fell back to a transient op")
    body = text.split("device table begins", 1)[1].split("device table ends", 1)[0]
    devices = {}
    names = None
    in_mos_block = False
    block = 0
    for line in body.splitlines():
        words = line.split()
        if not words:
            names = None
            continue
        if line.startswith(" ") and words[0].endswith(":") and len(words) > 1 and not words[0][0].isdigit():
            in_mos_block = words[0] == "PSP103VA:"
            block += 1
            names = None
            continue
        if not in_mos_block:
            continue
        if words[0] == "device":
            names = []
            for column, name in enumerate(words[1:]):
                if name in devices or name in names:
                    name = f"{name}#{block}.{column}"
                names.append(name)
            continue
        if names is None or words[0] == "model":
            continue
        parameter, values = words[0], words[1:]
        if parameter not in PARAMETERS:
            continue
        if len(values) != len(names):
            raise ValueError(f"row {parameter!r} has {len(values)} values for {len(names)} devices")
        for name, value in zip(names, values):
            if not NUMBER.match(value):
                raise ValueError(f"unreadable {parameter} of {name}: {value!r}")
            devices.setdefault(name, {})[parameter] = float(value)
    incomplete = [name for name, values in devices.items() if len(values) != len(PARAMETERS)]
    if incomplete:
        raise ValueError(f"devices without {PARAMETERS}: {incomplete[:3]}")
    if not devices:
        raise ValueError("no MOS device in the table")
    return devices


def least_margin(devices, vdd):
    """Return (margin in V, device) of the biased, conducting device closest to triode."""
    worst = None
    for name, values in sorted(devices.items()):
        if abs(values["ids"]) < CONDUCTING_A or abs(values["vgs"]) > RAIL_SHARE * vdd:
            continue
        if abs(values["vds"]) < SWITCH_V:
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
    parser.add_argument("--vdd", type=float, default=None, help="supply in V (default: $SIGNOFF_VDD)")
    arguments = parser.parse_args()
    vdd = arguments.vdd if arguments.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    path = arguments.log or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    print(f"headroom: reading {path}", file=sys.stderr)
    with open(path) as log:
        devices = parse_table(log.read())
    margin, name = least_margin(devices, vdd)
    print(f"headroom: {len(devices)} devices, least margin at {name}", file=sys.stderr)
    print(f"headroom_mv = {1e3 * margin:.2f}")


if __name__ == "__main__":
    main()
