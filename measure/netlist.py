"""Flattening of SPICE netlists down to the kit's MOS devices."""

from pathlib import Path

from measure.errors import MeasureError

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
GROUNDS = ("0", "gnd")


def logical_lines(text):
    """Lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasureError("netlist starts with a continuation line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(text):
    """Subcircuit definitions: name -> (ports, element lines).

    Element lines outside every subcircuit are kept under the name "".
    """
    subcircuits = {"": ([], [])}
    current = None
    in_control = False
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] in (".control", ".endc"):
            in_control = words[0] == ".control"
        elif in_control:
            continue
        elif words[0] == ".subckt":
            if current:
                raise MeasureError(f"nested .subckt {words[1]}")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if not current:
                raise MeasureError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif current:
            current[2].append(words)
        else:
            subcircuits[""][1].append(words)
    if current:
        raise MeasureError(f".subckt {current[0]} has no .ends")
    return subcircuits


def instance_nodes(words):
    """Nodes and subcircuit name of an X line."""
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 2:
        raise MeasureError(f"instance {words[0]} has no subcircuit name")
    return positional[:-1], positional[-1]


def flatten_mos(subcircuits, top, top_nodes, prefix):
    """Every MOS device below an instance, with its flattened node names.

    Returns (device path, model, [d, g, s, b]) tuples, named as ngspice
    names them: an inner net of instance path P is P.net.
    """
    if top not in subcircuits:
        raise MeasureError(f"subcircuit {top} is not defined")
    ports, elements = subcircuits[top]
    if len(ports) != len(top_nodes):
        raise MeasureError(f"{prefix}: {len(top_nodes)} nodes for the {len(ports)} ports of {top}")
    mapping = dict(zip(ports, top_nodes))

    def net(name):
        if name in GROUNDS:
            return "0"
        return mapping.get(name, f"{prefix}.{name}")

    devices = []
    for words in elements:
        if not words[0].startswith("x"):
            continue
        nodes, model = instance_nodes(words)
        path = f"{prefix}.{words[0]}"
        if model in MOS_MODELS:
            if len(nodes) != 4:
                raise MeasureError(f"{path}: a MOS device needs four nodes")
            devices.append((path, model, [net(node) for node in nodes]))
        elif model in subcircuits:
            devices.extend(flatten_mos(subcircuits, model, [net(node) for node in nodes], path))
    return devices


def mos_devices(paths, instance, extra=""):
    """MOS devices below one top-level instance of the files given, and of extra netlist text."""
    text = ""
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"{path}: no such netlist")
        text += path.read_text() + "\n"
    subcircuits = read_subcircuits(text + extra)
    for words in subcircuits[""][1]:
        if words[0] == instance:
            nodes, model = instance_nodes(words)
            return flatten_mos(subcircuits, model, ["0" if node in GROUNDS else node for node in nodes], instance)
    raise MeasureError(f"no top-level instance {instance}")


def common_net(name, prefix):
    """A net below an instance path, named as the schematic and the extraction both allow."""
    if name.startswith(prefix):
        name = name[len(prefix) :]
    return name.replace(".", "_")


def schematic_names(extracted, schematic, prefix):
    """Schematic name of each extracted device, matched on model, gate and channel nets.

    The extraction writes every finger as a device of its own, so several
    extracted devices take one name. Devices whose nets match two schematic
    devices take both names, and those that match none keep their own.
    """
    names = {}
    for path, model, (drain, gate, source, _bulk) in schematic:
        key = (model, common_net(gate, prefix), frozenset((common_net(drain, prefix), common_net(source, prefix))))
        names.setdefault(key, []).append(path[len(prefix) :] if path.startswith(prefix) else path)
    result = {}
    for path, model, (drain, gate, source, _bulk) in extracted:
        key = (model, common_net(gate, prefix), frozenset((common_net(drain, prefix), common_net(source, prefix))))
        own = path[len(prefix) :] if path.startswith(prefix) else path
        result[path] = "/".join(names.get(key, [own]))
    return result
