Sampling switches: bottom-plate switch resistance at common mode

* Device under test
Xdut top x out phi1e phi1eb phi2 phi2b vdd 0 sampling_switches

* Supply and phases, held at the end of track: bottom-plate switch on, feedback switch off
Vdd vdd 0 {vdd}
Vphi1e phi1e_source 0 {vdd}
Rphi1e phi1e_source phi1e 50
Vphi1eb phi1eb_source 0 0
Rphi1eb phi1eb_source phi1eb 50
Vphi2 phi2_source 0 0
Rphi2 phi2_source phi2 50
Vphi2b phi2b_source 0 {vdd}
Rphi2b phi2b_source phi2b 50

* Input switch side of the top plate, and the op-amp output at common mode with the SAR load
Vtop top_source 0 1.65
Rtop top_source top 50
Vout out_source 0 1.65
Rout out_source out 50
XCL out 0 cap_cmim w=25.8u l=25.8u

* Test current into x
Itest 0 x 0

.control
* Sweep the test current over both signs
let itest = 10e-6
dc Itest -10u 10u 20u
let drop = v(x) - v(out)
let ron_ohm = (drop[1] - drop[0]) / (2 * itest)
print drop
print ron_ohm
.endc
.end
