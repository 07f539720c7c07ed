Start-up: bias from a supply ramp
.param tramp=1u
.param ramp_start={tramp > 0 ? 0 : vdd} ramp_end={max(tramp, 1p)}

* Device under test with the clock held
.include ip/daetrackhold.spice
Xdut vin vcm clk vout vdd 0 daetrackhold
XCL vout 0 cap_cmim w=25.8u l=25.8u

* Supply ramp, common mode, clock and input
Vdd vdd 0 PWL(0 {ramp_start} {ramp_end} {vdd})
Vcm cm_source 0 1.65
Rcm cm_source vcm 50
Vclk clk_source 0 0
Rclk clk_source clk 50
Vin in_source 0 1.65
Rin in_source vin 50

* Start every run from the zero-current state
* The initial conditions hold the bias lines in that state for the operating point only, so with
* the ramp at zero length the run starts at full supply with both PMOS gate lines at vdd. The
* extracted netlist also needs the output, the start-up sense node and the op-amp's inner nodes
* set to that state, or the operating point fails or falls back to the running state.
.ic v(xdut.xcore.vbp)={ramp_start} v(xdut.xcore.xamp_vbpf)={ramp_start} v(xdut.xcore.xbias_vbn)=0
+ v(xdut.xcore.x)={ramp_start / 2} v(vout)={ramp_start / 2} v(xdut.xcore.xbias_sense)=0
+ v(xdut.xcore.xamp_tail)={ramp_start} v(xdut.xcore.xamp_mirror)=0 v(xdut.xcore.xamp_n1)=0
+ v(xdut.xcore.xamp_gatez)=0 v(xdut.xcore.xamp_replica)=0

* Copies of the reference and start-up devices, read through their drains
* Their gates and drains follow the block's nodes, so they carry the same currents as XMREF and
* XMST without loading the block, and work on an extracted netlist, where devices are renumbered.
Eref_gate ref_gate 0 xdut.xcore.vbp 0 1
Vref_sense ref_gate ref_drain 0
XREF ref_drain ref_gate vdd vdd sg13_hv_pmos w=20u l=1u ng=2
Einj_gate inj_gate 0 xdut.xcore.xbias_sense 0 1
Einj_drain inj_node 0 xdut.xcore.xbias_vbn 0 1
Vinj_sense inj_node inj_drain 0
XINJ inj_drain inj_gate vdd vdd sg13_hv_pmos w=2u l=1u

* Transient at the largest step that leaves the figures unchanged
.param max_step=50n
.tran 2n {ramp_end + 10u} 0 {max_step}

.control
save i(Vref_sense) i(Vinj_sense)
run
let reference = abs(i(Vref_sense))
let injection = abs(i(Vinj_sense))
wrdata startup.txt reference injection
.endc
.end
