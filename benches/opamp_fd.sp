Differential op-amp: open-loop gain and common-mode levels
.param vcm_level=1.65

* Device under test fed from the bias block, clocks in hold
.include ip/bias.spice
.include ip/sampling_switches.spice
Xdut xn xp outp outn outp outn cmfb cmmid cmmid vcm 0 vdd vdd 0 vbp vdd 0 opamp_fd
Xbias vbp vdd 0 bias

* SAR capacitors and both sampling networks in hold
XCLP outp 0 cap_cmim w=25.8u l=25.8u
XCLN outn 0 cap_cmim w=25.8u l=25.8u
Xsamplep topp xp outp 0 vdd vdd 0 vdd 0 sampling_switches
Xsamplen topn xn outn 0 vdd vdd 0 vdd 0 sampling_switches

* Supply and common mode
Vdd vdd 0 {vdd}
Vcm cm_source 0 {vcm_level}
Rcm cm_source vcm 50

* Close the differential DC loop at each output level, with x at vcm, and drive it there
Vlevel level 0 0
Bfixp fixp 0 V = v(vcm) + (v(outp) - v(outn) - v(level)) / 2
Bfixn fixn 0 V = v(vcm) - (v(outp) - v(outn) - v(level)) / 2
Vstimp fixp stimp DC 0 AC 0.5
Vstimn fixn stimn DC 0 AC -0.5
Lfixp xp stimp 1e9
Lfixn xn stimn 1e9

* Tie the control node to the refresh's steady state
* It has no DC path while the clocks are held, so the operating point would put it at a rail.
Bcmfb cmfb_target 0 V = v(xdut.vbpf) + (v(outp) + v(outn)) / 2 - v(vcm)
Lcmfb cmfb_target cmfb 1e9

.control
let levels = vector(5)
let levels[0] = -1.6
let levels[1] = -0.8
let levels[2] = 0
let levels[3] = 0.8
let levels[4] = 1.6
let lowest = 1000
let common = 0
let stage1 = 0
let missed = 0
let index = 0
while const.index < 5
  let level = const.levels[const.index]
  alter vlevel dc = $&level

  * Check the operating point
  op
  let vout_op = v(outp) - v(outn)
  let cm_op = (v(outp) + v(outn)) / 2 - v(vcm)
  let stage1_op = v(cmmid)
  echo "operating point $&const.index: vout $&vout_op target $&level, output common mode $&cm_op V from vcm, first stage at $&stage1_op V"
  if abs(vout_op - level) > 0.01
    let const.missed = const.missed + 1
  end
  if abs(cm_op) > const.common
    let const.common = abs(cm_op)
  end
  if const.index = 2
    let const.stage1 = stage1_op
  end

  * Read the gain from the input difference to the output difference
  ac lin 1 1 1
  let gain_db = 20 * log10(mag((v(outp) - v(outn)) / (v(xn) - v(xp))))
  echo "level $&level: gain $&gain_db dB"
  if gain_db < const.lowest
    let const.lowest = gain_db
  end
  let const.index = const.index + 1
end

* Print the figures only when every operating point was reached
setplot const
if missed > 0
  echo "error: $&missed operating points missed their output level by more than 10 mV"
else
  let gain_db = lowest
  let out_cm_mv = common * 1000
  let stage1_cm_v = stage1
  print gain_db
  print out_cm_mv
  print stage1_cm_v
end
.endc
.end
