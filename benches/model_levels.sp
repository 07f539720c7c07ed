Model fit: nine held levels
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

* Levels 0.2 V apart, each changed 20 ns into the hold before it is tracked
Vin in_source 0 PWL(0 1.65 220n 1.65 220.2n 0.85 320n 0.85 320.2n 2.45
+ 420n 2.45 420.2n 1.25 520n 1.25 520.2n 2.05 620n 2.05 620.2n 1.65
+ 720n 1.65 720.2n 1.05 820n 1.05 820.2n 2.25 920n 2.25 920.2n 1.45
+ 1020n 1.45 1020.2n 1.85)
Rin in_source vin 50

* Tighter tolerances than ngspice's defaults, which scatter the held levels by 70 uV
.options method=gear reltol=1e-4

* Start x at common mode
* The clock starts in hold, where x floats behind Cs, so the operating point holds it where track leaves it.
.ic v(xdut.xcore.x)=1.65

.control
save v(vout) v(vin)

* Run at the function bench's largest step
tran 0.1n 1.16u 0 0.25n
wrdata levels.txt v(vout) v(vin)
.endc
.end
