#!/usr/bin/env python3
"""Headroom device list."""

# Flatten circuits/*.spice under the harness's instance of wold_phase and
# write the control lines that print each MOS device's state under its full
# ngspice name, with its role. Kit standard cells stay closed.

import argparse
import glob
import os
import sys
from collections import defaultdict

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CIRCUITS = os.path.join(ROOT, "circuits", "*.spice")
HARNESS = os.path.join(ROOT, "benches", "harness.inc")
OUTPUT = os.path.join(ROOT, "benches", "headroom_devices.inc")

TOP = "wold_phase"
MOS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
KIT_CELL_PREFIX = "sg13g2_"
RESISTORS = {"rppd", "rhigh", "rsil"}
RAILS = {"vdd", "vss", "0"}

# Named bias lines, besides every net that a diode-connected device drives
BIAS_NAMES = {"nbias", "pbias", "tail_ref", "reference", "cascode", "vpc", "vnc", "vic", "tail_gate"}

# Pairs from this stage of a chain on limit at balance
LIMITING_DEPTH = 3

PARAMETERS = "ids vds vdss vgs"

# Drawn blocks, simulated as their flat extraction, in which a device of an
# instance is named instance_device (xu_xs2_n for xs2_n of xu)
DRAWN = {"comparator_pair"}


class Device:
    def __init__(self, path, kind, drain, gate, source):
        self.path = path
        self.kind = kind
        self.drain = drain
        self.gate = gate
        self.source = source
        self.role = None
        self.switches = []

    @property
    def spice_name(self):
        return f"n.{self.path}.nsg13_lv_{self.kind}mos"


def logical_lines(path):
    """Yield the lines of a SPICE file with continuations joined and comments cut."""
    current = None
    with open(path) as handle:
        for raw in handle:
            line = raw.split(";", 1)[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+"):
                if current is None:
                    raise ValueError(f"{path}: continuation without a line")
                current += " " + line[1:].strip()
                continue
            if current is not None:
                yield current
            current = line.strip()
    if current is not None:
        yield current


def instance(words):
    """Return (name, nets, subcircuit) of an x line."""
    positional = [word for word in words if "=" not in word]
    return positional[0], positional[1:-1], positional[-1]


def read_subcircuits(paths):
    subcircuits = {}
    for path in sorted(paths):
        name = None
        for line in logical_lines(path):
            words = line.lower().split()
            if words[0] == ".subckt":
                if name is not None:
                    raise ValueError(f"{path}: nested .subckt {words[1]}")
                name = words[1]
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                subcircuits[name] = {"ports": ports, "instances": [], "file": os.path.basename(path)}
            elif words[0] == ".ends":
                name = None
            elif name is not None and words[0].startswith("x"):
                subcircuits[name]["instances"].append(instance(words))
    return subcircuits


def top_instance(harness):
    for line in logical_lines(harness):
        words = line.lower().split()
        if words[0].startswith("x") and instance(words)[2] == TOP:
            return instance(words)
    raise ValueError(f"{harness}: no instance of {TOP}")


def flatten(subcircuits, name, nets, prefix, devices, cell_nets, resistor_nets, joiner="."):
    definition = subcircuits[name]
    if len(nets) != len(definition["ports"]):
        raise ValueError(f"{prefix}: {len(nets)} nets for the {len(definition['ports'])} ports of {name}")
    mapping = dict(zip(definition["ports"], nets))

    def net(local):
        if local in mapping:
            return mapping[local]
        if local in RAILS - {"vdd", "vss"}:
            return local
        return f"{prefix}{joiner}{local}"

    for child, child_nets, model in definition["instances"]:
        path = f"{prefix}{joiner}{child}"
        outer = [net(local) for local in child_nets]
        if model in MOS:
            if len(outer) != 4:
                raise ValueError(f"{path}: a MOS device needs four nets")
            devices.append(Device(path, MOS[model], outer[0], outer[1], outer[2]))
        elif model.startswith(KIT_CELL_PREFIX):
            cell_nets.update(outer)
        elif model in RESISTORS:
            resistor_nets.update(outer[:2])
        elif model in subcircuits:
            inner = "_" if name in DRAWN else joiner
            flatten(subcircuits, model, outer, path, devices, cell_nets, resistor_nets, inner)


def classify(devices, cell_nets, resistor_nets):
    """Give every device its role, in the order of the rule."""
    on_net = defaultdict(list)
    for device in devices:
        on_net[device.drain].append((device, "d"))
        on_net[device.source].append((device, "s"))

    # Logic: inverters, and every net that an inverter or a kit cell touches
    logic_nets = set(cell_nets)
    for n in devices:
        if n.kind != "n" or n.source != "vss":
            continue
        for p in devices:
            if p.kind == "p" and p.source == "vdd" and p.gate == n.gate and p.drain == n.drain:
                n.role = p.role = "logic"
                logic_nets.update((n.gate, n.drain))

    # Switches: a gate on a logic net
    for device in devices:
        if device.role is None and device.gate in logic_nets:
            device.role = "switch"

    # Switched cascodes: a gate that only switches drive, between a bias line and a rail
    drivers = defaultdict(list)
    for device in devices:
        drivers[device.drain].append(device)
    for device in devices:
        gate_drivers = drivers.get(device.gate, [])
        if (device.role is None and device.source not in RAILS and gate_drivers
                and all(other.role == "switch" for other in gate_drivers)
                and any(other.source.rsplit(".", 1)[-1] in BIAS_NAMES for other in gate_drivers)):
            device.role = "switched cascode"
            device.switches.append([device.spice_name])

    # Latch: cross-coupled devices, and every device on their drains
    latch_nets = set()
    for a in devices:
        for b in devices:
            if a is not b and a.kind == b.kind and a.gate == b.drain and b.gate == a.drain and a.gate != a.drain:
                latch_nets.update((a.drain, b.drain))
    for device in devices:
        if device.role is None and device.drain in latch_nets:
            device.role = "latch"

    # Rail output: a drain on a logic net or a gate on a latch node, and the diodes that feed them
    for device in devices:
        if device.role is None and (device.drain in logic_nets or device.gate in latch_nets):
            device.role = "rail output"
    for device in devices:
        gated = [other for other in devices if other.gate == device.drain and other is not device]
        if (device.role is None and device.gate == device.drain and gated
                and all(other.role == "rail output" for other in gated)):
            device.role = "rail output"

    # Stack segments: the lower devices of a series stack with one gate
    stack_tops = set()
    for lower in devices:
        if lower.role is not None:
            continue
        terminals = on_net[lower.drain]
        for upper, terminal in terminals:
            if (upper is not lower and terminal == "s" and upper.kind == lower.kind
                    and upper.gate == lower.gate and len(terminals) == 2):
                lower.role = "stack segment"
                stack_tops.add(id(upper))
    stack_tops -= {id(device) for device in devices if device.role == "stack segment"}

    # Diodes and sources on bias lines
    bias_nets = {device.drain for device in devices if device.gate == device.drain and device.role is None}
    bias_nets.update(net for net in on_net if net.rsplit(".", 1)[-1] in BIAS_NAMES)
    for device in devices:
        if device.role is not None:
            continue
        if device.gate == device.drain:
            device.role = "diode"
        elif device.gate in bias_nets:
            device.role = "mirror" if device.source in RAILS or id(device) in stack_tops else "cascode"

    # Pairs: two devices of one type on one source net, and their depth in a chain
    pairs = defaultdict(list)
    for device in devices:
        if device.role in (None, "latch", "rail output") and device.source not in RAILS and device.gate != device.drain:
            pairs[(device.source, device.kind)].append(device)
    members = [group for group in pairs.values() if len({device.gate for device in group}) >= 2]
    depth = {id(group): 1 for group in members}
    for _ in range(len(members)):
        for group in members:
            gates = {device.gate for device in group}
            feeding = [depth[id(other)] for other in members
                       if other is not group and gates & {device.drain for device in other}]
            if feeding:
                depth[id(group)] = max(depth[id(group)], 1 + max(feeding))
    for group in members:
        for device in group:
            if device.role is not None:
                continue
            if depth[id(group)] >= LIMITING_DEPTH:
                device.role = "limiting pair"
            else:
                device.role = f"stage {depth[id(group)]} pair"

    # Amplifiers: the rest, a gate on a signal
    for device in devices:
        if device.role is None:
            device.role = "amplifier"

    # Switched branches: a net whose only way on is through switches
    switch_list = [device for device in devices if device.role == "switch"]
    for device in devices:
        if device.role in ("logic", "switch"):
            continue
        for net, terminal in ((device.drain, "d"), (device.source, "s")):
            if net in RAILS or net in resistor_nets or net in cell_nets:
                continue
            direction = sinks(device, terminal)
            others = [(other, side) for other, side in on_net[net] if other is not device]
            through = [other for other, _ in others if other in switch_list]
            paths = [other for other, side in others if other not in switch_list and sinks(other, side) != direction]
            if through and not paths:
                device.switches.append(sorted(other.spice_name for other in through))


def sinks(device, terminal):
    """True when the device's current leaves the net at this terminal."""
    return (device.kind == "n") == (terminal == "d")


def generate():
    subcircuits = read_subcircuits(glob.glob(CIRCUITS))
    name, nets, model = top_instance(HARNESS)
    devices, cell_nets, resistor_nets = [], set(), set()
    flatten(subcircuits, model, nets, name, devices, cell_nets, resistor_nets)
    if not devices:
        raise ValueError("no MOS device under the harness's top instance")
    classify(devices, cell_nets, resistor_nets)
    lines = [
        "* Headroom device list",
        "* Generated by scripts/headroom_devices.py from circuits/*.spice and the",
        "* harness's top instance. Do not edit it by hand, run the script instead.",
    ]
    for device in sorted(devices, key=lambda device: device.path):
        text = f"device {device.spice_name} role {device.role}"
        for group in device.switches:
            text += " through " + ",".join(group)
        lines.append(f'echo "{text}"')
        lines.append(f"show {device.spice_name} : {PARAMETERS}")
    return "\n".join(lines) + "\n", devices


def main():
    parser = argparse.ArgumentParser(description="Write the headroom bench's device list.")
    parser.add_argument("--output", default=OUTPUT, help="include to write (default: %(default)s)")
    parser.add_argument("--list", action="store_true", help="print each device's role too")
    arguments = parser.parse_args()
    text, devices = generate()
    with open(arguments.output, "w") as handle:
        handle.write(text)
    roles = defaultdict(int)
    for device in devices:
        roles[device.role] += 1
        if arguments.list:
            print(f"{device.path:48s} {device.role:14s} {' '.join(','.join(g) for g in device.switches)}")
    summary = ", ".join(f"{count} {role}" for role, count in sorted(roles.items()))
    print(f"headroom_devices: {len(devices)} devices ({summary}) into {arguments.output}", file=sys.stderr)


if __name__ == "__main__":
    main()
