# Two-stage op-amp layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Block, output_path  # noqa: E402

block = Block("opamp")

# Trunk heights below the NMOS row
OUT_LOW, REPLICA, VSS = 5.0, 6.3, 7.6
NMOS_ROW = 9.6

# Trunk heights between the NMOS row and the input pair
MIRROR, N1, GATEZ, TAIL_LOW, VBP = 16.0, 16.8, 17.6, 18.6, 18.6
ROW_LOW = 20.0
INN_LOW, INP_LOW, TAIL_MID, MIRROR_MID, N1_MID = 31.4, 32.2, 33.0, 33.8, 34.6
ROW_HIGH = 35.8
INN_HIGH, INP_HIGH, TAIL_HIGH, GATEZ_HIGH = 47.2, 48.0, 48.8, 48.8
SOURCE_ROW = 51.4
VBPF = 62.8

# Second-stage column
OUT_A, VBPF_A, OUT_B, VBPF_B = 16.0, 31.4, 33.0, 47.2
COLUMN = 79.4

# Vertical Metal4 lines
VDD_LEFT, VDD_RIGHT, OUT_RIGHT = -2.0, 122.7, 124.5
VBPF_X, GATEZ_X = 76.0, 61.0
CENTRE = 30.0
BUNDLE = {"inn": 28.4, "mirror": 29.2, "tail": 30.0, "n1": 30.8, "inp": 31.6}

# Capacitor corners
CAP_BOTTOM = -39.6
CC_X = [46.0, 67.6, 89.2]
CC_Y = [CAP_BOTTOM, CAP_BOTTOM + 21.6]
CO_X = -3.0
CF_X = [-3.0, 73.2]
CF_Y = 67.2

TV1, TV1_SPACE, TV1_M5, TV1_TM1 = 0.42, 0.42, 0.1, 0.42

# Clamp rows above the second-stage column
CLAMP_ROW, CLAMP_SOURCE_ROW = 52.5, 51.5
CLAMP_VSS, CLAMP_N1 = CLAMP_ROW - 2.0, CLAMP_ROW - 3.2
CLAMPG, CLAMPMID, CLAMP_VDD = CLAMP_ROW + 4.2, CLAMP_ROW + 5.0, CLAMP_ROW + 5.8
N1_X, CLAMP_VSS_X = 78.0, 120.8


def stack(lower, upper, x, y):
    """Via stack whose intermediate pads are long enough for the minimum metal area."""
    block.via(lower, upper, x, y)
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    for metal in metals[metals.index(lower) + 1:metals.index(upper)]:
        if metal == "Metal3":
            block.box(metal, x - 0.3, y - 0.145, x + 0.3, y + 0.145)
        else:
            block.box(metal, x - 0.145, y - 0.3, x + 0.145, y + 0.3)


def strap_to_tap(device, tap):
    """Join the outer strips of a PMOS source to the well tap below it."""
    bar = device.a.box
    block.box("Metal1", bar.left, tap.box.top - 0.1, bar.right, bar.bottom + 0.1)


def tie_dummy(device, reach):
    """Short gate, outer and inner strips of a dummy on Metal1, with a left spine up or down to reach."""
    low = device.a.box.bottom
    for strip in device.strips:
        block.box("Metal1", strip.left, low, strip.right, strip.bottom)
    block.box("Metal1", device.strips[0].left, low, device.strips[-1].right, low + 0.3)
    left = device.gate.box.left
    block.box("Metal1", left, min(low, reach), left + 0.3, max(device.gate.box.top, reach))
    block.box("Metal1", left, low, device.strips[0].right, low + 0.3)
    middle = device.b.box.center()
    block.box("Metal2", middle.x - 0.145, middle.y - 0.3, middle.x + 0.145, middle.y + 0.3)


def top_via_array(x1, y1, x2, y2):
    """TopVia1 cuts filling a box, centred."""
    pitch = TV1 + TV1_SPACE
    columns = int((x2 - x1 + TV1_SPACE) / pitch + 1e-6)
    rows = int((y2 - y1 + TV1_SPACE) / pitch + 1e-6)
    left = (x1 + x2) / 2 - (columns * pitch - TV1_SPACE) / 2
    bottom = (y1 + y2) / 2 - (rows * pitch - TV1_SPACE) / 2
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            block.box("TopVia1", x, y, x + TV1, y + TV1)


def top_plate_down(x, y, metal="Metal3"):
    """Bring a TopMetal1 strap at (x, y) down to an island of Metal5 and a via stack."""
    size = 2 * TV1 + TV1_SPACE
    island = size / 2 + TV1_M5
    pad = size / 2 + TV1_TM1
    block.box("Metal5", x - island, y - island, x + island, y + island)
    block.box("TopMetal1", x - pad, y - pad, x + pad, y + pad)
    top_via_array(x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    stack(metal, "Metal5", x, y)


def cap(width, x, y):
    block.place("cmim", {"w": width, "l": width}, x, y)


# Place the mirror pair interdigitated
print("opamp: placing the NMOS row")
mirror_pattern = "DABBAABBAD"
for index, role in enumerate(mirror_pattern):
    centre = CENTRE + 3.4 * (index - 4.5)
    device = block.mos("nmosHV", "5u", "1u", 1, centre - 0.84, NMOS_ROW)
    if role == "D":
        tie_dummy(device, device.a.box.bottom)
        block.drop(device.a, device.strips[0].center().x, VSS)
        continue
    block.drop(device.a, device.strips[0].center().x, VSS)
    block.drop(device.gate, device.gate.box.left + 0.2, MIRROR)
    block.drop(device.b, device.strips[1].center().x, MIRROR if role == "A" else N1)

# Place XMZ beside XM10 and XM11 beside XM6
nulling = block.mos("nmosHV", "30u", "1u", 15, 48.5, NMOS_ROW)
block.drop(nulling.gate, nulling.gate.box.left + 0.2, GATEZ)
block.drop(nulling.b, nulling.strips[1].center().x, N1)
zc_x = nulling.strips[8].center().x
block.drop(nulling.a, zc_x, OUT_LOW)

replica_top = block.mos("nmosHV", "2u", "1u", 1, 71.7, NMOS_ROW)
block.drop(replica_top.gate, replica_top.gate.box.left + 0.2, GATEZ)
block.drop(replica_top.b, replica_top.strips[1].center().x, GATEZ)
block.drop(replica_top.a, replica_top.strips[0].center().x, REPLICA)

replica_low = block.mos("nmosHV", "2.67u", "1u", 1, 75.4, NMOS_ROW)
block.drop(replica_low.gate, replica_low.gate.box.left + 0.2, REPLICA)
block.drop(replica_low.b, replica_low.strips[1].center().x, REPLICA)
block.drop(replica_low.a, replica_low.strips[0].center().x, VSS)

second = block.mos("nmosHV", "80.1u", "1u", 30, COLUMN, NMOS_ROW)
block.drop(second.gate, second.gate.box.left + 0.2, N1)
for index in (4, 14, 26):
    block.drop(second.a, second.strips[index].center().x, VSS)
for index in (9, 21):
    block.drop(second.b, second.strips[index].center().x, OUT_LOW)

# Tie the substrate under the NMOS row
block.tap("ptap1", 12.0, VSS - 0.39, "111u", "0.78u")
for x in (13.0, 22.0, 33.0, 47.0, 55.0, 65.0, 87.0, 102.0, 118.0):
    stack("Metal1", "Metal3", x, VSS)
block.box("ThickGateOx", 13.4, NMOS_ROW - 0.65, 121.6, NMOS_ROW + 5.7)

# Place the input pair
# Each side has 25 fingers, an odd number of five-finger units, so it holds three units in the upper row and two in
# the lower, and the centre slot of each row is a dummy. Both sides then share one centroid in x and in y.
print("opamp: placing the input pair")
rows = [
    (ROW_LOW, {-3: "D", -2: "A", -1: "B", 0: "C", 1: "B", 2: "A", 3: "D"},
     TAIL_LOW, MIRROR, N1, INN_LOW, INP_LOW),
    (ROW_HIGH, {-4: "D", -3: "A", -2: "B", -1: "B", 0: "C", 1: "A", 2: "A", 3: "B", 4: "D"},
     TAIL_MID, MIRROR_MID, N1_MID, INN_HIGH, INP_HIGH),
]
well_tap_y = 31.2
for y, pattern, tail_y, mirror_y, n1_y, inn_y, inp_y in rows:
    reach = well_tap_y + 0.5
    for slot, role in pattern.items():
        centre = CENTRE + 6.6 * slot
        if role == "D":
            x = centre + 1.17 if slot < 0 else centre - 2.35
            device = block.mos("pmosHV", "10u", "0.5u", 1, x, y)
            tie_dummy(device, reach)
            continue
        device = block.mos("pmosHV", "50u", "0.5u", 5, centre - 2.35, y)
        if role == "C":
            tie_dummy(device, reach)
            continue
        block.drop(device.gate, device.gate.box.left + 0.2, inn_y if role == "A" else inp_y)
        block.drop(device.a, device.strips[2].center().x, tail_y)
        # XM1 left of centre in the lower row drains from its first inner strip to clear a mirror gate drop below.
        inner = 1 if (y, slot) == (ROW_LOW, -2) else 3
        block.drop(device.b, device.strips[inner].center().x, mirror_y if role == "A" else n1_y)
middle_tap = block.tap("ntap1", -3.0, well_tap_y, "61u", "1u")
stack("Metal1", "Metal4", VDD_LEFT, middle_tap.box.center().y)

# Place XM5 and XM12
print("opamp: placing the current sources")
source_tap = block.tap("ntap1", -3.0, SOURCE_ROW - 1.8, "61u", "1u")
stack("Metal1", "Metal4", VDD_LEFT, source_tap.box.center().y)
tail = block.mos("pmosHV", "300u", "1u", 30, CENTRE - 20.85, SOURCE_ROW)
strap_to_tap(tail, source_tap)
block.drop(tail.gate, tail.gate.box.left + 0.2, VBPF)
for index in (9, 15, 21):
    block.drop(tail.b, tail.strips[index].center().x, TAIL_HIGH)
replica_source = block.mos("pmosHV", "20u", "1u", 2, 54.0, SOURCE_ROW)
strap_to_tap(replica_source, source_tap)
block.drop(replica_source.gate, replica_source.gate.box.left + 0.2, VBPF)
block.drop(replica_source.b, replica_source.strips[1].center().x, GATEZ_HIGH)
block.box("NWell", -3.8, ROW_LOW - 1.1, 58.8, SOURCE_ROW + 10.9)
block.box("ThickGateOx", -3.3, ROW_LOW - 0.8, 58.3, SOURCE_ROW + 10.7)

# Place XM7 as two units
print("opamp: placing the output stage")
for y, out_y, vbpf_y in ((ROW_LOW, OUT_A, VBPF_A), (ROW_HIGH, OUT_B, VBPF_B)):
    source_tap = block.tap("ntap1", COLUMN - 0.8, y - 1.8, "44.6u", "1u")
    stack("Metal1", "Metal4", VDD_RIGHT, source_tap.box.center().y)
    load = block.mos("pmosHV", "300u", "1u", 30, COLUMN, y)
    strap_to_tap(load, source_tap)
    block.drop(load.gate, load.gate.box.left + 0.2, vbpf_y)
    for index in (9, 15, 21):
        block.drop(load.b, load.strips[index].center().x, out_y)
    block.trunk(out_y, 91.5, OUT_RIGHT)
    block.trunk(vbpf_y, VBPF_X, COLUMN)
    block.via("Metal3", "Metal4", OUT_RIGHT, out_y)
    block.via("Metal3", "Metal4", VBPF_X, vbpf_y)
block.box("NWell", COLUMN - 1.6, ROW_LOW - 2.6, 124.0, ROW_HIGH + 10.9)
block.box("ThickGateOx", COLUMN - 1.1, ROW_LOW - 2.1, 123.5, ROW_HIGH + 10.7)

# Place the n1 clamp above the output stage
print("opamp: placing the n1 clamp")
clamp = block.mos("nmosHV", "2u", "1u", 1, 82.0, CLAMP_ROW)
block.drop(clamp.gate, clamp.gate.box.left + 0.2, CLAMPG)
block.drop(clamp.a, clamp.strips[0].center().x, CLAMP_N1)
block.drop(clamp.b, clamp.strips[1].center().x, CLAMP_VDD)

# Take the XM14 drain up from its end strips, clear of the inner bar
clamp_top = block.mos("nmosHV", "8u", "1u", 4, clamp.bbox.right + 1.5, CLAMP_ROW)
block.drop(clamp_top.gate, clamp_top.gate.box.left + 0.2, CLAMPG)
for index in (0, 4):
    block.drop(clamp_top.a, clamp_top.strips[index].center().x, CLAMPG)
for index in (1, 3):
    block.drop(clamp_top.b, clamp_top.strips[index].center().x, CLAMPMID)

clamp_low = block.mos("nmosHV", "42.72u", "1u", 8, clamp_top.bbox.right + 1.5, CLAMP_ROW)
block.drop(clamp_low.gate, clamp_low.gate.box.left + 0.2, CLAMPMID)
for index in (1, 5):
    block.drop(clamp_low.b, clamp_low.strips[index].center().x, CLAMPMID)
for index in (0, 4, 8):
    block.drop(clamp_low.a, clamp_low.strips[index].center().x, CLAMP_VSS)
clamp_right = clamp_low.bbox.right
print(f"opamp: clamp NMOS from {clamp.bbox.left:.2f} to {clamp_right:.2f}")

# Tie the substrate under the clamp
block.tap("ptap1", 80.5, CLAMP_VSS - 0.39, f"{clamp_right - 80.0:.2f}u", "0.78u")
for x in (81.0, 90.0):
    stack("Metal1", "Metal3", x, CLAMP_VSS)
block.box("ThickGateOx", clamp.bbox.left, CLAMP_ROW - 0.65, clamp_right, CLAMP_ROW + 6.1)

# Place XM13 in its own well
clamp_x = clamp_right + 4.5
clamp_tap = block.tap("ntap1", clamp_x - 0.8, CLAMP_SOURCE_ROW - 1.8, f"{123.2 - clamp_x + 0.8:.2f}u", "1u")
stack("Metal1", "Metal4", VDD_RIGHT, clamp_tap.box.center().y)
clamp_source = block.mos("pmosHV", "20u", "1u", 2, clamp_x, CLAMP_SOURCE_ROW)
strap_to_tap(clamp_source, clamp_tap)
block.drop(clamp_source.gate, clamp_source.gate.box.left + 0.2, VBPF)
block.drop(clamp_source.b, clamp_source.strips[1].center().x, CLAMPG)
block.box("NWell", clamp_x - 1.6, CLAMP_SOURCE_ROW - 2.6, 124.0, CLAMP_SOURCE_ROW + 10.9)
block.box("ThickGateOx", clamp_x - 1.1, CLAMP_SOURCE_ROW - 2.1, 123.5, CLAMP_SOURCE_ROW + 10.7)

# Route the clamp nets
block.trunk(CLAMP_VSS, 80.5, CLAMP_VSS_X)
block.trunk(CLAMP_N1, N1_X, clamp.strips[0].center().x + 0.2)
block.trunk(CLAMPG, clamp.gate.box.left, clamp_source.strips[1].center().x + 0.2)
block.trunk(CLAMPMID, clamp_top.strips[1].center().x - 0.2, clamp_low.strips[5].center().x + 0.2)
block.trunk(CLAMP_VDD, clamp.strips[1].center().x - 0.2, VDD_RIGHT)
block.trunk(VBPF, VBPF_X, clamp_source.gate.box.left + 0.4)
for x, low, high in ((N1_X, N1, CLAMP_N1), (CLAMP_VSS_X, VSS, CLAMP_VSS)):
    block.via("Metal3", "Metal4", x, low)
    block.via("Metal3", "Metal4", x, high)
    block.wire("Metal4", x, low, x, high)
block.via("Metal3", "Metal4", VDD_RIGHT, CLAMP_VDD)

# Place XRF between the wells
print("opamp: placing the bias filter")
resistor, trans = block.place("rppd", {"w": "1u", "l": "38.5u", "b": "0"}, 67.5, 21.0)
pads = block.shapes_of(resistor, trans, "Metal1")
for pad, y in ((pads[0], VBP), (pads[-1], VBPF)):
    x = pad.center().x
    block.via("Metal1", "Metal2", x, pad.center().y)
    block.wire("Metal2", x, pad.center().y, x, y)
    block.via("Metal2", "Metal3", x, y)
filter_x = pads[0].center().x

# Draw the trunks
for y, x1, x2 in ((VSS, -3.0, 123.0), (MIRROR, 13.0, 45.0), (N1, 21.0, COLUMN),
                  (GATEZ, 48.0, 73.4), (TAIL_LOW, 12.0, 48.0), (REPLICA, 71.8, 77.0),
                  (OUT_LOW, 79.0, OUT_RIGHT), (INN_LOW, 12.0, 48.0), (INP_LOW, 12.0, 48.0),
                  (TAIL_MID, 5.0, 55.0), (MIRROR_MID, 5.0, 55.0), (N1_MID, 5.0, 55.0),
                  (INN_HIGH, 1.0, 55.0), (INP_HIGH, 1.0, 55.0), (TAIL_HIGH, 9.0, 51.0),
                  (VBPF, 8.0, VBPF_X)):
    block.trunk(y, x1, x2)
block.trunk(GATEZ_HIGH, 55.0, GATEZ_X)
block.trunk(VBP, 66.0, 70.0)

# Join trunks on Metal4
for net, low, high in (("inn", INN_LOW, INN_HIGH), ("mirror", MIRROR, MIRROR_MID),
                       ("tail", TAIL_LOW, TAIL_HIGH), ("n1", N1, N1_MID), ("inp", INP_LOW, INP_HIGH)):
    x = BUNDLE[net]
    block.via("Metal3", "Metal4", x, low)
    block.via("Metal3", "Metal4", x, high)
    block.wire("Metal4", x, low, x, high)
block.via("Metal3", "Metal4", BUNDLE["tail"], TAIL_MID)
for x, low, high in ((GATEZ_X, GATEZ, GATEZ_HIGH), (VBPF_X, VBPF_A, VBPF), (OUT_RIGHT, OUT_LOW, OUT_B)):
    block.via("Metal3", "Metal4", x, low)
    block.via("Metal3", "Metal4", x, high)
    block.wire("Metal4", x, low, x, high)
block.via("Metal3", "Metal4", OUT_RIGHT, OUT_A)

# Place Cc as a 3 by 2 array and XCO beside it
print("opamp: placing the capacitors")
for x in CC_X:
    for y in CC_Y:
        cap("20.4u", x, y)
cap("42u", CO_X, CAP_BOTTOM)
cc_right = CC_X[-1] + 20.4
block.box("Metal5", CC_X[0] - 5.0, CAP_BOTTOM - 0.6, cc_right + 0.6, CAP_BOTTOM + 42.6)
block.box("Metal5", COLUMN, CAP_BOTTOM + 42.6, cc_right + 0.6, OUT_LOW + 0.6)
block.box("TopMetal1", CC_X[0] + 0.12, CAP_BOTTOM + 0.12, cc_right - 0.12, CAP_BOTTOM + 41.88)
for x in (82.0, 88.0, 98.0, 104.0):
    stack("Metal3", "Metal5", x, OUT_LOW)

# Bring zc down to XMZ
block.box("TopMetal1", zc_x - 1.05, CAP_BOTTOM + 41.6, zc_x + 1.05, OUT_LOW + 1.05)
top_plate_down(zc_x, OUT_LOW, "Metal2")

# Join XCO to the Cc bottom plates
strap_bottom = CAP_BOTTOM + 19.6
block.box("TopMetal1", CO_X + 41.5, strap_bottom, CC_X[0] - 2.0, strap_bottom + 4.0)
top_via_array(CC_X[0] - 4.9, strap_bottom + 0.42, CC_X[0] - 2.42, strap_bottom + 3.58)

# Tie XCO to vss
block.box("Metal5", CO_X - 0.6, CAP_BOTTOM + 42.6, CO_X + 42.6, VSS + 0.4)
for x in (0.0, 6.0, 20.0, 28.0, 36.0):
    stack("Metal3", "Metal5", x, VSS)

# Place XCF1 and XCF2
for x in CF_X:
    cap("75u", x, CF_Y)
block.box("Metal5", CF_X[0] - 0.6, CF_Y - 0.6, CF_X[1] + 75.6, CF_Y + 75.6)
block.box("TopMetal1", CF_X[0] + 0.12, CF_Y + 0.12, CF_X[1] + 74.88, CF_Y + 74.88)
vbpf_island = 64.4
block.box("TopMetal1", filter_x - 1.05, vbpf_island - 1.05, filter_x + 1.05, CF_Y + 0.5)
top_plate_down(filter_x, vbpf_island)
block.wire("Metal3", filter_x, VBPF, filter_x, vbpf_island, 0.4)

# Run vdd up to XCF1 and XCF2
for x, low in ((VDD_LEFT, well_tap_y + 0.5), (VDD_RIGHT, ROW_LOW - 1.3)):
    block.wire("Metal4", x, low, x, CF_Y - 0.3)
    block.via("Metal4", "Metal5", x, CF_Y - 0.3)

# Label the ports
block.pin("Metal3", "inp", 1.0, INP_HIGH - 0.2, 2.0, INP_HIGH + 0.2)
block.pin("Metal3", "inn", 1.0, INN_HIGH - 0.2, 2.0, INN_HIGH + 0.2)
block.pin("Metal3", "out", OUT_RIGHT - 1.0, OUT_A - 0.2, OUT_RIGHT, OUT_A + 0.2)
block.pin("Metal3", "vbp", 66.0, VBP - 0.2, 67.0, VBP + 0.2)
block.pin("Metal4", "vdd", VDD_LEFT - 0.15, 40.0, VDD_LEFT + 0.15, 41.0)
block.pin("Metal3", "vss", -3.0, VSS - 0.2, -2.0, VSS + 0.2)

block.write(output_path("opamp"))
