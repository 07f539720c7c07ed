Differential offset: held zero input
.param fs_period=100n

* Device under test
.include ip/daetrackhold_diff.spice
Xdut vinp vinn vcm clk voutp voutn vdd 0 daetrackhold_diff
XCLP voutp 0 cap_cmim w=25.8u l=25.8u
XCLN voutn 0 cap_cmim w=25.8u l=25.8u

* Supply, common mode and clock
Vdd vdd 0 {vdd}
Vcm cm_source 0 1.65
Rcm cm_source vcm 50
Vclk clk_source 0 PULSE(0 {vdd} 50n 200p 200p 49.8n {fs_period})
Rclk clk_source clk 50

* Both inputs at common mode
Vinp inp_source 0 1.65
Rinp inp_source vinp 50
Vinn inn_source 0 1.65
Rinn inn_source vinn 50

* Start both x nodes at common mode
* The clock starts in hold, where x floats behind Cs, so the operating point holds it where track leaves it.
.ic v(xdut.xcore.xp)=1.65 v(xdut.xcore.xn)=1.65

* Start the control node at the refresh's steady state
* The resistor sets it at the operating point, and its time constant of milliseconds leaves the transient to the refresh.
Bcmfb cmfb_target 0 V = v(xdut.xcore.xamp_vbpf) + (v(voutp) + v(voutn)) / 2 - v(vcm)
Rcmfb cmfb_target xdut.cmfb 1e9 noisy=0

* Transient to the end of the third hold, at the single-ended offset bench's largest step
* The first hold is still settling from the start, and the next two are read.
.param max_step=1n
.tran 0.1n 360n 0 {max_step}

.control
save v(voutp) v(voutn) v(vinp) v(vinn)
run
wrdata diff_offset.txt v(voutp) v(voutn) v(vinp) v(vinn)
.endc
.end
