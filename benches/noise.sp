Noise: track and hold
.param vcm_level=1.65

* Device under test
.include ip/daetrackhold.spice
Xdut vin vcm clk vout vdd 0 daetrackhold
XCL vout 0 cap_cmim w=25.8u l=25.8u

* Supply, common mode, clock and input
Vdd vdd 0 {vdd}
Vcm cm_source 0 {vcm_level}
Rcm cm_source vcm 50
Vclk clk_source 0 PULSE(0 {vdd} 50n 200p 200p 49.8n 100n)
Rclk clk_source clk 50
Vin in_source 0 DC {vcm_level} AC 1
Rin in_source vin 50

* Close the hold-phase DC loop from x to vout at common mode
* Both fixtures are noiseless and open at every frequency that carries noise.
Lfix xdut.xcore.x vout 1e6

* Hold the boosted gate at its track level, discharged at first
Lgate xdut.xcore.xinput_boost gate_fix 1e6
Vgate gate_fix 0 0

.control
* Find the boosted gate level in track
tran 0.1n 380n 0 1n
meas tran boost_level find v(xdut.xcore.xinput_boost) at=375n
let supply = @vdd[dc]
set boost = "$&boost_level"
set supply = "$&supply"

* Hold phase: noise at the output
alter @vclk[pulse] = [ 0 0 0 200p 200p 49.8n 100n ]
op
let vout_op = v(vout)
let target = v(vcm)
echo "operating point hold: vout $&vout_op target $&target"
noise v(vout) vin dec 20 1 100G 1
setplot noise1
write noise_hold.raw
setplot noise2

* Track phase: noise across the sampling capacitor
alter vgate dc = $boost
alter @vclk[pulse] = [ $supply $supply 0 200p 200p 49.8n 100n ]
op
let vout_op = v(vout)
let target = v(vcm)
let ms_vgs = v(xdut.xcore.xinput_boost) - v(vin)
echo "operating point track: vout $&vout_op target $&target ms_vgs $&ms_vgs"
noise v(xdut.xcore.top, xdut.xcore.x) vin dec 20 1 100G 1
setplot noise3
write noise_track.raw
.endc
.end
