Differential first-stage common-mode loop gain in hold
.param vcm_level=1.65

* Device under test with the control node and the first-stage sense on their own pins
.include ip/daetrackhold_diff.spice
Xdut vinp vinn vcm clk voutp voutn voutp voutn cmfb cmmid cmgate vdd 0 daetrackhold_diff_core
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

* Break between the first-stage sense and the load gates
Vbreak1 cmgate cmmid DC 0 AC 0
Iinject1 0 cmgate DC 0 AC 0

* Close the differential DC loop from x to vout at the held level, with x at vcm for the common mode
* Tying each x to its own output would also close a common-mode loop through the input pair,
* in which the solver found a second operating point with the pair cut off and both outputs
* near vdd while part of each second-stage source was fixed. The ties stay weak in the
* clocked run and are made stiff before the loop is read.
Vlevel level 0 0
Bfixp fixp 0 V = v(vcm) + (v(voutp) - v(voutn) - v(level)) / 2
Bfixn fixn 0 V = v(vcm) - (v(voutp) - v(voutn) - v(level)) / 2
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

.control
set appendwrite

* Read the output common mode of a clocked hold at zero input
tran 1n 250n 0 1n
meas tran cm_run find v(voutp) at=248n
meas tran cm_run_n find v(voutn) at=248n
let cm_target = (cm_run + cm_run_n) / 2
set cm_level = "$&cm_target"
alter @vclk[pulse] = [ 0 0 0 200p 200p 49.8n 100n ]

* Hold x at every frequency
* Through the weak ties, the outputs reach the tail through Cs and x, and the break would read
* that outer path with its own loop. The outer path has its own row in the hold-loop bench.
alter rfixp = 2
alter rfixn = 2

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
  echo "operating point level$&number: vout $&vout_op target $&level"
  echo "operating point cm$&number: vout $&cm_op target $cm_level trim $trim"

  * First-stage common-mode loop, voltage injection
  alter @vbreak1[acmag] = 1
  ac dec 40 1k 10G
  wrdata stage1_voltage.txt v(cmmid) v(cmgate)

  * First-stage common-mode loop, current injection
  alter @vbreak1[acmag] = 0
  alter @iinject1[acmag] = 1
  ac dec 40 1k 10G
  wrdata stage1_current.txt i(vbreak1)
  alter @iinject1[acmag] = 0
  let const.index = const.index + 1
end
.endc
.end
