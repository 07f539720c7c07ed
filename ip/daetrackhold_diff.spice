* Differential track-and-hold top level
.include daetrackhold_diff_core.spice

* Outputs joined to the op-amp, first-stage sense joined to the load gates
.subckt daetrackhold_diff vinp vinn vcm clk voutp voutn vdd vss
Xcore vinp vinn vcm clk voutp voutn voutp voutn cmfb cmmid cmmid vdd vss daetrackhold_diff_core
.ends daetrackhold_diff
