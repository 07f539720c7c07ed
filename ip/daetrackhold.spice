* Track-and-hold top level
.include daetrackhold_core.spice

* Output joined to the op-amp
.subckt daetrackhold vin vcm clk vout vdd vss
Xcore vin vcm clk vout vout vdd vss daetrackhold_core
.ends daetrackhold
