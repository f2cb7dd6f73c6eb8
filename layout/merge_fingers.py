# Finger merge of the extracted pair

"""Merges the parallel MOS fingers of Magic's extracted comparator pair.

Magic extracts every finger of the drawn pair as a device of its own, three
times the schematic's device count, which triples the simulation time of
every bench that holds the pair. Fingers with the same model, length, gate,
bulk and pair of drain and source nets are one device of the schematic, so
this script writes them back as one device of the summed width with ng
fingers, and sums their junction areas and perimeters. Resistors and
capacitors stay as Magic wrote them.

Every capacitor stays as Magic wrote it, the coupling between signal nets
included, because crosstalk between the channels' wires is what sets their
difference in delay.

Each merged device takes the name of its device in the schematic, the
instance and the device joined by an underscore as signoff joins the nets
(xu_xs2_n for xs2_n of xu), so a bench can still print a device's state.

    python3 layout/merge_fingers.py build/extracted/magic/comparator_pair.spice build/extracted/comparator_pair_merged.spice build/lvs/comparator_pair.spice build/lvs/comparator.spice
"""

import re
import sys

SUMMED = ("w", "ad", "as", "pd", "ps")
UNITS = {"p": 1e-12, "u": 1e-6, "n": 1e-9, "f": 1e-15, "m": 1e-3}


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


def schematic_names(paths, top="comparator_pair"):
    """Map (model, gate, drain and source, length) to a device's flattened name."""
    subcircuits = {}
    for path in paths:
        with open(path) as handle:
            name = None
            for line in joined(handle.readlines()):
                words = line.split(";")[0].split()
                if not words or words[0].startswith("*"):
                    continue
                if words[0].lower() == ".subckt":
                    name = words[1]
                    subcircuits[name] = {"ports": words[2:], "lines": []}
                elif words[0].lower() == ".ends":
                    name = None
                elif name and words[0][0] in "xX":
                    subcircuits[name]["lines"].append(words)
    names = {}
    for words in subcircuits[top]["lines"]:
        positional = [word for word in words if "=" not in word]
        instance, nets, cell = positional[0], positional[1:-1], positional[-1]
        mapping = dict(zip(subcircuits[cell]["ports"], nets))
        for device in subcircuits[cell]["lines"]:
            if len(device) < 6 or not device[5].startswith("sg13_"):
                continue
            drain, gate, source_net = (mapping.get(net, f"{instance}_{net}") for net in device[1:4])
            params = dict(word.split("=", 1) for word in device[6:] if "=" in word)
            key = (device[5], gate, tuple(sorted((drain, source_net))), value(params["l"]))
            if key in names:
                raise SystemExit(f"merge_fingers: {instance}_{device[0]} and {names[key][0]} are alike")
            names[key] = (f"{instance}_{device[0]}", drain)
    return names


def main(source, target, schematic, top="comparator_pair"):
    names = schematic_names(schematic, top)
    with open(source) as handle:
        lines = joined(handle.readlines())
    groups = {}
    order = []
    others = []
    for line in lines:
        words = line.split()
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
    named = set()
    for key in order:
        model, gate, bulk, ends, length = key
        if (model, gate, ends, value(length)) not in names:
            raise SystemExit(f"merge_fingers: no schematic device has gate {gate}, ends {ends}, length {length}")
        name, schematic_drain = names[(model, gate, ends, value(length))]
        named.add(name)
        fingers = groups[key]
        first = fingers[0][2]
        # Keep the schematic's drain, so a printed vds has its sign
        drain = schematic_drain
        source_net = ends[1] if ends[0] == drain else ends[0]
        sums = {}
        for item in SUMMED:
            total = 0.0
            for finger_drain, _, params in fingers:
                # A finger drawn the other way round has its drain's junction as its source's
                swapped = finger_drain != drain and item in ("ad", "as", "pd", "ps")
                other = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(item, item)
                total += value(params[other if swapped else item])
            sums[item] = total
        ng = sum(int(params.get("ng", "1")) for _, _, params in fingers)
        extra = " ".join(f"{item}={text}" for item, text in first.items()
                         if item not in SUMMED + ("l", "ng"))
        devices.append(
            f"{name} {drain} {gate} {source_net} {bulk} {model} "
            f"ad={sums['ad']:.6g} pd={sums['pd']:.6g} as={sums['as']:.6g} ps={sums['ps']:.6g} "
            f"w={sums['w']:.6g} l={length} ng={ng} {extra}".rstrip())
    missing = sorted({name for name, _ in names.values()} - named)
    if missing:
        raise SystemExit(f"merge_fingers: the layout lacks {', '.join(missing)}")
    # Write the devices after the subcircuit line
    with open(target, "w") as handle:
        for line in others:
            handle.write(line + "\n")
            if line.lower().startswith(".subckt"):
                handle.write("\n".join(devices) + "\n")
    count = sum(len(fingers) for fingers in groups.values())
    capacitors = sum(1 for line in others if line[:1] in "cC")
    print(f"merge_fingers: {count} fingers into {len(devices)} devices, "
          f"{capacitors} capacitors kept, wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) < 4:
        raise SystemExit("usage: merge_fingers.py EXTRACTED MERGED SCHEMATIC...")
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
