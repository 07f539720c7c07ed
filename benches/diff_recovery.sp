Differential recovery: start with both outputs at vdd
.param fs_period=100n level=0.8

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

* Constant differential input
Vinp inp_source 0 {1.65 + level / 2}
Rinp inp_source vinp 50
Vinn inn_source 0 {1.65 - level / 2}
Rinn inn_source vinn 50

* Start in the state with the input pair cut off
* Both outputs, both x nodes, the control node and the tail start at vdd and the first stage at
* its clamp, as after a slow supply ramp or an input common mode far from vcm. No fixture holds
* any node, so the circuit must find its way back alone.
.ic v(voutp)={vdd} v(voutn)={vdd} v(xdut.xcore.xp)={vdd} v(xdut.xcore.xn)={vdd} v(xdut.cmfb)={vdd}
+ v(xdut.xcore.xamp_tail)={vdd} v(xdut.xcore.xamp_n1p)=0.6 v(xdut.xcore.xamp_n1n)=0.6 v(xdut.cmmid)=0.6

* Transient at the function bench's largest step
.param max_step=0.25n
.tran 0.1n 1.06u 0 {max_step}

.control
save v(voutp) v(voutn) v(vinp) v(vinn) v(vcm)
run
wrdata diff_recovery.txt v(voutp) v(voutn) v(vinp) v(vinn) v(vcm)
.endc
.end
