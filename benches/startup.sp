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
* the ramp at zero length the run starts at full supply with both PMOS gate lines at vdd.
.ic v(xdut.xcore.vbp)={ramp_start} v(xdut.xcore.xamp.vbpf)={ramp_start} v(xdut.xcore.xbias.vbn)=0
+ v(xdut.xcore.x)={ramp_start / 2}

.tran 2n {ramp_end + 10u}

.control
save @n.xdut.xcore.xbias.xmref.nsg13_hv_pmos[ids] @n.xdut.xcore.xbias.xmst.nsg13_hv_pmos[ids]
run
let reference = abs(@n.xdut.xcore.xbias.xmref.nsg13_hv_pmos[ids])
let injection = abs(@n.xdut.xcore.xbias.xmst.nsg13_hv_pmos[ids])
wrdata startup.txt reference injection
.endc
.end
