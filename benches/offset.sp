Offset: held common mode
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

* Input at common mode
Vin in_source 0 1.65
Rin in_source vin 50

* Start x at common mode
* The clock starts in hold, where x floats behind Cs, so the operating point holds it where track leaves it.
.ic v(xdut.xcore.x)=1.65

* Transient to the end of the third hold, at the largest step that leaves the figures unchanged
* The first hold is still settling from the start, and the next two are read.
.param max_step=1n
.tran 0.1n 360n 0 {max_step}

.control
save v(vout) v(vin)
run
wrdata offset.txt v(vout) v(vin)
.endc
.end
