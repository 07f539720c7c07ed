Model fit: tracking error at 4.84 MHz
.param fs_period=100n fin={31/64/fs_period}

* Device under test
.include ip/daetrackhold.spice
Xdut vin vcm clk vout vdd 0 daetrackhold
XCL vout 0 cap_cmim w=25.8u l=25.8u

* Supply, common mode and clock
* One hold charges the bootstrap capacitor, then clk stays high and the switch tracks for good.
Vdd vdd 0 {vdd}
Vcm cm_source 0 1.65
Rcm cm_source vcm 50
Vclk clk_source 0 PULSE(0 {vdd} 50n 200p 200p 10u 20u)
Rclk clk_source clk 50

* Full-scale input
Vin in_source 0 SIN(1.65 0.8 {fin} 0 0 17)
Rin in_source vin 50

* Tighter tolerances than ngspice's defaults, as in the held-level run
.options method=gear reltol=1e-4

* Start x at common mode
.ic v(xdut.xcore.x)=1.65

.control
save v(in_source) v(xdut.xcore.top) v(xdut.xcore.x)

* Take steps of 0.1 ns at most
tran 0.05n 720n 200n 0.1n
wrdata tracking.txt v(in_source) v(xdut.xcore.top) v(xdut.xcore.x)
.endc
.end
