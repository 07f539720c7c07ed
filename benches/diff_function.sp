Differential function: eight held levels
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

* Input levels in antiphase, each changed 20 ns into the hold before it is tracked
Vinp inp_source 0 PWL(0 1.65 220n 1.65 220.2n 0.85 320n 0.85 320.2n 2.45
+ 420n 2.45 420.2n 1.3071 520n 1.3071 520.2n 1.9929 620n 1.9929 620.2n 1.0786
+ 720n 1.0786 720.2n 2.2214 820n 2.2214 820.2n 1.5357 920n 1.5357 920.2n 1.7643)
Rinp inp_source vinp 50
Vinn inn_source 0 PWL(0 1.65 220n 1.65 220.2n 2.45 320n 2.45 320.2n 0.85
+ 420n 0.85 420.2n 1.9929 520n 1.9929 520.2n 1.3071 620n 1.3071 620.2n 2.2214
+ 720n 2.2214 720.2n 1.0786 820n 1.0786 820.2n 1.7643 920n 1.7643 920.2n 1.5357)
Rinn inn_source vinn 50

* Start both x nodes at common mode
* The clock starts in hold, where x floats behind Cs, so the operating point holds it where track leaves it.
.ic v(xdut.xcore.xp)=1.65 v(xdut.xcore.xn)=1.65

* Start the control node at the refresh's steady state
* The resistor sets it at the operating point, and its time constant of milliseconds leaves the transient to the refresh.
Bcmfb cmfb_target 0 V = v(xdut.xcore.xamp.vbpf) + (v(voutp) + v(voutn)) / 2 - v(vcm)
Rcmfb cmfb_target xdut.cmfb 1e9 noisy=0

* Transient at the largest step that leaves the figures unchanged
.param max_step=0.25n
.tran 0.1n 1.06u 0 {max_step}

.control
run
wrdata diff_function.txt v(voutp) v(voutn) v(vinp) v(vinn) v(vcm)

* Keep every node for the device stress
write diff_function.raw
.endc
.end
