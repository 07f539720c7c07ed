Differential device stress: inputs at their 2.45 V limit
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

* Input common mode at each end of its range, each input in turn at its limit
* The levels change 20 ns into a hold: common mode 1.75 V from 220 ns, 1.55 V from 420 ns.
Vinp inp_source 0 PWL(0 1.65 220n 1.65 220.2n 2.45 320n 2.45 320.2n 1.05
+ 420n 1.05 420.2n 0.85 520n 0.85 520.2n 2.25)
Rinp inp_source vinp 50
Vinn inn_source 0 PWL(0 1.65 220n 1.65 220.2n 1.05 320n 1.05 320.2n 2.45
+ 420n 2.45 420.2n 2.25 520n 2.25 520.2n 0.85)
Rinn inn_source vinn 50

* Start both x nodes at common mode
* The clock starts in hold, where x floats behind Cs, so the operating point holds it where track leaves it.
.ic v(xdut.xcore.xp)=1.65 v(xdut.xcore.xn)=1.65

* Start the control node at the refresh's steady state
* The resistor sets it at the operating point, and its time constant of milliseconds leaves the transient to the refresh.
Bcmfb cmfb_target 0 V = v(xdut.xcore.xamp_vbpf) + (v(voutp) + v(voutn)) / 2 - v(vcm)
Rcmfb cmfb_target xdut.cmfb 1e9 noisy=0

* Transient at the function bench's largest step
.param max_step=0.25n
.tran 0.1n 660n 0 {max_step}

.control
run
write diff_stress.raw
.endc
.end
