Differential common-mode step: 0.1 V on both inputs
.param fs_period=100n level=1.4 step=0.1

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

* Input common mode up 0.1 V at 420 ns and back at 620 ns, down 0.1 V at 820 ns and back at 1020 ns
* Each step comes 20 ns into a hold. The differential level of 1.4 V keeps each input within
* 0.85 to 2.45 V at either end of the common-mode range.
.param high={1.65 + step} low={1.65 - step}
Vinp inp_source 0 PWL(0 {1.65 + level / 2} 420n {1.65 + level / 2} 420.2n {high + level / 2}
+ 620n {high + level / 2} 620.2n {1.65 + level / 2} 820n {1.65 + level / 2} 820.2n {low + level / 2}
+ 1020n {low + level / 2} 1020.2n {1.65 + level / 2})
Rinp inp_source vinp 50
Vinn inn_source 0 PWL(0 {1.65 - level / 2} 420n {1.65 - level / 2} 420.2n {high - level / 2}
+ 620n {high - level / 2} 620.2n {1.65 - level / 2} 820n {1.65 - level / 2} 820.2n {low - level / 2}
+ 1020n {low - level / 2} 1020.2n {1.65 - level / 2})
Rinn inn_source vinn 50

* Start both x nodes at common mode
* The clock starts in hold, where x floats behind Cs, so the operating point holds it where track leaves it.
.ic v(xdut.xcore.xp)=1.65 v(xdut.xcore.xn)=1.65

* Start the control node at the refresh's steady state
* The resistor sets it at the operating point, and its time constant of milliseconds leaves the transient to the refresh.
Bcmfb cmfb_target 0 V = v(xdut.xcore.xamp_vbpf) + (v(voutp) + v(voutn)) / 2 - v(vcm)
Rcmfb cmfb_target xdut.cmfb 1e9 noisy=0

* Transient at the single-ended settling bench's largest step
.param max_step=0.25n
.tran 0.1n 1160n 0 {max_step}

.control
save v(voutp) v(voutn) v(vcm)
run
wrdata diff_cm_step.txt v(voutp) v(voutn) v(vcm)
.endc
.end
