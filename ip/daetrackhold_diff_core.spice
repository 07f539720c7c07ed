* Differential track-and-hold core
* Blocks, with the op-amp outputs, the control node and the first-stage sense on their own pins
.subckt daetrackhold_diff_core vinp vinn vcm clk voutp voutn ampp ampn cmfb cmmid cmgate vdd vss
Xclock clk phi1 phi1b phi1e phi1eb phi2 phi2b vdd vss clock_gen_diff
Xinputp vinp topp phi1 phi1b vdd vss bootstrap_switch
Xinputn vinn topn phi1 phi1b vdd vss bootstrap_switch
Xsamplep topp xp voutp phi1e phi1eb phi2 phi2b vdd vss sampling_switches
Xsamplen topn xn voutn phi1e phi1eb phi2 phi2b vdd vss sampling_switches
Xamp xn xp ampp ampn voutp voutn cmfb cmmid cmgate vcm phi1 phi1b phi2 phi2b vbp vdd vss opamp_fd
Xbias vbp vdd vss bias

.ends daetrackhold_diff_core
