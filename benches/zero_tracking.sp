Nulling transistor: Rz*gm6 and the zero

* Op-amp in unity gain on its bias block, output at common mode
Xbias vbp vdd 0 bias
Xamp vcm out out vbp vdd 0 opamp
XCL out 0 cap_cmim w=25.8u l=25.8u
Vdd vdd 0 {vdd}
Vcm vcm 0 1.65

* Read XMZ and XM6 at the operating point
* Device probes need the schematic, so this deck runs with --schematic only.
.control
op
let rz = 1 / @n.xamp.xmz.nsg13_hv_nmos[gds]
let gm6 = @n.xamp.xm6.nsg13_hv_nmos[gm]
let rz_gm6 = rz * gm6
let cc_nominal = 3.75e-12
let zero_mhz = 1e-6 / (2 * pi * cc_nominal * (rz - 1 / gm6))
print v(out) rz_gm6 zero_mhz
.endc
.end
