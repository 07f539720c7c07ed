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

* Input common mode and span
* The span shrinks where the input common mode would take an input outside 0.85 to 2.45 V.
.param input_cm=1.65
.param span={min(1.6, 2 * min(input_cm - 0.85, 2.45 - input_cm))}
.param step1={span / 7} step3={3 * span / 7} step5={5 * span / 7}

* Input levels in antiphase, each changed 20 ns into the hold before it is tracked
Vinp inp_source 0 PWL(0 {input_cm} 220n {input_cm} 220.2n {input_cm - span / 2}
+ 320n {input_cm - span / 2} 320.2n {input_cm + span / 2}
+ 420n {input_cm + span / 2} 420.2n {input_cm - step3 / 2} 520n {input_cm - step3 / 2} 520.2n {input_cm + step3 / 2}
+ 620n {input_cm + step3 / 2} 620.2n {input_cm - step5 / 2} 720n {input_cm - step5 / 2} 720.2n {input_cm + step5 / 2}
+ 820n {input_cm + step5 / 2} 820.2n {input_cm - step1 / 2} 920n {input_cm - step1 / 2} 920.2n {input_cm + step1 / 2})
Rinp inp_source vinp 50
Vinn inn_source 0 PWL(0 {input_cm} 220n {input_cm} 220.2n {input_cm + span / 2}
+ 320n {input_cm + span / 2} 320.2n {input_cm - span / 2}
+ 420n {input_cm - span / 2} 420.2n {input_cm + step3 / 2} 520n {input_cm + step3 / 2} 520.2n {input_cm - step3 / 2}
+ 620n {input_cm - step3 / 2} 620.2n {input_cm + step5 / 2} 720n {input_cm + step5 / 2} 720.2n {input_cm - step5 / 2}
+ 820n {input_cm - step5 / 2} 820.2n {input_cm + step1 / 2} 920n {input_cm + step1 / 2} 920.2n {input_cm - step1 / 2})
Rinn inn_source vinn 50

* Start both x nodes at common mode
* The clock starts in hold, where x floats behind Cs, so the operating point holds it where track leaves it.
.ic v(xdut.xcore.xp)=1.65 v(xdut.xcore.xn)=1.65

* Start the control node at the refresh's steady state
* The resistor sets it at the operating point, and its time constant of milliseconds leaves the transient to the refresh.
Bcmfb cmfb_target 0 V = v(xdut.xcore.xamp_vbpf) + (v(voutp) + v(voutn)) / 2 - v(vcm)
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
