Differential settling: 1.6 V hold steps
.param fs_period=250n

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

* Hold steps to the top and to the bottom of the span, each from zero in track
* The inputs move only at the start of a track phase, so no step couples into a hold being measured.
Vinp inp_source 0 PWL(0 {input_cm} 301n {input_cm} 301.2n {input_cm + span / 2}
+ 551n {input_cm + span / 2} 551.2n {input_cm - span / 2})
Rinp inp_source vinp 50
Vinn inn_source 0 PWL(0 {input_cm} 301n {input_cm} 301.2n {input_cm - span / 2}
+ 551n {input_cm - span / 2} 551.2n {input_cm + span / 2})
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
.tran 0.05n 800n 0 {max_step}

.control
save v(voutp) v(voutn)
run
wrdata diff_settling.txt v(voutp) v(voutn)
.endc
.end
