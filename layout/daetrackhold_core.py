# Track-and-hold assembly layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from assembly import POWER, Assembly  # noqa: E402
from common import fail, output_path  # noqa: E402

block = Assembly("daetrackhold_core")
pin = block.leaf_pin
route = block.route


# Place the blocks
print("daetrackhold_core: placing the five blocks")
block.leaf("sampling_switches", 130.0, 80.0, False)
block.leaf("opamp", 238.0, 29.3, False)
block.leaf("bootstrap_switch", 114.8, 60.0, True)
block.leaf("clock_gen", 40.0, -18.9, False)
block.leaf("bias", 300.0, -60.0, False)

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
