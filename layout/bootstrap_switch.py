# Bootstrapped input switch layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Block, output_path  # noqa: E402

block = Block("bootstrap_switch")
LEFT = -2.0

# Row and trunk heights
# Every transistor has its active top at ROW, so the boosted-gate trunk sits right above the gate bars.
ROW = 74.6
BOOST = ROW + 1.6
CBTOP, CBBOT, VSS, PHIB, PHI, VDD, TOP, VIN, STACK, PASSGATE = (56.0 + 0.8 * index for index in range(10))
HEIGHT = {"cbtop": CBTOP, "cbbot": CBBOT, "vss": VSS, "phib": PHIB, "phi": PHI, "vdd": VDD,
          "top": TOP, "vin": VIN, "stack": STACK, "passgate": PASSGATE, "boost": BOOST}
PORTS = ["vin", "top", "phi", "phib", "vdd", "vss"]
spans = {}


def connect(terminal, net, x):
    block.drop(terminal, x, HEIGHT[net])
    low, high = spans.get(net, (x, x))
    spans[net] = (min(low, x), max(high, x))


def gate_left(device):
    return device.gate.box.left + 0.2


def centers(strips):
    return [strip.center().x for strip in strips]


# Row from left to right: (name, kind, w, l, ng, outer net, inner net, gate net)
# Outer strips can only drop to the trunks below, since the inner strips' Metal2 bar crosses them.
PLAN = [
    ("substrate tie",),
    ("XMDIS", "nmosHV", "20u", "0.6u", 4, "vss", "stack", "phib"),
    ("XMPRE", "nmosHV", "20u", "0.6u", 2, "vdd", "stack", "phi"),
    ("substrate tie",),
    ("XMPROT", "nmosHV", "120u", "0.6u", 24, "stack", "boost", "vdd"),
    ("substrate tie",),
    ("XMS", "nmosHV", "96u", "0.6u", 12, "vin", "top", "boost"),
    ("XMIN", "nmosHV", "10u", "0.6u", 2, "vin", "cbbot", "boost"),
    ("well edge",),
    ("XMPASS", "pmosHV", "12u", "0.5u", 2, "cbtop", "boost", "passgate"),
    ("XMCHG", "pmosHV", "8u", "0.5u", 2, "cbtop", "vdd", "boost"),
    ("well tie",),
    ("XMOFF", "pmosHV", "2u", "0.5u", 1, "cbtop", "passgate", "boost"),
    ("XMPU", "pmosHV", "4u", "0.5u", 1, "vdd", "passgate", "phi"),
    ("well edge",),
    ("XMON", "nmosHV", "4u", "0.6u", 1, "passgate", "cbbot", "phi"),
    ("XMLIFT", "nmosHV", "2u", "0.6u", 1, "vin", "cbbot", "phi"),
    ("XMBOT", "nmosHV", "6u", "0.6u", 2, "vss", "cbbot", "phib"),
    ("substrate tie",),
]

# Place the row
print("bootstrap_switch: placing the transistor row")
x = 0.0
pmos = []
for item in PLAN:
    if item[0] == "substrate tie":
        tie = block.tap("ptap1", x, ROW - 4.0, "0.78u", "0.78u")
        connect(tie, "vss", tie.box.center().x)
        x += 0.78 + 2.0
        continue
    if item[0] == "well edge":
        x += 1.0
        continue
    if item[0] == "well tie":
        tie = block.tap("ntap1", x, ROW - 3.0, "1u", "1u")
        connect(tie, "cbtop", tie.box.center().x)
        x += 1.0 + 2.0
        continue
    name, kind, width, length, fingers, outer, inner, gate = item
    finger = float(width[:-1]) / fingers
    device = block.mos(kind, width, length, fingers, x, ROW - finger)
    if kind == "pmosHV":
        pmos.append(device)

    # Outer strips down, one drop on every outer strip
    for column in centers(device.strips[0::2]):
        connect(device.a, outer, column)

    # Inner strips up for the boosted gate, else down
    inner_columns = centers(device.strips[1::2])
    if inner == "boost":
        connect(device.b, inner, inner_columns[-1])
    else:
        for column in inner_columns:
            connect(device.b, inner, column)

    # Gate up at its middle for the boosted gate, else down at its left end
    if gate == "boost":
        connect(device.gate, gate, device.gate.box.center().x)
    else:
        connect(device.gate, gate, gate_left(device))
    x = device.bbox.right + 1.3
right = x

# Well of the cbtop devices
well = (min(device.bbox.left for device in pmos) - 0.4, ROW - 7.0,
        max(device.bbox.right for device in pmos) + 0.4, ROW + 0.9)
block.box("NWell", *well)

# Bootstrap capacitor below the row, centred under the cbtop devices
print("bootstrap_switch: placing the bootstrap capacitor")
cap_left = (well[0] + well[2]) / 2 - 27.0
capacitor, trans = block.place("cmim", {"w": "54u", "l": "54u"}, cap_left, 0.0)
plate = block.shapes_of(capacitor, trans, "TopMetal1")[0]

# Top plate up to a Metal5 island under the cbtop trunk
island = spans["cbtop"][0] - 1.2
block.top_via(island, CBTOP)
block.box("TopMetal1", island - 1.0, plate.top - 2.0, island + 1.0, CBTOP + 0.9)
block.via("Metal3", "Metal5", island, CBTOP, 2, 2)
spans["cbtop"] = (island, spans["cbtop"][1])

# Bottom plate up through a Metal5 tab to the cbbot trunk
tab = spans["cbbot"][1] - 2.0
block.box("Metal5", tab - 0.6, 54.0, tab + 0.6, CBBOT + 0.5)
block.via("Metal3", "Metal5", tab, CBBOT, 2, 2)

# Trunks, port trunks out to the left edge
for net, (low, high) in spans.items():
    start = LEFT if net in PORTS else low
    block.trunk(HEIGHT[net], start, high)

# Thick gate oxide over every transistor
block.box("ThickGateOx", -1.0, ROW - 11.5, right, ROW + 1.5)

# Ports
for net in PORTS:
    block.pin("Metal3", net, LEFT - 0.2, HEIGHT[net] - 0.2, LEFT + 0.8, HEIGHT[net] + 0.2)

block.write(output_path("bootstrap_switch"))
