# Placing drawn blocks and routing between them
import os

import pya

from common import METALS, Block, fail

PIN_METALS = {30: "Metal3", 50: "Metal4"}
ROUTE_METALS = ["Metal3", "Metal4", "Metal5"]
SPACE = 0.25
SIGNAL = 0.3
POWER = 1.0


class Leaf:
    """One drawn block copied in from its GDS, with its labelled pins in the assembly's um."""

    def __init__(self, assembly, name, block, x, y, mirror, flip):
        layout = assembly.layout
        cell = layout.cell(block)
        if cell is None:
            source = pya.Layout()
            source.read(os.path.join(assembly.gds, f"{block}.gds"))
            cell = layout.create_cell(block)
            cell.copy_tree(source.top_cell())
        self.assembly = assembly
        self.name = name
        self.cell = cell
        self.mirror = mirror
        self.flip = flip
        self.instance = assembly.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans()))
        self.move(x, y)

    def move(self, x, y):
        """Put the block's origin at (x, y), mirrored about the y axis or flipped about the x axis as asked."""
        if self.mirror:
            self.trans = pya.DCplxTrans(1, 180, True, x, y)
        else:
            self.trans = pya.DCplxTrans(1, 0, self.flip, x, y)
        self.instance.dcplx_trans = self.trans
        layout = self.assembly.layout
        cell = self.cell
        self.bbox = cell.dbbox().transformed(self.trans)
        self.pins = {}
        for metal_number, metal in PIN_METALS.items():
            index = layout.find_layer(metal_number, 2)
            if index is None:
                continue
            boxes = [shape.dbox for shape in cell.shapes(index).each() if shape.is_box()]
            for shape in cell.shapes(index).each():
                if not shape.is_text():
                    continue
                spot = pya.DPoint(shape.text.x * layout.dbu, shape.text.y * layout.dbu)
                for box in boxes:
                    if box.contains(spot):
                        self.pins[shape.text.string] = (metal, box.transformed(self.trans))

    def pin(self, label):
        if label not in self.pins:
            fail(f"{self.assembly.name}: {self.name} has no pin {label}")
        return self.pins[label]

    def region(self, layer):
        index = self.assembly.layer(layer)
        return pya.Region(self.cell.begin_shapes_rec(index)).transformed(
            self.trans.to_itrans(self.assembly.layout.dbu)).merged()


class Assembly(Block):
    """A block of placed leaves joined by straight routes that keep clear of the leaves' own shapes."""

    def __init__(self, name):
        super().__init__(name)
        self.gds = os.environ.get("LAYOUT_OUT", "build/gds")
        self.leaves = {}

    def leaf(self, name, x, y, mirror=False, block=None, flip=False):
        """Place a drawn block under its own name, or a second copy of one under a new name."""
        self.leaves[name] = Leaf(self, name, block or name, x, y, mirror, flip)
        return self.leaves[name]

    def guard(self, layer, box, pins=()):
        """Refuse a new shape that comes within spacing of a leaf's shape on its layer."""
        dbu = self.layout.dbu
        probe = pya.Region(box.enlarged(SPACE, SPACE).to_itype(dbu))
        for leaf in self.leaves.values():
            if not leaf.bbox.enlarged(SPACE, SPACE).overlaps(box):
                continue
            shapes = leaf.region(layer)
            for pin in pins:
                own = shapes.interacting(pya.Region(pin.to_itype(dbu)))
                shapes = shapes - own
            hit = shapes & probe
            if not hit.is_empty():
                fail(f"{self.name}: {layer} at {box} meets {leaf.name} at {hit.bbox().to_dtype(dbu)}")

    def guarded_wire(self, layer, x1, y1, x2, y2, width=SIGNAL, pins=()):
        half = width / 2
        box = pya.DBox(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
        self.guard(layer, box, pins)
        self.wire(layer, x1, y1, x2, y2, width)

    def guarded_via(self, lower, upper, x, y, pins=()):
        first, last = METALS.index(lower), METALS.index(upper)
        for metal in METALS[first:last + 1]:
            self.guard(metal, pya.DBox(x - 0.2, y - 0.2, x + 0.2, y + 0.2), pins)
            self.box(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        for index in range(first, last):
            self.box(f"Via{index + 1}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def leaf_pin(self, key, label):
        metal, box = self.leaves[key].pin(label)
        return metal, box, (box.center().x, box.center().y)

    def route(self, net, start, steps, end=None, width=SIGNAL, port=None):
        """Straight segments from a pin or point through each (layer, x, y) step, vias at layer changes; their length."""
        allowed = []
        if isinstance(start[1], str):
            layer, box, point = self.leaf_pin(*start)
            allowed.append(box)
        else:
            layer, point = start
        if end is not None:
            allowed.append(self.leaf_pin(*end)[1])
        length = 0.0
        for next_layer, x, y in steps:
            if next_layer != layer:
                low, high = sorted((layer, next_layer), key=ROUTE_METALS.index)
                self.guarded_via(low, high, point[0], point[1], allowed)
            self.guarded_wire(next_layer, point[0], point[1], x, y, width, allowed)
            length += abs(x - point[0]) + abs(y - point[1])
            layer, point = next_layer, (x, y)
        if end is not None:
            end_layer, box, spot = self.leaf_pin(*end)
            if abs(spot[0] - point[0]) > box.width() / 2 + 1e-6 and abs(spot[1] - point[1]) > box.height() / 2 + 1e-6:
                fail(f"{self.name}: {net} ends at {point}, off its pin {box}")
            if end_layer != layer:
                low, high = sorted((layer, end_layer), key=ROUTE_METALS.index)
                self.guarded_via(low, high, point[0], point[1], allowed)
        if port is not None:
            half = max(width, 0.3) / 2
            self.pin(layer, port, point[0] - half, point[1] - half, point[0] + half, point[1] + half)
        print(f"{self.name}: routed {net}")
        return length
