Supply rejection paths: ripple on one group of blocks
.param fs_period=100n fin={31/64/fs_period}
.param ripple_cycles=7 ripple_amplitude=20m
.param fripple={ripple_cycles/64/fs_period}
.param ripple_amp=0 ripple_bias=0 ripple_input=0 ripple_clock=0 ripple_switches=0

* Blocks of the core, each group on its own supply
.include ip/daetrackhold.spice
Xclock clk phi1 phi1b phi1e phi1eb phi2 phi2b vdd_clock 0 clock_gen
Xinput vin top phi1 phi1b vdd_input 0 bootstrap_switch
Xsample top x vout phi1e phi1eb phi2 phi2b vdd_switches 0 sampling_switches
Xamp vcm x vout vbp vdd_amp 0 opamp
Xbias vbp vdd_bias 0 bias
XCL vout 0 cap_cmim w=25.8u l=25.8u

* Supplies, rippled where a group's share is 1
* The reference ripple feeds nothing, so the post reads the same ripple whichever group carries it.
Vref ripple 0 SIN({vdd} {ripple_amplitude} {fripple})
Rref ripple 0 1k
Vamp vdd_amp 0 SIN({vdd} {ripple_amplitude*ripple_amp} {fripple})
Vbias vdd_bias 0 SIN({vdd} {ripple_amplitude*ripple_bias} {fripple})
Vinput vdd_input 0 SIN({vdd} {ripple_amplitude*ripple_input} {fripple})
Vclock vdd_clock 0 SIN({vdd} {ripple_amplitude*ripple_clock} {fripple})
Vswitches vdd_switches 0 SIN({vdd} {ripple_amplitude*ripple_switches} {fripple})

* Common mode and clock
Vcm cm_source 0 1.65
Rcm cm_source vcm 50
Vclk clk_source 0 PULSE(0 {vdd} 50n 200p 200p 49.8n {fs_period})
Rclk clk_source clk 50

* Full-scale input
Vin in_source 0 SIN(1.65 0.8 {fin} 0 0 17)
Rin in_source vin 50

* Start x at common mode
.ic v(x)=1.65

.control
save v(vout) v(vin) v(ripple)
tran 0.1n 6.6u
wrdata psrr.txt v(vout) v(vin)
wrdata supply.txt v(ripple)
.endc
.end
