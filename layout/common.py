# Drawing steps shared by the block scripts
import os
import sys

import pya

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
}

# Via sizes and metal enclosures (um)
VIA = {
    "Via1": (0.19, "Metal1", "Metal2", 0.05),
    "Via2": (0.19, "Metal2", "Metal3", 0.05),
    "Via3": (0.19, "Metal3", "Metal4", 0.05),
    "Via4": (0.19, "Metal4", "Metal5", 0.05),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
GATE_BAR = 0.40
BAR = 0.30


class Terminal:
    def __init__(self, box, layer):
        self.box = box
        self.layer = layer


class Mos:
    """Terminal bars of one drawn transistor, in the block's um."""

    def __init__(self, a, b, gate, bbox, strips):
        self.a = a          # outer strips, Metal1 bar below the device
        self.b = b          # inner strips, Metal2 bar across the middle
        self.gate = gate    # Metal1 bar above the device
        self.bbox = bbox
        self.strips = strips


class Block:
    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.count = 0

    def layer(self, name):
        number, purpose = LAYERS[name]
        return self.layout.layer(number, purpose)

    def box(self, name, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(name)).insert(box)
        return box

    def wire(self, name, x1, y1, x2, y2, width=BAR):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"{self.name}: wire on {name} is not straight")
        half = width / 2
        if y1 == y2:
            return self.box(name, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
        return self.box(name, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)

    def via(self, lower, upper, x, y, columns=1, rows=1):
        """Stack of single-cut vias from metal lower up to metal upper at (x, y)."""
        first = METALS.index(lower)
        last = METALS.index(upper)
        for index in range(first, last):
            cut = f"Via{index + 1}"
            size, _, _, enclosure = VIA[cut]
            pitch = size + 0.22
            width = columns * size + (columns - 1) * 0.22
            height = rows * size + (rows - 1) * 0.22
            left = x - width / 2
            bottom = y - height / 2
            for column in range(columns):
                for row in range(rows):
                    cx = left + column * pitch
                    cy = bottom + row * pitch
                    self.box(cut, cx, cy, cx + size, cy + size)
            for metal in (METALS[index], METALS[index + 1]):
                self.box(metal, left - enclosure, bottom - enclosure,
                         left + width + enclosure, bottom + height + enclosure)

    def drop(self, terminal, x, y):
        """Vertical Metal2 from a terminal at column x to a Metal3 trunk at height y."""
        start = terminal.box.center().y
        if terminal.layer == "Metal1":
            self.via("Metal1", "Metal2", x, start)
        self.wire("Metal2", x, start, x, y)
        self.via("Metal2", "Metal3", x, y)

    def trunk(self, y, x1, x2, width=0.4):
        return self.wire("Metal3", x1, y, x2, y, width)

    def pin(self, metal, label, x1, y1, x2, y2):
        box = self.box(metal, x1, y1, x2, y2)
        self.box(metal + ".pin", x1, y1, x2, y2)
        text = pya.DText(label, pya.DTrans(pya.DVector(box.center().x, box.center().y)))
        self.top.shapes(self.layer(metal + ".pin")).insert(text)

    def place(self, pcell, params, x, y, rotation=0):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"{self.name}: PCell {pcell} is missing; set KLAYOUT_PATH to the kit")
        trans = pya.DCplxTrans(1, rotation, False, x, y)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell, trans

    def shapes_of(self, cell, trans, name):
        region = pya.Region(cell.begin_shapes_rec(self.layer(name))).merged()
        boxes = [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]
        return sorted((box.transformed(trans) for box in boxes), key=lambda box: (box.left, box.bottom))

    def mos(self, kind, w, l, ng, x, y):
        """Place an hv transistor with its gate, outer and inner strips strapped."""
        cell, trans = self.place(kind, {"w": w, "l": l, "ng": str(ng)}, x, y)
        strips = [box for box in self.shapes_of(cell, trans, "Metal1")]
        gates = self.shapes_of(cell, trans, "GatPoly")
        active = self.shapes_of(cell, trans, "Activ")[0]
        top = active.top
        bottom = active.bottom

        # Strap the gates above the channel
        bar_bottom = top + 0.18
        self.box("GatPoly", gates[0].left, bar_bottom, gates[-1].right, bar_bottom + GATE_BAR)
        cy = bar_bottom + GATE_BAR / 2
        for gate in gates:
            cx = gate.center().x
            self.box("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
        gate_bar = self.box("Metal1", active.left - 0.6, cy - 0.13, gates[-1].right, cy + 0.13)

        # Join the outer strips below the channel
        outer = strips[0::2]
        inner = strips[1::2]
        low = bottom - 0.60
        for strip in outer:
            self.box("Metal1", strip.left, low, strip.right, strip.top)
        a_bar = self.box("Metal1", outer[0].left, low, outer[-1].right, low + BAR)

        # Join the inner strips on Metal2 across the middle
        mid = (top + bottom) / 2
        for strip in inner:
            cx = strip.center().x
            self.box("Metal1", cx - 0.145, mid - 0.145, cx + 0.145, mid + 0.145)
            self.box("Via1", cx - 0.095, mid - 0.095, cx + 0.095, mid + 0.095)
        b_bar = self.box("Metal2", inner[0].center().x - 0.145, mid - 0.145,
                         inner[-1].center().x + 0.145, mid + 0.145)

        bbox = pya.DBox(active.left - 0.7, low, active.right + 0.7, bar_bottom + GATE_BAR)
        self.count += 1
        return Mos(Terminal(a_bar, "Metal1"), Terminal(b_bar, "Metal2"),
                   Terminal(gate_bar, "Metal1"), bbox, strips)

    def top_via(self, x, y):
        """TopVia1 from a Metal5 pad up to a TopMetal1 pad at (x, y)."""
        self.box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        self.box("Metal5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        self.box("TopMetal1", x - 0.9, y - 0.9, x + 0.9, y + 0.9)

    def tap(self, kind, x, y, width, length):
        """Substrate (ptap1) or well (ntap1) tie, its Metal1 returned."""
        cell, trans = self.place(kind, {"w": width, "l": length}, x, y)
        return Terminal(self.shapes_of(cell, trans, "Metal1")[0], "Metal1")

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
        print(f"{self.name}: {self.count} transistors, wrote {path}")


def output_path(name):
    folder = os.environ.get("LAYOUT_OUT", "build/gds")
    return os.path.join(folder, f"{name}.gds")


def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)


class Device:
    def __init__(self, name, drain, gate, source, bulk, model, params):
        self.name = name
        self.drain = drain
        self.gate = gate
        self.source = source
        self.bulk = bulk
        self.model = model
        self.w = params.get("w")
        self.l = params.get("l")
        self.ng = int(params.get("ng", "1"))


def read_devices(path, cell):
    """Instances of one subcircuit, by upper-case instance name."""
    try:
        with open(path) as source:
            text = source.read()
    except OSError as error:
        fail(f"{cell}: cannot read its netlist: {error}")

    # Join continuations and drop comments
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # Read the instances of the subcircuit
    devices = {}
    inside = False
    found = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == cell
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and len(words) >= 6:
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            nets = [net.lower() for net in words[1:5]]
            devices[words[0].upper()] = Device(words[0].upper(), *nets, words[5].lower(), params)
    if not found:
        fail(f"{cell}: no subcircuit {cell} in {path}")
    return devices
