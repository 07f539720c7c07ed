Differential track-phase loop gains
.param vcm_level=1.65

* Device under test with the op-amp outputs and the control node on their own pins
.include ip/daetrackhold_diff.spice
Xdut vinp vinn vcm clk voutp voutn ampp ampn cmfb cmmid cmmid vdd 0 daetrackhold_diff_core
XCLP voutp 0 cap_cmim w=25.8u l=25.8u
XCLN voutn 0 cap_cmim w=25.8u l=25.8u

* Supply, common mode, clock and inputs
Vdd vdd 0 {vdd}
Vcm cm_source 0 {vcm_level}
Rcm cm_source vcm 50
Vclk clk_source 0 PULSE(0 {vdd} 50n 200p 200p 49.8n 100n)
Rclk clk_source clk 50
Vinp inp_source 0 DC {vcm_level} AC 0
Rinp inp_source vinp 50
Vinn inn_source 0 DC {vcm_level} AC 0
Rinn inn_source vinn 50

* Hold each x at vcm plus its half of the output difference for the operating point
* With each x joined to its output in track, the solver found a second clock-held operating
* point with the input pair cut off and both outputs near vdd while part of each second-stage
* source was fixed. The inductors are open wherever the margins are read.
Bxp xfixp 0 V = v(vcm) + (v(voutp) - v(voutn)) / 2
Bxn xfixn 0 V = v(vcm) - (v(voutp) - v(voutn)) / 2
Lxp xdut.xp xfixp 1e3
Lxn xdut.xn xfixn 1e3

* Start the clock generator's gates in their hold state
* A held keeper pair can settle midway in a hard operating point and flip at the first step.
.ic v(xdut.xclock_start1_n)={vdd} v(xdut.xclock_start1_p)=0
+ v(xdut.xclock_start2_n)=0 v(xdut.xclock_start2_p)={vdd}

* Breaks at both op-amp outputs
Vbreakp voutp ampp DC 0 AC 0
Vbreakn voutn ampn DC 0 AC 0
Iinjectp 0 voutp DC 0 AC 0
Iinjectn 0 voutn DC 0 AC 0

* Hold both boosted gates at their track level
* The boosted node floats in track, so 1 Gohm sets it at the operating point. The sources start at
* 0 V, the discharged level of the hold phase, and the resistors leave the transient undisturbed.
Rgatep xdut.xinputp_boost gatep_fix 1e9 noisy=0
Vgatep gatep_fix 0 0
Rgaten xdut.xinputn_boost gaten_fix 1e9 noisy=0
Vgaten gaten_fix 0 0

* Tie the control node to the refresh's steady state
* It has no DC path while the clock is held, so the operating point would put it at a rail.
* Vtrim moves the tie onto the common mode of the clocked run. The 1 Tohm shunt that the
* simulator options put on every node pulls the tied nodes and moves the held common mode by
* up to about 12 mV. The post refuses a trim above 20 mV.
Bcmfb cmfb_ideal 0 V = v(xdut.xamp_vbpf) + (v(voutp) + v(voutn)) / 2 - v(vcm)
Vtrim cmfb_target cmfb_ideal 0
Rcmfb cmfb_target cmfb 1e9 noisy=0

.control
* Find the boosted gate levels and the output common mode in track
tran 1n 380n 0 1n
meas tran boost_p find v(xdut.xinputp_boost) at=375n
meas tran boost_n find v(xdut.xinputn_boost) at=375n
meas tran cm_run find v(voutp) at=375n
meas tran cm_run_n find v(voutn) at=375n
let cm_target = (cm_run + cm_run_n) / 2
set cm_level = "$&cm_target"

* Hold the clock in track
let supply = @vdd[dc]
alter vgatep dc = $&boost_p
alter vgaten dc = $&boost_n
alter @vclk[pulse] = [ $&supply $&supply 0 200p 200p 49.8n 100n ]

* Trim the tie onto the clocked common mode
op
let trim = (v(voutp) + v(voutn)) / 2 - $cm_level
set trim = "$&trim"
alter vtrim dc = $trim

* Operating point
op
let vout_op = v(voutp) - v(voutn)
let cm_op = (v(voutp) + v(voutn)) / 2
let ms_vgs = v(xdut.xinputp_boost) - v(vinp)
echo "operating point level0: vout $&vout_op target 0 ms_vgs $&ms_vgs"
echo "operating point cm0: vout $&cm_op target $cm_level trim $trim"

* Differential loop, voltage injection in antiphase
alter @vbreakp[acmag] = 1
alter @vbreakn[acmag] = -1
ac dec 40 1k 10G
let driver = (v(ampp) - v(ampn)) / 2
let load = (v(voutp) - v(voutn)) / 2
wrdata diff_voltage.txt driver load

* Differential loop, current injection in antiphase
alter @vbreakp[acmag] = 0
alter @vbreakn[acmag] = 0
alter @iinjectp[acmag] = 1
alter @iinjectn[acmag] = -1
ac dec 40 1k 10G
let source = (i(vbreakp) - i(vbreakn)) / 2
wrdata diff_current.txt source

* Common-mode loop, voltage injection in phase
alter @iinjectp[acmag] = 0
alter @iinjectn[acmag] = 0
alter @vbreakp[acmag] = 1
alter @vbreakn[acmag] = 1
ac dec 40 1k 10G
let driver = (v(ampp) + v(ampn)) / 2
let load = (v(voutp) + v(voutn)) / 2
wrdata cm_voltage.txt driver load

* Common-mode loop, current injection in phase
alter @vbreakp[acmag] = 0
alter @vbreakn[acmag] = 0
alter @iinjectp[acmag] = 1
alter @iinjectn[acmag] = 1
ac dec 40 1k 10G
let source = (i(vbreakp) + i(vbreakn)) / 2
wrdata cm_current.txt source
.endc
.end
