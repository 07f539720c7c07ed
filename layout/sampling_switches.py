# Sampling capacitor and switches layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Block, output_path  # noqa: E402

block = Block("sampling_switches")

# Capacitor array: 4 x 4 units of 20.4 um, the middle 2 x 2 are Cs
UNIT = 20.4
PITCH = 24.4
GAP = PITCH - UNIT
EDGE = 3 * PITCH + UNIT
CENTRE = EDGE / 2
PLATE_INSET = 0.12

# Trunk heights below the array, clock trunks furthest from x
X_TRUNK = -3.5
TOP_TRUNK = -4.5
ROW = -6.5
OUT, VDD, VSS, PHI2B, PHI2, PHI1EB, PHI1E = (ROW - 15.8 - 0.8 * index for index in range(7))
HEIGHT = {"x": X_TRUNK, "top": TOP_TRUNK, "out": OUT, "vdd": VDD, "vss": VSS,
          "phi2b": PHI2B, "phi2": PHI2, "phi1eb": PHI1EB, "phi1e": PHI1E}
LEFT = -0.6
spans = {}


def connect(terminal, net, x):
    block.drop(terminal, x, HEIGHT[net])
    low, high = spans.get(net, (x, x))
    spans[net] = (min(low, x), max(high, x))


def width_of(length, fingers):
    return fingers * (length + 0.38) + 0.30


# Place the units
print("sampling_switches: placing the capacitor array")
for column in range(4):
    for row in range(4):
        block.place("cmim", {"w": f"{UNIT}u", "l": f"{UNIT}u"}, column * PITCH, row * PITCH)

# Join the bottom plates of Cs around a hole for the x island
inner = PITCH - 0.6
outer = 2 * PITCH + UNIT + 0.6
hole_low = PITCH + UNIT + 0.6
hole_high = 2 * PITCH - 0.6
block.box("Metal5", hole_low, inner, hole_high, hole_low)
block.box("Metal5", hole_low, hole_high, hole_high, outer)
block.box("Metal5", inner, hole_low, hole_low, hole_high)
block.box("Metal5", hole_high, hole_low, outer, hole_high)

# Join the top plates of Cs into one TopMetal1 square
low = PITCH + PLATE_INSET
high = 2 * PITCH + UNIT - PLATE_INSET
block.box("TopMetal1", low, low, high, high)

# Take x from the middle down to Metal2
block.top_via(CENTRE, CENTRE)
block.via("Metal2", "Metal5", CENTRE, CENTRE, 2, 2)
block.wire("Metal2", CENTRE, CENTRE, CENTRE, X_TRUNK)
block.via("Metal2", "Metal3", CENTRE, X_TRUNK)
spans["x"] = (CENTRE, CENTRE)

# Take top down on Metal4 from the lower arm of the bottom plates
top_tap = PITCH + UNIT / 2
block.via("Metal4", "Metal5", CENTRE, top_tap, 2, 2)
block.wire("Metal4", CENTRE, top_tap, CENTRE, TOP_TRUNK)
block.via("Metal3", "Metal4", CENTRE, TOP_TRUNK, 2, 2)
spans["top"] = (CENTRE, CENTRE)

# Dummy ring: plates joined on Metal5 and TopMetal1, both tied to vss
# The dummies' plates are shorted together, so LVS drops them.
print("sampling_switches: tying the dummy ring")
frame_low = UNIT + 0.6
frame_high = 3 * PITCH - 0.6
rim = -2.0
block.box("Metal5", -0.6, rim, EDGE + 0.6, frame_low)
block.box("Metal5", -0.6, frame_high, EDGE + 0.6, EDGE + 0.6)
block.box("Metal5", -0.6, frame_low, frame_low, frame_high)
block.box("Metal5", frame_high, frame_low, EDGE + 0.6, frame_high)
plate_low = UNIT - PLATE_INSET
plate_high = 3 * PITCH + PLATE_INSET
block.box("TopMetal1", PLATE_INSET, PLATE_INSET, EDGE - PLATE_INSET, plate_low)
block.box("TopMetal1", PLATE_INSET, plate_high, EDGE - PLATE_INSET, EDGE - PLATE_INSET)
block.box("TopMetal1", PLATE_INSET, plate_low, plate_low, plate_high)
block.box("TopMetal1", plate_high, plate_low, EDGE - PLATE_INSET, plate_high)
middle = UNIT / 2
far = EDGE - UNIT / 2
for index in range(3):
    gap = index * PITCH + UNIT + GAP / 2
    for x, y in ((gap, middle), (gap, far), (middle, gap), (far, gap)):
        block.top_via(x, y)

# Dummy ring down to the vss trunk at its lower left corner
ring_tie = 1.0
block.via("Metal2", "Metal5", ring_tie, rim + 0.7, 2, 2)
block.wire("Metal2", ring_tie, rim + 0.7, ring_tie, VSS)
block.via("Metal2", "Metal3", ring_tie, VSS)
spans["vss"] = (ring_tie, ring_tie)

# Switch row: feedback switch left of the middle, bottom-plate switch right of it
# (name, kind, w, l, ng, outer net, inner net, gate net, active left)
print("sampling_switches: placing the switches")
well_tie = (CENTRE - 0.5, ROW - 4.0)
xmbp_left = CENTRE + 0.5 + 1.8
xmbn_left = xmbp_left + width_of(0.5, 10) + 3.0
xmfp_left = CENTRE - 0.5 - 1.8 - width_of(0.5, 4)
xmfn_left = xmfp_left - 3.0 - width_of(0.6, 4)
PLAN = [
    ("XMFN", "nmosHV", "20u", "0.6u", 4, "out", "top", "phi2", xmfn_left),
    ("XMFP", "pmosHV", "40u", "0.5u", 4, "out", "top", "phi2b", xmfp_left),
    ("XMBP", "pmosHV", "70u", "0.5u", 10, "out", "x", "phi1eb", xmbp_left),
    ("XMBN", "nmosHV", "24u", "0.6u", 4, "out", "x", "phi1e", xmbn_left),
]
devices = {}
for name, kind, width, length, fingers, outer_net, inner_net, gate_net, left in PLAN:
    finger = float(width[:-1]) / fingers
    device = block.mos(kind, width, length, fingers, left, ROW - finger)
    devices[name] = device
    for strip in device.strips[0::2]:
        connect(device.a, outer_net, strip.center().x)
    for strip in device.strips[1::2]:
        connect(device.b, inner_net, strip.center().x)
    connect(device.gate, gate_net, device.gate.box.left + 0.2)

# Well of both PMOS switches, tied to vdd
tie = block.tap("ntap1", well_tie[0], well_tie[1], "1u", "1u")
connect(tie, "vdd", tie.box.center().x)
pmos = [devices["XMFP"], devices["XMBP"]]
block.box("NWell", pmos[0].bbox.left - 0.3, ROW - 14.0 - 1.0, pmos[1].bbox.right + 0.3, ROW + 0.9)

# Substrate ties beside the NMOS switches
for x in (devices["XMFN"].bbox.left - 2.3, devices["XMBN"].bbox.right + 1.5):
    tie = block.tap("ptap1", x, ROW - 4.0, "0.78u", "0.78u")
    connect(tie, "vss", tie.box.center().x)

# Trunks, supply and clock trunks out to the left edge
for net, (low, high) in spans.items():
    start = LEFT if net not in ("x", "top", "out") else low
    block.trunk(HEIGHT[net], start, high)

# Thick gate oxide over every transistor
row_left = devices["XMFN"].bbox.left - 3.0
row_right = devices["XMBN"].bbox.right + 3.0
block.box("ThickGateOx", row_left, ROW - 15.0, row_right, ROW + 1.0)

# Ports
for net in ("vdd", "vss", "phi2b", "phi2", "phi1eb", "phi1e"):
    block.pin("Metal3", net, LEFT, HEIGHT[net] - 0.2, LEFT + 1.0, HEIGHT[net] + 0.2)
for net in ("x", "top", "out"):
    low, high = spans[net]
    end = high if net == "x" else low
    block.pin("Metal3", net, end - 0.2, HEIGHT[net] - 0.2, end + 0.2, HEIGHT[net] + 0.2)

block.write(output_path("sampling_switches"))
