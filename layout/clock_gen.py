# Clock generator layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Block, output_path  # noqa: E402

# Columns of an NMOS and a PMOS: (name, w, ng, outer net, inner net, gate net)
COLUMNS = [
    (("XINVE_N", "6u", 2, "vss", "early_a", "clk"), ("XINVE_P", "15u", 2, "vdd", "early_a", "clk")),
    (("XPASSE_N", "6u", 2, "clk", "early_b", "vdd"), ("XPASSE_P", "15u", 2, "clk", "early_b", "vss")),
    (("XKEEPE_AN", "0.4u", 1, "vss", "early_b", "early_a"), ("XKEEPE_AP", "1u", 1, "vdd", "early_b", "early_a")),
    (("XKEEPE_BN", "0.4u", 1, "vss", "early_a", "early_b"), ("XKEEPE_BP", "1u", 1, "vdd", "early_a", "early_b")),
    (("XINVP1E_N", "6u", 2, "vss", "phi1e", "early_a"), ("XINVP1E_P", "15u", 2, "vdd", "phi1e", "early_a")),
    (("XINVP1EB_N", "6u", 2, "vss", "phi1eb", "early_b"), ("XINVP1EB_P", "15u", 2, "vdd", "phi1eb", "early_b")),
    (("XDLYA_N", "1.4u", 1, "vss", "late", "early_a"), ("XDLYA_P", "3.5u", 1, "vdd", "late", "early_a")),
    (("XDLYB_N", "1.4u", 1, "vss", "late_b", "early_b"), ("XDLYB_P", "3.5u", 1, "vdd", "late_b", "early_b")),
    (("XNAND1_NA", "2.4u", 1, "stack1_n", "start1_n", "phi2b"), ("XNAND1_PA", "8u", 1, "vdd", "start1_n", "late")),
    (("XNAND1_NB", "2.4u", 1, "vss", "stack1_n", "late"), ("XNAND1_PB", "1.5u", 1, "vdd", "start1_n", "phi2b")),
    (("XNOR1_NA", "3.2u", 1, "vss", "start1_p", "late_b"), ("XNOR1_PA", "6u", 1, "vdd", "stack1_p", "late_b")),
    (("XNOR1_NB", "0.6u", 1, "vss", "start1_p", "phi2"), ("XNOR1_PB", "6u", 1, "stack1_p", "start1_p", "phi2")),
    (("XSTACK1_N", "0.4u", 1, "vss", "stack1_n", "phi2"), ("XSTACK1_P", "1u", 1, "vdd", "stack1_p", "phi2b")),
    (("XKEEP1_AN", "0.4u", 1, "vss", "start1_p", "start1_n"), ("XKEEP1_AP", "1u", 1, "vdd", "start1_p", "start1_n")),
    (("XKEEP1_BN", "0.4u", 1, "vss", "start1_n", "start1_p"), ("XKEEP1_BP", "1u", 1, "vdd", "start1_n", "start1_p")),
    (("XINVP1_N", "5u", 2, "vss", "phi1", "start1_n"), ("XINVP1_P", "12u", 2, "vdd", "phi1", "start1_n")),
    (("XINVP1B_N", "5u", 2, "vss", "phi1b", "start1_p"), ("XINVP1B_P", "12u", 2, "vdd", "phi1b", "start1_p")),
    (("XNAND2_NA", "2.4u", 1, "stack2_n", "start2_n", "phi1b"), ("XNAND2_PA", "8u", 1, "vdd", "start2_n", "late_b")),
    (("XNAND2_NB", "2.4u", 1, "vss", "stack2_n", "late_b"), ("XNAND2_PB", "1.5u", 1, "vdd", "start2_n", "phi1b")),
    (("XNOR2_NA", "3.2u", 1, "vss", "start2_p", "late"), ("XNOR2_PA", "6u", 1, "vdd", "stack2_p", "late")),
    (("XNOR2_NB", "0.6u", 1, "vss", "start2_p", "phi1"), ("XNOR2_PB", "6u", 1, "stack2_p", "start2_p", "phi1")),
    (("XSTACK2_N", "0.4u", 1, "vss", "stack2_n", "phi1"), ("XSTACK2_P", "1u", 1, "vdd", "stack2_p", "phi1b")),
    (("XKEEP2_AN", "0.4u", 1, "vss", "start2_p", "start2_n"), ("XKEEP2_AP", "1u", 1, "vdd", "start2_p", "start2_n")),
    (("XKEEP2_BN", "0.4u", 1, "vss", "start2_n", "start2_p"), ("XKEEP2_BP", "1u", 1, "vdd", "start2_n", "start2_p")),
    (("XINVP2_N", "6u", 2, "vss", "phi2", "start2_n"), ("XINVP2_P", "15u", 2, "vdd", "phi2", "start2_n")),
    (("XINVP2B_N", "6u", 2, "vss", "phi2b", "start2_p"), ("XINVP2B_P", "15u", 2, "vdd", "phi2b", "start2_p")),
]
PORTS = ["clk", "phi1", "phi1b", "phi1e", "phi1eb", "phi2", "phi2b", "vdd", "vss"]
PITCH = 0.7
TRUNK = 0.3
LEFT = 4.0

block = Block("clock_gen")


def tracks(names, base):
    """One Metal3 track a net, upwards from base."""
    return {name: base + PITCH * index for index, name in enumerate(names)}


def nets(position, role):
    """Nets in a channel: outer nets below a row, inner and gate nets above it."""
    found = []
    for column in COLUMNS:
        device = column[position]
        wanted = [device[3]] if role == "outer" else [device[4], device[5]]
        for net in wanted:
            if net not in found:
                found.append(net)
    return found


# Channel heights
nmos_outer = nets(0, "outer")
nmos_upper = nets(0, "upper")
pmos_outer = nets(1, "outer")
pmos_upper = nets(1, "upper")
channel_a = tracks(nmos_outer, 0.5)
nmos_row = channel_a[nmos_outer[-1]] + 1.6
channel_b_names = nmos_upper + [net for net in pmos_outer if net not in nmos_upper]
channel_b = tracks(channel_b_names, nmos_row + 3.75 + 1.4)
pmos_row = channel_b[channel_b_names[-1]] + 2.0
channel_c = tracks(pmos_upper, pmos_row + 9.0 + 1.4)
top = channel_c[pmos_upper[-1]] + 0.8

# Devices and their drops
print(f"clock_gen: placing {2 * len(COLUMNS)} transistors in {len(COLUMNS)} columns")
spans = {}


def reach(channel, net, x):
    low, high = spans.get((channel, net), (x, x))
    spans[(channel, net)] = (min(low, x), max(high, x))


x = LEFT
ties = []
for index, (nmos, pmos) in enumerate(COLUMNS):
    if index % 4 == 0:
        ties.append(x)
        x += 2.0
    right = x
    for (name, width, fingers, outer, inner, gate), kind, row, below, above in (
            (nmos, "nmosHV", nmos_row, channel_a, channel_b),
            (pmos, "pmosHV", pmos_row, channel_b, channel_c)):
        device = block.mos(kind, width, "0.6u" if kind == "nmosHV" else "0.5u", fingers, x, row)
        column = device.strips[0].center().x
        block.drop(device.a, column, below[outer])
        reach(id(below), outer, column)
        column = device.strips[1].center().x
        block.drop(device.b, column, above[inner])
        reach(id(above), inner, column)
        column = device.gate.box.left + 0.2
        block.drop(device.gate, column, above[gate])
        reach(id(above), gate, column)
        right = max(right, device.bbox.right)
    x = right + 1.2
devices_right = x

# Substrate and well ties between columns
for tie_x in ties:
    tie = block.tap("ptap1", tie_x + 0.3, nmos_row + 0.5, "0.78u", "0.78u")
    block.drop(tie, tie.box.center().x, channel_a["vss"])
    reach(id(channel_a), "vss", tie.box.center().x)
    tie = block.tap("ntap1", tie_x + 0.2, pmos_row + 1.0, "1u", "1u")
    column = tie.box.center().x
    block.drop(tie, column, channel_b["vdd"])
    reach(id(channel_b), "vdd", column)
block.box("NWell", LEFT - 1.0, pmos_row - 1.2, devices_right, pmos_row + 10.2)

# Join each net's trunks on Metal4 near its devices
# A join beyond the devices would run every trunk across the block, and the weak delay
# stages cannot carry that much wiring.
channels = [channel_a, channel_b, channel_c]
joined = sorted({net for channel in channels for net in channel})
taken = []
column_of = {}
for net in joined:
    spots = [spans[(id(channel), net)] for channel in channels if (id(channel), net) in spans]
    wanted = sum(low + high for low, high in spots) / (2 * len(spots))
    column = round(wanted / 0.2) * 0.2
    step = 0
    while any(abs(column - other) < PITCH for other in taken):
        step += 1
        column = round(wanted / 0.2) * 0.2 + (step + 1) // 2 * PITCH * (1 if step % 2 else -1)
    taken.append(column)
    column_of[net] = column
for channel in channels:
    for net, y in channel.items():
        low, high = spans[(id(channel), net)]
        low, high = min(low, column_of[net]), max(high, column_of[net])
        middle = (low + high) / 2
        block.trunk(y, min(low, middle - 0.3), max(high, middle + 0.3), TRUNK)
for net in joined:
    heights = [channel[net] for channel in channels if net in channel]
    column = column_of[net]
    if len(heights) < 2 and net not in PORTS:
        continue
    for y in heights:
        block.via("Metal3", "Metal4", column, y)
    block.wire("Metal4", column, min(heights), column, top + 1.0 if net in PORTS else max(heights))
    if net in PORTS:
        block.pin("Metal4", net, column - 0.15, top + 0.4, column + 0.15, top + 1.15)

# Thick gate oxide over every transistor
block.box("ThickGateOx", LEFT - 1.0, nmos_row - 1.0, devices_right, pmos_row + 10.2)

block.write(output_path("clock_gen"))
