# Fully differential op-amp layout
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Block, fail, output_path  # noqa: E402

block = Block("opamp_fd")

# Outline, half widths about the axis x = 0
EDGE = 174.0
RAIL_VDD, RAIL_VSS = 150.0, 151.2
TRACK = 0.8
SPACE = 1.6

# Capacitor rows
BIG = 75.0
BIG_GAP = 2.5
LINK_Y = 78.5
CC_UNIT, CC_PITCH = 20.4, 21.6
CC_Y = 82.0
COD = 25.2
SENSE = 18.2
REFRESH = 12.9
TV1, TV1_SPACE = 0.42, 0.42

# Pins on the top edge, from left to right, with their widths
TOP_PINS = [("vdd", 2.0), ("phi1", 0.4), ("phi1b", 0.4), ("vcm", 0.4), ("cmmid", 0.4), ("vbp", 0.4),
            ("cmgate", 0.4), ("cmfb", 0.4), ("phi2", 0.4), ("phi2b", 0.4), ("vss", 2.0)]

shapes = {}


def record(layer, box, net):
    if net is not None:
        shapes.setdefault(layer, []).append((box, net))
    return box


def rect(layer, x1, y1, x2, y2, net=None):
    return record(layer, block.box(layer, x1, y1, x2, y2), net)


def line(layer, x1, y1, x2, y2, net, width=0.3):
    return record(layer, block.wire(layer, x1, y1, x2, y2, width), net)


def stack(lower, upper, x, y, net):
    """Via stack with pads long enough for the minimum metal area."""
    block.via(lower, upper, x, y)
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    for metal in metals[metals.index(lower):metals.index(upper) + 1]:
        if metal in ("Metal3", "Metal5"):
            rect(metal, x - 0.3, y - 0.145, x + 0.3, y + 0.145, net)
        else:
            rect(metal, x - 0.145, y - 0.3, x + 0.145, y + 0.3, net)


class Device:
    def __init__(self, name, kind, width, length, fingers, a, b, gate):
        self.name, self.kind = name, kind
        self.width, self.length, self.fingers = width, length, fingers
        self.a, self.b, self.gate = a, b, gate
        self.finger = width / fingers
        self.pitch = length + 0.38
        self.active = fingers * self.pitch + 0.30
        self.x = 0.0

    def strip(self, index):
        return self.x + 0.15 + index * self.pitch

    def inner(self):
        strips = list(range(1, self.fingers + 1, 2))
        if len(strips) < 5:
            return strips[:1]
        return [strips[len(strips) // 6], strips[len(strips) // 2], strips[-1 - len(strips) // 6]]

    def gate_x(self):
        return self.x - 0.4

    def right(self):
        return self.x + self.active


def nmos(name, width, length, fingers, a, b, gate):
    return Device(name, "nmosHV", width, length, fingers, a, b, gate)


def pmos(name, width, length, fingers, a, b, gate):
    return Device(name, "pmosHV", width, length, fingers, a, b, gate)


def line_up(devices, left):
    x = left
    for device in devices:
        device.x = x + 0.7
        x = device.right() + 0.7 + SPACE
    return x - SPACE


def centre(devices):
    width = line_up(devices, 0.0)
    line_up(devices, -width / 2)


# Second-stage NMOS, loads, nulling and clamps in one row
# XM6P (P), XM6N (N), XM4 (4) and XM3 (3) are halves of their devices in common centroid.
SECOND_STAGE = "PN4334NP"
units = {
    "P": lambda: nmos("XM6P", 37.38, 1, 14, "vss", "outp", "n1p"),
    "N": lambda: nmos("XM6N", 37.38, 1, 14, "vss", "outn", "n1n"),
    "4": lambda: nmos("XM4", 20, 1, 4, "vss", "n1p", "cmgate"),
    "3": lambda: nmos("XM3", 20, 1, 4, "vss", "n1n", "cmgate"),
}
nmos_row = [
    nmos("XM15", 42.72, 1, 8, "vss", "clampmid", "clampmid"),
    nmos("XM14", 8, 1, 4, "clampg", "clampmid", "clampg"),
    nmos("XM16P", 2, 1, 1, "n1p", "vdd", "clampg"),
    nmos("XMZP", 30, 1, 15, "zcp", "n1p", "gatez"),
    *[units[role]() for role in SECOND_STAGE],
    nmos("XMZN", 30, 1, 15, "zcn", "n1n", "gatez"),
    nmos("XM16N", 2, 1, 1, "n1n", "vdd", "clampg"),
    nmos("XM10", 2, 1, 1, "replica", "gatez", "gatez"),
    nmos("XM11", 2.67, 1, 1, "vss", "replica", "replica"),
    nmos("XM18", 2.67, 1, 1, "vss", "tailc", "replica"),
    nmos("XM19", 2, 1, 1, "tailc", "tailg", "gatez"),
]
centre(nmos_row)

# Input pair in its own well on the tail
# Each side has five five-finger units, so a row holds two or three of each and a dummy unit at
# the centre keeps both centroids on the axis.
PAIR_SLOT = 6.6
pair_rows = []
for pattern in ("DABCBAD", "DABBCAABD"):
    devices = []
    half = len(pattern) // 2
    for slot, role in enumerate(pattern):
        x = PAIR_SLOT * (slot - half) - 2.35
        if role == "D":
            device = pmos("dummy", 5, 0.5, 1, "tail", "tail", "tail")
            x = x + 3.52 if slot < half else x
        elif role == "C":
            device = pmos("dummy", 25, 0.5, 5, "tail", "tail", "tail")
        elif role == "A":
            device = pmos("XM1", 25, 0.5, 5, "tail", "n1n", "inn")
        else:
            device = pmos("XM2", 25, 0.5, 5, "tail", "n1p", "inp")
        device.x = x
        devices.append(device)
    pair_rows.append(devices)

# Tail source, its diode and the replica sources in one vdd well
xm5 = [pmos("XM5", 300, 1, 30, "vdd", "tail", "tailg") for _ in range(6)]
source_row = [pmos("XM12", 20, 1, 2, "vdd", "gatez", "vbpf")] + xm5[:3] + \
    [pmos("XM17", 60, 1, 6, "vdd", "tailg", "tailg")] + xm5[3:] + [pmos("XM13", 20, 1, 2, "vdd", "clampg", "vbpf")]
centre(source_row)

# Refresh switches, p side outward from the axis mirrored on the n side
# Each entry is a transmission gate: capacitor node, outer net, NMOS gate.
GATES = {
    "p": [("rbpb", "cmfb", "phi1"), ("rbpb", "vbpf", "phi2"), ("rbp", "sensep", "phi1"), ("rbp", "vcm", "phi2"),
          ("rapb", "cmfb", "phi2"), ("rapb", "vbpf", "phi1"), ("rap", "sensep", "phi2"), ("rap", "vcm", "phi1")],
    "n": [("rbnb", "cmfb", "phi1"), ("rbnb", "vbpf", "phi2"), ("rbn", "sensen", "phi1"), ("rbn", "vcm", "phi2"),
          ("ranb", "cmfb", "phi2"), ("ranb", "vbpf", "phi1"), ("ran", "sensen", "phi2"), ("ran", "vcm", "phi1")],
}
SWITCH_PITCH = 4.0
load_row = [pmos("XM8P", 112.5, 0.5, 30, "vdd", "outp", "cmfb"), pmos("XM7P", 300, 1, 30, "vdd", "outp", "cmfb"),
            pmos("XM7N", 300, 1, 30, "vdd", "outn", "cmfb"), pmos("XM8N", 112.5, 0.5, 30, "vdd", "outn", "cmfb")]
centre(load_row)
switch_p, switch_n = [], []
for half, sign in (("p", -1), ("n", 1)):
    start = load_row[0].x - 0.7 - SPACE if sign < 0 else load_row[-1].right() + 0.7 + SPACE
    for index, (node, outer, phase) in enumerate(GATES[half]):
        x = start + sign * (index * SWITCH_PITCH + 1.5) - (1.2 if sign < 0 else 0)
        device = pmos("XS", 2, 0.5, 1, outer, node, phase + "b")
        device.x = x
        switch_p.append(device)
        device = nmos("XS", 1, 0.6, 1, node, outer, phase)
        device.x = x + 0.88
        switch_n.append(device)
load_row = load_row + switch_p

# Rows from the bottom, each with the tie strip under it
ROWS = [
    ("nmos", nmos_row, "ptap1"),
    ("pair_low", pair_rows[0], "tail"),
    ("pair_high", pair_rows[1], "tail"),
    ("source", source_row, "ntap1"),
    ("load", load_row, "ntap1"),
    ("switch", switch_n, "ptap1"),
]
STRAP = {"ptap1": "vss", "ntap1": "vdd", "tail": "tail"}

# Channel below each row, and one above the last
channels = [{} for _ in range(len(ROWS) + 1)]


def want(channel, net, x, side):
    entry = channels[channel].setdefault(net, {"low": x, "high": x, "sides": set()})
    entry["low"] = min(entry["low"], x)
    entry["high"] = max(entry["high"], x)
    if side:
        entry["sides"].add(side)


# Collect each terminal's drop: a to the channel below, b and the gate to the one above
drops = []
for index, (_, devices, tie) in enumerate(ROWS):
    for device in devices:
        if device.name == "dummy":
            continue
        if device.a != STRAP[tie]:
            x = device.strip(0)
            want(index, device.a, x, "high")
            drops.append((device, "a", index, x))
        for strip in device.inner():
            x = device.strip(strip)
            want(index + 1, device.b, x, "low")
            drops.append((device, "b", index + 1, x))
        want(index + 1, device.gate, device.gate_x(), "low")
        drops.append((device, "gate", index + 1, device.gate_x()))

# Vertical Metal4 joins, each through channels (numbers) or fixed heights
joins = []


def join(net, x, *places):
    for place in places:
        if isinstance(place, int):
            want(place, net, x, None)
    joins.append((net, x, places))


# Join an a terminal to its net in the channel above
for device, terminal, channel, x in list(drops):
    if terminal == "a" and device.a in channels[channel + 1]:
        join(device.a, x, channel, channel + 1)

# Plan the capacitor links before the rows' heights are known
CC_TOP = CC_Y + CC_PITCH + CC_UNIT
PAD_Y = CC_TOP + 2.2
# Cc columns, XCCP (P) and XCCN (N) mirrored in both rows, XCOD in the gap
CC_PATTERN = "PPP NNN"
cc_columns = {"p": [], "n": []}
for index, role in enumerate(CC_PATTERN):
    offset = index - CC_PATTERN.index(" ")
    if role != " ":
        edge = 16.6 + (abs(offset) - 1) * CC_PITCH
        cc_columns[role.lower()].append(-edge - CC_UNIT if offset < 0 else edge)
SENSE_X = {"p": -86.2 - SENSE, "n": 86.2}
BIG_X = [-2 * BIG - 1.5 * BIG_GAP, -BIG - 0.5 * BIG_GAP, 0.5 * BIG_GAP, BIG + 1.5 * BIG_GAP]
X_OUT, X_TAILG, X_VBPF = 45.0, 120.0, -14.6
BUNDLE = {"n1p": -18.4, "inn": -17.6, "inp": 17.6, "n1n": 18.4}
X_TAIL = 12.0

# Join the pair's nets and the capacitor plates up to their channels
for net, x in BUNDLE.items():
    if net.startswith("in"):
        join(net, x, 2, 3)
    else:
        join(net, x, 1, 2, 3)
for sign, half in ((-1, "p"), (1, "n")):
    join(f"out{half}", sign * X_OUT, PAD_Y, 1, 5)
    join(f"zc{half}", sign * 30.0, PAD_Y, 0)
    join(f"n1{half}", sign * 92.5, PAD_Y, 1)
    join("cmmid", sign * 102.0, PAD_Y, 0)
    join("tailg", sign * X_TAILG, LINK_Y, 1, 4)
    join("tail", sign * X_TAIL, ("tap", 1), ("tap", 2), 4)
join("outp", -6.0, PAD_Y, 1)
join("outn", 6.0, PAD_Y, 1)
join("vbpf", X_VBPF, LINK_Y, 4)
join("clampg", source_row[-1].strip(1), 1, 4)
join("gatez", source_row[0].strip(1), 1, 4)

# Join the outer nets of the refresh switches at their own columns
for device in switch_p:
    join(device.a, device.strip(0), 4, 6)

# Reserve one track for each mirrored pair of side pins
SIDE_PINS = [("inn", "inp", 2, BUNDLE["inn"], BUNDLE["inp"]),
             ("outp", "outn", 5, -X_OUT, X_OUT)]
sense_x = {device.a: device.strip(0) for device in switch_p if device.a.startswith("sense")}
SIDE_PINS.append(("sensep", "sensen", 6, sense_x["sensep"], sense_x["sensen"]))
for left, right, channel, left_x, right_x in SIDE_PINS:
    want(channel, f"{left}/{right}", -EDGE, None)
    want(channel, f"{left}/{right}", EDGE, None)
    want(channel, left, left_x, None)
    want(channel, right, right_x, None)

# Run the other pins up to the top edge, centred on the axis
top_x = {}
total = sum(width for _, width in TOP_PINS) + SPACE * (len(TOP_PINS) - 1)
x = -total / 2
for net, width in TOP_PINS:
    top_x[net] = x + width / 2
    x += width + SPACE
TOP_SOURCE = {"vdd": 6, "vss": 6, "phi1": 6, "phi2": 6, "phi1b": 5, "phi2b": 5, "vcm": 6, "cmfb": 6,
              "cmmid": 0, "cmgate": 1}
for net, channel in TOP_SOURCE.items():
    join(net, top_x[net], channel, "top")
join("vbp", top_x["vbp"], "resistor", "top")

# Run the supply rails at both ends
for sign in (-1, 1):
    join("vdd", sign * RAIL_VDD, BIG / 2, 1, ("tap", 3), ("tap", 4), 6)
    join("vss", sign * RAIL_VSS, ("tap", 0), ("tap", 5), 6)

# Lay XRSP and XRSN along x under the NMOS row, with their cmmid ends at the axis
RES_Y = CC_TOP + 4.5
RES_END = 173.06
for sign, half in ((-1, "p"), (1, "n")):
    want(0, f"n1{half}", sign * RES_END, "low")
    want(0, "cmmid", sign * 2.5, "low")

# Put XCMS, XCRA and XCRB above the switches, mirrored
TOP_CAPS = [(SENSE, "sense", 6, -112.0), (REFRESH, "ra", 5, -90.8), (REFRESH, "rb", 5, -74.9)]
top_caps = []
for size, top_net, channel, left in TOP_CAPS:
    for sign, half in ((-1, "p"), (1, "n")):
        x = left if sign < 0 else -left - size
        top = top_net + half
        bottom = "cmfb" if top_net == "sense" else top + "b"
        top_caps.append((size, x, top, bottom))
        join(top, x + 0.3 * size, "upper_pad", channel)
        join(bottom, x + 0.75 * size, "upper_pad", channel)
# Put XRF's vbp pad under the vbp pin
XRF_X = top_x["vbp"] - 38.78
join("vbpf", XRF_X - 0.28, "resistor_low", 6)


def allocate(nets):
    """Left-edge packing of each side group onto tracks, lowest group first."""
    order = []
    for group in ({"low"}, None, {"high"}):
        members = [net for net, entry in nets.items()
                   if (entry["sides"] == group if group else entry["sides"] not in ({"low"}, {"high"}))]
        members.sort(key=lambda net: nets[net]["low"])
        tracks = []
        for net in members:
            for track in tracks:
                if nets[track[-1]]["high"] + 1.2 < nets[net]["low"]:
                    track.append(net)
                    break
            else:
                tracks.append([net])
        order.extend(tracks)
    return order


# Pack the tracks of every channel
track_lists = [allocate(nets) for nets in channels]
for index, tracks in enumerate(track_lists):
    print(f"opamp_fd: channel {index} has {len(tracks)} tracks")

# Heights of the tracks and rows from the bottom
MAX_FINGER = [max(device.finger for device in devices) for _, devices, _ in ROWS]
track_y, row_y = [], []
y = RES_Y + 1.5
for index, tracks in enumerate(track_lists):
    track_y.append({net: y + TRACK * number for number, track in enumerate(tracks) for net in track})
    top = y + TRACK * max(len(tracks) - 1, 0)
    if index == len(ROWS):
        break
    row = top + 2.3

    # Keep each well 3 um from the NMOS row and from the other well, and 1.5 um from the switches' ptap
    if index == 1:
        row = max(row, row_y[0] + MAX_FINGER[0] + 3.0 + 2.6)
    if index == 3:
        row = max(row, row_y[2] + MAX_FINGER[2] + 0.9 + 3.0 + 2.6)
    if index == 5:
        row = max(row, row_y[4] + MAX_FINGER[4] + 0.9 + 1.5 + 1.8)
    row_y.append(row)
    y = row + MAX_FINGER[index] + 0.58 + 0.7
CAP_ROW = top + 4.5
UPPER_PAD = CAP_ROW - 1.8
TOP_EDGE = CAP_ROW + SENSE + 0.6
XRF_Y = CAP_ROW + 6.0
print(f"opamp_fd: rows at {', '.join(f'{y:.1f}' for y in row_y)}, top edge {TOP_EDGE:.1f}")


def top_plate_down(x, y, net):
    """TopMetal1 pad at (x, y) down to Metal4 through a Metal5 island."""
    size = 2 * TV1 + TV1_SPACE
    rect("Metal5", x - size / 2 - 0.1, y - size / 2 - 0.1, x + size / 2 + 0.1, y + size / 2 + 0.1, net)
    rect("TopMetal1", x - size / 2 - 0.42, y - size / 2 - 0.42, x + size / 2 + 0.42, y + size / 2 + 0.42, net)
    for column in range(2):
        for row in range(2):
            left = x - size / 2 + column * (TV1 + TV1_SPACE)
            bottom = y - size / 2 + row * (TV1 + TV1_SPACE)
            block.box("TopVia1", left, bottom, left + TV1, bottom + TV1)
    stack("Metal4", "Metal5", x, y, net)


def cap(side, x, y):
    block.place("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)


def top_link(net, x, plate_y, pad_y):
    """TopMetal1 strap from a top plate edge to a pad."""
    rect("TopMetal1", x - 1.05, min(plate_y, pad_y), x + 1.05, max(plate_y, pad_y), net)
    top_plate_down(x, pad_y, net)


def bottom_link(net, x, plate_y, pad_y):
    """Metal5 strap from a bottom plate edge to a pad."""
    rect("Metal5", x - 0.4, min(plate_y, pad_y - 0.4), x + 0.4, max(plate_y, pad_y + 0.4), net)
    stack("Metal4", "Metal5", x, pad_y, net)


# Place the bias and tail capacitors on one vdd plate
print("opamp_fd: placing the capacitors")
for x in BIG_X:
    cap(BIG, x, 0.0)
rect("Metal5", BIG_X[0] - 0.6, -0.6, BIG_X[-1] + BIG + 0.6, BIG + 0.6, "vdd")
rect("TopMetal1", BIG_X[1] + BIG - 3.0, 10.0, BIG_X[2] + 3.0, BIG - 10.0, "vbpf")
top_link("vbpf", X_VBPF, BIG - 0.5, LINK_Y)
for sign in (-1, 1):
    top_link("tailg", sign * X_TAILG, BIG - 0.5, LINK_Y)

# Place Cc as two mirrored 3 by 2 halves, XCOD between them and XCS at the ends
for sign, half in ((-1, "p"), (1, "n")):
    columns = cc_columns[half]
    for x in columns:
        for row in range(2):
            cap(CC_UNIT, x, CC_Y + row * CC_PITCH)
    left, right = min(columns), max(columns) + CC_UNIT
    rect("Metal5", left - 0.6, CC_Y - 0.6, right + 0.6, CC_TOP + 0.6, f"out{half}")
    rect("TopMetal1", left + 0.12, CC_Y + 0.12, right - 0.12, CC_TOP - 0.12, f"zc{half}")
    top_link(f"zc{half}", sign * 30.0, CC_TOP - 0.5, PAD_Y)
    bottom_link(f"out{half}", sign * X_OUT, CC_TOP + 0.6, PAD_Y)
    sense_y = CC_Y + (CC_TOP - CC_Y - SENSE) / 2
    cap(SENSE, SENSE_X[half], sense_y)
    top_link(f"n1{half}", sign * 92.5, sense_y + SENSE - 0.5, PAD_Y)
    bottom_link("cmmid", sign * 102.0, sense_y + SENSE + 0.6, PAD_Y)
cod_y = CC_Y + (CC_TOP - CC_Y - COD) / 2
cap(COD, -COD / 2, cod_y)
top_link("outp", -6.0, cod_y + COD - 0.5, PAD_Y)
bottom_link("outn", 6.0, cod_y + COD + 0.6, PAD_Y)

# Place XRSP and XRSN
print("opamp_fd: placing the sense resistors")
for rotation, x, y in ((90, -2.78, RES_Y - 0.25), (270, 2.78, RES_Y + 0.25)):
    resistor, trans = block.place("rhigh", {"w": "0.5u", "l": "170u", "b": "0"}, x, y, rotation)
    for pad in block.shapes_of(resistor, trans, "Metal1"):
        centre = pad.center()
        net = "cmmid" if abs(centre.x) < 10 else ("n1p" if centre.x < 0 else "n1n")
        rect("Metal1", centre.x - 0.23, centre.y - 0.2, centre.x + 0.23, centre.y + 0.2)
        block.via("Metal1", "Metal2", centre.x, centre.y)
        line("Metal2", centre.x, centre.y, centre.x, track_y[0][net], net)
        block.via("Metal2", "Metal3", centre.x, track_y[0][net])


def tie_dummy(device, tap_top):
    """Short a dummy's strips and gate on Metal1 down to its tap."""
    low = device.a.box.bottom
    for strip in device.strips:
        block.box("Metal1", strip.left, low, strip.right, strip.bottom)
    left = device.gate.box.left
    block.box("Metal1", left, tap_top - 0.1, left + 0.3, device.gate.box.top)
    block.box("Metal1", left, low, device.strips[-1].right, low + 0.3)
    middle = device.b.box.center()
    block.box("Metal2", middle.x - 0.145, middle.y - 0.3, middle.x + 0.145, middle.y + 0.3)


# Place the rows with their tie strips
placed = {}
tap_y, tap_span = {}, {}
for index, (name, devices, tie) in enumerate(ROWS):
    y = row_y[index]
    print(f"opamp_fd: placing the {name} row at {y:.2f}")
    kind = "ptap1" if tie == "ptap1" else "ntap1"
    if tie == "tail":
        left = min(device.x for device in devices) - 0.8
        right = max(device.right() for device in devices) + 0.8
    else:
        left, right = -RAIL_VSS - 0.6, RAIL_VSS + 0.6
    length = "0.78u" if kind == "ptap1" else "1u"
    tap = block.tap(kind, left, y - 1.8, f"{right - left:.2f}u", length)
    tap_y[index], tap_span[index] = tap.box.center().y, (left, right)
    for device in devices:
        mos = block.mos(device.kind, f"{device.width}u", f"{device.length}u", device.fingers, device.x, y)
        if abs(mos.strips[0].center().x - device.strip(0)) > 0.002 or \
                abs(mos.strips[-1].center().x - device.strip(device.fingers)) > 0.002:
            fail(f"opamp_fd: the strips of {device.name} are not where the plan has them")
        placed[id(device)] = mos
        record("Metal2", mos.b.box, device.b)
        if device.name == "dummy":
            tie_dummy(mos, tap.box.top)
        if device.a == STRAP[tie]:
            bar = mos.a.box
            block.box("Metal1", bar.left, tap.box.top - 0.1, bar.right, bar.bottom + 0.1)
    if devices[0].kind == "nmosHV":
        left = min(device.x for device in devices) - 0.7
        right = max(device.right() for device in devices) + 0.7
        block.box("ThickGateOx", left, y - 0.65, right, y + MAX_FINGER[index] + 0.7)

# Draw the tail well and the vdd well over their rows
for first, last in ((1, 2), (3, 4)):
    left = min(tap_span[first][0], tap_span[last][0]) - 0.8
    right = max(tap_span[first][1], tap_span[last][1]) + 0.8
    bottom, top = row_y[first] - 2.6, row_y[last] + MAX_FINGER[last] + 0.9
    block.box("NWell", left, bottom, right, top)
    block.box("ThickGateOx", left + 0.5, bottom + 0.5, right - 0.5, top - 0.2)

# Drop every terminal to its track
for device, terminal, channel, x in drops:
    mos = placed[id(device)]
    bar = getattr(mos, terminal)
    net = getattr(device, terminal)
    start = bar.box.center().y
    if bar.layer == "Metal1":
        block.via("Metal1", "Metal2", x, start)
    line("Metal2", x, start, x, track_y[channel][net], net)
    block.via("Metal2", "Metal3", x, track_y[channel][net])

# Draw the tracks
pin_nets = {f"{left}/{right}": (left, right, left_x, right_x) for left, right, _, left_x, right_x in SIDE_PINS}
side_pins = []
for index, nets in enumerate(channels):
    for net, entry in nets.items():
        y = track_y[index][net]
        if net in pin_nets:
            left, right, left_x, right_x = pin_nets[net]
            line("Metal3", -EDGE + 0.2, y, left_x + 0.2, y, left, 0.4)
            line("Metal3", right_x - 0.2, y, EDGE - 0.2, y, right, 0.4)
            for x, name in ((left_x, left), (right_x, right)):
                for level in (y, track_y[index][name]):
                    block.via("Metal3", "Metal4", x, level)
                line("Metal4", x, y, x, track_y[index][name], name)
            side_pins.append((left, right, y))
            continue
        line("Metal3", entry["low"] - 0.3, y, entry["high"] + 0.3, y, net, 0.4)

# Place the top capacitors and XRF
for size, x, top, bottom in top_caps:
    cap(size, x, CAP_ROW)
    top_link(top, x + 0.3 * size, CAP_ROW + 0.5, UPPER_PAD)
    bottom_link(bottom, x + 0.75 * size, CAP_ROW - 0.6, UPPER_PAD)
resistor, trans = block.place("rppd", {"w": "1u", "l": "38.5u", "b": "0"}, XRF_X, XRF_Y, 270)
xrf_pads = sorted(block.shapes_of(resistor, trans, "Metal1"), key=lambda box: box.left)
for pad, net in zip(xrf_pads, ("vbpf", "vbp")):
    centre = pad.center()
    rect("Metal1", centre.x - 0.3, centre.y - 0.45, centre.x + 0.3, centre.y + 0.45)
    stack("Metal1", "Metal4", centre.x, centre.y, net)
print(f"opamp_fd: XRF pads at {', '.join(f'{pad.center().x:.2f}' for pad in xrf_pads)}")

# Join the channels on Metal4
for net, x, places in joins:
    heights = []
    for place in places:
        if isinstance(place, int):
            y = track_y[place][net]
            block.via("Metal3", "Metal4", x, y)
        elif isinstance(place, tuple):
            y = tap_y[place[1]]
            stack("Metal1", "Metal4", x, y, net)
        elif place == "top":
            y = TOP_EDGE
        elif place == "upper_pad":
            y = UPPER_PAD
        elif place == "resistor":
            y = xrf_pads[1].center().y
        elif place == "resistor_low":
            y = xrf_pads[0].center().y
        else:
            y = place
            if net == "vdd":
                stack("Metal4", "Metal5", x, y, net)
        heights.append(y)
    width = 0.8 if net in ("vdd", "vss") and abs(x) > 100 else 0.3
    line("Metal4", x, min(heights), x, max(heights), net, width)

# Label the ports
for left, right, y in side_pins:
    block.pin("Metal3", left, -EDGE, y - 0.2, -EDGE + 1.0, y + 0.2)
    block.pin("Metal3", right, EDGE - 1.0, y - 0.2, EDGE, y + 0.2)
outline_top = block.top.dbbox().top
for net, width in TOP_PINS:
    x = top_x[net]
    block.pin("Metal4", net, x - width / 2, outline_top - 2.0, x + width / 2, outline_top)
    record("Metal4", pya.DBox(x - width / 2, outline_top - 2.0, x + width / 2, outline_top), net)


# Check that no two nets touch on a routing layer
def check():
    problems = 0
    for layer, items in shapes.items():
        items.sort(key=lambda item: item[0].left)
        for index, (box, net) in enumerate(items):
            grown = box.enlarged(0.2, 0.2)
            for other, other_net in items[index + 1:]:
                if other.left > grown.right:
                    break
                if other_net != net and grown.overlaps(other) or other_net != net and grown.touches(other):
                    print(f"opamp_fd: {layer} {net} {box} meets {other_net} {other}", file=sys.stderr)
                    problems += 1
    return problems


problems = check()
bbox = block.top.dbbox()
print(f"opamp_fd: outline {bbox}, {bbox.width():.1f} by {bbox.height():.1f} um")
block.write(output_path("opamp_fd"))
if problems:
    fail(f"opamp_fd: {problems} places where nets meet")
