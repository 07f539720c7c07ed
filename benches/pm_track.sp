Track-phase loop gain
.param vcm_level=1.65

* Device under test with the op-amp output on its own pin
.include ip/daetrackhold.spice
Xdut vin vcm clk vout amp vdd 0 daetrackhold_core
XCL vout 0 cap_cmim w=25.8u l=25.8u

* Supply, common mode, clock and input
Vdd vdd 0 {vdd}
Vcm cm_source 0 {vcm_level}
Rcm cm_source vcm 50
Vclk clk_source 0 PULSE(0 {vdd} 50n 200p 200p 49.8n 100n)
Rclk clk_source clk 50
Vin in_source 0 DC {vcm_level} AC 0
Rin in_source vin 50

* Start x at common mode
* The clock starts in hold, where x floats behind Cs, so the operating point holds it where track leaves it.
.ic v(xdut.x)=1.65

* Break at the op-amp output
Vbreak vout amp DC 0 AC 1
Iinject 0 vout DC 0 AC 0

* Hold the boosted gate at its track level
* The source starts at 0 V, the discharged level of the hold phase, so the transient below runs undisturbed.
Lgate xdut.xinput_boost gate_fix 1e6
Vgate gate_fix 0 0

.control
* Find the boosted gate level in track
tran 0.1n 380n 0 1n
meas tran boost_level find v(xdut.xinput_boost) at=375n

* Hold the clock in track
let supply = @vdd[dc]
alter vgate dc = $&boost_level
alter @vclk[pulse] = [ $&supply $&supply 0 200p 200p 49.8n 100n ]

* Operating point
op
let vout_op = v(vout)
let target = v(vcm)
let ms_vgs = v(xdut.xinput_boost) - v(vin)
echo "operating point 0: vout $&vout_op target $&target ms_vgs $&ms_vgs"

* Voltage injection
ac dec 40 1k 10G
wrdata pm_voltage.txt v(amp) v(vout)

* Current injection
alter @vbreak[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1k 10G
wrdata pm_current.txt i(vbreak)
.endc
.end
