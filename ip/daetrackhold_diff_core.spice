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

* Estimated wire loads
Cw_vinp vinp vss 40f       ; pad-side input routes, 150 um on Metal3
Cw_vinn vinn vss 40f
Cw_topp topp vss 35f       ; Cs bottom plate to substrate plus two switch routes
Cw_topn topn vss 35f
Cw_xp xp vss 15f           ; short Metal2 routes, kept small for the feedback factor
Cw_xn xn vss 15f
Cw_voutp voutp vss 45f     ; op-amp outputs to both TGs, the sense capacitors and the SAR port
Cw_voutn voutn vss 45f
Cw_vcm vcm vss 40f         ; common-mode route to the op-amp's refresh switches
Cw_vbp vbp vss 20f
Cw_cmfb cmfb vss 10f
Cw_clk clk vss 20f
Cw_phi1 phi1 vss 60f       ; equal routes to both halves
Cw_phi1b phi1b vss 60f
Cw_phi1e phi1e vss 60f
Cw_phi1eb phi1eb vss 60f
Cw_phi2 phi2 vss 60f
Cw_phi2b phi2b vss 60f
.ends daetrackhold_diff_core
