# Differential track-and-hold assembly layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from assembly import POWER, Assembly  # noqa: E402
from common import fail, output_path  # noqa: E402

block = Assembly("daetrackhold_diff_core")
pin = block.leaf_pin
route = block.route
HALVES = ("p", "n")

# Sampling switches level with the op-amp inputs, bootstrap switches beside them as in the single-ended core
SAMPLE_Y = 0.0
BOOT_OFFSET, BOOT_DROP = 24.0, 20.0
SWITCH_GAP = 8.0

# Place the op-amp on the axis with its inputs level with x
print("daetrackhold_diff_core: placing the blocks")
amp = block.leaf("opamp_fd", 0.0, 0.0)
_, _, inn = pin("opamp_fd", "inn")
_, _, inp = pin("opamp_fd", "inp")
axis = (inn[0] + inp[0]) / 2
if abs(inn[1] - inp[1]) > 0.01:
    fail("daetrackhold_diff_core: the op-amp inputs are not level")
amp.move(-axis, SAMPLE_Y - 3.5 - inn[1])
AMP_LEFT, AMP_TOP, AMP_BOTTOM = amp.bbox.left, amp.bbox.top, amp.bbox.bottom

# Mirror half n about the axis
sample_x = AMP_LEFT - SWITCH_GAP - 94.2
boot_x = sample_x - BOOT_OFFSET
block.leaf("sample_p", sample_x, SAMPLE_Y, block="sampling_switches")
block.leaf("sample_n", -sample_x, SAMPLE_Y, mirror=True, block="sampling_switches")
block.leaf("boot_p", boot_x, SAMPLE_Y - BOOT_DROP, mirror=True, block="bootstrap_switch")
block.leaf("boot_n", -boot_x, SAMPLE_Y - BOOT_DROP, block="bootstrap_switch")
switch_top = max(block.leaves[name].bbox.top for name in ("sample_p", "boot_p"))
left_edge = block.leaves["boot_p"].bbox.left - 4.0
bottom_edge = min(AMP_BOTTOM, block.leaves["sample_p"].bbox.bottom) - 4.0


def side(x, half):
    """x of a left-half feature in half p, mirrored for half n."""
    return x if half == "p" else -x


# Columns in the gap between each bootstrap switch and its sampling switches, left half
# Complementary phases have a column between them, since side by side their coupling counts twice.
gap_right = block.leaves["sample_p"].bbox.left
COLUMN = {name: gap_right - 1.6 * (index + 0.5) for index, name in enumerate(
    ["top", "phi1e", "phi2", "phi1eb", "phi2b", "vss_sample", "vin", "vdd_sample", "phi1", "vss_boot", "phi1b",
     "vdd_boot"])}
if min(COLUMN.values()) < block.leaves["boot_p"].bbox.right + 0.6:
    fail("daetrackhold_diff_core: the gap columns do not fit between the switches")

# Tracks above the blocks, Metal5, from the supply trunks up
band = max(switch_top, AMP_TOP) + 3.0
VSS, VDD = band, band + 2.0
PHASES = ["phi1e", "phi2", "phi1", "phi1eb", "phi2b", "phi1b"]
MAIN = {}
FEED = {}
for index, net in enumerate(PHASES):
    MAIN[net] = VDD + 2.0 + 3.0 * index
    FEED[net] = MAIN[net] + 1.0
CLK = FEED[PHASES[-1]] + 1.0
CLOCK_VSS, CLOCK_VDD = CLK + 1.0, CLK + 2.0
band_top = CLOCK_VDD + 2.0

# Place the clock generator above the tracks, flipped so that its pins face them, and the bias block beside it
clock = block.leaf("clock_gen_diff", 0.0, 0.0, flip=True)
clock.move(-16.0 - clock.bbox.right, band_top - clock.bbox.bottom)
bias = block.leaf("bias", 0.0, 0.0)
bias.move(16.0 - bias.bbox.left, band_top + 2.0 - bias.bbox.bottom)
top_edge = max(clock.bbox.top, bias.bbox.top) + 4.0

# Sampling node x of each half, straight to the op-amp
for half, target in (("p", "inn"), ("n", "inp")):
    _, _, start = pin(f"sample_{half}", "x")
    _, _, end = pin("opamp_fd", target)
    if abs(start[1] - end[1]) > 0.01:
        fail(f"daetrackhold_diff_core: x{half} pins are not level")
    route(f"x{half}", (f"sample_{half}", "x"), [("Metal5", end[0], start[1])], end=("opamp_fd", target))

# Top plates, bootstrap switch to capacitor
for half in HALVES:
    _, _, start = pin(f"boot_{half}", "top")
    _, _, end = pin(f"sample_{half}", "top")
    column = side(COLUMN["top"], half)
    route(f"top{half}", (f"boot_{half}", "top"),
          [("Metal3", column, start[1]), ("Metal4", column, end[1]), ("Metal4", end[0], end[1])],
          end=(f"sample_{half}", "top"))

# Inputs up to the top edge
for half in HALVES:
    _, _, start = pin(f"boot_{half}", "vin")
    column = side(COLUMN["vin"], half)
    route(f"vin{half}", (f"boot_{half}", "vin"), [("Metal3", column, start[1]), ("Metal4", column, top_edge)],
          port=f"vin{half}")

# Phases, one tee on the axis for each so that both halves see equal routes
SINKS = {"phi1e": [("sample", "phi1e")], "phi1eb": [("sample", "phi1eb")],
         "phi2": [("sample", "phi2")], "phi2b": [("sample", "phi2b")],
         "phi1": [("boot", "phi")], "phi1b": [("boot", "phib")]}
lengths = {}
for net in PHASES:
    _, _, source = pin("clock_gen_diff", net)
    feed = route(f"{net} feed", ("clock_gen_diff", net),
                 [("Metal4", source[0], FEED[net]), ("Metal5", 0.0, FEED[net]), ("Metal4", 0.0, MAIN[net])])
    for half in HALVES:
        for leaf, label in SINKS[net]:
            _, _, sink = pin(f"{leaf}_{half}", label)
            column = side(COLUMN[net], half)
            branch = route(f"{net} to {leaf}_{half}", ("Metal4", (0.0, MAIN[net])),
                           [("Metal5", column, MAIN[net]), ("Metal4", column, sink[1]), ("Metal3", sink[0], sink[1])],
                           end=(f"{leaf}_{half}", label))
            lengths[(net, half)] = feed + branch
for net in ("phi1e", "phi1eb"):
    print(f"daetrackhold_diff_core: {net} route to half p {lengths[(net, 'p')]:.2f} um, "
          f"to half n {lengths[(net, 'n')]:.2f} um")
    if abs(lengths[(net, "p")] - lengths[(net, "n")]) > 0.01:
        fail(f"daetrackhold_diff_core: the {net} routes of the halves differ")

# Refresh phases into the op-amp
for net in ("phi1", "phi1b", "phi2", "phi2b"):
    _, _, spot = pin("opamp_fd", net)
    route(f"{net} to opamp_fd", ("opamp_fd", net), [("Metal4", spot[0], MAIN[net]), ("Metal5", spot[0], MAIN[net])])

# Clock from the top edge, left of the generator
_, _, spot = pin("clock_gen_diff", "clk")
route("clk", ("clock_gen_diff", "clk"), [("Metal4", spot[0], CLK), ("Metal5", clock.bbox.left - 3.0, CLK),
                                         ("Metal4", clock.bbox.left - 3.0, top_edge)], port="clk")

# Common mode and the loop nodes up to the top edge
for net in ("vcm", "cmfb", "cmmid", "cmgate"):
    _, _, spot = pin("opamp_fd", net)
    route(net, ("opamp_fd", net), [("Metal4", spot[0], top_edge)], port=net)

# Bias line from the bias block down into the op-amp
_, _, start = pin("bias", "vbp")
_, _, end = pin("opamp_fd", "vbp")
vbp_track = AMP_TOP + 4.0
route("vbp", ("bias", "vbp"), [("Metal3", 12.0, start[1]), ("Metal4", 12.0, vbp_track),
                               ("Metal5", end[0], vbp_track), ("Metal4", end[0], end[1])], end=("opamp_fd", "vbp"))

# Outputs of the switches to the sense pins and the bottom edge, op-amp outputs to the bottom edge
for half, sense, output in (("p", "sensep", "outp"), ("n", "sensen", "outn")):
    _, _, start = pin(f"sample_{half}", "out")
    _, _, sense_pin = pin("opamp_fd", sense)
    below = block.leaves[f"sample_{half}"].bbox.bottom - 3.0
    column = side(AMP_LEFT - 3.0, half)
    route(f"vout{half} to {sense}", (f"sample_{half}", "out"),
          [("Metal4", start[0], below), ("Metal5", column, below), ("Metal4", column, sense_pin[1]),
           ("Metal3", sense_pin[0], sense_pin[1])], end=("opamp_fd", sense))
    route(f"vout{half}", ("Metal4", (column, below)), [("Metal4", column, bottom_edge)], port=f"vout{half}")
    _, _, spot = pin("opamp_fd", output)
    column = side(AMP_LEFT - 5.0, half)
    route(f"amp{half}", ("opamp_fd", output), [("Metal3", column, spot[1]), ("Metal4", column, bottom_edge)],
          port=f"amp{half}")

# Supply trunks across the top of the blocks, ports at the left edge
right_edge = -left_edge
route("vss", ("Metal5", (left_edge, VSS)), [("Metal5", right_edge, VSS)], width=POWER, port="vss")
route("vdd", ("Metal5", (left_edge, VDD)), [("Metal5", right_edge, VDD)], width=POWER, port="vdd")
for half in HALVES:
    for leaf, net, key in (("sample", "vss", "vss_sample"), ("sample", "vdd", "vdd_sample"),
                           ("boot", "vss", "vss_boot"), ("boot", "vdd", "vdd_boot")):
        _, _, spot = pin(f"{leaf}_{half}", net)
        column = side(COLUMN[key], half)
        track = VSS if net == "vss" else VDD
        route(net, (f"{leaf}_{half}", net), [("Metal3", column, spot[1]), ("Metal4", column, track),
                                              ("Metal5", column, track)], width=0.5)
for net in ("vss", "vdd"):
    track = VSS if net == "vss" else VDD
    _, _, spot = pin("opamp_fd", net)
    route(net, ("opamp_fd", net), [("Metal4", spot[0], track), ("Metal5", spot[0], track)], width=0.5)
    _, _, spot = pin("clock_gen_diff", net)
    local = CLOCK_VSS if net == "vss" else CLOCK_VDD
    column = clock.bbox.right + (2.0 if net == "vss" else 3.0)
    route(net, ("clock_gen_diff", net), [("Metal4", spot[0], local), ("Metal5", column, local),
                                         ("Metal4", column, track), ("Metal5", column, track)], width=0.5)
    _, _, spot = pin("bias", net)
    column = 14.0 if net == "vss" else 15.0
    route(net, ("bias", net), [("Metal3", column, spot[1]), ("Metal4", column, track), ("Metal5", column, track)],
          width=0.5)

block.write(output_path("daetrackhold_diff_core"))
