* Track-and-hold top level

* Core with the op-amp output on its own pin
.subckt daetrackhold_core vin vcm clk vout amp vdd vss
Xclock clk phi1 phi1b phi1e phi1eb phi2 phi2b vdd vss clock_gen
Xinput vin top phi1 phi1b vdd vss bootstrap_switch
Xsample top x vout phi1e phi1eb phi2 phi2b vdd vss sampling_switches
Xamp vcm x amp vbp vdd vss opamp
Xbias vbp vdd vss bias

* Estimated wire loads
Cw_vin vin vss 40f        ; pad-side input route, 150 um on Metal3
Cw_top top vss 35f        ; Cs bottom plate to substrate plus two switch routes
Cw_x x vss 15f            ; short Metal2 route, kept small for the feedback factor
Cw_vout vout vss 45f      ; op-amp output to both TGs and the SAR port
Cw_vcm vcm vss 30f        ; common-mode route to the op-amp
Cw_vbp vbp vss 20f        ; bias line across the core
Cw_clk clk vss 20f
Cw_phi1 phi1 vss 25f
Cw_phi1b phi1b vss 25f
Cw_phi1e phi1e vss 25f
Cw_phi1eb phi1eb vss 25f
Cw_phi2 phi2 vss 25f
Cw_phi2b phi2b vss 25f
.ends daetrackhold_core

* Track-and-hold
.subckt daetrackhold vin vcm clk vout vdd vss
Xcore vin vcm clk vout vout vdd vss daetrackhold_core
.ends daetrackhold
