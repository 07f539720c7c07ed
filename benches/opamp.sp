Op-amp: open-loop DC gain over the output range
.param vcm_level=1.65

* Device under test fed from the bias block
.include ip/bias.spice
.include ip/sampling_switches.spice
Xdut vcm x out vbp vdd 0 opamp
Xbias vbp vdd 0 bias

* SAR capacitor and the sampling network in hold
XCL out 0 cap_cmim w=25.8u l=25.8u
Xsample top x out 0 vdd vdd 0 vdd 0 sampling_switches

* Supply and common mode
Vdd vdd 0 {vdd}
Vcm cm_source 0 {vcm_level}
Rcm cm_source vcm 50

* Close the DC loop from vout to x at each output level, and drive the loop there
* The stimulus moves x and leaves inp still, as in hold. A stimulus on inp would move both inputs together in this loop and add the common-mode gain.
Lfix x fix 1e9
Vfix fix out DC 0 AC 1

.control
let levels = vector(5)
let levels[0] = 0.85
let levels[1] = 1.25
let levels[2] = 1.65
let levels[3] = 2.05
let levels[4] = 2.45
let lowest = 1000
let missed = 0
let index = 0
while const.index < 5
  let level = const.levels[const.index]
  let offset = 1.65 - level
  alter vfix dc = $&offset

  * Check the operating point
  op
  let vout_op = v(out)
  echo "operating point $&const.index: vout $&vout_op target $&level"
  if abs(vout_op - level) > 0.01
    let const.missed = const.missed + 1
  end

  * Read the gain from the input difference to the output
  ac lin 1 1 1
  let gain_db = 20 * log10(mag(v(out) / (v(vcm) - v(x))))
  echo "level $&level: gain $&gain_db dB"
  if gain_db < const.lowest
    let const.lowest = gain_db
  end
  let const.index = const.index + 1
end

* Print the figure only when every operating point was reached
setplot const
if missed > 0
  echo "error: $&missed operating points missed their output level by more than 10 mV"
else
  let gain_db = lowest
  print gain_db
end
.endc
.end
