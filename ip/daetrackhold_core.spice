* Track-and-hold core
* Blocks, with the op-amp output on its own pin
.subckt daetrackhold_core vin vcm clk vout amp vdd vss
Xclock clk phi1 phi1b phi1e phi1eb phi2 phi2b vdd vss clock_gen
Xinput vin top phi1 phi1b vdd vss bootstrap_switch
Xsample top x vout phi1e phi1eb phi2 phi2b vdd vss sampling_switches
Xamp vcm x amp vbp vdd vss opamp
Xbias vbp vdd vss bias

.ends daetrackhold_core
