# Clock generator layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Block, fail, output_path, read_devices  # noqa: E402

# Columns of an NMOS and a PMOS: (name, outer net, inner net, gate net)
# Sizes come from the cell's netlist. The outer strips are the source and the inner ones the drain.
COLUMNS = [
    (("XINVE_N", "vss", "early_a", "clk"), ("XINVE_P", "vdd", "early_a", "clk")),
    (("XPASSE_N", "clk", "early_b", "vdd"), ("XPASSE_P", "clk", "early_b", "vss")),
    (("XKEEPE_AN", "vss", "early_b", "early_a"), ("XKEEPE_AP", "vdd", "early_b", "early_a")),
    (("XKEEPE_BN", "vss", "early_a", "early_b"), ("XKEEPE_BP", "vdd", "early_a", "early_b")),
    (("XINVP1E_N", "vss", "phi1e", "early_a"), ("XINVP1E_P", "vdd", "phi1e", "early_a")),
    (("XINVP1EB_N", "vss", "phi1eb", "early_b"), ("XINVP1EB_P", "vdd", "phi1eb", "early_b")),
    (("XDLYA_N", "vss", "late", "early_a"), ("XDLYA_P", "vdd", "late", "early_a")),
    (("XDLYB_N", "vss", "late_b", "early_b"), ("XDLYB_P", "vdd", "late_b", "early_b")),
    (("XNAND1_NA", "stack1_n", "start1_n", "phi2b"), ("XNAND1_PA", "vdd", "start1_n", "late")),
    (("XNAND1_NB", "vss", "stack1_n", "late"), ("XNAND1_PB", "vdd", "start1_n", "phi2b")),
    (("XNOR1_NA", "vss", "start1_p", "late_b"), ("XNOR1_PA", "vdd", "stack1_p", "late_b")),
    (("XNOR1_NB", "vss", "start1_p", "phi2"), ("XNOR1_PB", "stack1_p", "start1_p", "phi2")),
    (("XSTACK1_N", "vss", "stack1_n", "phi2"), ("XSTACK1_P", "vdd", "stack1_p", "phi2b")),
    (("XKEEP1_AN", "vss", "start1_p", "start1_n"), ("XKEEP1_AP", "vdd", "start1_p", "start1_n")),
    (("XKEEP1_BN", "vss", "start1_n", "start1_p"), ("XKEEP1_BP", "vdd", "start1_n", "start1_p")),
    (("XINVP1_N", "vss", "phi1", "start1_n"), ("XINVP1_P", "vdd", "phi1", "start1_n")),
    (("XINVP1B_N", "vss", "phi1b", "start1_p"), ("XINVP1B_P", "vdd", "phi1b", "start1_p")),
    (("XNAND2_NA", "stack2_n", "start2_n", "phi1b"), ("XNAND2_PA", "vdd", "start2_n", "late_b")),
    (("XNAND2_NB", "vss", "stack2_n", "late_b"), ("XNAND2_PB", "vdd", "start2_n", "phi1b")),
    (("XNOR2_NA", "vss", "start2_p", "late"), ("XNOR2_PA", "vdd", "stack2_p", "late")),
    (("XNOR2_NB", "vss", "start2_p", "phi1"), ("XNOR2_PB", "stack2_p", "start2_p", "phi1")),
    (("XSTACK2_N", "vss", "stack2_n", "phi1"), ("XSTACK2_P", "vdd", "stack2_p", "phi1b")),
    (("XKEEP2_AN", "vss", "start2_p", "start2_n"), ("XKEEP2_AP", "vdd", "start2_p", "start2_n")),
    (("XKEEP2_BN", "vss", "start2_n", "start2_p"), ("XKEEP2_BP", "vdd", "start2_n", "start2_p")),
    (("XINVP2_N", "vss", "phi2", "start2_n"), ("XINVP2_P", "vdd", "phi2", "start2_n")),
    (("XINVP2B_N", "vss", "phi2b", "start2_p"), ("XINVP2B_P", "vdd", "phi2b", "start2_p")),
]

# Routing of each cell that differs from the defaults below
# The single-ended generator keeps one track a net, so that its signed-off layout stays as
# it is. The differential one shares a track between nets whose trunks do not overlap, which
# shortens its drops and joins, and spaces the tracks wider against coupling.
STYLES = {
    "clock_gen_diff": {"pitch": 1.4, "shared": True},
}

PORTS = ["clk", "phi1", "phi1b", "phi1e", "phi1eb", "phi2", "phi2b", "vdd", "vss"]
PITCH = 0.7
TRUNK = 0.3
LEFT = 4.0

# Cell to draw, set with klayout -rd cell=NAME
CELL = globals().get("cell", "clock_gen")
NETLIST = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "ip", f"{CELL}.spice")


def microns(value):
    return float(value[:-1]) if value.endswith("u") else float(value) * 1e6


def sized(entry, model, bulk):
    """A column entry with the netlist's w, l and ng, after checking its nets."""
    name, outer, inner, gate = entry
    device = devices.get(name)
    if device is None:
        fail(f"{CELL}: {name} is drawn but is not in {NETLIST}")
    if device.model != model or device.bulk != bulk:
        fail(f"{CELL}: {name} is {device.model} on {device.bulk} in the netlist, and the layout draws {model} on {bulk}")
    drawn = (inner, gate, outer)
    wanted = (device.drain, device.gate, device.source)
    if drawn != wanted:
        fail(f"{CELL}: {name} has drain, gate and source {' '.join(wanted)} in the netlist, "
             f"and COLUMNS draws {' '.join(drawn)}")
    return (name, device.w, device.l, device.ng, outer, inner, gate)


# Sizes from the netlist
devices = read_devices(NETLIST, CELL)
style = STYLES.get(CELL, {})
columns = [(sized(nmos, "sg13_hv_nmos", "vss"), sized(pmos, "sg13_hv_pmos", "vdd")) for nmos, pmos in COLUMNS]
drawn = {entry[0] for column in COLUMNS for entry in column}
missing = sorted(set(devices) - drawn)
if missing:
    fail(f"{CELL}: the netlist has devices that COLUMNS does not draw: {', '.join(missing)}")


def tallest(position):
    return max(microns(column[position][1]) / column[position][3] for column in columns)


block = Block(CELL)


def nets(position, role):
    """Nets in a channel: outer nets below a row, inner and gate nets above it."""
    found = []
    for column in columns:
        device = column[position]
        wanted = [device[4]] if role == "outer" else [device[5], device[6]]
        for net in wanted:
            if net not in found:
                found.append(net)
    return found


def place(target, nmos_row, pmos_row, route):
    """Place the columns and the ties on target, and route each terminal to its channel."""
    x = LEFT
    ties = []
    for index, (nmos, pmos) in enumerate(columns):
        if index % 4 == 0:
            ties.append(x)
            x += 2.0
        right = x
        for (name, width, length, fingers, outer, inner, gate), kind, row, below, above in (
                (nmos, "nmosHV", nmos_row, "a", "b"),
                (pmos, "pmosHV", pmos_row, "b", "c")):
            device = target.mos(kind, width, length, fingers, x, row)
            route(device.a, device.strips[0].center().x, below, outer)
            route(device.b, device.strips[1].center().x, above, inner)
            route(device.gate, device.gate.box.left + 0.2, above, gate)
            right = max(right, device.bbox.right)
        x = right + 1.2

    # Substrate and well ties between columns
    for tie_x in ties:
        tie = target.tap("ptap1", tie_x + 0.3, nmos_row + 0.5, "0.78u", "0.78u")
        route(tie, tie.box.center().x, "a", "vss")
        tie = target.tap("ntap1", tie_x + 0.2, pmos_row + 1.0, "1u", "1u")
        route(tie, tie.box.center().x, "b", "vdd")
    return x


print(f"{CELL}: placing {2 * len(columns)} transistors in {len(columns)} columns")

# Find each terminal's column in a trial placement
spans = {}


def reach(terminal, x, channel, net):
    low, high = spans.get((channel, net), (x, x))
    spans[(channel, net)] = (min(low, x), max(high, x))


place(Block(CELL), 0.0, 0.0, reach)

# Pick a Metal4 column for each net near its devices
# A join beyond the devices would run every trunk across the block, and the weak delay
# stages cannot carry that much wiring.
channel_names = {
    "a": nets(0, "outer"),
    "b": nets(0, "upper") + [net for net in nets(1, "outer") if net not in nets(0, "upper")],
    "c": nets(1, "upper"),
}
joined = sorted({net for names in channel_names.values() for net in names})
taken = []
column_of = {}
for net in joined:
    spots = [spans[(channel, net)] for channel in "abc" if (channel, net) in spans]
    wanted = sum(low + high for low, high in spots) / (2 * len(spots))
    column = round(wanted / 0.2) * 0.2
    step = 0
    while any(abs(column - other) < PITCH for other in taken):
        step += 1
        column = round(wanted / 0.2) * 0.2 + (step + 1) // 2 * PITCH * (1 if step % 2 else -1)
    taken.append(column)
    column_of[net] = column


def trunk_span(channel, net):
    low, high = spans[(channel, net)]
    low, high = min(low, column_of[net]), max(high, column_of[net])
    middle = (low + high) / 2
    return min(low, middle - 0.3), max(high, middle + 0.3)


def tracks(channel, base):
    """Metal3 track heights of a channel's nets, upwards from base."""
    names = channel_names[channel]
    pitch = style.get("pitch", PITCH)
    if not style.get("shared"):
        return {name: base + pitch * index for index, name in enumerate(names)}

    # Give each net the lowest track that is free over its trunk
    ends = []
    index_of = {}
    for name in sorted(names, key=lambda name: trunk_span(channel, name)[0]):
        left, right = trunk_span(channel, name)
        index = next((index for index, end in enumerate(ends) if end + TRUNK + 0.4 <= left), len(ends))
        if index == len(ends):
            ends.append(right)
        else:
            ends[index] = right
        index_of[name] = index
    return {name: base + pitch * index_of[name] for name in names}


# Channel heights
channel_a = tracks("a", 0.5)
nmos_row = max(channel_a.values()) + 1.6

# Rows as tall as their longest finger
nmos_height = tallest(0) + 0.55
pmos_height = tallest(1) + 1.0
channel_b = tracks("b", nmos_row + nmos_height + 1.4)
pmos_row = max(channel_b.values()) + 2.0
channel_c = tracks("c", pmos_row + pmos_height + 1.4)
top = max(channel_c.values()) + 0.8
channels = {"a": channel_a, "b": channel_b, "c": channel_c}

# Devices, ties and their drops
devices_right = place(block, nmos_row, pmos_row,
                      lambda terminal, x, channel, net: block.drop(terminal, x, channels[channel][net]))
well_top = pmos_row + pmos_height + 1.2
block.box("NWell", LEFT - 1.0, pmos_row - 1.2, devices_right, well_top)

# Join each net's trunks on Metal4
for channel, heights in channels.items():
    for net, y in heights.items():
        block.trunk(y, *trunk_span(channel, net), TRUNK)
for net in joined:
    heights = [channels[channel][net] for channel in "abc" if net in channels[channel]]
    column = column_of[net]
    if len(heights) < 2 and net not in PORTS:
        continue
    for y in heights:
        block.via("Metal3", "Metal4", column, y)
    block.wire("Metal4", column, min(heights), column, top + 1.0 if net in PORTS else max(heights))
    if net in PORTS:
        block.pin("Metal4", net, column - 0.15, top + 0.4, column + 0.15, top + 1.15)

# Thick gate oxide over every transistor
block.box("ThickGateOx", LEFT - 1.0, nmos_row - 1.0, devices_right, well_top)

block.write(output_path(CELL))
