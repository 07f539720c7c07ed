"""Merge the fingers of each extracted transistor back into one multi-finger device."""
import argparse
import glob
import os
import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+(.*)$", re.IGNORECASE)
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if match is None:
        raise ValueError(f"unreadable value {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(text):
    found = {}
    for item in text.split():
        if "=" not in item:
            raise ValueError(f"unreadable parameter {item}")
        key, number = item.split("=", 1)
        found[key.lower()] = number
    return found


def subcircuits(folder):
    """Every .subckt of the SPICE files in a folder: ports and instance lines."""
    found = {}
    for path in sorted(glob.glob(os.path.join(folder, "*.spice"))):
        current = None
        with open(path) as handle:
            for line in handle:
                words = line.split(";")[0].split()
                if not words:
                    continue
                keyword = words[0].lower()
                if keyword == ".subckt":
                    current = words[1].lower()
                    found[current] = ([word.lower() for word in words[2:]], [])
                elif keyword == ".ends":
                    current = None
                elif current is not None and keyword.startswith("x"):
                    found[current][1].append(words)
    return found


def flatten(cells, top, prefix="", nets=None):
    """Transistors of a cell as (flat name, drain, gate, source, bulk, model, l), with Magic's flat net names."""
    ports, lines = cells[top]
    nets = nets or {port: port for port in ports}
    devices = []
    for words in lines:
        terminals = [word for word in words[1:] if "=" not in word]
        model = terminals[-1].lower()
        connected = [nets.get(net.lower(), prefix + net.lower()) for net in terminals[:-1]]
        name = prefix + words[0].lower()
        if model in cells:
            devices += flatten(cells, model, name + "_", dict(zip(cells[model][0], connected)))
        elif re.fullmatch(r"sg13_hv_[np]mos", model) and len(connected) == 4:
            length = parameters(" ".join(word for word in words[6:] if "=" in word)).get("l", "")
            devices.append((name, *connected, model, length))
    return devices


def schematic_names(devices):
    """Flat schematic name and drain of each transistor whose nets, model and length no other transistor shares."""
    seen = {}
    for name, drain, gate, source, bulk, model, length in devices:
        key = (model, gate, bulk, tuple(sorted((drain, source))), value(length))
        seen.setdefault(key, []).append((name, drain))
    return {key: names[0] for key, names in seen.items() if len(names) == 1}


def merge(lines, names=None):
    """Return the netlist with parallel fingers joined, and the device counts before and after."""
    groups = {}
    kept = []
    for line in lines:
        match = MOS.match(line.strip())
        if match is None:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        found = parameters(rest)
        if "ng" in found or "m" in found:
            raise ValueError(f"{name} already has fingers or a multiplier")
        for key in SUMMED:
            if key not in found:
                raise ValueError(f"{name} has no {key}")
        swapped = source < drain
        ends = (source, drain) if swapped else (drain, source)
        key = (model, gate, bulk, ends, found["l"], found.get("pre_layout", ""))
        if key not in groups:
            groups[key] = {"name": name, "fingers": 0, **{item: 0.0 for item in SUMMED}}
            kept.append(key)
        group = groups[key]
        group["fingers"] += 1
        group["w"] += value(found["w"])
        drain_area, source_area = value(found["ad"]), value(found["as"])
        drain_edge, source_edge = value(found["pd"]), value(found["ps"])
        if swapped:
            drain_area, source_area, drain_edge, source_edge = source_area, drain_area, source_edge, drain_edge
        group["ad"] += drain_area
        group["as"] += source_area
        group["pd"] += drain_edge
        group["ps"] += source_edge
    merged = []
    for item in kept:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, gate, bulk, (drain, source), length, pre_layout = item
        group = groups[item]
        known = (names or {}).get((model.lower(), gate, bulk, tuple(sorted((drain, source))), value(length)))
        if known is not None:
            group["name"] = known[0]
            if known[1] != drain:
                drain, source = source, drain
                for near, far in (("ad", "as"), ("pd", "ps")):
                    group[near], group[far] = group[far], group[near]
        line = (f"{group['name']} {drain} {gate} {source} {bulk} {model} ad={group['ad']:.6g} pd={group['pd']:.6g} "
                f"as={group['as']:.6g} ps={group['ps']:.6g} w={group['w']:.6g} l={length} ng={group['fingers']}")
        if pre_layout:
            line += f" pre_layout={pre_layout}"
        merged.append(line + "\n")
    fingers = sum(group["fingers"] for group in groups.values())
    return merged, fingers, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="Magic's flat netlist")
    parser.add_argument("output", help="the merged netlist")
    parser.add_argument("--schematic", help="folder of the schematics, to name each transistor as they do")
    parser.add_argument("--top", help="the extracted cell, whose schematic gives the names")
    arguments = parser.parse_args(argv)
    try:
        names = None
        if arguments.schematic:
            cells = subcircuits(arguments.schematic)
            if arguments.top not in cells:
                raise ValueError(f"no subcircuit {arguments.top} in {arguments.schematic}")
            names = schematic_names(flatten(cells, arguments.top))
        with open(arguments.extracted) as handle:
            lines = handle.readlines()
        merged, fingers, devices = merge(lines, names)
    except (OSError, ValueError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if fingers == 0:
        print(f"merge_fingers: no transistor in {arguments.extracted}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as handle:
        handle.write(f"* Generated by scripts/merge_fingers.py from {arguments.extracted}\n")
        handle.writelines(merged)
    print(f"merge_fingers: {fingers} fingers joined into {devices} transistors, wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
