Supply rejection: sine ripple on vdd under the sfdr record
.param fs_period=100n fin={31/64/fs_period}
.param ripple_cycles=7 ripple_amplitude=20m
.param fripple={ripple_cycles/64/fs_period}

* Device under test
.include ip/daetrackhold.spice
Xdut vin vcm clk vout vdd 0 daetrackhold
XCL vout 0 cap_cmim w=25.8u l=25.8u

* Rippled supply, common mode and clock
* The ripple has a whole number of cycles in the 64-sample record, so it falls in one bin.
Vdd vdd 0 SIN({vdd} {ripple_amplitude} {fripple})
Vcm cm_source 0 1.65
Rcm cm_source vcm 50
Vclk clk_source 0 PULSE(0 {vdd} 50n 200p 200p 49.8n {fs_period})
Rclk clk_source clk 50

* Full-scale input
Vin in_source 0 SIN(1.65 0.8 {fin} 0 0 17)
Rin in_source vin 50

* Start x at common mode
* The clock starts in hold, where x floats behind Cs, so the operating point holds it where track leaves it.
.ic v(xdut.xcore.x)=1.65

* Transient at the sfdr record's largest step
.param max_step=0.25n
.tran 0.1n 6.6u 0 {max_step}

.control
save v(vout) v(vin) v(vdd)
run
wrdata psrr.txt v(vout) v(vin)
wrdata supply.txt v(vdd)
.endc
.end
