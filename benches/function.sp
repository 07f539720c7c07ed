Function: eight held levels
.param fs_period=100n

* Device under test
.include ip/daetrackhold.spice
Xdut vin vcm clk vout vdd 0 daetrackhold
XCL vout 0 cap_cmim w=25.8u l=25.8u

* Supply, common mode and clock
Vdd vdd 0 {vdd}
Vcm cm_source 0 1.65
Rcm cm_source vcm 50
Vclk clk_source 0 PULSE(0 {vdd} 50n 200p 200p 49.8n {fs_period})
Rclk clk_source clk 50

* Input levels, each changed 20 ns into the hold before it is tracked
Vin in_source 0 PWL(0 1.65 220n 1.65 220.2n 0.85 320n 0.85 320.2n 2.45
+ 420n 2.45 420.2n 1.3071 520n 1.3071 520.2n 1.9929 620n 1.9929 620.2n 1.0786
+ 720n 1.0786 720.2n 2.2214 820n 2.2214 820.2n 1.5357 920n 1.5357 920.2n 1.7643)
Rin in_source vin 50

* Start x at common mode
* The clock starts in hold, where x floats behind Cs, so the operating point holds it where track leaves it.
.ic v(xdut.xcore.x)=1.65

* Transient at the largest step that leaves the figures unchanged
.param max_step=0.25n
.tran 0.1n 1.06u 0 {max_step}

.control
run
wrdata function.txt v(vout) v(vin)

* Keep every node for the device stress
write function.raw
.endc
.end
