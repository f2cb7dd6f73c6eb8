#!/usr/bin/env python3
"""Headroom at balance."""

# Read the device blocks that benches/headroom_devices.inc prints and give the
# least Vds - Vdsat over the judged devices. The roles come from
# scripts/headroom_devices.py, which reads the circuits.
#
# Judged roles:
#   mirror           a current source whose gate is on a bias line
#   cascode          a cascode whose gate is on a bias line
#   switched cascode a cascode whose gate switches drive to a bias line or off, judged while it is on
#   stage 1 pair     an amplifying pair device fed from outside a chain of pairs
#   stage 2 pair     a pair device fed by a first stage, linear at balance
#   amplifier        a single amplifying device on a signal, such as a second stage
# Checked for current only:
#   diode            A diode-connected device has Vds = Vgs and stays saturated, so its margin only reads its threshold.
# Roles left out, one reason each:
#   logic            An inverter's devices sit at a rail, so they are switches and carry no bias.
#   switch           A device gated from a logic net is fully on or off by design.
#   latch            A regenerative stage holds one side off at balance by design.
#   rail output      A device that copies a latch or drives a logic net swings rail to rail by design.
#   limiting pair    Pairs from the third stage of a chain on see a residual amplified past their linear range, so they limit.
#   stack segment    The lower segments of a stacked long device sit in triode as parts of one channel, whose top segment is judged.
# A judged device whose current passes through switches is judged only while
# one switch on each such net is on, because a branch that logic steers off
# (the half-step cell in trim mode, the integrator's idle side) carries nothing.
# Every other judged device and every diode must conduct, and the script
# fails if one does not.

import argparse
import os
import re
import sys

PARAMETERS = ("ids", "vds", "vdss", "vgs")

# Judged roles
JUDGED = {"mirror", "cascode", "switched cascode", "stage 1 pair", "stage 2 pair", "amplifier"}
CURRENT_ONLY = {"diode"}
LEFT_OUT = {"logic", "switch", "latch", "rail output", "limiting pair", "stack segment"}

# A judged device below this current is off, a fifth of the integrator's 25 nA unit
CONDUCTING_A = 5e-9

# Take a switch as on above this Vgs, which ngspice prints positive for an on device of either type
SWITCH_ON_V = 0.3

# ngspice prints this when the operating point failed and fell back to a transient
FALLBACK = "Transient op started"

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
DEVICE_LINE = re.compile(r"^device (\S+) role (.+?)((?: through \S+)*)$")


def parse_table(text):
    """Return {device: {"role", "through", parameter: value}} from the device blocks."""
    if "device table begins" not in text or "device table ends" not in text:
        raise ValueError("no device table in the log")
    before, rest = text.split("device table begins", 1)
    if FALLBACK in before:
        raise ValueError("the operating point did not converge and fell back to a transient op")
    body = rest.split("device table ends", 1)[0]
    devices = {}
    current = None
    for line in body.splitlines():
        match = DEVICE_LINE.match(line.strip())
        if match:
            name, role, through = match.groups()
            if role not in JUDGED | CURRENT_ONLY | LEFT_OUT:
                raise ValueError(f"unknown role {role!r} of {name}")
            if name in devices:
                raise ValueError(f"device {name} printed twice")
            groups = [group.split(",") for group in through.split(" through ") if group.strip()]
            current = devices[name] = {"role": role, "through": groups}
            continue
        words = line.split()
        if current is None or not words:
            continue
        if words[0] == "device":
            if len(words) != 2 or not name.startswith(words[1]):
                raise ValueError(f"block of {name} shows device {' '.join(words[1:])!r}")
            current["shown"] = True
            continue
        if words[0] not in PARAMETERS:
            continue
        if len(words) != 2:
            raise ValueError(f"row {words[0]!r} of {name} has {len(words) - 1} values")
        if not NUMBER.match(words[1]):
            raise ValueError(f"unreadable {words[0]} of {name}: {words[1]!r}")
        if words[0] in current:
            raise ValueError(f"{words[0]} of {name} printed twice")
        current[words[0]] = float(words[1])
    if not devices:
        raise ValueError("no device in the table")
    for name, values in devices.items():
        missing = [parameter for parameter in PARAMETERS if parameter not in values]
        if missing or not values.get("shown"):
            raise ValueError(f"device {name} has no block or lacks {missing}")
    return devices


def switched_on(devices, groups):
    """True when every switched net of a device has a switch that is on."""
    for group in groups:
        states = []
        for switch in group:
            if switch not in devices:
                raise ValueError(f"switch {switch} has no block")
            states.append(devices[switch]["vgs"] > SWITCH_ON_V)
        if not any(states):
            return False
    return True


def margins(devices):
    """Return [(margin in V, device)] over the judged devices, least first."""
    judged = []
    for name, values in sorted(devices.items()):
        if values["role"] not in JUDGED | CURRENT_ONLY or not switched_on(devices, values["through"]):
            continue
        if abs(values["ids"]) < CONDUCTING_A:
            raise ValueError(f"judged device {name} ({values['role']}) does not conduct: "
                             f"ids {values['ids']:.3g} A, vds {values['vds']:.3f} V")
        if values["role"] in CURRENT_ONLY:
            continue
        judged.append((abs(values["vds"]) - abs(values["vdss"]), name))
    if not judged:
        raise ValueError("no judged device")
    return sorted(judged)


def least_margin(devices):
    """Return (margin in V, device) of the judged device closest to triode."""
    return margins(devices)[0]


def main():
    parser = argparse.ArgumentParser(description="Least Vds - Vdsat over the judged devices at balance.")
    parser.add_argument("log", nargs="?", help="ngspice log (default: run.log in $SIGNOFF_DIR)")
    parser.add_argument("--show", type=int, default=8, help="devices to list, least margin first")
    arguments = parser.parse_args()
    path = arguments.log or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    print(f"headroom: reading {path}", file=sys.stderr)
    with open(path) as log:
        devices = parse_table(log.read())
    judged = margins(devices)
    print(f"headroom: {len(devices)} devices, {len(judged)} judged", file=sys.stderr)
    for margin, name in judged[:arguments.show]:
        values = devices[name]
        print(f"headroom: {1e3 * margin:8.1f} mV  {name}  {values['role']}, vds {values['vds']:.4f} V, "
              f"vdsat {values['vdss']:.4f} V, ids {values['ids']:.3g} A", file=sys.stderr)
    print(f"headroom_mv = {1e3 * judged[0][0]:.2f}")


if __name__ == "__main__":
    main()
