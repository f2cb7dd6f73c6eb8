# Finger merge of the extracted pair

"""Merges the parallel MOS fingers of Magic's extracted comparator pair, and
grounds its smallest coupling capacitors.

Magic extracts every finger of the drawn pair as a device of its own, three
times the schematic's device count, which triples the simulation time of
every bench that holds the pair. Fingers with the same model, length, gate,
bulk and pair of drain and source nets are one device of the schematic, so
this script writes them back as one device of the summed width with ng
fingers, and sums their junction areas and perimeters. Resistors and
capacitors stay as Magic wrote them.

Magic also writes about 3,000 coupling capacitors under 1 fF between signal
nets, a tenth of the wiring capacitance, whose matrix entries nearly
doubled a bench's time per point. Each of those is moved to vss from both of
its nets, so every net keeps its total capacitance.

    python3 layout/merge_fingers.py build/extracted/comparator_pair.spice build/extracted/comparator_pair_merged.spice
"""

import re
import sys

SUMMED = ("w", "ad", "as", "pd", "ps")
UNITS = {"p": 1e-12, "u": 1e-6, "n": 1e-9, "f": 1e-15, "m": 1e-3}
GROUNDED_BELOW = 1e-15
RAILS = ("vss", "vdd")


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    number, suffix = match.groups()
    return float(number) * UNITS.get(suffix[:1].lower(), 1.0)


def joined(lines):
    # Join continuation lines
    result = []
    for line in lines:
        if line.startswith("+") and result:
            result[-1] += " " + line[1:].strip()
        else:
            result.append(line.rstrip("\n"))
    return result


def main(source, target):
    with open(source) as handle:
        lines = joined(handle.readlines())
    groups = {}
    order = []
    others = []
    grounded = {}
    for line in lines:
        words = line.split()
        # Move a small coupling capacitor to vss from both nets
        if words and words[0][0] in "cC" and len(words) >= 4:
            a, b, farads = words[1], words[2], value(words[3])
            if a not in RAILS and b not in RAILS and farads < GROUNDED_BELOW:
                grounded[a] = grounded.get(a, 0.0) + farads
                grounded[b] = grounded.get(b, 0.0) + farads
                continue
        if not words or not words[0][0] in "xX" or len(words) < 6 or not words[5].startswith("sg13_"):
            others.append(line)
            continue
        drain, gate, source_net, bulk, model = words[1:6]
        params = dict(word.split("=", 1) for word in words[6:])
        ends = tuple(sorted((drain, source_net)))
        key = (model, gate, bulk, ends, params["l"])
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((drain, source_net, params))
    devices = []
    for index, key in enumerate(order):
        model, gate, bulk, ends, length = key
        fingers = groups[key]
        drain, source_net, first = fingers[0]
        sums = {name: sum(value(params[name]) for _, _, params in fingers) for name in SUMMED}
        ng = sum(int(params.get("ng", "1")) for _, _, params in fingers)
        extra = " ".join(f"{name}={text}" for name, text in first.items()
                         if name not in SUMMED + ("l", "ng"))
        devices.append(
            f"X{index} {drain} {gate} {source_net} {bulk} {model} "
            f"ad={sums['ad']:.6g} pd={sums['pd']:.6g} as={sums['as']:.6g} ps={sums['ps']:.6g} "
            f"w={sums['w']:.6g} l={length} ng={ng} {extra}".rstrip())
    # Write the devices after the subcircuit line
    with open(target, "w") as handle:
        for line in others:
            handle.write(line + "\n")
            if line.lower().startswith(".subckt"):
                handle.write("\n".join(devices) + "\n")
                for index, net in enumerate(sorted(grounded)):
                    handle.write(f"Cground{index} {net} vss {grounded[net]:.6g}\n")
    count = sum(len(fingers) for fingers in groups.values())
    print(f"merge_fingers: {count} fingers into {len(devices)} devices, "
          f"{len(grounded)} nets with grounded coupling, wrote {target}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
