# Constant-gm bias layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Block, output_path  # noqa: E402

block = Block("bias")
right = 108.0

# Trunk heights
VSS, RS = 0.5, 1.3
VBN_LOW, VBP_LOW = 9.4, 10.2
VDD, SENSE = 16.6, 17.4
VBP_HIGH, VBN_HIGH, SENSE_HIGH = 34.0, 34.8, 35.6

# Rs under the trunks, along x
print("bias: placing Rs and the beta-multiplier pair")
resistor, trans = block.place("rppd", {"w": "1u", "l": "33.2u", "b": "0"}, 44.0, -3.0, 90)
pads = block.shapes_of(resistor, trans, "Metal1")
block.via("Metal1", "Metal2", pads[0].center().x, pads[0].center().y)
block.wire("Metal2", pads[0].center().x, pads[0].center().y, pads[0].center().x, VSS)
block.via("Metal2", "Metal3", pads[0].center().x, VSS)
block.via("Metal1", "Metal2", pads[1].center().x, pads[1].center().y)
block.wire("Metal2", pads[1].center().x, pads[1].center().y, pads[1].center().x, RS)
block.via("Metal2", "Metal3", pads[1].center().x, RS)

# NMOS pair as M2 M2 M1 M2 M2, one 5 um finger each, for a common centroid
row = 3.0
pair = []
for index, name in enumerate(["XM2", "XM2", "XM1", "XM2", "XM2"]):
    x = 9.0 + 4.2 * index
    device = block.mos("nmosHV", "5u", "2u", 1, x, row)
    pair.append((name, device))
for name, device in pair:
    left = device.strips[0].center().x
    inner = device.strips[1].center().x
    gate_x = device.gate.box.left + 0.2
    block.drop(device.gate, gate_x, VBN_LOW)
    if name == "XM1":
        block.drop(device.a, left, VSS)
        block.drop(device.b, inner, VBN_LOW)
    else:
        block.drop(device.a, left, RS)
        block.drop(device.b, inner, VBP_LOW)

# Substrate ties beside the pair
for x in (6.5, 31.0):
    tie = block.tap("ptap1", x, 5.0, "0.78u", "0.78u")
    block.drop(tie, tie.box.center().x, VSS)

# Start-up pull-down, 100 um long
print("bias: placing the start-up devices")
pulldown = block.mos("nmosHV", "0.5u", "100u", 1, 4.0, 13.5)
block.drop(pulldown.a, pulldown.strips[0].center().x, VSS)
block.drop(pulldown.gate, pulldown.gate.box.left + 0.2, VDD)
block.drop(pulldown.b, pulldown.strips[1].center().x, SENSE)
for x in (30.0, 55.0, 80.0, 103.0):
    tie = block.tap("ptap1", x, 11.6, "0.78u", "0.78u")
    block.drop(tie, tie.box.center().x, VSS)

# PMOS mirror and start-up in one well
pmos_row = 20.0
plan = [
    ("XMREF", "20u", 2, "vbp", "vbp"),
    ("XM4", "20u", 2, "vbn", "vbp"),
    ("XMS1", "5u", 1, "sense", "vbp"),
    ("XMST", "2u", 1, "vbn", "sense"),
]
heights = {"vbp": VBP_HIGH, "vbn": VBN_HIGH, "sense": SENSE_HIGH}
x = 9.0
for name, width, fingers, drain, gate in plan:
    device = block.mos("pmosHV", width, "1u", fingers, x, pmos_row)
    block.drop(device.a, device.strips[0].center().x, VDD)
    block.drop(device.b, device.strips[1].center().x, heights[drain])
    block.drop(device.gate, device.gate.box.left + 0.2, heights[gate])
    x = device.bbox.right + 1.5
well_right = x
tie = block.tap("ntap1", 5.5, 25.0, "1u", "1u")
block.drop(tie, tie.box.center().x, VDD)
block.box("NWell", 4.5, pmos_row - 1.2, well_right, pmos_row + 11.0)

# Trunks
for y, end in ((VSS, right), (RS, 46.0), (VBN_LOW, 28.0), (VBP_LOW, 28.0), (VDD, right),
               (SENSE, right), (VBP_HIGH, well_right), (VBN_HIGH, well_right), (SENSE_HIGH, well_right)):
    block.trunk(y, 2.0, end)

# Join the trunks of one net on Metal4
for x, low, high in ((2.4, VBN_LOW, VBN_HIGH), (3.2, VBP_LOW, VBP_HIGH), (right - 0.4, SENSE, SENSE_HIGH)):
    if x > well_right:
        block.trunk(SENSE_HIGH, well_right, x + 0.2)
    block.via("Metal3", "Metal4", x, low)
    block.via("Metal3", "Metal4", x, high)
    block.wire("Metal4", x, low, x, high)

# Thick gate oxide over every transistor
block.box("ThickGateOx", 3.0, 2.0, right - 1.0, pmos_row + 11.5)

# Ports
block.pin("Metal3", "vss", 2.0, VSS - 0.2, 3.0, VSS + 0.2)
block.pin("Metal3", "vdd", 2.0, VDD - 0.2, 3.0, VDD + 0.2)
block.pin("Metal3", "vbp", 4.0, VBP_HIGH - 0.2, 5.0, VBP_HIGH + 0.2)

block.write(output_path("bias"))
