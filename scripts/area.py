#!/usr/bin/env python3
"""Macro area estimate."""

# Flatten circuits/*.spice under the top wold_phase, give every device a
# footprint and print the sum by block and by kind, then the macro's area with
# a routing factor. Only the comparator pair is drawn, and its own sign-off
# gives its drawn area, so this is an estimate from the schematic.
#
# Footprints, in um2:
#   MOS          (W/ng + 0.6) x (ng (L + 0.6) + 0.6) x m, a finger's width and
#                diffusion ends by a gate pitch of L plus a shared contact
#   rppd, rhigh  (w + 0.6) x (l + 2.0), the body at a 0.6 um strip spacing
#                with a contact head at each end
#   cap_cmim     (w + 1.2) x (l + 1.2), the plate and its 0.6 um enclosure
#   kit cells    the cell's size in the kit's LEF
# The drawn resistor body (w x l, which is R w^2 / Rsh) is printed too, because
# it is the figure that the unit width changes.

import argparse
import glob
import os
import re
import sys
from collections import defaultdict

from headroom_devices import logical_lines

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CIRCUITS = os.path.join(ROOT, "circuits", "*.spice")
LEF = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")

TOP = "wold_phase"
MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
RESISTORS = {"rppd", "rhigh"}
CAPACITORS = {"cap_cmim"}
KIT_CELL_PREFIX = "sg13g2_"

# Spacing and routing
MOS_PITCH_EXTRA = 0.6
MOS_END = 0.6
RESISTOR_SPACING = 0.6
RESISTOR_HEADS = 2.0
CAPACITOR_BORDER = 1.2
ROUTING_FACTOR = 2.0

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value_um(text):
    """Return a SPICE length in um."""
    match = re.fullmatch(r"([0-9.eE+-]+)([a-z]*)", text.lower())
    if not match:
        raise ValueError(f"cannot read the length {text}")
    number, suffix = match.groups()
    scale = SCALE.get(suffix[:1], 1.0) if suffix else 1.0
    return float(number) * scale * 1e6


def read_subcircuits(paths):
    subcircuits = {}
    for path in sorted(paths):
        name = None
        for line in logical_lines(path):
            words = line.lower().split()
            if words[0] == ".subckt":
                name = words[1]
                subcircuits[name] = []
            elif words[0] == ".ends":
                name = None
            elif name is not None and words[0].startswith("x"):
                positional = [word for word in words if "=" not in word]
                parameters = dict(word.split("=", 1) for word in words if "=" in word)
                subcircuits[name].append((positional[0], positional[-1], parameters))
    return subcircuits


def read_cell_sizes(path):
    sizes = {}
    name = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 2 and words[0] == "MACRO":
                name = words[1].lower()
            elif name and len(words) >= 4 and words[0] == "SIZE":
                sizes[name] = float(words[1]) * float(words[3])
    return sizes


def footprint(model, parameters, cell_sizes):
    """Return (kind, footprint, drawn resistor body) of one device in um2."""
    multiplier = float(parameters.get("m", "1"))
    if model in MOS:
        width = value_um(parameters["w"])
        length = value_um(parameters["l"])
        fingers = int(parameters.get("ng", "1"))
        area = (width / fingers + MOS_END) * (fingers * (length + MOS_PITCH_EXTRA) + MOS_END)
        return "mos", multiplier * area, 0.0
    if model in RESISTORS:
        width = value_um(parameters["w"])
        length = value_um(parameters["l"])
        area = (width + RESISTOR_SPACING) * (length + RESISTOR_HEADS)
        return model, multiplier * area, multiplier * width * length
    if model in CAPACITORS:
        width = value_um(parameters["w"])
        length = value_um(parameters["l"])
        return "cap_cmim", multiplier * (width + CAPACITOR_BORDER) * (length + CAPACITOR_BORDER), 0.0
    if model.startswith(KIT_CELL_PREFIX):
        return "kit cells", multiplier * cell_sizes[model], 0.0
    return None


def walk(subcircuits, cell_sizes, name, block, totals, bodies):
    for instance, model, parameters in subcircuits[name]:
        if model in subcircuits:
            # Name each first-level instance as its block
            walk(subcircuits, cell_sizes, model, block or f"{instance} ({model})", totals, bodies)
            continue
        device = footprint(model, parameters, cell_sizes)
        if device is None:
            raise ValueError(f"{name}.{instance}: no footprint for {model}")
        kind, area, body = device
        owner = block or "top"
        totals[owner][kind] += area
        bodies[owner] += body


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--routing", type=float, default=ROUTING_FACTOR,
                        help=f"routing and spacing factor on the device sum (default {ROUTING_FACTOR})")
    arguments = parser.parse_args()

    print(f"area: reading {CIRCUITS}")
    subcircuits = read_subcircuits(glob.glob(CIRCUITS))
    cell_sizes = read_cell_sizes(LEF)
    print(f"area: {len(subcircuits)} subcircuits, {len(cell_sizes)} kit cell sizes")

    totals = defaultdict(lambda: defaultdict(float))
    bodies = defaultdict(float)
    walk(subcircuits, cell_sizes, TOP, None, totals, bodies)

    kinds = sorted({kind for block in totals.values() for kind in block})
    print(f"{'block':32s}" + "".join(f"{kind:>11s}" for kind in kinds) + f"{'sum':>11s}{'R body':>11s}")
    grand = defaultdict(float)
    for block in sorted(totals):
        row = totals[block]
        for kind in kinds:
            grand[kind] += row[kind]
        print(f"{block:32s}" + "".join(f"{row[kind]:11.0f}" for kind in kinds)
              + f"{sum(row.values()):11.0f}{bodies[block]:11.0f}")
    device_sum = sum(grand.values())
    print(f"{'devices':32s}" + "".join(f"{grand[kind]:11.0f}" for kind in kinds)
          + f"{device_sum:11.0f}{sum(bodies.values()):11.0f}")
    print(f"area: device footprints {device_sum:.0f} um2, routing factor {arguments.routing:g}")
    print(f"macro_area_mm2 = {arguments.routing * device_sum * 1e-6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
