Settling: 0.8 V hold steps
.param fs_period=250n

* Device under test
.include ip/daetrackhold.spice
Xdut vin vcm clk vout vdd 0 daetrackhold

* Load, 1 pF
* Sides of 36.46 um make it 2 pF at tt (--at load_side=36.46u).
.param load_side=25.8u
XCL vout 0 cap_cmim w={load_side} l={load_side}

* Supply, common mode and clock
Vdd vdd 0 {vdd}
Vcm cm_source 0 1.65
Rcm cm_source vcm 50
Vclk clk_source 0 PULSE(0 {vdd} 50n 200p 200p 49.8n {fs_period})
Rclk clk_source clk 50

* Hold steps to full scale and to zero scale, each tracked from common mode
* The input moves only at the start of a track phase, so no step couples into a hold being measured.
Vin in_source 0 PWL(0 1.65 301n 1.65 301.2n 2.45 551n 2.45 551.2n 0.85)
Rin in_source vin 50

* Start x at common mode
* The clock starts in hold, where x floats behind Cs, so the operating point holds it where track leaves it.
.ic v(xdut.xcore.x)=1.65

* Transient at the largest step that leaves the figures unchanged
.param max_step=0.25n
.tran 0.05n 800n 0 {max_step}

.control
save v(vout) v(vin)
run
wrdata settling.txt v(vout) v(vin)
.endc
.end
