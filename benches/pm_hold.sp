Hold-phase loop gain
.param vcm_level=1.65 held=1.65

* Device under test with the op-amp output on its own pin
.include ip/daetrackhold.spice
Xdut vin vcm clk vout amp vdd 0 daetrackhold_core

* Load, 1 pF
* Sides of 36.46 um make it 2 pF at tt (--at load_side=36.46u).
.param load_side=25.8u
XCL vout 0 cap_cmim w={load_side} l={load_side}

* Supply, common mode and a clock held in hold
Vdd vdd 0 {vdd}
Vcm cm_source 0 {vcm_level}
Rcm cm_source vcm 50
Vclk clk_source 0 0
Rclk clk_source clk 50
Vin in_source 0 DC {held} AC 0
Rin in_source vin 50

* Break at the op-amp output
Vbreak vout amp DC 0 AC 1
Iinject 0 vout DC 0 AC 0

* Close the DC loop from x to vout at the held level
* The inductor is open at every frequency the margin is read at, and noiseless.
Lfix xdut.x fix 1e9
Vfix fix vout {vcm_level - held}

* Start each operating point with gmin stepping
* Plain Newton fails at every clock-held operating point of this deck and costs about 140 iterations each time.
.options noopiter

.control
set appendwrite
let levels = vector(3)
let levels[0] = 0.85
let levels[1] = 1.65
let levels[2] = 2.45
let index = 0
while index < 3
  let level = levels[index]
  let offset = 1.65 - level
  alter vin dc = $&level
  alter vfix dc = $&offset

  * Operating point
  op
  let vout_op = v(vout)
  echo "operating point $&index: vout $&vout_op target $&level"

  * Voltage injection
  alter @vbreak[acmag] = 1
  alter @iinject[acmag] = 0
  ac dec 40 1k 10G
  wrdata pm_voltage.txt v(amp) v(vout)

  * Current injection
  alter @vbreak[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 40 1k 10G
  wrdata pm_current.txt i(vbreak)
  let index = index + 1
end
.endc
.end
