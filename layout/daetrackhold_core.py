# Track-and-hold assembly layout
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import LAYERS, Block, fail, output_path  # noqa: E402

GDS = os.environ.get("LAYOUT_OUT", "build/gds")
PIN_METALS = {30: "Metal3", 50: "Metal4"}
SPACE = 0.25
SIGNAL = 0.3
POWER = 1.0

block = Block("daetrackhold_core")
leaves = {}


class Leaf:
    def __init__(self, name, x, y, mirror):
        source = pya.Layout()
        source.read(os.path.join(GDS, f"{name}.gds"))
        cell = block.layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        self.trans = pya.DCplxTrans(1, 180 if mirror else 0, mirror, x, y)
        block.top.insert(pya.DCellInstArray(cell.cell_index(), self.trans))
        self.name = name
        self.cell = cell
        self.bbox = cell.dbbox().transformed(self.trans)
        self.pins = {}
        for metal_number, metal in PIN_METALS.items():
            index = block.layout.find_layer(metal_number, 2)
            if index is None:
                continue
            boxes = [shape.dbox for shape in cell.shapes(index).each() if shape.is_box()]
            for shape in cell.shapes(index).each():
                if not shape.is_text():
                    continue
                spot = pya.DPoint(shape.text.x * block.layout.dbu, shape.text.y * block.layout.dbu)
                for box in boxes:
                    if box.contains(spot):
                        self.pins[shape.text.string] = (metal, box.transformed(self.trans))
        leaves[name] = self

    def pin(self, label):
        if label not in self.pins:
            fail(f"daetrackhold_core: {self.name} has no pin {label}")
        return self.pins[label]

    def region(self, layer):
        index = block.layer(layer)
        return pya.Region(self.cell.begin_shapes_rec(index)).transformed(
            self.trans.to_itrans(block.layout.dbu)).merged()


def guard(layer, box, pins=()):
    """Refuse a new shape that comes within spacing of a leaf's shape on its layer."""
    dbu = block.layout.dbu
    probe = pya.Region(box.enlarged(SPACE, SPACE).to_itype(dbu))
    for leaf in leaves.values():
        if not leaf.bbox.enlarged(SPACE, SPACE).overlaps(box):
            continue
        shapes = leaf.region(layer)
        for pin in pins:
            own = shapes.interacting(pya.Region(pin.to_itype(dbu)))
            shapes = shapes - own
        hit = shapes & probe
        if not hit.is_empty():
            fail(f"daetrackhold_core: {layer} at {box} meets {leaf.name} at {hit.bbox().to_dtype(dbu)}")


def wire(layer, x1, y1, x2, y2, width=SIGNAL, pins=()):
    half = width / 2
    box = pya.DBox(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
    guard(layer, box, pins)
    block.wire(layer, x1, y1, x2, y2, width)


def via(lower, upper, x, y, pins=()):
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    first, last = metals.index(lower), metals.index(upper)
    for metal in metals[first:last + 1]:
        guard(metal, pya.DBox(x - 0.2, y - 0.2, x + 0.2, y + 0.2), pins)
        block.box(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    for index in range(first, last):
        block.box(f"Via{index + 1}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def pin(leaf, label):
    metal, box = leaves[leaf].pin(label)
    return metal, box, (box.center().x, box.center().y)


def route(net, start, steps, end=None, width=SIGNAL, port=None):
    """Straight segments from a pin or point through each (layer, x, y) step, vias at layer changes."""
    metals = ["Metal3", "Metal4", "Metal5"]
    allowed = []
    if isinstance(start[1], str):
        layer, box, point = pin(*start)
        allowed.append(box)
    else:
        layer, point = start
    if end is not None:
        allowed.append(pin(*end)[1])
    for next_layer, x, y in steps:
        if next_layer != layer:
            low, high = sorted((layer, next_layer), key=metals.index)
            via(low, high, point[0], point[1], allowed)
        wire(next_layer, point[0], point[1], x, y, width, allowed)
        layer, point = next_layer, (x, y)
    if end is not None:
        end_layer, box, spot = pin(*end)
        if abs(spot[0] - point[0]) > box.width() / 2 + 1e-6 and abs(spot[1] - point[1]) > box.height() / 2 + 1e-6:
            fail(f"daetrackhold_core: {net} ends at {point}, off its pin {box}")
        if end_layer != layer:
            low, high = sorted((layer, end_layer), key=metals.index)
            via(low, high, point[0], point[1], allowed)
    if port is not None:
        half = max(width, 0.3) / 2
        block.pin(layer, port, point[0] - half, point[1] - half, point[0] + half, point[1] + half)
    print(f"daetrackhold_core: routed {net}")


# Place the blocks
print("daetrackhold_core: placing the five blocks")
Leaf("sampling_switches", 130.0, 80.0, False)
Leaf("opamp", 238.0, 29.3, False)
Leaf("bootstrap_switch", 114.8, 60.0, True)
Leaf("clock_gen", 40.0, -18.9, False)
Leaf("bias", 300.0, -60.0, False)

# Tracks below the switches, Metal5
CLK, PHI1E, PHI1EB, PHI2, PHI2B, PHI1, PHI1B, VOUT = 31.0, 32.0, 33.0, 34.0, 35.0, 36.0, 37.0, 38.0
VSS, VDD = 40.0, 42.0
LEFT_EDGE, TOP_EDGE, BOTTOM_EDGE = 5.0, 185.0, -70.0

# Sampling node x, straight from the switches to the op-amp
_, _, x_start = pin("sampling_switches", "x")
_, _, x_end = pin("opamp", "inn")
if abs(x_start[1] - x_end[1]) > 0.01:
    fail("daetrackhold_core: x pins are not level")
route("x", ("sampling_switches", "x"), [("Metal5", x_end[0], x_start[1])], end=("opamp", "inn"))

# Common mode into the op-amp, then up the gap to the top edge
_, _, vcm = pin("opamp", "inp")
route("vcm", ("opamp", "inp"), [("Metal5", 232.6, vcm[1]), ("Metal5", 232.6, TOP_EDGE)], port="vcm")

# Top plate from the bootstrapped switch to the sampling capacitor
_, _, top_end = pin("sampling_switches", "top")
_, _, top_start = pin("bootstrap_switch", "top")
route("top", ("bootstrap_switch", "top"),
      [("Metal3", 127.5, top_start[1]), ("Metal4", 127.5, top_end[1]), ("Metal4", top_end[0], top_end[1])],
      end=("sampling_switches", "top"))

# Input from the top edge
_, _, vin = pin("bootstrap_switch", "vin")
route("vin", ("bootstrap_switch", "vin"), [("Metal3", 123.0, vin[1]), ("Metal4", 123.0, TOP_EDGE)], port="vin")

# Phases from the clock generator
for net, label, leaf, target, track, column in (
        ("phi1e", "phi1e", "sampling_switches", "phi1e", PHI1E, 128.4),
        ("phi1eb", "phi1eb", "sampling_switches", "phi1eb", PHI1EB, 127.6),
        ("phi2", "phi2", "sampling_switches", "phi2", PHI2, 126.8),
        ("phi2b", "phi2b", "sampling_switches", "phi2b", PHI2B, 126.0),
        ("phi1", "phi1", "bootstrap_switch", "phi", PHI1, 120.0),
        ("phi1b", "phi1b", "bootstrap_switch", "phib", PHI1B, 119.0)):
    _, _, source = pin("clock_gen", label)
    _, _, sink = pin(leaf, target)
    route(net, ("clock_gen", label),
          [("Metal4", source[0], track), ("Metal5", column, track), ("Metal4", column, sink[1]),
           ("Metal3", sink[0], sink[1])], end=(leaf, target))

# Clock from the left edge
_, _, clk = pin("clock_gen", "clk")
route("clk", ("clock_gen", "clk"), [("Metal4", clk[0], CLK), ("Metal5", LEFT_EDGE, CLK)], port="clk")

# Output of the switches, down to the bottom edge beside the op-amp output
_, _, out = pin("sampling_switches", "out")
route("vout", ("sampling_switches", "out"),
      [("Metal4", out[0], VOUT), ("Metal5", 227.4, VOUT), ("Metal4", 227.4, -16.0),
       ("Metal5", 360.0, -16.0), ("Metal4", 360.0, BOTTOM_EDGE)], port="vout")
_, _, amp = pin("opamp", "out")
# Land on the op-amp's own output rail, which runs along the pin's right end
rail = pin("opamp", "out")[1].right
route("amp", ("opamp", "out"), [("Metal3", rail, amp[1]), ("Metal5", rail, amp[1]), ("Metal5", rail, BOTTOM_EDGE)],
      port="amp")

# Bias line from the bias block up into the op-amp
_, _, vbp = pin("bias", "vbp")
route("vbp", ("bias", "vbp"), [("Metal4", vbp[0], pin("opamp", "vbp")[2][1])], end=("opamp", "vbp"))

# Supply trunks along the left edge and under the switches
route("vss", ("Metal5", (LEFT_EDGE, VSS)), [("Metal5", 229.4, VSS)], width=POWER, port="vss")
route("vdd", ("Metal5", (LEFT_EDGE, VDD)), [("Metal5", 231.4, VDD)], width=POWER, port="vdd")
for net, track, leaf, column in (
        ("vss", VSS, "bootstrap_switch", 122.0), ("vdd", VDD, "bootstrap_switch", 121.0),
        ("vss", VSS, "sampling_switches", 125.0), ("vdd", VDD, "sampling_switches", 124.0)):
    _, _, spot = pin(leaf, net)
    route(net, (leaf, net), [("Metal3", column, spot[1]), ("Metal4", column, track), ("Metal5", column, track)],
          width=0.5)
for net, track in (("vss", VSS), ("vdd", VDD)):
    _, _, spot = pin("clock_gen", net)
    route(net, ("clock_gen", net), [("Metal4", spot[0], track), ("Metal5", spot[0], track)], width=0.5)
_, _, spot = pin("opamp", "vss")
route("vss", ("opamp", "vss"), [("Metal3", 229.4, spot[1]), ("Metal4", 229.4, VSS), ("Metal5", 229.4, VSS)],
      width=0.5)
_, _, spot = pin("opamp", "vdd")
route("vdd", ("opamp", "vdd"), [("Metal4", 231.4, spot[1]), ("Metal4", 231.4, VDD), ("Metal5", 231.4, VDD)],
      width=0.5)
for net, column, track, drop in (("vss", 225.0, -20.0, 298.0), ("vdd", 226.2, -18.0, 299.2)):
    _, _, spot = pin("bias", net)
    route(net, ("Metal5", (column, VSS if net == "vss" else VDD)),
          [("Metal4", column, track), ("Metal5", drop, track), ("Metal4", drop, spot[1]),
           ("Metal3", spot[0], spot[1])], end=("bias", net), width=0.5)

block.write(output_path("daetrackhold_core"))
