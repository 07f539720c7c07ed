Bootstrap switch: on-resistance and gate drive over the input range
.param period=100n

* Device under test
Xdut vin top phi phib vdd 0 bootstrap_switch

* Sampling capacitor with its bottom plate on top, as in the track-and-hold
* The far plate is held at common mode through 300 ohm, the bottom-plate switch's bound.
XCS x top cap_cmim w=40.8u l=40.8u
Vx x_source 0 1.65
Rx x_source x 300

* Supply and phases
Vdd vdd 0 {vdd}
Vphi phi_source 0 PULSE(0 {vdd} 10n 200p 200p 44.8n {period})
Rphi phi_source phi 50
Vphib phib_source 0 PULSE({vdd} 0 10n 200p 200p 44.8n {period})
Rphib phib_source phib 50

* Input levels, each changed 20 ns into the hold before it is tracked
Vin in_source 0 PWL(0 0.85 175n 0.85 175.2n 1.25 275n 1.25 275.2n 1.65
+ 375n 1.65 375.2n 2.05 475n 2.05 475.2n 2.45)
Rin in_source vin 50

* Test current into top, +200 uA then -200 uA inside each settled track phase
Itest 0 top PULSE(0 200u 22n 1n 1n 11n {period})
Itest_back top 0 PULSE(0 200u 34n 1n 1n 11n {period})

.control
save v(vin) v(top) v(xdut.boost)
tran 0.05n 560n

* Read the switch voltage with each test current, one track phase for each level
* A failed meas keeps its old value, so each result is removed before the next level.
let itest = 200e-6
let drop = v(top) - v(vin)
let ron_max_ohm = 0
foreach track 1 2 3 4 5
  unlet forward backward
  let forward_at = ($track * 100 + 32) * 1e-9
  let backward_at = forward_at + 12e-9
  meas tran forward find drop at=$&forward_at
  meas tran backward find drop at=$&backward_at
  let ron = (forward - backward) / (2 * itest)
  print ron
  if ron > ron_max_ohm
    let ron_max_ohm = ron
  end
end

* Gate drive against the higher channel end, before the test current starts
let high = (v(vin) + v(top) + abs(v(vin) - v(top))) / 2
let vgs = v(xdut.boost) - high
let vgs_min_v = 10
foreach track 1 2 3 4 5
  unlet vgs_level
  let settled_at = ($track * 100 + 20) * 1e-9
  let current_at = settled_at + 1.5e-9
  meas tran vgs_level min vgs from=$&settled_at to=$&current_at
  print vgs_level
  if vgs_level < vgs_min_v
    let vgs_min_v = vgs_level
  end
end
print ron_max_ohm vgs_min_v
.endc
.end
