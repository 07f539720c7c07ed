Overrange: input beyond the span and back
.param fs_period=100n high={vdd - 0.3}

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

* Input levels at 0.2 V and vdd - 0.3 V, each followed by an in-span level
* Each level is changed 20 ns into the hold before it is tracked, as in the function bench.
Vin in_source 0 PWL(0 1.65 220n 1.65 220.2n 0.2 320n 0.2 320.2n {high} 420n {high}
+ 420.2n 0.85 520n 0.85 520.2n {high} 620n {high} 620.2n 0.2 720n 0.2 720.2n 2.45
+ 820n 2.45 820.2n 0.2 920n 0.2 920.2n 1.65 1020n 1.65 1020.2n {high} 1120n {high}
+ 1120.2n 1.65 1220n 1.65 1220.2n 0.2 1320n 0.2 1320.2n 0.85 1420n 0.85 1420.2n {high}
+ 1520n {high} 1520.2n 2.45)
Rin in_source vin 50

* Start x at common mode
* The clock starts in hold, where x floats behind Cs, so the operating point holds it where track leaves it.
.ic v(xdut.xcore.x)=1.65

.control
save v(vout) v(vin) v(vdd) v(xdut.xcore.top) v(xdut.xcore.x) v(xdut.xcore.xinput_cbbot) v(xdut.xcore.xinput_boost)
tran 0.1n 1.66u
write overrange.raw
.endc
.end
