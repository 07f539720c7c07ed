Differential noise: track and hold
.param vcm_level=1.65

* Device under test
.include ip/daetrackhold_diff.spice
Xdut vinp vinn vcm clk voutp voutn vdd 0 daetrackhold_diff
XCLP voutp 0 cap_cmim w=25.8u l=25.8u
XCLN voutn 0 cap_cmim w=25.8u l=25.8u

* Supply, common mode, clock and inputs
Vdd vdd 0 {vdd}
Vcm cm_source 0 {vcm_level}
Rcm cm_source vcm 50
Vclk clk_source 0 PULSE(0 {vdd} 50n 200p 200p 49.8n 100n)
Rclk clk_source clk 50
Vinp inp_source 0 DC {vcm_level} AC 1
Rinp inp_source vinp 50
Vinn inn_source 0 DC {vcm_level} AC 0
Rinn inn_source vinn 50

* Start the clock generator's gates in their hold state
* A held keeper pair can settle midway in a hard operating point and flip at the first step.
.ic v(xdut.xcore.xclock_start1_n)={vdd} v(xdut.xcore.xclock_start1_p)=0
+ v(xdut.xcore.xclock_start2_n)=0 v(xdut.xcore.xclock_start2_p)={vdd}

* Hold each x at vcm plus its half of the output difference for the operating points
* This closes the hold-phase DC loop. Tying each x to its own output would also close a
* common-mode loop through the input pair, in which the solver found a second operating point
* with the pair cut off and both outputs near vdd while part of each second-stage source was
* fixed. Every fixture here is noiseless and open at every frequency that carries noise.
Bxp xfixp 0 V = v(vcm) + (v(voutp) - v(voutn)) / 2
Bxn xfixn 0 V = v(vcm) - (v(voutp) - v(voutn)) / 2
Lxp xdut.xcore.xp xfixp 1e3
Lxn xdut.xcore.xn xfixn 1e3

* Hold both boosted gates at their track level, discharged at first
* The boosted node floats in track, so 1 Gohm sets it at the operating point and leaves the transient undisturbed.
Rgatep xdut.xcore.xinputp_boost gatep_fix 1e9 noisy=0
Vgatep gatep_fix 0 0
Rgaten xdut.xcore.xinputn_boost gaten_fix 1e9 noisy=0
Vgaten gaten_fix 0 0

* Tie the control node to the refresh's steady state
* It has no DC path while the clock is held, so the operating point would put it at a rail.
* Vtrim moves the tie onto the common mode of the clocked run. The 1 Tohm shunt that the
* simulator options put on every node pulls the tied nodes and moves the held common mode by
* up to about 12 mV. The post refuses a trim above 20 mV.
Bcmfb cmfb_ideal 0 V = v(xdut.xcore.xamp_vbpf) + (v(voutp) + v(voutn)) / 2 - v(vcm)
Vtrim cmfb_target cmfb_ideal 0
Rcmfb cmfb_target xdut.cmfb 1e9 noisy=0

* Read the voltage across both sampling capacitors, (topp - xp) - (topn - xn)
Etrackp trackp 0 xdut.xcore.topp xdut.xcore.xp 1
Etrack track trackp xdut.xcore.xn xdut.xcore.topn 1

.control
* Find the boosted gate levels and the output common mode in both phases
tran 1n 380n 0 1n
meas tran boost_p find v(xdut.xcore.xinputp_boost) at=375n
meas tran boost_n find v(xdut.xcore.xinputn_boost) at=375n
meas tran hold_p find v(voutp) at=248n
meas tran hold_n find v(voutn) at=248n
meas tran track_p find v(voutp) at=375n
meas tran track_n find v(voutn) at=375n
let hold_cm = (hold_p + hold_n) / 2
let track_cm = (track_p + track_n) / 2
let supply = @vdd[dc]
set boost_p = "$&boost_p"
set boost_n = "$&boost_n"
set hold_cm = "$&hold_cm"
set track_cm = "$&track_cm"
set supply = "$&supply"

* Hold phase: noise across the outputs
alter @vclk[pulse] = [ 0 0 0 200p 200p 49.8n 100n ]
* Trim the tie onto the clocked common mode
op
let trim = (v(voutp) + v(voutn)) / 2 - $hold_cm
set trim = "$&trim"
alter vtrim dc = $trim
op
let vout_op = v(voutp) - v(voutn)
let cm_op = (v(voutp) + v(voutn)) / 2
echo "operating point hold: vout $&vout_op target 0"
echo "operating point hold_cm: vout $&cm_op target $hold_cm trim $trim"
noise v(voutp, voutn) vinp dec 20 1 100G 1
setplot previous
write noise_hold.raw

* Track phase: noise across both sampling capacitors
alter vgatep dc = $boost_p
alter vgaten dc = $boost_n
alter @vclk[pulse] = [ $supply $supply 0 200p 200p 49.8n 100n ]
alter vtrim dc = 0
* Trim the tie onto the clocked common mode
op
let trim = (v(voutp) + v(voutn)) / 2 - $track_cm
set trim = "$&trim"
alter vtrim dc = $trim
op
let vout_op = v(voutp) - v(voutn)
let cm_op = (v(voutp) + v(voutn)) / 2
let ms_vgs = v(xdut.xcore.xinputp_boost) - v(vinp)
echo "operating point track: vout $&vout_op target 0 ms_vgs $&ms_vgs"
echo "operating point track_cm: vout $&cm_op target $track_cm trim $trim"
noise v(track) vinp dec 20 1 100G 1
setplot previous
write noise_track.raw
.endc
.end
