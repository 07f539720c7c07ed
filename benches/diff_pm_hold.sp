Differential hold-phase loop gains
.param vcm_level=1.65

* Device under test with the op-amp outputs and the control node on their own pins
.include ip/daetrackhold_diff.spice
Xdut vinp vinn vcm clk voutp voutn ampp ampn cmfb cmmid cmmid vdd 0 daetrackhold_diff_core
XCLP voutp 0 cap_cmim w=25.8u l=25.8u
XCLN voutn 0 cap_cmim w=25.8u l=25.8u

* Supply, common mode, clock and inputs
* The clock runs for the first transient and is then held in hold.
Vdd vdd 0 {vdd}
Vcm cm_source 0 {vcm_level}
Rcm cm_source vcm 50
Vclk clk_source 0 PULSE(0 {vdd} 50n 200p 200p 49.8n 100n)
Rclk clk_source clk 50
Vinp inp_source 0 DC {vcm_level} AC 0
Rinp inp_source vinp 50
Vinn inn_source 0 DC {vcm_level} AC 0
Rinn inn_source vinn 50

* Start the clock generator's gates in their hold state
* A held keeper pair can settle midway in a hard operating point and flip at the first step.
.ic v(xdut.xclock_start1_n)={vdd} v(xdut.xclock_start1_p)=0
+ v(xdut.xclock_start2_n)=0 v(xdut.xclock_start2_p)={vdd}

* Breaks at both op-amp outputs
Vbreakp voutp ampp DC 0 AC 0
Vbreakn voutn ampn DC 0 AC 0
Iinjectp 0 voutp DC 0 AC 0
Iinjectn 0 voutn DC 0 AC 0

* Close the differential DC loop from x to vout at the held level, with x at vcm for the common mode
* Tying each x to its own output would also close a common-mode loop through the input pair,
* in which the solver found a second operating point with the pair cut off and both outputs
* near vdd while part of each second-stage source was fixed. The resistors lie far above the
* impedance at x wherever the margins are read.
Vlevel level 0 0
Vshift shift 0 0
Bfixp fixp 0 V = v(vcm) + v(shift) + (v(voutp) - v(voutn) - v(level)) / 2
Bfixn fixn 0 V = v(vcm) + v(shift) - (v(voutp) - v(voutn) - v(level)) / 2
Rfixp xdut.xp fixp 1e9 noisy=0
Rfixn xdut.xn fixn 1e9 noisy=0

* Tie the control node to the refresh's steady state
* It has no DC path while the clock is held, so the operating point would put it at a rail.
* Vtrim moves the tie onto the common mode of the clocked run. The 1 Tohm shunt that the
* simulator options put on every node pulls the tied nodes and moves the held common mode by
* up to about 12 mV. The post refuses a trim above 20 mV.
Bcmfb cmfb_ideal 0 V = v(xdut.xamp_vbpf) + (v(voutp) + v(voutn)) / 2 - v(vcm)
Vtrim cmfb_target cmfb_ideal 0
Rcmfb cmfb_target cmfb 1e9 noisy=0

* Start each operating point with gmin stepping
* Plain Newton fails at every clock-held operating point of this deck and costs about 150 iterations each time.
.options noopiter

.control
set appendwrite

* Read the output common mode of the first clocked hold at zero input
tran 1n 150n 0 1n
meas tran cm_run find v(voutp) at=148n
meas tran cm_run_n find v(voutn) at=148n
let cm_target = (cm_run + cm_run_n) / 2
set cm_level = "$&cm_target"
alter @vclk[pulse] = [ 0 0 0 200p 200p 49.8n 100n ]

* Trim the tie onto the clocked common mode
op
let trim = (v(voutp) + v(voutn)) / 2 - $cm_level
set trim = "$&trim"
alter vtrim dc = $trim

* Step through three differential levels
setplot const
let levels = vector(3)
let levels[0] = -1.6
let levels[1] = 0
let levels[2] = 1.6
let index = 0
while const.index < 3
  let level = const.levels[const.index]
  let number = const.index
  let level_p = 1.65 + level / 2
  let level_n = 1.65 - level / 2
  alter vinp dc = $&level_p
  alter vinn dc = $&level_n
  alter vlevel dc = $&level

  * Operating point
  op
  let vout_op = v(voutp) - v(voutn)
  let cm_op = (v(voutp) + v(voutn)) / 2
  let headroom = abs(@n.xdut.xamp_xm5.nsg13_hv_pmos[vds]) - abs(@n.xdut.xamp_xm5.nsg13_hv_pmos[vdss])
  let rout = 1 / @n.xdut.xamp_xm5.nsg13_hv_pmos[gds]
  echo "operating point level$&number: vout $&vout_op target $&level"
  echo "operating point cm$&number: vout $&cm_op target $cm_level trim $trim tail_headroom $&headroom tail_rout $&rout"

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
  alter @iinjectp[acmag] = 0
  alter @iinjectn[acmag] = 0

  let const.index = const.index + 1
end

* Read the tail's headroom with the input common mode at its low end
* x then sits 0.1 V above vcm in hold, the pair's source highest.
alter vinp dc = 1.55
alter vinn dc = 1.55
alter vlevel dc = 0
alter vshift dc = 0.1
op
let cm_op = (v(voutp) + v(voutn)) / 2
let headroom = abs(@n.xdut.xamp_xm5.nsg13_hv_pmos[vds]) - abs(@n.xdut.xamp_xm5.nsg13_hv_pmos[vdss])
let rout = 1 / @n.xdut.xamp_xm5.nsg13_hv_pmos[gds]
echo "operating point low_cm: vout $&cm_op target $cm_level trim $trim tail_headroom $&headroom tail_rout $&rout"
.endc
.end
