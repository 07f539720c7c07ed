Power: average supply power at 10 MS/s
.param fs_period=100n fin={31/64/fs_period}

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

* Full-scale input
Vin in_source 0 SIN(1.65 0.8 {fin} 0 0 17)
Rin in_source vin 50

* Start x at common mode
* The clock starts in hold, where x floats behind Cs, so the operating point holds it where track leaves it.
.ic v(xdut.xcore.x)=1.65

* Transient at the largest step that leaves the figures unchanged
.param max_step=1n
.tran 0.1n 1.25u 0 {max_step}

.control
save v(vdd) i(vdd)
run

* Average over ten periods after two of start-up
let supply_power = -v(vdd) * i(vdd)
meas tran average_power avg supply_power from=250n to=1.25u
let power_mw = average_power * 1000
print power_mw
.endc
.end
