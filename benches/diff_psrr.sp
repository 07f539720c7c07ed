Differential supply rejection: sine ripple on vdd
.param fs_period=100n level=0.8
.param ripple_cycles=7 ripple_amplitude=20m
.param fripple={ripple_cycles/64/fs_period}

* Device under test
.include ip/daetrackhold_diff.spice
Xdut vinp vinn vcm clk voutp voutn vdd 0 daetrackhold_diff
XCLP voutp 0 cap_cmim w=25.8u l=25.8u
XCLN voutn 0 cap_cmim w=25.8u l=25.8u

* Rippled supply, common mode and clock
* The ripple has a whole number of cycles in the 64-sample record, so it falls in one bin.
Vdd vdd 0 SIN({vdd} {ripple_amplitude} {fripple})
Vcm cm_source 0 1.65
Rcm cm_source vcm 50
Vclk clk_source 0 PULSE(0 {vdd} 50n 200p 200p 49.8n {fs_period})
Rclk clk_source clk 50

* Constant differential input
Vinp inp_source 0 {1.65 + level / 2}
Rinp inp_source vinp 50
Vinn inn_source 0 {1.65 - level / 2}
Rinn inn_source vinn 50

* Start both x nodes at common mode
* The clock starts in hold, where x floats behind Cs, so the operating point holds it where track leaves it.
.ic v(xdut.xcore.xp)=1.65 v(xdut.xcore.xn)=1.65

* Start the control node at the refresh's steady state
* The resistor sets it at the operating point, and its time constant of milliseconds leaves the transient to the refresh.
Bcmfb cmfb_target 0 V = v(xdut.xcore.xamp_vbpf) + (v(voutp) + v(voutn)) / 2 - v(vcm)
Rcmfb cmfb_target xdut.cmfb 1e9 noisy=0

* Transient at the offset bench's largest step, since the input is constant
* The ripple keeps every node moving, so truncation error sets the step all through the record. Twice the
* default truncation tolerance saves about a fifth of the time and moves the rejection by at most 0.5 dB.
.param max_step=1n
.options trtol=14
.tran 0.1n 6.6u 0 {max_step}

.control
save v(voutp) v(voutn) v(vdd)
run
wrdata diff_psrr.txt v(voutp) v(voutn)
wrdata supply.txt v(vdd)
.endc
.end
