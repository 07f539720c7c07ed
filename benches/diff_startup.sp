Differential start-up: bias from a supply ramp
.param tramp=1u
.param ramp_start={tramp > 0 ? 0 : vdd} ramp_end={max(tramp, 1p)}

* Device under test with the clock held
.include ip/daetrackhold_diff.spice
Xdut vinp vinn vcm clk voutp voutn vdd 0 daetrackhold_diff
XCLP voutp 0 cap_cmim w=25.8u l=25.8u
XCLN voutn 0 cap_cmim w=25.8u l=25.8u

* Supply ramp, common mode, clock and inputs
Vdd vdd 0 PWL(0 {ramp_start} {ramp_end} {vdd})
Vcm cm_source 0 1.65
Rcm cm_source vcm 50
Vclk clk_source 0 0
Rclk clk_source clk 50
Vinp inp_source 0 1.65
Rinp inp_source vinp 50
Vinn inn_source 0 1.65
Rinn inn_source vinn 50

* Start every run from the zero-current state
* With the ramp at zero length the run starts at full supply, so the bias lines must be held
* at the rail for the operating point alone.
.ic v(xdut.xcore.vbp)={ramp_start} v(xdut.xcore.xamp_vbpf)={ramp_start} v(xdut.xcore.xbias_vbn)=0
+ v(xdut.xcore.xbias_sense)=0 v(xdut.xcore.xp)={ramp_start / 2} v(xdut.xcore.xn)={ramp_start / 2}
+ v(voutp)={ramp_start / 2} v(voutn)={ramp_start / 2}

* Tie the control node to the refresh's steady state
* It has no DC path while the clock is held, so the operating point would put it at a rail.
Bcmfb cmfb_target 0 V = v(xdut.xcore.xamp_vbpf) + (v(voutp) + v(voutn)) / 2 - v(vcm)
Rcmfb cmfb_target xdut.cmfb 1e9 noisy=0

* Copies of the reference and start-up devices, read through their drains
* Their gates and drains follow the bias block's nodes, so they carry the same currents as XMREF
* and XMST without loading the block, and work on its extracted netlist.
Eref_gate ref_gate 0 xdut.xcore.vbp 0 1
Vref_sense ref_gate ref_drain 0
XREF ref_drain ref_gate vdd vdd sg13_hv_pmos w=20u l=1u ng=2
Einj_gate inj_gate 0 xdut.xcore.xbias_sense 0 1
Einj_drain inj_node 0 xdut.xcore.xbias_vbn 0 1
Vinj_sense inj_node inj_drain 0
XINJ inj_drain inj_gate vdd vdd sg13_hv_pmos w=2u l=1u

* Transient at the single-ended start-up bench's largest step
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
