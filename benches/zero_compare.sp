Nulling element: Rz*gm6 and the zero at one corner

* Op-amp in unity gain on its bias block, output at common mode
Xbias vbp vdd 0 bias
Xamp vcm out out vbp vdd 0 opamp
XCL out 0 cap_cmim w=25.8u l=25.8u
Vdd vdd 0 {vdd}
Vcm vcm 0 1.65

* Test current into the nulling element
* Read Rz from the drop that a small-signal current makes across it. Cc is open at 1 kHz, so the whole
* current flows through the element into n1, whether it is the triode transistor or a resistor.
Iz 0 xamp.zc DC 0 AC 1

* One unit of Cc, to read its value at the corner
XCUNIT unit 0 cap_cmim w=20.4u l=20.4u
Vunit unit 0 DC 0 AC 1

.control
op
let vout_op = v(out)
let target = v(vcm)
echo "operating point mid: vout $&vout_op target $&target"

* Read Rz and one Cc unit at 1 kHz
ac lin 1 1k 1k
let rz = real(v(xamp.zc) - v(xamp.n1))
let cc = 6 * abs(imag(i(vunit))) / (2 * pi * real(frequency))
let gm6 = @n.xamp.xm6.nsg13_hv_nmos[gm]
let rz_gm6 = rz * gm6
let zero_mhz = 1e-6 / (2 * pi * cc * (rz - 1 / gm6))
let rz_ohm = rz
let gm6_ms = gm6 * 1e3
let cc_pf = cc * 1e12
print rz_ohm gm6_ms cc_pf rz_gm6 zero_mhz
.endc
.end
